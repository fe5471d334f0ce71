* vtoi: NMOS follower and Rvi, the V-to-I converter's output device (architecture: Blocks, vtoi)
* Ports: g s d vss
* The op-amp drives g so that s = VD; I = VD/Rvi = 5.45..20 uA flows from d (the
* mirror's input pin iin, at vdda - Vsg) through the follower and Rvi to vss.
.subckt vtoi g s d vss
* follower: 4u/2u. Its Vgs (0.27..0.45 V over inputs and corners) keeps the gate
* >= 0.34 V above vss (VIN 0.15 V, ff_hot), where the op-amp's output NMOS still
* has gain (8u/2u put it at 0.27 V and cost 2 dB there), and >= 0.27 V below
* the rail at VIN 0.55 V, ss_cold (row follower_headroom >= 0.1 V). Moderate
* inversion at 20 uA: saturated with Vds 0.19 V in the stack at ss_cold
xf   d g s vss sg13_lv_nmos w=4u l=2u ng=1 m=1
* Rvi: rppd 260 ohm/sq, 2 um wide (matching, noise) and 106 um long: 13.75 kohm
xr   s vss vss rppd w=2u l=106u b=0 m=1
* estimated wire loads until drawn
cw1  s vss 10f
cw2  g vss 10f
.ends vtoi
