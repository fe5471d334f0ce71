* inl bench: ring frequency at nine inputs, VIN 0.15 to 0.55 V in 0.05 V steps
* Rows: inl (INL against a best-fit line, % of span), monotonic (smallest rise).
* Each input: operating point with the chain awake and p0 held low by .ic, kick
* released at t = 0 [R7]; post/inl.py takes each frequency once two 12-period
* windows agree, fits the line and prints inl_pct and rise_min_pct.
* Run length in periods: each input's run lasts NPER periods of the slowest ring this
* bench expects (FPA_MIN Hz for each A of I = VIN/2/13.75 kohm, below every corner);
* post/inl.py fails when fewer than the settling windows ran.
* Run time: 8.9 to 10.1 min a corner (nine transients), from the fresh-clone CI run (make test: both sign-off runs side by side, on the extracted core).
.include ../cells/bazring.spice
vdda vdda 0 {vdd}
vbias vb 0 {vdd}
ibias vb ibias dc 10u
vsleep sleep 0 dc 0
vvin vsrc 0 dc 0.15
rsrc vsrc vin 10k
xdut vin ibias sleep ring vdda 0 bazring_analog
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
save v(ring)
foreach vin 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55
  alter vvin dc = $vin
  let tstop = nper / (fpa_min * $vin / 2 / 13.75e3)
  tran 25p $&tstop 0 25p
  wrdata ring_$vin v(ring)
end
.endc
.end
