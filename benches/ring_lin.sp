* ring_lin: the ring's own f(I): ring_core and restore on ideal leg currents, nine points
* (issue: corners and mismatch, part 1; plan: Linearity). The mirror and the front end are
* left out: ideal sources feed each replica K*I, K = 2, as the mirror does (the replicas are
* 2/3 of a source leg and 1/3 of a sink leg, so the legs carry 3*I and 6*I: see ring_core),
* with I = VD/Rvi = VIN/2/13.75 kohm for VIN 0.15 to 0.55 V in 0.05 V steps.
* Prints (post/ring_lin.py): inl_pct (% of span, best-fit line), inl_mid_pct (the residual
* at VIN 0.35 V, signed: + is compressive), f_ratio, span_counts, f_lo_mhz, f_hi_mhz.
* Kick [R7]: .ic puts every phase at its sleep-hold level, so the ring starts with one edge.
* Run length and steps as the ratio bench's (its header gives the reasons and the step's
* error): NPER periods of the slowest ring expected (FPA_MIN Hz for each A of I), steps of at
* most 1/NSTEP of the fastest expected period (FPA_MAX), trapezoidal (gear damps the ring),
* reltol 1e-3; post/ring_lin.py fails when fewer than the settling windows ran (24 periods:
* 4 skipped, two windows of 10). The ring alone on ideal currents: the slowest seen is
* 11.0e12 Hz per A (ff_hot, VIN 0.15 V; ss 1.32 V 105 C 11.5e12), the fastest 14.3e12
* (ss_cold, VIN 0.15 V); 27 periods at 10.5e12 leave 28.3 at the slowest, and 1/130 of the
* period at 15.5e12 gives 141 steps a period at the fastest. The step is the same fraction
* of the period at every input, so its error is a common factor that the line takes up.
* Run time: 2.8 min a corner (nine transients) on one core at tt, from
* `taskset -c 5 signoff sim signoff/ring_core.toml ring_lin --corner tt` (CPU time,
* beside five other single-core runs; such times vary by about 10 % with the machine's load).
* K, and the sizing of each run
.csparam k_rep = 2
.csparam fpa_min = 10.5e12
.csparam fpa_max = 15.5e12
.csparam nper = 27
.csparam nstep = 130
vdda vdda 0 {vdd}
vslp slp 0 0
vslpb slpb 0 {vdd}
* ideal leg currents: K*I into the NMOS replica, K*I out of the PMOS replica
iibn vdda ibn 10u
iibp ibp 0 10u
xring ibp ibn slp slpb p0 p1 p2 p3 p4 p5 p6 vdda 0 ring_core
xrest p6 ring slpb vdda 0 restore
* the logic's clock input and wire (estimate)
cring ring 0 20f
.ic v(p0)=0 v(p1)={vdd} v(p2)=0 v(p3)={vdd} v(p4)=0 v(p5)={vdd} v(p6)=0
.option method=trapezoidal reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(ring)
foreach vin 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55
  let ii = $vin / 2 / 13.75e3
  let iirep = ii * k_rep
  alter iibn dc = $&iirep
  alter iibp dc = $&iirep
  let tstop = nper / (fpa_min * ii)
  let tstep = 1 / (nstep * fpa_max * ii)
  tran $&tstep $&tstop 0 $&tstep
  wrdata ring_$vin v(ring)
end
.endc
.end
