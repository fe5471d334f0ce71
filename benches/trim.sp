* trim bench: the tester's two-point trim through TOUT, against the code (row trim, every
* corner) [R8]. Phases:
*   0 .. 1.5 us      VIN 0.5 V, TEST high: TOUT periods (SLEEP falls at 40 ns)
*   1.5 .. 4.11 us   VIN 0.35 V, TEST low: the code of the window 2.1..4.1 us (VALID at 4.2 us)
*   4.11 us .. end   VIN 0.2 V, TEST high: TOUT periods, until the third TOUT rise
* post/trim.py makes gain and offset from the last whole TOUT period of each TEST-high
* phase, predicts the code at 0.35 V and prints trim_err_pct (% of span). The third TOUT
* rise comes 163 to 227 ring cycles after TEST rises (rtl/testdiv.sv): 1.30 us at 0.5 V for
* the slowest ring of the range, 9.6e12 Hz per A [F16]; the 0.2 V phase ends at that rise,
* from the ring's own rate (stop and resume; at most 40 looks; a short run fails in post/trim.py).
* Step: at most 100 ps, trapezoidal, reltol 1e-3, xtrtol 7. Its error grows with the square
* of f and bends the counts by +0.59 count (0.16 % of span) at tt; the code's own
* quantisation is +-0.13 % of span.
* Needs build/cosim/bazring_logic.so (make cosim).
* One run a core: 517, 435 and 514 s at tt, ss_cold and ff_hot, each run folder's wall time
* in the two-core run of `make test` on 5e4ca78 (README, Run times).
.include ../cells/bazring.spice
.include ../sim/bazring_logic.spice
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbias vb 0 {vdd}
ibias vb ibias dc 10u
vvin vsrc 0 pwl(0 0.5 1.5u 0.5 1.51u 0.35 4.11u 0.35 4.12u 0.2)
rsrc vsrc vin 10k
vref refclk 0 pulse(0 {vddd} 0.3n 100p 100p 24.9n 50n)
vsleep sleep 0 pwl(0 {vddd} 40n {vddd} 40.1n 0)
vtest test 0 pwl(0 {vddd} 1.5u {vddd} 1.501u 0 4.11u 0 4.111u {vddd})
xdut vin ibias refclk sleep test
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 valid ring tout vdda vddd 0 bazring
* the logic's clock input and its wire from restore (estimate): the d_cosim model of the
* logic adds no capacitance, and restore is now simulated from its extracted layout
cring ring 0 20f
ctout tout 0 10p
.option method=trapezoidal reltol=1e-3
* the step cap (s); FPA_HI, Hz for each A of I, above the fastest ring of the whole range
* (the fastest seen is 15.7e12, ff at 1.08 V, -40 C), sets the first look only
.csparam tstep = 100e-12
.csparam fpa_hi = 20e12
.csparam tr_half = {vddd/2}
.control
set wr_singlescale
set wr_vecnames
set xtrtol=7
option numdgt=9
save v(tout) v(valid) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(vddd) v(ring)
* the 0.2 V phase: TEST rises and VIN steps at T02; I at 0.2 V
let t02 = 4.11e-6
let ii = 0.2 / 2 / 13.75e3
* first look at the earliest third TOUT rise, 163 cycles of the fastest ring after T02
let tr_next = t02 + 163 / (fpa_hi * ii)
* the analysis's own end, twice 227 cycles at 9e12 Hz/A (under the slowest ring of the
* range), is never reached
let tr_end = t02 + 454 / (9e12 * ii)
set tr_step = "$&tstep"
set tr_end = "$&tr_end"
delete all
stop when time > $&tr_next
tran $tr_step $tr_end 0 $tr_step
* looks until the third TOUT rise after T02 has run; every limit is a count of looks
let tr_looks = 0
let tr_done = 0
while tr_done = 0
  let tr_r1 = -1
  let tr_r2 = -1
  let tr_r3 = -1
  meas tran tr_r1 when v(tout)=tr_half rise=1 td=4.11u
  meas tran tr_r2 when v(tout)=tr_half rise=2 td=4.11u
  meas tran tr_r3 when v(tout)=tr_half rise=3 td=4.11u
  if tr_r3 > 0
    let tr_done = 1
  else
    * the ring's period at 0.2 V, from its rises 1 and 5 after 4.3 us
    let tr_a = -1
    let tr_b = -1
    meas tran tr_a when v(ring)=tr_half rise=1 td=4.3u
    meas tran tr_b when v(ring)=tr_half rise=5 td=4.3u
    let tr_now = time[length(time) - 1]
    let tr_per = (tr_b - tr_a) / 4
    if tr_b < 0
      let tr_per = 1 / (fpa_hi * ii)
    end
    * a TOUT period is 64 ring cycles
    let tr_next = tr_now + 32 * tr_per
    if tr_r1 > 0
      let tr_next = tr_r1 + 128.5 * tr_per
    end
    if tr_r2 > 0
      let tr_next = tr_r2 + 64.5 * tr_per
    end
    if tr_next < tr_now + tr_per
      let tr_next = tr_now + tr_per
    end
    delete all
    stop when time > $&tr_next
    resume
    let tr_looks = tr_looks + 1
    if tr_looks > 40
      echo trim: no third TOUT rise after 4.11 us in 40 looks
      let tr_done = 1
    end
  end
end
delete all
source $ROOT/benches/lib/codev.ngs
wrdata trim v(tout) v(valid) codev
.endc
.end
