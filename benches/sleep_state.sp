* sleep_state bench: the edges the ring holds in sleep (the project's row sleep_edges,
* every corner; second review of the plan, case 1: a ring held by p0 alone kept three).
* VIN 0.35 V; the ring runs kicked [R7] and sleeps three times, at three phases of its
* period, for 30, 300 and 100 ns. post/sleep_state.py reads the seven phases 1 ns before
* each wake and prints sleep_edges, the most edges over the three sleeps (neighbouring
* phases at one level, p6 and p0 too): the held state p0..p6 = 0101010 has one.
* Run: 1250 ns. Step: at most 1 / (NSTEP * FPA_MAX * I), I = VIN/2/13.75 kohm, about T/38
* (158 ps): levels only are read; the ring runs about 1 % slow (ring_step bench), which
* moves only the phases at which the sleeps fall.
* One core: 0.75 to 0.9 min a corner (`signoff sim signoff/bazring.toml sleep_state
* --corner tt,ss_cold,ff_hot -j 2`).
.include ../cells/bazring.spice
vdda vdda 0 {vdd}
vbias vb 0 {vdd}
ibias vb ibias dc 10u
vsl sl01 0 pwl(0 0 200n 0 200.1n 1 230n 1 230.1n 0 503.3n 0 503.4n 1 803.3n 1 803.4n 0
+ 1107.1n 0 1107.2n 1 1207.1n 1 1207.2n 0)
esl sleep 0 sl01 0 {vdd}
vvin vsrc 0 dc 0.35
rsrc vsrc vin 10k
xdut vin ibias sleep ring vdda 0 bazring_analog
cring ring 0 20f
.ic v(xdut.p0)=0
.option method=trapezoidal reltol=1e-3
.csparam fpa_max = 15.5e12
.csparam nstep = 32
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(sleep) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6)
let tstep = 1 / (nstep * fpa_max * 0.35 / 2 / 13.75e3)
tran $&tstep 1250n 0 $&tstep
wrdata phases v(sleep) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6)
.endc
.end
