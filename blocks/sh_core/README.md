# sh_core — fully balanced SI sample-hold core

Status: **not signed off**: schematic, benches and layout; its failing figures are on the unmet list (`spec/unmet.tcl`, `bin/ksc list`).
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

## The loops measured in place (bench `sh_loop`, issue 14)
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

Checks of the measurement itself: `sh_loop_dm_xchk_db` (the closed track
loop's response, DM current into x, against T/(1+T) of the probe: within
0.06-0.2 dB up to 3x the crossover), `sh_loop_probe_mv` (bench `sh_probe`:
the probed core against the untouched view, operating point, < 1e-5 mV),
`tests/probe.test` (each break moves exactly the devices it names on every
view), and `ksc hand sh`, whose small-signal model of the track loop from
the operating point and the extracted node capacitances agrees with `dm`
on the schematic within 0.3 % in crossover and 0.4 deg in PM.

Figures (ci corners; `x_<loop>_ugf_mhz`, `sh_loop_<loop>_pm_deg`,
`sh_loop_<loop>_gm_db`, `x_<loop>_f180_mhz`; limits: PM >= 55 deg, GM >= 10
dB for dm/hdm and >= 6 dB for the CM loops):

| loop | source | view | corner | crossover MHz | PM deg | GM dB | -180 deg at MHz |
|---|---|---|---|---|---|---|---|
| dm | 12.5 k (V/I) | sch | tt_1.5_27 | 72.9 | 55.4 | 6.9 | 178 |
| dm | 12.5 k (V/I) | sch | ss_1.35_85 | 59.8 | 56.8 | 8.0 | 158 |
| dm | 12.5 k (V/I) | sch | ff_1.65_-40 | 90.5 | 55.1 | 5.8 | 206 |
| dm | 12.5 k (V/I) | pex | tt_1.5_27 | 69.7 | 32.6 | 4.0 | 105 |
| dm | 12.5 k (V/I) | pex | ss_1.35_85 | 56.9 | 37.1 | 5.0 | 94 |
| dm | 12.5 k (V/I) | pex | ff_1.65_-40 | 87.9 | 27.7 | 3.0 | 120 |
| dm | ideal | sch | tt_1.5_27 | 85.4 | 46.4 | 5.4 | 170 |
| dm | ideal | sch | ss_1.35_85 | 72.2 | 46.5 | 6.1 | 150 |
| dm | ideal | sch | ff_1.65_-40 | 103.7 | 47.5 | 4.4 | 198 |
| dm | ideal | pex | tt_1.5_27 | 82.5 | 14.8 | 1.8 | 97 |
| dm | ideal | pex | ss_1.35_85 | 69.5 | 18.1 | 2.4 | 86 |
| dm | ideal | pex | ff_1.65_-40 | 102.1 | 10.1 | 1.1 | 113 |
| cm | 12.5 k (V/I) | sch | tt_1.5_27 | 53.8 | 101.0 | 12.4 | 236 |
| cm | 12.5 k (V/I) | sch | ss_1.35_85 | 59.7 | 92.4 | 12.3 | 214 |
| cm | 12.5 k (V/I) | sch | ff_1.65_-40 | 67.7 | 101.9 | 11.5 | 257 |
| cm | 12.5 k (V/I) | pex | tt_1.5_27 | 49.9 | 91.1 | 18.4 | 204 |
| cm | 12.5 k (V/I) | pex | ss_1.35_85 | 49.5 | 80.8 | 17.5 | 178 |
| cm | 12.5 k (V/I) | pex | ff_1.65_-40 | 63.0 | 88.7 | 18.9 | 240 |
| cm | ideal | sch | tt_1.5_27 | 73.6 | -265.9 | -22.3 | 7 |
| cm | ideal | sch | ss_1.35_85 | 73.9 | -275.4 | -10.4 | 8 |
| cm | ideal | sch | ff_1.65_-40 | 94.9 | -270.3 | -25.3 | 8 |
| cm | ideal | pex | tt_1.5_27 | 61.0 | -281.5 | -20.2 | 6 |
| cm | ideal | pex | ss_1.35_85 | 56.6 | -288.4 | -10.8 | 6 |
| cm | ideal | pex | ff_1.65_-40 | 74.1 | -283.8 | -22.2 | 6 |
| icm | 12.5 k (V/I) | sch | tt_1.5_27 | 8.4 | 48.5 | 10.6 | 20 |
| icm | 12.5 k (V/I) | sch | ss_1.35_85 | 5.0 | 64.4 | 14.6 | 19 |
| icm | 12.5 k (V/I) | sch | ff_1.65_-40 | 10.5 | 42.6 | 9.5 | 22 |
| icm | 12.5 k (V/I) | pex | tt_1.5_27 | 7.5 | 38.5 | 8.1 | 14 |
| icm | 12.5 k (V/I) | pex | ss_1.35_85 | 4.6 | 55.7 | 12.0 | 14 |
| icm | 12.5 k (V/I) | pex | ff_1.65_-40 | 9.1 | 34.2 | 7.2 | 16 |
| icm | ideal | sch | tt_1.5_27 | 13.3 | -19.4 | -10.0 | 7 |
| icm | ideal | sch | ss_1.35_85 | 10.1 | -7.8 | -3.4 | 8 |
| icm | ideal | sch | ff_1.65_-40 | 15.2 | -20.7 | -11.5 | 8 |
| icm | ideal | pex | tt_1.5_27 | 10.6 | -21.2 | -10.7 | 6 |
| icm | ideal | pex | ss_1.35_85 | 8.1 | -11.8 | -5.2 | 6 |
| icm | ideal | pex | ff_1.65_-40 | 12.0 | -20.6 | -11.2 | 6 |
| hcm | 12.5 k (V/I) | sch | tt_1.5_27 | 89.3 | 63.1 | 11.2 | 214 |
| hcm | 12.5 k (V/I) | sch | ss_1.35_85 | 80.8 | 61.0 | 11.2 | 195 |
| hcm | 12.5 k (V/I) | sch | ff_1.65_-40 | 112.6 | 57.0 | 10.1 | 232 |
| hcm | 12.5 k (V/I) | pex | tt_1.5_27 | 58.0 | 54.9 | 17.5 | 190 |
| hcm | 12.5 k (V/I) | pex | ss_1.35_85 | 52.9 | 52.0 | 16.6 | 165 |
| hcm | 12.5 k (V/I) | pex | ff_1.65_-40 | 70.1 | 52.8 | 17.8 | 221 |
| hcm | ideal | sch | tt_1.5_27 | 87.6 | 65.0 | 11.3 | 215 |
| hcm | ideal | sch | ss_1.35_85 | 79.4 | 62.5 | 11.3 | 197 |
| hcm | ideal | sch | ff_1.65_-40 | 110.7 | 59.2 | 10.3 | 234 |
| hcm | ideal | pex | tt_1.5_27 | 58.3 | 56.2 | 17.5 | 190 |
| hcm | ideal | pex | ss_1.35_85 | 53.1 | 53.2 | 16.5 | 165 |
| hcm | ideal | pex | ff_1.65_-40 | 70.6 | 54.0 | 17.8 | 221 |
| hdm | 12.5 k (V/I) | sch | tt_1.5_27 | 135.1 | 70.3 | 22.8 | 698 |
| hdm | 12.5 k (V/I) | sch | ss_1.35_85 | 115.0 | 72.9 | 22.8 | 632 |
| hdm | 12.5 k (V/I) | sch | ff_1.65_-40 | 168.0 | 64.6 | 23.1 | 798 |
| hdm | 12.5 k (V/I) | pex | tt_1.5_27 | 75.7 | 69.1 | 26.0 | 480 |
| hdm | 12.5 k (V/I) | pex | ss_1.35_85 | 66.3 | 69.8 | 25.9 | 440 |
| hdm | 12.5 k (V/I) | pex | ff_1.65_-40 | 91.8 | 66.2 | 26.2 | 547 |
| hdm | ideal | sch | tt_1.5_27 | 135.1 | 70.3 | 22.8 | 698 |
| hdm | ideal | sch | ss_1.35_85 | 115.0 | 72.9 | 22.8 | 632 |
| hdm | ideal | sch | ff_1.65_-40 | 168.0 | 64.6 | 23.1 | 798 |
| hdm | ideal | pex | tt_1.5_27 | 75.7 | 69.1 | 26.0 | 480 |
| hdm | ideal | pex | ss_1.35_85 | 66.3 | 69.8 | 25.9 | 440 |
| hdm | ideal | pex | ff_1.65_-40 | 91.8 | 66.2 | 26.2 | 547 |

