# bias — beta-multiplier current reference (8:1, n-diffusion RS) with start-up

    .subckt bias pbias nbias vdd vss
    XMP1 pbias pbias vdd vdd pfet_01v8_lvt w=12 l=2 m=4     mirror (diode)
    XMP2 nbias pbias vdd vdd pfet_01v8_lvt w=12 l=2 m=4     mirror
    XMN1 nbias nbias vss vss nfet_01v8_lvt w=4  l=1         1x (diode)
    XMN2 pbias nbias rs  vss nfet_01v8_lvt w=4  l=1 m=8     8x
    XRS1 rs  rs1 vss res_generic_nd w=1 l=46                RS, first half
    XRS2 rs1 vss vss res_generic_nd w=1 l=46                RS, second half
    XMS1 pbias st vss vss   nfet_01v8_lvt w=1 l=0.5         start-up pull-down
    XMS2 st vss vdd vdd     pfet_01v8_lvt w=0.42 l=20       weak pull-up
    XMS3 st nbias vss vss   nfet_01v8_lvt w=4 l=0.5         turns MS1 off

Why this topology: a beta multiplier sets I·RS = Vgs(MN1) − Vgs(MN2) with no
reference to the supply. In strong inversion that makes gm(MN1) =
2(1 − 1/√K)/RS (constant gm); at 10 µA with W4/L1 fingers the pair sits near
weak inversion, where I·RS ≈ n·VT·ln K, a PTAT voltage: the temperature
coefficient of RS is then what sets the current's drift (below).

Why these values (from the header of `bias.spice`):
* I·RS = Vgs(MN1) − Vgs(MN2): near weak inversion n·VT·ln 8, a PTAT voltage
  (× 1.54 from −40 to 85 °C) over RS.
* RS is n+ diffusion (two `res_generic_nd` W1/L46 in series, 11.8 kΩ at
  27 °C) for its positive temperature coefficient (+19.5 % over −40…85 °C,
  measured; high_po +5.6 %, xhigh_po 0 %), which cancels most of the PTAT
  rise: 1.15× over temperature instead of 1.36× with high_po.
* W = 1 µm, not the minimum 0.42: the narrow diffusion resistor's width
  follows the MOS corner (measured: 1.25× ss/ff spread at W 0.42, 1.08× at
  W 1).
* K = 8, not 4: the mirror's Vds(MP2) and Vds(MN2) follow VDD, and a ratio
  error e moves the current by ln(1 + e)/ln K; 8:1 cuts the supply term from
  10 % to 7 % (1.35…1.65 V).
* Spread over the 45 pvt corners: 8.58…11.59 µA (1.35×), against
  7.55…12.45 µA (1.65×, 4 corners failing) of the first design (4:1,
  high_po L 7).

The op-amp embeds an identical copy
(`XB*` in blocks/opamp/opamp.spice); this block is the same circuit signed
off on its own. One pbias unit (4 × pfet_01v8_lvt W12/L2) gives 10 µA.

Start-up: MS2, a weak pfet with L 20 µm and its gate at vss, pulls `st` high
while no current flows. MS1 then pulls pbias down and starts the loop. Once
nbias rises, MS3 pulls `st` to vss and turns MS1 off, so no current flows in
MS1 during operation.

## Figures (bench `bias_dc`, rows in spec/rows/bias.tcl, limit 8…12.5 µA)

| row | corner | schematic | R+C extracted (pex) |
|---|---|---|---|
| bias_iref_ua | tt_1.5_27 | 10.230 | 9.693 |
| bias_iref_ua | ss_1.35_85 | 10.810 | 10.248 |
| bias_iref_ua | ff_1.65_-40 | 9.490 (margin 1.49) | 8.995 (margin 0.995) |
| bias_start_ua | ci corners | = iref | = iref |
| pvt (45 corners), lowest | sf_1.35_-40 | 8.579 (margin 0.58) | 8.088 (margin 0.088) |
| pvt (45 corners), highest | ss_1.65_85 | 11.586 (margin 0.91) | 10.994 |

All 90 rows pass at the 45 pvt corners, schematic and extracted
(`ksc sim bias_dc -corners pvt`, and `-view pex`). At tt/27 °C the current
is 9.829 / 10.230 / 10.624 µA at 1.35 / 1.5 / 1.65 V (schematic).

