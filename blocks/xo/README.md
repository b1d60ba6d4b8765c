# xo — 20 MHz Pierce crystal oscillator

`xo.spice` pins: `xin xout en clk pb vdd vddb vss` (crystal terminals, enable,
clock out, bias test/trim node — leave open, amplifier supply, buffer supply, ground).

## Crystal and package (tests/fixtures/xtal_20m.spice, bench elements only)
- KSS/Kyocera CX2520SB 20.000 MHz fundamental AT-cut (datasheet as published at
  dtsheet.com/doc/2511032): R1 max 100 ohm (20-39.999 MHz), CL 8 pF,
  drive level 10 uW typ, 100 uW max.
- The datasheet gives neither C1 nor C0. Worked out, not published: C1 = 3.0 fF and C0 = 3.0 pF, the worst-case ends
  of Microchip's crystal requirement table for 12-20 MHz (CM 1.3-3.2 fF,
  CSHUNT <= 3 pF). L1 = 21.1143 mH puts the load resonance at CL = 8 pF on 20.000 MHz.
- Package pin: bond wire 1.42 nH from the round-wire formula (25 um Au, 1.5 mm),
  plus 0.6 nH of lead, 0.1 ohm. Chip-side 0.5 pF and board-side 1.0 pF are this
  project's own assumptions, not published figures.
  Every crystal pin and every supply (vdd, vddb, vss) goes through one.
- `xtal_20m_s` adds a source across L1 that circulates the seed current during
  the operating point and steps to 0 at t = 0+. That gives the inductor an initial current. With `uic`,
  ngspice would honour an inductor's `ic=`, but `uic` also zeroes the bias.

## Circuit (hand xo)
- Amplifier: a current-starved complementary inverter. Mn (nfet_01v8_lvt 80/0.25)
  and Mp (pfet_01v8_lvt 120/0.35) share a tail current from Mt (12 x Mb).
  Cbp (MIM 10 pF) holds the tail at AC, so gm = gmn + gmp from one current. Because the
  tail fixes the average current, the amplitude limits without extra supply current.
  A first version with an AC-coupled Mp instead of a tail went class-AB at full swing:
  320 uA and 192 uW of drive at tt.
