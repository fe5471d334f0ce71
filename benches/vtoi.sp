* vtoi bench: V-to-I loop (divider, bias, opamp, vtoi) at VIN 0.15, 0.35, 0.55 V
* Rows: vtoi_pm (pm_deg: worst phase margin over the three inputs) and
* follower_headroom (headroom_v: rail minus the follower gate at VIN 0.55 V).
* Also prints loop_gain_db (lowest DC loop gain over the three inputs, at 0.1 Hz),
* ugb_mhz (lowest unity-gain frequency), pair_vsd_v (input pair Vsd, the smaller
* of the two, at VIN 0.15 V) and tail_vds_v (tail PMOS Vsd at VIN 0.55 V).
* Method: three copies of the chain, one per input, in one deck; one op, one ac.
* Loop break at the op-amp's inn (a gate, so the break loads nothing): a 1 GH
* inductor from VS to inn closes the loop for the operating point and opens it
* for ac; a 1 F capacitor injects the ac test signal at inn. T = -v(vs)/v(inn).
* Follower drain load: the mirror cell itself, fed its 10 uA on ib by the bias
* cell; its outputs go into diode stand-ins of the ring core's replicas, so the loop
* sees the real mirror input. The stand-ins (PMOS 12u/1u, NMOS 4u/1u, two fingers each)
* are not today's replicas (ring_core: PMOS 8u/0.5u in two fingers, NMOS 3u/0.5u in one);
* they set only the voltages of the mirror's outputs, behind its cascodes. IBIAS 10 uA is
* pushed into ibias from vdda (ideal source); SLEEP low.
* Run time at tt: about 2.5 s on one core (signoff sim signoff/bazring.toml vtoi --corner tt:
* ngspice 2.4 s, 2.9 s with signoff's start).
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
* the mirror on the follower drain; ring replica stand-ins on its outputs
xmir1 d1 ibp1 ibn1 ib_mir1 sleepa1 sleepb1 vdda 0 mirror
xrp1 ibp1 ibp1 vdda vdda sg13_lv_pmos w=12u l=1u ng=2 m=1
xrn1 ibn1 ibn1 0 0 sg13_lv_nmos w=4u l=1u ng=2 m=1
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
* the mirror on the follower drain; ring replica stand-ins on its outputs
xmir2 d2 ibp2 ibn2 ib_mir2 sleepa2 sleepb2 vdda 0 mirror
xrp2 ibp2 ibp2 vdda vdda sg13_lv_pmos w=12u l=1u ng=2 m=1
xrn2 ibn2 ibn2 0 0 sg13_lv_nmos w=4u l=1u ng=2 m=1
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
* the mirror on the follower drain; ring replica stand-ins on its outputs
xmir3 d3 ibp3 ibn3 ib_mir3 sleepa3 sleepb3 vdda 0 mirror
xrp3 ibp3 ibp3 vdda vdda sg13_lv_pmos w=12u l=1u ng=2 m=1
xrn3 ibn3 ibn3 0 0 sg13_lv_nmos w=4u l=1u ng=2 m=1
* loop break at inn: 1 GH from VS (dc closed, ac open), 1 F from the test source
lb3 vs3 inn3 1e9
cb3 nac3 inn3 1
vac3 nac3 0 dc 0 ac 1
.control
op
let headroom_v = v(vdda) - v(vg3)
let pair_vsd_v = min(v(xop1.tail) - v(xop1.x), v(xop1.tail) - v(xop1.y))
let tail_vds_v = v(vdda) - v(xop3.tail)
* follower drain-source voltage at VIN 0.55 V, against the mirror's input
let follower_vds_v = v(d3) - v(vs3)
print headroom_v pair_vsd_v tail_vds_v follower_vds_v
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
.endc
.end
