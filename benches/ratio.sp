* ratio bench: ring frequency at VIN 0.55 V over that at 0.15 V
* Rows: ratio, ratio_mismatch (30 samples), span, ring_fmax_ff [R10]. Kicked tran [R7].
* Each run: the operating point with the chain awake and p0 held low by .ic, then
* the kick is released at t = 0 and the ring runs with one edge; post/ratio.py takes
* the frequency of RING after SKIP periods, once two 12-period windows agree.
* Run time at tt: about 2.2 min (each of the 30 mismatch samples the same), from the whole sign-off run (eight runs at a time).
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
* 25 ps is within 0.03 % of 5 ps gear).
.option method=trapezoidal
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(ring)
alter vvin dc = 0.15
tran 25p 900n 0 25p
wrdata ring_lo.txt v(ring)
alter vvin dc = 0.55
tran 25p 300n 0 25p
wrdata ring_hi.txt v(ring)
.endc
.end
