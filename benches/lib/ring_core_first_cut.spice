* Generated: git show c07302e:cells/ring_core.spice (the first cut's ring core, the complementary
* starved pair that the design review measured as M1), kept unchanged below for the block bench
* ring_cost (benches/ring_cost.py), which runs it beside the product's ring for comparison only.
* It is not a cell of the IP: no configuration lists it.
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

* seven identical stages, each placed once (ring_stage below); stage k drives p(k+1).
* Hold pairs: even phases (p0 p2 p4 p6) held low (NMOS gate sleep, PMOS gate off at vdda),
* odd phases (p1 p3 p5) held high (NMOS gate off at vss, PMOS gate sleepb)
xs0 p0 p1 ibp ibn vddr vssr vss   sleepb vdda vss ring_stage
xs1 p1 p2 ibp ibn vddr vssr sleep vdda   vdda vss ring_stage
xs2 p2 p3 ibp ibn vddr vssr vss   sleepb vdda vss ring_stage
xs3 p3 p4 ibp ibn vddr vssr sleep vdda   vdda vss ring_stage
xs4 p4 p5 ibp ibn vddr vssr vss   sleepb vdda vss ring_stage
xs5 p5 p6 ibp ibn vddr vssr sleep vdda   vdda vss ring_stage
xs6 p6 p0 ibp ibn vddr vssr sleep vdda   vdda vss ring_stage
* dummy loads on p0..p5, each a copy of what restore puts on p6
xd0 p0 sleepb vdda vss ring_dummy
xd1 p1 sleepb vdda vss ring_dummy
xd2 p2 sleepb vdda vss ring_dummy
xd3 p3 sleepb vdda vss ring_dummy
xd4 p4 sleepb vdda vss ring_dummy
xd5 p5 sleepb vdda vss ring_dummy
* estimated wire loads on the phases (short local wires, ~1 fF each)
cwp0 p0 vss 1f
cwp1 p1 vss 1f
cwp2 p2 vss 1f
cwp3 p3 vss 1f
cwp4 p4 vss 1f
cwp5 p5 vss 1f
cwp6 p6 vss 1f
.ends ring_core

* ring_stage: one current-starved inverter stage with its sleep hold pair and load trim.
* Ports: in out ibp ibn vddr vssr gn gp vdda vss
*   gn, gp  gates of the hold pair on out: (sleep, vdda) holds out low in sleep,
*           (vss, sleepb) holds it high; the inactive device of the pair is off
.subckt ring_stage in out ibp ibn vddr vssr gn gp vdda vss
* PMOS starve leg 6u/1u: L = 1u for output resistance and matching, Vov ~0.2 V at 20 uA; its gate C (~50 fF)
* times 8 sets the ibp line charge time at wake [R6]
xsp a ibp vddr vdda sg13_lv_pmos w=6u l=1u ng=1 m=1
* inverter PMOS 2.4u/0.13u: wide so its overdrive at the leg current is small (the I-dependent part of the
* switching threshold compresses f(I): 0.6u gave 3.6 % INL, 2.4u 0.7 %); its gate is most of the node C
xip out in a vdda sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
* inverter NMOS 1.2u/0.13u: same role (half the PMOS width)
xin out in b vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
* NMOS starve leg 2u/1u: Vov ~0.2 V at 20 uA, L = 1u as the PMOS leg
xsn b ibn vssr vss sg13_lv_nmos w=2u l=1u ng=1 m=1
* sleep hold pair on out (the same on every phase); minimum size, leakage-bounded
xhn out gn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xhp out gp vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* load trim on out: minimum MOS gate pair (NMOS to vss, PMOS to vdda), ~0.3 fF: a place to trim node C
xcn vss out vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xcp vdda out vdda vdda sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends ring_stage

* ring_dummy: the load that restore puts on p6, copied onto p0..p5 so every phase drives
* an equal load: restore's NAND2 with sleepb (same devices, same order) and its second
* stage (0.6u/0.3u inverter), whose output drives nothing here.
.subckt ring_dummy in sleepb vdda vss
xpa y in     vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xpb y sleepb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xna y in     m    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xnb m sleepb vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp2 z y vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xn2 z y vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends ring_dummy
