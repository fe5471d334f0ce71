* restore: ring phase p6 to a full-swing clock RING on vdda (architecture: Blocks, restore)
* Ports: in out sleepb vdda vss
* NAND2 (in, sleepb) then three inverters, so out (RING) is low in sleep.
* The first stage is the dummy copied on p0..p5 in ring_core (same devices, same order):
* keep the two in step. Small first stage: its input edge is the slow, starved phase, so
* its crowbar current is what the restore costs; later stages see fast edges.
* Load: the logic's input, about 20 fF, on out; the benches put it there. Drawn by
* layout/restore.py; the benches simulate its extracted netlist.
.subckt restore in out sleepb vdda vss
* stage 1, NAND2: minimum 0.3u/0.13u devices (crowbar on the slow input edge; input C = dummy)
xpa  n1 in     vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xpb  n1 sleepb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xna  n1 in     m1   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xnb  m1 sleepb vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* stage 2: 0.3u/0.6u inverter (input ~1.5 fF with wire: the dummy's cdy in ring_core)
xp2  n2 n1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xn2  n2 n1 vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* stage 3: taper x2
xp3  n3 n2 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xn3  n3 n2 vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
* stage 4: taper x2 into ~20 fF + wire: edges ~50 ps
xp4  out n3 vdda vdda sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1
xn4  out n3 vss  vss  sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
.ends restore
