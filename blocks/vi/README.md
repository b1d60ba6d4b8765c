# vi — balanced V/I converter

Two `res_xhigh_po` (2 kohm/sq) poly resistors. The outputs sit at a virtual
ground at VCM = 0.75 V. The inputs are VCM ± Vin; at full scale, Vin = 0.25 V
per side, which gives ±20 µA per side, so R = 12.5 kΩ.

    .subckt vi inp inn outp outn vss      (vss = resistor body / guard ring)
    XR1 inp outp vss sky130_fd_pr__res_xhigh_po_2p85 l=17.4
    XR2 inn outn vss sky130_fd_pr__res_xhigh_po_2p85 l=17.4

| | |
|---|---|
| W | 2.85 µm (kit fixed width, `_2p85` subcircuit) |
| L | 17.4 µm, one straight segment per resistor |
| Matching | Pelgrom 4.64 %·µm/√(WL): σ ≈ 0.93 % on the pair (was 1.9 % with `_1p41`, 1.41 × 8.43 µm); MC `ksc mc vi_dc -runs 30 -seed 7`: vi_match_pct −1.66 … +2.15 %, σ 0.96 % (limit ±3 %) |
| R measured | **12502.0 Ω** (+0.02 %) in ngspice-45 with combined `sky130.lib.spice tt`, 27 °C, 0.25 V across (low terminal and body at 0 V); 12500.4 Ω with the polarity reversed |
| R in the block (0.75–1.0 V on the terminals, body 0 V) | schematic, lay and pexc 12497.1 Ω; R+C extraction 12507.7 Ω (+10.6 Ω of contact and wiring) |

Device name: Magic's generator (`magic::gencell sky130::sky130_fd_pr__res_xhigh_po_2p85`)
extracts as `sky130_fd_pr__res_xhigh_po_2p85 l=…`, with no `w`. Netgen's sky130
setup treats that name as a different class from the generic
`sky130_fd_pr__res_xhigh_po w= l=`. The schematic therefore uses the `_2p85`
name, which the combined library defines as the generic model with w = 2.85.

Layout (`layout.tcl`, made by the kit's device generator; no kit cells are
copied): R1 and R2 sit side by side in the same orientation at a 4.64 µm pitch,
each in its own generated p+ guard ring. The script hard-codes no generated
geometry: it measures the pads, the guard-ring bottom met1 bar and the ring's
outer diffusion edge from the placed instance, and sets the pitch to the ring
width plus 0.49 µm between the two ring diffusions. The bottom side of each ring has
mcon+met1 (`viagb 60`), and one met1 strap joins the two: that strap is `vss`.
The pins are the terminal met1 pads, repeated in the top cell and marked with
`port make` in the order inp inn outp outn vss. R1 top = inp, bottom = outp;
R2 top = inn, bottom = outn. There are no dummies.

Flow: `ksc lay vi`, `ksc drc vi` (Magic drc(full): 0; KLayout sky130A_mr.drc
with feol, beol, offgrid and floating_met: 0), `ksc lvs vi` (unique match),
`ksc pex vi`. The planted faults are in `lib/ksc/fault.tcl`, and
`tests/flow.test` tests them.
