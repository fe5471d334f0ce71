ring_wake: ring path sleep current and wake (mirror + ring_core + restore)
* Follower stand-in: ideal 5.45 uA sink on iin that loses compliance near vss
* (I*tanh(v/50 mV)), present in sleep and awake. Bias stand-in: 10 uA out of ib while awake,
* none in sleep. Kick [R7]: .ic to the sleep hold state, awake from t = 0.
* Three cases: SLEEP rises at tsl (three instants against the ring phase) for tsd (1 us,
* 100 ns, 30 ns), then falls at tw. After tw: 40 RING periods, one meas each; final f = mean
* of periods 31..40; wake_ns = end of the last period off final by more than 1%.
* f_final must equal the kicked run (ring_path at 5.45 uA): one edge, not three.
* Sleep current per block: mean over the last 100 ns of the 1 us sleep (a transient [tools]).
* Serves (development of) rows wake and sleep. Run time at tt: 2 min 36 s.
.param iset = 5.45u tsl = 300n tsd = 1u
.param tw = {tsl+tsd}
xmir iin ibp ibn ib slp slpb vdm 0 mirror
xring ibp ibn slp slpb p0 p1 p2 p3 p4 p5 p6 vdc 0 ring_core
xrest p6 ring slpb vdrs 0 restore
vam vdm vdda 0
vac vdc vdda 0
var vdrs vdda 0
cring ring 0 20f
vdda vdda 0 {vdd}
vslp slp 0 pulse(0 {vdd} {tsl} 100p 100p {tsd} 100u)
vslpb slpb 0 pulse({vdd} 0 {tsl} 100p 100p {tsd} 100u)
vhalf half 0 {vdd/2}
bfol iin 0 i = {iset}*tanh(max(v(iin),0)/0.05)
bib ib 0 i = 10u*(1 - v(slp)/{vdd})*tanh(max(v(ib),0)/0.05)
.ic v(p0)=0 v(p1)={vdd} v(p2)=0 v(p3)={vdd} v(p4)=0 v(p5)={vdd} v(p6)=0
.save v(ring) v(half) i(vam) i(vac) i(var)
.control
set cases = ( 0 1 2 )
foreach cc 0 1 2
  if $cc = 0
    alterparam tsl = 300n
    alterparam tsd = 1u
  end
  if $cc = 1
    alterparam tsl = 307.3n
    alterparam tsd = 100n
  end
  if $cc = 2
    alterparam tsl = 311.1n
    alterparam tsd = 30n
  end
  reset
  let twv = 0
  if $cc = 0
    let twv = 1300n
  end
  if $cc = 1
    let twv = 407.3n
  end
  if $cc = 2
    let twv = 341.1n
  end
  let tend = twv + 1250n
  tran 100p $&tend
  if $cc = 0
    let t1 = twv - 100n
    let t2 = twv - 1n
    meas tran ism avg i(vam) from=$&t1 to=$&t2
    meas tran isc avg i(vac) from=$&t1 to=$&t2
    meas tran isr avg i(var) from=$&t1 to=$&t2
    let sleep_mirror_ua = -ism*1e6
    let sleep_ring_ua = -isc*1e6
    let sleep_restore_ua = -isr*1e6
    meas tran ring_in_sleep_v find v(ring) at=$&t2
    print sleep_mirror_ua sleep_ring_ua sleep_restore_ua ring_in_sleep_v
  end
  let te = vector(41)
  let n = 1
  while n < 41
    meas tran tx when v(ring)=v(half) rise=$&n td=$&twv
    let te[n] = tx
    let n = n + 1
  end
  let per = vector(41)
  let n = 2
  while n < 41
    let per[n] = te[n] - te[n-1]
    let n = n + 1
  end
  let pfin = (te[40]-te[30])/10
  let wake = te[1] - twv
  let n = 2
  while n < 41
    if abs(per[n]/pfin - 1) > 0.01
      let wake = te[n] - twv
    end
    let n = n + 1
  end
  let wake_ns = wake*1e9
  let f_final_mhz = 1e-6/pfin
  let first_edge_ns = (te[1]-twv)*1e9
  echo "case = $cc"
  print wake_ns f_final_mhz first_edge_ns
end
.endc
.end
