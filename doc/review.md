# Review table

Each finding of the design review of the plan (R1 to R10) and each case of the
second review that held, where its fix lives in the project, and the run or test
that covers it. "The whole run" is `signoff run signoff/bazring.toml` (what
`make test` and CI run); a bench alone at one corner is
`signoff sim signoff/bazring.toml BENCH --corner CORNER`.

| # | finding | fix lives in | covered by |
|---|---|---|---|
| R1 | divider under 1 Mohm at ff_hot | cells/divider.spice: 36 equal rhigh bars of the kit's minimum width (0.5 um x 18 um), 2.11 Mohm at tt | row divider_r at every corner (divider bench, the whole chain awake), the whole run: 1.32 Mohm at ff_hot |
| R2 | ring legs biased from ungated rails | cells/ring_core.spice: PMOS and NMOS diode replicas on vddr and vssr, behind the same header and footer as the legs | rows inl and ratio, the whole run |
| R3 | PMOS input pair out of saturation at VD 0.075 V | cells/opamp.spice: NMOS mirror load in weak inversion | vtoi bench figures pair_vsd_v and loop_gain_db (printed at every corner), row inl |
| R4 | model match true by construction | model/bench.py: at each corner the model bench fits the model's cubic in VIN - 0.35 V (model/fit.py, four parameters) to its own kicked ring runs of the whole chain on the extracted ring at 0.15, 0.25, 0.35, 0.45 and 0.55 V, and checks that fit against its own runs at 0.175, 0.225, 0.325, 0.425 and 0.525 V, none of them a fit input; SNDR and noise come from the same fit [F11]. model/fit.json, written by `make model-fit` from the bench's points, is the published model; the bench prints how far it is from the run's own fit (fitjson_dev_pct, no row) | row model_match at every corner (model bench, figure model_err_pct, the worst of the five held-out errors, beside fit_resid_pct), the whole run; the planted fault tests/faults/follower_narrow.patch, which moves row sndr through the bench's own fit at tt and ff_hot, but not counted as caught (F14); `make model-test` |
| R5 | 10 kHz not coherent in 4096 codes | model/bazring_model.py: 4096 codes of a -1 dBFS tone of 83 cycles (10.13 kHz), coherent, no window, SNDR over the whole 250 kHz band | row sndr (and sndr_42, stretch) at every corner, bazring.toml whole run; `make model-test`: an ideal quantiser against theory, and the code of a steady input |
| R6 | wake misses 500 ns | cells/ring_core.spice and cells/mirror.spice (leg-sized replica currents), cells/opamp.spice (output parked near the follower's threshold in sleep), loop UGB | row wake at VIN 0.15, 0.35, 0.55 V after long, 1 us and short sleeps, the whole run |
| R7 | ring runs start at the unstable equilibrium | every ring bench kicks p0 low by .ic with the chain awake; benches/post/waves.py measures after 4 periods once two 6-period windows agree within 0.05 % (10 before issue 17, 12 before that; doc/failures.md, Benches and Room in the two-core budget); benches/lib/ring_run.ngs ends each run by the same rule at 0.04 % | rows ratio, inl, power, wake (and trim, which starts from sleep), the whole run; over the ratio bench's 66 kicked transients (three corners, 30 samples) the first two 6-period windows agree within 0.0088 %, and the second lies within 0.0083 % of the second 10-period window (doc/failures.md); `make bench-test` holds the deck's rule and the post scripts' equal |
| R8 | TEST toggling cuts TOUT periods; TOUT stuck high in sleep | rtl/testdiv.sv: TEST takes effect at count[5:0] wrap; SLEEP clears TOUT asynchronously; benches/post/trim.py never uses the first period after TEST rises or VIN steps | logic bench cases test_toggle_* and sleep_while_tout_high (`make logic-bench`, row logic); row trim |
| R9 | logic undefined at power-up | rtl/reset_sync.sv (SLEEP resets both domains asynchronously, released synchronously), rtl/window.sv (self-correcting window counter, VALID only after a full window since reset) | logic bench cases from random start state, seeds 1 to 5 and 101 to 112 (row logic); Icarus reset test, every register starting at X: no X or Z on code, valid or tout from 1 ps after SLEEP rises (row reset_unknowns, `make reset-test`) |
| R10 | d_cosim benches overrun the run budget | span taken from the ratio bench; trim the one d_cosim row bench; convert at tt only; every kicked ring run lasts until two 6-period windows agree (benches/lib/ring_run.ngs), stepped at a fixed share of the period and counted on the ring core's phase p0 where RING's edges can't be placed; ring_fmax on its own VIN 0.55 V bench; the model bench fits and checks its own ten runs a corner; each bench's one-core run time in its deck's header | rows span (ratio bench), trim; CI times in the README (Run times): `make test` on a fresh clone of 5e4ca78 59.3 min on two cores (`taskset -c 0,1`), within the 60 minutes of the plan's CI budget table; on a fresh clone of ac58629 (the same benches) 24.4 min on eight cores, within the 25 minutes that issue 17 set (25.9 min in an earlier run of 5e4ca78) |
| 2nd review, case 1 | holding only p0 in sleep leaves the ring with three edges | cells/ring_core.spice: every phase held in sleep through the hold pair of its ring_stage (p0, p2, p4, p6 low; p1, p3, p5 high), drawn alike in layout/ring_core.py | the project's rows sleep_edges (sleep_state bench) and wake_mode (wake bench) at every corner on the extracted core, and the planted fault tests/faults/sleep_holds_p0_only.patch (schematic and layout script alike, rebuilt by `make layout`), which sleep_edges catches; bazring.toml's whole run; doc/design_review.rst |

Findings of the review of the first cut (F1 to F5, M1), each with where its fix lives and
the run that covers it. "The two whole runs" are `signoff run signoff/ring_core.toml` and
`signoff run signoff/bazring.toml` (what `make test` and CI run); since this issue every
bench of bazring.toml that holds the ring simulates the drawn core's extracted netlist.

| # | finding | fix lives in | covered by |
|---|---|---|---|
| F1 | span had no margin for the drawn core | cells/ring_core.spice: the stage's legs at 3*I and 6*I (replicas a fraction of a leg), no trim pairs; the core drawn (layout/ring_core.py, interleaved order 0 6 1 5 2 4 3) and its extracted netlist in every ring bench | row span (ratio bench) on the extracted core at every corner and over 30 mismatch samples, and ring_lin's span_counts, in the two whole runs |
| F2 | ring_fmax_ff was not the ring's highest frequency | signoff/bazring.toml: the project's row ring_fmax, the fmax bench (the ratio bench's VIN 0.55 V run alone) at 1.08 V, 27 and -40 C on each corner's process (with the new stage the slow process at 1.08 V runs fastest, so the row takes all three); flow/constraint.sdc: the ring clock at 1.25 times that row's highest figure, 313.15 MHz: 2.554 ns, with a 5 % derate | row ring_fmax (measured) in the whole run; the flow bench (`make flow`) at that clock: rows flow_setup, flow_hold, flow_drc and flow_period, and the goal logic_clock_margin_ns, in the whole run |
| F3 | sleep current over 1 uA when SLEEP's high level is below VDDA | cells/bias.spice: a SLEEP input stage with a stacked long PMOS pull-up that makes sleepa/sleepb at VDDA's level, and every cell on VDDA driven from them (cells/bazring.spice) | the project's row sleep_split (sleep bench, SLEEP high at 1.08 V, VDDA at the corner's rail, ff_hot), bazring.toml whole run |
| F4 | a window across a REFCLK gap raises VALID with a wrong code | rtl/ref_gap.sv (ring edges between synchronised REFCLK edges, bound 24: a REFCLK interval over 28 ring periods is always a gap, one of at most 23 never), rtl/window.sv (a gap clears the window in progress) | logic bench cases refclk_stop_* (410.3 and 50 MHz), refclk_missing_pulse_313mhz and _50mhz, refclk_random_gaps, ring_600mhz_no_valid; its monitors require no VALID for a window that holds a gap and a VALID from a whole window within 83 REFCLK edges after it (row logic, `make logic-bench`) |
| F5 | the mirror's NMOS side copied with an input-dependent error | cells/mirror.spice: a self-biased NMOS wide-swing cascode (vcn = nd + I*Rsb), so M4/M5's drains rise with I as their Vdsat does; a weaker vcp diode so M1..M3 keep Vsd 0.2..0.3 V | block bench mirror_lin (`signoff sim signoff/bazring.toml mirror_lin --corner CORNER`): each output's INL against VIN and the saturation margins of M4, M5 and their cascodes at VIN 0.55 V; rows inl and trim in the whole run |
| M1 | the ring alone bent 2.4 % each way at the extreme corners | cells/ring_core.spice: each stage an NMOS switch starved by an NMOS sink leg (6*I) under an always-on PMOS source leg (3*I), so both edges run at 3*I and cross the next stage at one switch point; header and footer sized against the stage's remaining bend (doc/failures.md, Ring stage linearity, attempts 1 to 4) | the ring alone on ideal leg currents: row ring_inl (ring_lin bench on the extracted core) in ring_core.toml's whole run; the whole chain: rows inl and trim in bazring.toml's whole run |

Findings of the review of the built specification (F6 to F10) and what it noted beside
them, with the fix of issue 12 and the run that covers each: the whole run is `.ci/run` on a
fresh clone of the commit that the README's Results name (the same figures on 2aab1be, where
the fix was made); design runs name their command.

