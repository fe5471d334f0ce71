* dev_ring_dev: device check (Vgs at currents, leakage) for ring-path sizing
* run time at tt: ~2 s
vd dn 0 0.6
vg gn 0 0.5
xmn dn gn 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
vdp dp 0 0.6
vgp gp 0 0.5
xmp dp gp vp vp sg13_lv_pmos w=1u l=1u ng=1 m=1
vp vp 0 {vdd}
vd2 dn2 0 {vdd}
xmn2 dn2 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vdp2 dp2 0 0
xmp2 dp2 vp vp vp sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.control
dc vg 0 1 0.01
let idn = -i(vd)
meas dc vgn_1u find v(gn) when idn=1e-6
meas dc vgn_10u find v(gn) when idn=10e-6
meas dc vgn_100n find v(gn) when idn=1e-7
dc vgp 1.3 0 -0.01
let idp = i(vdp)
meas dc vgp_1u find v(gp) when idp=1e-6
meas dc vgp_10u find v(gp) when idp=10e-6
meas dc vgp_100n find v(gp) when idp=1e-7
op
let leakn = -i(vd2)
let leakp = i(vdp2)
print leakn leakp
.endc
.end
