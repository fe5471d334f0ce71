* convert bench: the whole chain converting, logic through d_cosim (the project's
* row converts, tt, at VIN 0.15, 0.35 and 0.55 V from the row's `at`).
* SLEEP is high for the first 40 ns and falls; the logic releases its reset at the
* second REFCLK edge after that (100.3 ns), and its first code comes with VALID at
* 4.2 us, from the window 2.1..4.1 us. post/convert.py counts RING's rising edges
* between the two REFCLK edges that bound the window and prints code_err_counts
* (the difference) and code.
* Needs build/cosim/bazring_logic.so (make cosim).
* Run time at tt: 4.0 to 6.8 min a run (VIN 0.15 to 0.55 V), from the fresh-clone CI run (make test: both sign-off runs side by side, on the extracted core).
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
* Integration: trapezoidal with steps of at most 100 ps and reltol 1e-3 (1.6 times
* faster than 1e-4): the ring runs within 0.8 % of its converged frequency at
* 225 MHz, and the code is compared with the
* ring edges of the same run.
.option method=trapezoidal reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(ring) v(refclk) v(valid) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(vddd)
tran 100p 4.26u 0 100p
source $ROOT/benches/lib/codev.ngs
wrdata convert v(ring) v(refclk) v(valid) codev
.endc
.end
