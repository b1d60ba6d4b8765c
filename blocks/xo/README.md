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
  current (three 20-cycle runs and a secant; two with `-short`), then the run seeded there and one seeded 20 % low.
  clock_mhz comes from the motional-current zero crossings (10th period to the
  last-but-one); the clk edges over the same window are printed as `x_clk_edge_ppm`.
  In a seeded run the DC levels of xin/xout are still walking to their large-signal values
  (Rf x CL, tau ~ 4 us), which moves the buffer's phase: on a 4 us run at tt (sch)
  the edge count per 0.5 us window fell +73 -> +50 ppm while the crossings stayed at +28..30 ppm.
  Over a 2 us run the edges read +62..73 ppm on the schematic and +6..10 ppm on pex:
  the old "+63..73 ppm" was this walk and not the clock frequency.
- `xo_jitter`: `.noise` with the arm opened gives the block's input-referred density at
  20 MHz. An E source in series with xin carries unit trnoise (NT = 0.5 ns, 1 GHz
  band) scaled to that density. Period jitter is measured over @CYCLES@-7 = 23 periods, and a
  noiseless run gives the numerical floor. If the noise figure is missing the row is
  missing (a failed alter once gave a silent noiseless "PASS" during this work).
- `cold/run.tcl` (long run only, not a spec bench): one transient from a small seed.

## Transient speed (2026-12-16)
The kick used to take ~8 min per simulated us per corner on a loaded machine. Causes, measured
on 1 us seeded runs at tt:
- OpenMP: ngspice evaluates BSIM4 on 2 threads by default (`num_threads`; OMP_NUM_THREADS is
  ignored). On this circuit they gain nothing, and with several corners in parallel on a
  busy machine the threads spin against each other: 2 threads 83 s, 1 thread 6.6-8 s for the
  same 1 us (sch, load ~12). The driver now writes `set num_threads=1` into a .spiceinit in every run folder.
- Solver: the R+C netlist (1598 R, 632 C) costs 13x a schematic step with Spice3 sparse;
  `.option klu` is 1.6x faster (0.3 us: 17.2 s -> 10.5 s). `.noise` does not run under KLU,
  so xo_jitter keeps sparse.
- Steps: on the schematic the LTE of the 2 nH bond wires ringing against the on-chip
  decoupling and the buffer edges set the step (43.6k steps/us at 0.2 ns cap, 1/3 rejected).
  `trtol=20` with a 0.05 ns cap: 21.5k steps/us, frequency/duty/current within 3 ppm / 0.01 % / 0.01 %
  of a 0.01 ns, reltol 1e-5 reference.
- Accuracy (the one that mattered): trapezoidal integration warps the L1-C1 resonance by
  -(w h)^2/12: -53 ppm at 0.2 ns. The old pex run (steps ~0.14 ns) read 37 ppm low against 0.025 ns
  (clk edges over 10 periods; 0.05 ns read 2.6 ppm low, as the formula says).
  The kick run now caps at 0.05 ns (-3.3 ppm bias, stated); search and low runs only measure
  growth (energy averages unchanged to 1e-6) and keep 0.2 ns. Gear at 0.2 ns was 60 ppm off.
- `save` of the measured vectors only.
Result: `bin/ksc sim xo_kick -cycles 40 -corners ci` 38 s wall (sch, 3 jobs, loaded machine),
149 s on pex including the extraction. Before: unfinished after 30 min.

## Measured (ci corners, Rs = 1.75 um; from the ngspice runs of 2026-12-16, xo_kick long form)
| figure | tt sch | ss sch | ff sch | tt pex | ss pex | ff pex | limit | worst margin |
|---|---|---|---|---|---|---|---|---|
| xo_negres_ratio | 4.02 | 3.57 | 4.40 | 3.57 | 3.15 | 3.96 | >= 3 | 0.15 (ss pex) |
| clock, ppm from 20 MHz | +26.8 | +25.1 | +27.8 | +18.3 | +16.8 | +19.4 | +/-100 | 72 ppm (ff sch) |
| (clk edges over the same 2 us) | +62.2 | +62.8 | +72.8 | +9.4 | +6.3 | +10.1 | - | - |
| xo_duty_pct | 50.48 | 49.71 | 51.12 | 49.73 | 49.60 | 50.47 | 45..55 | 3.88 (ff sch) |
| xo_current_ua | 195.5 | 184.8 | 195.9 | 202.3 | 188.8 | 206.9 | <= 300 | 93 (ff pex) |
| xo_buf_ua | 6.3 | 4.0 | 10.3 | 18.2 | 14.0 | 24.6 | <= 40 | 15.4 (ff pex) |
| xo_drive_uw | 41.5 | 40.8 | 40.5 | 39.4 | 38.7 | 38.8 | <= 100 | 58.5 (tt sch) |
| xo_env_drift_ppm /cycle | 1.94 | 1.91 | 3.33 | 2.27 | 2.19 | 2.77 | +/-100 | 96.7 |
| xo_env_conv_pct | 1.04 | 1.01 | 1.93 | 1.27 | 1.24 | 1.62 | +/-3 | 1.07 (ff sch) |
| xo_jitter_ps (23 periods) | 3.04 | 3.32 | 2.86 | 1.22 | 2.04 | 1.06 | <= 10 | 6.7 (ss sch) |
| jitter floor (noiseless run) | 0.63 | 0.33 | 1.17 | 0.36 | 0.35 | 0.41 | - | - |
| input noise en, nV/rtHz | 26.5 | 30.3 | 21.5 | 24.1 | 26.1 | 20.6 | - | - |
| halved-width fault ratio (sch) | 2.55 | 2.24 | 2.81 | | | | must FAIL | |

