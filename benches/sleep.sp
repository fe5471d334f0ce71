* sleep bench: analog supply current in sleep, bench bias excluded (row sleep, ff_hot;
* the project's row sleep_split with sleep_hi 1.08 V [F3])
* A transient, not an operating point (a failed op silently becomes a transient one and
* leaves latches metastable): the chain runs awake and kicked for 100 ns (15 ring periods
* at ff_hot), SLEEP rises to sleep_hi (default the corner's rail; SLEEP comes at VDDD's
* level, anywhere in 1.08..1.32 V), and VDDA's current is averaged over 40..50 us, long
* after the gated rails have leaked down; the 30..40 us average is printed beside it to
* show that it has settled. IBIAS's 10 uA comes from its own source, not from VDDA.
* Run: 50 us, steps of at most 50 ns (the 5 ns of before gave the same figures to five
* digits at ff_hot). One core at ff_hot: 23 s a run
* (`taskset -c 1 signoff sim signoff/bazring.toml sleep --corner ff_hot`).
.include ../cells/bazring.spice
.param sleep_hi={vdd}
vdda vdda 0 {vdd}
vbias vb 0 {vdd}
ibias vb ibias dc 10u
vsleep sleep 0 dc 0 pwl(0 0 100n 0 100.1n {sleep_hi})
vvin vsrc 0 dc 0.35
rsrc vsrc vin 10k
xdut vin ibias sleep ring vdda 0 bazring_analog
cring ring 0 20f
.ic v(xdut.p0)=0
.control
save i(vdda) v(ring)
tran 1n 50u 0 50n
meas tran isl_early avg i(vdda) from=30u to=40u
meas tran isl avg i(vdda) from=40u to=50u
let sleep_ua = -isl * 1e6
let sleep_early_ua = -isl_early * 1e6
print sleep_ua
print sleep_early_ua
.endc
.end
