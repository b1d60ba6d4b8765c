# vcm — VDD/3 common-mode reference

    .subckt vcm vcm vdd vss
    XR1A vdd n1 vss res_xhigh_po_0p69 l=28    \ leg 1  (vdd..m1)
    XR1B n1 m1  vss res_xhigh_po_0p69 l=28    /
    XR2A m1 n2  vss res_xhigh_po_0p69 l=28    \ leg 2  (m1..vcm)
    XR2B n2 vcm vss res_xhigh_po_0p69 l=28    /
    XR3A vcm n3 vss res_xhigh_po_0p69 l=28    \ leg 3  (vcm..vss)
    XR3B n3 vss vss res_xhigh_po_0p69 l=28    /
    XRD1 vss vss vss ... l=28 ; XRD2 (dummies, all terminals to vss)
    XC1  vcm vss cap_mim_m3_1 w=12 l=12       decoupling, ~0.3 pF

Why VDD/3: see the comment in `vcm.spice` and docs/hand.md. At 1.35 V the
VCM-biased nfet_01v8_lvt switches keep ~0.2 V of overdrive, and the op-amp's
pMOS input pair keeps its headroom. The ratio comes from equal units, so it
depends on matching, not on the sheet resistance. The divider draws 2.8 µA at
tt (2.5 µA at 1.35 V/−40 °C, 3.1 µA at 1.65 V/85 °C). Its output resistance
is ~110 kΩ, and the MIM holds VCM against gate kicks (the load is MOS gates
only).

Change in this sign-off: the three L = 56 µm units became six L = 28 µm units
(two in series per leg) plus two dummies. The pins and VCM are unchanged.
Splitting each leg lets the layout be common-centroid (below). The op-amp
benches include this file, and their VCM is unchanged (ratio by construction).
Netgen merges each series pair ("Merged 4 series devices") before comparing.

## Figures (bench `vcm_dc`, rows in spec/rows/vcm.tcl)

| row (limit) | corner | schematic | R+C extracted (pex) |
|---|---|---|---|
| vcm_v (0.44…0.56 V) | tt_1.5_27 | 0.50013 | 0.50017 |
| | ss_1.35_85 | 0.45011 (margin 10.1 mV) | 0.45014 |
| | ff_1.65_-40 | 0.55016 (margin 9.8 mV) | 0.55020 |
| vcm_ratio_pct (±1 %) | tt_1.5_27 | +0.0088 | +0.0112 |
| | ss_1.35_85 | +0.0079 | +0.0103 |
| | ff_1.65_-40 | +0.0097 | +0.0120 |
| pvt (45), vcm_v | worst: tt_1.65_85 / any 1.35 V | 0.55016 / 0.45011 (all 45 pass) | 0.55020 / 0.45014 |
| pvt (45), vcm_ratio_pct | worst: tt_1.65_85 | +0.0097 (all 45 pass) | +0.0120 |

* The vcm_v margin is about 10 mV at the supply ends, by construction. The
  row allows VDD/3 ± 10 mV, so the limit is set by the supply, not by the
  block.
* Mismatch (tt_mm, 30 runs, seed 7, a run by hand; the rows have no mc mode):
  σ(vcm_ratio_pct) = 0.26 % of VDD, mean +0.011 %. The ±1 % limit is 3.8 σ
  away.
* Extraction adds about +0.003 % (wiring resistance in the legs).

## Layout (`layout.tcl`)

The method is the op-amp's. The devices are read from `vcm.spice`. Each unit
is a kit-generated (`magic::gencell`) res_xhigh_po_0p69 in its own p+ guard
ring (to vss). One row:

    RD1 | R1A R2A R3A R3B R2B R1B | RD2 | links, pads | C1 (MIM)

* Each leg has one unit on each side of the same centre line (common
  centroid), so a linear sheet-resistance gradient cancels in VCM/VDD.
* Every active unit has a unit beside it on each side. The dummies are in
  the schematic too. The kit's `dummy` option draws nothing in this kit
  version.
* Routing: resistor tops go up in met2 to met3 tracks; bottoms and guard
  bars go down to met3 tracks. The MIM top plate (vcm) goes through met4 and
  via3; its bottom plate (met3) goes to the vss track.
* Pins are met1 pads in port order (vcm vdd vss), plus a labelled pad for
  `m1`.
* Size 52.4 × 44.8 µm (0.0023 mm²).
* Fault hooks, used on copies only: `set L(R3A) 28` (missize) and
  `set DROP {}`.

Checks: `ksc drc vcm` gives Magic drc(full) 0 and KLayout 0. `ksc lvs vcm`
gives a unique match with no property errors. `ksc pex vcm` extracts 188 R
and 21 C.

Tests (`tests/biasvcm.test`): the rows at ci on sch and pex, DRC, LVS, and a
planted fault on a layout copy: R3A is lengthened from 28 to 35 µm. LVS
reports a property error (merged l 63 vs 56), and the extracted netlist gives
vcm_ratio_pct +2.68 %, which FAILs.