The extracted current is about 5 % lower than the schematic's: the extracted
network adds about 0.54 kΩ in series with RS (11.8 kΩ), almost all of it
at the four diffusion-resistor terminals (about 120 Ω each: the n+ end and
its licons, 185 Ω per contact in the kit's extraction rules), which the
schematic's resistor model does not carry; the wiring itself adds tens of Ω.
The low pvt corner (sf, 1.35 V, −40 °C) keeps 0.09 µA margin extracted.

Start-up row: the bench ramps VDD from 0 V with every node at 0 V (uic).
Pbias therefore begins below VDD and the loop starts even without MS1
(measured: with MS1 removed, the extracted netlist still gives 10.2 µA at
every ci corner). The row cannot see a missing start-up. LVS does see it: the
test removes MS1 from a layout copy. Forced into the zero state (pbias = VDD,
nbias = 0, VDD already up), the circuit without MS1 decays (nbias
0.24 → 0.14 V in 20 µs), and with MS1 it settles at nbias 0.606 V in < 0.1 µs.
A start row from that state would catch a missing start-up. The row text is
frozen, so this is only reported.

## Layout (`layout.tcl`)

The method is the op-amp's. The devices are read from `bias.spice`. Each
finger is a kit-generated (`magic::gencell`) single-finger device in its own
guard ring: p+ to vss around the nfets, n+ to vdd around the pfets. Netgen
merges the fingers back into the schematic's m. One row, left to right:

    MS2 | MP1 MP2 MP2 MP1 MP1 MP2 MP2 MP1 | links, pads | MN2 ×4, MN1, MN2 ×4 | MS3 MS1 | RS1 RS2

* The mirror is in ABBA order (common centroid: both centroids at 4.5). MN1
  sits at the centroid of the eight MN2 fingers.
* RS1 and RS2 are two generated `res_generic_nd` (W 1, L 46, straight), each
  in its own p+ guard ring to vss, side by side at the right end of the row;
  netgen merges the series pair back into the schematic's two resistors. The
  internal node `rs1` has no pad (it is routed through the channels like any
  other net). The 46 µm resistors set the cell height; the met3 tracks above
  the MOS row cross over the resistor bodies.
* No dummy MOS fingers. bias.spice has none, and its topology is shared with
  the op-amp's copy. Netgen counts a shorted dummy as a device (measured:
  "Number of devices … Mismatch"). The kit's `dummy` generator option draws
  nothing in this kit version. The two end fingers of each group are the
  same device and see the same neighbours on both sides (a ring, then a
  neighbouring group).
* Routing: S/D terminals go up in met2 to one met3 track per net; gates, bulk
  ties and the resistors' bottoms go down to met3 tracks; nets in both channels are
  linked in the gap. Pins are met1 pads in port order (pbias nbias vdd vss),
  plus labelled pads for `st` and `rs`.
* Size 116.4 × 60.9 µm (0.0071 mm²).
* Fault hooks, used on copies only: `set L(RS1) 46`, `set L(RS2) 46` (missize) and `set DROP {}`
  (devices left out).

Checks: `ksc drc bias` gives Magic drc(full) 0 and KLayout sky130A_mr.drc
(feol beol offgrid floating_met) 0. `ksc lvs bias` gives a unique match with
no property errors. `ksc pex bias` extracts 575 R and 227 C.

Tests (`tests/biasvcm.test`): the rows at ci on sch and pex, DRC, LVS, and
two planted faults on layout copies:
* RS1 46 → 80 µm: LVS property error (series l 126 against 92), and the
  extracted iref is 6.98 µA, which FAILs at tt.
* MS1 left out: LVS fails.

## Start-up bench (revised by the lead, same session)
The first `bias_dc` started from a 0 V supply ramp with `uic`. That ramp's
displacement currents start the loop even with MS1 removed (10.2 uA without
MS1), so it tested nothing. `bias_start_ua` now starts from the
zero-current state with the supply up (`.ic` pbias = VDD, nbias = 0 V for
the initial point, then released) and reads the current 20 us later; with
MS1 removed the extracted netlist stays at 0.0004 uA (FAIL, tests/biasvcm.test
fault-bias-4). Gear integration: with trap the current in the 0.5 V source
rang +/-40 % sample to sample while every node voltage stood still.
Result: start = iref at all three ci corners (8:1 core with the diffusion RS:
tt 10.230, ss 10.810, ff 9.490 uA schematic).
