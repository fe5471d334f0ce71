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

## Mirror and sleep input (issue 6)

Figures from `signoff sim signoff/bazring.toml mirror_lin --corner C` (INL of each output
against VIN in % of its own span, 41 points; saturation margin Vds - Vdsat from the PSP
operating point at VIN 0.55 V), `... sleep --corner ff_hot [--at sleep_hi=1.08]` and
`... wake --corner ss_cold`. Order: tt / ss_cold / ff_hot.

- **First cut: the copies bent with VIN [F5].** ibn INL 0.10 / 0.24 / 0.24 %, ibp 0.20 /
  0.25 / 0.56 %; ff_hot ibp/I 2.180 at VIN 0.15 V, 2.068 at 0.55 V. Margins at ss_cold:
  M4 -0.018 V, M5 -0.019 V, and the PMOS M1..M3 0.06..0.08 V under Vdsat at every corner.
  Cause: both sides' bottom devices sat at or below Vdsat (vcp too high, vcn too low), so
  the short cascodes' drain differences (iin against ibn; nd against ibp) moved the copies.
- **Attempt 1: weaker bias diodes, M4/M5 at W/L 2, L = 2u.** mb 2u/2u, vcn diode 1u/2u:
  ibn 0.017 / 0.023 / 0.097 %, ibp 0.025 / 0.20 / 0.19 %. Cause: mb now too weak, M1c in
  triode at ff_hot (-0.11 V, M1's Vsg is smallest there), M4/M5 still -0.01 V at ss_cold.
- **Attempt 2: mb 4u/2u, vcn diode 1u/3u.** ibn 0.011 / 0.047 / 0.083 %, ibp 0.12 / 0.086 /
  0.099 %; every device saturated at ss_cold but M4c 0.10 V in triode at ff_hot. Cause: a
  fixed vcn gives M4/M5 a drain voltage that does not follow I, while Vgs(M4) and M4's
  Vdsat both do: at low current M4c is squeezed (tt), at high current M4 is (ff_hot). A
  diode-plus-rppd vcn (flat over corners) gave ibp 0.52 % at ff_hot; an ideal vcn swept
  0.45..0.75 V found no value under 0.1 % at all three corners (tt best at 0.55 V, ss_cold
  needs >= 0.65 V, ff_hot >= 0.7 V).
- **Attempt 3 (kept): self-biased NMOS cascode.** The M3 copy enters vcn and reaches nd
  through rsb (rppd 1u x 21u, ~5.5 kohm), so vcn = nd + I*rsb and M4's Vds rises with I;
  the vcn diode and its 10 uA are gone. rsb swept 2..8 kohm: 5..6.5 kohm holds all three
  corners. ibn 0.011 / 0.047 / 0.083 %, ibp 0.018 / 0.073 / 0.031 %; margins at ss_cold,
  VIN 0.55 V: M4 +0.028, M5 +0.022, M4c +0.21, M5c +0.085, M1..M3 >= +0.012 V (M4c
  -0.009 V at ff_hot, not a limit there). Copy ratios ibn 2.003..2.004 / 2.002..1.999 /
  2.015..2.007, ibp 2.051..2.005 / 2.019..1.990 / 2.091..2.019 (VIN 0.15..0.55 V).
- **SLEEP below VDDA drew 1.1 uA [F3].** ff_hot, SLEEP high at 1.08 V, VDDA 1.32 V: 1.125
  uA (sleep_split; 0.25 uA with SLEEP at VDDA). Cause: the sleepb inverter (1u/0.13u PMOS)
  and the ring's header saw Vsg 0.24 V from the raw SLEEP. Fix: SLEEP drives one input
  stage in the bias cell, an NMOS and a stack of two 0.3u/1u PMOS, restored by two
  inverters into sleepa and sleepb at VDDA's levels; every cell on VDDA takes those.
  sleep_split 0.268 uA, sleep 0.247 uA.
- **Wake with the self-biased NMOS side.** vcn and nd now charge from the M3 copy alone
  (no 10 uA vcn source): wake 145 / 211 / 148 ns worst over the twelve wakes (first cut
  215 ns worst), wake_mode 0.010 / 0.012 / 0.010 %; the row's 500 ns holds. Power at tt
  0.189 mW.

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
