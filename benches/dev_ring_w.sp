dev_ring_w: ring waveforms at one current (diagnosis)
* Saves p0 p1 an1 ap1 ibn ibp vssr vddr at 20 uA into each 2-leg replica (10 uA a leg); run time at tt: ~5 s
.param iset = 20u
xring ibp ibn slp slpb p0 p1 p2 p3 p4 p5 p6 vdda 0 ring_core
xrest p6 ring slpb vdda 0 restore
cring ring 0 20f
vdda vdda 0 {vdd}
vslp slp 0 0
vslpb slpb 0 {vdd}
iibn vdda ibn {iset}
iibp ibp 0 {iset}
.ic v(p0)=0 v(p1)={vdd} v(p2)=0 v(p3)={vdd} v(p4)=0 v(p5)={vdd} v(p6)=0
.control
tran 50p 60n
wrdata $ROOT/build/ringw.txt v(p0) v(p1) v(xring.an1) v(xring.ap1) v(ibn) v(ibp) v(xring.vssr) v(xring.vddr) i(vdda)
.endc
.end
