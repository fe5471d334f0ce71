* fmax bench: the ring's frequency at VIN 0.55 V, the top of the specified range (the
* project's row ring_fmax, at 1.08 V and 27 or -40 C on each corner's process: f rises as
* the rail falls; second review of the first cut, F2). The logic's flow is constrained
* at 1.25 times the highest. The ratio bench's run at VIN 0.55 V, alone: this row needs
* no run at 0.15 V.
* Kicked tran [R7]; post/fmax.py takes the frequency of RING after SKIP periods, once two
* 10-period windows agree.
* Run length and steps as the ratio bench's (its header gives the reasons), with bounds
* for 1.08 V, I = 20 uA: the slowest seen 12.7e12 Hz per A (ss, 1.08 V, -40 C), the
* fastest 15.7e12 (ff, 1.08 V, -40 C); 27 periods at 11.5e12 leave 29.8 at the slowest, and
* steps of 1/130 of the period at 16.5e12 give 137 steps a period at the fastest.
* Run time: 26 s a run on one core, from `taskset -c 4 signoff sim signoff/bazring.toml fmax
* --corner tt` (its two points, 51 s of CPU, beside five other single-core runs; such times vary by about 10 % with the machine's load).
.include ../cells/bazring.spice

vdda vdda 0 {vdd}
vbias vb 0 {vdd}
* bench bias: 10 uA pushed into IBIAS from its own source, outside VDDA
ibias vb ibias dc 10u
vsleep sleep 0 dc 0
* VIN is driven through 10 kohm (specification: the brief)
vvin vsrc 0 dc 0.55
rsrc vsrc vin 10k
xdut vin ibias sleep ring vdda 0 bazring_analog
* the logic's clock input and wire (estimate)
cring ring 0 20f
.ic v(xdut.p0)=0
.option method=trapezoidal reltol=1e-3
.csparam fpa_min = 11.5e12
.csparam fpa_max = 16.5e12
.csparam nper = 27
.csparam nstep = 130
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(ring)
let ii = 0.55 / 2 / 13.75e3
let tstop = nper / (fpa_min * ii)
let tstep = 1 / (nstep * fpa_max * ii)
tran $&tstep $&tstop 0 $&tstep
wrdata ring_hi.txt v(ring)
.endc
.end
