mirror_lin: the mirror's output currents against VIN, front end and ring replicas as load [F5]
* Chain: VIN through 10 kohm -> divider -> op-amp + follower (vtoi) -> mirror -> ring_core.
* Load: ring_core itself, awake (SLEEP low). Its bias replicas are diodes on vddr and vssr,
* so the mirror's outputs see the real replica voltages, the header and footer drop
* included. The run is a DC sweep: the ring has no stable swing at DC and sits with every
* inverter at its midpoint, where each stage passes its source leg's 3 I, so header and
* footer carry 21 I besides the replicas' 2 I each, twice the running ring's mean (about 3.5
* stages at 3 I): vddr and vssr sit a little further from the rails than when running (vddr
* 1.164 / 1.040 / 1.289 V and vssr 0.029 / 0.031 / 0.034 V at tt / ss_cold / ff_hot, VIN
* 0.55 V: signoff sim signoff/bazring.toml mirror_lin --corner tt,ss_cold,ff_hot -j 2),
* which leaves the outputs slightly less headroom than in operation. 0 V sources measure
* iin (into the follower's drain), ibn (into the NMOS replica) and ibp (out of the PMOS
* replica). Device operating points are read by schematic name (xmir.xm5...): the mirror
* has no layout, so its devices are not renumbered.
* Prints:
*   ibn_inl_pct, ibp_inl_pct  largest deviation of each output current from its least-squares
*                             line over VIN 0.15..0.55 V (41 points), in % of that output's span
*   ibn_k_lo, ibn_k_hi, ibp_k_lo, ibp_k_hi  copy ratio I(out)/I(iin) at VIN 0.15 and 0.55 V
*   m4_sat_v, m5_sat_v, m4c_sat_v, m5c_sat_v  Vds - Vdsat of the NMOS diode M4, the ibp sink
*                             M5 and their cascodes, from the PSP operating point (vds, vdss),
*                             at VIN 0.55 V; m1_sat_v..m3c_sat_v likewise for the PMOS side
*                             (PSP gives a PMOS's vds and vdss as magnitudes)
*   k_pmos3, k_nmos           I(M3)/I(M1) and I(M5)/I(M4) at VIN 0.55 V; vsg_in_v: vdda - v(iin)
*                             there (stack budget: <= 0.705 V at ss_cold)
* Run time at tt: about 3 s on one core (signoff sim signoff/bazring.toml mirror_lin --corner tt:
* ngspice 2.7 s, 3.5 s with signoff's start).
vdda vdda 0 dc {vdd}
vsl sleep 0 dc 0
vin vsrc 0 dc 0.35
rs vsrc a 10k
xdiv a vd 0 divider
ib vdda ibias dc 10u
xbias ibias ib_op ib_mir sleep sleepa sleepb vdda 0 bias
xop vd vs vg ib_op sleepa sleepb vdda 0 opamp
xvi vg vs d 0 vtoi
* ammeters: iin into the follower's drain, ibn into the NMOS replica, ibp out of the PMOS replica
vmi iin d 0
xmir iin ibp ibn ib_mir sleepa sleepb vdda 0 mirror
vmn ibn rn 0
vmp rp ibp 0
xdut rp rn sleepa sleepb p0 p1 p2 p3 p4 p5 p6 vdda 0 ring_core
.control
dc vin 0.15 0.55 0.01
let x = v(vsrc)
let ii = i(vmi)
let yn = i(vmn)
let yp = i(vmp)
let n = length(x)
let xm = mean(x)
let dx = x - xm
* least-squares line of each output against VIN; INL in % of the output's own span
let bn = mean(dx*(yn - mean(yn)))/mean(dx*dx)
let bp = mean(dx*(yp - mean(yp)))/mean(dx*dx)
let rn_ = yn - mean(yn) - bn*dx
let rp_ = yp - mean(yp) - bp*dx
let ibn_inl_pct = 100*vecmax(abs(rn_))/(yn[n-1] - yn[0])
let ibp_inl_pct = 100*vecmax(abs(rp_))/(yp[n-1] - yp[0])
let ibn_k_lo = yn[0]/ii[0]
let ibn_k_hi = yn[n-1]/ii[n-1]
let ibp_k_lo = yp[0]/ii[0]
let ibp_k_hi = yp[n-1]/ii[n-1]
let iin_lo_ua = ii[0]*1e6
let iin_hi_ua = ii[n-1]*1e6
print ibn_inl_pct ibp_inl_pct
print ibn_k_lo ibn_k_hi ibp_k_lo ibp_k_hi iin_lo_ua iin_hi_ua
* saturation margins at VIN 0.55 V, from the devices' own operating point
alter vin dc = 0.55
op
let m4_sat_v = @n.xmir.xm4.nsg13_lv_nmos[vds] - @n.xmir.xm4.nsg13_lv_nmos[vdss]
let m5_sat_v = @n.xmir.xm5.nsg13_lv_nmos[vds] - @n.xmir.xm5.nsg13_lv_nmos[vdss]
let m4c_sat_v = @n.xmir.xm4c.nsg13_lv_nmos[vds] - @n.xmir.xm4c.nsg13_lv_nmos[vdss]
let m5c_sat_v = @n.xmir.xm5c.nsg13_lv_nmos[vds] - @n.xmir.xm5c.nsg13_lv_nmos[vdss]
print m4_sat_v m5_sat_v m4c_sat_v m5c_sat_v
* every mirror device's margin (PMOS: PSP gives vds and vdss as magnitudes)
let m1_sat_v = @n.xmir.xm1.nsg13_lv_pmos[vds] - @n.xmir.xm1.nsg13_lv_pmos[vdss]
let m1c_sat_v = @n.xmir.xm1c.nsg13_lv_pmos[vds] - @n.xmir.xm1c.nsg13_lv_pmos[vdss]
let m2_sat_v = @n.xmir.xm2.nsg13_lv_pmos[vds] - @n.xmir.xm2.nsg13_lv_pmos[vdss]
let m2c_sat_v = @n.xmir.xm2c.nsg13_lv_pmos[vds] - @n.xmir.xm2c.nsg13_lv_pmos[vdss]
let m3_sat_v = @n.xmir.xm3.nsg13_lv_pmos[vds] - @n.xmir.xm3.nsg13_lv_pmos[vdss]
let m3c_sat_v = @n.xmir.xm3c.nsg13_lv_pmos[vds] - @n.xmir.xm3c.nsg13_lv_pmos[vdss]
print m1_sat_v m1c_sat_v m2_sat_v m2c_sat_v m3_sat_v m3c_sat_v
let vsg_in_v = v(vdda) - v(iin)
let k_pmos3 = @n.xmir.xm3.nsg13_lv_pmos[ids]/@n.xmir.xm1.nsg13_lv_pmos[ids]
let k_nmos = @n.xmir.xm5.nsg13_lv_nmos[ids]/@n.xmir.xm4.nsg13_lv_nmos[ids]
print k_pmos3 k_nmos
print vsg_in_v
print v(ibn) v(ibp) v(iin) v(xmir.nd) v(xmir.vcn) v(ib_mir) v(xmir.y4) v(xmir.y5) v(xmir.x1) v(xmir.x2) v(xmir.x3) v(xdut.vddr) v(xdut.vssr)
.endc
.end
