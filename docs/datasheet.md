# kosampleclock datasheet

Made by `ksc sheet` from `spec/table.tcl` and `build/results/*.tsv` (the runs of this checkout).
Spec table frozen: yes.

| figure | brief | limit | unit | source | typical | worst corner | worst value | worst margin | corners | status |
|---|---|---|---|---|---|---|---|---|---|---|
| supply_v | supply 1.5 V +/-10% | 1.35..1.65 | V | top_dc | not measured | | | | 0 | - |
| clock_mhz | clock 20 MHz | 19.998..20.002 | MHz | xo_kick | not measured | | | | 0 | - |
| sh_settle_ns | 1% settling <= 22 ns | <= 22 | ns | sh_step | not measured | | | | 0 | - |
| sh_fullscale_ua | full-scale +/-20 uA differential | >= 20 | uA | sh_step | not measured | | | | 0 | - |
| sh_thd_db | THD <= -50 dB at 1 MHz | <= -50 | dB | sh_thd | not measured | | | | 0 | - |
| opamp_gain_db | op-amp gain >= 50 dB | >= 50 | dB | opamp_ac | 51.615 | ss_1.35_85 | 51.09 | 1.0899 | 3 | PASS |
| opamp_gbw_mhz | GBW >= 100 MHz into 2 pF | >= 100 | MHz | opamp_ac | 283.19 | ss_1.35_85 | 256.08 | 156.08 | 3 | PASS |
| opamp_pm_deg | PM >= 55 deg | >= 55 | deg | opamp_ac | 69.015 | ff_1.65_-40 | 67.985 | 12.985 | 3 | PASS |
| mocd_inl_lsb | divider INL <= 1 LSB | <= 1 | LSB | mocd_sweep | not measured | | | | 0 | - |
| mocd_monotonic | monotonic | == 1 | - | mocd_sweep | not measured | | | | 0 | - |
| psr_spur_dbc | output spur from 100 mV digital ripple at 1 MHz <= -40 dBc | <= -40 | dBc | top_psr | not measured | | | | 0 | - |
| xo_negres_ratio | crystal amplifier negative resistance >= 3x ESR | >= 3 | x | xo_negres | not measured | | | | 0 | - |
| xo_current_ua | <= 300 uA | <= 300 | uA | xo_kick | not measured | | | | 0 | - |
| xo_duty_pct | duty 50 +/- 5% | 45..55 | % | xo_kick | not measured | | | | 0 | - |
| total_current_ma | total <= 1.5 mA | <= 1.5 | mA | top_dc | not measured | | | | 0 | - |
| area_mm2 | area <= 0.15 mm2 | <= 0.15 | mm2 | top_lay | not measured | | | | 0 | - |
| drc_magic_errors | - | == 0 | errors | drc_vi | - | vi | 0 | 0 | 1 | PASS |
| drc_klayout_errors | - | == 0 | errors | drc_vi | - | vi | 0 | 0 | 1 | PASS |
| lvs_match | - | == 1 | - | lvs_vi | - | vi | 1 | 0 | 1 | PASS |
| opamp_cmfb_gain_db | - | >= 40 | dB | opamp_cmfb | not measured | | | | 0 | - |
| opamp_cmfb_ugf_mhz | - | >= 20 | MHz | opamp_cmfb | not measured | | | | 0 | - |
| opamp_cmfb_pm_deg | - | >= 55 | deg | opamp_cmfb | not measured | | | | 0 | - |
| opamp_idd_ua | - | <= 420 | uA | opamp_dc | 366.81 | tt_1.5_27 | 366.81 | 53.19 | 1 | PASS |
| opamp_vocm_err_mv | - | -20..20 | mV | opamp_dc | 1.4519 | tt_1.5_27 | 1.4519 | 18.548 | 1 | PASS |
| opamp_vocm_fs_mv | - | <= 30 | mV | opamp_dc | 10.49 | tt_1.5_27 | 10.49 | 19.51 | 1 | PASS |
| opamp_swing_v | - | >= 0.48 | V | opamp_dc | 0.4963 | tt_1.5_27 | 0.4963 | 0.016298 | 1 | PASS |
| opamp_psrr_db | - | >= 30 | dB | opamp_dc | 34.296 | tt_1.5_27 | 34.296 | 4.2962 | 1 | PASS |
| opamp_vos_mv | - | -6..6 | mV | opamp_dc | not measured | | | | 0 | - |
| opamp_slew_vus | - | >= 100 | V/us | opamp_step | not measured | | | | 0 | - |
| opamp_settle_ns | - | <= 15 | ns | opamp_step | not measured | | | | 0 | - |
| opamp_noise_nv | - | <= 60 | nV/rtHz | opamp_noise | not measured | | | | 0 | - |
| opamp_noise_int_uv | - | <= 300 | uV | opamp_noise | not measured | | | | 0 | - |
| vi_gm_us | - | 66..94 | uS | vi_dc | 80.019 | ss_1.35_85 | 80.06 | 13.94 | 3 | PASS |
| vi_gm_us | - | 66..94 | uS | vi_dc_pex | 79.951 | tt_1.5_27 | 79.951 | 13.951 | 3 | PASS |
| vi_fs_ua | - | >= 16.5 | uA | vi_dc | 20.005 | tt_1.5_27 | 20.005 | 3.5046 | 3 | PASS |
| vi_fs_ua | - | >= 16.5 | uA | vi_dc_pex | 19.988 | tt_1.5_27 | 19.988 | 3.4876 | 3 | PASS |
| vi_lin_pct | - | <= 0.1 | % | vi_dc | 0.0009799 | ss_1.35_85 | 0.0009814 | 0.099019 | 3 | PASS |
| vi_lin_pct | - | <= 0.1 | % | vi_dc_pex | 0.0009781 | ss_1.35_85 | 0.0009796 | 0.09902 | 3 | PASS |
| vi_match_pct | - | -3..3 | % | vi_dc_mc | - | mc7_2 | -0.24648 | 2.7535 | 5 | PASS |