- Bias: a beta multiplier (MN2 = 8 x MN1, Rs = xhigh_po 0.35 x 1.75 um) with start-up.
  Rs was 1.9 um until the layout: on the R+C extracted view the bias current came out
  4 % low (Magic's extresist puts ~120 ohm on each xhigh_po contact head, on top of the
  model's own head resistance, plus the routing) and ss Rneg/ESR fell to 2.97. 1.75 um
  is the smallest step that meets 3x on the extracted view at ss (3.15); l = 1.8 gives 3.09.
  Its gm is roughly constant, which is what Rneg needs: the ss-hot current
  rises and ff-cold falls. en = 0 pulls pb to vdd and turns the start-up off
  (the start-up pull-up is fed from en).
- Feedback bias Rf: res_xhigh_po_0p35, 50 um (~290 kohm).
- Load: CLi = CLo = MIM 12.86 pF each, drawn as 9 x 26.54 um squares (the kit's MIM
  generator stops at 30 um; same C as one 80 x 80 um). Cbp: 9 x 23.21 um (= 70 x 70 um).
- Buffer: xout is AC-coupled (MIM 0.2 pF) into a NAND(xa, en) that Rs self-biases
  at its own trip point, then three inverters on their own supply vddb. With en = 0, clk = 0
  and the buffer draws no static current.
- Decoupling: MIM 1.8 pF on vdd and on vddb. Without it, the 2 nH bond wires ring
  with the buffer edges and the transient crawls.

## Benches
- `xo_negres`: AC impedance across the board-side crystal pads, with C0 and the package
  included and the motional arm removed; ratio = -Re Z(20 MHz) / 100 ohm. The
  sweep adds or takes current at pb within one `.control` loop and prints
  supply current and ratio per point (lines starting `sweep:`).
- `xo_kick -cycles 40`: a describing-function search for the equilibrium motional
  current (three 20-cycle runs and a secant), then the run seeded there and one seeded 20 % low.
- `xo_jitter`: `.noise` with the arm opened gives the block's input-referred density at
  20 MHz. An E source in series with xin carries unit trnoise (NT = 0.5 ns, 1 GHz
  band) scaled to that density. Period jitter is measured over @CYCLES@-7 periods, and a
  noiseless run gives the numerical floor.

## Measured (schematic, ci corners; each figure from its ngspice run)
| figure | tt_1.5_27 | ss_1.35_85 | ff_1.65_-40 | limit |
|---|---|---|---|---|
| xo_negres_ratio | 3.79 | 3.36 | 4.17 | >= 3 |
| clock_mhz | 20.00129 | 20.00126 | 20.00145 | 20 +/- 100 ppm |
| xo_duty_pct | 50.34 | 49.56 | 50.97 | 45..55 |
| xo_current_ua | 179.7 | 169.7 | 181.2 | <= 300 |
| xo_buf_ua | 6.5 | 4.1 | 10.6 | <= 40 |
| xo_drive_uw | 39.1 | 38.3 | 38.9 | <= 100 |
| xo_env_drift_ppm /cycle | 2.0 | 1.9 | 2.2 | +/-100 |
| xo_env_conv_pct | 1.08 | 1.04 | 1.28 | +/-3 |
| xo_jitter_ps (23 periods) | 5.18 (floor 3.80) | not run | not run | <= 10 |
| halved-width fault ratio | 2.40 | 2.10 | 2.67 | must FAIL |

The clock sits +63..+73 ppm high: the load is a little under 8 pF because the MIM
caps were trimmed for Rneg. That leaves 27 ppm of the row's +/-100 ppm, which does
NOT cover the crystal's own +/-50 ppm tolerance. With 85 x 85 um caps the offset
drops to about +45 ppm, but ss Rneg/ESR then falls below 3 at this current.
Phase 2's load-capacitor trim is the fix. The bias sweep at ss shows that one step below
the design point fails 3x.

Seeding saves a lot. The envelope time constant is about 5.5e3 cycles, and a cold start from 1 nA
is estimated (not simulated) at about 9e4 cycles, roughly 2e3 times the 40 seeded cycles.

## Layout (`layout.tcl`, 2026-12-16)
- Generator in the style of blocks/opamp/layout.tcl: devices read from xo.spice, all from
  `magic::gencell`; MOS wider than 10 um split into 10 um fingers (Mt 6, Mp 12, Mn 8,
  MN2 2 x 8), each in its own guard ring; one row: vdd pfets | nfets | vddb pfets | CLo |
  pads + links | CLi Cbp | resistors | Ca Cda Cdb. met3 tracks above (drains, sources,
  top plates) and below (gates, ties, bottom plates). xin, xout, vt, vss tracks 2.8 um;
  load-cap bottom plates through 3-via stubs; MIM vss top plates by 2 um met4 straps
  and a met4 band straight onto the vss track. Each of these was worth a few % of Rneg on
  the extracted view (series R in the crystal loop).
- Clock shield: vss is the first top track, clk the next, a second vss met3 line runs
  above clk and met3 end caps join them: vss on both sides over 100 % of the 295 um
  clk route. Only the buffer's own nets (s1..s3, vddb) cross under clk in met2; the
  links sit right of the pads for that reason. `shield.tcl` (xoshield::check) finds it.
- `bin/ksc drc xo`: Magic 0, KLayout 0. `bin/ksc lvs xo`: unique match (30 devices,
  17 nets after parallel merging).
- `xo_negres -view pex` (ci): tt 3.57, ss 3.15, ff 3.96 (supply 211 / 178 / 223 uA;
  pull +38 / +30 / +41 ppm, i.e. ~15 ppm lower than the schematic: pads and tracks add
  ~0.2 pF per side). Schematic with Rs = 1.75: 4.02 / 3.57 / 4.40.
- Hierarchical extract: pexc (C only) was 3.16 at ss with Rs = 1.9; lay 3.30.

## Not done
- xo_jitter at ss and ff. The jitter figure is raw: the noiseless run's numerical
  floor (3.8 ps at a 0.2 ns step) dominates it, so it only bounds the real jitter
  (hand estimate ~0.3 ps). Its runtime in CI is not measured yet.
- xo_kick at ci, schematic (Rs = 1.75) and pex: started, stopped unfinished after 30 / 25 min
  on a loaded machine (about 8 min per simulated us per corner; a run is 7 us). Only the
  equilibrium search finished: motional current 0.888 / 0.880 / 0.881 mA (pex tt/ss/ff),
  0.911 / 0.904 / 0.906 mA (sch), i.e. drive ~39-41 uW at R1 = 100 ohm.
- The Measured table above is for Rs = 1.9 um; xo_negres at Rs = 1.75 is in the layout section.
- The cold-start transient and the 45-corner pvt run.
