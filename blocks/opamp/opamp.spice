* opamp -- fully balanced two-stage Miller op-amp, pMOS input, M3-M4 series common-mode detector CMFB, own beta-multiplier bias (copy of blocks/bias: 8:1, n-diffusion RS).
*
* pins: inp inn = inputs, outp outn = outputs (outp - outn = A (inp - inn)),
*       vcm = common-mode reference (from blocks/vcm, VDD/3 = 0.5 V at 1.5 V), vdd, vss
*
* Multi-finger devices are written w = one finger, m = fingers, mult = m:
* the layout draws m single-finger devices of that w (netgen adds them),
* ngspice bins the model on the finger's w (with w = total and nf the
* narrow-finger devices pick another bin: XM5 w 2 x 3 read 29 % more current
* than three w = 2 devices), and mult = m scales the kit's mismatch term
* (AGAUSS/sqrt(l w mult)) so Monte Carlo sees the averaged fingers.
*
* ad/as/pd/ps (drain/source junctions, one finger each) are written by
* lib/ksc/geom.tcl (`tclsh lib/ksc/geom.tcl FILE` after any w change),
* never by hand; tests/geom.test holds every MOSFET line to them.
*
* Bias unit: 10 uA = 4 x pfet_01v8_lvt W12/L2 (XBMP1); L = 2 um for every
*   pbias source: the tail's gds couples the input CM (half the output CM
*   in the closed configuration) into stage 1 as positive CM feedback; at
*   L = 1 this cut the CM loop gain to ~30 dB.
* Stage 1: XM1A/XM1B pfet_01v8_lvt 8 x W6/L0.6 per side, tail XM0 6 units
*   (60 uA), nfet_01v8_lvt loads XM5A/XM5B (3 x XMD1) driven by the CMFB.
* Stage 2: XM6A/XM6B nfet_01v8_lvt 8 x W5/L0.5, sources XM7A/XM7B 13 units
*   (130 uA) each.  Miller XCCA/XCCB cap_mim_m3_1 13x13 um (~0.34 pF) with
*   nulling resistors XRZA/XRZB res_high_po_0p35 L 4 um (zero near gm6/CL).
* CMFB (chapter Fig. 4.6/4.7): XM3 and XM4, two matched nfet_01v8_lvt
*   (W 0.42 L 5, gates at vdd: the largest overdrive on hand) in series from
*   outp to outn, in triode; equal currents make their midpoint y the output
*   common mode, lowered by d^2/(2 Veff) at a differential swing of 2d
*   (common mode only; 85 mV at vod = 0.5 V, tt).  XCD3/XCD4 (MIM 12x12 um)
*   bypass the detector.  y vs vcm: XMC1/XMC2 (tail XMCT, 2 units), XMD1 ->
*   vcmfb -> XM5.
*   PSRR: the detector's gates at vdd couple supply ripple into y through
*   their gate-channel capacitance (measured: with only XM3/XM4's gate
*   terminal on the rippled supply the output CM ripple is the whole
*   29.6 dB figure at ss); L 10 -> 5 halves that capacitance and XCD
*   12x12 um divides it further: 28 -> 38 dB at ss.
*   CM loop gain: XMC1/XMC2 4 x W6/L0.5 (was 2 x): at 10 uA per side the
*   wider pair sits deeper in weak inversion, gm/I up: 37 -> 45 dB at ss.
*   XCD 8 -> 12 um: the extracted y node carries ~0.2 pF of wiring, which
*   with 8x8 um bypass caps left d = y/vocm ~ 0.6 above the detector's
*   corner and cost the CM loop ~6 deg (extracted).
* Dummies XDP1/XDP2 (pair) and XDN1/XDN2 (XM5/XM6 array): layout ends.
.subckt opamp inp inn outp outn vcm vdd vss
* ---- bias (as blocks/bias/bias.spice)
XBMP1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 m=4 mult=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XBMP2 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 m=4 mult=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XBMN1 nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBMN2 pbias nbias rs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBRS1 rs rs1 vss sky130_fd_pr__res_generic_nd w=1 l=46
XBRS2 rs1 vss vss sky130_fd_pr__res_generic_nd w=1 l=46
XBMS1 pbias st vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBMS2 st vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMS3 st nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- stage 1
XM0 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 m=24 mult=24 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1A x1a inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.6 m=8 mult=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1B x1b inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.6 m=8 mult=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
* dummies at both ends of the interdigitated input pair (layout), all terminals at vdd
XDP1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDP2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM5A x1a vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5B x1b vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- stage 2
XM6A outp x1a vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6B outn x1b vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
* dummies at both ends of the interdigitated XM5/XM6 array (layout), all terminals at vss
XDN1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDN2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM7A outp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 m=52 mult=52 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM7B outn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 m=52 mult=52 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRZA x1a za vss sky130_fd_pr__res_high_po_0p35 l=5
XRZB x1b zb vss sky130_fd_pr__res_high_po_0p35 l=5
XCCA za outp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCCB zb outn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* ---- CMFB: M3-M4 series detector, bypass caps, error amplifier
XM3 outp vdd y vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4 outn vdd y vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCD3 outp y sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCD4 outn y sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XMCT ctail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 m=8 mult=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMC1 vcmfb y ctail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 m=4 mult=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMC2 cd2 vcm ctail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 m=4 mult=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMD1 vcmfb vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2 cd2 cd2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends opamp
