Bazring logic through d_cosim with ideal clocks
* Measures: the window code (code1, code2) for an ideal 300 MHz ring and a
* 20 MHz REFCLK (expect 600 +- 1; t_valid1_us, the first VALID, about 4.25),
* and TOUT = ring / 64 while TEST is high (tout_div, expect 64;
* tout_high_cycles, expect 32; t_tout_first_us, first TOUT rise, after 8.5).
* SLEEP high for the first 100 ns, TEST high from 8.5 us.
* Needs build/cosim/bazring_logic.so (make cosim). No transistor, no cell.
* Run time at tt: about 4 s (signoff sim signoff/bazring.toml cosim --corner tt).
* fring (.param) and fr (.control) must agree.
.include ../sim/bazring_logic.spice

.param fring=300e6
.param tring={1/fring}

vdd_d vddd 0 {vddd}
* ring: 300 MHz, 20 ps edges; REFCLK: 20 MHz, 100 ps edges, 0.3 ns late
vring ring 0 pulse(0 {vddd} 1n 20p 20p {tring/2-20p} {tring})
vref ref 0 pulse(0 {vddd} 0.3n 100p 100p {25n-100p} 50n)
vsleep sleep 0 pwl(0 {vddd} 100n {vddd} 100.1n 0)
vtest test 0 pwl(0 0 8.5u 0 8.501u {vddd})

xlogic ring ref sleep test c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 valid tout
+ vddd 0 bazring_logic

.control
tran 50p 11u
let fr = 300e6
* CODE as a number at every time point (codev) and half the logic rail (th)
source $ROOT/benches/lib/codev.ngs
* the code is held from VALID rising to the next: read it as VALID falls
meas tran t_valid1 when v(valid)=$&th rise=1
meas tran t_read1 when v(valid)=$&th fall=1
meas tran t_read2 when v(valid)=$&th fall=2
meas tran code1 find codev at=$&t_read1
meas tran code2 find codev at=$&t_read2
let t_valid1_us = t_valid1*1e6
* TOUT: no edge before TEST, then whole periods of 64 ring cycles, 32 high
meas tran t_tout1 when v(tout)=$&th rise=1
meas tran tper trig v(tout) val=$&th rise=2 targ v(tout) val=$&th rise=3
meas tran thigh trig v(tout) val=$&th rise=2 targ v(tout) val=$&th fall=2
let t_tout_first_us = t_tout1*1e6
let tout_div = tper*fr
let tout_high_cycles = thigh*fr
print t_valid1_us code1 code2 t_tout_first_us tout_div tout_high_cycles
.endc
.end
