* trim bench: the tester's two-point trim through TOUT, against the code (row trim, every
* corner) [R8]. Three transients, each from the sleep operating point (SLEEP falls at 40 ns):
*   trim_0p5  VIN 0.5 V, TEST high, to 1.5 us: TOUT periods
*   trim_0p35 VIN 0.35 V, TEST low, to 4.26 us: the code of the window 2.1..4.1 us (VALID 4.2 us)
*   trim_0p2  VIN 0.2 V, TEST high, until the third TOUT rise: TOUT periods
* post/trim.py makes gain and offset from the last whole TOUT period of each TEST-high run
* (never the first after TEST rises [R8]), predicts the code at 0.35 V and prints
* trim_err_pct (% of span). The third TOUT rise comes 163 to 227 ring cycles after wake
* (rtl/testdiv.sv): 1.29 us at 0.5 V for the slowest ring of the range [F16]; trim_0p2 ends
* at that rise, from the ring's own rate (stop and resume, at most 40 looks; a short run
* fails in post/trim.py).
* Step: 1/NSTEP of the fastest expected period at each input (T/28 to T/30 at the lock's
* corners), trapezoidal, reltol 1e-3, xtrtol 7. The step's frequency error (about -1.6 %)
* is then one factor at the three inputs, which the tester's gain takes up, as it takes up
* the ring's own spread; TOUT's edges fall on the step, under 0.06 % of a TOUT period.
* Needs build/cosim/bazring_logic.so (make cosim).
* One core: 8.8, 7.7 and 8.3 min at tt, ss_cold and ff_hot (`signoff sim signoff/bazring.toml
* trim --corner tt`; the single run of 100 ps steps before took 10.3 min at tt, same machine).
.include ../cells/bazring.spice
.include ../sim/bazring_logic.spice
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbias vb 0 {vdd}
ibias vb ibias dc 10u
vvin vsrc 0 dc 0.5
rsrc vsrc vin 10k
vref refclk 0 pulse(0 {vddd} 0.3n 100p 100p 24.9n 50n)
vsleep sleep 0 pwl(0 {vddd} 40n {vddd} 40.1n 0)
* TEST: a 0/1 level (altered per run) scaled to the logic's rail
vt t01 0 dc 1
etest test 0 t01 0 {vddd}
xdut vin ibias refclk sleep test
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 valid ring tout vdda vddd 0 bazring
* the logic's clock input and its wire from restore (estimate): the d_cosim model of the
* logic adds no capacitance, and restore is simulated from its extracted layout
cring ring 0 20f
ctout tout 0 10p
.option method=trapezoidal reltol=1e-3
* the step: 1/NSTEP of the fastest expected period (FPA_MAX Hz for each A of I = VIN/2/13.75 kohm)
.csparam fpa_max = 15.5e12
.csparam nstep = 24
* FPA_HI, Hz for each A of I above the fastest ring of the whole range (15.7e12 seen, ff at
* 1.08 V, -40 C), sets trim_0p2's first look; 9e12 lies under the slowest (11.04e12, ss at
* 1.32 V, -40 C, and mismatch 12 % under it)
.csparam fpa_hi = 20e12
.csparam fpa_lo = 9e12
.csparam tr_half = {vddd/2}
.control
set wr_singlescale
set wr_vecnames
set xtrtol=7
option numdgt=9
save v(tout) v(valid) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(vddd) v(ring)
* VIN 0.5 V, TEST high
alter vvin dc = 0.5
alter vt dc = 1
let tstep = 1 / (nstep * fpa_max * 0.5 / 2 / 13.75e3)
tran $&tstep 1.5u 0 $&tstep
wrdata trim_0p5 v(tout)
* VIN 0.35 V, TEST low: the first window's code
alter vvin dc = 0.35
alter vt dc = 0
let tstep = 1 / (nstep * fpa_max * 0.35 / 2 / 13.75e3)
tran $&tstep 4.26u 0 $&tstep
source $ROOT/benches/lib/codev.ngs
wrdata trim_0p35 v(valid) codev
* VIN 0.2 V, TEST high, until the third TOUT rise
alter vvin dc = 0.2
alter vt dc = 1
let ii = 0.2 / 2 / 13.75e3
let tstep = 1 / (nstep * fpa_max * ii)
* first look at the earliest third rise, 163 cycles of the fastest ring after wake; the
* analysis's own end, twice 227 cycles under the slowest ring, is never reached
let tr_next = 40e-9 + 163 / (fpa_hi * ii)
let tr_end = 40e-9 + 454 / (fpa_lo * ii)
set tr_step = "$&tstep"
set tr_end = "$&tr_end"
delete all
stop when time > $&tr_next
tran $tr_step $tr_end 0 $tr_step
* looks until the third TOUT rise has run; every limit is a count of looks
let tr_looks = 0
let tr_done = 0
while tr_done = 0
  let tr_r1 = -1
  let tr_r2 = -1
  let tr_r3 = -1
  meas tran tr_r1 when v(tout)=tr_half rise=1
  meas tran tr_r2 when v(tout)=tr_half rise=2
  meas tran tr_r3 when v(tout)=tr_half rise=3
  if tr_r3 > 0
    let tr_done = 1
  else
    * the ring's period, from its rises 1 and 5 after 0.4 us (awake and settled)
    let tr_a = -1
    let tr_b = -1
    meas tran tr_a when v(ring)=tr_half rise=1 td=0.4u
    meas tran tr_b when v(ring)=tr_half rise=5 td=0.4u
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
      echo trim: no third TOUT rise in 40 looks
      let tr_done = 1
    end
  end
end
delete all
wrdata trim_0p2 v(tout)
.endc
.end
