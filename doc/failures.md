# Design failures

Each failure met while designing, with its cause and its fix, a few lines each.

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
