# opamp — fully balanced op-amp with the M3-M4 series CM detector

Status: **schematic and benches only; no layout yet** (no `layout.tcl` for
opamp, bias or vcm; DRC/LVS/PEX not done). Figures below are from
`bin/ksc sim <bench> -corners ci` on the schematic (2026-12-16).

## Topology (blocks/opamp/opamp.spice)
- Two-stage Miller, pMOS input (pfet_01v8_lvt W40/L0.5 per side, 60 uA tail):
  at 1.35 V, ss, 85 C a pMOS pair at VCM = 0.45 VDD keeps ~0.2 V across the
  tail; the nMOS (nfet_01v8_lvt, L 0.3) second stage carries 130 uA/side into
  2 pF. Cc = MIM 10x10 um (~0.2 pF) + res_high_po nulling resistor (LHP zero
  near the output pole).
- CMFB: the chapter's detector, XM3/XM4 (pfet_01v8_lvt W1/L4, triode, gates
  at vss, well at y) in series between outp and outn; midpoint y = output CM.
  A triode pfet alone pulls y toward the higher output (150 mV CM error at
  vod = 0.5 V, measured); weak nfets XM3N/XM4N in parallel cancel the
  curvature (<= 22 mV). MIM caps XCD3/XCD4 bypass the detector. y vs vcm
  drives XMC1/XMC2, diode XMD1 -> vcmfb -> stage-1 loads XM5A/B.
- Bias inside the block: beta multiplier + start-up (same devices as
  blocks/bias), 10 uA units, flat to +/-10 % over the ci corners.
- blocks/vcm: VCM = 0.45 VDD from two res_xhigh_po_0p35 (31.5/38.5 um,
  ~3.4 uA) + MIM decoupling. blocks/bias: the reference as its own block.

## Benches
Closed configuration (chapter Fig. 4.6(a)): input currents from the V/I
converter (blocks/vi, 12.5 k) into the virtual ground, feedback through the
same kit resistors (gain -1, beta = 1/2), 2 pF per output, VCM from
blocks/vcm. NOTE: this is the op-amp's SI configuration of Fig. 4.6(a), not
the hold-transistor loop of Fig. 4.9 (memory nfet in the loop gives beta =
gm_h x 12.5 k > 1 plus a pole at the input node; that loop belongs to the
sh bench).
- opamp_ac: Middlebrook double injection (V and I) at each output, DM.
  A = T/beta, beta read from the passive network; GBW = |A| = 1.
- opamp_cmfb: the CM loop closes inside the op-amp, so a pin probe cannot
  break it; T is computed from the closed CM response to the vcm pin,
  T = H/(1-H) (detector gain d = 1 assumed; > 0.95 with the bypass caps).
- opamp_dc (+ `ksc mc opamp_dc -runs 30 -seed 7`), opamp_step, opamp_noise.

## Figures (schematic)
| figure | limit | tt_1.5_27 | ss_1.35_85 | ff_1.65_-40 |
|---|---|---|---|---|
| opamp_gain_db | >= 50 | 51.6 | 51.1 (+1.1) | 51.9 |
| opamp_gbw_mhz | >= 100 | 283 | 256 | 312 |
| opamp_pm_deg | >= 55 | 69.0 | 69.7 | 68.0 |
| opamp_cmfb_pm_deg | >= 55 | 67.6 | 71.0 | 66.8 |
| opamp_cmfb_ugf_mhz | >= 20 | 70 | 59 | 80 |
| opamp_cmfb_gain_db | >= 40 | 31.7 FAIL | 20.3 FAIL | 35.3 FAIL |
| opamp_idd_ua | <= 420 | 367 | 396 | 324 |
| opamp_vocm_err_mv | +/-20 | 1.5 | -0.1 | 2.1 |
| opamp_vocm_fs_mv | <= 30 | 10.5 | 1.3 | 22.3 |
| opamp_swing_v | >= 0.48 | 0.496 | 0.496 | 0.497 |
| opamp_psrr_db (CM, 1 MHz) | >= 30 | 34.3 | 31.8 | 41.1 |
| opamp_slew_vus | >= 100 | 101.5 | 113.9 | 86.5 FAIL |
| opamp_settle_ns | <= 15 | 20.6 FAIL | 19.3 FAIL | 23.0 FAIL |
| opamp_noise_nv | <= 60 | 30.8 | 34.8 | 26.0 |
| opamp_noise_int_uv | <= 300 | 537 FAIL | 580 FAIL | 472 FAIL |
| opamp_vos_mv (mc, 30 runs) | +/-6 | 18 of 30 outside; one run at -2 V (a wrong DC solution) | | |

Not met, honestly: CM loop DC gain (the input-CM path through the feedback
resistors and the near-triode tail at ss fights the CMFB), settling (20 ns
vs 15), slew at ff, integrated noise, and Monte Carlo offset (sigma ~10 mV
on the good runs vs 1.5 mV hand estimate — not yet understood; one run
converges to a wrong DC point). DC gain margin at ss is only 1.1 dB.
Extracted (pex) figures: none — no layout.
