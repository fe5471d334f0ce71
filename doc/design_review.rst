Second review of the plan: the cases that held
==============================================

The second review of the plan (an issue filed by a person, read from the plan
and the specification without simulation) listed cases that might fail. This
file records each case that held once it was simulated, in the project's words,
with what was run, where its fix lives and which run covers it now.

Case 1: holding only p0 in sleep leaves the ring with three edges
-----------------------------------------------------------------

*The case:* in the plan only p0 was held low in sleep. A ring stopped while it
carried one travelling edge has p0 forced low, which can make three edges; with
header, footer and bias off they move about a stage and stall. When SLEEP falls
the three edges could circulate and run the ring at about three times its
frequency, and the plan's wake row would not see it, since it compared the ring
only with its own final frequency.

*What was run:* the plan's sleep state is kept as a deliberate test bug,
tests/faults/sleep_holds_p0_only.patch (the hold pairs of p1 to p6 off, p0 alone
held). On a copy of the project with that patch applied, the sleep_state bench
ran the whole analog chain at VIN 0.35 V, kicked, and put it to sleep three times
at three phases of the ring, for 30, 300 and 100 ns, reading the seven phases 1 ns
before and 20 ns after each wake:
``signoff sim signoff/bazring.toml sleep_state --corner C`` for C = tt, ss_cold
and ff_hot.

*What it showed:* the three-edge state forms as the case says. With p0 alone
held, sleep_edges was 3 at every corner: at ss_cold p0..p6 = 0110110 before the
second wake, the very state the case names, and at tt 0111010 and 0101111
before the first and third. In this ring the extra edges did not survive the wake:
20 ns after each wake the phases held one edge again, at every corner. So the
state that the case names is real, and whether it persists depends on the ring;
the plan's wake row could not have told either way.

*Fix:* in sleep every phase is held through a matched switch pair, p0, p2, p4
and p6 low and p1, p3 and p5 high (cells/ring_core.spice), so the ring holds one
edge in sleep and wakes with it. Two rows of the project's own keep the case:
``sleep_edges`` (sleep_state bench: the ring holds exactly one edge before each
of three wakes, at every corner), with the patch above as its planted fault, and
``wake_mode`` (wake bench: after each of twelve wakes, after a long, a 1 us, a
40 ns and a 13 ns sleep at VIN 0.15, 0.35 and 0.55 V, the ring runs within 0.5 %
of the kicked ring's frequency), beside the specification's row ``wake``.

*Covered by:* ``signoff sim signoff/bazring.toml sleep_state --corner tt`` (one
edge; three on a copy with the patch applied), the wake bench, and the whole run
``signoff run signoff/bazring.toml`` (rows sleep_edges, wake_mode and wake at
every corner; the fault under its faults check).