What they say: the track DM loop has its 55 deg on the schematic but only
6-8 dB of gain margin, and the extracted wiring (x1 ~10 deg, the gate
~5 deg, x ~2 deg, wiring R ~5.5 deg: `ksc hand sh`) takes it to 28-37 deg:
that is the ~6 ns ring of the extracted S/H. With an ideal current source
(variant `hiz`) the DM crossover rises (no 12.5 kohm at x) and the CM loops
in track are unstable (PM < 0, GM < 0): nothing holds x's common mode, the
failure the source-impedance runs of `sh_step` and `sh_thd` show. The hold
loops keep their margins (hcm 52-55 deg on the R+C view, just short).
These are the numbers the compensation (issue 16) is designed on.

## Source impedance (`-rsrc`, variant `hiz`) and the sh_step figures
`sh_step`, `sh_thd`, `sh_pattern` take `-rsrc vi` (default: the V/I
converter, 12.5 kohm res_xhigh_po per side), `-rsrc R` (a Norton source) or
`-rsrc inf` (ideal current source); CI runs `sh_step`, `sh_thd`, `sh_loop`
and `sh_probe` with `hiz` (ideal) beside the default.  `sh_fullscale_ua` is
now a measurement (the largest per-side input up to which the held slope,
each level reached by a ~2A step, stays within 1 % of the 0.5 FS slope;
levels 0.5, 1, 1.25, 1.5 FS), `sh_gain_err_pct` is taken right after the
full-scale steps, the settling band is 1 % of the step (eq. 4.5's gamma),
and the bench prints the input nodes' range (`x_xin_min_v`, `x_xin_max_v`).
Schematic with ad/as/pd/ps on every MOSFET (`lib/ksc/geom.tcl`), tt / ss / ff:
settling 15.6 / 15.0 / 18.3 ns, full scale 27.2 / 29.9 / 25.0 uA, gain error
-0.76 / -0.07 / -1.04 %; with the ideal source settling 25 / 24.8 / 25 ns
(never inside the band), full scale 20.06 / 15.0 / 12.9 uA, THD -32.4 / -45.4
/ -34.4 dB.  The extracted views ring (above); every failing row is on the
unmet list with its figure.

## What changed on 2026-12-16 (second pass), and why
1. **Monte Carlo "no settling" runs (6 of 8): a wrong DC point, not mismatch.**
   The benches started with clk low, i.e. in hold: the op-amp inputs float on
   the hold caps, so the operating point is arbitrary. Under mismatch it landed
   with the op-amp railed (ga 0.09 V, gb 0.85 V) and `vcmo` 0.33 V instead of
   0.70 V; the slow input-CM integrator then needed ~300 ns to pull it back,
   so every step of the 410 ns record was judged during that recovery
   (gain errors of 12–19 %, "settling" 25 ns). Fix (benches sh_step,
   sh_pattern, sh_thd): the clock starts **high** (`pulse(VDD 0 35n …)`, the
   same waveform as before from 10 ns on), so the op point is solved with the
   tracking loop closed, plus the op-amp README's `.nodeset` of y, vcmfb,
   x1a, x1b (also in sh_noise: without it ss 85 °C landed on a latched CM
   state). Also `mult = m` on every multi-finger device (`m=` alone gives one
   mismatch draw for all fingers, σ too large by √m).
2. **Pattern at ff (1.27 %)**: the error grew linearly *during the hold*
   (−0.55 % 8 ns after the edge, −1.46 % at the read) and followed the
   x common-mode error at the sampling edge: the input-CM integrator kept
   integrating in hold (x is not a virtual ground then), `vcmo` moved 3.4 mV,
   the CMFB copied it onto both gates, and a gate-CM shift turns
   differential through gm1a ≠ gm1b (relative error ≈ ΔVcm/Vov). Fix: XMCE
   (tail on phase 1 only) and XSC (output switch, pfet: an nfet could not
   pass 0.8 V at 1.35 V) freeze `vcmo` during hold; the tail went 1 → 4
   units so that the x-CM error after a full-scale jump (25–45 mV) is
   removed within one track phase (16× was tried: rings, 3.3 % at ff).
3. **Noise**: see below; MPX/MPO/MPD W24/L1 → W6/L2 (gmp 0.55 → 0.13 mS at
   tt; less x-node capacitance): 121 → 98.5 nA at tt. Still failing.

## Figures (schematic, ci corners), 2026-12-16 second pass
Op-amp as in blocks/opamp at 05:24 UTC (its owner changed the CM detector
and CMFB pair in parallel; every figure below is after that change).
sh_step / sh_pattern / THD short from the `tclsh tests/sh_core.test` run,
sh_noise from `bin/ksc sim sh_noise -corners ci`, THD long from
`bin/ksc sim sh_thd -corners {tt_1.5_27 ss_1.35_85}` and `-corner ff -vdd 1.65 -temp -40` (no `-short`).

| figure | limit | tt_1.5_27 | ss_1.35_85 | ff_1.65_-40 | worst margin | hand (`ksc hand sh`) |
|---|---|---|---|---|---|---|
| sh_settle_ns | ≤ 22 | 14.5 | 15.7 | 13.1 | 6.3 ns (ss) | 18.7 tt / 21.6 ss (τ = (C+2Cgg)/g2 at Imin, ideal op-amp) |
| sh_fullscale_ua | ≥ 20 | 25.0 | 25.0 | 25.0 | 5.0 µA | 20 (Ib = 2 Ifs) |
| sh_gain_err_pct | ±5 | −0.20 | +0.25 | −0.15 | 4.75 % | 0 systematic; σ 1.2 % mismatch |
| sh_offset_na | ±4000 | 0.02 | 0.14 | 0.00 | — | σ 1.2 µA mismatch |
| sh_hold_settle_ns | ≤ 5 | 0 | 0 | 0.64 | 4.4 ns | — |
| sh_pedestal_na | ±400 | +41 | −96 | −74 | 304 nA | < 400 (Q/C = 1.0 mV CM per gate) |
| sh_droop_na | ±200 | −39 | +171 | +58 | **29 nA (ss)** | — |
| sh_thd_db short (3 cyc / 61) | ≤ −50 | −56.5 | **−52.6** | −65.9 | 2.6 dB (ss) | −78 (settling error only) |
| sh_sndr_db short | ≥ 50 | 56.5 | 52.2 | 65.8 | 2.2 dB | — |
| **sh_thd_db long (41 cyc / 821)** | ≤ −50 | **−56.6** | **−52.9** | −66.0 | 2.9 dB (ss) | −78 |
| sh_sndr_db long | ≥ 50 | 56.6 | 52.9 | 66.0 | 2.9 dB | — |
| sh_pattern_err_pct | ≤ 1 | 0.40 | 0.71 | 0.21 | 0.29 % (ss) | settling + gain + pedestal ≈ 0.6 % |
| sh_pattern_nvals | ≥ 20 | 20 | 20 | 20 | 0 | — |
| sh_noise_na | ≤ 89 | **98.5 FAIL** | 87.8 | **107.4 FAIL** | **−18.4 nA (ff)** | 38 (x_hand_na, shaped kT/C of M1 + MPX) |
| sh_noise_ratio | 0.5..3 | 2.58 | 2.46 | 2.73 | 0.27 | — |

Long THD record: M = 41 cycles in N = 821 held samples, fin = 41/821 × 20 MHz
= 0.998782 MHz (odd M, coprime with N, no window); ~25 min per corner on a
loaded machine, so CI runs the short form (M = 3, N = 61, fin = 0.983607 MHz).
The first long tt run, on the intermediate circuit (sources still W24/L1,
old op-amp), gave −51.5 dB tt / −60.0 dB ff.

Monte Carlo, `bin/ksc mc sh_step -runs 30 -seed 7` (tt_mm), run twice:
identical rows (same md5 of id/run/value). 30 of 30 pass every mc row:

| mc row | mean | σ | min | max | hand |
|---|---|---|---|---|---|
| sh_gain_err_pct | −0.20 % | 0.57 % | −1.46 % | +0.60 % | σ 1.2 % |
| sh_offset_na | +21 nA | 875 nA | −1696 | +1666 | σ 1.2 µA |
| sh_mc_settle_ns | 14.8 ns | 0.58 ns | 14.0 | 16.2 | ~nominal |

## Noise: what the bench measures, and why it still fails
- Method check: the held value is the hold caps' charge, q = (ga − gb) +
  (va − vb) at the sampling edge; its variance is the whole track-mode
  noise of q (sampling folds everything into the sample). `.noise` from
  1 kHz to 20 GHz; x_2g_na (to 2 GHz) = 98.1 nA vs 98.5 nA at 20 GHz: 99 %
  of the variance lies below 2 GHz, where the switch turn-off (~0.1–0.2 ns)
  does not yet filter, so the range is adequate and no trnoise transient
  is needed. The op-amp's input noise re-appears, unsampled, on the gates
  during hold (floating-input op-amp); the bench leaves that out, so it is
  not pessimistic.
- Where it comes from (ngspice per-device noise, tt, after the resize):
  **M1 ≈ 46 %, op-amp ≈ 45 %** (three quarters of it at 0.1–1 GHz), MPX
  ≈ 9 %, switches < 1 %. Before the resize MPX was 18 %. The earlier note
  ("60 % is op-amp output stage") was only half right: half of M1's share
  is also above 100 MHz. q is flat at ~20 nV/√Hz to 100 MHz and has a
  second bump at 0.3–0.5 GHz: the track loop (gm1/C_H crossover ≈ 100 MHz
  with the op-amp pole GBW·C_H/(C_H + Cx + Cin) close by) is peaky, so its
  noise band is ~3× the single-pole gm1/(4C) of the hand figure.
- Tried (tt, sh_noise_na): caps at the gates 1 pF → 149; 0.5 pF ga–gb →
  149; 1 pF at x → 195; 0.2 pF at va/vb → 112–121 (all worse: they lower
  the integrator's feedback factor). M1/M2 W 5 → 3.5 µm → 82 nA but ss
  gain error 2.6 % and gate CM above what the op-amp's CMFB reaches at
  ss 1.35 V. Ib 40 → 30 µA → 83 / 78 / 88 nA (all pass) but sh_pattern
  fails at ss (1.7 %) and sh_droop at ss (208 nA): a larger Vov/gm trade
  that the op-amp's output-CM range at ss does not allow.
- What would fix it: a damped track loop (op-amp with more phase at
  ~100 MHz into C_H + Cx, i.e. the op-amp's second pole), or a lower-noise
  op-amp input pair/output stage (op-amp owner), then Ib 30 µA.

## Seventh session (2026-12-16): the gate load XCLA/XCLB, and why
The op-amp is compensated for the brief's 2 pF per output: its Rz zero sits
on the output pole that 2 pF makes. On the bare held gates (~0.3 pF) that
zero has no pole to cancel, and in hold, where the inputs float on the hold
caps and ~0.85 of the output CM returns to them, its CM loop keeps |T| ~ 1
up to its -180 deg point: gain margin 2.2 / 4.8 / 3.6 dB (ff / ss / tt) on
the schematic, 0.8 / 3.3 / 2.3 dB extracted (op-amp bench opamp_cmhold).
That was the ~380 MHz ring after the sampling edge and the 315 nA droop at
ff. Each gate now carries 2 x 1 pF MIM to vss (XCLA, XCLB: w 22.4, two
cells because the generator stops at 30 um): the op-amp sees its rated
load, margin 8.6 / 10.7 / 9.5 dB sch and 6.3 / 7.7 / 7.0 dB extracted.
Swept first with ideal C (schematic, ci): 1 pF already passes every
sh_step row but leaves the extracted hold margin at 4.3 / 6.1 / 5.2 dB.
Schematic, ci corners, this tree (`ksc sim ... -corners ci`, short form):
| figure | limit | tt_1.5_27 | ss_1.35_85 | ff_1.65_-40 | before (tt / ss / ff) |
|---|---|---|---|---|---|
| sh_settle_ns | <= 22 | 14.1 | 13.8 | 15.2 | 14.5 / 16.0 / 12.7 |
| sh_gain_err_pct | +/-5 | -0.13 | +0.27 | +0.01 | -0.20 / +0.24 / -0.08 |
| sh_hold_settle_ns | <= 5 | 0 | 0 | 0 | 0 / 0 / 0.72 |
| sh_pedestal_na | +/-400 | -66 | -76 | -18 | 42 / -126 / -305 |
| sh_droop_na | +/-200 | 100 | 170 | 53 | -39 / 197 / **315** |
| sh_thd_db (short) | <= -50 | -56.5 | -52.8 | -64.3 | -56.5 / -52.6 / -65.9 |
| sh_pattern_err_pct | <= 1 | 0.44 | 0.75 | 0.41 | 0.40 / 0.71 / 0.21 |
| sh_noise_na | <= 89 | **90.7** | 80.6 | **98.5** | 98.5 / 87.8 / 107.6 |
The load also narrows the op-amp's noise band: the held noise falls 8 %,
still 1.7 nA over the limit at tt and 9.5 nA at ff.
45 pvt corners (sh_step short, schematic), failing rows without / with
the 2 pF load: 9 / 12. The load removes the ring failures at 1.65 V -40 C
(droop ff/fs/ss/tt 315/291/255/295 nA before) and leaves or adds droop at
the 1.35 V corners: -40 C ff 297, fs 391, ss 587 (399 before), tt 401 (205);
27 C fs 247, ss 240, tt 223 nA; fs_1.5_-40 218 (236); settling
sf/ss_1.35_-40 23.3/25.0 ns (ss 25.0 before); full scale 19.99 uA at
ff_1.35/1.5_-40. With 1 pF: 8 failing rows, the same 1.35 V droops
(235-576 nA). The 1.35 V droop is the slow CM recovery after the kick
(the detector's RC tail, and the op-amp's CM loop that loses gain at
1.35 V: opamp_cmfb_gain_db 37.4 dB at sf_1.35_-40); a heavier output
load slows it further. The 2 pF load is kept because it restores a
stability margin (0.8 dB extracted at ff before: a loop that near
oscillates), while the 1.35 V droop is a speed defect of the CM loop at
low supply, which the op-amp's headroom rework has to fix.
Extracted view (`sh_step -view pex`, short, ci), gate load 0 / 1 / 2 pF:
settling never enters the 1 % band (25 ns) and full scale reads
19.92-19.98 uA in all three; hold settling tt 4.2 / 5.0 / 10.9, ss 5.3 /
2.6 / 7.3, ff 6.7 / 8.5 / 9.3 ns; pedestal ff 168 / 386 / **-524** nA. The
waveform (tt, 2 pF) shows why: the track-phase differential loop rings
(iod 37 -> 53 -> 33 uA around the +FS step, ~6 ns period) and is still
swinging at the sampling edge, so the held value and the hold-settling
time read the ring's phase. That is the differential counterpart of the
same defect: the op-amp's x1 nodes carry extracted junction and wiring C
(layout note below), which pulls the Rz-C1 pole down, and in track the
hold caps feed back ~0.85 of the output, not the 0.5 of opamp_ac's
resistive bench. The extracted view stays failing; the next step is a
Tian probe of the track-phase differential loop and a compensation that
does not rest on Rz.

## Not met / open
- **sh_noise_na** 90.7 nA tt, 98.5 nA ff (limit 89 = SNR 50 dB; 98.5 / 107.6
  before the gate load); ss passes (80.6). See above.
- **Margins thin at ss**: droop 171 nA (29 nA margin), THD −52.6/−52.9 dB,
  pattern 0.71 %: the op-amp's CM detector has a slow RC tail (triode
  XM3/XM4 against XCD3/XCD4) that moves the gate CM 3–4 mV during hold
  after large steps even with `vcmo` frozen.
- **sh_droop_na at ff_1.65_-40** (315 nA, hold-phase CM ringing): mended
  by the gate load (section above). What was measured before the fix:
  Rz 3 / 4 / 4.5 / 5 / 6 um gave 32 / 109 / 176 / 315 / -410 nA at ff.
- **Hold-phase CM ringing, what damps it (seventh session, 2026-12-16;
  trial decks outside the tree, nothing below is in the schematic).**
  sh_step short, schematic, this tree's op-amp; droop / pedestal in nA,
  `ff` = ff_1.65_-40 (baseline 315 / -305, settle 12.7 ns).
  | trial (ideal C unless MIM) | ff droop | ss droop | tt droop | other |
  |---|---|---|---|---|
  | baseline | **315** | 197 | -39 | noise 98.5 tt, 107.6 ff |
  | C 0.1 pF va, vb to vss | -27 | **210** | 56 | settle ss 17.2; noise 107.6 tt, 118.0 ff |
  | C 0.25 pF va, vb to vss | -41 | 193 | 110 | settle ss 18.5; noise 118.9 tt, 130.8 ff |
  | C 0.5 / 1.0 pF va, vb (ff only) | 19 / 92 | | | settle ff 15.6 / 17.4 |
  | op-amp: C 0.3 pF y to vss (ff only) | 11 | | | |
  | op-amp: MIM 8x8 y to vss | -27 | **233** | 112 | opamp_cmfb PM sch 69-72 (was 78-82) |
  | op-amp: MIM 11.5x11.5 y to vss | -7 | **227** | 196 | opamp_cmfb PM sch 63-65 |
  | op-amp: MIM 8x8 vcmfb to vss | -24 | 198 | 104 | opamp_cmfb PM sch 66-68 |
  | op-amp: XCD 8x8 (ff only) | 172 | | | |
  | op-amp: C 0.5 / 2 pF tail to vdd (ff only) | never settles | | | pedestal +38 / -11 uA |
  The ring decays 2.2x faster with 0.25 pF on va/vb (CM p-p 3.0 -> 1.2 ->
  0.54 mV per 3 ns after the edge, against 7.2 -> 5.0 -> 3.4 mV). Reading:
  in hold the hold caps feed the output CM back to the op-amp's input CM
  (beta ~0.8, against 0.5 through the resistors of opamp_cmfb), and the
  input pair turns a fast input-CM rise into a drop of stage-1 current
  through its tail node's capacitance (more tail C makes it worse), a path
  that fights the CMFB loop; slowing the CMFB loop (C on y or vcmfb) or
  lowering the hold-phase CM feedback (C on va/vb) damps it. None of these
  was kept: the va/vb caps raise the op-amp's noise gain ((CH + Cin + Cp)/CH)
  and the failing sh_noise_na with it, the y/vcmfb caps cost the op-amp's
  CM-loop margin (pex 65 deg has ~10 deg to spare) and move the droop at
  tt/ss, and **ss_1.35_85 keeps ~200 nA of droop in every variant**: a
  second, slow component (not the ring) that leaves the row at its limit.
  The loop is now measured in the hold configuration by the op-amp bench
  opamp_cmhold (blocks/opamp/README.md): gain margin 2.2 / 4.8 / 3.6 dB
  (ff / ss / tt) on the schematic and 0.8 / 3.3 / 2.3 dB extracted, against
  6 dB; the extracted peak (+20 dB at 161 MHz, ff) is why the extracted
  sh_step fails hold settling and, through pedestal plus droop, settling.
  The ss droop's slow part is the detector's own RC (XM3/XM4 triode,
  ~50-100 kohm, against XCD3/XCD4 and y's ~0.14 pF): after the switch-off
  kick the gate CM dips 1.2 mV and comes back over ~15 ns (measured at
  ss_1.35_85: 0.7064 V at 187-195 ns, 0.7079 V at 209.5 ns), which the
  mirrors' gm mismatch at +FS reads as +200 nA.
- Layout, DRC, LVS, PEX: by the layout designer (layout.tcl, tests/sh_layout.test).
- The `.nodeset` in the benches names op-amp nodes hierarchically
  (xdut.xoa.y …): an extracted flat netlist must keep those names.

## Tests (tests/sh_core.test)
The ci figures come from `ksc check` (tests/check.test); the block tests read
its rows (every row PASS or on the unmet list, sh_noise included: nothing is
skipped). Planted faults on copies under build/runs,
both caught (run 2026-12-16 05:50, 5 passed, 1 skipped, 2 min 56 s wall
with KSC_JOBS=1): M2a/M2b widened 20 % → sh_gain_err_pct FAIL; op-amp XM3
shorted (1 ohm outp-y in the copy; renaming y to outp, as first done,
removed the .nodeset node and the deck did not run) → sh_settle_ns 25 ns
FAIL (never settles); the test asks for a simulated number. Layout tests moved out to
tests/sh_layout.test (layout owner).

## Layout and extracted view (layout.tcl, guardring.tcl, tests/sh_layout.test)
- Op-amp layout as subcell XOA; device sizes read from sh_core.spice; core
  mirrored about SH: `MPOA MPXA | M1A M2A M2A M1A | DA SA | SH | SB DB | M1B M2B M2B M1B | MPXB MPOB`;
  CHA/CHB in one p+ ring tied to vss (guardring.tcl finds it; a whole or
  one-side removal on a copy fails). DRC 0/0, LVS unique (`ksc lvs sh_core`
  appends opamp.spice as the reference). Area 924 x 192 um = 0.178 mm2
  with the gate load caps XCLA/XCLB at the row's end (905 x 190 before).
- `sh_step -view pex` at ci (tt / ss / ff), after making the two routing
  channels mirror-symmetric (the clk track beside x_b injected ~1 fC):
  offset -42 / -54 / -20 nA, pedestal 17 / -13 / 95 nA, droop -89 / -35 / 3 nA,
  gain error -0.32 / 0.33 / 0.36 %. **Failing:** settling 25 ns (never in the
  1 % band), hold settling 5.9-6.3 ns (<= 5), full scale 19.92-19.99 uA.
  Cause measured: the op-amp's x1a/x1b junction and wiring capacitance
  (removing only the op-amp devices' drain/source areas from the extracted
  netlist gives back the schematic figures; opamp.spice has no ad/as).
- 45 corners (`make pvt`, schematic, short form): sh_settle_ns 24.97 ns at
  ss_1.35_-40 (> 22); droop 266-437 nA at fs/ss/tt 1.35 V -40 C (> 200).
