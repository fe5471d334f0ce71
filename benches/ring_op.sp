ring_op: mirror + ring_core operating points and currents (awake, ideal input current)
* Prints mirror node voltages, output currents vs the input at 5.45, 12.7 and 20 uA;
* static (op) currents only, the ring's own from the kicked transients. Run time at tt: ~2 s.
xmir iin ibpm ibnm ib slp slpb vdda 0 mirror
* 0 V ammeters on the mirror outputs
vsn ibnm ibn 0
vsp ibp ibpm 0
xring ibp ibn slp slpb p0 p1 p2 p3 p4 p5 p6 vdda 0 ring_core
xrest p6 ring slpb vdda 0 restore
cring ring 0 20f
vdda vdda 0 {vdd}
vslp slp 0 0
vslpb slpb 0 {vdd}
* follower stand-in: ideal sink from iin to vss; bias block stand-in: 10 uA out of ib
iin iin 0 12.7u
iib ib 0 10u
.control
foreach ii 5.45e-6 12.7e-6 20e-6
  alter iin dc = $ii
  op
  let vsg_in = v(vdda)-v(iin)
  let vcp = v(ib)
  let vsd_m1 = v(vdda)-v(xmir.x1)
  let vds_m4 = v(xmir.y4)
  let vds_m5 = v(xmir.y5)
  let v_ibp = v(ibp)
  let v_ibn = v(ibn)
  let vcn = v(xmir.vcn)
  let vddr_drop = v(vdda)-v(xring.vddr)
  let vssr_rise = v(xring.vssr)
  let k_n = i(vsn)/$ii
  let k_p = i(vsp)/$ii
  let i_vdda_ua = -i(vdda)*1e6
  print k_n k_p i_vdda_ua
  print vsg_in vcp vsd_m1 vds_m4 vds_m5 v_ibp v_ibn vcn vddr_drop vssr_rise
end
.endc
.end
