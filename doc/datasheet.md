# Bazring datasheet

Rail-sense voltage-to-frequency converter, IHP SG13G2, sg13_lv devices. Product IP.

Every figure below is from one run unless it names another: `make test` in `.ci/run` on a
fresh clone of commit aa4f3e6 on eight cores (the README's Results; the commits after
it change documents and the datasheet's curves only), whose sign-off run is
`signoff run signoff/bazring.toml` (verdict SIGNOFF OPEN, not signed off: the row drift is
missed and the fault follower_narrow is not counted as caught, both on the pending list) beside
`signoff run signoff/ring_core.toml` (SIGNOFF PASS), at the specification's three corners
(tt: 1.2 V, 27 C; ss_cold: ss, 1.08 V, -40 C, resistors and capacitors wcs; ff_hot: ff,
1.32 V, 105 C, bcs). The ring core and its restoring buffer are simulated from their
extracted layouts (capacitance only; the drawn rails' resistance put in by hand where a
bench asks for it); the divider, bias, op-amp, V-to-I, mirror and TOUT
driver are not drawn and are simulated from their schematics. The README's results table
gives the same run's figures with the bench of each.

## What Bazring is

Bazring returns a 12-bit code for every 2.000 us window (500 kS/s): the number of rising
edges of a ring oscillator whose frequency rises with VIN.

- VIN (0.15 to 0.55 V) is halved by a high-ohmic rhigh divider and turned into a current
  (VIN / 2 over Rvi, 13.7 kohm of rppd with 0.07 of its conductance in rhigh so that its
  value stays flat over temperature, 5.45 to 20 uA, through an op-amp loop around an NMOS
  follower). Over range a replica of the follower and Rvi limits that current to about
  1.2 to 1.4 times full scale (Over range, below).
- A wide-swing cascode mirror feeds that current into the bias replicas of a power-gated,
  current-starved seven-stage ring (each stage an NMOS switch starved by an NMOS sink leg
  at 6 I under an always-on PMOS source leg at 3 I; see Ring stage, below, for why and at
  what cost). A restoring buffer brings the ring to a full-swing clock, RING.
- Logic on VDDD counts RING with a Gray counter. It samples the count on REFCLK (20 MHz)
  through two flops and differences it every 40 REFCLK cycles: CODE, with a VALID pulse.
  A window across a stop of REFCLK, or across a single lost REFCLK pulse at any ring rate,
  raises no VALID (REFCLK gaps, below).
- In test mode (TEST high), TOUT carries the ring divided by 64 into a 10 pF tester pin,
  so that a production tester can trim gain and offset from two TOUT periods (Tester
  procedure, below).
- SLEEP turns off the op-amp, the mirror, the ring and the restoring buffer, and resets
  the logic. Only the bias current, which the system keeps on, flows.

The code is untrimmed. The regulator's firmware turns it into VIN with the gain and
offset from the tester (code = offset + gain x VIN).

```
 VIN --10k--[divider 2:1 rhigh, 2.1 Mohm]--VD--(+)[opamp + current limit]--VG--[follower]--+-- ID --> mirror
                                             (-)<----------------- VS -----------------------+
                                                                                  Rvi (rppd || rhigh) to VSS
 IBIAS 10 uA -->[bias]            [mirror] --ibp, ibn--> [ring_core] --p6--> [restore] --> RING
 RING --> [logic: Gray counter, 2-flop sync on REFCLK, 40-cycle window, /64] --> CODE, VALID, TOUT
```

## Ring stage

The stage's switch is 8.1u/0.13u since issue 12 (7.2u before; cells/ring_core.spice, INL
over the range). The cost tables of this section come from the ring_cost bench on the 7.2u
switch and were not run again on 8.1u (15 to 18 min a corner on one core); the switch's own
share in them is small (one switch's row below).

Each of the seven stages is a current-starved inverter of the current-source-load kind: an
NMOS switch, whose gate is the stage's input, over an NMOS sink leg at 6 I, and an always-on
PMOS source leg at 3 I from the ring's gated rail to the output. With the input low the
switch is off and the source leg charges the output at 3 I. With the input high the switch
conducts and the sink leg draws 6 I, the source leg's 3 I and 3 I out of the output, so the
output falls at 3 I too. Two diode replicas in the core, each fed 2 I by the mirror, set
the legs' gates: a PMOS replica of 2/3 of a source leg and an NMOS replica of 1/3 of a sink
leg (one finger of 3u/0.5u). Stages and replicas sit behind one PMOS header and one NMOS
footer.

Why this stage: both edges run at the same current, and the next stage judges both at one
device, its switch, so where the switch trips drops out of the period. The complementary
starved pair of the first cut (PMOS leg, inverter pair, NMOS leg, each leg at I) trips its
two edges on different devices, whose overdrives add at the slow, cold corner and subtract
at the fast, hot one. Its ring alone on ideal leg currents bent by +0.72 % of span at tt,
+2.40 % at ss_cold and -2.43 % at ff_hot (nine points), and no resizing brought both
extreme corners within 1 % (the closest, +1.05 and -1.23 % at the middle of three-point
screens, cut the span to 80 counts; the design failures, Ring stage linearity, attempt 1).
This stage's ring alone bends 0.211, 0.175 and 0.196 % (row ring_inl of
`signoff run signoff/ring_core.toml`, 7.2u switch), the whole chain 0.218, 0.221 and 0.276 % (row inl, 7.2u switch; 0.130, 0.157 and 0.342 % on the 8.1u switch in the run named above).

What it costs, from the block bench ring_cost
(`signoff sim signoff/bazring.toml ring_cost --corner tt,ss_cold,ff_hot -j 1`, on this
design): the extracted ring core alone on ideal leg currents at VIN 0.35 V (I = 12.73 uA,
each replica fed 2 I), driving the extracted restoring buffer. Beside it, run the same way
for comparison only, the first cut's ring core with the complementary pair, from its
schematic as committed in c07302e (its own wire estimates: 1 fF a phase, 20 fF a bias
line). The first cut runs its legs at I, not 3 I, so its currents are not like for like.
In brackets below: the first cut's figure.

Static current. A stage whose output is low passes its source leg's 3 I through its
switch and sink leg. The bench takes stage 3's source leg (the first cut's PMOS leg): what
it carries while its output is not rising is static; seven stages carry it.

