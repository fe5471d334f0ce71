* dev_frontend_dev: Rvi and divider values at the corner (dev only)
* run time at tt: about 1 s
vt t 0 dc 0.2
xr t 0 0 rppd w=2u l=106u b=0 m=1
vin in 0 dc 0.35
xdut in out 0 divider
.control
op
let rvi_kohm = -v(t)/i(vt)/1e3
let rdiv_mohm = -v(in)/i(vin)/1e6
let ratio = v(out)/v(in)
print rvi_kohm rdiv_mohm ratio
.endc
.end
