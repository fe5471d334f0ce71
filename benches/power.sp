* power bench: analog supply power at VIN 0.35 V, TEST low (row power, tt)
* VDDA feeds the whole analog chain (bazring_analog); the bench's 10 uA bias and the
* logic and TOUT driver (on VDDD) are not in the figure. Kicked ring run [R7] that lasts
* until two 6-period windows agree (benches/lib/ring_run.ngs, about 17 periods);
* post/power.py averages VDDA's current over those 12 whole periods.
* Step: at most 100 ps (T/60 at tt), frequency within 0.4 % of a fine step's.
* One core: 17 s at tt (`taskset -c 0 signoff sim signoff/bazring.toml power --corner tt`).
.include ../cells/bazring.spice
vdda vdda 0 {vdd}
vbias vb 0 {vdd}
ibias vb ibias dc 10u
vsleep sleep 0 dc 0
vvin vsrc 0 dc 0.35
rsrc vsrc vin 10k
xdut vin ibias sleep ring vdda 0 bazring_analog
cring ring 0 20f
.ic v(xdut.p0)=0
.option method=trapezoidal
* a rate under every process, supply, temperature and sample (Hz per A of I), for the
* run's first look only; the crossing level of RING
.csparam fpa_min = 8e12
.csparam rr_half = {vdd/2}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
set rr_node = "v(ring)"
save v(ring) i(vdda)
let ii = 0.35 / 2 / 13.75e3
let tstep = 100p
source $ROOT/benches/lib/ring_run.ngs
wrdata ring.txt v(ring) i(vdda)
.endc
.end
