* ratio bench: ring frequency at VIN 0.55 V over that at 0.15 V
* Rows: ratio, ratio_mismatch (30 samples), span, ring_fmax_ff [R10]. Kicked tran [R7].
* Each run: the operating point with the chain awake and p0 held low by .ic, then
* the kick is released at t = 0 and the ring runs with one edge; post/ratio.py takes
* the frequency of RING after SKIP periods, once two 10-period windows agree.
* Also prints, for the mismatch samples: span_counts and the op-amp's offset
* (opamp_vos_mv: VS - VD at VIN 0.15 V, averaged over the second half of that run).
* Run length and steps (every kicked ring run of the chain is sized so), with
* I = VIN/2/13.75 kohm:
* - NPER periods of the slowest ring expected, FPA_MIN Hz for each A of I: the slowest
*   seen is 11.76e12 (mismatch sample 23 at VIN 0.15 V), the lock's corners 12.4e12 to
*   13.3e12; 27 periods at 11.2e12 leave 28.3 at the slowest sample and 30 to 32 at the
*   lock's corners, where post/ratio.py needs 24 (4 skipped, two windows of 10) and the
*   ring's first two windows agree; a slower ring fails the post script, never passes;
* - steps of at most 1/NSTEP of the fastest expected period (FPA_MAX Hz per A; the
*   fastest seen 15.05e12, sample 8 at VIN 0.15 V), trapezoidal (gear damps the ring),
*   reltol 1e-3. At tt the frequency is -0.07 % of a 3 to 5 ps reference at T/153 and
*   -0.03 % at T/230, at both 72.7 and 258.4 MHz, falling as the square of the step
*   (-0.09 % at T/134, the fastest sample's); reltol 1e-3 moves it by 0.004 % against
*   1e-4 (build-local copies of this deck). The step is the same fraction of the period
*   at both inputs, so its error is a common factor that cancels in the ratio.
* Run time: 55 s a run (its two transients) on one core at tt, from
* `taskset -c 2 signoff sim signoff/bazring.toml ratio --corner tt --samples 0` (CPU time,
* beside five other single-core runs; such times vary by about 10 % with the machine's load).
.include ../cells/bazring.spice

vdda vdda 0 {vdd}
vbias vb 0 {vdd}
* bench bias: 10 uA pushed into IBIAS from its own source, outside VDDA
ibias vb ibias dc 10u
vsleep sleep 0 dc 0
* VIN is driven through 10 kohm (specification: the brief)
vvin vsrc 0 dc 0.15
rsrc vsrc vin 10k
xdut vin ibias sleep ring vdda 0 bazring_analog
* the logic's clock input and wire (estimate)
cring ring 0 20f
.ic v(xdut.p0)=0
.option method=trapezoidal reltol=1e-3
.csparam fpa_min = 11.2e12
.csparam fpa_max = 15.5e12
.csparam nper = 27
.csparam nstep = 130
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(ring) v(xdut.vs) v(xdut.vd)
* VIN 0.15 V, and the op-amp's offset from the run's second half
alter vvin dc = 0.15
let ii = 0.15 / 2 / 13.75e3
let tstop = nper / (fpa_min * ii)
let tstep = 1 / (nstep * fpa_max * ii)
tran $&tstep $&tstop 0 $&tstep
wrdata ring_lo.txt v(ring)
let tfrom = tstop / 2
meas tran vs_lo avg v(xdut.vs) from=$&tfrom to=$&tstop
meas tran vd_lo avg v(xdut.vd) from=$&tfrom to=$&tstop
let opamp_vos_mv = (vs_lo - vd_lo) * 1000
print opamp_vos_mv
* VIN 0.55 V
alter vvin dc = 0.55
let ii = 0.55 / 2 / 13.75e3
let tstop = nper / (fpa_min * ii)
let tstep = 1 / (nstep * fpa_max * ii)
tran $&tstep $&tstop 0 $&tstep
wrdata ring_hi.txt v(ring)
.endc
.end
