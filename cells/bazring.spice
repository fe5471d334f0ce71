* bazring: the top of the Bazring rail-sense V-to-F converter (architecture: Signal chain).
* It wires the leaf cells and holds no device of its own; benches .include it.
* Two levels:
*   bazring_analog  the analog chain on VDDA, VIN to the full-swing ring clock RING
*                   (divider, bias, opamp, vtoi, mirror, ring_core, restore);
*   bazring         the whole IP: bazring_analog, the conversion logic and the TOUT
*                   pad driver on VDDD. bazring_logic is the synthesised logic; in
*                   simulation its d_cosim model comes from sim/bazring_logic.spice,
*                   which the benches that need it include.
* Top pins: VIN IBIAS REFCLK SLEEP TEST CODE[11:0] VALID RING TOUT VDDA VDDD VSS.

.subckt bazring_analog vin ibias sleep ring vdda vss
* VIN/2 onto the op-amp's input: VD = 0.075 .. 0.275 V
xdiv  vin vd vss divider
* 10 uA from the bench; copies to the op-amp and the mirror, cut in sleep. Takes SLEEP at
* VDDD's level and makes sleepa and sleepb at VDDA's: every other cell on VDDA gets those [F3]
xbias ibias ib_op ib_mir sleep sleepa sleepb vdda vss bias
* the V-to-I loop: op-amp drives the follower gate vg, the follower source vs feeds back
xop   vd vs vg ib_op sleepa sleepb vdda vss opamp
xvi   vg vs id vss vtoi
* the follower's drain current id = VD/Rvi into the mirror; cascode copies to the ring's replicas
xmir  id ibp ibn ib_mir sleepa sleepb vdda vss mirror
* power-gated, current-starved seven-stage ring
xring ibp ibn sleepa sleepb p0 p1 p2 p3 p4 p5 p6 vdda vss ring_core
* p6 to a full-swing clock; low in sleep
xrst  p6 ring sleepb vdda vss restore
.ends bazring_analog

.subckt bazring vin ibias refclk sleep test
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
+ valid ring tout vdda vddd vss
xana  vin ibias sleep ring vdda vss bazring_analog
xlog  ring refclk sleep test
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
+ valid tout_l vddd vss bazring_logic
* TOUT pad driver on VDDD, so TOUT's 10 pF edges stay off the analog rail
xtout tout_l tout vddd vss toutdrv
.ends bazring
