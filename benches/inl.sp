* inl bench: ring frequency at nine inputs, VIN 0.15 to 0.55 V in 0.05 V steps
* Rows: inl (INL against a best-fit line, % of span), monotonic (smallest rise).
* Each input: operating point with the chain awake and p0 held low by .ic, kick
* released at t = 0 [R7]; post/inl.py takes each frequency on the phase p0 once two
* 10-period windows agree (benches/post/waves.py), fits the line and prints inl_pct and
* rise_min_pct.
* Run length: benches/lib/ring_run.ngs stops each run half a period after two 10-period
* windows of p0 agree within 0.04 % (about 25 periods; up to six pairs of windows).
* Step: at most 1/NSTEP of the fastest expected period (FPA_MAX Hz per A of I =
* VIN/2/13.75 kohm), about T/78 at tt, trapezoidal, reltol 1e-3. Its error is -0.25 % of
* the frequency at T/78 (-K/N^2, K = 15.3; build/h_ring step study at tt), a common factor
* that the best-fit line takes up. p0 is counted, not RING: RING's edges take 70 to 90 ps
* at every input, so at this step its single periods spread by 0.7 % and its first
* windows disagree by 0.07 % at VIN 0.15 V, where p0's spread 0.02 %.
* Run time: 1.9 min of CPU a corner (nine transients) at tt, from `taskset -c 6 ngspice -b
* run.sp` on the run folder of `signoff sim signoff/bazring.toml inl --corner tt`.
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
* FPA_MIN only times ring_run's first look: under the slowest rate of the range
* (11.04e12 Hz per A, ss 1.32 V -40 C; mismatch samples to 12 % under nominal)
.csparam fpa_min = 8e12
.csparam fpa_max = 15.5e12
.csparam nstep = 65
.csparam rr_half = {vdd/2}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xdut.p0)
set rr_node = "v(xdut.p0)"
foreach vin 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55
  alter vvin dc = $vin
  let ii = $vin / 2 / 13.75e3
  let tstep = 1 / (nstep * fpa_max * ii)
  source benches/lib/ring_run.ngs
  wrdata ring_$vin v(xdut.p0)
end
.endc
.end