| corner | ring frequency (MHz) | ring core's VDDA current (uA) | static, seven stages (uA) | share |
|---|---|---|---|---|
| tt | 166.4 (140.7) | 216.1 (49.4) | 134.7 (-0.7) | 62 % |
| ss_cold | 178.2 (134.1) | 205.5 (42.3) | 127.9 (-0.9) | 62 % |
| ff_hot | 145.6 (101.4) | 228.8 (58.4) | 135.6 (+2.8) | 59 % |

The first cut's stage has no static path: by the same split its figure is within 3 uA of
zero. The ring core's current holds the PMOS replica's 2 I (25.5 uA); the NMOS replica's
comes from the mirror. In the whole chain at tt the ring core draws 217.7 uA at I = 12.7 uA,
0.261 mW of the power row's 0.390 mW
(`signoff sim signoff/bazring.toml ring_path --corner tt`).

Mismatch. The ring's frequency shift per mV of gate offset on one device (a source in
series with its gate, +-2 mV), in % per mV:

| device | tt | ss_cold | ff_hot |
|---|---|---|---|
| NMOS replica (first cut: 4u/1u, two fingers) | 0.83 (0.57) | 0.69 (0.64) | 0.96 (0.40) |
| one sink leg (first cut: NMOS leg) | 0.123 (0.084) | 0.100 (0.094) | 0.145 (0.060) |
| PMOS replica | 0.17 (0.36) | 0.44 (0.28) | 0.10 (0.47) |
| one source leg (first cut: PMOS leg) | 0.025 (0.052) | 0.062 (0.040) | 0.015 (0.068) |
| one switch (first cut: pair NMOS, PMOS) | 0.005 (0.004, 0.005) | 0.002 (0.013, 0.014) | 0.010 (0.011, 0.016) |

The ring moves 0.280 % per mV of VIN, so 1 mV on the NMOS replica reads as 3.0, 2.5 and
3.4 mV of VIN (1.9, 2.6, 1.2) and 1 mV on one sink leg as 0.44, 0.36 and 0.52 mV (0.27,
0.38, 0.18). Per relative change of the current that it sets (the shift over the device's
gm/Id, from the same bench), the NMOS replica weighs 0.75, 0.54 and 1.05 on the frequency
(0.59, 0.56, 0.51) and the PMOS replica 0.19, 0.41 and -0.13 (0.44, 0.30, 0.64); at ff_hot
more source-leg current slows the ring. So the fall at 6 I - 3 I doubles the NMOS side's
weight at ff_hot (2.05 times the first cut's), raises it 1.28 times at tt, and not at
ss_cold (0.96 times), where the source legs keep 0.41 of the weight.

Flicker. A device's own gate noise in 122 Hz to 250 kHz (the model's band; mostly flicker,
each device diode-connected at its current) is slow against the ring and moves it as a
gate offset does. Its part in VIN at 0.35 V, in uVrms:

| devices | tt | ss_cold | ff_hot |
|---|---|---|---|
| NMOS replica | 96 (40) | 71 (49) | 123 (28) |
| seven sink legs (NMOS legs) | 22 (22) | 16 (27) | 28 (16) |
| PMOS replica | 22 (27) | 50 (22) | 15 (34) |
| seven source legs (PMOS legs) | 7 (14) | 16 (12) | 5 (19) |
| seven switches (pairs) | 1 (5) | 0.4 (18) | 3 (17) |
| all of the ring's, root-sum-square | 101 (55) | 90 (64) | 127 (53) |

The NMOS replica weighs more per mV than the first cut's at every corner and is noisier:
32, 29 and 36 uVrms of gate noise against 21, 19 and 24 for the first cut's larger replica.
In the whole chain
(`signoff sim signoff/bazring.toml noise_split --corner tt,ss_cold,ff_hot --samples 0 -j 2`)
it gives 102, 104 and 92 uVrms at VIN 0.35 V (129, 131 and 116 at 0.55 V), the largest part
after the mirror's input device. That screen refers the legs' NMOS gate line to VIN as
though the ring followed that line alone; the model bench weighs the two lines as the ring
does (its own ring-alone run: ibp_weight, the PMOS line's weight over the NMOS line's, 0.20,
0.73 and -0.14 in the run named above; Model, below), and this table weighs each device as the sensitivity run gives.

Supply. The whole chain loses 7.80, 6.29 and 8.99 % of its code at VIN 0.35 V per 100 mV of
VDDA (`make vdda-sens`; Supply sensitivity, below). The ring alone, VDDA moved 60 mV either
way about each corner's supply with the leg currents held (ring_cost): -7.9, -7.2 and
-8.1 % per 100 mV (-10.1, +3.2, -13.7). This stage's ring slows by about the same share at
every corner; the first cut's ranges from +3.2 to -13.7 %.

## Pins

