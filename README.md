# Bazring

Bazring is the rail-sense voltage-to-frequency converter of a digitally controlled
buck regulator, product IP in IHP SG13G2 with sg13_lv devices. VIN (0.15 to 0.55 V,
driven through 10 kohm) is halved by a high-ohmic rhigh divider, turned into a
current of 5.45 to 20 uA by an op-amp loop around an NMOS follower over Rvi (rppd with
0.07 of its conductance in rhigh, flat over temperature), limited over range to about 1.2
to 1.4 times full scale by a replica of the follower and Rvi, and mirrored through wide-swing cascodes into the bias replicas of a
power-gated, current-starved seven-stage ring. Each stage is an inverter of one NMOS
switch, starved below by an NMOS sink leg (6 I) and loaded by an always-on PMOS source
leg (3 I), so both edges run at 3 I and cross the next stage at one switch point (the
review's finding M1; doc/failures.md, Ring stage linearity). SystemVerilog logic counts
the ring with a Gray counter, samples it on the 20 MHz reference clock and returns a
12-bit code every 2 us (500 kS/s), judging every REFCLK interval against the ring's own
rate so that a window with a lost REFCLK pulse raises no VALID; while TEST is high it also drives TOUT, the ring
divided by 64, into a 10 pF tester pin. SLEEP turns off the op-amp, the mirror and the
ring; the bias cell brings SLEEP, which comes at VDDD's level, to VDDA's level first.

```
 VIN --10k(bench)--[divider 2:1 rhigh, 2.1 Mohm]--VD--(+)[opamp + current limit]--VG--[vtoi follower]--+-- ID --> mirror iin
                                                   (-)<------------------- VS -----------------------+
                                                                                  Rvi (rppd || rhigh, 13.7 kohm) to VSS
 IBIAS 10 uA -->[bias]--> ib_op, ib_mir, sleepa/sleepb (VDDA level)   ID = VD / Rvi = 5.45 .. 20 uA
 [mirror] --ibp, ibn (2 x ID)--> [ring_core: header | replicas + 7 starved stages | footer] --p6--> [restore] --> RING
                                  (replicas are fractions of a leg: source legs carry 3 ID, sink legs 6 ID)
 RING ----> [logic: Gray counter, 2-flop sync on REFCLK, 40-cycle window, /64] --> CODE[11:0], VALID
 REFCLK 20 MHz, SLEEP, TEST --> logic;       logic tout --> [toutdrv on VDDD] --> TOUT (10 pF)
```

The datasheet is `doc/datasheet.md`: pins and levels, operating conditions, every row
of the specification over the corners, the main curves, the supply sensitivity, the
model, the logic's flow, the tester procedure and what is still open.

Blocks: one SPICE subcircuit a file in `cells/` (divider, bias, opamp, vtoi, mirror,
ring_core, restore, toutdrv), wired by `cells/bazring.spice` (the analog chain
`bazring_analog` and the whole IP `bazring`); ring_core writes its stage once
(`ring_stage`, placed seven times). Logic: `rtl/*.sv`; its d_cosim model for ngspice:
`sim/`; its OpenROAD flow: `flow/` (config.mk, constraint.sdc, run.sh). The model:
`model/` (numpy and scipy; its bench, `model/bench.py`, fits the model's curve at each
corner to transistor runs of its own and checks it at five inputs that the fit has not seen;
`model/fit.json` is the published fit, made by `make model-fit` from a whole run). The tester procedure:
`tester/trim.py`. Benches: `benches/*.sp` (plain ngspice decks) with their post scripts
in `benches/post/`; the benches that no row of the IP names (ring_lin, mirror_lin,
ring_path, ring_op, ring_wake, toutdrv, vtoi_loop, frontend_wake, vd_node, vdda_sens,
noise_split, ring_level, ring_cost, ring_step, ilimit, fe_temp, ring_temp, inl_rails,
ring_sens) look at one block or one part of the chain
while designing: ring_lin is the ring alone on ideal leg currents (it also carries
ring_core.toml's row), mirror_lin the mirror's outputs against VIN, noise_split the chain's
noise by device, ring_level RING at the logic's first clock cell when VDDA and VDDD differ,
ring_cost what the ring stage costs (static current, mismatch and flicker weight by device,
supply sensitivity) beside the first cut's complementary stage
(`benches/lib/ring_core_first_cut.spice`; the datasheet's Ring stage), ring_step the kicked
ring against the simulator's step, ilimit the front end's current limit, fe_temp and ring_temp the
drift's split (the front end's current and the ring alone over temperature), inl_rails the
inl bench on the drawn rails' resistance (benches/rails.py, which puts that resistance into
the extracted netlist from the layout script's own geometry), ring_sens each ring device's
weight in the bow. Tests: the
logic's (`tests/logic/`), the model's, the tester's and the benches' pytest tests
(`tests/model/`, `tests/tester/`, `tests/benches/`, with their inputs in `tests/cases/`),
and the planted faults
(`tests/faults/`). The ring core is drawn by `layout/ring_core.py` (klayout.db with the
kit's PCells; `make layout` writes build/gds/ring_core.gds) and signed off as a drawn
block by `signoff/ring_core.toml`; every bench that holds the ring simulates its
extracted netlist. The plan, the specification and the design review are the project's
shared documents; the review table is `doc/review.md`, the design failures
`doc/failures.md`, the second review's cases `doc/design_review.rst`.

![The drawn ring core](doc/ring_core.png)

The drawn ring core (doc/ring_core.png, generated by `make layout`), as the script lays
it out: one row, PMOS above and NMOS below, a service column and the replicas at the
left, then a tied slot, the seven stages in the order 0 6 1 5 2 4 3 each beside its
dummy load, and a tied slot; well and substrate ties around.

## Results

Every figure below is from one run unless it names another: `.ci/run` on a fresh clone of
commit aa4f3e6 on eight cores, alone on the machine (`d=$(mktemp -d); git clone . "$d"; cd
"$d"; CI=true bash .ci/run`; with no ../shared beside that clone, signoff's lock check reads
N/A there, and it passed in the runs of 0bce5a5 and 645b860, whose clones had it; Run
times). Its test command `make test` runs the model's, the tester's and the
benches' tests, draws the ring core and restore (`make layout`) and runs both sign-off runs
side by side: `signoff run signoff/ring_core.toml` (the drawn cells: DRC, LVS, extraction
and the ring alone on its drawn rails) and `signoff run signoff/bazring.toml` (every row of
the specification and the project's rows), at the three corners of the specification (tt:
1.2 V, 27 C; ss_cold: ss, 1.08 V, -40 C; ff_hot: ff, 1.32 V, 105 C). The commits after
aa4f3e6 change documents, the datasheet's curves (made from this run) and the pending list's
text (a figure brought to this run) only. The runs of
0bce5a5 (eight and two cores) and 645b860 gave every row the values of this run. The ring core and restore are simulated from their extracted
layouts (Magic, capacitance only) in every bench that holds them, and the drawn rails'
resistance is put in by hand where a bench asks for it (benches/rails.py); the divider,
bias, op-amp, V-to-I, mirror and TOUT driver are not drawn and are simulated from their
schematics, which is why signoff writes "met on the schematic" beside the rows of the whole
IP. One row at one corner comes from `signoff sim signoff/bazring.toml BENCH --corner
CORNER`. Open items stand in `signoff/pending` with their reasons. Verdicts: ring_core.toml
SIGNOFF PASS; bazring.toml SIGNOFF OPEN, not signed off (the row drift missed, and the fault
follower_narrow not counted as caught, since its model run at ss_cold stops on the bench's
own noise check: both open on the pending list).

The drawn cells (ring_core.toml): DRC 0 errors and LVS match for ring_core (87.6 x 17.3
um, 1512 um2; the header and footer drawn as one-finger pieces spread along the row,
8 and 4 feeds on the rails) and restore (7.1 x 6.8 um). The planted layout fault
tests/faults/replicas_on_vdda.patch (the replicas' sources on vdda and vss, the R2 failure
drawn) is caught by LVS.

| row | judged on | limit | tt | ss_cold | ff_hot | status | bench |
|---|---|---|---|---|---|---|---|
| divider_r | schematic | >= 1 Mohm | 2.110 | 3.065 | 1.321 | met | divider |
| follower_headroom | schematic | >= 0.1 V | 0.431 | 0.273 | 0.578 | met | vtoi |
| vtoi_pm | schematic | >= 60 deg | 90.8 | 99.2 | 80.0 | met | vtoi |
| ratio | extracted ring | >= 3 x | 3.579 | 3.558 | 3.572 | met | ratio |
| ratio_mismatch (30 samples, tt) | extracted ring | >= 3 x | worst 3.445 (tt sample 18); to 3.907 | | | met | ratio |
| inl | extracted ring | <= 0.5 % | 0.130 | 0.157 | 0.342 | met | inl |
| monotonic | extracted ring | >= 1 % | 99.2 | 99.0 | 98.0 | met | inl |
| span | extracted ring | >= 250 counts | 347.6 | 335.9 | 343.3 | met | ratio |
| power | extracted ring | <= 1.0 mW (tt) | 0.396 |  |  | met | power |
| sleep | extracted ring | <= 1 uA (ff_hot) |  |  | 0.338 | met | sleep |
| wake | extracted ring | <= 500 ns | 136.5 | 178.3 | 125.3 | met | wake |
| trim | extracted ring | <= 2 % | 0.195 | 0.274 | 0.263 | met | trim |
| model_match | extracted ring, the bench's own fit | <= 1.5 % | 0.0032 | 0.0157 | 0.0203 | met | model |
| sndr | extracted ring, model | >= 38 dB | 46.31 | 45.88 | 43.36 | met | model |
| sndr_42 | extracted ring, model (stretch) | >= 42 dB | 46.31 | 45.88 | 43.36 | met | model |
| noise | extracted ring (stretch, .noise) | <= 150 uVrms | 292.5 | 306.7 | 293.1 | missed: pending | model |
| logic | RTL | 0 failures (tt) | 0 |  |  | met | logic |
| flow_setup | routed logic | >= 0 ns | 0.515 |  |  | met | flow |
| flow_hold | routed logic | >= 0 ns | 0.116 |  |  | met | flow |
| flow_drc | routed, filled logic | 0 violations | 0 |  |  | met | flow |
| flow_period | (stretch, measured) |  | 2.000 ns |  |  | measured | flow |
| ring_fmax_ff | extracted ring (stretch, measured) |  |  |  | 238.41 MHz | measured | ratio |
| wake_mode | extracted ring (project) | <= 0.5 % | 0.120 | 0.043 | 0.028 | met | wake |
| sleep_edges | extracted ring (project) | <= 1 edge | 1 | 1 | 1 | met | sleep_state |
| mirror_ibn_inl | extracted replicas (project) | <= 0.1 % | 0.011 | 0.055 | 0.088 | met | mirror_lin |
| mirror_ibp_inl | extracted replicas (project) | <= 0.1 % | 0.024 | 0.067 | 0.035 | met | mirror_lin |
| drift | extracted ring (project, issue 12) | <= 1 % of span | 0.95 | 2.06 | 1.94 | missed: pending | drift |
| converts (tt) | extracted ring | <= 1 count | 0 at VIN 0.15, 0.35, 0.55 V | | | met | convert |
| ring_fmax (project, measured; 1.08 V) | extracted ring | | tt 27 C: 264.18; tt -40 C: 260.62; ss_cold 27 C: 237.12; ss_cold -40 C: 233.66; ff_hot 27 C: 296.04; ff_hot -40 C: 293.46 | | | measured | fmax |
| ring_sat (project, measured; VIN 1.32 V, 1.08 V) | extracted ring | | tt 27 C: 336.37; tt -40 C: 327.55; ss_cold 27 C: 305.35; ss_cold -40 C: 300.29; ff_hot 27 C: 362.00; ff_hot -40 C: 351.41 | | | measured | ring_sat |
| sleep_split (project, ff_hot, SLEEP at 1.08 V) | extracted ring | <= 1 uA | | | 0.358 | met | sleep |
| mirror_m4_sat, mirror_m5_sat (project, ss_cold) | extracted replicas | >= 0 V | | 0.026, 0.020 | | met | mirror_lin |
| ring_inl (ring_core.toml) | extracted ring and restore on the drawn rails' resistance | <= 0.25 % | 0.124 | 0.116 | 0.236 | met | ring_lin |
| rail_drop (project; ff, 1.08 V, -40 C) | extracted ring with its rails' resistance | <= 1 mV | | | 0.152 | met | rail_drop |
| over_sat (project, tt) | extracted ring, d_cosim logic | >= 0 counts | 165.56 | | | met | overrange |
| over_valid (project, tt) | extracted ring, d_cosim logic | 0 pulses | 0.00 | | | met | overrange |
| over_code_err (project, tt) | extracted ring, d_cosim logic | <= 1 count | 0.00 | | | met | overrange |
| over_return (project, tt) | extracted ring, d_cosim logic | <= 1 count | 0.00 | | | met | overrange |
| cosim_code (project, tt) | logic model | 599..601 counts | 600 | | | met | cosim |
| reset_unknowns (project, tt) | RTL, Icarus | 0 samples | 0 | | | met | reset |

Planted faults, each caught in the same run (sleep_holds_p0_only, binary_count_crossing and replicas_on_vdda caught; follower_narrow moved sndr to -29.3 and -9.1 dB at tt and ff_hot, but its ss_cold run stopped on the model bench's noise check, so signoff did not count it (signoff/pending)): sleep_holds_p0_only (the plan's
sleep state, p0 alone held, in the schematic and the drawn core alike; row sleep_edges),
follower_narrow (the V-to-I's follower 0.4 um wide; the current stops rising inside the
range, the model bench's own fit can't follow it, and row sndr fails at tt and ff_hot; at
ss_cold the bench gives no value),
binary_count_crossing (the binary count crossing to REFCLK; row logic), and
replicas_on_vdda (ring_core.toml, LVS). The model's, the tester's and the benches' pytest
tests pass (13, 37 and 11 tests).

Against the previous README's run (ac58629), the figures moved for the reasons of issue 12:
the ring's switch is 8.1u (was 7.2u; the INL over the range, F9), Rvi is rppd with 0.07 of
its conductance in rhigh (drift; about 3.4 % more current at ff_hot, 1.6 % less at
ss_cold), the op-amp has its current limit (F6), the header and footer are spread along the
row (F8), and the logic is new (F6, F7). So: span 347.6 / 335.9 / 343.3 counts (was 371.7 / 364.4 /
358.0; the wider switch loads each phase more), inl 0.130 / 0.157 / 0.342 % (0.218 / 0.221 / 0.276: the
range's expansive end, ff at 1.32 V and 105 C, is the lock's ff_hot), ratio 3.579 / 3.558 / 3.572
(3.556 / 3.546 / 3.555), ring_fmax at most 296.04 MHz (313.44) and ring_fmax_ff 238.41
MHz (249.08), power 0.396 mW (0.390; the limit's replica), sleep 0.338 uA (0.320; the
limit's level shift and replica cut), wake 136.5 / 178.3 / 125.3 ns (130.7 / 179.9 / 119.4; the limit's
copy on the op-amp's bias line), sndr 46.31 / 45.88 / 43.36 dB (45.51 / 45.45 / 44.50; the bow at ff_hot),
the flow at 2.000 ns (2.550) with setup slack 0.515 ns, and converts' codes 132, 303, 474
(142, 327, 505: span).

Over range and back (F6, the overrange bench at tt; the datasheet's Over range): the code
at VIN 0.8 V is 648 with VALID every window (the code for 0.55 V, from the kicked
chain corrected for its step, is 482.4); after VIN steps back to 0.35 V the next two
windows read 320 and 307 against 307.54 from the settled chain. ring_sat, the
ring with VIN at the rail at 1.08 V: tt 336.4 MHz at 27 C and 327.6 at -40 C; ss 305.3 MHz at 27 C and 300.3 at -40 C; ff 362.0 MHz at 27 C and 351.4 at -40 C. The logic is timed at 2.000 ns,
1.25 x 400 MHz, over 1.25 x 362.0 MHz.

Drift after a 27 C two-point trim (row drift, the drift bench; + reads high), in % of span:

| process (its corner's VDDA) | -40 C: VIN 0.15 / 0.35 / 0.55 V | 105 C: VIN 0.15 / 0.35 / 0.55 V | worst |
|---|---|---|---|
| tt (1.2 V) | +0.13 / -0.24 / -0.95 | -0.46 / -0.90 / -0.65 | 0.95 |
| ss (1.08 V) | -0.82 / -1.53 / -2.06 | +0.38 / +1.03 / +1.36 | 2.06 |
| ff (1.32 V) | +0.32 / +0.75 / +0.79 | -0.33 / -1.36 / -1.94 | 1.94 |

The row is missed on the ss and ff processes (signoff/pending: the ring's own temperature
coefficient turns with the rail, and one resistor's coefficient can't follow it).

INL over the whole range with the drawn rails' resistance (F9; a design run on the
switch's final width, `signoff sim signoff/bazring.toml inl_rails --corner tt,ss_cold,ff_hot
--samples 0 --at vdd=1.08,1.32 --at temp=-40,105`; doc/failures.md, Ring core (issue 12),
attempt 3): at most 0.336 % of span, at ff, 1.32 V, 105 C; 0.311 % at ff, 1.08 V, -40 C and
0.305 % at ss, 1.08 V, 105 C, the compressive end. Over 30 mismatch samples at tt, 1.08 V
(F10, `--corner tt --at vdd=1.08 --samples 30`): 0.049 to 0.458 %, within 0.5 %; the NMOS
replica's mismatch scales the bow (benches/ring_sens.py), and its larger area is not yet
built (signoff/pending, inl_mismatch_replica).

Over the range (the lock's corners are samples of it), on commit 39a0c2c, whose switch is 8.4u (8.1u since; not run again on it): ratio, span and the ring's frequency over the twelve points, `signoff sim signoff/bazring.toml ratio --corner tt,ss_cold,ff_hot --samples 0 --at vdd=1.08,1.32 --at temp=-40,105`:

| process | VDDA (V) | T (C) | ratio | span (counts) | f at 0.15 V (MHz) | f at 0.55 V (MHz) |
|---|---|---|---|---|---|---|
| ff | 1.08 | -40 | 3.5398 | 411.90 | 81.09 | 287.04 |
| ff | 1.08 | 105 | 3.6022 | 416.78 | 80.08 | 288.47 |
| ff | 1.32 | -40 | 3.5851 | 342.23 | 66.19 | 237.31 |
| ff | 1.32 | 105 | 3.5754 | 335.04 | 65.05 | 232.57 |
| ss | 1.08 | -40 | 3.5619 | 328.99 | 64.21 | 228.70 |
| ss | 1.08 | 105 | 3.5458 | 336.68 | 66.12 | 234.46 |
| ss | 1.32 | -40 | 3.5594 | 280.99 | 54.89 | 195.39 |
| ss | 1.32 | 105 | 3.6062 | 282.11 | 54.12 | 195.18 |
| tt | 1.08 | -40 | 3.5266 | 365.48 | 72.33 | 255.06 |
| tt | 1.08 | 105 | 3.5824 | 374.14 | 72.44 | 259.51 |
| tt | 1.32 | -40 | 3.5777 | 309.93 | 60.12 | 215.08 |
| tt | 1.32 | 105 | 3.6025 | 306.29 | 58.84 | 211.99 |

Every point meets the ratio (>= 3) and span (>= 250) rows. The slowest ring of the range, ss at 1.32 V and 105 C, runs 9.92e12 Hz for each A of nominal I at VIN 0.15 V (10.93e12 before issue 12); the wake bench sizes its watches from 9e12 Hz per A (the trim bench's run may last twice what it needs at that rate), which leaves about 9 % for a slow mismatch sample there, under the 12 % that the plan asks (signoff/pending, wake_trim_rate_bound: a ring slower than the bound fails the wake bench loudly). At that point (`signoff sim signoff/bazring.toml wake --corner ss_cold --at vdd=1.32 --at temp=105`, and the same for trim, on 39a0c2c) wake reads 163.2 ns and wake_mode 0.019 %, and trim 0.295 % of span.

Mismatch of the ratio (30 samples at tt, the ratio bench, same run): ratio 3.445 to 3.907; the
worst sample, tt sample 18, at 3.445.

The code's sensitivity to VDDA (`make vdda-sens`, doc/vdda_sens.md): -25.9, -19.0 and -31.6 counts per 100 mV at VIN 0.35 V on the tt, ss and ff corners' process and temperature, on commit ac58629, before issue 12's changes, and not run again; the datasheet's Supply sensitivity.

### Run times

`make test` on a fresh clone, as `.ci/run` runs it (which prints the wall and CPU time of
its test command, from GNU time -v):

| machine | commit | wall | CPU (user + system) | verdicts |
|---|---|---|---|---|
| eight cores, alone (`mktemp -d` clone: lock N/A) | a3561d7 (the pending list's text after aa4f3e6) | 1144 s (19.1 min) | 6579 + 33 s (110.2 min) | as aa4f3e6; both values tables byte for byte as aa4f3e6's |
| eight cores, alone (`mktemp -d` clone: lock N/A) | aa4f3e6 | 1353 s (22.6 min) | 7001 + 36 s (117.3 min) | ring_core.toml SIGNOFF PASS; bazring.toml SIGNOFF OPEN (drift and follower_narrow, on the pending list) |
| eight cores, alone | 645b860 | 1196 s (19.9 min) | 6813 + 35 s (114.1 min) | as aa4f3e6, lock PASS |
| eight cores, alone | 0bce5a5 | 1175 s (19.6 min) | 6859 + 36 s (114.9 min) | ring_core.toml SIGNOFF PASS; bazring.toml SIGNOFF OPEN (drift and follower_narrow, on the pending list) |
| two cores (`taskset -c 0,1` on the whole `.ci/run`), the rest of the machine idle | 0bce5a5 | 3957 s (66.0 min), within the 90-minute budget | 7723 + 39 s (129.4 min) | as the eight-core run |
| eight cores | 2aab1be | 2526 s (42.1 min), not a measure of the machine: a second `.ci/run`, of an earlier commit, ran beside it for its first 27 minutes | 9609 + 48 s (160.9 min) | ring_core.toml SIGNOFF PASS; bazring.toml SIGNOFF FAIL (faults: follower_narrow, above) |
| two cores (`taskset -c 0,1`), with design runs on the other six cores for most of it | 39a0c2c | 4644 s (77.4 min), within the 90-minute budget | 8827 + 42 s (147.8 min) | ring_core.toml SIGNOFF PASS; bazring.toml SIGNOFF FAIL: the trim bench's post script at ss_cold and the fault follower_narrow's patch (both mended in the next commits, doc/failures.md) |
| two cores, the rest of the machine idle (issue 17) | 5e4ca78 | 3559 s (59.3 min) | 6972 + 38 s | SIGNOFF PASS, SIGNOFF PASS |
| eight cores, alone (issue 17) | ac58629 | 1462 s (24.4 min) | 9038 + 52 s | SIGNOFF PASS, SIGNOFF PASS |

The four eight-core runs of issue 23 (the same benches, runs and steps as 2aab1be) took
1144 to 1353 s, within the 25 minutes with 2.4 minutes to spare at the slowest; nothing else
ran on the machine during them.

The two-core run of 39a0c2c differs from 2aab1be by the switch's width (8.4u against
8.1u), the trim post script's reading of one VALID and the fault patch's context: the same
benches, runs and steps. It ran beside the design runs of this issue on the other cores
(the twelve-point and 30-sample INL runs, the twelve-point ratio, wake and trim at the
slowest point), which slow each run (doc/failures.md, Room in the two-core budget: the
ratio bench ran 1.9 times slower beside seven runs than beside three), so its 77.4 minutes are an upper figure for an
idle two-core machine; it is within the 90-minute budget. Where its time went, each
family's run folders' wall time summed (two runs go side by side, so the sums add to about
twice the wall time), against the plan's CI budget table (Benches):

| family | runs | sum of run folders | half of it | the plan's share (after issue 17, and added by issue 12) |
|---|---|---|---|---|
| trim | 3 | 29.3 min | 14.6 | 7 |
| wake | 3 | 22.0 min | 11.0 | 8 |
| ratio | 33 | 20.7 min | 10.4 | 13 |
| overrange (new) | 1 | 12.9 min | 6.5 | over range: 2 |
| flow | 1 | 12.4 min | 6.2 | 3.5 |
| convert | 3 | 12.1 min | 6.1 | 4 |
| model, and its fault's reruns (which failed to apply in this run) | 3 | 10.0 min | 5.0 | 8 |
| drift (new) | 3 | 7.6 min | 3.8 | 5 |
| inl | 3 | 6.0 min | 3.0 | 5 |
| ring_core.toml (ring_lin on its rails, DRC, LVS, extraction, fault) | 3 | ring_lin 9.2 min | about 4.6 | 5 (rails: 1) |
| ring_sat, fmax, rail_drop (new: ring_sat, rail_drop) | 6 + 6 + 1 | 4.2 min | 2.1 | 2 |
| the rest (sleep_state and its fault, sleep, power, mirror_lin, op and ac benches, logic, cosim, reset) | | 6.1 min, and 3.9 min for two faults | about 5 | 4 |

The issue's new rows cost about 11.5 two-core minutes (run folders: overrange 12.9 min at
tt, drift 7.6 for three corners, ring_sat 2.1, rail_drop 0.2), against the 10 that
the budget table gives them (over range 2, drift 5, rails 1, ring_sat and rail_drop 2): the
overrange bench, a conversion at 0.8 V and two windows back at 0.35 V through d_cosim,
needs 8.26 us of the whole chain at about 1/20 of the limited ring's period and is over its
share (a step of 1/14 saved only 12 %: doc/failures.md, Over range bench). The total stays within the 90
minutes.

## Set-up and use

Two commands do everything on a fresh machine of this project's kind (IHP SG13G2 in
$PDK_ROOT, ngspice 45, Verilator, Icarus Verilog, Yosys, KLayout, Magic, netgen,
OpenROAD with its flow at $FLOW_HOME, and `signoff` on PATH; the Python packages of
requirements.txt):

- `make sim`: the main job. Builds the d_cosim model of the logic, draws the ring core
  and restore, and converts VIN 0.15, 0.35 and 0.55 V at the typical corner on the
  extracted core, printing each code (the convert bench's; the run above's row converts read
  132, 303, 474; `make sim` took 9.2 min beside five other runs on commit ac58629 and was
  not timed again: the ring counts in one 2 us window, at the convert bench's step).
- `make test`: what CI runs (`.ci/run` installs what it needs, then calls it): the
  model's, the tester's and the benches' pytest tests, then draws the ring core and restore (`make
  layout`), runs both sign-off runs, `signoff run signoff/ring_core.toml` and
  `signoff run signoff/bazring.toml` (the model bench, the logic's benches and its
  OpenROAD flow among them), then prints the list of open items `signoff/pending`.

The project needs the sign-off command `signoff` (see `signoff help`): it judges every
row of the specification from the benches, at every corner and over mismatch. The last
line of its run is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that fails stands in `signoff/pending` with its reason. While
designing, one bench at one corner: `signoff sim signoff/bazring.toml BENCH --corner tt`.
The Makefile's header lists the other targets (`make help`): the logic alone
(`make logic-bench`, `make reset-test`, `make flow`), the model's fit
(`make model-fit`), the datasheet's curves (`make plots`) and its supply sensitivity
(`make vdda-sens`). The tester procedure is `python3 tester/trim.py T_0P2 T_0P5
[--code CODE]` (the datasheet's Tester procedure).
