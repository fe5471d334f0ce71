* mirror: PMOS wide-swing cascode mirror of the V-to-I current into the ring's bias replicas
* (architecture: Blocks, mirror; design review R2, R6)
* Ports: iin ibp ibn ib sleep sleepb vdda vss
*   iin   input: the follower's drain pulls I (5.45..20 uA) out of it; sits at vdda - Vsg(M1)
*   ibn   sources K*I into ring_core's NMOS replica diode
*   ibp   sinks K*I out of ring_core's PMOS replica diode (NMOS wide-swing cascode)
*   ib    10 uA sunk by the bias block while awake (none in sleep); the PMOS diode mb here
*         sets its voltage (vcp, the PMOS cascode bias), 0.35 V above vss at ss_cold
* K = 2 (unit: PMOS 2u/0.5u; input 5 units, ibn 10, NMOS-diode copy 5, ibp sink 2x the diode):
* ring_core's replicas are fractions of a leg (2/3 of a source leg, 1/3 of a sink leg), so its
* legs carry 3*I and 6*I; each bias line charges with 2*I at wake: C*Vsg/(2*I) [R2, R6].
* Sleep: vcp to vdda (all PMOS cascodes off, so no current through iin), vcn and the NMOS
* mirror gate nd to vss (NMOS side off). sleep and sleepb come at VDDA's level from the bias
* cell [F3]. At wake vcn and nd charge from the M3 copy (I), vcp from ib.
* Linearity, saturation margins and copy ratios: benches/mirror_lin.sp. Wire loads are estimates.
.subckt mirror iin ibp ibn ib sleep sleepb vdda vss
* --- PMOS side, unit 2u/0.5u (W/L 4 a finger; M1 W/L 20: Vsg 0.52 V tt, 0.60 V ss_cold at 20 uA,
* inside the stack budget Vsg + 0.1 + 0.275 <= 1.08 V). L = 0.5u, not 1u: the iin gate line
* (M1..M3, ~0.2 pF) recharges from vss at wake in ~18 ns (1u: ~45 ns) [R6]
* input M1: 5 units, gate on iin (wide-swing: the gate takes the cascode's drain)
xm1   x1 iin vdda vdda sg13_lv_pmos w=10u l=0.5u ng=5 m=1
* input cascode: 5 units of 2.4u/0.3u (low Vov; with mb, M1 Vsd 0.2..0.3 V); short so the vcp line
* (all PMOS cascode gates, ~0.15 pF) charges from the 10 uA of ib in ~10 ns at wake
xm1c iin ib  x1   vdda sg13_lv_pmos w=12u l=0.3u ng=5 m=1
* ibn output: 10 units (K = 2: 2*I into ring_core's NMOS replica) and its cascode (2.4u/0.3u a unit)
xm2   x2 iin vdda vdda sg13_lv_pmos w=20u l=0.5u ng=10 m=1
xm2c ibn ib  x2   vdda sg13_lv_pmos w=24u l=0.3u ng=10 m=1
* copy into the NMOS self-biased cascode diode (vcn, through rsb to nd): 5 units (1:1, saves
* current) and its cascode
xm3   x3 iin vdda vdda sg13_lv_pmos w=10u l=0.5u ng=5 m=1
xm3c vcn ib  x3   vdda sg13_lv_pmos w=12u l=0.3u ng=5 m=1
* --- NMOS side: self-biased wide-swing cascode [F5]. The M3 copy enters the cascode gate
* line vcn and flows through rsb into nd, the drain of M4c and the gate of M4/M5:
* vcn = nd + I*rsb, so the bottom devices' Vds (y = vcn - Vgs(M4c)) rises with I, as their
* Vdsat does; a fixed vcn (a diode fed 10 uA) could not hold M4 and M4c both saturated
* over 5..20 uA: ibp INL 0.50 % at ff_hot (0.12..0.52 % over vcn sizings; fixed-vcn sweep
* 0.55..0.75 V: no value below 0.1 % at tt, ss_cold and ff_hot at once). M4c and M5c
* run at one current density, so y5 = y4 while both are saturated.
* M4/M5: W/L 2 at L = 2u (4u/2u in 4 fingers): Vgs 0.45..0.53 V leaves room for M4c above
* M4's Vdsat (W/L 8 at L = 1u had 0.10 V of room at ff_hot and M4c in triode), and
* L = 2u for low output conductance; wider would leave less room, narrower would push
* M5's Vdsat over what ibp (0.40 V at ss_cold, VIN 0.55 V) leaves to M5 and M5c.
xm4c  nd vcn  y4 vss sg13_lv_nmos w=16u l=0.5u ng=4 m=1
xm4   y4 nd  vss vss sg13_lv_nmos w=4u  l=2u   ng=4 m=1
* M5/M5c: twice M4/M4c (8 fingers of the same finger), sinks 2*I from ring_core's PMOS replica
xm5c ibp vcn  y5 vss sg13_lv_nmos w=32u l=0.5u ng=8 m=1
xm5   y5 nd  vss vss sg13_lv_nmos w=8u  l=2u   ng=8 m=1
* rsb: rppd 1u x 21u, ~5.5 kohm: y = Vgs(M4) - Vgs(M4c) + I*rsb. Swept 2..8 kohm (ideal R,
* benches/mirror_lin.sp): 2k left M4/M5 in triode at ss_cold (-0.03 V) and ibp INL 0.18 %
* at tt; 8k put M4c 0.06 V into triode at ff_hot and ibp INL 0.13 % at ss_cold; 5..6.5k
* keeps INL <= 0.09 % at all three corners with M4/M5 and cascodes saturated at ss_cold
xrsb vcn nd vss rppd w=1u l=21u b=0 m=1
* --- PMOS cascode bias from ib
* mb: PMOS diode taking the bias block's 10 uA. W/L 2 at L = 2u (was W/L 4, L = 1u): its
* Vsg exceeds the cascodes' by 0.2..0.3 V, so M1..M3 get Vsd 0.2..0.3 V and stay
* saturated (they sat 0.06..0.08 V under Vdsat with 4u/1u, and any drain difference
* then moved the copy); vcp = ib stays >= 0.35 V at ss_cold (bias copy saturated) and
* M1c keeps Vsd >= its Vdsat at ff_hot, where M1's Vsg is smallest
xmb   ib ib vdda vdda sg13_lv_pmos w=4u l=2u ng=1 m=1
* --- sleep switches: minimum length, small width (leakage), on only in sleep
xs1   ib sleepb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xs2  vcn sleep  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xs3   nd sleep  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* estimated wire loads (until drawn)
cw1 iin vss 20f
cw2  ib vss 10f
cw3  nd vss 10f
cw4 vcn vss 5f
.ends mirror
