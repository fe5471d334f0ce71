* toutdrv: TOUT pad driver, tapered inverter chain into 10 pF on vddd (architecture: Blocks, toutdrv)
* Ports: in out vddd vss
* Four inverters (non-inverting), taper x4 a stage. Input ~2 fF (the standard cell that drives
* it sees < 5 fF with wire). Last stage 32u/64u: Ron ~100 ohm at ss_cold, 10-90% edge ~2.5 ns
* into 10 pF (row: rise and fall <= 5 ns at ss_cold). PMOS twice the NMOS width (mobility).
* On vddd, so TOUT's 10 pF edges stay off the analog rail. Wire loads are estimates.
.subckt toutdrv in out vddd vss
* stage 1: 0.5u/1u, input ~2 fF
xp1 n1 in vddd vddd sg13_lv_pmos w=1u   l=0.13u ng=1  m=1
xn1 n1 in vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1  m=1
* stage 2: x4
xp2 n2 n1 vddd vddd sg13_lv_pmos w=4u   l=0.13u ng=2  m=1
xn2 n2 n1 vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=1  m=1
* stage 3: x4
xp3 n3 n2 vddd vddd sg13_lv_pmos w=16u  l=0.13u ng=4  m=1
xn3 n3 n2 vss  vss  sg13_lv_nmos w=8u   l=0.13u ng=2  m=1
* stage 4: x4, drives the pad (10 pF)
xp4 out n3 vddd vddd sg13_lv_pmos w=64u l=0.13u ng=16 m=1
xn4 out n3 vss  vss  sg13_lv_nmos w=32u l=0.13u ng=8  m=1
* estimated wire loads (until drawn)
cw1 n1 vss 1f
cw2 n2 vss 2f
cw3 n3 vss 5f
cwo out vss 50f
.ends toutdrv
