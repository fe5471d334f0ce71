toutdrv: toutdrv edges into 10 pF (row trim's TOUT, architecture toutdrv: rise/fall <= 5 ns at ss_cold)
* Input: ideal full-swing pulse on vddd with 100 ps edges (a standard cell's output),
* 10 MHz. Prints rise and fall (10-90%) at out, delay, and input charge per edge -> input C.
* Run time at tt: ~3 s.
xdrv in out vddd 0 toutdrv
cpad out 0 10p
vddd vddd 0 {vddd}
vin in 0 pulse(0 {vddd} 10n 100p 100p 50n 100n)
.control
tran 10p 200n
let vd = v(vddd)[0]
let v10 = 0.1*vd
let v50 = 0.5*vd
let v90 = 0.9*vd
meas tran tr10 when v(out)=$&v10 rise=1
meas tran tr90 when v(out)=$&v90 rise=1
meas tran tf90 when v(out)=$&v90 fall=1
meas tran tf10 when v(out)=$&v10 fall=1
meas tran tin when v(in)=$&v50 rise=1
meas tran tout when v(out)=$&v50 rise=1
let rise_ns = (tr90-tr10)*1e9
let fall_ns = (tf10-tf90)*1e9
let delay_ns = (tout-tin)*1e9
meas tran qin integ i(vin) from=9.9n to=11n
let cin_ff = abs(qin)/vd*1e15
print rise_ns fall_ns delay_ns cin_ff
.endc
.end