## Reasons for each limit

- `supply_v`: confirmed from hand sh: at 1.35 V (ss) the M1/M2 gate needs 0.947 V at full scale, leaving 0.40 V for the op-amp output; this holds only with VCM = 0.5 V (at VDD/2 the VCM-biased switch has 10 mV overdrive)
- `clock_mhz`: confirmed: T/N = 25 ns per phase at 20 MHz holds the 22 ns settling with 3 ns for non-overlap (hand sh); +/-100 ppm = crystal tolerance plus load pulling
- `sh_settle_ns`: confirmed from eq. 4.7 (gamma = 1 %, N = 2, T = 50 ns): 0.5 pF needs g2 >= 92 uS; the mirror sized for 131 uS settles in 21.6 ns at ss 85 C with an ideal op-amp, 12.4 ns with a 100 MHz one (hand sh)
- `sh_fullscale_ua`: confirmed: mirror bias 40 uA = 2 x full scale keeps >= 20 uA in each device at +/-20 uA (hand sh); the V/I gives 17.0..23.1 uA over -40..85 C from the kit's resistor tc (hand vi)
- `sh_thd_db`: confirmed: settling-error distortion at ss 85 C is -78 dB and the square-law even order cancels in the balanced pair (hand sh)
- `opamp_gain_db`: confirmed: a two-stage Miller op-amp with measured gm/gds reaches 56 dB at ss 85 C, Gm 62 mS >> 5.6 mS asked by eq. 4.4.a (hand opamp)
- `opamp_gbw_mhz`: confirmed: with one op-amp pole inside the S/H loop the 22 ns settling needs >= 66.6 MHz at ss 85 C (hand opamp); 100 MHz keeps 1.5x margin. The chapter's 10 g2/C step would ask 416 MHz, which the second-order settling does not need
- `opamp_pm_deg`: confirmed: the second pole at 173 MHz gives 60 deg for the hand two-stage design (hand opamp)
- `mocd_inl_lsb`: confirmed: kit mismatch measured A(Id/Id) = 2.33 %um (lvt at VCM 0.5 V); an 11.95/5.0 um unit gives 3 sigma INL 0.68 LSB; the chapter's 6/2.5 um would give 1.35 LSB (hand mocd)
- `mocd_monotonic`: confirmed: the unit sized for 3 sigma DNL > -1 LSB (2.2x the INL-only area) keeps 100 % of Monte Carlo ladders monotonic (hand mocd)
- `psr_spur_dbc`: confirmed: supply ripple enters the balanced path as common mode; with 10 % gds mismatch (assumed) the differential spur is -49.6 dBc (hand sh)
- `xo_negres_ratio`: confirmed: with C0 = 3 pF and CL = 10 pF (placeholders until the crystal fixture) the largest |Rneg| is 17 x ESR(60 ohm); 3x needs gm = 1.94 mS at about 77 uA (hand xo)
- `xo_current_ua`: confirmed: inverter amplifier 77 uA plus the squaring buffer = 86 uA at ss 85 C (hand xo)
- `xo_duty_pct`: confirmed: a 1.9/0.5 um squaring inverter holds the 3 sigma duty error to 2.5 % at 0.3 V swing (hand xo); minimum size would give 6.3 %
- `total_current_ma`: confirmed: hand sum 1.25 mA at 1.35 V (mirrors 160 uA, op-amp 884 uA, converter 124 uA, crystal amplifier and buffer 86 uA)
- `area_mm2`: confirmed: hand estimate 0.030 mm2 (MOCD units 0.008 mm2, two 0.5 pF MIM caps 250 um2 each, 0.02 mm2 routing allowance)
- `drc_magic_errors`: added: Magic drc(full), zero errors
- `drc_klayout_errors`: added: KLayout sky130A_mr.drc feol beol offgrid floating_met, zero errors
- `lvs_match`: added: netgen unique match, no property, pin or port errors
- `opamp_cmfb_gain_db`: added: CM loop gain at DC; the CM error of the outputs is the CMFB pair's offset plus the systematic mirror error divided by this gain: 40 dB keeps a 0.5 V CM disturbance below 5 mV
- `opamp_cmfb_ugf_mhz`: added: the CM loop must settle a CM kick within one 25 ns phase: 5 tau at 20 MHz is 40 ns from a full kick, and the fully balanced path only sees the residue; hand: k gmc/(2 pi Cc) with k = 3 (XM5:XMD1), gmc ~ 0.1 mS, Cc 0.2 pF ~ 40 MHz
- `opamp_cmfb_pm_deg`: added: same PM as the differential loop: the CM loop adds the vcmfb pole (gm(XMD1)/C ~ 1 GHz) and the detector is bypassed by XCD3/XCD4, so the margin is set by the stage-2 pole as for the DM loop
- `opamp_idd_ua`: added: current budget. Whole chip <= 1.5 mA: two op-amps are not needed at once in the first release (one fully balanced S/H = one op-amp), crystal amplifier <= 300 uA, dividers and mirrors ~ 500 uA (hand sh), leaving ~ 420 uA for the op-amp with its own bias: 6 units tail (60 uA), 2 x 13 units stage 2 (260 uA), 2 units CMFB, 2 bias branches, 10 uA units from the constant-gm reference that rise ~ +10 % at ss/85 C
- `opamp_vocm_err_mv`: added: output CM at zero input within 20 mV of VCM: the S/H switches and the next stage's input pair keep > 100 mV headroom (hand opamp); systematic error = XM5/XMD1 mirror Vds mismatch over the CMFB transconductance
- `opamp_vocm_fs_mv`: added: output CM at full-scale differential output (vod = 0.5 V): the M3-M4 detector averages the outputs, so the CM stays within 30 mV (triode nonlinearity of M3-M4 is second order in vod); a shorted detector device puts it at ~ vod/2 = 250 mV
- `opamp_swing_v`: added: closed-loop gain -1 must deliver the S/H full scale vod = 0.5 V (20 uA x 12.5 k x 2) within 4 %: loop gain 50 dB gives 0.6 % error, the rest is the vi/feedback resistor end effects
- `opamp_psrr_db`: added: 1 MHz supply ripple to the output CM: 100 mV of ripple (brief's aggressor) must move the output CM < 3 mV so the switches' charge injection stays signal-independent; the differential PSRR is set by mismatch and is x_psrr_dm_db in Monte Carlo
- `opamp_vos_mv`: added: input offset per mismatch run. Pelgrom (kit pfet_01v8_lvt, A_VT ~ 5 mV um): input pair W 40 L 0.5 -> sigma 1.1 mV; loads XM5 W 6 L 1 (nfet lvt) referred by gm5/gm1 ~ 0.5 -> 1 mV; total sigma ~ 1.5 mV, 3 sigma ~ 4.5 mV; 6 mV = 4 sigma per run. An offset of 6 mV is 0.5 uA at the S/H input (12.5 k), 2.5 % of full scale, removed as a fixed error by the differential S/H
- `opamp_slew_vus`: added: the S/H moves its held gate by at most ~0.2 V in a 25 ns phase; a 1 V differential step at 100 V/us takes 10 ns, leaving the rest of the phase for linear settling. Hand: stage 2 limits, I7/CL = 130 uA/2 pF = 65 V/us per side = 130 V/us differential; stage 1: I0/Cc = 60 uA/0.2 pF = 300 V/us
- `opamp_settle_ns`: added: the op-amp must settle to 1 % inside the 25 ns phase with ~10 ns left for the hold transistor (brief: 1 % in 22 ns for the S/H): slew ~8 ns for the full 1 V step plus 4.6 tau, tau = 1/(2 pi f_T) with f_T ~ 100 MHz of the loop -> 7 ns
- `opamp_noise_nv`: added: input-referred density of the closed gain -1 stage, resistors included: four 12.5 k resistors give sqrt(4) x 14.4 = 29 nV/rtHz at 27 C; the op-amp (gm1 ~ 0.45 mS per side: 4kT x 2/3 / gm1 x 2 -> ~ 8 nV/rtHz, plus loads) adds little; 60 nV/rtHz leaves room for the 85 C corner and flicker
- `opamp_noise_int_uv`: added: integrated differential output noise to 1 GHz must stay below the S/H kT/C floor scaled to the output: 2 x 91 uV (both held caps, brief) -> ~ 130 uV per side; the op-amp's noise reaching the held gate is band-limited by the S/H loop, so the op-amp's own wideband figure may be ~ 2x that: 300 uV
- `vi_gm_us`: added: 1/R = 80 uS; the kit model's body tc1 = -1.47e-3 - 5e-7 rs (rs = 2 kohm/sq) = -2.47e-3/K, tc2 = 2.7e-6 moves R by +17 % at -40 C and -14 % at 85 C (hand vi): 80 uS -15 %/+17 %. ngspice drops tc on the kit's expression-valued body resistor, so the simulated figure barely moves; the limit is set by the model file
- `vi_fs_ua`: added: 20 uA at 0.25 V, tt 27 C; -15 % at -40 C from the same tc (17.1 uA) less 3 % for the resistor process spread the five FET corners do not move
- `vi_lin_pct`: added: deviation from the best line over +/-0.25 V; 0.1 % of full scale leaves THD margin far below -50 dB
- `vi_match_pct`: added: gm mismatch between the two sides per mismatch run. A gm mismatch turns dg/2*vd into common-mode current, which the balanced core's CMFB rejects, so it costs no distortion; 3 % keeps that CM error under 0.6 uA. Kit Pelgrom 4.64 %um/sqrt(WL) at W = 2.85, L = 17.4 um gives sigma = 0.93 % for the pair, so 3 sigma = 2.8 %
