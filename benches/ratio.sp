* ratio bench: ring frequency at VIN 0.55 V over that at 0.15 V
* Rows: ratio, ratio_mismatch (30 samples), span, ring_fmax_ff [R10]. Kicked tran [R7].
* Each run: the operating point with the chain awake and p0 held low by .ic, then
* the kick is released at t = 0 and the ring runs with one edge; post/ratio.py takes
* the frequency of RING after SKIP periods, once two 12-period windows agree.
* Run length in periods: each run lasts NPER periods of the slowest ring this bench
* expects (FPA_MIN Hz for each A of I = VIN/2/13.75 kohm, below every corner and
* sample); post/ratio.py fails when fewer than the settling windows ran.
* Also prints, for the mismatch samples: span_counts and the op-amp's offset
* (opamp_vos_mv: VS - VD at VIN 0.15 V, averaged over the settled part of that run).
* Run time: 2.3 to 3.7 min a run (39 runs: three corners, 30 samples, six ring_fmax points),
* from the fresh-clone CI run (make test: both sign-off runs side by side, on the extracted core).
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
* Integration: trapezoidal with steps of at most 25 ps (the configuration's gear
* method damps the ring: 0.7 % low at 225 MHz with 10 ps steps; trapezoidal at
* 25 ps is within 0.03 % of 5 ps gear at 225 MHz, and 0.056 % below 5 ps trapezoidal
* at 267 MHz, the fastest ring (ff, 1.08 V, 27 C, VIN 0.55 V): under the 0.1 % asked).
.option method=trapezoidal
.csparam fpa_min = 8e12
.csparam nper = 34
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(ring) v(xdut.vs) v(xdut.vd)
alter vvin dc = 0.15
let tstop = nper / (fpa_min * 0.15 / 2 / 13.75e3)
tran 25p $&tstop 0 25p
wrdata ring_lo.txt v(ring)
let tfrom = tstop / 2
meas tran vs_lo avg v(xdut.vs) from=$&tfrom to=$&tstop
meas tran vd_lo avg v(xdut.vd) from=$&tfrom to=$&tstop
let opamp_vos_mv = (vs_lo - vd_lo) * 1000
print opamp_vos_mv
alter vvin dc = 0.55
let tstop = nper / (fpa_min * 0.55 / 2 / 13.75e3)
tran 25p $&tstop 0 25p
wrdata ring_hi.txt v(ring)
.endc
.end
