* vdda_sens bench: ring frequency, and the window code it makes, at VIN 0.35 V, for the
* datasheet's sensitivity of the code to VDDA (no row of the specification). One kicked
* transient [R7]; the supply is the corner's, or the one that --at vdd=... sets:
*   signoff sim signoff/bazring.toml vdda_sens --corner tt,ss_cold,ff_hot
*     --at vdd=1.08,1.2,1.32 -j 2 --out build/signoff/vdda_sens   (make vdda-sens)
* The run's operating point has the chain awake and p0 held low by .ic; the kick is
* released at t = 0 and post/vdda_sens.py takes the frequency of RING after SKIP
* periods, once two 6-period windows agree, and prints f_mhz and count_0p35 (ring
* edges in one 2.000 us window, f x 2 us, unquantised). The code depends on VDDA only:
* the logic counts edges and VDDD sets no frequency, so the bench holds the analog chain.
* Run length in periods: NPER periods of the slowest ring the inl bench expects
* (FPA_MIN Hz for each A of I = VIN/2/13.75 kohm, below every corner).
* Run time: 47 to 56 s a run on the extracted core; the nine runs of make vdda-sens took
* 3.5 min at -j 2 (beside another helper's runs).
.include ../cells/bazring.spice
vdda vdda 0 {vdd}
vbias vb 0 {vdd}
* bench bias: 10 uA pushed into IBIAS from its own source, outside VDDA
ibias vb ibias dc 10u
vsleep sleep 0 dc 0
* VIN 0.35 V driven through 10 kohm (specification: the brief)
vvin vsrc 0 dc 0.35
rsrc vsrc vin 10k
xdut vin ibias sleep ring vdda 0 bazring_analog
* the logic's clock input and wire (estimate), as in the other ring benches
cring ring 0 20f
.ic v(xdut.p0)=0
* Integration as the inl bench: trapezoidal with steps of at most 25 ps (within 0.06 %
* of 5 ps steps up to 267 MHz).
.option method=trapezoidal
.csparam fpa_min = 8e12
.csparam nper = 34
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(ring)
let tstop = nper / (fpa_min * 0.35 / 2 / 13.75e3)
tran 25p $&tstop 0 25p
wrdata ring_0.35 v(ring)
.endc
.end
