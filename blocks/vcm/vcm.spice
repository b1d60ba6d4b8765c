* vcm -- common-mode reference VCM = VDD/3 (0.5 V at 1.5 V) from three matched res_xhigh_po_0p69 units and MIM decoupling.
* Why VDD/3 and not VDD/2: docs/hand.md (hand sh) puts VCM at 0.5 V so the
* VCM-biased nfet_01v8_lvt switches keep ~0.2 V of gate overdrive at
* VDD = 1.35 V (at VDD/2 they have 10 mV); a ratio of VDD keeps the switch
* overdrive (2/3 VDD - Vth) growing with the supply and gives the op-amp's
* pMOS input pair and its tail 0.3 V more headroom than VDD/2.
* Three identical units (res_xhigh_po_0p69, L 56 um, ~162 kohm each) from one
* stripe set: R1+R2 on top, R3 at the bottom, so the ratio is set by matching
* (sigma(VCM)/VCM ~ 0.6 % from the kit's resistor mismatch), not by the
* absolute sheet resistance: ~3.1 uA at 1.5 V.  Output resistance ~108 kohm;
* the MIM (cap_mim_m3_1 12x12 um, ~0.3 pF) to vss holds VCM against the
* gate kicks it sees (it drives MOS gates only: no DC load).
*
* pins: vcm = output, vdd, vss (also resistor body)
.subckt vcm vcm vdd vss
XR1 vdd m1 vss sky130_fd_pr__res_xhigh_po_0p69 l=56
XR2 m1 vcm vss sky130_fd_pr__res_xhigh_po_0p69 l=56
XR3 vcm vss vss sky130_fd_pr__res_xhigh_po_0p69 l=56
XC1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends vcm
