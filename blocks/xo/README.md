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
- Amplifier: a current-starved complementary inverter. Mn (nfet_01v8_lvt 320/0.25)
  and Mp (pfet_01v8_lvt 480/0.35) share a tail current from Mt (pfet_01v8_lvt 200/1,
  13.3 x Mb 15/1).
  Cbp (MIM 10 pF) holds the tail at AC, so gm = gmn + gmp from one current. Because the
  tail fixes the average current, the amplitude limits without extra supply current.
  A first version with an AC-coupled Mp instead of a tail went class-AB at full swing:
  320 uA and 192 uW of drive at tt.
- Sizing for the 45 corners (2026-12-16, session 3). The first sizing (Mn 80, Mp 120,
  Mt 60/0.35, Mb = MP4 5/0.35) failed at -40 C and 1.65 V hot. Measured at the op point:
  - At ss_1.35_-40, VGS(Mn) + VSG(Mp) = 0.61 + 0.59 = 1.20 V left 0.145 V on Mt. Mt was in triode
    and carried 54 uA instead of 12 x 9.25 uA, which gave Rneg/ESR 2.44.
  - The L = 0.35 mirror made the current follow the supply: 182 -> 214 uA for 1.5 -> 1.65 V at tt.
    ff/fs at 1.65 V and 85 C drew 329-337 uA in the kick.
  - Fix, tried step by step on xo_negres op points:
    - Widening Mn/Mp 4x puts them in weak inversion (VGS -40..-90 mV), but alone it does
      not help, because the bias current still varies.
    - Widening Mt alone raises every corner.
    - Mb, MP4 and Mt at L = 1 um make the mirror supply-flat.
    - Both together: Rneg/ESR 3.38-4.02 over the extremes, and the amplifier current is 106-210 uA.
  - Mt 200/1 (10 fingers of 20 um, so the halved-width fault copy, 100 um, stays on grid).
- Rf: four res_xhigh_po_0p35 50 um units in series (1.16 Mohm, was one 50 um unit). After a
  seeded start the DC levels of xin/xout walk to their large-signal values with tau = Rf x CL.
  With 290 kohm this walk put +3-4 ppm/cycle of envelope drift into the 2 us kick at -40 C
  (xo_env_conv_pct 2.2-2.6 %). With 1.16 Mohm the walk is 4x slower: 0.5-1.2 ppm/cycle, conv <= 0.9 %.
  Rf's loss on Rneg also falls 4x.
- Bias: a beta multiplier (MN2 = 8 x MN1, Rs = xhigh_po 0.35 x 1.75 um) with start-up.
  Rs was 1.9 um until the layout: on the R+C extracted view the bias current came out
  4 % low (Magic's extresist puts ~120 ohm on each xhigh_po contact head, on top of the
  model's own head resistance, plus the routing) and ss Rneg/ESR fell to 2.97. 1.75 um
  is the smallest step that meets 3x on the extracted view at ss (3.15); l = 1.8 gives 3.09.
  Its gm is roughly constant, which is what Rneg needs: the ss-hot current
  rises and ff-cold falls. en = 0 pulls pb to vdd and turns the start-up off
  (the start-up pull-up is fed from en).
- Feedback bias Rf: 4 x res_xhigh_po_0p35 50 um in series (~1.16 Mohm).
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
  (Rf x CL, tau ~ 4 us with the old 290 kohm, ~18 us now), which moves the buffer's phase: on a 4 us run at tt (sch)
  the edge count per 0.5 us window fell +73 -> +50 ppm while the crossings stayed at +28..30 ppm.
  Over a 2 us run the edges read +62..73 ppm on the schematic and +6..10 ppm on pex:
  the old "+63..73 ppm" was this walk and not the clock frequency.
- `xo_jitter`: `.noise` with the arm opened gives the block's input-referred density at
  20 MHz. An E source in series with xin carries unit-sigma Gaussian samples
  held for NT = 0.5 ns (`trrandom` type 2: noise bandwidth 1/(2 NT) = 1 GHz)
  scaled to that density, drawn after `setseed @SEED@`, so a seed gives one
  figure (`tests/seed.test`).  The brief names trnoise; ngspice-45 fills
  trnoise's pool from the process id, out of reach of setseed (two runs of
  one deck: 2.19 and 2.15 ps), and its interpolation cut the band to about
  2/3 GHz, so the jitter read about 20 % low (mean 2.11 ps over 10 trnoise
  runs at tt against 2.56 ps over seeds 1-11). Period jitter is measured over @CYCLES@-7 = 23 periods, and a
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
  The kick run now caps at 0.05 ns (-3.3 ppm bias, stated). Gear at 0.2 ns was 60 ppm off.
