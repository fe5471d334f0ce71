* ring_step bench: the kicked ring's frequency against the simulator's step (no row; a
* design bench for the step caps of the ring benches, `signoff sim signoff/bazring.toml
* ring_step --corner tt --at nstep=32,300 -j 2`, or `--at tstep_ps=100 --at trtol1=0,1`).
* The whole chain awake, p0 kicked low by .ic [R7], at VIN 0.15, 0.2, 0.35, 0.5 and
* 0.55 V, each run NPER periods of the slowest ring expected (FPA_MIN Hz for each A of
* I = VIN/2/13.75 kohm), as the ratio and wake benches run theirs.
* Step cap: 1 / (NSTEP * FPA_MAX * I), T/NSTEP of the fastest ring expected at that input,
* when nstep > 0; else a fixed tstep_ps at every input. trtol1 = 1 sets trtol to 1, which
* ngspice does by itself in a circuit that holds XSPICE devices (the d_cosim benches).
* post/ring_step.py prints, at each input, the frequency of RING (f_VIN_mhz), the spread
* of single periods after the first four, on RING and on the ring core's phase p0, in %
* of their mean (spread_ring_VIN_pct, spread_p0_VIN_pct), the difference of the first
* two windows of RING (windows_VIN_pct, WINDOW periods each as benches/post/waves.py sets
* it; 12 when doc/failures.md's figures were made; the benches' settling rule asks at
* most 0.05 %), and the accepted time points (points_VIN).
* Run time at tt on one core: 1.0 min at nstep 32, 1.4 at 100 ps, 4.1 at nstep 300
* (`signoff sim signoff/bazring.toml ring_step --corner tt --at nstep=32,300 -j 2`).
.include ../cells/bazring.spice
.param nstep=0 tstep_ps=100 trtol1=0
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
.csparam fpa_min = 10.5e12
.csparam fpa_max = 15.5e12
.csparam nper = 31
.csparam nstep_v = {nstep}
.csparam tfix = {tstep_ps*1e-12}
.csparam trtol1_v = {trtol1}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
if trtol1_v > 0
  option trtol=1
end
save v(ring) v(xdut.p0)
foreach vin 0.15 0.2 0.35 0.5 0.55
  alter vvin dc = $vin
  let tstep = tfix
  if nstep_v > 0
    let tstep = 1 / (nstep_v * fpa_max * $vin / 2 / 13.75e3)
  end
  let tstop = nper / (fpa_min * $vin / 2 / 13.75e3)
  tran $&tstep $&tstop 0 $&tstep
  wrdata step_$vin v(ring) v(xdut.p0)
end
.endc
.end
