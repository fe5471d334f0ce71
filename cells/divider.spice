* divider: 2:1 input divider of the rail sense, rhigh poly (architecture: Blocks, divider)
* Ports: in out vss
* 2.11 Mohm total at typical [R1] (the plan's 1.8 Mohm of squares plus the bars'
* heads): rhigh bcs (1020 ohm/sq) and -2300 ppm/K give 1.32 Mohm at ff_hot, still
* above the 1 Mohm row (3.07 Mohm at ss_cold; divider bench). Each half is 18 equal unit
* bars in series (same w, l, bend count), so the ratio tracks over corners
* and the two halves match by construction. No switch in the path.
.subckt divider in out vss
* unit bar: w = 0.5 um (the kit's minimum, Rhi.a), l = 18 um: the squares of a 1 um x
* 36 um bar on a quarter of its area, so the bars' own capacitance on the tap falls and
* the VD node's tau meets the plan's 50 ns (vd_node bench: 35 / 44 / 23 ns at tt /
* ss_cold / ff_hot, against 55 / 74 / 35 ns with 1 um bars). A ratio error from the
* narrower bars is a gain error, which the trim takes out. 58.6 kohm a bar with its
* heads; 18 bars = 1.05 Mohm a half
xt1  in  t1  vss rhigh w=0.5u l=18u b=0 m=1
xt2  t1  t2  vss rhigh w=0.5u l=18u b=0 m=1
xt3  t2  t3  vss rhigh w=0.5u l=18u b=0 m=1
xt4  t3  t4  vss rhigh w=0.5u l=18u b=0 m=1
xt5  t4  t5  vss rhigh w=0.5u l=18u b=0 m=1
xt6  t5  t6  vss rhigh w=0.5u l=18u b=0 m=1
xt7  t6  t7  vss rhigh w=0.5u l=18u b=0 m=1
xt8  t7  t8  vss rhigh w=0.5u l=18u b=0 m=1
xt9  t8  t9  vss rhigh w=0.5u l=18u b=0 m=1
xt10 t9  t10 vss rhigh w=0.5u l=18u b=0 m=1
xt11 t10 t11 vss rhigh w=0.5u l=18u b=0 m=1
xt12 t11 t12 vss rhigh w=0.5u l=18u b=0 m=1
xt13 t12 t13 vss rhigh w=0.5u l=18u b=0 m=1
xt14 t13 t14 vss rhigh w=0.5u l=18u b=0 m=1
xt15 t14 t15 vss rhigh w=0.5u l=18u b=0 m=1
xt16 t15 t16 vss rhigh w=0.5u l=18u b=0 m=1
xt17 t16 t17 vss rhigh w=0.5u l=18u b=0 m=1
xt18 t17 out vss rhigh w=0.5u l=18u b=0 m=1
xb1  out b1  vss rhigh w=0.5u l=18u b=0 m=1
xb2  b1  b2  vss rhigh w=0.5u l=18u b=0 m=1
xb3  b2  b3  vss rhigh w=0.5u l=18u b=0 m=1
xb4  b3  b4  vss rhigh w=0.5u l=18u b=0 m=1
xb5  b4  b5  vss rhigh w=0.5u l=18u b=0 m=1
xb6  b5  b6  vss rhigh w=0.5u l=18u b=0 m=1
xb7  b6  b7  vss rhigh w=0.5u l=18u b=0 m=1
xb8  b7  b8  vss rhigh w=0.5u l=18u b=0 m=1
xb9  b8  b9  vss rhigh w=0.5u l=18u b=0 m=1
xb10 b9  b10 vss rhigh w=0.5u l=18u b=0 m=1
xb11 b10 b11 vss rhigh w=0.5u l=18u b=0 m=1
xb12 b11 b12 vss rhigh w=0.5u l=18u b=0 m=1
xb13 b12 b13 vss rhigh w=0.5u l=18u b=0 m=1
xb14 b13 b14 vss rhigh w=0.5u l=18u b=0 m=1
xb15 b14 b15 vss rhigh w=0.5u l=18u b=0 m=1
xb16 b15 b16 vss rhigh w=0.5u l=18u b=0 m=1
xb17 b16 b17 vss rhigh w=0.5u l=18u b=0 m=1
xb18 b17 vss vss rhigh w=0.5u l=18u b=0 m=1
* estimated wire load until drawn: 20 fF on the tap (short strap to the op-amp gate)
cw out vss 20f
.ends divider
