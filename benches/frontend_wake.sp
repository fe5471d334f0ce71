* frontend_wake: sleep current, parked follower gate and wake settling of the
* front end (divider, bias, opamp, vtoi); a block bench of the front end, no row.
* Chain 1 at VIN 0.15 V (wake), chain 2 at VIN 0.35 V (awake VDDA current, split:
* op-amp on vdda2o, ib_mir copy on vdda2c, bias inverter + follower on vdda2); IBIAS from a separate source so VDDA excludes the bench's bias.
* Mirror stand-in: PMOS diode on the follower drain behind a PMOS switch that opens
* in sleep (the mirror cuts iin in sleep); ib_mir loaded by a PMOS diode (8u/1u: not the
* mirror's own mb, which is 4u/2u; the copy's current, not the diode's drop,
* is what this bench reads).
* SLEEP high from t = 0 (op asleep), falls at 3 us; sleep current of chain 1
* (bias + opamp + vtoi on vdda1; the mirror stand-ins on vdda1m; bench IBIAS
* excluded) averaged over 2..3 us;
* VS settling: last time |VS - final| > 1 % after SLEEP falls (final at 4.5 us).
* Run time at tt: 7.8 s of ngspice (signoff sim signoff/bazring.toml frontend_wake --corner tt).
vb vb 0 dc {vdd}
vsl sleep 0 pulse({vdd} 0 3u 1n 1n 10u 20u)
.param vin1=0.15 vin2=0.35
vdda1 vdda1 0 dc {vdd}
vdda1m vdda1m 0 dc {vdd}
vin1 vin1 0 dc {vin1}
rs1 vin1 a1 10k
xdiv1 a1 vd1 0 divider
ib1 vb ibias1 dc 10u
xbias1 ibias1 ib_op1 ib_mir1 sleep sleepa1 sleepb1 vdda1 0 bias
xop1 vd1 vs1 vg1 ib_op1 sleepa1 sleepb1 vdda1 0 opamp
xvi1 vg1 vs1 d1 0 vtoi
xsw1 dm1 sleepa1 vdda1m vdda1m sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmi1 d1 d1 dm1 vdda1m sg13_lv_pmos w=10u l=1u ng=1 m=1
xmb1 ib_mir1 ib_mir1 vdda1m vdda1m sg13_lv_pmos w=8u l=1u ng=1 m=1
vdda2 vdda2 0 dc {vdd}
vdda2o vdda2o 0 dc {vdd}
vdda2c vdda2c 0 dc {vdd}
vin2 vin2 0 dc {vin2}
rs2 vin2 a2 10k
xdiv2 a2 vd2 0 divider
ib2 vb ibias2 dc 10u
xbias2 ibias2 ib_op2 ib_mir2 sleep sleepa2 sleepb2 vdda2 0 bias
xop2 vd2 vs2 vg2 ib_op2 sleepa2 sleepb2 vdda2o 0 opamp
xvi2 vg2 vs2 d2 0 vtoi
xsw2 dm2 sleepa2 vdda2 vdda2 sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmi2 d2 d2 dm2 vdda2 sg13_lv_pmos w=10u l=1u ng=1 m=1
xmb2 ib_mir2 ib_mir2 vdda2c vdda2c sg13_lv_pmos w=8u l=1u ng=1 m=1
.control
tran 0.5n 4.5u
meas tran isl1 avg i(vdda1) from=2u to=3u
meas tran isl1m avg i(vdda1m) from=2u to=3u
let sleep_ua = -isl1*1e6
let sleep_standins_ua = -isl1m*1e6
meas tran vg_park_v find v(vg1) at=2.99u
meas tran vs_final find v(vs1) at=4.5u
let err = abs(v(vs1)-vs_final)/vs_final
meas tran tlast when err=0.01 cross=last
let settle_ns = (tlast - 3u)*1e9
meas tran vg_final_v find v(vg1) at=4.5u
meas tran iop1 find i(vdda1) at=4.5u
meas tran iop1m find i(vdda1m) at=4.5u
meas tran iop2 find i(vdda2) at=4.5u
meas tran iop2o find i(vdda2o) at=4.5u
meas tran iop2c find i(vdda2c) at=4.5u
let iawake_015_ua = -(iop1+iop1m)*1e6
let i035_opamp_ua = -iop2o*1e6
let i035_vtoi_bias_ua = -iop2*1e6
let i035_ibmir_ua = -iop2c*1e6
let iawake_035_ua = -(iop2+iop2o+iop2c)*1e6
print sleep_ua sleep_standins_ua vg_park_v vg_final_v settle_ns iawake_015_ua iawake_035_ua i035_opamp_ua i035_vtoi_bias_ua i035_ibmir_ua vs_final
.endc
.end
