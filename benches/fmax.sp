* fmax bench: the ring's frequency at VIN 0.55 V, kicked [R7] (the project's row ring_fmax,
* at 1.08 V and 27 or -40 C on each corner's process; the flow's clock is set from it).
* Run length: until two 6-period windows of RING agree within 0.04 % (benches/lib/ring_run.ngs).
* Step: 1/NSTEP of the period at FPA_MAX Hz per A, T/137 at the highest point (ff, 1.08 V,
* -40 C), trapezoidal, reltol 1e-3. There it reads 0.082 % low; post/fmax.py divides f by
* 1 - K/N^2 (K = 15.3, N from the run; benches/post/ringstep.py), leaving under 0.005 %
* there [F15] (up to 0.03 % high at a lower point, where K may be 9.3).
* One core: 18 s a run (`signoff sim signoff/bazring.toml fmax --corner ff_hot --at vdd=1.08
* --at temp=-40`).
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
