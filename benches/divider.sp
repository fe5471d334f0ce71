* divider bench: the resistance seen from VIN (row divider_r), op
* The whole analog chain is awake on VDDA, so the figure includes whatever the
* divider's tap drives (the op-amp's input pair and its charge-compensation device),
* at the two ends of the input range; rin_mohm is the lower, VIN over the current
* drawn from VIN's source (the bench's 10 kohm is outside it).
* Run time at tt: about 2 s (signoff sim signoff/bazring.toml divider --corner tt).
.include ../cells/bazring.spice
vdda vdda 0 {vdd}
vbias vb 0 {vdd}
ibias vb ibias dc 10u
vsleep sleep 0 dc 0
vvin vin 0 dc 0.15
xdut vin ibias sleep ring vdda 0 bazring_analog
cring ring 0 20f
.control
op
let rin_lo = -v(vin)/i(vvin)
let ratio_lo = v(xdut.vd)/v(vin)
alter vvin dc = 0.55
op
let rin_hi = -v(vin)/i(vvin)
let ratio_hi = v(xdut.vd)/v(vin)
* rin_lo and ratio_lo belong to the first operating point's plot, op1
let rin_015_mohm = op1.rin_lo/1e6
let rin_055_mohm = rin_hi/1e6
* the lower of the two
let rin_mohm = (rin_015_mohm lt rin_055_mohm)*rin_015_mohm + (rin_015_mohm ge rin_055_mohm)*rin_055_mohm
let ratio_lo = op1.ratio_lo
print rin_015_mohm rin_055_mohm rin_mohm ratio_lo ratio_hi
.endc
.end
