* sleep_state bench: the edges the ring holds in sleep (the project's row
* sleep_edges, every corner): a case of the second review of the plan, where a
* ring held by p0 alone was left with three edges.
* VIN 0.35 V; the ring runs kicked [R7] and sleeps three times, at three phases
* of its period and for 30 ns, 300 ns and 100 ns. post/sleep_state.py reads the
* seven phases 1 ns before each wake and prints sleep_edges, the most edges over
* the three sleeps (neighbouring phases that agree, p6 and p0 too): the held
* state p0..p6 = 0101010 has exactly one.
* Integration: trapezoidal, steps of at most 100 ps (levels only are read).
* Run time: 1.3 to 1.6 min a corner, from the fresh-clone CI run (make test: both sign-off runs side by side, on the extracted core).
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
.option method=trapezoidal
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(sleep) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6)
tran 100p 1250n 0 100p
wrdata phases v(sleep) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6)
.endc
.end
