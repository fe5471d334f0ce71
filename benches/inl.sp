* inl bench: ring frequency at nine inputs, VIN 0.15 to 0.55 V in 0.05 V steps
* Rows: inl (INL against a best-fit line, % of span), monotonic (smallest rise).
* Each input: operating point with the chain awake and p0 held low by .ic, kick
* released at t = 0 [R7]; post/inl.py takes each frequency once two 10-period
* windows agree, fits the line and prints inl_pct and rise_min_pct.
* Run length and steps as the ratio bench's (its header gives the reasons and the
* step's error, -0.07 % at 1/153 of the period and -0.09 % at 1/134): NPER periods of the slowest ring
* expected (FPA_MIN Hz for each A of I = VIN/2/13.75 kohm), steps of at most 1/NSTEP of
* the fastest expected period (FPA_MAX). The step is the same fraction of the period at
* every input, so its error is a common factor that the best-fit line takes up.
* post/inl.py fails when fewer than the settling windows ran.
* Run time: 3.6 min a corner (nine transients) on one core at tt, from
* `taskset -c 3 signoff sim signoff/bazring.toml inl --corner tt` (CPU time,
* beside five other single-core runs; such times vary by about 10 % with the machine's load).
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
.option method=trapezoidal reltol=1e-3
.csparam fpa_min = 11.2e12
.csparam fpa_max = 15.5e12
.csparam nper = 27
.csparam nstep = 130
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(ring)
foreach vin 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55
  alter vvin dc = $vin
  let ii = $vin / 2 / 13.75e3
  let tstop = nper / (fpa_min * ii)
  let tstep = 1 / (nstep * fpa_max * ii)
  tran $&tstep $&tstop 0 $&tstep
  wrdata ring_$vin v(ring)
end
.endc
.end
