* wake bench: from SLEEP falling until the ring's frequency stays within 1 % of its final
* value (row wake, every corner) [R6], and the ring's mode after each wake (the project's
* row wake_mode: a ring that woke with three edges runs at three times the frequency).
* At VIN 0.15, 0.35 and 0.55 V one transient holds four wakes, after a long sleep (from the
* sleep operating point), after 1 us, 40 ns and 13 ns of sleep, each watched until SLEEP
* rises: TSET (300 ns; the slowest wake seen ends at 218 ns), then WINDOW (6) periods of
* the slowest ring of the range (422, 352 and 333 ns in all). A wake whose last period is
* still outside 1 % fails the bench: it judges wakes up to about TSET, under the row's 500 ns. The final value is the
* kicked ring at the same input and step, run until two 6-period windows agree
* (benches/lib/ring_run.ngs) [F16]. post/wake.py prints each wake's time, wake_ns (worst
* of twelve) and mode_err_pct, from the periods of the phase p6.
* Step: T/32 of the fastest expected ring at each input, at most 150 ps (150, 150 and 101 ps
* at VIN 0.15, 0.35 and 0.55 V), trapezoidal, reltol 1e-3. Its error (under -1 % of f) is
* common to the wakes and their reference and moves the 1 % criterion by 0.02 % of f at most.
* One run a core: 380, 385 and 394 s at tt, ss_cold and ff_hot, each run folder's wall time
* in the two-core run of `make test` on 5e4ca78 (README, Run times).
.include ../cells/bazring.spice
vdda vdda 0 {vdd}
vbias vb 0 {vdd}
ibias vb ibias dc 10u
* SLEEP: a 0/1 pattern (altered per run) scaled to the corner's rail
vsl sl01 0 dc 0
esl sleep 0 sl01 0 {vdd}
vvin vsrc 0 dc 0.15
rsrc vsrc vin 10k
xdut vin ibias sleep ring vdda 0 bazring_analog
cring ring 0 20f
* p0 low at the start: the sleep state for the wake runs, the kick for the reference run [R7]
.ic v(xdut.p0)=0
* p6 is counted, not RING, whose 70 to 90 ps edges these steps can't place; at steps over
* 150 ps the woken ring's periods at VIN 0.15 V wander by up to 1 % (doc/failures.md).
.option method=trapezoidal reltol=1e-3
* the step: T/NSTEP of the fastest ring expected at each input (FPA_MAX Hz for each A of I),
* at most TCAP
.csparam fpa_max = 15.5e12
.csparam nstep = 32
.csparam tcap = 150e-12
* Hz for each A of I under the whole range (the slowest of its twelve points, ss at 1.32 V,
* 105 C, runs 10.93e12, a mismatch sample 12 % under that 9.6e12): the watch's WINDOW
* periods and ring_run's first look
.csparam fpa_min = 9e12
* the watch: TSET, then NWATCH periods of the slowest ring of the range; NWATCH is
* benches/post/waves.py's WINDOW, over which post/wake.py takes wake_mode (make bench-test)
.csparam tset = 300e-9
.csparam nwatch = 6
* the crossing level of the reference's periods (benches/lib/ring_run.ngs)
.csparam rr_half = {vdd/2}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xdut.p6) v(sleep)
set rr_node = "v(xdut.p6)"
foreach vin 0.15 0.35 0.55
  alter vvin dc = $vin
  let ii = $vin / 2 / 13.75e3
  let tstep = 1 / (nstep * fpa_max * ii)
  if tstep > tcap
    let tstep = tcap
  end
  let watch = tset + nwatch / (fpa_min * ii)
  * SLEEP falls at F1 (after the long sleep), F2 (after 1 us), F3 (after 40 ns) and F4
  * (after 13 ns), each followed by WATCH awake; edges of 100 ps
  let f1 = 20e-9
  let r1 = f1 + watch
  let f2 = r1 + 1e-6
  let r2 = f2 + watch
  let f3 = r2 + 40e-9
  let r3 = f3 + watch
  let f4 = r3 + 13e-9
  let tend = f4 + watch
  let f1b = f1 + 1e-10
  let r1b = r1 + 1e-10
  let f2b = f2 + 1e-10
  let r2b = r2 + 1e-10
  let f3b = f3 + 1e-10
  let r3b = r3 + 1e-10
  let f4b = f4 + 1e-10
  alter @vsl[pwl] = [ 0 1 $&f1 1 $&f1b 0 $&r1 0 $&r1b 1 $&f2 1 $&f2b 0 $&r2 0 $&r2b 1 $&f3 1 $&f3b 0 $&r3 0 $&r3b 1 $&f4 1 $&f4b 0 ]
  tran $&tstep $&tend 0 $&tstep
  wrdata wake_$vin v(xdut.p6) v(sleep)
  * the reference: awake throughout, kicked, at the same step, until settled; TSTEP and II
  * again, in the wake run's plot, where benches/lib/ring_run.ngs reads them
  alter @vsl[pwl] = [ 0 0 1 0 ]
  let ii = $vin / 2 / 13.75e3
  let tstep = 1 / (nstep * fpa_max * ii)
  if tstep > tcap
    let tstep = tcap
  end
  source $ROOT/benches/lib/ring_run.ngs
  wrdata ref_$vin v(xdut.p6)
end
.endc
.end
