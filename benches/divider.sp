* divider bench: resistance seen from VIN (row divider_r), op
* run time at tt: about 1 s
xdut in out 0 divider
vin in 0 dc 0.35
.control
op
let rin = -v(in)/i(vin)
let rin_mohm = rin/1e6
let ratio = v(out)/v(in)
print rin_mohm
print ratio
.endc
.end
