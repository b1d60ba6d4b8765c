* bias -- beta-multiplier current reference with start-up; pbias for 10 uA units of pfet_01v8_lvt 4 x W12/L2.
* Core: MN1 (1x, diode) and MN2 (8x) nfet_01v8_lvt W4/L1, RS = two res_generic_nd
* W1/L46 in series (XRS1, XRS2; 11.8 kohm at 27 C) in MN2's source; pMOS mirror MP1
* (diode) / MP2 pfet_01v8_lvt 4 x W12/L2 (L 2 um: the op-amp tail mirrored from
* pbias needs the low gds, see blocks/opamp).
* I RS = Vgs(MN1) - Vgs(MN2): near weak inversion n VT ln(8), a PTAT voltage
* (x 1.54 from -40 to 85 C) over RS.  RS is n+ diffusion for its positive
* temperature coefficient (+19.5 % over -40..85 C, measured; high_po +5.6 %,
* xhigh_po 0 %), which cancels most of the PTAT rise: 1.15x over temperature
* instead of 1.36x with high_po.  W = 1 um, not the minimum 0.42: the narrow
* diffusion resistor's width follows the MOS corner (measured: 1.25x
* ss/ff spread at W 0.42, 1.08x at W 1).  K = 8, not 4: the mirror's
* Vds(MP2) and Vds(MN2) follow VDD, and a ratio error e moves the current by
* ln(1 + e)/ln K; 8:1 cuts the supply term from 10 % to 7 % (1.35..1.65 V).
* Spread over the 45 pvt corners (measured, bench bias_dc): 8.58..11.59 uA,
* 1.35x, against 7.55..12.45 uA (1.65x) of the first design (4:1, high_po).
* Start-up: MS2 (weak pfet, L 20 um, gate at vss) pulls node st high while no
* current flows; MS1 then pulls pbias down and starts the loop; once nbias
* rises MS3 pulls st to vss and MS1 is off (no current in MS1 in operation).
*
* pins: pbias = gate of the pfet current sources (10 uA per unit of 4 pfet_01v8_lvt W12/L2),
*       nbias = gate of MN1 (10 uA per nfet W4/L1 unit), vdd, vss
.subckt bias pbias nbias vdd vss
XMP1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 m=4 mult=4
XMP2 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 m=4 mult=4
XMN1 nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
XMN2 pbias nbias rs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=8 mult=8
XRS1 rs rs1 vss sky130_fd_pr__res_generic_nd w=1 l=46
XRS2 rs1 vss vss sky130_fd_pr__res_generic_nd w=1 l=46
XMS1 pbias st vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XMS2 st vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XMS3 st nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
.ends bias