| pin | direction | domain, levels | function |
|---|---|---|---|
| VIN | analog in | 0.15 to 0.55 V, driven through 10 kohm; 0 to 1.32 V absolute | the sensed rail (or its scaled copy). It sees the 2:1 rhigh divider, at least 1 Mohm to VSS at every corner (the specification's divider row). No switch is in the path, so the divider draws from VIN in sleep as well. Above 0.55 V the code saturates and VALID keeps coming (Over range) |
| IBIAS | analog in | current input | 10 uA pushed in by the system from a current source, into an NMOS diode to VSS. **It must stay on in sleep**: the diode is always on, so the current always has a path, and the op-amp parks its output on this level in sleep so that the loop wakes quickly. The sleep current figure excludes it. What a low IBIAS does: Operating conditions |
| REFCLK | digital in | VDDD | 20 MHz reference clock. The window is 40 REFCLK cycles (2.000 us), so the code scales with the REFCLK period |
| SLEEP | digital in | VDDD (0 / VDDD) | active high. Turns off the analog chain except the bias diode and resets both clock domains of the logic, asynchronously; each domain is released synchronously to its own clock (design review, finding R9). **High at power-up with REFCLK running.** It comes at VDDD's level while the analog cells run on VDDA: the bias cell brings it to VDDA's level, so any VDDD and VDDA within 1.08 to 1.32 V may be combined (design review of the first cut, F3) |
| TEST | digital in | VDDD (0 / VDDD) | active high; enables TOUT. Synchronised on the ring clock and taken only when the ring count's low six bits wrap, so TOUT starts and stops on whole periods (finding R8) |
| CODE[11:0] | digital out | VDDD | binary: the ring's rising edges in the last 2.000 us window, modulo 4096. Registered on the REFCLK rising edge at which VALID rises, and held until the next window's. The counted edges lie between REFCLK rising edges m-42 and m-2, where m is the edge at which VALID rises |
| VALID | digital out | VDDD | high for one REFCLK cycle when CODE is new, once every 40 REFCLK cycles. The first VALID after SLEEP falls comes from a whole window that starts more than 41 REFCLK cycles (2.05 us) after the wake. A window that holds a REFCLK gap, even one lost pulse, raises none; nor, for up to two windows, does a ring that speeds up by more than 20 % (7 % at 50 to 60 MHz) from one window to the next (REFCLK gaps) |
| RING | digital out | VDDA, full swing; low in sleep | the restored ring clock, at VDDA's levels at the logic too: it drives the logic's clock input on VDDD with no level shifter, and any VDDA and VDDD within 1.08 to 1.32 V may be combined (RING at the logic, below). The benches load it with 20 fF, or with the routed net and its first cell (13.2 fF of wire and an sg13g2_buf_4); no larger load is verified |
| TOUT | digital out | VDDD | the ring divided by 64 while TEST is high (32 ring cycles high, 32 low); low while TEST is low and cleared at once by SLEEP. Drives a 10 pF tester pin from a tapered driver on VDDD, so its edges stay off the analog rail |
| VDDA | supply | 1.08 to 1.32 V | the analog chain: divider, bias, op-amp, V-to-I, mirror, ring, restoring buffer |
| VDDD | supply | 1.08 to 1.32 V | the logic and the TOUT driver. It is independent of VDDA |
| VSS | ground | 0 V | common to both domains |

The top cell's pins, in the order of the IP's top subcircuit (the top cell of the SPICE
netlist): VIN IBIAS REFCLK SLEEP TEST CODE[11:0] VALID RING TOUT VDDA VDDD VSS.

### RING at the logic

RING leaves the restoring buffer at VDDA's levels and enters the logic, on VDDD, with no
level shifter. In the routed logic (`make flow`) its only load is the clock tree's root
buffer, an sg13g2_buf_4 (clkbuf_0_ring_clk), at the end of 13.2 fF and 89 ohm of wire.
The block bench ring_level simulates the ring core and the restoring buffer (extracted) on
ideal leg currents at VIN 0.15, 0.55 and 0.70 V (the last over range, about 1.25 times the
in-range top rate) into that buffer, from the kit's transistor netlist, through the routed
net, with the buffer's routed load (52.6 fF); with equal rails and with the rails split
each way, at each corner's process and temperature:

    signoff sim signoff/bazring.toml ring_level --corner tt,ss_cold,ff_hot -j 2
    signoff sim signoff/bazring.toml ring_level --corner tt,ss_cold,ff_hot -j 2 --at vdd=1.08 --at vddd=1.32
    signoff sim signoff/bazring.toml ring_level --corner tt,ss_cold,ff_hot -j 2 --at vdd=1.32 --at vddd=1.08

(`--at vdd` sets VDDA, `--at vddd` VDDD), each with an --out folder of its own, on the
design of commit 5720e6a. RING's levels are its peaks at the buffer's input; the duty
cycle is the buffer output's at VDDD / 2 over the three rates, with its change from RING's
own duty cycle at VDDA / 2 in brackets; the delay runs from RING at VDDA / 2 to the output
at VDDD / 2 (the same within 0.2 ps at the three rates); the static current is the
buffer's from VDDD with its input held at VDDA (RING high) and at 0 (RING low).

| corner | VDDA / VDDD (V) | ring (MHz) | RING at the cell, high / low (V) | output duty cycle (%) | delay rise / fall (ps) | VDDD current, RING high / low (nA) | ring edges, missed |
|---|---|---|---|---|---|---|---|
| tt | 1.2 / 1.2 | 72.6 to 327.4 | 1.227 / -0.025 | 49.1 to 52.1 (-0.5 to -0.1) | 120.7 / 104.9 | 0.22 / 0.33 | 149, 0 |
| tt | 1.08 / 1.32 | 80.1 to 356.9 | 1.109 / -0.027 | 50.0 to 52.6 (-1.9 to -0.4) | 140.7 / 88.5 | 40.7 / 0.44 | 163, 0 |
| tt | 1.32 / 1.08 | 66.0 to 300.0 | 1.346 / -0.024 | 48.5 to 51.6 (+0.1 to +0.4) | 114.6 / 127.0 | 0.11 / 0.26 | 136, 0 |
| ss_cold | 1.08 / 1.08 | 77.9 to 350.8 | 1.119 / -0.036 | 53.1 to 56.6 (-0.8 to -0.2) | 189.8 / 166.7 | 0.010 / 0.011 | 160, 0 |
| ss_cold | 1.08 / 1.32 | 77.9 to 350.8 | 1.119 / -0.036 | 52.8 to 55.1 (-2.3 to -0.5) | 172.9 / 105.9 | 0.19 / 0.035 | 160, 0 |
| ss_cold | 1.32 / 1.08 | 66.8 to 299.5 | 1.353 / -0.030 | 50.3 to 53.7 (+0.1 to +0.6) | 136.2 / 156.4 | 0.010 / 0.011 | 135, 0 |
| ff_hot | 1.32 / 1.32 | 64.3 to 290.3 | 1.338 / -0.018 | 46.4 to 49.1 (-0.3 to -0.1) | 87.5 / 75.8 | 25.2 / 39.6 | 131, 0 |
| ff_hot | 1.08 / 1.32 | 78.5 to 356.0 | 1.100 / -0.019 | 47.5 to 50.4 (-1.5 to -0.3) | 116.1 / 73.7 | 1498 / 39.6 | 162, 0 |
| ff_hot | 1.32 / 1.08 | 64.3 to 290.3 | 1.339 / -0.017 | 46.5 to 49.7 (+0.1 to +0.2) | 95.6 / 104.2 | 9.7 / 32.7 | 131, 0 |

Every ring edge passes at every corner and split (1327 edges, none missed or added), and
RING swings from rail to rail of VDDA at the cell. A split moves the buffer's switching
point against RING's levels: with RING at 1.08 V under VDDD 1.32 V the rising edge comes
20.0 ps later than with equal rails at tt (28.6 ps at ff_hot) and the output's duty cycle
falls by up to 2.3 points against RING's own (0.8 with equal rails); the other way round
it rises by up to 0.6 points. Neither split takes the delay past the equal rails' worst
(189.8 ps, ss_cold). The output's duty cycle stays within 46.4 to 56.6 %, the extremes
set by RING's own duty cycle at ff_hot and ss_cold with equal rails, not by a split; at
the flow's 2.000 ns clock (issue 12) each half period keeps at least 0.93 ns (46.4 % of it), against the flip-flops'
(sg13g2_dfrbpq_1) minimum pulse width of 0.14 ns high and 0.21 ns low for a sharp clock
edge in the slow Liberty. With RING high at 1.08 V under VDDD 1.32 V the buffer's input
PMOS sees 0.24 V and the buffer draws 1.50 uA from VDDD at ff_hot (40.7 nA at tt), against
25.2 nA with equal rails: only while RING is high, about half of each period while the
ring runs, beside the 8.7 to 37.0 uA that the buffer draws running at that split. RING is
low in sleep, where the buffer draws 39.6 nA, as with equal rails. With RING at 1.32 V
over VDDD 1.08 V its high level sits 0.24 V above the buffer's rail on a gate alone (the
routed net holds no antenna diode): 9.7 nA at ff_hot. No level shifter is needed, and
none is fitted.

