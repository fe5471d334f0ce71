ring_path: ring path f(I): mirror + ring_core + restore, ideal input current into the mirror
* Measures: f at the 9 currents of VIN 0.15..0.55 V (I = VIN/2/13.75k), ratio, span,
* INL of f vs I (% of span, best-fit line), smallest step. Ideal current sources stand in
* only for the follower (sink on iin) and the bias block (10 uA out of ib).
* Also: VDDA current of each block at 12.7 uA, averaged over the 10 whole periods of window 2. Kick [R7]: .ic on all phases to the sleep hold state (one edge).
* f = 8 periods of RING between rising edges 14..22 (after 6..14 as the first window); the two
* windows must agree within 0.05% (agree_pct_k printed).
* Serves (development of) rows ratio, inl, monotonic, span. Run time at tt: ~3 min (9 transients).
.param iset = 12.7u
xmir iin ibp ibn ib slp slpb vdm 0 mirror
xring ibp ibn slp slpb p0 p1 p2 p3 p4 p5 p6 vdc 0 ring_core
xrest p6 ring slpb vdrs 0 restore
* separate 0 V ammeters on each block's VDDA
vam vdm vdda 0
vac vdc vdda 0
var vdrs vdda 0
cring ring 0 20f
vdda vdda 0 {vdd}
vslp slp 0 0
vslpb slpb 0 {vdd}
vhalf half 0 {vdd/2}
* follower stand-in (ideal sink from iin) and bias stand-in (10 uA out of ib)
iin iin 0 {iset}
iib ib 0 10u
.ic v(p0)=0 v(p1)={vdd} v(p2)=0 v(p3)={vdd} v(p4)=0 v(p5)={vdd} v(p6)=0
.save v(ring) v(half) i(vam) i(vac) i(var)
.control
setplot new
set scr = $curplot
let il = vector(9)
let fv = vector(9)
foreach kk 0 1 2 3 4 5 6 7 8
  let vin = 0.15 + 0.05*$kk
  let ii = vin/2/13.75e3
  let {$scr}.il[$kk] = ii
  alter iin dc = $&ii
  let tstop = 25/(6e12*ii)
  tran 50p $&tstop
  meas tran ta when v(ring)=v(half) rise=6
  meas tran tb when v(ring)=v(half) rise=14
  meas tran tc when v(ring)=v(half) rise=22
  let f1 = 8/(tb-ta)
  let f2 = 8/(tc-tb)
  let agree = abs(f2/f1-1)*100
  echo "f_at_$kk = $&f2"
  echo "agree_pct_$kk = $&agree"
  let {$scr}.fv[$kk] = f2
  if $kk = 4
    meas tran im_avg avg i(vam) from=tb to=tc
    meas tran ic_avg avg i(vac) from=tb to=tc
    meas tran ir_avg avg i(var) from=tb to=tc
    let i_mirror_ua = -im_avg*1e6
    let i_mirror_net_ua = -im_avg*1e6 - 12.7
    let i_ring_ua = -ic_avg*1e6
    let i_restore_ua = -ir_avg*1e6
    print i_mirror_ua i_mirror_net_ua i_ring_ua i_restore_ua
  end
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
print f_lo_mhz f_hi_mhz f_ratio span_counts inl_pct rise_min_pct
print res
.endc
.end
