# Bazring

Bazring is the rail-sense voltage-to-frequency converter of a digitally controlled
buck regulator, product IP in IHP SG13G2 with sg13_lv devices. VIN (0.15 to 0.55 V,
driven through 10 kohm) is halved by a high-ohmic rhigh divider, turned into a
current of 5.45 to 20 uA by an op-amp loop around an NMOS follower over an rppd
resistor, and mirrored through wide-swing cascodes into the bias replicas of a
power-gated, current-starved seven-stage ring. SystemVerilog logic counts the ring
with a Gray counter, samples it on the 20 MHz reference clock and returns a 12-bit
code every 2 us (500 kS/s); while TEST is high it also drives TOUT, the ring divided
by 64, into a 10 pF tester pin. SLEEP turns off the op-amp, the mirror and the ring.

```
 VIN --10k(bench)--[divider 2:1 rhigh, 1.9 Mohm]--VD--(+)[opamp]--VG--[vtoi follower]--+-- ID --> mirror iin
                                                   (-)<------------ VS ---------------+
                                                                                      Rvi (rppd, 13.7 kohm) to VSS
 IBIAS 10 uA -->[bias]--> ib_op (opamp), ib_mir (mirror), sleepb          ID = VD / Rvi = 5.45 .. 20 uA
 [mirror] --ibp, ibn (2 x ID)--> [ring_core: header | replicas + 7 starved stages | footer] --p6--> [restore] --> RING
 RING ----> [logic: Gray counter, 2-flop sync on REFCLK, 40-cycle window, /64] --> CODE[11:0], VALID
 REFCLK 20 MHz, SLEEP, TEST --> logic;       logic tout --> [toutdrv on VDDD] --> TOUT (10 pF)
```

Blocks: one SPICE subcircuit a file in `cells/` (divider, bias, opamp, vtoi, mirror,
ring_core, restore, toutdrv), wired by `cells/bazring.spice` (the analog chain
`bazring_analog` and the whole IP `bazring`). Logic: `rtl/*.sv`; its d_cosim model
for ngspice: `sim/`. Benches: `benches/*.sp` (plain ngspice decks) with their post
scripts in `benches/post/`; the benches that no row names (ring_path, ring_op,
ring_wake, toutdrv, vtoi_loop, frontend_wake, vd_node) look at one block or one
part of the chain while designing. The plan, the specification and the design review are
the project's shared documents; the review table is `doc/review.md`, the design
failures `doc/failures.md`, the second review's cases `doc/design_review.rst`.

## Results

Every figure below is from one run: `.ci/run` on a fresh clone
(`d=$(mktemp -d); git clone . "$d"; cd "$d"; CI=true bash .ci/run`), whose test
command `make test` runs the whole sign-off, `signoff run signoff/bazring.toml`, at
the three corners of the specification (tt: 1.2 V, 27 C; ss_cold: ss,
1.08 V, -40 C; ff_hot: ff, 1.32 V, 105 C), on the schematics with estimated wire
loads (no block is drawn yet). One row at one corner comes from
`signoff sim signoff/bazring.toml BENCH --corner CORNER`. Open rows and unbuilt
parts stand in `signoff/pending` with their reasons; the verdict of the run is
SIGNOFF OPEN.

| row | limit | value at tt | worst (corner) | status | bench |
|---|---|---|---|---|---|
| divider_r | >= 1 Mohm | 1.92 | 1.20 (ff_hot) | met | divider |
| follower_headroom | >= 0.1 V | 0.431 | 0.271 (ss_cold) | met | vtoi |
| vtoi_pm | >= 60 deg | 93.2 | 82.6 (ff_hot) | met | vtoi |
| ratio | >= 3 x | 4.02 | 3.18 (ss_cold) | met | ratio |
| ratio_mismatch (30 samples, tt) | >= 3 x | | 3.75 (sample 19) | met | ratio |
| inl | <= 0.5 % | 0.671 | 2.68 (ff_hot) | missed: pending | inl |
| monotonic | >= 1 % | 94.8 | 83.6 (ff_hot) | met | inl |
| span | >= 250 counts | 338 | 250.2 (ss_cold) | met | ratio |
| power (tt) | <= 1.0 mW | 0.201 | | met | power |
| sleep (ff_hot) | <= 1 uA | | 0.295 (ff_hot) | met | sleep |
| wake | <= 500 ns | 134 | 215 (ss_cold) | met | wake |
| trim | <= 2 % | 0.359 | 2.62 (ff_hot); 2.41 at ss_cold | missed: pending | trim |
| model_match, sndr (sndr_42, noise stretch) | <= 1.5 %, >= 38 dB | | | not built: pending | model (later issue) |
| logic (tt) | 0 failures | 0 | | met | logic (`make logic-bench`) |
| flow_setup, flow_hold, flow_drc; goal logic_clock_margin_ns | >= 0 ns, 0 | | | not built: pending | flow (later issue) |
| ring_fmax_ff (stretch, measured) | | | 199.6 MHz (ff_hot) | measured | ratio |
| converts (project, tt) | <= 1 count | 0 at VIN 0.15, 0.35, 0.55 V (codes 112, 282, 447) | | met | convert |
| wake_mode (project) | <= 0.5 % | 0.005 | 0.025 (ss_cold) | met | wake |
| sleep_edges (project) | <= 1 edge | 1 | 1 | met | sleep_state |
| cosim_code (project, tt) | 599..601 counts | 600 | | met | cosim |

The planted fault tests/faults/sleep_holds_p0_only.patch (the plan's sleep state,
p0 alone held) is caught by sleep_edges (faults check: passed).

Run times, from the same run with eight simulations at a time (each deck's header
says its own): ratio 2.2 min a run (33 runs: three corners and 30 samples), inl
7 min, wake 6.2 min, trim 6 min, convert 2.2 to 4.3 min, sleep_state, sleep and
power under a minute, divider, vtoi, cosim and logic seconds. On a fresh clone with
8 cores, `.ci/run` took 1190 s (20 minutes), the sign-off run most of it; `.ci/run`
prints its wall time at the end.

## Set-up and use

Two commands do everything on a fresh machine of this project's kind (IHP SG13G2 in
$PDK_ROOT, ngspice 45, Verilator, Yosys and `signoff` on PATH):

- `make sim`: the main job. Builds the d_cosim model of the logic and converts VIN
  0.15, 0.35 and 0.55 V at the typical corner, printing each code (about 112, 282 and
  447: the ring counts in one 2 us window).
- `make test`: what CI runs (`.ci/run` installs what it needs, then calls it): the
  whole sign-off run, `signoff run signoff/bazring.toml`, then the list of open items
  `signoff/pending`.

The project needs the sign-off command `signoff` (see `signoff help`): it judges every
row of the specification from the benches, at every corner and over mismatch. The last
line of its run is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that fails stands in `signoff/pending` with its reason. While
designing, one bench at one corner: `signoff sim signoff/bazring.toml BENCH --corner tt`.
