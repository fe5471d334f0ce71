* bazring_logic: the conversion logic (rtl/*.sv) as an XSPICE d_cosim instance
*
* Analog nodes in, analog nodes out:
*   inputs  ring_clk ref_clk sleep test   (adc_bridge, one threshold at vddd/2)
*   outputs c0..c11 (CODE, c0 = LSB) valid tout   (dac_bridge, 0 / vddd)
*   vddd vss: vss is the reference of every bridge; the levels and the
*   threshold come from the deck's .param vddd (signoff sets it per corner),
*   not from the vddd pin, which only keeps the port list of the real block.
*
* Model: build/cosim/bazring_logic.so, made by `make cosim` (ngspice vlnggen,
* Verilator) from rtl/*.sv and the wrapper sim/bazring_cosim.sv. signoff
* replaces $ROOT below by the project root (here /work/main, so the library
* is /work/main/build/cosim/bazring_logic.so). By hand, from the project root:
*   mkdir -p build/devrun
*   sed "s|\$ROOT|$PWD|" sim/bazring_logic.spice > build/devrun/bazring_logic.spice
*   sed 's|^.include ../sim/bazring_logic.spice|.include bazring_logic.spice\n.param vddd=1.2|' \
*     benches/dev_cosim.sp > build/devrun/dev_cosim.sp
*   cd build/devrun && ngspice -b dev_cosim.sp
*
* Delays, each 10 ps, set explicitly: XSPICE bridges and d_cosim default to
* 1 ns, which is more than half a ring period at 600 MHz (0.83 ns), would
* shift TOUT and CODE edges by up to 3 ns against the clocks that make them,
* and would hide ring edges closer than 1 ns. The same 10 ps on every input
* keeps REFCLK and ring edges in their true order, so the counted ring edges
* are those of the analog waveforms. 10 ps is far below every period and
* still an easy time step for the solver.
*
* Bit order: d_cosim feeds vector bits MSB first, so the input list is
* in[3:0] = {test, sleep, ref_clk, ring_clk} and the output list
* out[13:0] = {tout, valid, code[11:0]}.
*
* Code definition: with m the REFCLK rising edge at which VALID rises, CODE is
* the number of ring rising edges between REFCLK rising edges m-42 and m-2,
* mod 4096, within 1 count (see rtl/bazring_logic.sv).

.subckt bazring_logic ring_clk ref_clk sleep test
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 valid tout vddd vss

* analog to digital: one threshold at vddd/2 (in_low = in_high)
ain [%vd(test vss) %vd(sleep vss) %vd(ref_clk vss) %vd(ring_clk vss)]
+   [d_test d_sleep d_ref d_ring] bz_in
.model bz_in adc_bridge in_low={vddd/2} in_high={vddd/2}
+   rise_delay=10p fall_delay=10p

* the logic, compiled by Verilator
alogic [d_test d_sleep d_ref d_ring]
+   [d_tout d_valid d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+   bz_logic
.model bz_logic d_cosim simulation="$ROOT/build/cosim/bazring_logic.so" delay=10p

* digital to analog: ideal sources to vss, 0 and vddd, 10 ps edges
aout [d_tout d_valid d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+   [%vd(tout vss) %vd(valid vss) %vd(c11 vss) %vd(c10 vss) %vd(c9 vss) %vd(c8 vss)
+    %vd(c7 vss) %vd(c6 vss) %vd(c5 vss) %vd(c4 vss) %vd(c3 vss) %vd(c2 vss)
+    %vd(c1 vss) %vd(c0 vss)] bz_out
.model bz_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+   t_rise=10p t_fall=10p

.ends bazring_logic
