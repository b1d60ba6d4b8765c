# sh_core — fully balanced SI sample-hold core (WIP)

Status: **schematic and benches; no layout yet** (see `WIP`). Figures below
are from `bin/ksc sim <bench> -corners ci -short` on the schematic
(2026-12-16). Every figure is a simulator run; none were tuned to a limit.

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
  nfet_01v8_lvt 2 × 5/2 µm each (hand: 5/2; widened to 10/2 for matching,
  WL = 20 µm²), pfet_01v8_lvt sources MPX/MPO (24/1, 40 µA) from one diode.
- **Op-amp as a fully differential integrator**: x_a → switch SA → op-amp
  inp; hold cap CHA (cap_mim_m3_1 15.66 × 15.66 µm, 0.5 pF) from inp to
  outn; M1a/M2a gates on outp (the mirror inverts, so the loop takes the
  non-inverting path and the cap the inverting one). Track: τ = C/gm1
  (eq 4.4.b). Hold: the switches open, the op-amp inputs float on the caps,
  whose *charge* holds the gates — the cap's linearity does not matter.
- **Switches** SA/SB nfet_01v8_lvt 7.5/0.15 (hand), both terminals at VCM when
  they open (x is the virtual ground), so charge injection is
  signal-independent and common mode; half-size dummies DA/DB on p1b.
  SH (phase 2) shorts x_a–x_b during hold so the input current keeps a path
  near VCM (without it x rails and the next track starts from a kick).
- **Input CM loop**: the op-amp's CMFB (its M3–M4 detector) sets the gate CM
  to `vcmo`; a slow gm-C integrator (pfet pair, gates x_a, x_b vs vcm, into
  the MIM XCR) moves `vcmo` until M1 sinks exactly the source current with x
  at VCM. A replica-bias version (gate CM = Vgs of a 1/4 replica) was tried
  first: the square law moves the needed gate CM with the signal and x sat
  60–100 mV off VCM (measured), so the loop was made integrating.
- **Clock**: phi1/phi2 non-overlapping from clk by a cross-coupled NOR pair
  with inverter delays (nfet/pfet_01v8 L 0.15).
- **Bias**: own beta multiplier (10 µA units) with start-up; **VCM**: three
  res_xhigh_po_0p35 units (VDD/3) + MIM.

## Figures (schematic, ci corners, short form)
| figure | limit | tt_1.5_27 | ss_1.35_85 | ff_1.65_-40 | hand (`ksc hand sh`) |
|---|---|---|---|---|---|
| sh_settle_ns | ≤ 22 | 14.1 | 15.5 (+6.5) | 12.5 | 21.6 ss ideal op-amp / 12.4 with 100 MHz op-amp (hand's g2 = 131 µS; this M1 has gm ≈ 0.32 mS) |
| sh_fullscale_ua | ≥ 20 | 25.0 | 25.0 | 25.0 | 20 (Ib = 2 Ifs) |
| sh_gain_err_pct | ±5 | −0.09 | +0.12 | −0.03 | 0 systematic; σ 1.2 % mismatch |
| sh_offset_na | ±4000 | 0.02 | 0.11 | 0.01 | σ 1.2 µA mismatch |
| sh_hold_settle_ns | ≤ 5 | 0 | 0 | 0.37 | — |
| sh_pedestal_na | ±400 | 25 | −4.6 | 8.5 | Q/C = 1.02 mV CM per gate (hand), < 0.4 µA diff |
| sh_droop_na | ±200 | −72 | −38 | −12 | — |
| sh_thd_db | ≤ −50 | −57.7 | −60.3 | **−51.9 (1.9 dB margin)** | −78 (settling error only) |
| sh_pattern_err_pct | ≤ 1 | 0.42 | 0.43 | **1.27 FAIL** | — |
| sh_noise_na | ≤ 89 | **117 FAIL** | **107 FAIL** | **130 FAIL** | 48 (kT/C shaped, tt) ; brief kT/C 91 µV reproduced (x_ktc_uv = 91.0 µV at 27 C) |
| sh_noise_ratio | 0.5..3 | 2.45 | 2.31 | 2.64 | — |

(THD from the short record, 3 cycles in 61 samples; the full 41/821 record
takes ~30 min per corner here and was not run.)

## Not met / open
- **Noise**: the held value's noise is 2.3–2.6× the hand kT/C figure; 60 %
  of the variance lies between 100 MHz and 1 GHz, i.e. the op-amp's output
  stage noise riding on the held gates, not the switch/kT/C. SNR 47.7 dB at
  tt. Options: a lower-noise / lower-bandwidth op-amp output stage (op-amp
  owner), or lower gm2 (trades settling).
- **Pattern at ff**: values after a large jump read 0.7–1.3 % off; repeated
  values are exact. A slow tail (the input-CM integrator) was being tuned.
- **THD at ff**: −51.9 dB; HD3 dominates. The tracked output is linear
  (0.02 %); the compression (0.47 % at 1.25 FS at ff) appears at the
  sampling edge and during hold: a gate-CM shift converted to differential
  by gm1a ≠ gm1b at full scale.
- **Monte Carlo fails.** `ksc mc sh_step -runs 30 -seed 7` (tt_mm): stopped by
  a 25-min timeout after 8 runs (load average 20-50 here). Per run (gain err
  %, offset nA, settle ns): 14.2/412/25, 0.91/-424/14.4, 11.9/83/25,
  0.40/-3650/13.8, 19.2/-759/25, 4.1/274/25, 2.2/2100/25, 9.2/-823/25.
  6 of 8 never enter the 1 % band and the 1.25 FS slope moves 2-16 %: a loop
  misbehaves under mismatch (not a Pelgrom-size error; hand sigma is 1.2 %).
  Not yet diagnosed; suspects: the op-amp's mismatch offset (its owner
  reports sigma ~10 mV and a wrong DC point in MC) pushing the input-CM
  integrator or the op-amp CMFB out of range.
- Layout, DRC, LVS, PEX: not started.

## Tests (tests/sh_core.test)
ci figures of sh_step, sh_thd, sh_pattern (sh_noise under `knownBug`);
planted faults on copies under build/runs, both caught (run 2026-12-16):
M2a/M2b widened 20 % -> sh_gain_err_pct FAIL; op-amp XM3 shorted (y = outp)
-> sh_settle_ns FAIL. Layout checks are skipped until layout.tcl exists.
