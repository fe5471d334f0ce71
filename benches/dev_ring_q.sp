dev_ring_q: quick ring f(I) with ideal leg currents into the replicas (ring_core + restore)
* Measures: f at the 9 currents of VIN 0.15..0.55 V (I = VIN/2/13.75k), ratio, span,
* INL of f vs I (% of span, best-fit line), smallest step. Ideal current sources stand in
* for the mirror: kmir*I into the 2-leg replicas (kmir = 2: each leg carries I).
* Kick [R7]: .ic on all phases to the sleep hold state (one edge).
* f = 10 periods of RING between rising edges 20..30 after a first window 10..20; the two
* windows must agree within 0.05%.
* Serves (development of) rows ratio, inl, monotonic, span. Run time at tt: ~1.5 min (9 points, 100 ps steps; for sweeps of sizes).
.param iset = 12.7u
xring ibp ibn slp slpb p0 p1 p2 p3 p4 p5 p6 vdda 0 ring_core
xrest p6 ring slpb vdda 0 restore
cring ring 0 20f
vdda vdda 0 {vdd}
vslp slp 0 0
vslpb slpb 0 {vdd}
vhalf half 0 {vdd/2}
* mirror stand-ins: ibn sourced from vdda into the NMOS replica, ibp sunk to vss
iibn vdda ibn {iset}
iibp ibp 0 {iset}
.ic v(p0)=0 v(p1)={vdd} v(p2)=0 v(p3)={vdd} v(p4)=0 v(p5)={vdd} v(p6)=0
.save v(ring) v(half)
.control
let kmir = 2.0
setplot new
set scr = $curplot
let il = vector(9)
let fv = vector(9)
foreach kk 0 1 2 3 4 5 6 7 8
  let vin = 0.15 + 0.05*$kk
  let ii = vin/2/13.75e3
  let {$scr}.il[$kk] = ii
  let il_leg = kmir*ii
  alter iibn dc = $&il_leg
  alter iibp dc = $&il_leg
  let tstop = 34/(6e12*ii)
  tran 100p $&tstop
  meas tran ta when v(ring)=v(half) rise=10
  meas tran tb when v(ring)=v(half) rise=20
  meas tran tc when v(ring)=v(half) rise=30
  let f1 = 10/(tb-ta)
  let f2 = 10/(tc-tb)
  let agree = abs(f2/f1-1)*100
  echo "f_at_$kk = $&f2"
  echo "agree_pct_$kk = $&agree"
  let {$scr}.fv[$kk] = f2
end
setplot $scr
let n = 9
let mx = mean(il)
let my = mean(fv)
let sxy = mean((il-mx)*(fv-my))
let sxx = mean((il-mx)*(il-mx))
let slope = sxy/sxx
let icpt = my - slope*mx
let res = fv - (slope*il + icpt)
let f_span = fv[8]-fv[0]
let inl_pct = 100*vecmax(abs(res))/f_span
let d = vector(8)
let j = 0
while j < 8
  let d[j] = fv[j+1]-fv[j]
  let j = j + 1
end
let rise_min_pct = 100*vecmin(d)/mean(d)
let f_ratio = fv[8]/fv[0]
let f_lo_mhz = fv[0]/1e6
let f_hi_mhz = fv[8]/1e6
let span_counts = f_span*2e-6
let bow_pct = 100*(fv[4]-(fv[0]+fv[8])/2)/f_span
print bow_pct
print f_lo_mhz f_hi_mhz f_ratio span_counts inl_pct rise_min_pct
print res
let res_pct = 100*res/f_span
print res_pct
.endc
.end
