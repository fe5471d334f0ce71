* bias: 10 uA reference and its sleep-cut copies (architecture: Blocks, bias)
* The bench pushes 10 uA into ibias: an NMOS diode to vss that stays on in sleep,
* so the bench's current always has a path. Awake, two 1:1 NMOS copies sink 10 uA
* out of the op-amp's ib pin (ib_op) and the mirror's (ib_mir) through series
* switches that open in sleep. In sleep ib_op is tied to the diode node (the
* parking level): the op-amp parks its output (the follower gate) on its ib pin,
* so the follower gate waits near threshold, not at vss [R6], for no current of
* its own (the diode current is the bench's).
* Sleep input [F3]: SLEEP comes at VDDD's level (1.08..1.32 V) while VDDA may be anywhere in
* 1.08..1.32 V, so a PMOS whose gate it drives may see Vsg up to 0.24 V in sleep (the first
* cut's sleepb inverter of 1u/0.13u devices on the raw SLEEP conducted so, and the chain drew
* 1.17 uA at ff_hot with SLEEP at 1.08 V and VDDA at 1.32 V: design review of the first cut,
* F3). SLEEP
* therefore drives only one input stage here, whose PMOS is a stack of two long, narrow
* devices; its output is restored to VDDA's full levels by two inverters, which make
* sleepa (SLEEP at VDDA's level) and sleepb for every cell on VDDA: no PMOS on VDDA has a
* gate on the raw SLEEP, and every gate on sleepa or sleepb sits at vss or vdda exactly.
* Ports: ibias ib_op ib_mir sleep (in, VDDD level) sleepa sleepb (out, VDDA level) vdda vss
.subckt bias ibias ib_op ib_mir sleep sleepa sleepb vdda vss
* reference diode: 7.4u/2u at 10 uA has the current density of the 4u/2u follower
* at 5.45 uA (VIN 0.15 V), so its Vgs is the follower's gate-source voltage there
xnd  ibias ibias vss vss sg13_lv_nmos w=7.4u l=2u ng=1 m=1
* copy to the op-amp: same size as the diode (1:1), l = 2 um; its drain sits at its load's
* level, not the diode's, so it copies a little high: its twin on ib_mir (xc2) gives 11.05 /
* 10.14 / 11.73 uA at tt / ss_cold / ff_hot into frontend_wake's PMOS diode stand-in
* (8u/1u), VIN 0.35 V (signoff sim signoff/bazring.toml frontend_wake --corner
* tt,ss_cold,ff_hot -j 2); no bench prints the op-amp copy's own current
xc1  c1 ibias vss vss sg13_lv_nmos w=7.4u l=2u ng=1 m=1
* sleep cut: short, wide enough that its triode drop (under 10 mV, an estimate) leaves the
* copy saturated
xs1  ib_op sleepb c1 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* copy to the mirror, same reasoning
xc2  c2 ibias vss vss sg13_lv_nmos w=7.4u l=2u ng=1 m=1
xs2  ib_mir sleepb c2 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* parking tie, on in sleep only: passes the diode level to ib_op, where the op-amp parks its
* output: vg_park_v 0.253 / 0.323 / 0.386 V at ff_hot / tt / ss_cold (frontend_wake, the
* command above); l = 0.5 um so its leakage awake (ib_op above ibias, gate at vss) stays
* small (pA, an estimate; no bench prints it)
xpk  ib_op sleepa ibias vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
* --- SLEEP input stage [F3]: sn = not SLEEP, at VDDA's levels
* pull-down: NMOS on the raw SLEEP; 0.5u/0.13u, its Vgs is >= 1.08 V when SLEEP is high, and
* it only drives sn (one inverter input, ~2 fF)
xi1n sn sleep vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* pull-up: two PMOS in series, 0.3u/1u each, gates on the raw SLEEP. With SLEEP high below
* VDDA (Vsg up to 0.24 V) they only leak: the narrow, long channel (W/L 0.3, no short-channel
* roll-off) and the stack (the middle node settles where the lower device's Vsg is near
* zero and the upper one's Vds is a few kT/q) cut the leakage against the old 1u/0.13u
* device: the whole chain draws 0.341 uA in sleep at ff_hot with SLEEP at 1.08 V
* (signoff sim signoff/bazring.toml sleep --corner ff_hot --at sleep_hi=1.08, row
* sleep_split). With SLEEP low (Vsg = VDDA) they pull sn to vdda exactly; sn is one
* inverter input (~2 fF, an estimate), so wake is not delayed: frontend_wake's VS settles
* within 1 % 116 / 122 / 116 ns after SLEEP falls at tt / ss_cold / ff_hot, this stage
* included
xi1a si sleep vdda vdda sg13_lv_pmos w=0.3u l=1u ng=1 m=1
xi1b sn sleep si   vdda sg13_lv_pmos w=0.3u l=1u ng=1 m=1
* restoring inverters on vdda, both inputs at full VDDA levels, so each draws only the
* leakage of its off device. l = 0.2 um (not 0.13) cuts that leakage (short-channel
* roll-off) at little cost in speed. sleepa drives the ring's header (26u/0.13u), the hold
* pairs and the NMOS sleep switches (estimate ~90 fF); sleepb the footer (10.4u), restore's
* NAND, the dummy loads and the switches (~70 fF; both loads estimates): W 1u (PMOS) / 0.5u
* (NMOS) switch them in a few ns (an estimate), small against the wake row's 500 ns
xi2p sleepa sn vdda vdda sg13_lv_pmos w=1u l=0.2u ng=1 m=1
xi2n sleepa sn vss  vss  sg13_lv_nmos w=0.5u l=0.2u ng=1 m=1
xi3p sleepb sleepa vdda vdda sg13_lv_pmos w=1u l=0.2u ng=1 m=1
xi3n sleepb sleepa vss  vss  sg13_lv_nmos w=0.5u l=0.2u ng=1 m=1
* estimated wire loads until drawn
cw1  ibias vss 10f
cw2  sleepb vss 10f
cw3  sleepa vss 10f
.ends bias
