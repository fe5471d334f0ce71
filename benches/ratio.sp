* ratio bench: ring frequency at VIN 0.55 V over that at 0.15 V, kicked [R7]
* Rows: ratio, ratio_mismatch (30 samples), span, ring_fmax_ff [R10]; also prints
* span_counts and the op-amp's offset opamp_vos_mv (VS - VD at 0.15 V, second half of the run).
* Run length: until two 6-period windows of the phase p0 agree within 0.04 %
* (benches/lib/ring_run.ngs; about 17 periods). p0 is counted: RING's 70 to 90 ps edges
* can't be placed at this step.
* Step: 1/NSTEP of the fastest expected period, about T/67 at tt, trapezoidal, reltol 1e-3.
* Its error, -K/N^2 of f (K 15.3 at tt, 9.3 at ff_hot), is corrected with K = 15.3 and N
* from the run (benches/post/ringstep.py): span and fmax_mhz within 0.1 %, ratio within 0.02 %.
* One run a core: 27 s on average over the 33 runs of the two-core run of `make test` on 5e4ca78.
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
* (10.93e12 Hz per A of nominal I, ss 1.32 V 105 C; mismatch samples to 12 % under nominal)
.csparam fpa_min = 8e12
.csparam fpa_max = 15.5e12
.csparam nstep = 56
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