- Growth accuracy (2026-12-16, session 3). The search and low runs used to cap at 0.2 ns, on the
  belief that energy averages do not change with the step. They do not change to 1e-6, but the
  envelope time constant is 5-9k cycles, so an error of 1 ppm/cycle in growth moves the
  equilibrium by about 0.7 %.
  - Measured at sf_1.65_-40 (sch, 20 cycles, growth in ppm/cycle): 0.2 ns -4.01, 0.1 ns -1.89,
    0.05 ns -1.90, 0.02 ns -1.94.
  - The 0.2 ns search therefore landed 3-4 % off at -40 C. That was most of the old
    xo_env_conv_pct failures.
  - The search and low runs now cap at GSTEP = 0.1 ns.
- `save` of the measured vectors only.
Result: `bin/ksc sim xo_kick -cycles 40 -corners ci` 38 s wall (sch, 3 jobs, loaded machine),
149 s on pex including the extraction. Before: unfinished after 30 min.


## Measured (ci corners, 2026-12-16 session 3; xo_kick long form, ngspice runs of this commit's sources)
| figure | tt sch | ss sch | ff sch | tt pex | ss pex | ff pex | limit | worst margin |
|---|---|---|---|---|---|---|---|---|
| xo_negres_ratio | 4.13 | 4.07 | 4.20 | 3.88 | 3.82 | 3.97 | >= 3 | 0.82 (ss pex) |
| clock, ppm from 20 MHz | +24.7 | +23.0 | +25.1 | +21.4 | +20.3 | +21.3 | +/-100 | 75 ppm (ff sch) |
| xo_duty_pct | 50.28 | 49.74 | 50.74 | 49.23 | 49.12 | 50.12 | 45..55 | 4.12 (ss pex) |
| xo_current_ua | 185.6 | 208.4 | 161.5 | 191.9 | 211.5 | 171.7 | <= 300 | 88.5 (ss pex) |
| xo_buf_ua | 6.8 | 4.1 | 11.9 | 17.2 | 12.8 | 24.6 | <= 40 | 15.4 (ff pex) |
| xo_drive_uw | 30.8 | 34.0 | 27.8 | 29.4 | 32.3 | 26.4 | <= 100 | 66 (ss sch) |
| xo_env_drift_ppm /cycle | 0.63 | 0.68 | 0.88 | 0.63 | 0.48 | 0.89 | +/-100 | 99 |
| xo_env_conv_pct | 0.38 | 0.39 | 0.60 | 0.37 | 0.27 | 0.60 | +/-3 | 2.4 (ff) |
| xo_jitter_ps (23 periods; seed 1, `trrandom`: `ksc check` in `.ci/run` on a clean clone of 666059e) | 2.30 | 2.39 | 2.48 | 1.34 | 1.61 | 1.27 | <= 10 | 7.5 (ff sch) |
| jitter floor (noiseless run; the long form, before the seeded source) | 0.97 | 0.35 | 0.68 | 0.10 | 0.37 | 0.47 | - | - |
| input noise en, nV/rtHz | 20.2 | 22.9 | 17.2 | 17.5 | 19.6 | 15.0 | - | - |

- Equilibrium motional current (search): sch 0.785 / 0.824 / 0.745 mA, pex 0.767 / 0.804 / 0.727 mA
  (tt/ss/ff); xout swing 0.77 V pp (sch tt). Envelope time constant x_tau_cyc 5.5e3-6.8e3 cycles.
- Supply current at the bias point (xo_negres op, buffer self-biased): sch 214 / 215 / 201 uA.
- Small-signal pull (xo_negres x_pull_ppm): +51 / +50 / +53 ppm (sch); the large-signal clock
  sits ~27 ppm below it. The wider Mn/Mp add gate capacitance that the MIM loads were not
  trimmed for; +25 ppm leaves 75 ppm of the row for the crystal's own tolerance.
- Bias sweep at the worst corner (sf_1.35_-40, sch): 3x ESR is reached at ~95 uA of supply
  current; the design point is 127 uA (ratio 3.62). The extracted view costs 6 % of Rneg
  (sf_1.35_-40 pex 3.40), so the margin is held for layout, not spent.
