# Design failures

Each failure met while designing, with its cause and its fix, a few lines each.

## Front end: bias, op-amp, V-to-I

- **First stage gain too low.** A plain NMOS mirror load gave 24 dB in the first stage
  and 45 to 50 dB of loop gain. Cause: gm*ro of sg13_lv NMOS is only 25 to 35 at 0.2 to
  0.3 V of drain voltage, even at L = 4 um. Fix: a cascoded load whose bottom devices sit
  at 0.17 V (10 dB more). Loop gain is still under the plan's 60 dB at some inputs
  (signoff/pending, opamp_loop_gain).
- **Wake kicked VD.** With a 20u/2u input pair VD jumped by 100 % at VIN 0.15 V and VS
  took 450 ns to settle. Cause: the pair's channel charge lands on the divider node as
  the tail turns on, and leaves only through the divider. Fix: a 5u/1u pair and a dummy
  PMOS on inp that gives the charge back; VS settles in 110 to 190 ns.
- **The charge-compensation dummy tracked the rail.** With its source and drain on the
  sleep line its charge scaled with vdda: too much at ff_hot, too little at ss_cold (92
  to 240 ns). Fix: source and drain on the PMOS diode node pb, which swings by Vsg in
  step with the tail.
- **Follower too wide.** An 8u/1u follower sat at a 0.23 V gate at ff_hot and VIN
  0.15 V, and the second stage's gain fell to 18 dB. Fix: 4u/2u, gate at 0.34 V or more.
- **Nulling resistor too large.** Cc 0.39 pF with 36 kohm gave a 60 MHz UGB and 39 deg at
  ss_cold. Fix: a sweep of Cc and Rz, settled at 23 kohm: PM 82 deg or more.
- **Output stage off the mirror's balance point.** An 8u/4u output NMOS left VS - VD at
  1.3 mV at ff_hot with a 0.12 mV bow. Fix: 8u/3u, now 0.4 mV and a 0.06 mV bow.

## Ring path: mirror, ring core, restore

- **Ring far from the frequency plan, then 4.7 % INL.** Minimum inverters ran the ring
  at 205 MHz at 5.45 uA (about 3 fF a node); MOS load capacitors brought it to 70 MHz
  but INL rose to 4.7 % and the ratio fell to 2.94. Cause: each stage's switching
  threshold grows with the leg current, and the load capacitors made that part
  dominant. Fix: inverters four times wider whose own gates are the node capacitance,
  no added load: INL 0.7 % at tt (still over the row; signoff/pending).
- **More leg current for the 90 MHz plan made INL 3 %.** Cause: the bend grows with the
  legs' current density. Fix: each leg carries I (replicas of two legs fed 2 I); the
  ring runs at 56 to 226 MHz at tt (signoff/pending, ring_frequency_plan).
- **Degenerated replicas made INL worse** (4.7 % and 7.9 % with 2 and 5 kohm). Cause: the
  extra leg current also raises the threshold bend. Fix: none kept.
- **Mirror input out of the stack budget.** Vsg was 0.72 V at ss_cold at 20 uA against
  0.705 V, with the input device in triode. Fix: W/L 20 and wider cascodes: 0.60 V.
- **Wake of the bias lines took 67 to 82 ns.** Cause: slow nodes in the mirror, the iin
  gate line (0.8 pF with L = 1 um) and vcn (0.25 pF fed by 2.5 uA). Fix: L = 0.5 um
  mirror devices, 0.3 um cascodes, vcn fed by 10 uA, two-leg replicas: 45 ns at tt.

## Benches

- **The configuration's gear integration slowed the ring.** At steps of 10 ps gear gave
  223.6 MHz where 5 ps gear and 10 ps trapezoidal give 225.3 MHz (0.7 % low; 25 ps gear
  was 0.1 % low, so the error does not even fall steadily with the step). Cause: gear's
  damping acts on a ring's phase. Fix: the ring benches integrate with the trapezoidal
  rule, 25 ps steps where the figure is a frequency (within 0.03 %), 100 ps where the
  ring is compared with itself.
- **The sleep bench's .meas values were unreachable in .control.** Cause: the deck ran
  `run` with .meas lines, whose results the later `let` lines could not read. Fix: the
  transient and its measures are .control commands.
- **wrdata file names took the loop variable with its suffix.** Cause: ngspice read
  `$vin.txt` as the variable `vin.txt`. Fix: files are named `ring_$vin`, no suffix.
- **The trim bench's 0.2 V phase was too short.** At 77 MHz a TOUT period is 0.83 us, so
  2.2 us held only two TOUT rises after the wait for TEST to take effect. Fix: the 0.2 V
  phase comes last and lasts 3.55 us (two whole periods after a full wait at 55 MHz,
  ff_hot), after the code window, which is the first after wake.
- **Loops of ngspice vectors across analyses.** Cause: a vector made with `let` before
  `tran` belongs to the plot of that moment and is not found after it. Fix: loops run
  over `foreach` values.

