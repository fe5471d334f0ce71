* convert bench: the whole chain converting, logic through d_cosim (the lock's row
* converts, tt, at VIN 0.55, 0.35 and 0.15 V from the row's `at`). SLEEP falls at 40 ns;
* the first code comes with VALID at 4.2 us, from the window 2.1..4.1 us. post/convert.py
* prints code and code_err_counts (the code less RING's rising edges in that window).
* Run: 4.26 us. Step: 1/NSTEP of the fastest expected period, T/23 to T/25, trapezoidal,
* xtrtol 7. The code is compared with the same run's edges, so the step's error (the ring
* about 2.3 % slow) moves both alike; the ratio and inl benches measure f.
* Needs build/cosim/bazring_logic.so (make cosim).
* One run a core: 147, 267 and 315 s at VIN 0.15, 0.35 and 0.55 V (codes 142, 327, 505) in the
* two-core run of `make test` on 5e4ca78.
.include ../cells/bazring.spice
.include ../sim/bazring_logic.spice
.param vin=0.35
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbias vb 0 {vdd}
ibias vb ibias dc 10u
vvin vsrc 0 dc {vin}
rsrc vsrc vin 10k
* REFCLK 20 MHz from the bench, 100 ps edges; SLEEP high at power-up [R9]
vref refclk 0 pulse(0 {vddd} 0.3n 100p 100p 24.9n 50n)
vsleep sleep 0 pwl(0 {vddd} 40n {vddd} 40.1n 0)
vtest test 0 dc 0
xdut vin ibias refclk sleep test
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 valid ring tout vdda vddd 0 bazring
* the logic's clock input and its wire from restore (estimate): the d_cosim model of the
* logic adds no capacitance, and restore is now simulated from its extracted layout
cring ring 0 20f
* TOUT's pad load (specification: the brief)
ctout tout 0 10p
.option method=trapezoidal reltol=1e-3
.csparam vin_v = {vin}
* the fastest Hz per A expected (FPA_MAX), and the step's share of its period (NSTEP)
.csparam fpa_max = 15.5e12
.csparam nstep = 20
.control
set wr_singlescale
set wr_vecnames
set xtrtol=7
option numdgt=9
save v(ring) v(refclk) v(valid) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(vddd)
let tstep = 1 / (nstep * fpa_max * vin_v / 2 / 13.75e3)
echo step $&tstep s at VIN $&vin_v V
tran $&tstep 4.26u 0 $&tstep
source $ROOT/benches/lib/codev.ngs
wrdata convert v(ring) v(refclk) v(valid) codev
.endc
.end
