* mirror: PMOS wide-swing cascode mirror of the V-to-I current into the ring's bias replicas
* (architecture: Blocks, mirror; design review R2, R6)
* Ports: iin ibp ibn ib sleep sleepb vdda vss
*   iin   input: the follower's drain pulls I (5.45..20 uA) out of it; sits at vdda - Vsg(M1)
*   ibn   sources K*I into ring_core's NMOS replica diode
*   ibp   sinks K*I out of ring_core's PMOS replica diode (NMOS wide-swing cascode)
*   ib    10 uA sunk by the bias block while awake (none in sleep); the PMOS diode mb here
*         sets its voltage (vcp, the PMOS cascode bias), 0.44 V above vss at ss_cold
* K = 2 (unit: PMOS 2u/0.5u; input 5 units, ibn 10, NMOS-diode copy 5, ibp sink 2x the diode):
* ring_core's replicas are two legs each, so each leg carries I, and each bias line charges
* with 2*I at wake: C*Vsg/(2*I) [R2, R6].
* Sleep: vcp to vdda (all PMOS cascodes and the vcn source off, so no current through iin),
* vcn and the NMOS mirror gate nd to vss (NMOS side off). Wire loads are estimates.
.subckt mirror iin ibp ibn ib sleep sleepb vdda vss
* --- PMOS side, unit 2u/0.5u (W/L 4 a finger; M1 W/L 20: Vsg 0.52 V tt, 0.60 V ss_cold at 20 uA,
* inside the stack budget Vsg + 0.1 + 0.275 <= 1.08 V). L = 0.5u, not 1u: the iin gate line
* (M1..M3, ~0.2 pF) recharges from vss at wake in ~18 ns (1u: ~45 ns) [R6]
* input M1: 5 units, gate on iin (wide-swing: the gate takes the cascode's drain)
xm1   x1 iin vdda vdda sg13_lv_pmos w=10u l=0.5u ng=5 m=1
* input cascode: 5 units of 2.4u/0.3u (low Vov, leaves M1 Vsd ~0.15 V); short so the vcp line
* (all PMOS cascode gates, ~0.15 pF) charges from the 10 uA of ib in ~10 ns at wake
xm1c iin ib  x1   vdda sg13_lv_pmos w=12u l=0.3u ng=5 m=1
* ibn output: 10 units (K = 2: two legs' current into the 2-leg NMOS replica) and its cascode (2.4u/0.3u a unit)
xm2   x2 iin vdda vdda sg13_lv_pmos w=20u l=0.5u ng=10 m=1
xm2c ibn ib  x2   vdda sg13_lv_pmos w=24u l=0.3u ng=10 m=1
* copy into the NMOS wide-swing cascode diode: 5 units (1:1, saves current) and its cascode
xm3   x3 iin vdda vdda sg13_lv_pmos w=10u l=0.5u ng=5 m=1
xm3c  nd ib  x3   vdda sg13_lv_pmos w=12u l=0.3u ng=5 m=1
* --- NMOS side: diode M4 (gate on nd, the cascode's drain), sink M5 for ibp; W/L 8 at
* 20 uA a finger pair keeps Vdsat ~0.1 V each, so ibp may sit as low as ~0.25 V (ss_cold replica)
xm4c  nd vcn  y4 vss sg13_lv_nmos w=16u l=0.5u ng=4 m=1
xm4   y4 nd  vss vss sg13_lv_nmos w=8u  l=1u   ng=4 m=1
* M5/M5c: twice M4/M4c (8 fingers of the same finger), sinks 2*I from the 2-leg PMOS replica
xm5c ibp vcn  y5 vss sg13_lv_nmos w=32u l=0.5u ng=8 m=1
xm5   y5 nd  vss vss sg13_lv_nmos w=16u l=1u   ng=8 m=1
* --- cascode biases from ib
* mb: PMOS diode taking the bias block's 10 uA; W/L 4 gives Vsg = Vsg(cascode) + ~0.15 V,
* so vcp = ib is 0.61 V at tt, 0.44 V at ss_cold, 0.80 V at ff_hot (>= 0.3 V keeps the bias output saturated)
xmb   ib ib vdda vdda sg13_lv_pmos w=4u l=1u ng=1 m=1
* mb2: 1:1 copy of mb (10 uA) into the NMOS cascode bias diode: charges the vcn line
* (M4c + M5c gates, ~0.25 pF) in ~13 ns at wake (2.5 uA took ~50 ns)
xmb2 vcn ib vdda vdda sg13_lv_pmos w=4u l=1u ng=1 m=1
* mbn: weak NMOS diode (W/L 1 at 10 uA) so vcn = Vgs(cascode) + ~0.15 V
xmbn vcn vcn vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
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
