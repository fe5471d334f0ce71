* fmax bench: the ring's frequency at VIN 0.55 V, the top of the specified range (the
* project's row ring_fmax, at 1.08 V and 27 or -40 C on each corner's process: f rises as
* the rail falls; second review of the first cut, F2). The logic's flow is constrained
* at 1.25 times the highest. The ratio bench's run at VIN 0.55 V, alone: this row needs
* no run at 0.15 V.
* Kicked tran [R7]; post/fmax.py takes the frequency of RING after SKIP periods, once two
* 10-period windows agree (benches/post/waves.py). Run length: benches/lib/ring_run.ngs
* stops the run half a period after two 10-period windows agree within 0.04 % (about 25
* periods). Step: at most 1/NSTEP of the period at FPA_MAX Hz per A (I = 20 uA), T/137 at
* the highest point (ff, 1.08 V, -40 C), trapezoidal, reltol 1e-3; there it reads -0.082 %
* low against runs at T/274 and T/547 extrapolated to a zero step (K = 15.4 in -K/N^2), and
* post/fmax.py divides the frequency by 1 - K/N^2 with K = 15.3 and N from the run
* (benches/post/ringstep.py): what remains is under 0.005 % there [F15] (elsewhere K
* may be as low as 9.3, ff_hot, so a lower point may read up to 0.03 % high). Under load at 1.08 V the
* slowest rate seen is 12.7e12 Hz per A, the fastest 15.7e12.
* Run time: 18 s of CPU a run at ff, 1.08 V, -40 C, from `taskset -c 6 ngspice -b run.sp` on
* the run folder of `signoff sim signoff/bazring.toml fmax --corner ff_hot --at vdd=1.08
* --at temp=-40`.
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
* FPA_MIN only times ring_run's first look: under the slowest rate of the range
.csparam fpa_min = 8e12
.csparam fpa_max = 16.5e12
.csparam nstep = 130
.csparam rr_half = {vdd/2}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(ring)
set rr_node = "v(ring)"
let ii = 0.55 / 2 / 13.75e3
let tstep = 1 / (nstep * fpa_max * ii)
source benches/lib/ring_run.ngs
wrdata ring_hi.txt v(ring)
.endc
.end
