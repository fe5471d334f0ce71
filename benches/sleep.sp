* sleep bench: analog supply current in sleep, bench bias excluded (row sleep, ff_hot)
* A transient, not an operating point (a failed op silently becomes a transient
* one and leaves latches metastable): the chain runs awake and kicked for 300 ns,
* SLEEP rises, and the VDDA current is averaged over 40..50 us, long after the
* gated rails have leaked down. The bench's bias source (IBIAS) is its own, so
* its 10 uA is not in VDDA's current. The average over 30..40 us is printed too,
* to show that the figure has settled.
* sleep_hi: SLEEP's high level. SLEEP comes at VDDD's level, which may sit anywhere in
* 1.08..1.32 V whatever VDDA is; the default is the corner's rail (row sleep), and the
* project's row sleep_split sets 1.08 V with VDDA at the corner's rail [F3].
* Run time at ff_hot (its corner): 1.2 min a run on one core (two runs, with the row sleep_split:
* 149 s of CPU), from `taskset -c 3 signoff sim signoff/bazring.toml sleep --corner ff_hot`.
.include ../cells/bazring.spice
.param sleep_hi={vdd}
vdda vdda 0 {vdd}
vbias vb 0 {vdd}
ibias vb ibias dc 10u
vsleep sleep 0 dc 0 pwl(0 0 300n 0 300.1n {sleep_hi})
vvin vsrc 0 dc 0.35
rsrc vsrc vin 10k
xdut vin ibias sleep ring vdda 0 bazring_analog
cring ring 0 20f
.ic v(xdut.p0)=0
.control
save i(vdda) v(ring)
tran 1n 50u 0 5n
meas tran isl_early avg i(vdda) from=30u to=40u
meas tran isl avg i(vdda) from=40u to=50u
let sleep_ua = -isl * 1e6
let sleep_early_ua = -isl_early * 1e6
print sleep_ua
print sleep_early_ua
.endc
.end
