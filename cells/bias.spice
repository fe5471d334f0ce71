* bias: 10 uA reference and its sleep-cut copies (architecture: Blocks, bias)
* The bench pushes 10 uA into ibias: an NMOS diode to vss that stays on in sleep,
* so the bench's current always has a path. Awake, two 1:1 NMOS copies sink 10 uA
* out of the op-amp's ib pin (ib_op) and the mirror's (ib_mir) through series
* switches that open in sleep. In sleep ib_op is tied to the diode node (the
* parking level): the op-amp parks its output (the follower gate) on its ib pin,
* so the follower gate waits near threshold, not at vss [R6], for no current of
* its own (the diode current is the bench's).
* Sleep input [F3]: SLEEP comes at VDDD's level (1.08..1.32 V) while VDDA may be anywhere in
* 1.08..1.32 V, so a PMOS whose gate it drives may see Vsg up to 0.24 V in sleep (an inverter
* of 1u/0.13u devices drew 1.17 uA at ff_hot with SLEEP at 1.08 V and VDDA at 1.32 V). SLEEP
* therefore drives only one input stage here, whose PMOS is a stack of two long, narrow
* devices; its output is restored to VDDA's full levels by two inverters, which make
* sleepa (SLEEP at VDDA's level) and sleepb for every cell on VDDA: no PMOS on VDDA has a
* gate on the raw SLEEP, and every gate on sleepa or sleepb sits at vss or vdda exactly.
* Ports: ibias ib_op ib_mir sleep (in, VDDD level) sleepa sleepb (out, VDDA level) vdda vss
.subckt bias ibias ib_op ib_mir sleep sleepa sleepb vdda vss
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
xpk  ib_op sleepa ibias vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
* --- SLEEP input stage [F3]: sn = not SLEEP, at VDDA's levels
* pull-down: NMOS on the raw SLEEP; 0.5u/0.13u, its Vgs is >= 1.08 V when SLEEP is high, and
* it only drives sn (one inverter input, ~2 fF)
xi1n sn sleep vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* pull-up: two PMOS in series, 0.3u/1u each, gates on the raw SLEEP. With SLEEP high below
* VDDA (Vsg up to 0.24 V) they only leak: the narrow, long channel (W/L 0.3, no short-channel
* roll-off) and the stack (the middle node settles where the lower device's Vsg is near
* zero and the upper one's Vds is a few kT/q) cut the leakage by orders against the old
* 1u/0.13u device. With SLEEP low (Vsg = VDDA) they pull sn to vdda exactly, and charge
* its ~2 fF in about 1 ns at ss_cold, so wake is not delayed
xi1a si sleep vdda vdda sg13_lv_pmos w=0.3u l=1u ng=1 m=1
xi1b sn sleep si   vdda sg13_lv_pmos w=0.3u l=1u ng=1 m=1
* restoring inverters on vdda, both inputs at full VDDA levels, so each draws only the
* leakage of its off device. l = 0.2 um (not 0.13) cuts that leakage (short-channel
* roll-off) at little cost in speed. sleepa drives the ring's header (26u/0.13u), the hold
* pairs and the NMOS sleep switches (estimate ~90 fF); sleepb the footer (10.4u), restore's
* NAND, the dummy loads and the switches (~70 fF): W 1u (PMOS) / 0.5u (NMOS) switch them in
* 1..2 ns, small against the 500 ns wake (row wake: 211 ns worst, fresh-clone CI run)
xi2p sleepa sn vdda vdda sg13_lv_pmos w=1u l=0.2u ng=1 m=1
xi2n sleepa sn vss  vss  sg13_lv_nmos w=0.5u l=0.2u ng=1 m=1
xi3p sleepb sleepa vdda vdda sg13_lv_pmos w=1u l=0.2u ng=1 m=1
xi3n sleepb sleepa vss  vss  sg13_lv_nmos w=0.5u l=0.2u ng=1 m=1
* estimated wire loads until drawn
cw1  ibias vss 10f
cw2  sleepb vss 10f
cw3  sleepa vss 10f
.ends bias
