Second review of the plan: the cases that held
==============================================

The second review of the plan (an issue filed by a person, read from the plan
and the specification without simulation) listed cases that might fail. This
file records each case that held once it was simulated or checked, in the
project's words, with where its fix lives and which run covers it.

Case 1: the ring woke in a three-edge mode
------------------------------------------

*Plan:* in sleep only p0 was held low. A ring stopped while it carried one
travelling edge (p0..p6 = 1010010) had p0 forced low, which made three edges
(0010010); with header, footer and bias off the edges moved about one stage and
stalled (0110110). When SLEEP fell, three edges circulated, 2, 2 and 3 stages
apart, and the ring ran at about three times its frequency. The wake row compared
the ring only with its own final frequency, so it passed.

*Fix:* in sleep every phase is held through matched switches, p0, p2, p4 and p6
low and p1, p3 and p5 high, so the ring always wakes from one state with one edge
(ring_core). The wake bench now wakes the ring after a long sleep, a 1 us sleep
and two short sleeps that start at other ring phases, at VIN 0.15, 0.35 and
0.55 V, and compares the frequency after each wake with the kicked awake ring's
at the same input: the project's row ``wake_mode`` (at most 0.5 %), beside the
specification's row ``wake``.

*Covered by:* ``signoff sim signoff/bazring.toml wake --corner tt`` and the whole
run, ``signoff run signoff/bazring.toml`` (rows wake and wake_mode at every corner).
