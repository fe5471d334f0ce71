# Review table

Each finding of the design review of the plan (R1 to R10) and each case of the
second review that held, where its fix lives in the project, and the run or test
that covers it. "The whole run" is `signoff run signoff/bazring.toml` (what
`make test` and CI run); a bench alone at one corner is
`signoff sim signoff/bazring.toml BENCH --corner CORNER`.

| # | finding | fix lives in | covered by |
|---|---|---|---|
| R1 | divider under 1 Mohm at ff_hot | cells/divider.spice: 36 equal rhigh bars, 1.92 Mohm at tt | row divider_r at every corner (divider bench, the whole chain awake), the whole run: 1.20 Mohm at ff_hot |
| R2 | ring legs biased from ungated rails | cells/ring_core.spice: PMOS and NMOS diode replicas on vddr and vssr, behind the same header and footer as the legs | rows inl and ratio, the whole run |
| R3 | PMOS input pair out of saturation at VD 0.075 V | cells/opamp.spice: NMOS mirror load in weak inversion | vtoi bench figures pair_vsd_v and loop_gain_db (printed at every corner), row inl |
| R4 | model match true by construction | the model, a later issue: fit on the 9-point grid, checked at five held-out inputs | row model_match: pending (model built in a later issue) |
| R5 | 10 kHz not coherent in 4096 codes | the model, a later issue: 83 cycles in 4096 codes (10.13 kHz) | row sndr: pending (model built in a later issue) |
| R6 | wake misses 500 ns | cells/ring_core.spice and cells/mirror.spice (leg-sized replica currents), cells/opamp.spice (output parked near the follower's threshold in sleep), loop UGB | row wake at VIN 0.15, 0.35, 0.55 V after long, 1 us and short sleeps, the whole run |
| R7 | ring runs start at the unstable equilibrium | every ring bench kicks p0 low by .ic with the chain awake; benches/post/waves.py measures after 4 periods once two 12-period windows agree within 0.05 % | rows ratio, inl, power, wake (and trim, which starts from sleep), the whole run |
| R8 | TEST toggling cuts TOUT periods; TOUT stuck high in sleep | rtl/testdiv.sv: TEST takes effect at count[5:0] wrap; SLEEP clears TOUT asynchronously; benches/post/trim.py never uses the first period after TEST rises or VIN steps | logic bench cases test_toggle_* and sleep_while_tout_high (`make logic-bench`, row logic); row trim |
| R9 | logic undefined at power-up | rtl/reset_sync.sv (SLEEP resets both domains asynchronously, released synchronously), rtl/window.sv (self-correcting window counter, VALID only after a full window since reset) | logic bench cases from random start state, seeds 1 to 5 and 101 to 112 (row logic) |
| R10 | d_cosim benches overrun the run budget | span taken from the ratio bench; trim the one d_cosim row bench; convert at tt only; each bench's run time in the README | rows span (ratio bench), trim; CI wall time in the README |
| 2nd review, case 1 | holding only p0 in sleep leaves the ring with three edges | cells/ring_core.spice: every phase held in sleep through matched switches (p0, p2, p4, p6 low; p1, p3, p5 high) | the project's rows sleep_edges (sleep_state bench) and wake_mode (wake bench) at every corner, and the planted fault tests/faults/sleep_holds_p0_only.patch, which sleep_edges catches; the whole run; doc/design_review.rst |
