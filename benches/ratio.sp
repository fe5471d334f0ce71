* ratio bench: ring frequency at VIN 0.55 V over that at 0.15 V
* Rows: ratio, ratio_mismatch (30 samples), span, ring_fmax_ff [R10]. Kicked tran [R7].
* Each run: the operating point with the chain awake and p0 held low by .ic, then
* the kick is released at t = 0 and the ring runs with one edge; post/ratio.py takes
* the frequency of the phase p0 once two 10-period windows agree (benches/post/waves.py).
* Also prints, for the mismatch samples: span_counts and the op-amp's offset
* (opamp_vos_mv: VS - VD at VIN 0.15 V, averaged over the second half of that run).
* Run length: benches/lib/ring_run.ngs stops each run half a period after two 10-period
* windows of p0 agree within 0.04 % (about 25 periods; up to six pairs of windows).
* Step: at most 1/NSTEP of the fastest expected period (FPA_MAX Hz per A of I =
* VIN/2/13.75 kohm), about T/78 at tt, trapezoidal, reltol 1e-3. It reads the frequency
* -0.25 % low at T/78 (-K/N^2, K = 15.3 at tt); post/ratio.py divides each frequency by
* 1 - K/N^2 with N from the run (benches/post/ringstep.py). K is 9.3 at ff_hot (T/162
* against T/324), so there fmax_mhz (ring_fmax_ff) and span read about 0.07 % high: 249.02
* MHz against 248.86 at a zero step, and the goal's clock margin about 2 ps low. The ratio,
* a quotient of two runs at nearly the same N, moves by under 0.02 % with the correction.
* p0 is counted, not RING: RING's edges take 70 to 90 ps at every input, so at this step
* its single periods spread by 0.7 % at VIN 0.15 V, p0's by 0.02 %.
* Run time: 26 s of CPU a run (its two transients) at tt, from `taskset -c 6 ngspice -b
* run.sp` on the run folder of `signoff sim signoff/bazring.toml ratio --corner tt`.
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
* FPA_MIN only times ring_run's first look: under the slowest rate of the range
* (11.04e12 Hz per A, ss 1.32 V -40 C; mismatch samples to 12 % under nominal)
.csparam fpa_min = 8e12
.csparam fpa_max = 15.5e12
.csparam nstep = 65
.csparam rr_half = {vdd/2}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xdut.p0) v(xdut.vs) v(xdut.vd)
set rr_node = "v(xdut.p0)"
* VIN 0.15 V, and the op-amp's offset from the run's second half
alter vvin dc = 0.15
let ii = 0.15 / 2 / 13.75e3
let tstep = 1 / (nstep * fpa_max * ii)
source benches/lib/ring_run.ngs
wrdata ring_lo.txt v(xdut.p0)
let tend = time[length(time) - 1]
let tfrom = tend / 2
meas tran vs_lo avg v(xdut.vs) from=$&tfrom to=$&tend
meas tran vd_lo avg v(xdut.vd) from=$&tfrom to=$&tend
let opamp_vos_mv = (vs_lo - vd_lo) * 1000
print opamp_vos_mv
* VIN 0.55 V
alter vvin dc = 0.55
let ii = 0.55 / 2 / 13.75e3
let tstep = 1 / (nstep * fpa_max * ii)
source benches/lib/ring_run.ngs
wrdata ring_hi.txt v(xdut.p0)
.endc
.end
