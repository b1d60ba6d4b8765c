* ksc hand sh: operating point of the sample-hold core in track, corner @CORNER@ (@VDD@ V, @TEMP@ C)
* Template filled by lib/ksc/hand.tcl (ksc::hand::tl_opdeck). Placeholders are upper-case words between at-signs.
* The schematic core as sh_step sees it at t = 0: clk held at VDD (track), the
* inputs through the V/I converter (blocks/vi) from vcm, the outputs held at
* vcm.  After `op` every element on a net of the track loop is read:
*   KSC_OP path param value   each MOSFET's gm, gds, gmbs and BSIM4 charge
*                             derivatives (cgg ... css, capbd/capbs, cgso/cgdo/cgbo)
*   KSC_C path which value    MIM capacitors (c) and the resistors' parasitic
*                             capacitors (c0 at r0, c1 at r1)
*   KSC_R path value          each resistor's small-signal resistance: two
*                             replicas at its own operating point, one end
*                             0.5 mV above and one 0.5 mV below (value = the
*                             difference of their currents, for 1 mV)
@LIB@
.include "@ROOT@/blocks/sh_core/sh_core.spice"
.include "@ROOT@/blocks/opamp/opamp.spice"
.include "@ROOT@/blocks/vi/vi.spice"
.temp @TEMP@
.option savecurrents=0 klu
Vdd vdd 0 @VDD@
Vclk clk 0 dc @VDD@
@TOP@
Evb vcmb 0 vcm 0 1
Vop vcmb outp 0
Von vcmb outn 0
.nodeset v(xdut.xoa.y)=0.7 v(xdut.xoa.vcmfb)=0.65 v(xdut.xoa.x1a)=0.6 v(xdut.xoa.x1b)=0.6
* resistor replicas
@REPLICAS@
.control
op
@ECHO@
echo KSC_DONE
.endc
.end
