# sh_core — fully balanced SI sample-hold core

Status: **not signed off.** On the schematic every row passes at the ci corners with both sources (the V/I's 12.5 kohm and an ideal current source) except the new x window `sh_x_vcm_mv` and the THD row, which CI no longer reads from a one-cycle record; after extraction (R+C) the loops pass but `sh_step` still fails settling (the extracted sign-off is the next issue). Every failing row is on the unmet list (`spec/unmet.tcl`, `bin/ksc list`).
Every figure is a simulator run; none were tuned to a limit.

## Pins (`.subckt sh_core inp inn outp outn clk vcm vdd vss`)
| pin | role |
|---|---|
| inp, inn | current inputs (virtual ground at VCM while tracking); current INTO the pin is the signal, ±20 µA per side full scale |
| outp, outn | current outputs, to be held at VCM by the load; current INTO outp = current into inp at the sampling edge |
| clk | 20 MHz, vss..vdd; track while high, hold while low (sampling edge = falling) |
| vcm | the tile's VCM (VDD/3, resistor divider inside), an output for the V/I and the load |
| vdd, vss | supply |

The op-amp is referenced by name (`XOA ... opamp`), not included: benches
`.include @ROOT@/blocks/opamp/opamp.spice` (and blocks/vi for the inputs).

## Topology (own design)
- **Hold mirrors** per side: M1 (memory, drain at x) and M2 (output),
  nfet_01v8_lvt 2 × 5/2 µm each (`m=2 mult=2`), pfet_01v8_lvt sources
  MPX/MPO **W6/L2** (40 µA) from the diode MPD (same size), fed by 4 bias units (XMF).
- **Op-amp as a fully differential integrator**: x_a → switch SA → op-amp
  inp; hold cap CHA (cap_mim_m3_1 15.66 × 15.66 µm, 0.5 pF) from inp to
  outn; M1a/M2a gates on outp. Track: τ = C/gm1 (eq 4.4.b). Hold: the
  switches open, the op-amp inputs float on the caps, whose *charge* holds
  the gates.
- **Switches** SA/SB nfet_01v8_lvt 7.5/0.15 (hand), both terminals at VCM
  when they open; half-size dummies DA/DB on p1b. SH (phase 2) shorts
  x_a–x_b during hold.
- **Input CM loop**: the op-amp's CMFB sets the gate CM to `vcmo`; a gm-C
  integrator (pfet pair XMCA1/2 vs XMCB, gates x_a, x_b vs vcm; tail XMCT
  4 units ≈ 5 µA) drives `vci`, which the pfet XSC connects to the MIM XCR
  (`vcmo`) **only while tracking**; XMCE gates the tail on phase 1 too. So
  `vcmo`, and with it the held gates' common mode, is frozen for the hold.
- **Clock**: phi1/phi2 non-overlapping from clk by a cross-coupled NOR pair
  with inverter delays (nfet/pfet_01v8 L 0.15).
- **Bias**: own beta multiplier (10 µA units) with start-up; **VCM**: three
  res_xhigh_po_0p35 units (VDD/3) + MIM.
- **Track-loop compensation and x's common mode (issue 25)**: feed-forward
  MIM caps C_E (XCEA/XCEB, 0.24 pF) from each x to the *opposite* held gate;
  each x terminated (XRTA/XRTB, res_high_po_0p35, 6.2 kohm at tt) to `vcmx`,
  the output of a VCM buffer inside the core (two-stage Miller amplifier
  XVB*, unity gain from `vcm`, 30 µA, Rz-compensated, 0.2 pF MIM at its
  output; its own loop measured in place by `sh_loop`: 68-86 deg, 26-29 dB
  GM).  No source degeneration (below).

## Compensation (issue 25): what the hand model and sh_loop say
Before: the track DM loop had 55 deg but 6.9 dB GM at tt on the schematic
(crossover 73 MHz), 28-37 deg on the R+C view (the ~6 ns ring), and with an
ideal source the track CM loops were unstable: the input-CM gm-C integrator
and the CMFB loop nested in it were two integrators in series with nothing
holding x's common mode.  What was built, and why:
- **x terminated to a buffered VCM** (always on: a switched tie would put
  its own charge on x at the sampling edge).  In track x is the loop's
  virtual ground at vcm, so the terminations carry no current; they give x a
  conductance (G x-gnd 245 µS in the half circuit, `ksc hand sh`) whatever
  the source, which turns the input-CM loop into one integrator with a
  pole: icm 68-83 deg with the ideal source, 81-87 deg with the V/I.  The
  buffer keeps the resistor divider `vcm` unloaded.
- **C_E from x to the opposite gate**: with the terminations, the track DM
  loop crosses at 43 / 54 / 69 MHz (ss / tt / ff, V/I source) with 77-78 deg
  and 14-17 dB GM on the schematic.  The settling target (22 ns at ss needs
  about 40-45 MHz) is met at every corner: 15.1 ns at ss.
- **No source degeneration**: the trial values (1-2 kohm) were not needed
  once C_E and the terminations were in, and 2 kohm had cost settling at ss.
- Hand model (`ksc hand sh`, half circuit from the operating point, ngspice
  `.pz`), tt / ss / ff, schematic:
  | corner | loop-gain poles | zeros | closed-loop poles |
  |---|---|---|---|
  | tt_1.5_27 | 33 kHz, 51 MHz, 234 MHz (Q 0.89), 3.7 GHz | 53 MHz, 290 MHz RHP, 641 MHz, 3.4 GHz | 56 MHz (Q 0.51), 198 MHz (Q 1.03) |
  | ss_1.35_85 | 32 kHz, 51 MHz, 218 MHz (Q 0.84), 1.8 GHz | 53 MHz, 254 MHz RHP, 727 MHz, 1.4 GHz | 50 MHz (Q 0.51), 185 MHz (Q 0.91) |
  | ff_1.65_-40 | 39 kHz, 51 MHz, 258 MHz (Q 0.97), 7.5 GHz | 53 MHz, 338 MHz RHP, 653 MHz, 7.3 GHz | 61 MHz (Q 0.50), 221 MHz (Q 1.24) |
  With the extracted wiring (C-only netlist) at tt the pair moves to 147 MHz
  and the closed-loop pair to 117 MHz Q 1.18 (it was 107 MHz Q 2.6).  The
  model agrees with sh_loop within 0.2 % in crossover and 0.2 deg in PM on
  the schematic; against the R+C view it reads 4-4.5 deg high (the wiring R
  it leaves out).

## The loops measured in place (bench `sh_loop`)
The core's loops are broken *inside* the core, on the schematic and on the
extracted views alike: the bench's `*@probe` lines name device terminals
(SA/SB at their op-amp side; the stage-1 loads XM5A/B at their gates, the
CMFB error amplifier's output `vcmfb`; XMC2's gate, the op-amp's `vcm` pin
`vcmo`; the hold caps at their op-amp-output side) and `lib/ksc/probe.tcl`
moves those terminals to new ports (the schematic is flattened first, the
op-amp's nets named `XOA.net` as Magic's flat extraction names them), so a
Middlebrook double injection (0 V source + current source, T = (Tv Ti - 1)/
(Tv + Ti + 2), as `opamp_ac`) reads each loop with everything else closed.
The clock is held at DC: high for the track loops, low for the hold loops,
whose floating nodes (va, vb, vcmo) are tied by 100 Mohm to their track
values so the loop is linearised at the held state.

| loop | where broken | what it is |
|---|---|---|
| dm | SA/SB, differential | track: x -> SA -> op-amp -> gate -> M1 -> x, hold caps around the op-amp |
| cm | XM5 gates (vcmfb), common | track: every CM loop (CMFB detector, and the input-CM loop through M1 and vcmo) |
| icm | XMC2 gate (vcmo) | track: x CM -> gm-C integrator -> vcmo -> CMFB -> gate CM -> M1 -> x |
| hcm | XM5 gates, common | hold: the CMFB loop with the op-amp inputs on the hold caps |
| hdm | hold caps' output side, differential | hold: the op-amp around its hold caps (beta ~ 0.85) |
| vb | XVBA's gate (vcmx) | track: the VCM buffer's own loop into the x terminations |

Checks of the measurement itself: `sh_loop_dm_xchk_db` (the closed track
loop's response, DM current into x, against T/(1+T) of the probe: within
0.06-0.2 dB up to 3x the crossover), `sh_loop_probe_mv` (bench `sh_probe`:
the probed core against the untouched view, operating point, < 1e-5 mV),
`tests/probe.test` (each break moves exactly the devices it names on every
view), and `ksc hand sh`, whose small-signal model of the track loop from
the operating point and the extracted node capacitances agrees with `dm`
on the schematic within 0.2 % in crossover and 0.2 deg in PM.

The loop table under Figures below gives, per loop, `x_<loop>_ugf_mhz`,
`sh_loop_<loop>_pm_deg`, `sh_loop_<loop>_gm_db` and `x_<loop>_f180_mhz`
(limits: PM >= 55 deg, GM >= 10 dB for dm, hdm and vb, >= 6 dB for the CM
loops).

## Figures (ci corners), this tree
From `ksc check` of this tree (KSC_JOBS=6, 2026-12-17), with `sh_step`
re-run (`ksc sim sh_step -short -corners ci`, `-variant hiz`, `-view pex`)
for its new row and `sh_loop`/`sh_probe` (`ksc sim sh_loop -corners ci`,
`-variant hiz`, `-view pex`) for the buffer's loop.  `sh_thd_db` is not measured in CI: the one-cycle
short record reports SNDR only; the 40-cycle record runs in the long run
(`make pvt`, about 11 min a corner).  Run on this circuit at tt only
(`ksc sim sh_thd -corner tt`, and `-variant hiz`): THD -54.1 dB with the V/I
source, -56.8 dB with the ideal one (SNDR 54.1 / 56.8 dB: the harmonics
are the error); ss and ff were not run in this session.  UNMET rows are on `spec/unmet.tcl`.

| figure | table | limit | tt_1.5_27 | ss_1.35_85 | ff_1.65_-40 | status |
|---|---|---|---|---|---|---|
| sh_settle_ns | sh_step | <= 22 ns | 12.353 | 15.077 | 10.689 | PASS |
| sh_fullscale_ua | sh_step | >= 20 uA | 29.96 | 29.973 | 29.964 | PASS |
| sh_gain_err_pct | sh_step | -5..5 % | -0.39204 | 0.16562 | -0.45751 | PASS |
| sh_offset_na | sh_step | -4000..4000 nA | -0.49474 | -1.0765 | -0.24539 | PASS |
| sh_hold_settle_ns | sh_step | <= 5 ns | 0 | 0 | 0 | PASS |
| sh_pedestal_na | sh_step | -400..400 nA | -105.08 | -91.32 | -92.71 | PASS |
| sh_droop_na | sh_step | -200..200 nA | 77.47 | 149.93 | 69.97 | PASS |
| sh_x_vcm_mv | sh_step | <= 100 mV | 108.48 | 121.26 | 98.628 | UNMET |
| sh_settle_ns | sh_step_hiz | <= 22 ns | 14.95 | 11.077 | 13.485 | PASS |
| sh_fullscale_ua | sh_step_hiz | >= 20 uA | 30 | 30 | 27.47 | PASS |
| sh_gain_err_pct | sh_step_hiz | -5..5 % | -0.83244 | -0.087112 | -0.83988 | PASS |
| sh_offset_na | sh_step_hiz | -4000..4000 nA | -0.44223 | -1.0094 | -0.22373 | PASS |
| sh_hold_settle_ns | sh_step_hiz | <= 5 ns | 0 | 0 | 0 | PASS |
| sh_pedestal_na | sh_step_hiz | -400..400 nA | -211.23 | -200.04 | -165.74 | PASS |
| sh_droop_na | sh_step_hiz | -200..200 nA | 88.59 | 162.02 | 85.67 | PASS |
| sh_x_vcm_mv | sh_step_hiz | <= 100 mV | 130.83 | 147.95 | 116.94 | UNMET |
| sh_settle_ns | sh_step_pex | <= 22 ns | 25 | 25 | 23.084 | UNMET |
| sh_fullscale_ua | sh_step_pex | >= 20 uA | 27.481 | 26.152 | 21.029 | PASS |
| sh_gain_err_pct | sh_step_pex | -5..5 % | -1.5473 | 0.24407 | -1.2792 | PASS |
| sh_offset_na | sh_step_pex | -4000..4000 nA | -42.792 | -50.684 | -25.913 | PASS |
| sh_hold_settle_ns | sh_step_pex | <= 5 ns | 1.4203 | 0.65261 | 0 | PASS |
| sh_pedestal_na | sh_step_pex | -400..400 nA | -103.59 | -230.82 | -41.02 | PASS |
| sh_droop_na | sh_step_pex | -200..200 nA | 2.8 | 68.82 | -87.65 | PASS |
| sh_x_vcm_mv | sh_step_pex | <= 100 mV | 192.11 | 212.47 | 161.3 | UNMET |
| sh_thd_db | sh_thd | <= -50 dB | missing | missing | missing | UNMET |
| sh_sndr_db | sh_thd | >= 50 dB | 54.859 | 51.96 | 59.911 | PASS |
| sh_thd_db | sh_thd_hiz | <= -50 dB | missing | missing | missing | UNMET |
| sh_sndr_db | sh_thd_hiz | >= 50 dB | 57.426 | 52.73 | 63.129 | PASS |
| sh_pattern_err_pct | sh_pattern | <= 1 % | 0.45677 | 0.49593 | 0.53407 | PASS |
| sh_pattern_nvals | sh_pattern | >= 20 - | 20 | 20 | 20 | PASS |
| sh_pattern_err_pct | sh_pattern_hiz | <= 1 % | 0.86133 | 0.38035 | 0.9656 | PASS |
| sh_pattern_nvals | sh_pattern_hiz | >= 20 - | 20 | 20 | 20 | PASS |
| sh_noise_na | sh_noise | <= 89 nA | 61.423 | 56.561 | 64.904 | PASS |
| sh_noise_ratio | sh_noise | 0.5..3 x | 1.6129 | 1.5906 | 1.65 | PASS |
| sh_noise_na | sh_noise_pexc | <= 89 nA | missing | missing | missing | UNMET |
| sh_noise_ratio | sh_noise_pexc | 0.5..3 x | missing | missing | missing | UNMET |
| sh_loop_probe_mv | sh_probe | <= 1 mV | 6.324e-10 | 3.142e-10 | 3.821e-10 | PASS |
| sh_loop_probe_mv | sh_probe_hiz | <= 1 mV | 6.387e-10 | 1.292e-09 | 4.144e-10 | PASS |

Loops (`sh_loop`, both sources; the ideal source's R+C view is the long run's):

| loop | source | view | corner | crossover MHz | PM deg | GM dB | -180 deg at MHz |
|---|---|---|---|---|---|---|---|
| dm | ideal | sch | tt_1.5_27 | 60.9 | 73.0 | 14.3 | 258.0 |
| dm | ideal | sch | ss_1.35_85 | 49.1 | 73.7 | 15.6 | 237.5 |
| dm | ideal | sch | ff_1.65_-40 | 76.7 | 73.1 | 12.8 | 285.5 |
| dm | 12.5 k (V/I) | sch | tt_1.5_27 | 53.9 | 77.3 | 15.6 | 272.7 |
| dm | 12.5 k (V/I) | sch | ss_1.35_85 | 42.6 | 78.2 | 16.9 | 249.1 |
| dm | 12.5 k (V/I) | sch | ff_1.65_-40 | 69.1 | 77.0 | 13.9 | 298.2 |
| dm | 12.5 k (V/I) | pex | tt_1.5_27 | 49.0 | 61.7 | 12.2 | 144.7 |
| dm | 12.5 k (V/I) | pex | ss_1.35_85 | 38.9 | 65.0 | 13.6 | 134.0 |
| dm | 12.5 k (V/I) | pex | ff_1.65_-40 | 62.8 | 58.5 | 10.3 | 156.5 |
| cm | ideal | sch | tt_1.5_27 | 62.2 | 96.2 | 12.5 | 233.5 |
| cm | ideal | sch | ss_1.35_85 | 64.9 | 87.4 | 12.3 | 211.9 |
| cm | ideal | sch | ff_1.65_-40 | 79.5 | 94.8 | 11.6 | 254.7 |
| cm | 12.5 k (V/I) | sch | tt_1.5_27 | 53.4 | 95.9 | 12.8 | 236.7 |
| cm | 12.5 k (V/I) | sch | ss_1.35_85 | 57.0 | 89.4 | 12.6 | 215.3 |
| cm | 12.5 k (V/I) | sch | ff_1.65_-40 | 66.0 | 97.5 | 11.9 | 259.2 |
| cm | 12.5 k (V/I) | pex | tt_1.5_27 | 47.7 | 86.5 | 18.9 | 206.5 |
| cm | 12.5 k (V/I) | pex | ss_1.35_85 | 47.1 | 77.7 | 17.9 | 179.4 |
| cm | 12.5 k (V/I) | pex | ff_1.65_-40 | 59.1 | 85.5 | 19.4 | 242.4 |
| icm | ideal | sch | tt_1.5_27 | 5.8 | 73.7 | 10.8 | 19.7 |
| icm | ideal | sch | ss_1.35_85 | 3.1 | 82.7 | 14.5 | 18.6 |
| icm | ideal | sch | ff_1.65_-40 | 7.6 | 68.0 | 9.9 | 21.7 |
| icm | 12.5 k (V/I) | sch | tt_1.5_27 | 3.5 | 82.9 | 16.0 | 23.2 |
| icm | 12.5 k (V/I) | sch | ss_1.35_85 | 2.0 | 87.1 | 19.6 | 21.5 |
| icm | 12.5 k (V/I) | sch | ff_1.65_-40 | 4.6 | 80.7 | 15.1 | 25.7 |
| icm | 12.5 k (V/I) | pex | tt_1.5_27 | 3.3 | 81.0 | 13.0 | 16.9 |
| icm | 12.5 k (V/I) | pex | ss_1.35_85 | 1.9 | 84.9 | 16.7 | 15.7 |
| icm | 12.5 k (V/I) | pex | ff_1.65_-40 | 4.1 | 79.8 | 12.2 | 18.9 |
| hcm | ideal | sch | tt_1.5_27 | 69.9 | 74.5 | 12.9 | 230.0 |
| hcm | ideal | sch | ss_1.35_85 | 65.5 | 70.5 | 12.7 | 209.4 |
| hcm | ideal | sch | ff_1.65_-40 | 87.3 | 73.9 | 11.9 | 249.7 |
| hcm | 12.5 k (V/I) | sch | tt_1.5_27 | 72.9 | 70.5 | 13.1 | 230.1 |
| hcm | 12.5 k (V/I) | sch | ss_1.35_85 | 67.9 | 66.6 | 12.9 | 209.7 |
| hcm | 12.5 k (V/I) | sch | ff_1.65_-40 | 90.1 | 69.4 | 12.1 | 249.9 |
| hcm | 12.5 k (V/I) | pex | tt_1.5_27 | 50.4 | 59.6 | 19.2 | 203.6 |
| hcm | 12.5 k (V/I) | pex | ss_1.35_85 | 47.0 | 55.5 | 18.2 | 177.1 |
| hcm | 12.5 k (V/I) | pex | ff_1.65_-40 | 60.6 | 59.7 | 19.7 | 240.0 |
| hdm | ideal | sch | tt_1.5_27 | 126.5 | 70.7 | 23.6 | 703.6 |
| hdm | ideal | sch | ss_1.35_85 | 108.1 | 73.0 | 23.7 | 643.2 |
| hdm | ideal | sch | ff_1.65_-40 | 157.4 | 65.5 | 23.8 | 801.8 |
| hdm | 12.5 k (V/I) | sch | tt_1.5_27 | 126.5 | 70.7 | 23.6 | 703.5 |
| hdm | 12.5 k (V/I) | sch | ss_1.35_85 | 108.1 | 73.0 | 23.7 | 642.9 |
| hdm | 12.5 k (V/I) | sch | ff_1.65_-40 | 157.4 | 65.5 | 23.8 | 801.8 |
| hdm | 12.5 k (V/I) | pex | tt_1.5_27 | 71.5 | 68.6 | 26.1 | 463.8 |
| hdm | 12.5 k (V/I) | pex | ss_1.35_85 | 62.7 | 69.1 | 26.2 | 429.2 |
| hdm | 12.5 k (V/I) | pex | ff_1.65_-40 | 86.4 | 66.2 | 26.1 | 520.6 |
| vb | ideal | sch | tt_1.5_27 | 19.0 | 68.3 | 26.3 | 516.1 |
| vb | ideal | sch | ss_1.35_85 | 17.7 | 70.4 | 26.7 | 473.7 |
| vb | ideal | sch | ff_1.65_-40 | 20.5 | 70.1 | 25.6 | 572.6 |
| vb | 12.5 k (V/I) | sch | tt_1.5_27 | 18.2 | 84.2 | 26.3 | 515.4 |
| vb | 12.5 k (V/I) | sch | ss_1.35_85 | 16.7 | 84.2 | 26.7 | 472.6 |
| vb | 12.5 k (V/I) | sch | ff_1.65_-40 | 19.9 | 85.8 | 25.6 | 572.3 |
| vb | 12.5 k (V/I) | pex | tt_1.5_27 | 15.0 | 71.7 | 28.4 | 210.2 |
| vb | 12.5 k (V/I) | pex | ss_1.35_85 | 13.9 | 72.9 | 28.9 | 196.9 |
| vb | 12.5 k (V/I) | pex | ff_1.65_-40 | 16.5 | 72.7 | 27.6 | 226.4 |

45 corners (`ksc sim sh_loop -corners pvt`, `ksc sim sh_step -short -corners
pvt`, each also with `-variant hiz`; schematic; this circuit):
- Loops: every row passes at every corner with both sources except the
  input-CM loop at sf/ss 1.35 V -40 C, which has no crossover (no value:
  the loop has lost its gain there).  Worst elsewhere, V/I / ideal source:
  dm 76.2 / 70.8 deg and 13.9 / 12.8 dB, cm 69.8 / 61.8 deg, hcm 60.7 /
  61.2 deg, hdm 65.5 deg, vb 83.0 / 67.5 deg and 24.7 dB.
- `sh_step` fails at the cold 1.35 V corners: full scale 12.7-18.7 µA
  (ss_1.35_-40 worst: the 1 FS slope 3.7 % under the 0.5 FS slope),
  settling 24.7-25 ns at sf/ss 1.35 V -40 C, droop 200-541 nA; the x window
  at most corners.  All on `spec/unmet.tcl` with their figures.

## Noise: what the bench measures
- Method check: the held value is the hold caps' charge, q = (ga − gb) +
  (va − vb) at the sampling edge; its variance is the whole track-mode
  noise of q (sampling folds everything into the sample). `.noise` from
  1 kHz to 20 GHz (on the circuit before the compensation, 99 % of the
  variance lay below 2 GHz, where the switch turn-off (~0.1–0.2 ns)
  does not yet filter), so the range is adequate and no trnoise transient
  is needed. The op-amp's input noise re-appears, unsampled, on the gates
  during hold (floating-input op-amp); the bench leaves that out, so it is
  not pessimistic.

## Tests (tests/sh_core.test)
The ci figures come from `ksc check` (tests/check.test); the block tests read
its rows (every row PASS or on the unmet list).  Planted faults on copies
under build/runs: M2a/M2b widened 20 % -> sh_gain_err_pct FAILs; the
op-amp's XM3 shorted -> sh_settle_ns FAILs; each needs a simulated, finite
number on the failing side (a deck that did not run never counts).

## Layout and extracted view (layout.tcl, guardring.tcl, tests/sh_layout.test)
- Op-amp layout as subcell XOA; device sizes read from sh_core.spice; core
  mirrored about SH: `MPOA MPXA | M1A M2A M2A M1A | DA SA | SH | SB DB | M1B M2B M2B M1B | MPXB MPOB`;
  CHA/CHB in one p+ ring tied to vss (guardring.tcl finds it; a whole or
  one-side removal on a copy fails). DRC 0/0, LVS unique (`ksc lvs sh_core`
  appends opamp.spice as the reference). The issue-25 devices (C_E, terminations, VCM buffer) are placed at
  the row's end by the generator (a resistor now keeps 1.5 um to the next
  cell: its bottom terminal's met2 drop had met the next cell's, m2.2); DRC
  0/0 and LVS unique on this tree; the compact floor plan is issue 31.
- The extracted figures are in the table above (`sh_step_pex`, `sh_loop`
  pex rows): the R+C view's track loop now has 59-65 deg / 10.4-13.6 dB,
  but `sh_step` on it still leaves the 1 % band late (settling 23-25 ns)
  and x's window fails: the extracted sign-off is issue 26.