- Equilibrium motional current (search): sch 0.911 / 0.904 / 0.900 mA, pex 0.888 / 0.881 / 0.880 mA
  (tt/ss/ff); xout swing 0.91 V pp (sch tt), 0.86 V pp (pex tt).
- Frequency: the large-signal transient sits ~22 ppm below the small-signal pull of xo_negres
  (x_pull_ppm sch +51 / +44 / +57, pex +38 / +30 / +41). With the -3 ppm integration bias the
  clock is +20..+31 ppm high: the load is a little under 8 pF. That leaves >= 69 ppm of the
  row's +/-100 ppm, enough for the crystal's own +/-50 ppm tolerance, so no load trim was made
  (a bigger CL costs Rneg, and ss pex has only 0.15 of margin).
- Jitter is one trnoise realization over 23 periods with the floor in it (raw, an upper
  bound); sch and pex differ 1.5-3x for that reason. All are 3x under the limit. The hand
  estimate (kT/C on xout) was 0.3 ps: the trnoise source puts the 20 MHz input density flat
  up to 1 GHz, which over-states the broadband part.
- Envelope time constant x_tau_cyc ~ 5.3e3 cycles (sch) / 5.6e3 (pex).
- Supply current at the bias point (xo_negres op): sch 218 / 186 / 229 uA, pex 211 / 178 / 223 uA.

## PVT (xo_negres, 45 corners, schematic, long run)
40 of 45 pass. Worst: sf_1.35_-40 2.40, ss_1.35_-40 2.44, sf_1.5_-40 2.92,
tt_1.35_-40 2.95, ss_1.5_-40 2.98 (all FAIL of >= 3); the best-passing cold corners are
ff_1.35_-40 3.66, tt_1.5_-40 3.45. Cause: at -40 C the beta multiplier's current falls
(Mb 9.3 uA at ss_1.35_-40 vs 13.8 uA at tt) and the stack VSG(Mp) + VGS(Mn) + VSD(Mt) does not fit
1.35 V: Mt has 0.145 V across it (vdsat 0.098), carries 54 uA instead of 12 x 9.3 uA, supply 75 uA,
and Mp runs below threshold. Not fixed here (needs a bias or stack change and a new layout).

## Cold start
`tclsh blocks/xo/cold/run.tcl tt_1.5_27 SEED 0.911m TSTOP` (schematic, tt; step cap 0.5 ns,
trtol 50: growth rate 4 % above the 0.2 ns / trtol 20 setting, so figures good to ~5 %):
| seed | simulated | cycles to 90 % of Af | small-signal growth /cycle | from 1 nA (extrapolated) | / 40 seeded cycles |
|---|---|---|---|---|---|
| 9.1 uA (1 % Af) | 1.2 ms | 19.0e3 | 3.56e-4 | 44.6e3 | 1115 |
| 45.5 uA (5 % Af) | 1.0 ms | 14.2e3 | 3.52e-4 | 44.7e3 | 1119 |
The two seeds agree: a cold start from 1 nA takes ~4.5e4 cycles (2.2 ms) to 90 % amplitude,
about 1100 times the 40 seeded cycles. The first 2.6e4 cycles (1 nA to 1 % Af) are extrapolated
with the simulated small-signal rate (tau 2.8e3 cycles, i.e. (|Rneg| - R1) / 2 L1 with the
large-signal Rneg a little under the AC one); the rest is simulated. The envelope passes 1.0 Af
near cycle 18e3-19e3 from 5 % (slightly over Af with these coarse steps) and settles with the
~5.3e3-cycle tau of xo_kick. xo_kick's own x_seed_save (~2100) is an estimate with the settling
tau over the whole climb and is about 2x pessimistic.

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
Signed off at the ci corners (blocks/xo/WIP removed 2026-12-16): every xo row passes on the
schematic and on the R+C extracted netlist; DRC 0/0, LVS unique, shield check, both
halved-width faults caught (tests/xo.test, 12 tests, 5.2 min wall on 2 jobs of a loaded machine).
- CI (tests/xo.test) runs xo_kick -short at ci on sch and at ss/ff on pex, xo_jitter at ci on
  sch, xo_negres at ci on sch and pex. The long form of xo_kick (three-step search) at ci on sch
  and pex and xo_jitter on pex are the figures above, run by hand:
  `bin/ksc sim xo_kick -cycles 40 -corners ci [-view pex]`, `bin/ksc sim xo_jitter -corners ci -view pex`.
- PVT: xo_negres fails 3x at 5 of 45 corners (all at -40 C, worst sf_1.35_-40 2.40, see above).
  xo_kick and xo_jitter were not run at pvt (45 x ~1 min sch, ~3 min pex).
- Jitter is a single noise realization over 23 periods (raw, floor included). A longer
  run or several seeds would tighten it; the figure is 3x under its limit.
- The reported frequency carries the trap integration bias of the 0.05 ns cap (-3.3 ppm).

## 45-corner run of xo_kick (lead, `make pvt`)
`xo_kick -cycles 40 -corners pvt` (schematic): 306 of 315 rows pass.
Failing: xo_current_ua 328.7 uA at ff_1.65_85 and 337.4 uA at fs_1.65_85
(<= 300, a brief row); xo_env_conv_pct 3.1-4.2 % at 7 corners at -40 C
(ss/sf/tt). xo_jitter passes at all 45. With the negres failures at -40 C
the block is back to WIP: the constant-gm bias raises the current hot and
lacks headroom cold; both ends need a different bias.
