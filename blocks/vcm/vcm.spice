* vcm -- common-mode reference VCM = VDD/3 (0.5 V at 1.5 V) from six matched res_xhigh_po_0p69 units and MIM decoupling.
* Why VDD/3 and not VDD/2: docs/hand.md (hand sh) puts VCM at 0.5 V so the
* VCM-biased nfet_01v8_lvt switches keep ~0.2 V of gate overdrive at
* VDD = 1.35 V (at VDD/2 they have 10 mV); a ratio of VDD keeps the switch
* overdrive (2/3 VDD - Vth) growing with the supply and gives the op-amp's
* pMOS input pair and its tail 0.3 V more headroom than VDD/2.
* Six identical units (res_xhigh_po_0p69, L 28 um, ~84 kohm each), two in
* series per leg: R1A+R1B and R2A+R2B on top, R3A+R3B at the bottom, so the
* ratio is set by matching (sigma(VCM)/VCM ~ 0.6 % from the kit's resistor
* mismatch), not by the absolute sheet resistance: ~3 uA at 1.5 V.  Two
* units per leg let the layout place them in common-centroid order
* R1A R2A R3A R3B R2B R1B (the three legs share one centroid).
* Output resistance ~110 kohm; the MIM (cap_mim_m3_1 12x12 um, ~0.3 pF)
* to vss holds VCM against the gate kicks it sees (it drives MOS gates
* only: no DC load).
*
* pins: vcm = output, vdd, vss (also resistor body)
.subckt vcm vcm vdd vss
XR1A vdd n1 vss sky130_fd_pr__res_xhigh_po_0p69 l=28
XR1B n1 m1 vss sky130_fd_pr__res_xhigh_po_0p69 l=28
XR2A m1 n2 vss sky130_fd_pr__res_xhigh_po_0p69 l=28
XR2B n2 vcm vss sky130_fd_pr__res_xhigh_po_0p69 l=28
XR3A vcm n3 vss sky130_fd_pr__res_xhigh_po_0p69 l=28
XR3B n3 vss vss sky130_fd_pr__res_xhigh_po_0p69 l=28
* dummy units at both ends of the row (all terminals to vss): every
* active unit has a unit beside it on each side
XRD1 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=28
XRD2 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=28
XC1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends vcm