| # | finding | fix lives in | covered by |
|---|---|---|---|
| F6 | over-range VIN drives the ring past the logic's bounds, and the converter falls silent | cells/opamp.spice: a current limit (a replica of the follower and Rvi against a 5 uA copy of the bias, a level shift and a clamp PMOS on the op-amp's output): 1.29 to 1.39 times full scale at the lock's corners, 1.205 at ff, 1.08 V, -40 C, no bend under VIN 0.65 V; rtl/gray_counter.sv (the count split with a registered carry) and rtl/ref_gap.sv (stop bound 28 ring edges, no false stop up to 540 MHz); flow/constraint.sdc: the ring clock at 2.000 ns, 1.25 x 400 MHz, over 1.25 x ring_sat; doc/datasheet.md, Over range (behaviour and absolute maximum) | rows ring_sat (ring_sat bench, 362.0 MHz at most), over_sat, over_valid, over_code_err and over_return (overrange bench, tt: code 648 at VIN 0.8 V, VALID every window, the second window after the step back within one count), flow_setup and flow_hold at 2.000 ns, in the whole run; logic bench cases over_range_clamp_drift_jitter, over_range_rise_to_clamp and lost_pulses_*_400mhz (row logic); the ilimit bench (`signoff sim signoff/bazring.toml ilimit --corner tt,ss_cold,ff_hot`, no row) |
| F7 | a short REFCLK gap still raises VALID with a code that is too high | rtl/window.sv: each REFCLK interval's ring edges d judged against the window before's count C (a gap where 80 d > 3 C), C kept over a window that held a gap; its bound worked through every ring rate from 50 to 540 MHz in its comment | logic bench (row logic): cases lost_pulses_1, _2 and _5 at 50, 72.6, 166, 258, 313 and 400 MHz, refclk_missing_pulse_50mhz now requiring no VALID, its monitors judging each interval against the ring's rate; the case latency_exact_freq_steps, a ring that jumps by more than the rule's tolerance, is a listed miss (pending logic_latency_exact_freq_steps) |
| F8 | the ring's rails drop millivolts that a capacitance-only extraction cannot see | layout/ring_core.py: header and footer drawn as one-finger pieces spread along the row (8 feeds on vddr, 4 on vssr), their geometry written to build/gds/ring_core_rails.json; benches/rails.py: the drawn rails' resistance (Metal1 0.110 ohm/sq, the kit's sg13g2_typ.itf) between the stages of the extracted netlist | row rail_drop (ff, 1.08 V, -40 C, VIN 0.55 V): 0.152 mV against 1 mV (2.516 mV with the end-fed drawing); ring_lin (ring_core.toml) on the rails; ring_core.toml DRC, LVS and its planted fault, in the whole run |
| F9 | the INL margin is thin over the supply and temperature range | cells/ring_core.spice: the switch at 8.1u (was 7.2u), chosen from the ring alone's residual at the range's two ends (ss 1.08 V 105 C, compressive; ff 1.32 V 105 C, expansive) and the whole chain at the twelve points, three attempts (doc/failures.md, Ring core (issue 12)) | the twelve-point design run on the drawn rails (`signoff sim signoff/bazring.toml inl_rails --corner tt,ss_cold,ff_hot --samples 0 --at vdd=1.08,1.32 --at temp=-40,105`): at most 0.336 % (ff, 1.32 V, 105 C); row inl at the lock's corners in the whole run |
| F10 | mismatch moves the INL by about 0.1 % (one sigma) | the sensitivity run benches/ring_sens.py (each device's threshold moved by one sigma): the NMOS replica rn scales the bow (+0.113 % of bow a sigma; every other device under 0.01 %); its area is not changed yet (one attempt, pending inl_mismatch_replica) | 30 samples at tt, 1.08 V on the drawn rails (`signoff sim signoff/bazring.toml inl_rails --corner tt --at vdd=1.08 --samples 30`): 0.049 to 0.458 %, within 0.5 % |
| noted: drift after a room trim | cells/vtoi.spice: Rvi as rppd with 0.07 of its conductance in rhigh (flat within 0.12 % over -40 to 105 C) | row drift (drift bench) in the whole run: 0.95 / 2.06 / 1.94 % of span at tt / ss_cold / ff_hot, missed where over 1 % (pending bazring:spec:drift); split benches fe_temp and ring_temp (no row) |
| noted: the ring stage judged | the stage is kept; its costs go into the datasheet | doc/datasheet.md, Ring stage: the stage named, why it was chosen (the complementary pair's 2.4 % each way), its static current, mismatch and flicker weight by device and supply sensitivity beside the first cut's stage | block bench ring_cost (`signoff sim signoff/bazring.toml ring_cost --corner tt,ss_cold,ff_hot -j 1`), ring_path at tt, noise_split, `make vdda-sens`; not in CI (no row) |
| noted: RING reaches the VDDD logic at VDDA's level | the datasheet states RING's level at the logic at both splits; no level shifter | doc/datasheet.md, RING at the logic | block bench ring_level at the three corners, equal rails and both splits (`signoff sim signoff/bazring.toml ring_level --corner tt,ss_cold,ff_hot -j 2 --at vdd=1.08 --at vddd=1.32`, and the reverse): every ring edge passes the logic's first clock cell; not in CI (no row) |
| noted: the model's noise leaves out the ibp line | the model bench weighs the two bias lines as the ring does: a ring-alone run gives each line's weight (alpha_ibn, alpha_ibp), and .noise of both lines and their difference keeps their correlation | model/bench.py | rows noise (stretch) and sndr at every corner, the whole run; the figure ibp_weight |
| noted: stale figures in comments | benches/vtoi.sp, benches/mirror_lin.sp, cells/bias.spice, benches/ring_lin.sp, benches/frontend_wake.sp: each figure now names the run that gives it, or is marked an estimate | those files | the runs each comment names |
| noted: the code falls 7.8 % per 100 mV of VDDA | stated, not designed out: a regulated ring supply is a next candidate of the plan (Beyond the specification, 4) | doc/datasheet.md, Supply sensitivity and Tester procedure (trim at the field's VDDA) | `make vdda-sens` (doc/vdda_sens.md); not in CI |
| noted: Rvi is rppd (TC1 +170 ppm/K) | not built | open: pending row plan_drift |

Findings of the review of the two-core verification (F11 to F16), each with where its fix
lives and the run that covers it. "The whole run" is `signoff run signoff/bazring.toml` in
the README's run (`make test` on a fresh clone of the commit that the README names).

| # | finding | fix lives in | covered by |
|---|---|---|---|
| F11 | the model's frequency curve no longer came from CI's simulations at the same corner | model/bench.py: at each corner the bench fits the model's cubic to its own kicked ring runs at 0.15, 0.25, 0.35, 0.45 and 0.55 V, checks the fit at the five held-out inputs and takes SNDR and noise from it; model/fit.json is the published model (`make model-fit` from the bench's points.csv), which no row reads; the bench prints how far it is from its own fit (fitjson_dev_pct) | rows model_match, sndr, sndr_42 and noise at every corner in the whole run, with fit_resid_pct and fitjson_dev_pct beside them; `make model-test` (the bench's fitting path, the published fit) |
| F12 | documents gave figures from a run of different code | README and doc/datasheet.md: every figure from the fresh-clone run of the commit they name, or from a command they name on a named commit; `make sim`'s codes from a fresh clone of that commit; the commits after it change comments, documents, the pending list and doc/plots.py only | README Results and Run times; the datasheet's run line |
| F13 | the eight-core CI time was placeholder text | README Run times: the eight-core row measured on a fresh clone, alone on the machine | README Run times |
| F14 | the planted fault that must move a model figure was caught only because the committed fit was old | signoff/bazring.toml: follower_narrow's `fails = "spec:sndr"`, which the fault moves through the bench's own fit (the clipped curve no cubic follows); its three reruns of the model bench are inside the two-core run's time | the faults phase of the whole run: on 2aab1be it moved sndr to -29.3 and -9.1 dB at tt and ff_hot, but at ss_cold the model bench's own noise check stopped the faulty run, so signoff did not count it as caught: open, pending bazring:faults:follower_narrow (the fault to be made again as a slip the chain still runs through) |
| F15 | the bench that sets the logic's clock read the ring's top frequency low by more than the flow's margin | benches/post/ringstep.py: the fmax bench's figure divided by 1 - 15.3/N^2 with N, steps a period, read from the run (within 0.005 % of runs at T/274 and T/547 extrapolated to a zero step, 313.434 MHz); flow/constraint.sdc: the ring clock at 2.550 ns, under 1000 / (1.25 x 313.434 MHz) = 2.5524 ns | row ring_fmax (fmax bench) and the flow (rows flow_setup, flow_hold, flow_drc; goal logic_clock_margin_ns) in the whole run |
| F16 | ring runs were sized from a rate bound that the range itself crosses | benches/lib/ring_run.ngs: every kicked ring run (ratio, inl, fmax, power, ring_lin, the model bench's runs, the wake bench's references) lasts until its own frequency has settled, its first look timed from 8e12 Hz per A; the wake bench's watches and the trim bench's phases sized from 9e12 Hz per A or ended at the ring's own rate | the ratio bench over the twelve points of the range on ac58629 (README, Results: the slowest, ss at 1.32 V and 105 C, runs 10.93e12 Hz per A); the wake and trim benches at that point (`signoff sim signoff/bazring.toml wake --corner ss_cold --at vdd=1.32 --at temp=105`, and trim): wake 150.4 ns, wake_mode 0.016 %, trim 0.314 % |
| noted: IBIAS's accuracy unstated | doc/datasheet.md, Operating conditions: rows verified at 10 uA; a low IBIAS lowers the current limit until it clips the range's top | none: every bench feeds exactly 10 uA; no tolerance stated |
