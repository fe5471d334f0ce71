ring_level: RING at the logic's first clock cell when VDDA and VDDD differ
* The restoring buffer (restore, extracted) runs on VDDA and its output RING clocks the logic
* on VDDD; each supply may sit anywhere in 1.08 to 1.32 V (design review of the built
* specification, Also noted). RING's first cell in the logic, as `make flow` builds it
* (build/flow/results/ihp-sg13g2/bazring_logic/base/6_final.v): the clock tree's root
* buffer clkbuf_0_ring_clk, an sg13g2_buf_4, the only cell on the net ring_clk. It is
* simulated on VDDD from the kit's transistor netlist of the cell (sg13g2_stdcell.spice, the
* .include below; under signoff the run's cells.spice holds the same subcircuit, and signoff
* says "Schematic of sg13g2_buf_4"): the cell's own layout parasitics are not in it.
* Ring: ring_core (extracted) and restore on ideal leg currents, as ring_lin (each replica
* fed K*I, K = 2, I = VIN/2/13.75 kohm), at VIN 0.15 V (the slowest ring), 0.55 V (the
* fastest in range) and 0.70 V (over range: I 25.5 uA, about 1.25 x the 0.55 V rate, the
* rate the logic's flow is timed at).
* Loads, from the routed design with its fill (build/flow/6_filled.spef): the net ring_clk
* from the logic's pin to the buffer's A (3.80, 6.39, 2.77 and 0.18 fF at its nodes, 47.8,
* 19.8 and 21.7 ohm between them); on the buffer's output clknet_0_ring_clk, 23.0 fF of wire
* and the eight leaf buffers (sg13g2_buf_4, 3.7 fF each in the typical Liberty): 52.6 fF.
* The wire between restore and the logic's pin is not in it (the macro is not assembled).
* Two more copies of the cell, each on its own VDDD ammeter, hold A at VDDA (RING high) and
* at 0 (RING low) for its static VDDD current.
* Supplies: VDDA = vdd, VDDD = the corner parameter vddd; the splits are runs of
*   signoff sim signoff/bazring.toml ring_level --corner C --at vdd=1.08 --at vddd=1.32
* (and vdd=1.32, vddd=1.08).
* Prints (post/ring_level.py) for each rate (lo, hi, top): the ring's frequency, RING's high
* and low level at the cell's A, the duty cycle of RING at A (at VDDA/2) and of the cell's
* output X (at VDDD/2), the delay A to X for rising and falling edges, the cell's mean VDDD
* current, and the edges of RING that X missed or added; worst figures over the three rates;
* and idd_hi_na, idd_lo_na, the static VDDD current of the cell with RING high and low.
* Run length: NPER periods of the slowest ring this bench expects (FPA_MIN Hz for each A of
* I, as ring_lin); steps of at most 10 ps, trapezoidal (gear damps the ring): at tt, VDDA
* 1.08 V, VDDD 1.32 V, 5 ps moved no delay by more than 0.2 ps and no duty cycle by more
* than 0.002 points. Run time: 2.3 to 2.5 min a corner and split on one core (the nine runs
* of the datasheet's Pins, RING at the logic, -j 2).
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.csparam k_rep = 2
.csparam fpa_min = 8e12
.csparam nper = 16
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vslp slp 0 0
vslpb slpb 0 {vdd}
* ideal leg currents: K*I into the NMOS replica, K*I out of the PMOS replica
iibn vdda ibn 10u
iibp ibp 0 10u
xring ibp ibn slp slpb p0 p1 p2 p3 p4 p5 p6 vdda 0 ring_core
xrest p6 ring slpb vdda 0 restore
* the routed net ring_clk: the logic's pin (ring) to clkbuf_0_ring_clk's A (a)
cw1 ring 0 3.80f
rw1 ring w16 47.8
cw2 w16 0 6.39f
rw2 w16 w39 19.8
cw3 w39 0 2.77f
rw3 w39 a 21.7
cw4 a 0 0.18f
* the first clock cell on VDDD, through its own ammeter, and its routed load
vmc vddd vdc 0
xclk x a vdc 0 sg13g2_buf_4
cx x 0 52.6f
* static copies: A held at VDDA (RING high) and at 0 (RING low), same load
vmh vddd vdh 0
xhi xh vdda vdh 0 sg13g2_buf_4
cxh xh 0 52.6f
vml vddd vdl 0
xlo xl 0 vdl 0 sg13g2_buf_4
cxl xl 0 52.6f
.ic v(p0)=0 v(p1)={vdd} v(p2)=0 v(p3)={vdd} v(p4)=0 v(p5)={vdd} v(p6)=0
.option method=trapezoidal
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(a) v(x) i(vmc) i(vmh) i(vml)
set first = 1
foreach vin 0.15 0.55 0.70
  let ii = $vin / 2 / 13.75e3
  let iirep = ii * k_rep
  alter iibn dc = $&iirep
  alter iibp dc = $&iirep
  let tstop = nper / (fpa_min * ii)
  tran 10p $&tstop 0 10p
  wrdata level_$vin v(a) v(x) i(vmc)
  if $first = 1
*   the static copies: mean over the last half of the first run
    let th = tstop / 2
    meas tran ih avg i(vmh) from=$&th to=$&tstop
    meas tran il avg i(vml) from=$&th to=$&tstop
    let idd_hi_na = ih * 1e9
    let idd_lo_na = il * 1e9
    print idd_hi_na idd_lo_na
    set first = 0
  end
end
.endc
.end
