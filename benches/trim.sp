* trim bench: the tester's trim (row trim, every corner), logic through d_cosim,
* 10 pF on TOUT.
*   0 .. 2.2 us    VIN 0.2 V, TEST high: TOUT periods (SLEEP falls at 40 ns)
*   2.2 .. 3.3 us  VIN 0.5 V, TEST high: TOUT periods
*   3.3 us on      VIN 0.35 V, TEST low: the code of the window 4.1..6.1 us,
*                  reported with VALID at 6.2 us
* post/trim.py takes the last whole TOUT period of each phase (never the first
* after TEST rises or VIN steps [R8]), makes gain and offset as the tester does,
* predicts the code at 0.35 V and prints trim_err_pct (% of span).
* Needs build/cosim/bazring_logic.so (make cosim).
* Run time at tt and ff_hot: see the README's bench table (recorded by the CI run).
.include ../cells/bazring.spice
.include ../sim/bazring_logic.spice
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbias vb 0 {vdd}
ibias vb ibias dc 10u
vvin vsrc 0 pwl(0 0.2 2.2u 0.2 2.21u 0.5 3.3u 0.5 3.31u 0.35)
rsrc vsrc vin 10k
vref refclk 0 pulse(0 {vddd} 0.3n 100p 100p 24.9n 50n)
vsleep sleep 0 pwl(0 {vddd} 40n {vddd} 40.1n 0)
vtest test 0 pwl(0 {vddd} 3.3u {vddd} 3.301u 0)
xdut vin ibias refclk sleep test
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 valid ring tout vdda vddd 0 bazring
ctout tout 0 10p
* Integration: trapezoidal with steps of at most 100 ps: the ring runs within
* 0.4 % of its converged frequency at 225 MHz, and the code is compared with
* TOUT periods of the same run.
.option method=trapezoidal
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(tout) v(valid) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(vddd)
tran 100p 6.26u 0 100p
source $ROOT/benches/lib/codev.ngs
wrdata trim v(tout) v(valid) codev
.endc
.end
