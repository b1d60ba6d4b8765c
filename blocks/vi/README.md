# vi — balanced V/I converter

Two `res_xhigh_po` (2 kohm/sq) poly resistors. The outputs sit at a virtual
ground at VCM = 0.75 V. The inputs are VCM ± Vin; at full scale, Vin = 0.25 V
per side, which gives ±20 µA per side, so R = 12.5 kΩ.

    .subckt vi inp inn outp outn vss      (vss = resistor body / guard ring)
    XR1 inp outp vss sky130_fd_pr__res_xhigh_po_1p41 l=8.43
    XR2 inn outn vss sky130_fd_pr__res_xhigh_po_1p41 l=8.43

| | |
|---|---|
| W | 1.41 µm (kit fixed width, `_1p41` subcircuit) |
| L | 8.43 µm, one straight segment per resistor |
| R measured | **12494.6 Ω** (−0.04 %) in ngspice-45 with combined `sky130.lib.spice tt`, 27 °C, 0.25 V across, body at 0 V (same for both polarities) |
| R after R+C extraction | 12515.9 Ω (+21 Ω of contact and wiring) |

Device name: Magic's generator (`magic::gencell sky130::sky130_fd_pr__res_xhigh_po_1p41`)
extracts as `sky130_fd_pr__res_xhigh_po_1p41 l=…`, with no `w`. Netgen's sky130
setup treats that name as a different class from the generic
`sky130_fd_pr__res_xhigh_po w= l=`. The schematic therefore uses the `_1p41`
name, which the combined library defines as the generic model with w = 1.41.

Layout (`layout.tcl`, made by the kit's device generator; no kit cells are
copied): R1 and R2 sit side by side in the same orientation at a 3.2 µm pitch,
each in its own generated p+ guard ring. The bottom side of each ring has
mcon+met1 (`viagb 60`), and one met1 strap joins the two: that strap is `vss`.
The pins are the terminal met1 pads, repeated in the top cell and marked with
`port make` in the order inp inn outp outn vss. R1 top = inp, bottom = outp;
R2 top = inn, bottom = outn. There are no dummies.

Flow: `ksc lay vi`, `ksc drc vi` (Magic drc(full): 0; KLayout sky130A_mr.drc
with feol, beol, offgrid and floating_met: 0), `ksc lvs vi` (unique match),
`ksc pex vi`. The planted faults are in `lib/ksc/fault.tcl`, and
`tests/flow.test` tests them.