- Extracted negres at the cold corners: sf_1.35_-40 3.40, ss_1.35_-40 3.53.
- Halved-width fault (Mt 100, Mp 240, Mn 160, schematic copy): Rneg/ESR falls below 3 at every ci corner (tests/xo.test).

## PVT (45 corners, schematic, `make pvt`)
| bench | rows | fails | worst |
|---|---|---|---|
| xo_negres | 45 | 0 | 3.62 at sf_1.35_-40 (max 4.38 fs_1.65_27) |
| xo_kick | 315 | 0 | current 247.6 uA at fs_1.65_85 (min 121 uA sf_1.35_-40); duty 46.9-53.2 %; conv <= 0.89 %; drift <= 1.17 ppm/cycle; clock +25 ppm max |
| xo_jitter | 45 | 0 | 3.46 ps at ss_1.65_85 |

Before this sizing: negres failed at 5 corners (2.40 at sf_1.35_-40), current at 2 (337 uA at
fs_1.65_85), envelope convergence at 7.

## Layout (`layout.tcl`)
- Generator in the style of blocks/opamp/layout.tcl. Devices are read from xo.spice, and all
  come from `magic::gencell`.
  - MOS wider than 20 um are split into 20 um fingers: Mt 10, Mp 24, Mn 16, MN2 1. Each finger
    sits in its own guard ring.
  - 20 um and not 10 um: with 10 um fingers the R+C netlist had 3758 R and 159 devices, and a
    transient step cost 2x that of 20 um fingers (2289 R, 104 devices).
  - One row: vdd pfets | nfets | vddb pfets | CLo | pads + links | CLi Cbp | resistors | Ca Cda Cdb.
  - met3 tracks run above the row (drains, sources, top plates) and below it (gates, ties, bottom plates).
- Clock shield: vss is the first top track, clk the next, and a second vss met3 line runs above clk.
  met3 end caps join them, so clk has vss on both sides over 100 % of its route.
  `shield.tcl` (xoshield::check) finds it.
- `bin/ksc drc xo`: Magic 0, KLayout 0. `bin/ksc lvs xo`: unique match.
- Cell 1220 x 106 um (0.129 mm2). The single row is long: the wide amplifier fingers, the MIM loads
  (3 x 9 squares) and the four Rf units sit side by side. Folding it into two rows is the next
  layout step (the brief's area row is for the whole chip and is not built yet).

## CI and the long run
- CI (tests/xo.test) runs the following, and catches both halved-width faults (schematic -> negres FAIL,
  layout -> LVS property error):
  - xo_kick -short at ci on sch, and at ss/ff on pex.
  - xo_jitter at ci on sch.
  - xo_negres at ci on sch and pex.
  - DRC, LVS and the shield check, including the shield erased on a copy.
- The long run does the rest:
  - `make pvt`: the 45-corner tables.
  - `bin/ksc sim xo_kick -cycles 40 -corners ci -view pex`: about 10 min on 3 cores.
  - `bin/ksc sim xo_jitter -corners ci -view pex`: sparse solver, about 12 min.
  - The cold start below.
- Jitter is a single noise realization over 23 periods, with the floor included (raw).
- The reported frequency carries the trap integration bias of the 0.05 ns cap (-3.3 ppm).

## Cold start (long run, once)
`tclsh blocks/xo/cold/run.tcl tt_1.5_27 7.85u 0.785m 1.2m sch` (schematic, tt; seed = 1 % of
the kick's Af = 0.785 mA; step cap 0.5 ns, trtol 50: growth rates are good to about 5 %, see xo_cold.sp):
- Small-signal growth: 3.80e-4 per cycle (tau 2.6e3 cycles).
- 90 % of Af is reached at 0.901 ms: 18.0e3 cycles from the 1 % seed.
- From 1 nA: 41.6e3 cycles (2.1 ms). The first 23.6e3 cycles, from 1 nA to the seed, are extrapolated
  at the simulated small-signal rate; the rest is simulated.
- That is 1041 times the 40 seeded cycles of xo_kick: this is what seeding saves.
- The envelope passes Af near cycle 21.5e3 and reads 1.028 Af at 23e3 cycles. At these coarse
  steps the growth runs about 4 % fast, and the 1.2 ms run ends before the slow (5-7k cycle)
  settling tail.