## Operating conditions

| quantity | min | typ | max | note |
|---|---|---|---|---|
| VDDA | 1.08 V | 1.2 V | 1.32 V | the code falls as VDDA rises: see Supply sensitivity |
| VDDD | 1.08 V | 1.2 V | 1.32 V | any level within the range, whatever VDDA is |
| temperature | -40 C | 27 C | 105 C | |
| VIN | 0.15 V | | 0.55 V | source resistance 10 kohm; up to 1.32 V the code saturates and VALID keeps coming, 0 to 1.32 V absolute (Over range) |
| IBIAS | | 10 uA | | pushed in; on in sleep as well. The specification's rows are verified at 10 uA. The current limit (Over range) scales with IBIAS, and a low IBIAS clips the top of the input range, first at ff, 1.08 V, -40 C |
| REFCLK | | 20 MHz | | running whenever SLEEP falls, and at power-up |
| TOUT load | | 10 pF | | only while TEST is high |
| RING load | | 20 fF | | the logic's clock input |

Sign-off corners: tt (1.2 V, 27 C); ss_cold (ss, 1.08 V, -40 C, resistors and capacitors
wcs); ff_hot (ff, 1.32 V, 105 C, bcs). VDDD is at the corner's supply level in each.

Power-up and wake:

1. Hold SLEEP high while the supplies come up, with REFCLK running and IBIAS on.
2. Lower SLEEP. The ring settles to within 1 % of its final frequency in at most
   500 ns (the specification's wake row).
3. The logic opens its first window more than 2.05 us after the wake. The first VALID
   comes one window (40 REFCLK cycles) later, so no code spans the wake.

## Over range

The front end limits its own current. A small copy of the V-to-I's follower, its gate on the
op-amp's output, drives a replica of Rvi (rppd 0.5u x 132u) against a 5 uA copy of the
op-amp's bias; once the follower's current passes 5 uA x rlim / 0.275 V times full scale,
a level shift turns on a PMOS that sinks the op-amp's output stage, and the output, the
follower's gate, goes no higher (cells/opamp.spice). The limit is a current set by rlim
and the bias copy, not by VIN (IBIAS moves it: Operating conditions), so its ratio to full scale spreads with rppd's sheet and with VDDA:
1.386 / 1.293 / 1.382 times the current at VIN 0.55 V at tt / ss_cold / ff_hot, and 1.205 at
ff, 1.08 V, -40 C, where the ring runs fastest (the ilimit bench, `signoff sim
signoff/bazring.toml ilimit --corner tt,ss_cold,ff_hot`, on the front end's design run). The
current bends by 0.1 % from VIN 0.65 V up at the earliest (ff, 1.08 V, -40 C) and by under
0.0003 % up to 0.65 V at every corner, so the specified range does not see the limit.

- **The code saturates and VALID keeps coming.** The ring's highest frequency, with VIN at
  the rail (1.32 V) and VDDA at 1.08 V (row ring_sat): tt 336.4 MHz at 27 C and 327.6 at -40 C; ss 305.3 MHz at 27 C and 300.3 at -40 C; ff 362.0 MHz at 27 C and 351.4 at -40 C. The logic is timed
  for a ring up to 400 MHz (2.000 ns, 1.25 x 400 MHz, over 1.25 x 362.0 MHz) and
  its REFCLK-gap bounds hold up to 540 MHz. At VIN 0.8 V at tt the code is 648, with
  VALID every window, against 482.4 for 0.55 V (the kicked chain's frequency there,
  corrected for its step, times 2 us; the conversion's coarser step makes its own ring
  about 2 % slow, so the margin reads low): rows over_sat, over_valid and over_code_err,
  the overrange bench, the whole chain through the logic's d_cosim model.
- **Back in range.** After VIN steps from 0.8 to 0.35 V, the first window's code is
  320 and the second's 307, against 307.54 from the settled chain (row
  over_return: within one count by the second window). The front end's VS is back within
  0.1 % 254 / 352 / 193 ns after a step from 1.32 to 0.35 V (tt / ss_cold / ff_hot, the
  ilimit bench): the divider's time constant sets it, not the limit.
- **Absolute maximum.** VIN from 0 to 1.32 V, VDDA's highest operating level: the chain is
  simulated there (rows ring_sat and the ilimit bench) and no device sees more than its
  operating supply (VIN reaches only the divider, which halves it onto the op-amp's input
  gate). Below 0 V and above 1.32 V nothing is simulated and nothing is stated.

## REFCLK gaps

The logic judges every REFCLK interval against the ring's own rate (rtl/window.sv): d, the
ring edges that one interval holds, is a gap when 2 x 40 x d > 3 x C, C being the count of
the window before (a window that held a gap keeps the rate before it). So one lost REFCLK
pulse, which doubles an interval, is a gap at every ring rate from 50 MHz (the slowest ring
of the range at VIN 0.15 V with a slow mismatch sample) to the limited ring, and a running
REFCLK never is; a stop of more than 28 ring edges is a gap whatever the rate (rtl/ref_gap.sv),
and its bound holds up to a ring of 540 MHz. A window that holds a gap raises no VALID, and
the first VALID after REFCLK returns comes from a whole window after it (logic bench cases
lost_pulses_1, _2 and _5 at 50, 72.6, 166, 258, 313 and 400 MHz, and the REFCLK stop cases;
row logic). The price: a ring that speeds up, from one window to the next, by more than
20 % (10 % at 60 to 120 MHz, 7.2 % at 50 to 60 MHz) reads as a gap, and up to two windows
raise no VALID (never a wrong code). A step of VIN of that size inside one window does this;
the bench's case latency_exact_freq_steps, a ring that jumps to a random rate every
0.77 us, gets 5 codes of the 20 it asks for and stands as a listed miss (signoff/pending).

## Drift over temperature

After the tester's two-point trim at 27 C (Tester procedure), the code read back as VIN at
-40 and 105 C moves by, in % of the 0.4 V span (the drift bench, row drift, which sets the
temperatures itself on each corner's process and VDDA; + reads high):

| process (its corner's VDDA) | -40 C: VIN 0.15 / 0.35 / 0.55 V | 105 C: VIN 0.15 / 0.35 / 0.55 V | worst |
|---|---|---|---|
| tt (1.2 V) | +0.13 / -0.24 / -0.95 | -0.46 / -0.90 / -0.65 | 0.95 |
| ss (1.08 V) | -0.82 / -1.53 / -2.06 | +0.38 / +1.03 / +1.36 | 2.06 |
| ff (1.32 V) | +0.32 / +0.75 / +0.79 | -0.33 / -1.36 / -1.94 | 1.94 |

Rvi is rppd (TC1 +170 ppm/K) in parallel with rhigh (TC1 -2300 ppm/K) carrying 0.07 of its
conductance, which keeps Rvi within 0.12 % from -40 to 105 C (the front end's current then
moves by about +1 % at -40 C and -1.6 % at 105 C). The ring's own frequency per current
turns its temperature coefficient with the rail (at tt the 0.55 V code moves by -1.71 % at
-40 C and +0.66 % at 105 C at 1.08 V, -0.99 and -0.37 % at 1.2 V; the ring_temp bench), so
no single temperature coefficient of Rvi holds every corner within the plan's 1 %: the row
drift is missed at 2.06 % on the ss process and 1.94 % on the ff process (signoff/pending). Trim at the temperature of use, or
expect the table's figures.

## Specification rows

Each row of the specification, as the least, typical (tt) and greatest figure over the
three corners, from the sign-off run named above (`make test`; its table is
build/signoff/bazring/spec/table.md). Rows set at one corner give that corner's figure.

| row | limit | min | typ (tt) | max | unit | status |
|---|---|---|---|---|---|---|
| divider_r: divider resistance seen from VIN | >= 1 | 1.321 (ff_hot) | 2.110 | 3.065 (ss_cold) | Mohm | met |
| follower_headroom: rail minus the follower's gate, VIN 0.55 V | >= 0.1 | 0.273 (ss_cold) | 0.431 | 0.578 (ff_hot) | V | met |
| vtoi_pm: phase margin of the V-to-I loop | >= 60 | 80.0 (ff_hot) | 90.8 | 99.2 (ss_cold) | deg | met |
| ratio: f(0.55 V) / f(0.15 V), extracted ring | >= 3 | 3.558 (ss_cold) | 3.579 | 3.579 (tt) | x | met |
| ratio_mismatch: 30 mismatch samples at tt | >= 3 | 3.445 (sample 18) | | 3.907 | x | met |
| inl: frequency INL, best-fit line, 9 inputs, extracted ring | <= 0.5 | 0.130 (tt) | 0.130 | 0.342 (ff_hot) | % of span | met |
| monotonic: smallest rise between neighbouring inputs | >= 1 | 97.99 (ff_hot) | 99.23 | 99.23 (tt) | % of mean rise | met |
| span: counts a window, 0.55 V minus 0.15 V | >= 250 | 335.9 (ss_cold) | 347.6 | 347.6 (tt) | counts | met |
| power: analog supply, tt, 27 C, VIN 0.35 V, TEST low | <= 1.0 |  | 0.396 |  | mW | met |
| sleep: analog supply current in sleep, ff_hot, bench bias excluded | <= 1 |  |  | 0.338 | uA | met |
| wake: SLEEP falling to within 1 % of the final frequency | <= 500 | 125.3 (ff_hot) | 136.5 | 178.3 (ss_cold) | ns | met |
| trim: code at 0.35 V from TOUT periods at 0.2 and 0.5 V | <= 2 | 0.195 (tt) | 0.195 | 0.274 (ss_cold) | % of span | met |
| model_match: model against the transistors at five held-out inputs | <= 1.5 | 0.0032 (tt) | 0.0032 | 0.0203 (ff_hot) | % | met |
| sndr: -1 dBFS 10.13 kHz in 250 kHz, from the model | >= 38 | 43.36 (ff_hot) | 46.31 | 46.31 (tt) | dB | met |
| sndr_42 (stretch) | >= 42 | 43.36 (ff_hot) | 46.31 | 46.31 (tt) | dB | met |
| noise (stretch): input-referred in 250 kHz, estimate from .noise | <= 150 | 292.5 (tt) | 292.5 | 306.7 (ss_cold) | uVrms | missed |
| logic: the logic bench's failed checks | <= 0 |  | 0 |  | failures | met |
| flow_setup: worst setup slack, slow and fast Liberty | >= 0 |  | 0.515 |  | ns | met |
| flow_hold: worst hold slack, slow and fast Liberty | >= 0 |  | 0.116 |  | ns | met |
| flow_drc: kit DRC violations of the routed, filled layout | <= 0 |  | 0 |  | violations | met |
| ring_fmax_ff (measured): highest ring frequency at ff_hot, VIN 0.55 V |  |  |  | 238.41 | MHz | measured |
| flow_period (measured): ring clock period the flow closes |  |  | 2.000 |  | ns | measured |
| converts: the code against the ring edges counted in its window, tt, VIN 0.15, 0.35, 0.55 V | <= 1 | | 0 (codes 132, 303, 474) | | counts | met |
| goal logic_clock_margin_ns: 1000 / (1.25 ring_fmax_ff) - flow_period | >= 0 | | 1.356 | | ns | met |

The noise stretch row is missed: flicker noise of the mirror's PMOS input, the ring core's
NMOS replica and the mirror's ibn output dominates (see Model, below, and Open items).

The row converts (the lock's, tt): the code equals the ring edges counted in its window at
VIN 0.15, 0.35 and 0.55 V (codes 132, 303, 474; the convert bench steps at 1/20 of the
fastest expected period, so its ring runs about 2.3 % slow: its codes count that run's
edges, and the ratio and inl benches measure the frequency).

The project's own rows in the same run: ring_fmax (VIN 0.55 V, 1.08 V, 27 or -40 C on each process; fmax bench) 233.66 to 296.04 MHz; ring_sat (VIN at the rail, the chain on its current limit; ring_sat bench) 300.29 to 362.00 MHz; sleep_split (SLEEP high at 1.08 V, ff_hot) 0.358 uA; mirror_ibn_inl and mirror_ibp_inl at most 0.088 and 0.067 % of span; mirror_m4_sat and mirror_m5_sat +0.026 and +0.020 V at ss_cold; wake_mode at most 0.120 %; sleep_edges 1 at every corner; rail_drop 0.152 mV (ff, 1.08 V, -40 C); over_sat 165.6 counts, over_valid 0, over_code_err 0 and over_return 0 (tt, overrange bench); drift 0.95 / 2.06 / 1.94 % of span (missed on ss and ff: Drift over temperature); cosim_code 600; reset_unknowns 0.

## Main curves

Made by `make plots RUN=build/signoff/bazring` (doc/plots.py) from the run named above, in
its clone; the figure list with that run's digest is doc/figures.md.

![Ring frequency against VIN](f_vin.png)

Ring frequency against VIN at the three corners (the inl bench's nine points, whole chain,
extracted ring): 67.4 to 241.2 MHz at tt, 65.7 to 233.6 MHz at ss_cold, 66.7 to 238.4 MHz
at ff_hot.

![INL residuals](inl.png)

Residuals against each corner's best-fit line, in % of span (row inl).

![Wake](wake.png)

Each period of the ring core's phase p6 after SLEEP falls (the first wake, after a long
sleep) against the kicked ring's, at ss_cold, the slowest corner (row wake: 178.3 ns there,
worst of twelve wakes).

![Model spectrum](spectrum.png)

The model's output spectrum at tt: 4096 codes of a -1 dBFS tone of 83 cycles (10.13 kHz),
coherent, no window, with the noise estimate in (row sndr: 46.31 dB at tt; the spectrum is doc/spectrum.png). The largest spur is
the second harmonic, the ring's remaining bow.

![The drawn ring core](ring_core.png)

The drawn ring core (`make layout`, layout/ring_core.py): 87.6 x 17.3 um, seven stages in
the order 0 6 1 5 2 4 3, each beside its dummy load; 0 DRC errors and an LVS match in
ring_core.toml's run.

## Supply sensitivity

The ring runs at about I / (7 C VDDA), because its phases swing from rail to rail. The
code therefore falls as VDDA rises. The code at VIN 0.35 V against VDDA, on the extracted
ring, with each corner's process, temperature, resistors and capacitors kept and only VDDA
moved, from `make vdda-sens`, which ran
`signoff sim signoff/bazring.toml vdda_sens --corner tt,ss_cold,ff_hot --at vdd=1.08,1.2,1.32 -j 2 --out build/signoff/vdda_sens`
on this commit's design (doc/vdda_sens.md, generated by that target):

| corner | count at VDDA 1.08 / 1.2 / 1.32 V | change per 100 mV of VDDA | in % of the count at 1.2 V |
|---|---|---|---|
| tt (27 C) | 364.7 / 332.6 / 302.5 | -25.9 counts | -7.80 % |
| ss (-40 C) | 326.6 / 302.6 / 280.9 | -19.0 counts | -6.29 % |
| ff (105 C) | 393.0 / 351.7 / 317.2 | -31.6 counts | -8.99 % |

Trim and use the converter at the same VDDA. The tester's gain and offset hold only at
the VDDA at which the two TOUT periods were measured. No row of the specification sets a
supply rejection, and the trim row's 2 % of span holds at a fixed corner supply.

## Model

The model (`model/bazring_model.py`, numpy and scipy) builds the window code from three
parts:

- the ring frequency, a cubic in VIN - 0.35 V (four parameters a corner). At each corner
  the model bench (`model/bench.py`, the row bench `model` of the sign-off run) fits it by
  least squares (`model/fit.py`) to its own kicked ring runs of the whole analog chain,
  extracted ring core and restore, at 0.15, 0.25, 0.35, 0.45 and 0.55 V, and checks it
  against its own runs at five inputs that the fit has not seen, 0.175, 0.225, 0.325, 0.425
  and 0.525 V (design review, findings R4 and F11). The published coefficients,
  model/fit.json, are written by `make model-fit` from a sign-off run's model bench (its
  points.csv at each corner) for use outside CI; no row reads them, and the bench prints
  how far they are from its own fit (fitjson_dev_pct);
- counter quantisation: the phase in cycles is the integral of f(VIN + vn) over time, and
  each code is floor(phase) sampled every 2 us and differenced;
- noise vn: seeded Gaussian noise (seed 7) with the input-referred spectrum that .noise
  gives at that corner: the V-to-I's and the mirror's output current noise at the legs'
  two gate lines, ibn and ibp, each referred to VIN through its own DC gain and weighted
  as the ring weighs them (with their correlation), and one ring stage's noise at its
  switching point (its jitter, v_n over the slope, as white frequency noise, and its
  legs' slow noise).

The weights come from a run of the ring alone on ideal replica currents at VIN 0.35 V in
the model bench: 2 % more current into the NMOS replica raises f by alpha_ibn =
0.795, 0.545 and 1.116 times that share (tt, ss_cold, ff_hot), 2 % more out of the PMOS replica by
alpha_ibp = 0.161, 0.399 and -0.151. To first order a stage follows its sink leg alone (it falls at
6 I - 3 I and rises at 3 I), but the source legs keep a weight that reaches three quarters
of the sink legs' at ss_cold and turns negative at ff_hot.

The SNDR is that of 4096 codes of a -1 dBFS tone (full scale 0.15 to 0.55 V) of 83 cycles
in 4096 windows (10.13 kHz), coherent, with no window (finding R5), over the whole 250 kHz
band, through the bench's own fit at that corner with the noise estimate in. The noise
figure is an estimate from .noise, input-referred, from 122 Hz (the record's first bin) to
250 kHz, the worst of VIN 0.15, 0.35 and 0.55 V. The kicked runs step at 1/70 of the
fastest expected period; the step's error, about -0.2 % of f, is one factor at the fit and
the held-out inputs, which cancels in model_err_pct and leaves the SNDR the curve's shape.

| corner | model_err_pct (limit 1.5 %) | fit_resid_pct (the fit's own check) | sndr_db (38 dB; 42 dB stretch) | sndr_db without noise | noise_uvrms (150, stretch) | fitjson_dev_pct |
|---|---|---|---|---|---|---|
| tt | 0.0032 | 0.0011 | 46.31 | 47.46 | 292.5 | 1.9e-8 (model/fit.json, made from the model bench of the run of 2aab1be) |
| ss_cold | 0.0157 | 0.0075 | 45.88 | 46.95 | 306.7 | 1.8e-8 |
| ff_hot | 0.0203 | 0.0048 | 43.36 | 43.86 | 293.1 | 3.4e-8 |

The noise is nearly all flicker. At tt, VIN 0.55 V, the V-to-I and mirror give 286.1 uVrms
at VIN (the ibn line alone would give 292.2 and the ibp line alone 349.0; their common part
is the divider's, the op-amp's and the mirror input's), one ring stage 21.0 uV of jitter and
57.4 uV of its legs' slow noise (the model bench's notes at tt in the same run). By device
(noise_split, which refers the ibn line alone:
`signoff sim signoff/bazring.toml noise_split --corner tt`) the mirror's PMOS input M1, the
ring core's NMOS replica diode, the mirror's ibn output M2, the op-amp's input devices and
the divider's thermal noise lead. Three recorded attempts (doc/failures.md, Noise) reached
211 to 231 uVrms at best and were not kept, for their cost to the wake budget.

The model's own tests, `make model-test` (run by `make test`): an ideal quantiser against
theory, a fit that reproduces the curve it was made from, the bench's fitting path and its
log filter, a steady input's code, the noise generator and the published fit (13 tests). The planted fault
tests/faults/follower_narrow.patch (the V-to-I's follower 0.4 um wide in place of 4 um) stops
the ring rising from about VIN 0.3 V (flat from 0.325 V at tt and ff_hot); the bench's own fit
cannot follow the clipped curve, and the row sndr falls to -29.3 and -9.1 dB at tt and
ff_hot, but at ss_cold the model bench's own noise check stops the faulty run, so the run
named above does not count the fault as caught (a listed miss, Open items).
To republish the model after a change to the design: `make model-fit RUN=build/signoff/bazring`
after a whole run, and commit model/fit.json.

## Logic and its flow

`make logic-bench` (Verilator): 0 failures, the REFCLK-gap cases included (a window across
a REFCLK stop raises no VALID; the first VALID after REFCLK returns comes from a whole
window). `make reset-test` (Icarus, every register starting at X): no X or Z on CODE,
VALID or TOUT from 1 ps after SLEEP rises, with both clocks running (row reset_unknowns).
The planted fault tests/faults/binary_count_crossing.patch (the binary count crossing to
REFCLK in place of the Gray word) is caught by the row logic.

REFCLK gaps are judged against the ring's own rate (REFCLK gaps, above): one lost REFCLK pulse
raises no VALID from 50 MHz to the limited ring, a stop of more than 28 ring edges is a gap
at any rate, and the bounds hold up to a ring of 540 MHz. The ring counter is split: six low
bits count every ring edge and six high bits step on a registered carry, so the ring domain
closes at the limited ring's rate.

The logic goes through the stock OpenROAD flow (platform ihp-sg13g2, sg13g2_stdcell;
`make flow`, which runs `bash flow/run.sh`). The ring clock is 2.000 ns, 1.25 x 400 MHz, the
logic's design figure for the limited ring, over 1.25 x ring_sat: this run's ring_sat is at
most 362.0 MHz (ff, 1.08 V, 27 C), which asks for at most
2.210 ns. REFCLK 50 ns; a 5 % derate on every
delay; the Gray bus into the first REFCLK flops has a max delay of one ring period. On the
routed design (OpenRCX parasitics with the metal fill grounded, OpenSTA one Liberty corner
at a time): setup slack 0.515 ns and hold slack 0.116 ns, the worst of the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) corners. The kit's KLayout DRC (maximal rule set,
antenna and density rules) on the filled GDS finds 0 violations. The core is 140 x 140 um
in a 207 x 207 um die (the rate rule nearly doubles the window's area). The flow also
closes at 1.500, 1.400 and 1.330 ns (setup 0.144, 0.078 and 0.039 ns; flow/constraint.sdc),
so the timing would take a ring_sat up to 601 MHz. The goal logic_clock_margin_ns is
1000 / (1.25 x 238.41) - 2.000 = 1.356 ns.

## Tester procedure

The production tester takes a gain and an offset from one TOUT period at VIN 0.2 V and
one at 0.5 V. Together they predict the code at 0.35 V within 2 % of span at every corner
(the specification's trim row). TOUT is the ring divided by 64, and the code counts ring
edges in 2.000 us, so a TOUT period T stands for the count 64 x 2 us / T = 128 us / T.

1. Power up as above (SLEEP high, REFCLK running, IBIAS on). Set VDDA and VDDD to the
   levels at which the part will run; see Supply sensitivity.
2. Lower SLEEP, apply VIN = 0.5 V through the 10 kohm source, and raise TEST.
3. Measure TOUT from one rising edge to the next, at VDDD / 2. **Discard the first whole
   TOUT period after TEST rises, and the first after every VIN step** (design review,
   finding R8). TEST takes effect only when the ring count wraps, and the input settles
   after a step. Take a later whole period as T_0p5. The sign-off's trim bench takes the
   last whole period of each phase. Its 0.5 V phase lasts 1.46 us from the wake and
   holds four TOUT rises; its 0.2 V phase lasts from the step to the third TOUT rise
   after it (1.88 to 2.51 us). In the run below, the periods it used began 1.06 to
   1.09 us after the wake at 0.5 V (SLEEP falls at 40 ns) and 1.14 to 1.78 us after the
   step to 0.2 V; earlier periods are not verified.
4. Step VIN to 0.2 V, again discard the first whole period, and take a later one as
   T_0p2.
5. Lower TEST. TOUT stops after a whole high half and stays low.
6. Compute gain and offset with tester/trim.py, and store them for the firmware. The
   firmware turns each code into VIN = (code - offset) / gain.

tester/trim.py, from the command line (periods in seconds):

    python3 tester/trim.py T_0P2 T_0P5 [--code CODE ...] [--vin VIN ...]

It prints `gain = ... counts/V` and `offset = ... counts`, then the VIN of each code given
and the expected (unquantised) code of each VIN given.

Example: the trim bench at tt in the sign-off run named under Specification rows
measured the counts 178.328 at 0.2 V and 436.330 at 0.5 V, that is TOUT periods of
717.779 ns and 293.356 ns, and then the code 308 at 0.35 V with TEST low:

    $ python3 tester/trim.py 7.177788e-07 2.933560e-07 --code 308 --vin 0.35
    gain = 860.007 counts/V
    offset = 6.32659 counts
    vin(308) = 0.35078 V
    code(0.35) = 307.329

The code read 0.67 counts above the prediction, an error of 0.195 % of span (the trim
row's figure at tt in that run; 0.274 % at ss_cold, 0.263 % at ff_hot; the limit is 2 %).

From Python:

    from tester import trim
    t = trim.trim(period_0p2_s, period_0p5_s)   # Trim(gain, offset)
    t.vin(code); t.code(vin)
    trim.period_from_rises(rise_times_s)        # last whole period; the first is discarded

Bad input is refused with a ValueError and a plain message, and the command line exits 1
with that message on stderr. The following are refused:

- a zero, negative or non-finite period;
- text that is not a number;
- a 0.5 V period that is not shorter than the 0.2 V one (swapped periods, or a ring that
  does not follow VIN).

`period_from_rises` needs at least three rises, in increasing order. The script's tests
are `make tester-test` (tests/tester, cases in tests/cases/tester_trim.json). The trim
bench's post script uses the same arithmetic by importing the script, so the trim row
judges this procedure.

Timer resolution (arithmetic on the example's figures, not a simulation): an error dT in
a period moves its count by count x dT / T = count^2 x dT / 128 us. At 0.5 V (436.33
counts, 293.4 ns) that is 1.49 counts for each ns; at 0.2 V (178.33 counts, 717.8 ns) it
is 0.25 counts. Either count enters the prediction at 0.35 V with half its weight, so 1 ns
of error at 0.5 V moves the prediction by 0.74 counts, 0.22 % of the 344-count span that
the example's gain gives, and at 0.2 V by 0.04 %. A period measured with well under 1 ns of error leaves the trim row's
2 % nearly whole.

## Records made outside CI

- `make vdda-sens`: the supply sensitivity above (nine short runs).
- `signoff sim signoff/bazring.toml ring_level --corner tt,ss_cold,ff_hot -j 2`, and the same
  with `--at vdd=1.08 --at vddd=1.32` and with `--at vdd=1.32 --at vddd=1.08`: RING at the
  logic (Pins), nine runs of about 2.5 min each on one core.
- `make model-fit`: the published model/fit.json from a whole run's model bench (its fit
  points at each corner); the committed file was made from the model bench of `.ci/run`
  on a fresh clone of 2aab1be (its generated_by line), and this run's fitjson_dev_pct
  (Model) says how far it is from the run's own fit.
- `make plots`: the curves above.
- `signoff sim signoff/bazring.toml inl_rails --corner tt,ss_cold,ff_hot --samples 0 --at
  vdd=1.08,1.32 --at temp=-40,105`: the whole chain's INL on the drawn rails over the twelve
  points of the range, at most 0.336 % (doc/failures.md, Ring core (issue 12)); with
  `--corner tt --at vdd=1.08 --samples 30`: 30 mismatch samples at the low rail, 0.049 to
  0.458 %.
- `signoff sim signoff/bazring.toml ratio --corner tt,ss_cold,ff_hot --samples 0 --at
  vdd=1.08,1.32 --at temp=-40,105`: ratio, span and the ring's frequency at VIN 0.55 V over
  the twelve points of the range (README, Results), 7 min on one core.
- `signoff sim signoff/bazring.toml ilimit --corner tt,ss_cold,ff_hot`: the current limit
  (Over range), a few seconds.
- `signoff sim signoff/bazring.toml ring_cost --corner tt,ss_cold,ff_hot -j 1`: the ring
  stage's costs (Ring stage), 15 to 18 min a corner on one core.

## Open items

From signoff/pending, which `make test` prints:

- the noise stretch row, missed at every corner (292.5 / 306.7 / 293.1 uVrms against 150) after
  three recorded attempts;
- the project's row drift after a 27 C trim, missed on the ss and ff processes
  (0.95 / 2.06 / 1.94 % of span at tt / ss_cold / ff_hot against 1 %) after three recorded
  attempts: the ring's own temperature coefficient turns with the rail (Drift over
  temperature);
- the NMOS replica's share of the bow's mismatch (30 samples at tt, 1.08 V within 0.5 %,
  the larger replica not built), and the ring core's sleep current budget (0.208 uA
  against the plan's 0.2 uA before the header's redraw);
- the logic bench's case latency_exact_freq_steps, a listed miss (REFCLK gaps);
- the planted fault follower_narrow, a listed miss: it moves row sndr far under 38 dB at tt
  and ff_hot, but at ss_cold the model bench's own noise check stops the faulty run (Model);
- the wake bench's rate bound (9e12 Hz per A), which the slowest point of the range
  (9.92e12 Hz per A) passes with about 9 % to spare against the 12 % the plan asks: a
  slower ring fails that bench loudly, never with a wrong figure;
- parts of the plan of record not built yet: the six analog blocks still to be drawn, and
  the modes and the assembled macro;
- the mirror's NMOS cascode M4c, 10.6 mV into triode at ff_hot, VIN 0.55 V, which no row
  covers (its ibn output's INL there is 0.088 %, within 0.1 %).
