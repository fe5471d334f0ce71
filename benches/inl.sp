* inl bench: ring frequency at nine inputs, VIN 0.15 to 0.55 V in 0.05 V steps, kicked [R7]
* Rows: inl (INL against a best-fit line, % of span), monotonic (smallest rise).
* Run length: until two 6-period windows of the phase p0 agree within 0.04 %
* (benches/lib/ring_run.ngs; about 17 periods). p0 is counted: RING's 70 to 90 ps edges
* can't be placed at this step.
* Step: 1/NSTEP of the fastest expected period, about T/67 at tt, trapezoidal, reltol 1e-3.
* Its error, -0.34 % of f at T/67 (-K/N^2, K = 15.3), is a common factor that the best-fit
* line takes up.
* One run a core: 91, 89 and 99 s at tt, ss_cold and ff_hot in the two-core run of `make test` on 5e4ca78.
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
* (10.93e12 Hz per A of nominal I, ss 1.32 V 105 C; mismatch samples to 12 % under nominal)
.csparam fpa_min = 8e12
.csparam fpa_max = 15.5e12
.csparam nstep = 56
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
