* convert bench: the whole chain converting, logic through d_cosim (the project's
* row converts, tt, at VIN 0.15, 0.35 and 0.55 V from the row's `at`).
* SLEEP is high for the first 40 ns and falls; the logic releases its reset at the
* second REFCLK edge after that (100.3 ns), and its first code comes with VALID at
* 4.2 us, from the window 2.1..4.1 us. post/convert.py counts RING's rising edges
* between the two REFCLK edges that bound the window and prints code_err_counts
* (the difference) and code.
* Needs build/cosim/bazring_logic.so (make cosim).
* Run time at tt: 1.6, 3.0 and 4.3 min at VIN 0.15, 0.35 and 0.55 V on one core (4.1,
* 5.5 and 6.7 min before: 100 ps at every input, trtol 1), from
* `signoff sim signoff/bazring.toml convert --corner tt -j 2` on the extracted core.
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
* Integration: trapezoidal, reltol 1e-3, and a step cap that scales with the input's
* period, tstep = 1 / (NSTEP * FPA_MAX * I) with I = VIN/2/13.75 kohm and FPA_MAX the
* fastest Hz per A expected (15.5e12): T/37 to T/40 of the ring at the lock's corners
* at every input (370, 158 and 101 ps at VIN 0.15, 0.35 and 0.55 V), the step that the
* 0.55 V run had before. ngspice lowers trtol from 7 to 1 for a circuit that holds
* XSPICE devices; xtrtol keeps the 7 of the benches without them, so the step is the
* cap wherever the ring runs. The code is compared with the ring edges of the same run,
* so the step's errors move the code and the counted edges alike: the frequency about
* -1 % at every input (ring_step bench, tt), and single periods of RING spread by up to
* 2.8 % at 0.15 V, where the step is four times RING's 90 ps edge. The code is not a
* frequency measure (the ratio and inl benches are): at tt it reads 144, 330 and 512
* where 100 ps steps with trtol 1 gave 145, 331 and 513 and the ring at T/350 runs
* 145.4, 332.6 and 517.0 edges in 2 us.
.option method=trapezoidal reltol=1e-3
.csparam vin_v = {vin}
.csparam fpa_max = 15.5e12
.csparam nstep = 32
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
