* opamp -- fully balanced two-stage Miller op-amp, pMOS input, M3-M4 series common-mode detector CMFB, own constant-gm bias.
*
* pins: inp inn = inputs, outp outn = outputs (outp - outn = A (inp - inn)),
*       vcm = common-mode reference (from blocks/vcm), vdd, vss
*
* Stage 1: XM1A/XM1B pfet_01v8_lvt input pair (W 5 x 8, L 0.5), tail XM0
*   (6 bias units = 60 uA), nfet_01v8_lvt loads XM5A/XM5B (3 x XMD1) whose
*   gates are the CMFB node vcmfb.
* Stage 2: XM6A/XM6B nfet_01v8_lvt common source (W 5 x 6, L 0.3), loads
*   XM7A/XM7B (13 units = 130 uA each).  Miller XCCA/XCCB cap_mim_m3_1
*   10x10 um (~0.2 pF) with nulling resistors XRZA/XRZB res_high_po_0p35
*   L 7 um, which put the LHP zero near the output pole (+10 deg of PM).
* CMFB (chapter Fig. 4.6/4.7): XM3 and XM4, two matched pfet_01v8_lvt
*   (W 1 L 4, gates at vss, well at y) in series from outp to outn, in
*   triode; equal and opposite currents make their midpoint y the output
*   common mode.  A triode pfet conducts more at the higher output, which
*   pulls y toward it (150 mV CM error at vod = 0.5 V measured with XM3/XM4
*   alone); XM3N/XM4N (weak nfet_01v8_lvt W 0.42 L 6, gates at vdd) in
*   parallel have the opposite curvature and cancel it to < 25 mV.
*   XCD3/XCD4 (MIM 8x8 um) bypass the detector so it adds no pole to the CM
*   loop.  y is compared with vcm by XMC1/XMC2 (tail XMCT, 2 units); XMD1
*   (diode, y side) gives vcmfb: y up -> vcmfb down -> XM5 less current ->
*   stage-1 outputs up -> XM6 more current -> outputs down.
* Bias: XB* is the beta multiplier of blocks/bias (same devices): one unit
*   = pfet_01v8_lvt W16/L1 at pbias ~ 10 uA (9..11 uA over the ci corners).
.subckt opamp inp inn outp outn vcm vdd vss
* ---- bias (as blocks/bias/bias.spice)
XBMP1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1
XBMP2 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1
XBMN1 nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
XBMN2 pbias nbias rs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=4
XBRS rs vss vss sky130_fd_pr__res_high_po_0p35 l=7
XBMS1 pbias st vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XBMS2 st vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XBMS3 st nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
* ---- stage 1
XM0 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 m=6
XM1A x1a inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=8
XM1B x1b inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=8
XM5A x1a vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=3
XM5B x1b vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=3
* ---- stage 2
XM6A outp x1a vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3 m=6
XM6B outn x1b vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3 m=6
XM7A outp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 m=13
XM7B outn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 m=13
XRZA x1a za vss sky130_fd_pr__res_high_po_0p35 l=7
XRZB x1b zb vss sky130_fd_pr__res_high_po_0p35 l=7
XCCA za outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCCB zb outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* ---- CMFB: M3-M4 series detector, bypass caps, error amplifier
XM3 outp vss y y sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XM4 outn vss y y sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XM3N outp vdd y vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6
XM4N outn vdd y vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6
XCD3 outp y sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCD4 outn y sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XMCT ctail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 m=2
XMC1 vcmfb y ctail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=2
XMC2 cd2 vcm ctail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=2
XMD1 vcmfb vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XMD2 cd2 cd2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
.ends opamp
