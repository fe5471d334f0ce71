* power bench: analog supply power at VIN 0.35 V, TEST low (row power, tt)
* VDDA feeds the whole analog chain (bazring_analog); the bench's 10 uA bias comes
* from its own source and the logic and TOUT driver sit on VDDD, so neither is in
* the figure. Kicked tran [R7]; post/power.py averages VDDA's current over whole
* ring periods once the ring has settled and prints power_mw.
* Run time at tt: 51 s on one core, from `taskset -c 2 signoff sim signoff/bazring.toml power
* --corner tt` (CPU time).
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
* Integration: trapezoidal with steps of at most 100 ps: the ring runs within
* 0.4 % of its converged frequency at 225 MHz, enough for a power figure.
.option method=trapezoidal
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(ring) i(vdda)
tran 100p 500n 0 100p
wrdata ring.txt v(ring) i(vdda)
.endc
.end
