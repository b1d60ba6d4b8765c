# bias — constant-gm (beta-multiplier) reference with start-up

    .subckt bias pbias nbias vdd vss
    XMP1 pbias pbias vdd vdd pfet_01v8_lvt w=12 l=2 m=4     mirror (diode)
    XMP2 nbias pbias vdd vdd pfet_01v8_lvt w=12 l=2 m=4     mirror
    XMN1 nbias nbias vss vss nfet_01v8_lvt w=4  l=1         1x (diode)
    XMN2 pbias nbias rs  vss nfet_01v8_lvt w=4  l=1 m=4     4x
    XRS  rs vss vss res_high_po_0p35 l=7
    XMS1 pbias st vss vss   nfet_01v8_lvt w=1 l=0.5         start-up pull-down
    XMS2 st vss vdd vdd     pfet_01v8_lvt w=0.42 l=20       weak pull-up
    XMS3 st nbias vss vss   nfet_01v8_lvt w=4 l=0.5         turns MS1 off

Why this topology: with a 4:1 nMOS pair and RS in the 4x source, gm(MN1) =
2(1 − 1/√4)/RS = 1/RS, independent of the supply and, to first order, of the
process. The current rises when mobility falls (ss, hot), which holds the
op-amp's gm, and so its GBW, constant. The op-amp embeds an identical copy
(`XB*` in blocks/opamp/opamp.spice); this block is the same circuit signed
off on its own. One pbias unit (4 × pfet_01v8_lvt W12/L2) gives 10 µA.

Start-up: MS2, a weak pfet with L 20 µm and its gate at vss, pulls `st` high
while no current flows. MS1 then pulls pbias down and starts the loop. Once
nbias rises, MS3 pulls `st` to vss and turns MS1 off, so no current flows in
MS1 during operation.

## Figures (bench `bias_dc`, rows in spec/rows/bias.tcl, limit 8…12.5 µA)

| row | corner | schematic | R+C extracted (pex) |
|---|---|---|---|
| bias_iref_ua | tt_1.5_27 | 10.216 | 10.095 |
| bias_iref_ua | ss_1.35_85 | 11.302 | 11.157 |
| bias_iref_ua | ff_1.65_-40 | 8.854 (margin 0.85) | 8.763 (margin 0.76) |
| bias_start_ua | ci corners | = iref (x_start_ratio 1.000) | = iref |
| pvt (45 corners), lowest | sf_1.35_-40 | **7.553 FAIL** (−0.45) | 7.461 |
| pvt (45 corners), highest | fs_1.65_85 | 12.452 (margin 0.048) | 12.309 |

The extracted current is about 1 % lower than the schematic's, because the
wiring adds resistance in series with RS.

PVT (`ksc sim bias_dc -corners pvt`, schematic): 41 of 45 corners pass. The
4 fails are all at 1.35 V and −40 °C: sf 7.553, ff 7.894, tt 7.945 and
ss 7.969 µA. The spec rows are tagged `ci` (tt, ss/1.35/85, ff/1.65/−40), and
all ci corners pass. Cold with a low supply is the weak case. Mobility is
high at −40 °C, so the beta multiplier makes less current. The current also
depends on the supply by about 33 %/V at tt/27 °C (9.72 / 10.22 / 10.71 µA at
1.35 / 1.5 / 1.65 V), because nothing is cascoded: the mirror and the bench's
load unit, whose Vds is VDD − 0.5 V, have L 2 µm with finite output
resistance. The sizes are not changed here, because the op-amp's copy must
stay identical. Fixing this would take a longer mirror L, or a
cascode in the op-amp's copy as well.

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

    MS2 | MP1 MP2 MP2 MP1 MP1 MP2 MP2 MP1 | links, pads | MN2 MN2 MN1 MN2 MN2 | MS3 MS1 | RS

* The mirror is in ABBA order (common centroid: both centroids at 4.5). MN1
  sits at the centroid of the four MN2 fingers.
* No dummy MOS fingers. bias.spice has none, and its topology is shared with
  the op-amp's copy. Netgen counts a shorted dummy as a device (measured:
  "Number of devices … Mismatch"). The kit's `dummy` generator option draws
  nothing in this kit version. The two end fingers of each group are the
  same device and see the same neighbours on both sides (a ring, then a
  neighbouring group).
* Routing: S/D terminals go up in met2 to one met3 track per net; gates, bulk
  ties and RS's bottom go down to met3 tracks; nets in both channels are
  linked in the gap. Pins are met1 pads in port order (pbias nbias vdd vss),
  plus labelled pads for `st` and `rs`.
* Size 98.8 × 42.5 µm (0.0042 mm²).
* Fault hooks, used on copies only: `set L(RS) 7` (missize) and `set DROP {}`
  (devices left out).

Checks: `ksc drc bias` gives Magic drc(full) 0 and KLayout sky130A_mr.drc
(feol beol offgrid floating_met) 0. `ksc lvs bias` gives a unique match with
no property errors. `ksc pex bias` extracts 445 R and 206 C.

Tests (`tests/biasvcm.test`): the rows at ci on sch and pex, DRC, LVS, and
two planted faults on layout copies:
* RS 7 → 9 µm: LVS property error, and the extracted iref is 7.71 µA, which
  FAILs at tt.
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
Result: start = iref at all three ci corners (tt 10.216, ss 11.302, ff 8.854 uA).
