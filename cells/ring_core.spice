* ring_core: seven-stage current-starved ring behind a shared PMOS header and NMOS footer
* (architecture: Blocks, ring_core; design review R2, R6, R7)
* Ports: ibp ibn sleep sleepb p0 p1 p2 p3 p4 p5 p6 vdda vss
*   ibp   PMOS replica diode (on vddr); the mirror sinks the leg current out of it
*   ibn   NMOS replica diode (on vssr); the mirror sources the leg current into it
*   p0..p6 ring phases; p6 feeds restore, p0..p5 carry dummy loads equal to it
* Stage k: PMOS starve leg (vddr) - inverter pair (in p(k), out p(k+1)) - NMOS starve leg (vssr).
* The leg gates come from diode replicas that sit on vddr and vssr, behind the same
* header and footer as the legs, so the header/footer drop cancels [R2].
* Sleep: header and footer off; ibp pulled to vdda, ibn to vss (legs off); every phase
* held through an identical switch pair (NMOS to vss + PMOS to vdda; one of the pair
* active): p0 p2 p4 p6 low, p1 p3 p5 high. Only the stage p6 -> p0 is in conflict, so the
* ring wakes with exactly one edge.
* Wire loads are estimates until drawn.
.subckt ring_core ibp ibn sleep sleepb p0 p1 p2 p3 p4 p5 p6 vdda vss
* header 10u/0.13u (2 fingers): ~10 mV drop at the mean ring current, the same for legs and replica [R2];
* off in sleep, in series with the off legs: ~0.1 uA at ff_hot with the footer
xhdr vddr sleep vdda vdda sg13_lv_pmos w=10u l=0.13u ng=2 m=1
* footer: 4u/0.13u NMOS (~2.5x stronger per um than PMOS); same role as the header
xftr vssr sleepb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
* replicas: two legs each (2 fingers of the leg's W and L, drawn beside the legs); the mirror feeds
* each 2*I, so every leg carries I (5.45..20 uA) and each bias line charges with 2*I at wake [R2, R6]
xrp ibp ibp vddr vdda sg13_lv_pmos w=12u l=1u ng=2 m=1
xrn ibn ibn vssr vss sg13_lv_nmos w=4u l=1u ng=2 m=1
* sleep pulls on the bias lines: legs hard off in sleep; small, leakage-bounded
xslp ibp sleepb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xsln ibn sleep vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* estimated wire loads: bias lines run along the row (~20 fF), rails (~30 fF)
cwbp ibp vss 20f
cwbn ibn vss 20f

* stage 0: p0 -> p1
* PMOS starve leg 6u/1u: L = 1u for output resistance and matching, Vov ~0.2 V at 20 uA; its gate C (~50 fF)
* times 8 sets the ibp line charge time at wake [R6]
xsp0 ap0 ibp vddr vdda sg13_lv_pmos w=6u l=1u ng=1 m=1
* inverter PMOS 2.4u/0.13u: wide so its overdrive at the leg current is small (the I-dependent part of the
* switching threshold compresses f(I): 0.6u gave 3.6 % INL, 2.4u 0.7 %); its gate is most of the node C
xip0 p1 p0 ap0 vdda sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
* inverter NMOS 1.2u/0.13u: same role (half the PMOS width)
xin0 p1 p0 an0 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
* NMOS starve leg 2u/1u: Vov ~0.2 V at 20 uA, L = 1u as the PMOS leg
xsn0 an0 ibn vssr vss sg13_lv_nmos w=2u l=1u ng=1 m=1
* stage 1: p1 -> p2
* PMOS starve leg 6u/1u: L = 1u for output resistance and matching, Vov ~0.2 V at 20 uA; its gate C (~50 fF)
* times 8 sets the ibp line charge time at wake [R6]
xsp1 ap1 ibp vddr vdda sg13_lv_pmos w=6u l=1u ng=1 m=1
* inverter PMOS 2.4u/0.13u: wide so its overdrive at the leg current is small (the I-dependent part of the
* switching threshold compresses f(I): 0.6u gave 3.6 % INL, 2.4u 0.7 %); its gate is most of the node C
xip1 p2 p1 ap1 vdda sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
* inverter NMOS 1.2u/0.13u: same role (half the PMOS width)
xin1 p2 p1 an1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
* NMOS starve leg 2u/1u: Vov ~0.2 V at 20 uA, L = 1u as the PMOS leg
xsn1 an1 ibn vssr vss sg13_lv_nmos w=2u l=1u ng=1 m=1
* stage 2: p2 -> p3
* PMOS starve leg 6u/1u: L = 1u for output resistance and matching, Vov ~0.2 V at 20 uA; its gate C (~50 fF)
* times 8 sets the ibp line charge time at wake [R6]
xsp2 ap2 ibp vddr vdda sg13_lv_pmos w=6u l=1u ng=1 m=1
* inverter PMOS 2.4u/0.13u: wide so its overdrive at the leg current is small (the I-dependent part of the
* switching threshold compresses f(I): 0.6u gave 3.6 % INL, 2.4u 0.7 %); its gate is most of the node C
xip2 p3 p2 ap2 vdda sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
* inverter NMOS 1.2u/0.13u: same role (half the PMOS width)
xin2 p3 p2 an2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
* NMOS starve leg 2u/1u: Vov ~0.2 V at 20 uA, L = 1u as the PMOS leg
xsn2 an2 ibn vssr vss sg13_lv_nmos w=2u l=1u ng=1 m=1
* stage 3: p3 -> p4
* PMOS starve leg 6u/1u: L = 1u for output resistance and matching, Vov ~0.2 V at 20 uA; its gate C (~50 fF)
* times 8 sets the ibp line charge time at wake [R6]
xsp3 ap3 ibp vddr vdda sg13_lv_pmos w=6u l=1u ng=1 m=1
* inverter PMOS 2.4u/0.13u: wide so its overdrive at the leg current is small (the I-dependent part of the
* switching threshold compresses f(I): 0.6u gave 3.6 % INL, 2.4u 0.7 %); its gate is most of the node C
xip3 p4 p3 ap3 vdda sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
* inverter NMOS 1.2u/0.13u: same role (half the PMOS width)
xin3 p4 p3 an3 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
* NMOS starve leg 2u/1u: Vov ~0.2 V at 20 uA, L = 1u as the PMOS leg
xsn3 an3 ibn vssr vss sg13_lv_nmos w=2u l=1u ng=1 m=1
* stage 4: p4 -> p5
* PMOS starve leg 6u/1u: L = 1u for output resistance and matching, Vov ~0.2 V at 20 uA; its gate C (~50 fF)
* times 8 sets the ibp line charge time at wake [R6]
xsp4 ap4 ibp vddr vdda sg13_lv_pmos w=6u l=1u ng=1 m=1
* inverter PMOS 2.4u/0.13u: wide so its overdrive at the leg current is small (the I-dependent part of the
* switching threshold compresses f(I): 0.6u gave 3.6 % INL, 2.4u 0.7 %); its gate is most of the node C
xip4 p5 p4 ap4 vdda sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
* inverter NMOS 1.2u/0.13u: same role (half the PMOS width)
xin4 p5 p4 an4 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
* NMOS starve leg 2u/1u: Vov ~0.2 V at 20 uA, L = 1u as the PMOS leg
xsn4 an4 ibn vssr vss sg13_lv_nmos w=2u l=1u ng=1 m=1
* stage 5: p5 -> p6
* PMOS starve leg 6u/1u: L = 1u for output resistance and matching, Vov ~0.2 V at 20 uA; its gate C (~50 fF)
* times 8 sets the ibp line charge time at wake [R6]
xsp5 ap5 ibp vddr vdda sg13_lv_pmos w=6u l=1u ng=1 m=1
* inverter PMOS 2.4u/0.13u: wide so its overdrive at the leg current is small (the I-dependent part of the
* switching threshold compresses f(I): 0.6u gave 3.6 % INL, 2.4u 0.7 %); its gate is most of the node C
xip5 p6 p5 ap5 vdda sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
* inverter NMOS 1.2u/0.13u: same role (half the PMOS width)
xin5 p6 p5 an5 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
* NMOS starve leg 2u/1u: Vov ~0.2 V at 20 uA, L = 1u as the PMOS leg
xsn5 an5 ibn vssr vss sg13_lv_nmos w=2u l=1u ng=1 m=1
* stage 6: p6 -> p0
* PMOS starve leg 6u/1u: L = 1u for output resistance and matching, Vov ~0.2 V at 20 uA; its gate C (~50 fF)
* times 8 sets the ibp line charge time at wake [R6]
xsp6 ap6 ibp vddr vdda sg13_lv_pmos w=6u l=1u ng=1 m=1
* inverter PMOS 2.4u/0.13u: wide so its overdrive at the leg current is small (the I-dependent part of the
* switching threshold compresses f(I): 0.6u gave 3.6 % INL, 2.4u 0.7 %); its gate is most of the node C
xip6 p0 p6 ap6 vdda sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
* inverter NMOS 1.2u/0.13u: same role (half the PMOS width)
xin6 p0 p6 an6 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
* NMOS starve leg 2u/1u: Vov ~0.2 V at 20 uA, L = 1u as the PMOS leg
xsn6 an6 ibn vssr vss sg13_lv_nmos w=2u l=1u ng=1 m=1
* sleep hold pair on p0 (identical on every phase): NMOS active, holds low; minimum size, leakage-bounded
xhn0 p0 sleep vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xhp0 p0 vdda vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* sleep hold pair on p1 (identical on every phase): PMOS active, holds high; minimum size, leakage-bounded
xhn1 p1 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xhp1 p1 sleepb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* sleep hold pair on p2 (identical on every phase): NMOS active, holds low; minimum size, leakage-bounded
xhn2 p2 sleep vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xhp2 p2 vdda vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* sleep hold pair on p3 (identical on every phase): PMOS active, holds high; minimum size, leakage-bounded
xhn3 p3 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xhp3 p3 sleepb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* sleep hold pair on p4 (identical on every phase): NMOS active, holds low; minimum size, leakage-bounded
xhn4 p4 sleep vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xhp4 p4 vdda vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* sleep hold pair on p5 (identical on every phase): PMOS active, holds high; minimum size, leakage-bounded
xhn5 p5 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xhp5 p5 sleepb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* sleep hold pair on p6 (identical on every phase): NMOS active, holds low; minimum size, leakage-bounded
xhn6 p6 sleep vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xhp6 p6 vdda vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* load trim on p0: minimum MOS gate pair (NMOS to vss, PMOS to vdda), ~0.3 fF: a place to trim node C
xcn0 vss p0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xcp0 vdda p0 vdda vdda sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* load trim on p1: minimum MOS gate pair (NMOS to vss, PMOS to vdda), ~0.3 fF: a place to trim node C
xcn1 vss p1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xcp1 vdda p1 vdda vdda sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* load trim on p2: minimum MOS gate pair (NMOS to vss, PMOS to vdda), ~0.3 fF: a place to trim node C
xcn2 vss p2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xcp2 vdda p2 vdda vdda sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* load trim on p3: minimum MOS gate pair (NMOS to vss, PMOS to vdda), ~0.3 fF: a place to trim node C
xcn3 vss p3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xcp3 vdda p3 vdda vdda sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* load trim on p4: minimum MOS gate pair (NMOS to vss, PMOS to vdda), ~0.3 fF: a place to trim node C
xcn4 vss p4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xcp4 vdda p4 vdda vdda sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* load trim on p5: minimum MOS gate pair (NMOS to vss, PMOS to vdda), ~0.3 fF: a place to trim node C
xcn5 vss p5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xcp5 vdda p5 vdda vdda sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* load trim on p6: minimum MOS gate pair (NMOS to vss, PMOS to vdda), ~0.3 fF: a place to trim node C
xcn6 vss p6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xcp6 vdda p6 vdda vdda sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* dummy load on p0: a copy of restore's first stage (NAND2 with sleepb, same devices, same order)
xdpa0 dy0 p0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xdpb0 dy0 sleepb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xdna0 dy0 p0 dm0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xdnb0 dm0 sleepb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* the restore NAND drives its second stage (0.3u+0.6u gate, ~1.5 fF with wire): same load here, estimate
cdy0 dy0 vss 1.5f
* dummy load on p1: a copy of restore's first stage (NAND2 with sleepb, same devices, same order)
xdpa1 dy1 p1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xdpb1 dy1 sleepb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xdna1 dy1 p1 dm1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xdnb1 dm1 sleepb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* the restore NAND drives its second stage (0.3u+0.6u gate, ~1.5 fF with wire): same load here, estimate
cdy1 dy1 vss 1.5f
* dummy load on p2: a copy of restore's first stage (NAND2 with sleepb, same devices, same order)
xdpa2 dy2 p2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xdpb2 dy2 sleepb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xdna2 dy2 p2 dm2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xdnb2 dm2 sleepb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* the restore NAND drives its second stage (0.3u+0.6u gate, ~1.5 fF with wire): same load here, estimate
cdy2 dy2 vss 1.5f
* dummy load on p3: a copy of restore's first stage (NAND2 with sleepb, same devices, same order)
xdpa3 dy3 p3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xdpb3 dy3 sleepb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xdna3 dy3 p3 dm3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xdnb3 dm3 sleepb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* the restore NAND drives its second stage (0.3u+0.6u gate, ~1.5 fF with wire): same load here, estimate
cdy3 dy3 vss 1.5f
* dummy load on p4: a copy of restore's first stage (NAND2 with sleepb, same devices, same order)
xdpa4 dy4 p4 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xdpb4 dy4 sleepb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xdna4 dy4 p4 dm4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xdnb4 dm4 sleepb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* the restore NAND drives its second stage (0.3u+0.6u gate, ~1.5 fF with wire): same load here, estimate
cdy4 dy4 vss 1.5f
* dummy load on p5: a copy of restore's first stage (NAND2 with sleepb, same devices, same order)
xdpa5 dy5 p5 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xdpb5 dy5 sleepb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xdna5 dy5 p5 dm5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xdnb5 dm5 sleepb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* the restore NAND drives its second stage (0.3u+0.6u gate, ~1.5 fF with wire): same load here, estimate
cdy5 dy5 vss 1.5f
* estimated wire loads on the phases (short local wires, ~1 fF each)
cwp0 p0 vss 1f
cwp1 p1 vss 1f
cwp2 p2 vss 1f
cwp3 p3 vss 1f
cwp4 p4 vss 1f
cwp5 p5 vss 1f
cwp6 p6 vss 1f
.ends ring_core
