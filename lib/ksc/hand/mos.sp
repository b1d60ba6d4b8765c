* ksc hand: kit device characterisation, corner @CORNER@ at @TEMP@ C
* Template filled by lib/ksc/hand.tcl (ksc hand). Placeholders are upper-case words between at-signs.
* nfets: source and bulk at 0, gate v(g) swept, drain at +@VDS@ V.
* pfets: source and bulk at 0, gate -v(g), drain at -@VDS@ V (|Vgs| = v(g)).
.lib @LIB@ @CORNER@
.temp @TEMP@
vg  g  0 0.5
vd  d  0 @VDS@
egp gp 0 g 0 -1
vdp dp 0 -@VDS@
@DEVICES@
* sampling switches: gate at VDDmin, source at a candidate VCM, bulk at 0, Vds = 5 mV
vswg swg 0 @VDD@
@SWITCHES@
* V/I resistor (res_xhigh_po), 0.25 V across it
vr  r1 0 @VR@
xr  r1 0 0 sky130_fd_pr__res_xhigh_po w=@RW@ l=@RL@
* hold capacitor (cap_mim_m3_1)
vc  ca 0 1
xcm ca 0 sky130_fd_pr__cap_mim_m3_1 w=@CW@ l=@CW@
.control
set wr_singlescale
set wr_vecnames
save @SAVE@ vr#branch
dc vg @VGMIN@ @VGMAX@ @VGSTEP@
wrdata @OUT@ @SAVE@
op
let ccap = @c.xcm.c1[capacitance]
echo KSC_CAP $&ccap
@SWECHO@
foreach t @RTEMPS@
  option temp=$t
  op
  let rr = -@VR@/vr#branch
  echo KSC_R $t $&rr
end
echo KSC_DONE
.endc
.end
