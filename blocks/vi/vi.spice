* vi -- balanced V/I converter: two matched sky130 xhigh_po (2 kohm/sq) poly resistors.
* Outputs sit at a virtual ground at VCM = 0.75 V; inputs are VCM +/- Vin,
* full scale Vin = 0.25 V per side -> +/-20 uA per side, so R = 12.5 kohm.
*
* Device: sky130_fd_pr__res_xhigh_po_2p85 (W = 2.85 um, the kit's fixed-width
* subcircuit; Magic's ext2spice emits this name with l= only, and netgen
* treats it as a different class from the generic ..._res_xhigh_po w= l=).
* Chosen over _1p41 for matching: Pelgrom 4.64 %um/sqrt(WL) gives sigma
* 0.93 % on the pair at 2.85 x 17.4 (1.9 % at 1.41 x 8.43).
* L = 17.4 um (body, single straight segment).
* Measured: ngspice-45, combined sky130.lib.spice tt, 27 C, 0.25 V across,
* body at 0 V: R = 12502.0 ohm (+0.02 % from 12.5 k) with the first terminal
* high, 12500.4 ohm with the second terminal high.
*
* pins: inp inn = inputs, outp outn = outputs (virtual ground),
*       vss = resistor body / substrate (guard ring)
.subckt vi inp inn outp outn vss
XR1 inp outp vss sky130_fd_pr__res_xhigh_po_2p85 l=17.4
XR2 inn outn vss sky130_fd_pr__res_xhigh_po_2p85 l=17.4
.ends vi
