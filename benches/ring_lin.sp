* ring_lin: the ring's own f(I): ring_core and restore on ideal leg currents, nine points
* (issue: corners and mismatch, part 1; plan: Linearity). The mirror and the front end are
* left out: ideal sources feed each replica K*I, K = 2 (the replicas are 2/3 of a source leg
* and 1/3 of a sink leg, so each source leg carries 3*I and each sink leg 6*I: see ring_core),
* with I = VD/Rvi = VIN/2/13.75 kohm for VIN 0.15 to 0.55 V in 0.05 V steps.
* Prints (post/ring_lin.py): inl_pct (% of span, best-fit line), inl_mid_pct (the residual
* at VIN 0.35 V, signed: + is compressive), f_ratio, span_counts, f_lo_mhz, f_hi_mhz.
* Kick [R7]: .ic puts every phase at its sleep-hold level, so the ring starts with one edge.
* Run length in periods: each run lasts NPER periods of the slowest ring this bench
* expects (FPA_MIN Hz for each A of I); post/ring_lin.py fails when fewer than the
* settling windows ran (29 periods: 4 skipped, two windows of 12). Steps of at most 20 ps,
* trapezoidal (gear damps the ring). Run time: about 11 min a corner on the
* extracted core (signoff run signoff/ring_core.toml in the fresh-clone CI run, three corners side by side).
* FPA_MIN: the slowest ring seen is 11.0e12 Hz/A (ff_hot, VIN 0.15 V; ss 1.32 V 105 C 11.5e12;
* legs at 3*I, schematic with the drawn core's wiring); 8e12 leaves 34 * 11.0/8 = 47 periods
* there, and 29 if extraction slows the ring by 38 %. Steps: at the fastest point (ff, 1.08 V,
* 27 C, VIN 0.55 V) 20 ps gave 264.400 MHz and 5 ps 264.501 MHz (-0.04 %), trapezoidal
* (build-local ring-alone deck, reltol 1e-4).
* K, the slowest expected Hz per A of I (over the corners) and the periods a run
.csparam k_rep = 2
.csparam fpa_min = 8e12
.csparam nper = 34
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
.option method=trapezoidal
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
  tran 20p $&tstop 0 20p
  wrdata ring_$vin v(ring)
end
.endc
.end
