* bias -- constant-gm (beta-multiplier) current reference with start-up; pbias for 10 uA units of pfet_01v8_lvt 4 x W12/L2.
* Core: MN1 (1x, diode) and MN2 (4x) nfet_01v8_lvt W4/L1, RS res_high_po_0p35 (L 7 um)
* in MN2's source; pMOS mirror MP1 (diode) / MP2 pfet_01v8_lvt 4 x W12/L2 (L 2 um: the
* op-amp tail mirrored from pbias needs the low gds, see blocks/opamp).
* gm(MN1) = 2(1 - 1/sqrt(4))/RS = 1/RS, independent of supply and (to
* first order) of process: the current rises when mobility falls (ss, hot),
* which holds the op-amp's gm, and so its GBW, constant.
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
XMN2 pbias nbias rs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=4 mult=4
XRS rs vss vss sky130_fd_pr__res_high_po_0p35 l=7
XMS1 pbias st vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XMS2 st vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XMS3 st nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
.ends bias
