dev_ring_ww: wake waveforms of the ring path's bias lines (diagnosis), one 1 us sleep
* Same circuit and stand-ins as dev_ring_wake (follower: 5.45 uA sink with tanh compliance;
* bias: 10 uA out of ib while awake). SLEEP high 300 ns..1300 ns. Writes ibp ibn ib vcn iin nd
* vddr vssr to build/ringww.txt for a settling check (5 mV from final) after SLEEP falls.
* Diagnosis only, no row. Run time at tt: ~40 s.
.param iset = 5.45u tsl = 300n tsd = 1u
.param tw = {tsl+tsd}
xmir iin ibp ibn ib slp slpb vdm 0 mirror
xring ibp ibn slp slpb p0 p1 p2 p3 p4 p5 p6 vdc 0 ring_core
xrest p6 ring slpb vdrs 0 restore
vam vdm vdda 0
vac vdc vdda 0
var vdrs vdda 0
cring ring 0 20f
vdda vdda 0 {vdd}
vslp slp 0 pulse(0 {vdd} {tsl} 100p 100p {tsd} 100u)
vslpb slpb 0 pulse({vdd} 0 {tsl} 100p 100p {tsd} 100u)
vhalf half 0 {vdd/2}
bfol iin 0 i = {iset}*tanh(max(v(iin),0)/0.05)
bib ib 0 i = 10u*(1 - v(slp)/{vdd})*tanh(max(v(ib),0)/0.05)
.ic v(p0)=0 v(p1)={vdd} v(p2)=0 v(p3)={vdd} v(p4)=0 v(p5)={vdd} v(p6)=0
.save v(ring) v(ibp) v(ibn) v(ib) v(xmir.vcn) v(iin) v(xmir.nd) v(xring.vddr) v(xring.vssr)
.control
tran 100p 1700n
wrdata $ROOT/build/ringww.txt v(ring) v(ibp) v(ibn) v(ib) v(xmir.vcn) v(iin) v(xmir.nd) v(xring.vddr) v(xring.vssr)
let done = 1
print done
.endc
.end
