* sh_probe: the loop probes of sh_loop leave the operating point alone: the probed core against the untouched one, track phase
*@param RSRC vi
*@variant hiz RSRC=inf views=sch
*@views sch pex
* Run where sh_loop runs (schematic and R+C view in CI; the C-only view in
* the long run, `make pvt`: ksc check -longviews); the ideal-source variant
* on the schematic in CI, its extracted views in the long run.
* The same *@probe lines as sh_loop (tests/probe.test keeps them equal):
*@probe break swa sd va nfet_01v8_lvt 7.5 0.15
*@probe break swb sd vb nfet_01v8_lvt 7.5 0.15
*@probe break cmf g XOA.vcmfb nfet_01v8_lvt 2 1 d!=XOA.vcmfb s!=XOA.vcmfb
*@probe break cmr g vcmo pfet_01v8_lvt 6 0.5
*@probe break cha any gb cap_mim_m3_1 15.66 15.66
*@probe break chb any ga cap_mim_m3_1 15.66 15.66
*@probe break vbf g vcmx pfet_01v8_lvt 5 0.5
* Xdut is the probed core (every break a 0 V source); Xref the view's own
* netlist, untouched (the probed file includes it), its internal nodes
* reached by name (xref.va, xref.xoa.vcmfb: the flattening names the
* op-amp's nets XOA.net as Magic's flat extraction does, so the same names
* hold on every view).  Each copy has its own source and loads.
* sh_loop_probe_mv = largest |v(probed) - v(untouched)| over the net sides
* of the breaks (va, vb, vcmfb, vcmo, ga, gb) and the pins inp, inn, vcm,
* clock high (track), in mV.  Operating point only: cheap on every view.
@LIB@
@DUT@
.include "@ROOT@/blocks/vi/vi.spice"
.temp @TEMP@
.option savecurrents=0 klu
* one operating point only: the default chain (Newton, gmin stepping,
* source stepping, then a transient); the transient fallback is not settled
* tightly enough for a 1 mV comparison of two copies (ideal source, ff R+C:
* 2.2 mV with straight source stepping, which failed there)
Vdd vdd 0 @VDD@
Vclk clk 0 dc @VDD@
* ---------------------------------------------------------- probed copy
Xdut inp inn outp outn clk vcm vdd 0 swa_d swa_n swb_d swb_n cmf_d cmf_n cmr_d cmr_n cha_d cha_n chb_d chb_n vbf_d vbf_n sh_core_prb
Evb vcmb 0 vcm 0 1
*@if RSRC=vi
Xin vcmb vcmb inp inn 0 vi
*@else
*@if RSRC!=inf
Rsp inp vcmb @RSRC@
Rsn inn vcmb @RSRC@
*@endif
*@endif
Vop vcmb outp 0
Von vcmb outn 0
Vswa swa_n swa_d 0
Vswb swb_n swb_d 0
Vcmf cmf_d cmf_n 0
Vcmr cmr_d cmr_n 0
Vcha cha_d cha_n 0
Vchb chb_d chb_n 0
Vvbf vbf_d vbf_n 0
* ---------------------------------------------------------- untouched copy
Xref rinp rinn routp routn clk rvcm vdd 0 sh_core
Erb rvcmb 0 rvcm 0 1
*@if RSRC=vi
Xrin rvcmb rvcmb rinp rinn 0 vi
*@else
*@if RSRC!=inf
Rrsp rinp rvcmb @RSRC@
Rrsn rinn rvcmb @RSRC@
*@endif
*@endif
Vrop rvcmb routp 0
Vron rvcmb routn 0
.nodeset v(cmf_n)=0.65 v(xdut.xoa.y)=0.7 v(xdut.xoa.x1a)=0.6 v(xdut.xoa.x1b)=0.6 v(xref.xoa.vcmfb)=0.65 v(xref.xoa.y)=0.7 v(xref.xoa.x1a)=0.6 v(xref.xoa.x1b)=0.6
.control
op
let d1 = max(abs(v(swa_n) - v(xref.va)), abs(v(swb_n) - v(xref.vb)))
let d2 = max(abs(v(cmf_n) - v(xref.xoa.vcmfb)), abs(v(cmr_n) - v(xref.vcmo)))
let d3 = max(abs(v(chb_n) - v(xref.ga)), abs(v(cha_n) - v(xref.gb)))
let d4 = max(max(abs(v(inp) - v(rinp)), abs(v(inn) - v(rinn))), abs(v(vcm) - v(rvcm)))
let d5 = abs(v(vbf_n) - v(xref.vcmx))
let sh_loop_probe_mv = 1000*max(max(max(d1, d2), max(d3, d4)), d5)
let x_vga = v(xref.ga)
let x_vcmfb = v(xref.xoa.vcmfb)
print sh_loop_probe_mv x_vga x_vcmfb
.endc
.end
