* wake bench: from SLEEP falling until the ring frequency stays within 1 % of its
* final value (row wake, every corner) [R6], and the ring's mode after each wake
* (the project's row wake_mode: a review case of the plan, where a ring held by p0
* alone woke with three edges at three times its frequency).
* At each of VIN 0.15, 0.35 and 0.55 V, one transient holds four wakes:
*   1. after a long sleep (the run starts from the sleep operating point), falls at 20 ns;
*   2. after a 1 us sleep, falls at 1720 ns;
*   3. after a 40 ns sleep, falls at 2460 ns;
*   4. after a 13 ns sleep, falls at 3173 ns (another instant of the ring's phase);
* each watched for 700 ns. The final value is the kicked awake ring's frequency at
* the same input (a second transient, kicked as every ring run is [R7]), run for NPER
* periods of the slowest ring expected (FPA_MIN Hz for each A of I = VIN/2/13.75 kohm,
* below every corner and mismatch sample; the slowest seen is 11.8e12): post/wake.py
* needs 24 periods (4 skipped, two 10-period windows that agree).
* post/wake.py prints wake_ns (worst of the twelve wakes) and mode_err_pct.
* Run time: 11.0 min at tt on one core (`taskset -c 6 signoff sim signoff/bazring.toml wake
* --corner tt`, CPU time, beside five other single-core runs; such times vary by about 10 %
* with the machine's load; 9.2 to 9.9 min a corner in quieter runs). Nearly all of it is
* the 3873 ns of each wake run at 100 ps: the twelve wakes, their 700 ns watches and the
* 1 us sleep.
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
* Integration: trapezoidal with steps of at most 100 ps and reltol 1e-3 (1.6 times
* faster than 1e-4). The wakes and their kicked reference use the same step, so its
* frequency error is common to both: -0.07, -0.42 and -0.99 % at VIN 0.15, 0.35 and
* 0.55 V (the kicked ring at tt against steps of T/350; ring_step bench). The error goes
* with the square of step over period, so on a period 1 % longer or shorter than the
* final one it differs by 2 % of itself: the 1 % criterion moves by 0.02 % of the
* frequency at most. The step is not scaled with the period: RING's edges take 70 to
* 90 ps at every input, and a longer step at 0.15 V spread single periods of RING by
* 1.3 to 2.8 % (doc/failures.md, Benches), against a 1 % criterion on each period.
.option method=trapezoidal reltol=1e-3
* slowest expected Hz for each A of I = VIN/2/13.75 kohm, and the periods of a reference run
.csparam fpa_min = 10.5e12
.csparam nper = 27
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(ring) v(sleep)
foreach vin 0.15 0.35 0.55
  alter vvin dc = $vin
  * the four wakes (edges of 100 ps)
  alter @vsl[pwl] = [ 0 1 20n 1 20.1n 0 720n 0 720.1n 1 1720n 1 1720.1n 0 2420n 0 2420.1n 1 2460n 1 2460.1n 0 3160n 0 3160.1n 1 3173n 1 3173.1n 0 ]
  tran 100p 3873n 0 100p
  wrdata wake_$vin v(ring) v(sleep)
  * the reference: awake throughout, kicked; NPER periods of the slowest expected ring
  alter @vsl[pwl] = [ 0 0 1 0 ]
  let tstop = nper / (fpa_min * $vin / 2 / 13.75e3)
  tran 100p $&tstop 0 100p
  wrdata ref_$vin v(ring)
end
.endc
.end
