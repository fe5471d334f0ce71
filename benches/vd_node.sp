* vd_node: VD node time constant, divider alone and divider + awake op-amp
* in the closed V-to-I loop (ac from VIN to VD, tau = 1/(2 pi f-3dB)); a block bench, no row
* Run time at tt: about 1 s.
vdda vdda 0 dc {vdd}
vsl sleep 0 dc 0
vin0 vin0 0 dc 0.15 ac 1
rs0 vin0 a0 10k
xdiv0 a0 vd0 0 divider
vin1 vin1 0 dc 0.15 ac 1
rs1 vin1 a1 10k
xdiv1 a1 vd1 0 divider
ib1 vdda ibias1 dc 10u
xbias1 ibias1 ib_op1 ib_mir1 sleep sleepa1 sleepb1 vdda 0 bias
xop1 vd1 vs1 vg1 ib_op1 sleepa1 sleepb1 vdda 0 opamp
xvi1 vg1 vs1 d1 0 vtoi
xmi1 d1 d1 vdda vdda sg13_lv_pmos w=10u l=1u ng=1 m=1
xmb1 ib_mir1 ib_mir1 vdda vdda sg13_lv_pmos w=8u l=1u ng=1 m=1
.control
ac dec 50 1e3 1e9
let g0 = db(v(vd0)/v(vd0)[0])
let g1 = db(v(vd1)/v(vd1)[0])
meas ac f0 when g0=-3
meas ac f1 when g1=-3
let tau_div_ns = 1e9/(2*pi*f0)
let tau_vd_ns = 1e9/(2*pi*f1)
print tau_div_ns tau_vd_ns
.endc
.end
