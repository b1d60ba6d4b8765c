* vcm -- common-mode reference VCM = VDD/2 from two matched res_xhigh_po_0p35 (kit) and MIM decoupling.
* The switches and the op-amp see VCM = VDD/2, centred in the 1.35..1.65 V
* supply so both the pMOS input pair and the nMOS second stage keep headroom.
* R = 2 x 200 kohm (2 kohm/sq, W 0.35 um, L 35 um): 3.75 uA at 1.5 V.
* Output resistance 100 kohm; the MIM (cap_mim_m3_1 10x10 um, ~0.2 pF) to
* vss holds VCM against the kick of the gates it drives (the load is only
* MOS gates: no DC current is drawn).
*
* pins: vcm = output, vdd, vss (also resistor body / guard ring)
.subckt vcm vcm vdd vss
XR1 vdd vcm vss sky130_fd_pr__res_xhigh_po_0p35 l=38.5
XR2 vcm vss vss sky130_fd_pr__res_xhigh_po_0p35 l=31.5
XC1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends vcm
