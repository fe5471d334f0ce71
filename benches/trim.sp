* trim bench: the tester's trim (row trim, every corner), logic through d_cosim,
* 10 pF on TOUT.
*   0 .. 1.7 us     VIN 0.5 V, TEST high: TOUT periods (SLEEP falls at 40 ns)
*   1.7 .. 4.15 us  VIN 0.35 V, TEST low: the code of the window 2.1..4.1 us, the
*                   first after wake, reported with VALID at 4.2 us
*   4.15 .. 8.3 us  VIN 0.2 V, TEST high: TOUT periods
* post/trim.py takes the last whole TOUT period of each TEST-high phase (never
* the first after TEST rises or VIN steps [R8]), makes gain and offset as the
* tester does, predicts the code at 0.35 V and prints trim_err_pct (% of span).
* A phase must hold three TOUT rises after TEST rises: TEST takes effect when the
* count wraps and TOUT rises 32 ring cycles later, so the third rise comes up to
* 3.5 TOUT periods after the step; at 0.2 V and ff_hot a period is 1.05 us.
* Needs build/cosim/bazring_logic.so (make cosim).
* Run time: 9.2 to 10.6 min a corner on the extracted core, from the fresh-clone CI run
* (make test: both sign-off runs side by side).
.include ../cells/bazring.spice
.include ../sim/bazring_logic.spice
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbias vb 0 {vdd}
ibias vb ibias dc 10u
vvin vsrc 0 pwl(0 0.5 1.7u 0.5 1.71u 0.35 4.15u 0.35 4.16u 0.2)
rsrc vsrc vin 10k
vref refclk 0 pulse(0 {vddd} 0.3n 100p 100p 24.9n 50n)
vsleep sleep 0 pwl(0 {vddd} 40n {vddd} 40.1n 0)
vtest test 0 pwl(0 {vddd} 1.7u {vddd} 1.701u 0 4.15u 0 4.151u {vddd})
xdut vin ibias refclk sleep test
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 valid ring tout vdda vddd 0 bazring
* the logic's clock input and its wire from restore (estimate): the d_cosim model of the
* logic adds no capacitance, and restore is now simulated from its extracted layout
cring ring 0 20f
ctout tout 0 10p
* Integration: trapezoidal with steps of at most 100 ps and reltol 1e-3 (1.6 times
* faster than 1e-4): the ring runs within 0.8 % of its converged frequency at
* 225 MHz, and the code is compared with
* TOUT periods of the same run.
.option method=trapezoidal reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(tout) v(valid) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(vddd)
tran 100p 8.3u 0 100p
source $ROOT/benches/lib/codev.ngs
wrdata trim v(tout) v(valid) codev
.endc
.end
