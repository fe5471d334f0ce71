* bias: 10 uA reference and its sleep-cut copies (architecture: Blocks, bias)
* Ports: ibias ib_op ib_mir sleep sleepb vdda vss
* The bench pushes 10 uA into ibias: an NMOS diode to vss that stays on in sleep,
* so the bench's current always has a path. Awake, two 1:1 NMOS copies sink 10 uA
* out of the op-amp's ib pin (ib_op) and the mirror's (ib_mir) through series
* switches that open in sleep. In sleep ib_op is tied to the diode node (the
* parking level): the op-amp parks its output (the follower gate) on its ib pin,
* so the follower gate waits near threshold, not at vss [R6], for no current of
* its own (the diode current is the bench's). Also makes sleepb.
.subckt bias ibias ib_op ib_mir sleep sleepb vdda vss
* reference diode: 7.4u/2u at 10 uA has the current density of the 4u/2u follower
* at 5.45 uA (VIN 0.15 V), so its Vgs is the follower's gate-source voltage there
xnd  ibias ibias vss vss sg13_lv_nmos w=7.4u l=2u ng=1 m=1
* copy to the op-amp: same size as the diode (1:1), l = 2 um; its drain sits 0.3..0.5 V
* above the diode's, so it copies ~+10 % (11.0 uA into the ib_mir stand-in at tt)
xc1  c1 ibias vss vss sg13_lv_nmos w=7.4u l=2u ng=1 m=1
* sleep cut: short, wide enough that its triode drop (< 10 mV) leaves the copy saturated
xs1  ib_op sleepb c1 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* copy to the mirror, same reasoning
xc2  c2 ibias vss vss sg13_lv_nmos w=7.4u l=2u ng=1 m=1
xs2  ib_mir sleepb c2 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* parking tie, on in sleep only: passes the diode level (0.25..0.39 V) to ib_op;
* l = 0.5 um so its leakage awake (ib_op above ibias, gate at vss) is pA
xpk  ib_op sleep ibias vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
* sleepb inverter on vdda: minimum devices, it drives only switch gates (~10 fF)
xip  sleepb sleep vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xin  sleepb sleep vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* estimated wire loads until drawn
cw1  ibias vss 10f
cw2  sleepb vss 10f
.ends bias
