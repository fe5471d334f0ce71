* vtoi_loop: benches/vtoi.sp with diagnostics (per-input PM, UGB, loop gain,
* stage gains, cascode/pair/follower Vds, VS - VD error); a block bench of the front end, no row.
* vsvd_bow_mv: how far VS - VD at VIN 0.35 V lies off the line through its values at 0.15 and
* 0.55 V, the plan's op-amp budget (Budgets: at most 0.1 mV at every corner).
* Run time at tt: about 2 s.
vdda vdda 0 dc {vdd}
vsl sleep 0 dc 0
* --- chain 1: VIN 0.15 V ---
vin1 vin1 0 dc 0.15
rs1 vin1 a1 10k
xdiv1 a1 vd1 0 divider
ib1 vdda ibias1 dc 10u
xbias1 ibias1 ib_op1 ib_mir1 sleep sleepa1 sleepb1 vdda 0 bias
xop1 vd1 inn1 vg1 ib_op1 sleepa1 sleepb1 vdda 0 opamp
xvi1 vg1 vs1 d1 0 vtoi
* mirror stand-in: diode-connected PMOS on the follower drain (the mirror's iin)
xmi1 d1 d1 vdda vdda sg13_lv_pmos w=10u l=1u ng=1 m=1
* ib_mir load stand-in: the mirror's PMOS diode on its ib pin
xmb1 ib_mir1 ib_mir1 vdda vdda sg13_lv_pmos w=8u l=1u ng=1 m=1
* loop break at inn: 1 GH from VS (dc closed, ac open), 1 F from the test source
lb1 vs1 inn1 1e9
cb1 nac1 inn1 1
vac1 nac1 0 dc 0 ac 1
* --- chain 2: VIN 0.35 V ---
vin2 vin2 0 dc 0.35
rs2 vin2 a2 10k
xdiv2 a2 vd2 0 divider
ib2 vdda ibias2 dc 10u
xbias2 ibias2 ib_op2 ib_mir2 sleep sleepa2 sleepb2 vdda 0 bias
xop2 vd2 inn2 vg2 ib_op2 sleepa2 sleepb2 vdda 0 opamp
xvi2 vg2 vs2 d2 0 vtoi
* mirror stand-in: diode-connected PMOS on the follower drain (the mirror's iin)
xmi2 d2 d2 vdda vdda sg13_lv_pmos w=10u l=1u ng=1 m=1
* ib_mir load stand-in: the mirror's PMOS diode on its ib pin
xmb2 ib_mir2 ib_mir2 vdda vdda sg13_lv_pmos w=8u l=1u ng=1 m=1
* loop break at inn: 1 GH from VS (dc closed, ac open), 1 F from the test source
lb2 vs2 inn2 1e9
cb2 nac2 inn2 1
vac2 nac2 0 dc 0 ac 1
* --- chain 3: VIN 0.55 V ---
vin3 vin3 0 dc 0.55
rs3 vin3 a3 10k
xdiv3 a3 vd3 0 divider
ib3 vdda ibias3 dc 10u
xbias3 ibias3 ib_op3 ib_mir3 sleep sleepa3 sleepb3 vdda 0 bias
xop3 vd3 inn3 vg3 ib_op3 sleepa3 sleepb3 vdda 0 opamp
xvi3 vg3 vs3 d3 0 vtoi
* mirror stand-in: diode-connected PMOS on the follower drain (the mirror's iin)
xmi3 d3 d3 vdda vdda sg13_lv_pmos w=10u l=1u ng=1 m=1
* ib_mir load stand-in: the mirror's PMOS diode on its ib pin
xmb3 ib_mir3 ib_mir3 vdda vdda sg13_lv_pmos w=8u l=1u ng=1 m=1
* loop break at inn: 1 GH from VS (dc closed, ac open), 1 F from the test source
lb3 vs3 inn3 1e9
cb3 nac3 inn3 1
vac3 nac3 0 dc 0 ac 1
.control
op
let headroom_v = v(vdda) - v(vg3)
let pair_vsd_v = min(v(xop1.tail) - v(xop1.x), v(xop1.tail) - v(xop1.y))
let tail_vds_v = v(vdda) - v(xop3.tail)
print headroom_v pair_vsd_v tail_vds_v
let follower_vds_v = v(d3) - v(vs3)
let vd_err_mv = 1000*max(abs(v(vs1) - v(vd1)), max(abs(v(vs2) - v(vd2)), abs(v(vs3) - v(vd3))))
let vg_min_v = v(vg1)
let casc_vds_x = v(xop1.x)-v(xop1.s4)
let bot_vds_x = v(xop1.s4)
let pair_vsd_x = v(xop1.tail)-v(xop1.x)
print follower_vds_v vd_err_mv vg_min_v casc_vds_x bot_vds_x pair_vsd_x
let e1_mv = 1000*(v(vs1)-v(vd1))
let e2_mv = 1000*(v(vs2)-v(vd2))
let e3_mv = 1000*(v(vs3)-v(vd3))
print e1_mv e2_mv e3_mv
let vsvd_bow_mv = e2_mv - (e1_mv + e3_mv) / 2
print vsvd_bow_mv
ac dec 50 0.1 1e9
let t1 = -v(vs1)/v(inn1)
let t2 = -v(vs2)/v(inn2)
let t3 = -v(vs3)/v(inn3)
let tdb1 = db(t1)
let tdb2 = db(t2)
let tdb3 = db(t3)
let tph1 = 180/pi*cph(t1)
let tph2 = 180/pi*cph(t2)
let tph3 = 180/pi*cph(t3)
meas ac u1 when tdb1=0
meas ac u2 when tdb2=0
meas ac u3 when tdb3=0
meas ac p1 find tph1 when tdb1=0
meas ac p2 find tph2 when tdb2=0
meas ac p3 find tph3 when tdb3=0
let g1 = tdb1[0]
let g2 = tdb2[0]
let g3 = tdb3[0]
let pm_deg = 180 + min(p1, min(p2, p3))
let ugb_mhz = min(u1, min(u2, u3))/1e6
let loop_gain_db = min(g1, min(g2, g3))
print pm_deg loop_gain_db ugb_mhz
let pm1 = 180 + p1
let pm2 = 180 + p2
let pm3 = 180 + p3
let a1x = db(v(xop1.x)/v(inn1))
let a2x = db(v(vg1)/v(xop1.x))
let a3x = db(v(vs1)/v(vg1))
let a1 = a1x[0]
let a2 = a2x[0]
let a3 = a3x[0]
print pm1 pm2 pm3 g1 g2 g3 a1 a2 a3
.endc
.end
