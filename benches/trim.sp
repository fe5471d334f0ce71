* trim bench: the tester's trim (row trim, every corner), logic through d_cosim,
* 10 pF on TOUT.
*   0 .. 1.5 us      VIN 0.5 V, TEST high: TOUT periods (SLEEP falls at 40 ns)
*   1.5 .. 4.11 us   VIN 0.35 V, TEST low: the code of the window 2.1..4.1 us, the
*                    first after wake, reported with VALID at 4.2 us
*   4.11 us .. end   VIN 0.2 V, TEST high: TOUT periods
* post/trim.py takes the last whole TOUT period of each TEST-high phase (never
* the first after TEST rises or VIN steps [R8]), makes gain and offset as the
* tester does, predicts the code at 0.35 V and prints trim_err_pct (% of span).
* A phase must hold three TOUT rises after TEST rises: TEST passes two flops on the
* ring clock, takes effect when the count wraps (63 -> 0) and TOUT rises 33 ring
* cycles later (rtl/testdiv.sv), so the third rise comes at most 2 + 64 + 33 + 128 =
* 227 ring cycles after TEST rises. Ring speeds below are the slowest expected (FPA_MIN
* Hz for each A of I = VIN/2/13.75 kohm, below every corner and mismatch sample; the
* slowest seen is 11.8e12 Hz/A):
* - the 0.5 V phase holds them from the wake (227 cycles take 1.19 us there). TEST
*   falls at 1.5 us; TOUT stops at the next wrap, at most 66 cycles (0.49 us at 0.35 V)
*   later, before the window opens at 2.1 us, and VIN has 0.59 us to settle at 0.35 V;
* - the window's last sample is REFCLK's edge at 4.1003 us; TEST rises and VIN steps
*   at 4.11 us, and the 0.2 V phase lasts NCYC = 230 cycles at 0.2 V: 3.01 us (the
*   4.15 us before were sized for a TOUT period of 1.05 us there). The tester's order
*   (0.5 V, then 0.2 V with TEST held high across the step) would add the 0.5 V phase
*   after the window; here it runs in the logic's start-up, which the first window
*   waits for anyway.
* Integration: trapezoidal with steps of at most 100 ps and reltol 1e-3 (1.6 times
* faster than 1e-4). ngspice lowers trtol from 7 to 1 for a circuit that holds XSPICE
* devices (the ring then took 105 to 116 thousand points in 8.3 us, where 100 ps steps
* make 83 thousand); xtrtol keeps the 7 of the benches without XSPICE, so the step is
* the cap wherever the ring runs, as in the wake bench. That moves the step's frequency
* error at 0.5 V from -0.71 to -0.79 % (ring_step bench, tt), about -0.4 of 468 counts,
* and TOUT's edges, made at RING's crossings, fall on the 100 ps grid: single periods
* at 0.5 V now spread by 0.05 % (0.004 % before). The trim figure moved by -0.06 to
* +0.08 % of span at the three corners; the code's own quantisation is +-0.5 count,
* +-0.13 % of span. One step serves the three inputs, and its error grows with the
* square of the frequency, which bends the counts: at tt it adds +0.59 count (0.16 % of
* span) to code minus prediction, +0.52 with trtol 1 (ring_step bench, 100 ps against
* T/350).
* Needs build/cosim/bazring_logic.so (make cosim).
* Run time: 5.9 to 6.5 min a corner on one core (8.8 to 10.9 min before: 8.3 us with
* trtol 1), from `signoff sim signoff/bazring.toml trim --corner tt,ss_cold,ff_hot -j 2`
* on the extracted core.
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
* slowest expected Hz for each A of I, and the ring cycles of the 0.2 V phase
.csparam fpa_min = 10.5e12
.csparam ncyc = 230
.control
set wr_singlescale
set wr_vecnames
set xtrtol=7
option numdgt=9
save v(tout) v(valid) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(vddd)
let tstop = 4.11e-6 + ncyc / (fpa_min * 0.2 / 2 / 13.75e3)
tran 100p $&tstop 0 100p
source $ROOT/benches/lib/codev.ngs
wrdata trim v(tout) v(valid) codev
.endc
.end