## Logic and its d_cosim model

- **vlnggen wrote a library named `.so`.** Cause: ngspice's vlnggen names its output
  after the first `*.v` argument, and the sources are all `*.sv`. Fix: the Makefile
  runs it in build/cosim/work and renames the result to build/cosim/bazring_logic.so.
- **A comment read as a pragma.** Cause: Verilator takes a comment that starts with
  its own name as a pragma (BADVLTPRAGMA). Fix: the comment was reworded.
- **The first window started too early.** Cause: with the window counter reset to 0
  and a two-flop synchroniser, the first window would start 1.95 us after wake, not
  the 2 us the plan asks. Fix: the counter resets to 38 and the first VALID comes at
  the third boundary, so its window starts 2.05 us after wake; a bench case fails
  for the old reset value.
- **`>` in an ngspice `let`.** Cause: in `.control`, `>` is an output redirection,
  so the code vector was never made. Fix: `gt` (benches/lib/codev.ngs).
- **Bench: SLEEP sometimes came after TOUT's high phase.** Cause: the case waited for
  TOUT to be high, not for its rising edge. Fix: it waits for the edge; the logic
  was not at fault.
- **Bench: false "VALID off a REFCLK edge" from a random start.** Cause: the monitor
  began with VALID low while the model's random state had it high. Fix: the monitor
  takes its first levels from the model.
- **The trim bench ran for over 15 minutes.** Cause: about half a second of simulation
  for each ring period (some 140 PSP transistors), plus the d_cosim events, over 7.7 us
  of ring. Fix: the benches that compare the ring only with itself (trim, convert,
  wake) run with reltol 1e-3, 1.6 times faster; their figures move by less than the
  run-to-run spread.

## Ring core layout (issue 6)

- **via_stack would not build.** Cause: its row and column counts went in as strings, like
  the MOS sizes; the PCell compares them with integers. Fix: integers for via_stack,
  strings for w, l, ng.
- **M1.d / M2.d / M3.d: pads under the minimum area.** Cause: 0.16 x 0.26 um contact pads,
  and the lone Metal2 (Metal3) landing inside a Metal1-to-Metal3 (Metal2-to-Metal4) via
  stack. Fix: 0.26 x 0.36 um contact pads, 0.30 x 0.48 um Metal2 and 0.42 x 0.36 um Metal3
  landings.
- **M2.b: sleep and vss_l 0.20 um apart.** Cause: 0.3 um lines on a 0.5 um pitch. Fix:
  0.55 um pitch.
- **M1.b / M2.b / M3.b notches at the phase taps.** Cause: a via pad on the out strip a
  little above the out plate (0.045 um of notch), 0.24 um risers under 0.29 um via pads,
  and 0.62 um tall Metal3 landings next to the Metal3 tracks. Fix: the out tap lands on the
  out bar, risers as wide as the pads, landings 0.36 um tall.
- **pSD.b between the ibp sleep pull and the end slot.** Cause: 0.61 um of active spacing
  leaves 0.25 um between their pSD. Fix: 0.71 um there.
- **pSD.b and nmosi.d at the end tie columns.** Cause: side ptaps 0.30 um above the rail's
  ptaps (0.24 um of pSD between them), and a column of ntaps off the rail's ntap pitch,
  whose nBuLay met the rail's in a narrow ring. Fix: side ptaps 0.45 um up, side ntaps
  under a rail ntap.
- **LVS: sleep shorted to sleepb.** Cause: the header's and the footer's gate risers
  (Metal3) drawn at the same x, one from the top and one from the bottom. Fix: the
  footer 0.7 um to the right.
- **LVS: one stage's hold pair on the wrong gates.** Cause: hold-low chosen from the stage
  number's parity; stage 6 drives p0 and holds it low although 6 is even. Fix: the parity
  of the phase it drives, (s + 1) mod 7.
- **LVS: tied end-slot devices counted.** Cause: a PMOS and an NMOS sharing one gate poly
  across the gap cannot both have their gate on their own rail; a device with its gate on
  the other rail is not a shorted dummy, so LVS kept it. Fix: in the tied copies each
  device gets its own gate contact inside its row's strap, so all four terminals sit on
  one rail and LVS drops them; the schematic needs no line for them.
- **Phase wiring 4 to 9 fF against the schematic's 1 fF estimate.** Cause: three Metal3
  tracks 0.25 um apart (2 to 5 fF of phase-to-phase coupling) and a 3.7 um gap crossed
  four times by every phase (in polys of B and F, out strip of B, trim poly), 0.68 fF for
  each um of gap. Fix: the gap cut to 1.4 um (two rows of gate contacts), the tracks on
  Metal3 and Metal5 by turns, 0.55 um apart: 3.5 to 4.9 fF (`python3 layout/wire_caps.py`
  on the pex netlist). Still 3.5 to 5 times the estimate: the slot (one stage, one dummy load) is
  8.07 um wide, so a two-pitch phase track is 16 to 21 um long; see the report of issue 6.
