# kosampleclock datasheet

Made by `ksc sheet` from `spec/table.tcl` and `build/results/*.tsv` (the runs of this checkout); the op-amp GBW section also reads the `opamp_ac` run logs under `build/runs`.
Spec table frozen: yes.
Runs: `bash .ci/run` (`ksc check`: ci corners, short forms, both sources, 10-run seed-7 Monte Carlo) on a clean clone of commit 079dc9d, 2026-12-17. The 45-corner tables (`make pvt`) are not part of that run: the blocks' READMEs give theirs.

| figure | brief | limit | unit | source | typical | worst corner | worst value | worst margin | corners | status |
|---|---|---|---|---|---|---|---|---|---|---|
| supply_v | supply 1.5 V +/-10% | 1.35..1.65 | V | top_dc | not measured | | | | 0 | UNMET (not measured) |
| clock_mhz | clock 20 MHz | 19.998..20.002 | MHz | xo_kick | 20 | ff_1.65_-40 | 20 | 0.0015 | 3 | PASS |
| clock_mhz | clock 20 MHz | 19.998..20.002 | MHz | xo_kick_pex | 20 | ff_1.65_-40 | 20 | 0.00157 | 3 | PASS |
| sh_settle_ns | 1% settling <= 22 ns | <= 22 | ns | sh_step | 12.353 | ss_1.35_85 | 15.077 | 6.9233 | 3 | PASS |
| sh_settle_ns | 1% settling <= 22 ns | <= 22 | ns | sh_step_hiz | 14.95 | tt_1.5_27 | 14.95 | 7.0499 | 3 | PASS |
| sh_settle_ns | 1% settling <= 22 ns | <= 22 | ns | sh_step_pex | 25 | ss_1.35_85 | 25 | -3 | 3 | UNMET |
| sh_fullscale_ua | full-scale +/-20 uA differential | >= 20 | uA | sh_step | 29.96 | tt_1.5_27 | 29.96 | 9.96 | 3 | PASS |
| sh_fullscale_ua | full-scale +/-20 uA differential | >= 20 | uA | sh_step_hiz | 30 | ff_1.65_-40 | 27.47 | 7.4703 | 3 | PASS |
| sh_fullscale_ua | full-scale +/-20 uA differential | >= 20 | uA | sh_step_pex | 27.485 | ff_1.65_-40 | 21.023 | 1.0233 | 3 | PASS |
| sh_thd_db | THD <= -50 dB at 1 MHz | <= -50 | dB | sh_thd | missing | tt_1.5_27 | missing | - | 3 | UNMET |
| sh_thd_db | THD <= -50 dB at 1 MHz | <= -50 | dB | sh_thd_hiz | missing | tt_1.5_27 | missing | - | 3 | UNMET |
| opamp_gain_db | op-amp gain >= 50 dB | >= 50 | dB | opamp_ac | 53.364 | ss_1.35_85 | 52.502 | 2.5018 | 3 | PASS |
| opamp_gain_db | op-amp gain >= 50 dB | >= 50 | dB | opamp_ac_pex | 52.815 | ss_1.35_85 | 51.994 | 1.9939 | 3 | PASS |
| opamp_gain_db | op-amp gain >= 50 dB | >= 50 | dB | opamp_ac_pexc | 53.364 | ss_1.35_85 | 52.502 | 2.5018 | 3 | PASS |
| opamp_gbw_mhz | GBW >= 100 MHz into 2 pF | >= 100 | MHz | opamp_ac | 176.78 | ss_1.35_85 | 154.04 | 54.036 | 3 | PASS |
| opamp_gbw_mhz | GBW >= 100 MHz into 2 pF | >= 100 | MHz | opamp_ac_pex | 115.59 | ss_1.35_85 | 102.74 | 2.7379 | 3 | PASS |
| opamp_gbw_mhz | GBW >= 100 MHz into 2 pF | >= 100 | MHz | opamp_ac_pexc | 130.82 | ss_1.35_85 | 116.01 | 16.005 | 3 | PASS |
| opamp_pm_deg | PM >= 55 deg | >= 55 | deg | opamp_ac | 81.576 | ff_1.65_-40 | 78.738 | 23.738 | 3 | PASS |
| opamp_pm_deg | PM >= 55 deg | >= 55 | deg | opamp_ac_pex | 66.165 | ff_1.65_-40 | 63.437 | 8.4371 | 3 | PASS |
| opamp_pm_deg | PM >= 55 deg | >= 55 | deg | opamp_ac_pexc | 67.526 | ff_1.65_-40 | 63.279 | 8.2787 | 3 | PASS |
| mocd_inl_lsb | divider INL <= 1 LSB | <= 1 | LSB | mocd_sweep | 0.041976 | ss_1.35_85 | 0.30409 | 0.69591 | 3 | PASS |
| mocd_inl_lsb | divider INL <= 1 LSB | <= 1 | LSB | mocd_sweep_pex | 0.36052 | ff_1.65_-40 | 0.55154 | 0.44846 | 3 | PASS |
| mocd_inl_lsb | divider INL <= 1 LSB | <= 1 | LSB | mocd_sweep_pexc | 0.041976 | ss_1.35_85 | 0.30409 | 0.69591 | 3 | PASS |
| mocd_monotonic | monotonic | == 1 | - | mocd_sweep | 1 | ff_1.65_-40 | 1 | 0 | 3 | PASS |
| mocd_monotonic | monotonic | == 1 | - | mocd_sweep_pex | 1 | ff_1.65_-40 | 1 | 0 | 3 | PASS |
| mocd_monotonic | monotonic | == 1 | - | mocd_sweep_pexc | 1 | ff_1.65_-40 | 1 | 0 | 3 | PASS |
| psr_spur_dbc | output spur from 100 mV digital ripple at 1 MHz <= -40 dBc | <= -40 | dBc | top_psr | not measured | | | | 0 | UNMET (not measured) |
| xo_negres_ratio | crystal amplifier negative resistance >= 3x ESR | >= 3 | x | xo_negres | 4.1308 | ss_1.35_85 | 4.0655 | 1.0655 | 3 | PASS |
| xo_negres_ratio | crystal amplifier negative resistance >= 3x ESR | >= 3 | x | xo_negres_pex | 3.8803 | ss_1.35_85 | 3.8164 | 0.81637 | 3 | PASS |
| xo_negres_ratio | crystal amplifier negative resistance >= 3x ESR | >= 3 | x | xo_negres_pexc | 3.8485 | ss_1.35_85 | 3.7673 | 0.76734 | 3 | PASS |
| xo_current_ua | <= 300 uA | <= 300 | uA | xo_kick | 185.6 | ss_1.35_85 | 208.41 | 91.591 | 3 | PASS |
| xo_current_ua | <= 300 uA | <= 300 | uA | xo_kick_pex | 191.94 | ss_1.35_85 | 211.51 | 88.49 | 3 | PASS |
| xo_duty_pct | duty 50 +/- 5% | 45..55 | % | xo_kick | 50.279 | ff_1.65_-40 | 50.745 | 4.2547 | 3 | PASS |
| xo_duty_pct | duty 50 +/- 5% | 45..55 | % | xo_kick_pex | 49.231 | ss_1.35_85 | 49.115 | 4.1146 | 3 | PASS |
| total_current_ma | total <= 1.5 mA | <= 1.5 | mA | top_dc | not measured | | | | 0 | UNMET (not measured) |
| area_mm2 | area <= 0.15 mm2 | <= 0.15 | mm2 | lay_top | not measured | | | | 0 | UNMET (not measured) |
| drc_magic_errors | - | == 0 | errors | drc_bias | - | bias | 0 | 0 | 1 | PASS |
| drc_magic_errors | - | == 0 | errors | drc_mocd | - | mocd | 0 | 0 | 1 | PASS |
| drc_magic_errors | - | == 0 | errors | drc_opamp | - | opamp | 0 | 0 | 1 | PASS |
| drc_magic_errors | - | == 0 | errors | drc_sh_core | - | sh_core | 0 | 0 | 1 | PASS |
| drc_magic_errors | - | == 0 | errors | drc_vcm | - | vcm | 0 | 0 | 1 | PASS |
| drc_magic_errors | - | == 0 | errors | drc_vi | - | vi | 0 | 0 | 1 | PASS |
| drc_magic_errors | - | == 0 | errors | drc_xo | - | xo | 0 | 0 | 1 | PASS |
| drc_klayout_errors | - | == 0 | errors | drc_bias | - | bias | 0 | 0 | 1 | PASS |
| drc_klayout_errors | - | == 0 | errors | drc_mocd | - | mocd | 0 | 0 | 1 | PASS |
| drc_klayout_errors | - | == 0 | errors | drc_opamp | - | opamp | 0 | 0 | 1 | PASS |
| drc_klayout_errors | - | == 0 | errors | drc_sh_core | - | sh_core | 0 | 0 | 1 | PASS |
| drc_klayout_errors | - | == 0 | errors | drc_vcm | - | vcm | 0 | 0 | 1 | PASS |
| drc_klayout_errors | - | == 0 | errors | drc_vi | - | vi | 0 | 0 | 1 | PASS |
| drc_klayout_errors | - | == 0 | errors | drc_xo | - | xo | 0 | 0 | 1 | PASS |
| lvs_match | - | == 1 | - | lvs_bias | - | bias | 1 | 0 | 1 | PASS |
| lvs_match | - | == 1 | - | lvs_mocd | - | mocd | 1 | 0 | 1 | PASS |
| lvs_match | - | == 1 | - | lvs_opamp | - | opamp | 1 | 0 | 1 | PASS |
| lvs_match | - | == 1 | - | lvs_sh_core | - | sh_core | 1 | 0 | 1 | PASS |
| lvs_match | - | == 1 | - | lvs_vcm | - | vcm | 1 | 0 | 1 | PASS |
| lvs_match | - | == 1 | - | lvs_vi | - | vi | 1 | 0 | 1 | PASS |
| lvs_match | - | == 1 | - | lvs_xo | - | xo | 1 | 0 | 1 | PASS |
| sh_guard_ring | - | == 1 | - | lay_sh_core | - | sh_core | 1 | 0 | 1 | PASS |
| xo_shield_pct | - | >= 90 | % | lay_xo | - | xo | 100 | 10 | 1 | PASS |
| bias_iref_ua | - | 8..12.5 | uA | bias_dc | 10.23 | ff_1.65_-40 | 9.4901 | 1.4901 | 3 | PASS |
| bias_iref_ua | - | 8..12.5 | uA | bias_dc_pex | 9.6928 | ff_1.65_-40 | 8.9951 | 0.99509 | 3 | PASS |
| bias_iref_ua | - | 8..12.5 | uA | bias_dc_pexc | 10.23 | ff_1.65_-40 | 9.4901 | 1.4901 | 3 | PASS |
| bias_start_ua | - | 8..12.5 | uA | bias_dc | 10.23 | ff_1.65_-40 | 9.4901 | 1.4901 | 3 | PASS |
| bias_start_ua | - | 8..12.5 | uA | bias_dc_pex | 9.6928 | ff_1.65_-40 | 8.9951 | 0.99509 | 3 | PASS |
| bias_start_ua | - | 8..12.5 | uA | bias_dc_pexc | 10.23 | ff_1.65_-40 | 9.4901 | 1.4901 | 3 | PASS |
| mocd_dnl_lsb | - | <= 1 | LSB | mocd_sweep | 0.083943 | ss_1.35_85 | 0.60806 | 0.39194 | 3 | PASS |
| mocd_dnl_lsb | - | <= 1 | LSB | mocd_sweep_pex | 0.44933 | ss_1.35_85 | 0.81711 | 0.18289 | 3 | PASS |
| mocd_dnl_lsb | - | <= 1 | LSB | mocd_sweep_pexc | 0.083943 | ss_1.35_85 | 0.60806 | 0.39194 | 3 | PASS |
| mocd_gain_s0_pct | - | -0.5..0.5 | % | mocd_sweep | 0.0002578 | ss_1.35_85 | 0.0018754 | 0.49812 | 3 | PASS |
| mocd_gain_s0_pct | - | -0.5..0.5 | % | mocd_sweep_pex | -0.044641 | ff_1.65_-40 | -0.079742 | 0.42026 | 3 | PASS |
| mocd_gain_s0_pct | - | -0.5..0.5 | % | mocd_sweep_pexc | 0.0002578 | ss_1.35_85 | 0.0018753 | 0.49812 | 3 | PASS |
| mocd_gain_s1_pct | - | -0.5..0.5 | % | mocd_sweep | 0.0002578 | ss_1.35_85 | 0.0018744 | 0.49813 | 3 | PASS |
| mocd_gain_s1_pct | - | -0.5..0.5 | % | mocd_sweep_pex | -0.044639 | ff_1.65_-40 | -0.079741 | 0.42026 | 3 | PASS |
| mocd_gain_s1_pct | - | -0.5..0.5 | % | mocd_sweep_pexc | 0.0002578 | ss_1.35_85 | 0.0018744 | 0.49813 | 3 | PASS |
| mocd_offset_s0_lsb | - | -1..1 | LSB | mocd_sweep | 0.042307 | ss_1.35_85 | 0.3065 | 0.6935 | 3 | PASS |
| mocd_offset_s0_lsb | - | -1..1 | LSB | mocd_sweep_pex | 0.17305 | ss_1.35_85 | 0.38011 | 0.61989 | 3 | PASS |
| mocd_offset_s0_lsb | - | -1..1 | LSB | mocd_sweep_pexc | 0.042307 | ss_1.35_85 | 0.3065 | 0.6935 | 3 | PASS |
| mocd_offset_s1_lsb | - | -1..1 | LSB | mocd_sweep | -0.042301 | ss_1.35_85 | -0.3064 | 0.6936 | 3 | PASS |
| mocd_offset_s1_lsb | - | -1..1 | LSB | mocd_sweep_pex | -0.1738 | ss_1.35_85 | -0.38104 | 0.61896 | 3 | PASS |
| mocd_offset_s1_lsb | - | -1..1 | LSB | mocd_sweep_pexc | -0.042301 | ss_1.35_85 | -0.3064 | 0.6936 | 3 | PASS |
| mocd_beta40_s0 | - | -0.5078125..-0.4921875 | - | mocd_sweep | -0.50008 | ss_1.35_85 | -0.50059 | 0.0072215 | 3 | PASS |
| mocd_beta40_s0 | - | -0.5078125..-0.4921875 | - | mocd_sweep_pex | -0.49997 | ss_1.35_85 | -0.50052 | 0.0072905 | 3 | PASS |
| mocd_beta40_s0 | - | -0.5078125..-0.4921875 | - | mocd_sweep_pexc | -0.50008 | ss_1.35_85 | -0.50059 | 0.0072215 | 3 | PASS |
| mocd_beta40_s1 | - | 0.4921875..0.5078125 | - | mocd_sweep | 0.50008 | ss_1.35_85 | 0.50059 | 0.0072204 | 3 | PASS |
| mocd_beta40_s1 | - | 0.4921875..0.5078125 | - | mocd_sweep_pex | 0.49996 | ss_1.35_85 | 0.50052 | 0.0072952 | 3 | PASS |
| mocd_beta40_s1 | - | 0.4921875..0.5078125 | - | mocd_sweep_pexc | 0.50008 | ss_1.35_85 | 0.50059 | 0.0072204 | 3 | PASS |
| mocd_sign_dv_mv | - | <= 1 | mV | mocd_sweep | 1.572e-06 | ss_1.35_85 | 3.462e-05 | 0.99997 | 3 | PASS |
| mocd_sign_dv_mv | - | <= 1 | mV | mocd_sweep_pex | 0.008908 | ss_1.35_85 | 0.0090473 | 0.99095 | 3 | PASS |
| mocd_sign_dv_mv | - | <= 1 | mV | mocd_sweep_pexc | 1.566e-06 | ss_1.35_85 | 3.519e-05 | 0.99996 | 3 | PASS |
| mocd_mc_inl_lsb | divider INL <= 1 LSB | <= 1 | LSB | mocd_sweep_mc | - | mc7_6 | 0.20737 | 0.79263 | 10 | PASS |
| mocd_mc_dnl_lsb | - | <= 1 | LSB | mocd_sweep_mc | - | mc7_6 | 0.24171 | 0.75829 | 10 | PASS |
| mocd_mc_monotonic | monotonic | == 1 | - | mocd_sweep_mc | - | mc7_0 | 1 | 0 | 10 | PASS |
| opamp_cmfb_gain_db | - | >= 40 | dB | opamp_cmfb | 44.475 | tt_1.5_27 | 44.475 | 4.4747 | 3 | PASS |
| opamp_cmfb_gain_db | - | >= 40 | dB | opamp_cmfb_pex | 43.081 | tt_1.5_27 | 43.081 | 3.0808 | 3 | PASS |
| opamp_cmfb_gain_db | - | >= 40 | dB | opamp_cmfb_pexc | 44.475 | tt_1.5_27 | 44.475 | 4.4747 | 3 | PASS |
| opamp_cmfb_ugf_mhz | - | >= 20 | MHz | opamp_cmfb | 60.756 | ss_1.35_85 | 51.475 | 31.475 | 3 | PASS |
| opamp_cmfb_ugf_mhz | - | >= 20 | MHz | opamp_cmfb_pex | 40.4 | ss_1.35_85 | 35.618 | 15.618 | 3 | PASS |
| opamp_cmfb_ugf_mhz | - | >= 20 | MHz | opamp_cmfb_pexc | 45.853 | ss_1.35_85 | 39.731 | 19.731 | 3 | PASS |
| opamp_cmfb_pm_deg | - | >= 55 | deg | opamp_cmfb | 78.91 | ff_1.65_-40 | 77.28 | 22.28 | 3 | PASS |
| opamp_cmfb_pm_deg | - | >= 55 | deg | opamp_cmfb_pex | 65.242 | ss_1.35_85 | 64.256 | 9.2558 | 3 | PASS |
| opamp_cmfb_pm_deg | - | >= 55 | deg | opamp_cmfb_pexc | 69.01 | ff_1.65_-40 | 67.969 | 12.969 | 3 | PASS |
| opamp_idd_ua | - | <= 420 | uA | opamp_dc | 364.44 | ss_1.35_85 | 386.14 | 33.86 | 3 | PASS |
| opamp_idd_ua | - | <= 420 | uA | opamp_dc_pex | 326.51 | ss_1.35_85 | 346.46 | 73.543 | 3 | PASS |
| opamp_idd_ua | - | <= 420 | uA | opamp_dc_pexc | 364.44 | ss_1.35_85 | 386.14 | 33.86 | 3 | PASS |
| opamp_vocm_err_mv | - | -20..20 | mV | opamp_dc | -0.27538 | tt_1.5_27 | -0.27538 | 19.725 | 3 | PASS |
| opamp_vocm_err_mv | - | -20..20 | mV | opamp_dc_pex | -3.4993 | tt_1.5_27 | -3.4993 | 16.501 | 3 | PASS |
| opamp_vocm_err_mv | - | -20..20 | mV | opamp_dc_pexc | -0.27544 | tt_1.5_27 | -0.27544 | 19.725 | 3 | PASS |
| opamp_vocm_fs_mv | - | <= 60 | mV | opamp_dc | 85.263 | ss_1.35_85 | 105.29 | -45.291 | 3 | UNMET |
| opamp_vocm_fs_mv | - | <= 60 | mV | opamp_dc_pex | 82.339 | ss_1.35_85 | 102.21 | -42.211 | 3 | UNMET |
| opamp_vocm_fs_mv | - | <= 60 | mV | opamp_dc_pexc | 85.258 | ss_1.35_85 | 105.29 | -45.291 | 3 | UNMET |
| opamp_swing_v | - | >= 0.48 | V | opamp_dc | 0.49693 | ss_1.35_85 | 0.49667 | 0.016667 | 3 | PASS |
| opamp_swing_v | - | >= 0.48 | V | opamp_dc_pex | 0.49667 | ss_1.35_85 | 0.4964 | 0.016403 | 3 | PASS |
| opamp_swing_v | - | >= 0.48 | V | opamp_dc_pexc | 0.49693 | ss_1.35_85 | 0.49667 | 0.016667 | 3 | PASS |
| opamp_psrr_db | - | >= 30 | dB | opamp_dc | 51.09 | ss_1.35_85 | 37.793 | 7.7931 | 3 | PASS |
| opamp_psrr_db | - | >= 30 | dB | opamp_dc_pex | 47.555 | ss_1.35_85 | 35.979 | 5.9794 | 3 | PASS |
| opamp_psrr_db | - | >= 30 | dB | opamp_dc_pexc | 47.974 | ss_1.35_85 | 36.631 | 6.6306 | 3 | PASS |
| opamp_vos_mv | - | -8.6..8.6 | mV | opamp_dc_mc | - | mc7_7 | 9.5319 | -0.93187 | 10 | UNMET |
| opamp_slew_vus | - | >= 100 | V/us | opamp_step | 60.814 | ff_1.65_-40 | 59.526 | -40.474 | 3 | UNMET |
| opamp_slew_vus | - | >= 100 | V/us | opamp_step_pexc | 53.374 | ff_1.65_-40 | 48.395 | -51.605 | 3 | UNMET |
| opamp_settle_ns | - | <= 15 | ns | opamp_step | 15.471 | ss_1.35_85 | 16.213 | -1.2131 | 3 | UNMET |
| opamp_settle_ns | - | <= 15 | ns | opamp_step_pexc | 17.982 | tt_1.5_27 | 17.982 | -2.9818 | 3 | UNMET |
| opamp_noise_nv | - | <= 60 | nV/rtHz | opamp_noise | 29.333 | ss_1.35_85 | 33.127 | 26.873 | 3 | PASS |
| opamp_noise_nv | - | <= 60 | nV/rtHz | opamp_noise_pex | 30.395 | ss_1.35_85 | 34.3 | 25.7 | 3 | PASS |
| opamp_noise_nv | - | <= 60 | nV/rtHz | opamp_noise_pexc | 29.333 | ss_1.35_85 | 33.128 | 26.872 | 3 | PASS |
| opamp_noise_int_uv | - | <= 300 | uV | opamp_noise | 215.16 | ss_1.35_85 | 247.88 | 52.123 | 3 | PASS |
| opamp_noise_int_uv | - | <= 300 | uV | opamp_noise_pex | 208.64 | ss_1.35_85 | 238.36 | 61.639 | 3 | PASS |
| opamp_noise_int_uv | - | <= 300 | uV | opamp_noise_pexc | 200.76 | ss_1.35_85 | 231.62 | 68.379 | 3 | PASS |
| opamp_cmhold_gm_db | - | >= 6 | dB | opamp_cmhold | 8.0231 | ff_1.65_-40 | 7.1415 | 1.1415 | 3 | PASS |
| opamp_cmhold_gm_db | - | >= 6 | dB | opamp_cmhold_pex | 6.9857 | ff_1.65_-40 | 6.304 | 0.30396 | 3 | PASS |
| opamp_cmhold_gm_db | - | >= 6 | dB | opamp_cmhold_pexc | 5.2849 | ff_1.65_-40 | 4.3206 | -1.6794 | 3 | UNMET |
| sh_gain_err_pct | - | -5..5 | % | sh_step | -0.39204 | ff_1.65_-40 | -0.45751 | 4.5425 | 3 | PASS |
| sh_gain_err_pct | - | -5..5 | % | sh_step_hiz | -0.83244 | ff_1.65_-40 | -0.83988 | 4.1601 | 3 | PASS |
| sh_gain_err_pct | - | -5..5 | % | sh_step_mc | - | mc7_5 | -1.2228 | 3.7772 | 10 | PASS |
| sh_gain_err_pct | - | -5..5 | % | sh_step_pex | -1.5422 | tt_1.5_27 | -1.5422 | 3.4578 | 3 | PASS |
| sh_offset_na | - | -4000..4000 | nA | sh_step | -0.49474 | ss_1.35_85 | -1.0765 | 3998.9 | 3 | PASS |
| sh_offset_na | - | -4000..4000 | nA | sh_step_hiz | -0.44223 | ss_1.35_85 | -1.0094 | 3999 | 3 | PASS |
| sh_offset_na | - | -4000..4000 | nA | sh_step_mc | - | mc7_4 | 2917.1 | 1082.9 | 10 | PASS |
| sh_offset_na | - | -4000..4000 | nA | sh_step_pex | -42.505 | ss_1.35_85 | -50.548 | 3949.5 | 3 | PASS |
| sh_hold_settle_ns | - | <= 5 | ns | sh_step | 0 | ff_1.65_-40 | 0 | 5 | 3 | PASS |
| sh_hold_settle_ns | - | <= 5 | ns | sh_step_hiz | 0 | ff_1.65_-40 | 0 | 5 | 3 | PASS |
| sh_hold_settle_ns | - | <= 5 | ns | sh_step_pex | 1.4203 | tt_1.5_27 | 1.4203 | 3.5797 | 3 | PASS |
| sh_pedestal_na | - | -400..400 | nA | sh_step | -105.08 | tt_1.5_27 | -105.08 | 294.92 | 3 | PASS |
| sh_pedestal_na | - | -400..400 | nA | sh_step_hiz | -211.23 | tt_1.5_27 | -211.23 | 188.77 | 3 | PASS |
| sh_pedestal_na | - | -400..400 | nA | sh_step_pex | -103.59 | ss_1.35_85 | -231.99 | 168.01 | 3 | PASS |
| sh_droop_na | - | -200..200 | nA | sh_step | 77.47 | ss_1.35_85 | 149.93 | 50.07 | 3 | PASS |
| sh_droop_na | - | -200..200 | nA | sh_step_hiz | 88.59 | ss_1.35_85 | 162.02 | 37.98 | 3 | PASS |
| sh_droop_na | - | -200..200 | nA | sh_step_pex | 2 | ff_1.65_-40 | -88.77 | 111.23 | 3 | PASS |
| sh_x_vcm_mv | - | <= 100 | mV | sh_step | 108.48 | ss_1.35_85 | 121.26 | -21.259 | 3 | UNMET |
| sh_x_vcm_mv | - | <= 100 | mV | sh_step_hiz | 130.83 | ss_1.35_85 | 147.95 | -47.945 | 3 | UNMET |
| sh_x_vcm_mv | - | <= 100 | mV | sh_step_pex | 192.17 | ss_1.35_85 | 212.48 | -112.48 | 3 | UNMET |
| sh_mc_settle_ns | 1% settling <= 22 ns | <= 22 | ns | sh_step_mc | - | mc7_1 | 13.045 | 8.9554 | 10 | PASS |
| sh_sndr_db | - | >= 50 | dB | sh_thd | 54.859 | ss_1.35_85 | 51.96 | 1.9597 | 3 | PASS |
| sh_sndr_db | - | >= 50 | dB | sh_thd_hiz | 57.426 | ss_1.35_85 | 52.73 | 2.7299 | 3 | PASS |
| sh_pattern_err_pct | - | <= 1 | % | sh_pattern | 0.45677 | ff_1.65_-40 | 0.53407 | 0.46593 | 3 | PASS |
| sh_pattern_err_pct | - | <= 1 | % | sh_pattern_hiz | 0.86133 | ff_1.65_-40 | 0.9656 | 0.0344 | 3 | PASS |
| sh_pattern_nvals | - | >= 20 | - | sh_pattern | 20 | ff_1.65_-40 | 20 | 0 | 3 | PASS |
| sh_pattern_nvals | - | >= 20 | - | sh_pattern_hiz | 20 | ff_1.65_-40 | 20 | 0 | 3 | PASS |
| sh_noise_na | - | <= 89 | nA | sh_noise | 61.423 | ff_1.65_-40 | 64.904 | 24.096 | 3 | PASS |
| sh_noise_na | - | <= 89 | nA | sh_noise_pexc | missing | tt_1.5_27 | missing | - | 3 | UNMET |
| sh_noise_ratio | - | 0.5..3 | x | sh_noise | 1.6129 | ss_1.35_85 | 1.5906 | 1.0906 | 3 | PASS |
| sh_noise_ratio | - | 0.5..3 | x | sh_noise_pexc | missing | tt_1.5_27 | missing | - | 3 | UNMET |
| sh_loop_dm_pm_deg | - | >= 55 | deg | sh_loop | 77.326 | ff_1.65_-40 | 77.017 | 22.017 | 3 | PASS |
| sh_loop_dm_pm_deg | - | >= 55 | deg | sh_loop_hiz | 72.964 | tt_1.5_27 | 72.964 | 17.964 | 3 | PASS |
| sh_loop_dm_pm_deg | - | >= 55 | deg | sh_loop_pex | 61.657 | ff_1.65_-40 | 58.524 | 3.5241 | 3 | PASS |
| sh_loop_dm_gm_db | - | >= 10 | dB | sh_loop | 15.611 | ff_1.65_-40 | 13.945 | 3.9448 | 3 | PASS |
| sh_loop_dm_gm_db | - | >= 10 | dB | sh_loop_hiz | 14.291 | ff_1.65_-40 | 12.786 | 2.7855 | 3 | PASS |
| sh_loop_dm_gm_db | - | >= 10 | dB | sh_loop_pex | 12.177 | ff_1.65_-40 | 10.344 | 0.34391 | 3 | PASS |
| sh_loop_cm_pm_deg | - | >= 55 | deg | sh_loop | 95.89 | ss_1.35_85 | 89.414 | 34.414 | 3 | PASS |
| sh_loop_cm_pm_deg | - | >= 55 | deg | sh_loop_hiz | 96.192 | ss_1.35_85 | 87.359 | 32.359 | 3 | PASS |
| sh_loop_cm_pm_deg | - | >= 55 | deg | sh_loop_pex | 86.514 | ss_1.35_85 | 77.67 | 22.67 | 3 | PASS |
| sh_loop_cm_gm_db | - | >= 6 | dB | sh_loop | 12.82 | ff_1.65_-40 | 11.942 | 5.9415 | 3 | PASS |
| sh_loop_cm_gm_db | - | >= 6 | dB | sh_loop_hiz | 12.503 | ff_1.65_-40 | 11.561 | 5.5607 | 3 | PASS |
| sh_loop_cm_gm_db | - | >= 6 | dB | sh_loop_pex | 18.931 | ss_1.35_85 | 17.89 | 11.89 | 3 | PASS |
| sh_loop_icm_pm_deg | - | >= 55 | deg | sh_loop | 82.927 | ff_1.65_-40 | 80.686 | 25.686 | 3 | PASS |
| sh_loop_icm_pm_deg | - | >= 55 | deg | sh_loop_hiz | 73.689 | ff_1.65_-40 | 67.967 | 12.967 | 3 | PASS |
| sh_loop_icm_pm_deg | - | >= 55 | deg | sh_loop_pex | 81.024 | ff_1.65_-40 | 79.759 | 24.759 | 3 | PASS |
| sh_loop_icm_gm_db | - | >= 6 | dB | sh_loop | 15.978 | ff_1.65_-40 | 15.074 | 9.0744 | 3 | PASS |
| sh_loop_icm_gm_db | - | >= 6 | dB | sh_loop_hiz | 10.755 | ff_1.65_-40 | 9.9473 | 3.9473 | 3 | PASS |
| sh_loop_icm_gm_db | - | >= 6 | dB | sh_loop_pex | 13.035 | ff_1.65_-40 | 12.244 | 6.2436 | 3 | PASS |
| sh_loop_hcm_pm_deg | - | >= 55 | deg | sh_loop | 70.479 | ss_1.35_85 | 66.606 | 11.606 | 3 | PASS |
| sh_loop_hcm_pm_deg | - | >= 55 | deg | sh_loop_hiz | 74.543 | ss_1.35_85 | 70.468 | 15.468 | 3 | PASS |
| sh_loop_hcm_pm_deg | - | >= 55 | deg | sh_loop_pex | 59.556 | ss_1.35_85 | 55.476 | 0.4757 | 3 | PASS |
| sh_loop_hcm_gm_db | - | >= 6 | dB | sh_loop | 13.056 | ff_1.65_-40 | 12.074 | 6.0744 | 3 | PASS |
| sh_loop_hcm_gm_db | - | >= 6 | dB | sh_loop_hiz | 12.856 | ff_1.65_-40 | 11.867 | 5.8671 | 3 | PASS |
| sh_loop_hcm_gm_db | - | >= 6 | dB | sh_loop_pex | 19.175 | ss_1.35_85 | 18.168 | 12.168 | 3 | PASS |
| sh_loop_hdm_pm_deg | - | >= 55 | deg | sh_loop | 70.731 | ff_1.65_-40 | 65.487 | 10.487 | 3 | PASS |
| sh_loop_hdm_pm_deg | - | >= 55 | deg | sh_loop_hiz | 70.731 | ff_1.65_-40 | 65.491 | 10.491 | 3 | PASS |
| sh_loop_hdm_pm_deg | - | >= 55 | deg | sh_loop_pex | 68.609 | ff_1.65_-40 | 66.237 | 11.237 | 3 | PASS |
| sh_loop_hdm_gm_db | - | >= 10 | dB | sh_loop | 23.604 | tt_1.5_27 | 23.604 | 13.604 | 3 | PASS |
| sh_loop_hdm_gm_db | - | >= 10 | dB | sh_loop_hiz | 23.605 | tt_1.5_27 | 23.605 | 13.605 | 3 | PASS |
| sh_loop_hdm_gm_db | - | >= 10 | dB | sh_loop_pex | 26.081 | tt_1.5_27 | 26.081 | 16.081 | 3 | PASS |
| sh_loop_vb_pm_deg | - | >= 55 | deg | sh_loop | 84.183 | tt_1.5_27 | 84.183 | 29.183 | 3 | PASS |
| sh_loop_vb_pm_deg | - | >= 55 | deg | sh_loop_hiz | 68.345 | tt_1.5_27 | 68.345 | 13.345 | 3 | PASS |
| sh_loop_vb_pm_deg | - | >= 55 | deg | sh_loop_pex | 71.676 | tt_1.5_27 | 71.676 | 16.676 | 3 | PASS |
| sh_loop_vb_gm_db | - | >= 10 | dB | sh_loop | 26.283 | ff_1.65_-40 | 25.6 | 15.6 | 3 | PASS |
| sh_loop_vb_gm_db | - | >= 10 | dB | sh_loop_hiz | 26.281 | ff_1.65_-40 | 25.6 | 15.6 | 3 | PASS |
| sh_loop_vb_gm_db | - | >= 10 | dB | sh_loop_pex | 28.448 | ff_1.65_-40 | 27.567 | 17.567 | 3 | PASS |
| sh_loop_probe_mv | - | <= 1 | mV | sh_probe | 6.324e-10 | ff_1.65_-40 | 3.821e-10 | 1 | 3 | PASS |
| sh_loop_probe_mv | - | <= 1 | mV | sh_probe_hiz | 6.387e-10 | ff_1.65_-40 | 4.144e-10 | 1 | 3 | PASS |
| sh_loop_probe_mv | - | <= 1 | mV | sh_probe_pex | 0.027193 | ss_1.35_85 | 0.050807 | 0.94919 | 3 | PASS |
| sh_loop_dm_xchk_db | - | <= 1 | dB | sh_loop | 0.13918 | ss_1.35_85 | 0.17475 | 0.82525 | 3 | PASS |
| sh_loop_dm_xchk_db | - | <= 1 | dB | sh_loop_hiz | 0.13622 | ss_1.35_85 | 0.17008 | 0.82992 | 3 | PASS |
| sh_loop_dm_xchk_db | - | <= 1 | dB | sh_loop_pex | 0.19172 | ff_1.65_-40 | 0.23443 | 0.76557 | 3 | PASS |
| vcm_v | - | 0.44..0.56 | V | vcm_dc | 0.50013 | ff_1.65_-40 | 0.55016 | 0.0098402 | 3 | PASS |
| vcm_v | - | 0.44..0.56 | V | vcm_dc_pex | 0.50017 | ff_1.65_-40 | 0.5502 | 0.0098013 | 3 | PASS |
| vcm_v | - | 0.44..0.56 | V | vcm_dc_pexc | 0.50013 | ff_1.65_-40 | 0.55016 | 0.0098402 | 3 | PASS |
| vcm_ratio_pct | - | -1..1 | % | vcm_dc | 0.008799 | ff_1.65_-40 | 0.0096857 | 0.99031 | 3 | PASS |
| vcm_ratio_pct | - | -1..1 | % | vcm_dc_pex | 0.011154 | ff_1.65_-40 | 0.01204 | 0.98796 | 3 | PASS |
| vcm_ratio_pct | - | -1..1 | % | vcm_dc_pexc | 0.008799 | ff_1.65_-40 | 0.0096857 | 0.99031 | 3 | PASS |
| vi_gm_us | - | 66..94 | uS | vi_dc | 80.019 | ss_1.35_85 | 80.06 | 13.94 | 3 | PASS |
| vi_gm_us | - | 66..94 | uS | vi_dc_pex | 79.951 | tt_1.5_27 | 79.951 | 13.951 | 3 | PASS |
| vi_gm_us | - | 66..94 | uS | vi_dc_pexc | 80.019 | ss_1.35_85 | 80.06 | 13.94 | 3 | PASS |
| vi_fs_ua | - | >= 16.5 | uA | vi_dc | 20.005 | tt_1.5_27 | 20.005 | 3.5046 | 3 | PASS |
| vi_fs_ua | - | >= 16.5 | uA | vi_dc_pex | 19.988 | tt_1.5_27 | 19.988 | 3.4876 | 3 | PASS |
| vi_fs_ua | - | >= 16.5 | uA | vi_dc_pexc | 20.005 | tt_1.5_27 | 20.005 | 3.5046 | 3 | PASS |
| vi_lin_pct | - | <= 0.1 | % | vi_dc | 0.0009799 | ss_1.35_85 | 0.0009814 | 0.099019 | 3 | PASS |
| vi_lin_pct | - | <= 0.1 | % | vi_dc_pex | 0.0009781 | ss_1.35_85 | 0.0009796 | 0.09902 | 3 | PASS |
| vi_lin_pct | - | <= 0.1 | % | vi_dc_pexc | 0.0009799 | ss_1.35_85 | 0.0009814 | 0.099019 | 3 | PASS |
| vi_match_pct | - | -1..1 | % | vi_dc_mc | - | mc7_6 | 2.1533 | -1.1533 | 10 | UNMET |
| xo_buf_ua | - | <= 40 | uA | xo_kick | 6.8582 | ff_1.65_-40 | 11.95 | 28.05 | 3 | PASS |
| xo_buf_ua | - | <= 40 | uA | xo_kick_pex | 17.252 | ff_1.65_-40 | 24.573 | 15.427 | 3 | PASS |
| xo_drive_uw | - | <= 100 | uW | xo_kick | 30.668 | ss_1.35_85 | 34.208 | 65.792 | 3 | PASS |
| xo_drive_uw | - | <= 100 | uW | xo_kick_pex | 29.346 | ss_1.35_85 | 32.32 | 67.68 | 3 | PASS |
| xo_env_drift_ppm | - | -100..100 | ppm | xo_kick | 0.94971 | ff_1.65_-40 | 1.0106 | 98.989 | 3 | PASS |
| xo_env_drift_ppm | - | -100..100 | ppm | xo_kick_pex | 0.78001 | tt_1.5_27 | 0.78001 | 99.22 | 3 | PASS |
| xo_env_conv_pct | - | -3..3 | % | xo_kick | 0.57473 | ff_1.65_-40 | 0.69077 | 2.3092 | 3 | PASS |
| xo_env_conv_pct | - | -3..3 | % | xo_kick_pex | 0.46471 | tt_1.5_27 | 0.46471 | 2.5353 | 3 | PASS |
| xo_jitter_ps | - | <= 10 | ps | xo_jitter | 2.2999 | ff_1.65_-40 | 2.4812 | 7.5188 | 3 | PASS |
| xo_jitter_ps | - | <= 10 | ps | xo_jitter_pex | 1.3419 | ss_1.35_85 | 1.6141 | 8.3859 | 3 | PASS |

UNMET: failing where spec/unmet.tcl lists it (measured value above; the list says why and what would fix it). FAIL: failing and not listed.

## Op-amp GBW: the definition the row uses

The row `opamp_gbw_mhz` ("GBW >= 100 MHz into 2 pF") is the frequency where the open-loop gain |A| = |T/beta| = 1, measured on the op-amp's pins with its real 2 pF load and feedback network (the op-amp's own bandwidth into the brief's load); the nulling resistor's zero (Rz) lifts it above the classical A0 x f-3dB, and the loop crossover |T| = 1, where the PM is read, lies lower still (beta = 1/2).

Each figure is from the newest `opamp_ac` run of the view at that corner (`build/runs/opamp_ac-*/<corner>/ngspice.log`, the folder in the last column); "not run": no log of that view at that corner.

### schematic (`opamp_ac`)

| corner | opamp_gbw_mhz: \|A\| = 1, the row (MHz) | A0 x f-3dB (MHz) | loop crossover \|T\| = 1 (MHz) | PM (deg) | run |
|---|---|---|---|---|---|
| tt_1.5_27 | 176.78 | 102.02 | 71.968 | 81.576 | opamp_ac-20261217-154059-19870-15 |
| ss_1.35_85 | 154.04 | 95.672 | 62.13 | 81.111 | opamp_ac-20261217-154059-19870-15 |
| ff_1.65_-40 | 211.68 | 113.36 | 92.625 | 78.738 | opamp_ac-20261217-154059-19870-15 |

### C extracted (`opamp_ac_pexc`)

| corner | opamp_gbw_mhz: \|A\| = 1, the row (MHz) | A0 x f-3dB (MHz) | loop crossover \|T\| = 1 (MHz) | PM (deg) | run |
|---|---|---|---|---|---|
| tt_1.5_27 | 130.82 | 95.926 | 63.266 | 67.526 | opamp_ac-20261217-154059-19870-16 |
| ss_1.35_85 | 116.01 | 89.893 | 55.18 | 68.418 | opamp_ac-20261217-154059-19870-16 |
| ff_1.65_-40 | 153.56 | 106.61 | 78.407 | 63.279 | opamp_ac-20261217-154059-19870-16 |

### R+C extracted (`opamp_ac_pex`)

| corner | opamp_gbw_mhz: \|A\| = 1, the row (MHz) | A0 x f-3dB (MHz) | loop crossover \|T\| = 1 (MHz) | PM (deg) | run |
|---|---|---|---|---|---|
| tt_1.5_27 | 115.59 | 93.118 | 56.413 | 66.165 | opamp_ac-20261217-154059-19870-17 |
| ss_1.35_85 | 102.74 | 87.46 | 49.921 | 66.362 | opamp_ac-20261217-154059-19870-17 |
| ff_1.65_-40 | 135.56 | 103.26 | 68.507 | 63.437 | opamp_ac-20261217-154059-19870-17 |

## The unmet list (spec/unmet.tcl)

- `supply_v` sch ci: not measured: bench top_dc not written. Why: the tile (every block on one supply) and its top_dc bench do not exist yet; the supply row is judged on the whole tile Fix: the tile and its top_dc bench, after the compact floor plans (issues 15, 19)
- `total_current_ma` sch ci: not measured: bench top_dc not written. Why: no tile yet: the total is the sum over the tile's blocks on one supply (the blocks' own rows: op-amp <= 420 uA, xo <= 300 uA) Fix: the tile and its top_dc bench
- `psr_spur_dbc` sch ci: not measured: bench top_psr not written. Why: no tile yet, so no shared supply for the sky130_fd_sc_hd inverter-chain aggressor Fix: the tile and its top_psr bench (the supply-spur test)
- `area_mm2` lay top: not measured: no tile layout (block top). Why: no tile layout yet; the blocks' own layouts are single rows, 0.36 mm2 together Fix: the compact floor plans (issues 15, 19), then the tile
- `opamp_cmfb_gain_db` pvt sf_1.35_-40: 37.377 dB at sf_1.35_-40. Why: at sf_1.35_-40 the tail and CMFB devices lose headroom (pMOS slow and cold, 1.35 V): the CM loop gain falls to 37 dB Fix: CM-loop headroom at 1.35 V cold (tail at lower Vdsat, detector bias): issue 16
- `opamp_cmhold_gm_db` pexc ff_1.65_-40 tt_1.5_27: 4.3206..5.2849 dB at 2 corners, worst 4.3206 dB at ff_1.65_-40. Why: the C-only view puts the wiring C of the long-row layout on x1 and y without the R that damps it: the CM loop in the S/H's hold configuration keeps 4.3-5.2 dB of gain margin against 6 (the R+C view meets it) Fix: the compact op-amp floor plan (issue 15) cuts that wiring C; the compensation (issue 16)
- `opamp_gain_db` pvt fs_1.35_27 fs_1.35_85 fs_1.5_85: 44.68..49.84 dB at 3 corners, worst 44.677 dB at fs_1.35_85. Why: at 1.35 V, fs and hot, the second stage's devices come out of saturation at the output CM: 44.7 dB at fs_1.35_85 Fix: output-stage headroom at 1.35 V (lower Vdsat of XM6/XM7, output CM from the revised VCM): issue 16
- `opamp_psrr_db` pvt sf_1.35_-40 ss_1.35_-40: 18.2..24.88 dB at 2 corners, worst 18.204 dB at sf_1.35_-40. Why: the CM PSRR follows the CM loop gain, which collapses at 1.35 V cold (sf, ss): 18-25 dB Fix: as opamp_cmfb_gain_db: CM-loop headroom at 1.35 V cold, issue 16
- `opamp_settle_ns` pex ci: 17.812..18.406 ns at 3 corners, worst 18.406 ns at ss_1.35_85. Why: slew-limited on the 0.5 V step (opamp_slew_vus) plus the slow linear tail of the nulling-resistor pole-zero doublet Fix: faster slew (above) and a compensation without the Rz doublet (issue 16)
- `opamp_settle_ns` pexc ci: 15.217..17.982 ns at 3 corners, worst 17.982 ns at tt_1.5_27. Why: slew-limited on the 0.5 V step (opamp_slew_vus) plus the slow linear tail of the nulling-resistor pole-zero doublet Fix: faster slew (above) and a compensation without the Rz doublet (issue 16)
- `opamp_settle_ns` sch ss_1.35_85 tt_1.5_27: 15.471..16.213 ns at 2 corners, worst 16.213 ns at ss_1.35_85. Why: slew-limited on the 0.5 V step (opamp_slew_vus) plus the slow linear tail of the nulling-resistor pole-zero doublet Fix: faster slew (above) and a compensation without the Rz doublet (issue 16)
- `opamp_slew_vus` pex ci: 44.227..53.512 V/us at 3 corners, worst 44.227 V/us at ff_1.65_-40. Why: class-A second stage: 130 uA into the 2 pF load per side is 65 V/us single-ended; on the extracted views the x1 wiring and junction C and the Rz doublet slow it further Fix: a class-AB output stage or more stage-2 current inside opamp_idd_ua; op-amp issue 3 with the compensation issue 16
- `opamp_slew_vus` pexc ci: 48.395..59.979 V/us at 3 corners, worst 48.395 V/us at ff_1.65_-40. Why: class-A second stage: 130 uA into the 2 pF load per side is 65 V/us single-ended; on the extracted views the x1 wiring and junction C and the Rz doublet slow it further Fix: a class-AB output stage or more stage-2 current inside opamp_idd_ua; op-amp issue 3 with the compensation issue 16
- `opamp_slew_vus` sch ci: 59.526..62.1 V/us at 3 corners, worst 59.526 V/us at ff_1.65_-40. Why: class-A second stage: 130 uA into the 2 pF load per side is 65 V/us single-ended; on the extracted views the x1 wiring and junction C and the Rz doublet slow it further Fix: a class-AB output stage or more stage-2 current inside opamp_idd_ua; op-amp issue 3 with the compensation issue 16
- `opamp_vocm_fs_mv` pex ci: 69.591..102.21 mV at 3 corners, worst 102.21 mV at ss_1.35_85. Why: the chapter's M3-M4 series triode detector is square-law in vod: y sits d^2/(2 Veff) below the outputs' mean (hand 104 mV at ss 1.35 V with d = 0.25 V, Veff ~ 0.30 V); 30 mV (revised once, to 60) was written for a detector linear in vod; worst at 1.35 V cold where Veff is smallest Fix: a larger detector Veff (pMOS triode pair or a level-shifted drive) or a linearised detector (the draft's four-device one gave 22 mV): op-amp issue 3 with the compensation issue 16
- `opamp_vocm_fs_mv` pexc ci: 72.504..105.29 mV at 3 corners, worst 105.29 mV at ss_1.35_85. Why: the chapter's M3-M4 series triode detector is square-law in vod: y sits d^2/(2 Veff) below the outputs' mean (hand 104 mV at ss 1.35 V with d = 0.25 V, Veff ~ 0.30 V); 30 mV (revised once, to 60) was written for a detector linear in vod; worst at 1.35 V cold where Veff is smallest Fix: a larger detector Veff (pMOS triode pair or a level-shifted drive) or a linearised detector (the draft's four-device one gave 22 mV): op-amp issue 3 with the compensation issue 16
- `opamp_vocm_fs_mv` pvt ff_1.35_-40 ff_1.35_27 ff_1.35_85 ff_1.5_-40 ff_1.5_27 ff_1.5_85 ff_1.65_-40 ff_1.65_27 fs_1.35_-40 fs_1.35_27 fs_1.35_85 fs_1.5_-40 fs_1.5_27 fs_1.5_85 fs_1.65_-40 fs_1.65_27 fs_1.65_85 sf_1.35_-40 sf_1.35_27 sf_1.35_85 sf_1.5_-40 sf_1.5_27 sf_1.5_85 sf_1.65_-40 sf_1.65_27 ss_1.35_-40 ss_1.35_27 ss_1.35_85 ss_1.5_-40 ss_1.5_27 ss_1.5_85 ss_1.65_-40 ss_1.65_27 ss_1.65_85 tt_1.35_-40 tt_1.35_27 tt_1.35_85 tt_1.5_-40 tt_1.5_27 tt_1.5_85 tt_1.65_-40 tt_1.65_27 tt_1.65_85: 60.54..164.6 mV at 43 corners, worst 164.61 mV at ss_1.35_-40. Why: the chapter's M3-M4 series triode detector is square-law in vod: y sits d^2/(2 Veff) below the outputs' mean (hand 104 mV at ss 1.35 V with d = 0.25 V, Veff ~ 0.30 V); 30 mV (revised once, to 60) was written for a detector linear in vod; worst at 1.35 V cold where Veff is smallest Fix: a larger detector Veff (pMOS triode pair or a level-shifted drive) or a linearised detector (the draft's four-device one gave 22 mV): op-amp issue 3 with the compensation issue 16
- `opamp_vocm_fs_mv` sch ci: 72.508..105.29 mV at 3 corners, worst 105.29 mV at ss_1.35_85. Why: the chapter's M3-M4 series triode detector is square-law in vod: y sits d^2/(2 Veff) below the outputs' mean (hand 104 mV at ss 1.35 V with d = 0.25 V, Veff ~ 0.30 V); 30 mV (revised once, to 60) was written for a detector linear in vod; worst at 1.35 V cold where Veff is smallest Fix: a larger detector Veff (pMOS triode pair or a level-shifted drive) or a linearised detector (the draft's four-device one gave 22 mV): op-amp issue 3 with the compensation issue 16
- `opamp_vos_mv` mc mc7_7: 9.5319 mV at mc7_7. Why: the load mirror XM5's mismatch, referred by gm5/gm1 ~ 0.5, adds about as much as the input pair's (measured by zeroing each group's mismatch, op-amp README); 3 sigma of the pair alone is the 8.6 mV limit Fix: larger XM5 area at the same W/L (2x W and L) or a lower gm5/gm1 (longer L5); op-amp issue 3
- `sh_droop_na` pex_hiz ci: -1012.9..-527 nA at 3 corners, worst -1012.9 nA at ff_1.65_-40. Why: with an ideal source nothing holds x's common mode in hold and the input-CM loop is unstable (sh_loop cm/icm *_hiz), and on the extracted views the track loop rings as well: the held value never settles (long run) Fix: issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop; and the track-loop compensation (issue 16)
- `sh_droop_na` pexc ff_1.65_-40 ss_1.35_85: -437.92..294.84 nA at 2 corners, worst -437.92 nA at ff_1.65_-40. Why: the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold Fix: issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)
- `sh_droop_na` pexc_hiz ff_1.65_-40 tt_1.5_27: -1222.2..-1015.2 nA at 2 corners, worst -1222.2 nA at tt_1.5_27. Why: with an ideal source nothing holds x's common mode in hold and the input-CM loop is unstable (sh_loop cm/icm *_hiz), and on the extracted views the track loop rings as well: the held value never settles (C-only view, long run: the wiring C without the R that damps it reads more pessimistic than the R+C view) Fix: issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop; and the track-loop compensation (issue 16)
- `sh_droop_na` pvt ff_1.35_-40 fs_1.35_-40 ss_1.35_-40 ss_1.35_27 tt_1.35_-40: 200.38..540.98 nA at 5 corners, worst 540.98 nA at ss_1.35_-40. Why: at 1.35 V the op-amp's output range and CM loop run short (the gate CM sits near the top of the op-amp's output range): the loop settles slowly and the held value drifts at the cold 1.35 V corners Fix: op-amp headroom at 1.35 V and the compensation: issue 16
- `sh_fullscale_ua` pex_hiz ci: 10.034..10.153 uA at 3 corners, worst 10.034 uA at tt_1.5_27. Why: with an ideal source nothing holds x's common mode in hold and the input-CM loop is unstable (sh_loop cm/icm *_hiz), and on the extracted views the track loop rings as well: the held value never settles (long run) Fix: issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop; and the track-loop compensation (issue 16)
- `sh_fullscale_ua` pexc ci: 10.518..10.777 uA at 3 corners, worst 10.518 uA at ff_1.65_-40. Why: the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold Fix: issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)
- `sh_fullscale_ua` pexc_hiz ci: 10.134..10.965 uA at 3 corners, worst 10.134 uA at tt_1.5_27. Why: with an ideal source nothing holds x's common mode in hold and the input-CM loop is unstable (sh_loop cm/icm *_hiz), and on the extracted views the track loop rings as well: the held value never settles (C-only view, long run: the wiring C without the R that damps it reads more pessimistic than the R+C view) Fix: issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop; and the track-loop compensation (issue 16)
- `sh_fullscale_ua` pvt ff_1.35_-40 sf_1.35_-40 sf_1.35_27 ss_1.35_-40 ss_1.5_-40 tt_1.35_-40: 12.709..18.716 uA at 6 corners, worst 12.709 uA at ss_1.35_-40. Why: at the cold 1.35 V corners the held slope at 1 FS falls below the 0.5 FS slope by more than 1 % (3.7 % at ss_1.35_-40, where x swings down to 0.30 V, 150 mV under vcm): with issue 25's x terminations an x error left at the sampling edge takes current from M1, and at 1.35 V cold the op-amp's output range limits the gate; before issue 25 only ff cold fell short (19.99 uA). Analysis not finished Fix: gate range at 1.35 V cold (op-amp output headroom, issue 16) or a higher termination resistance with the input-CM loop re-measured (issue 25 follow-up)
- `sh_gain_err_pct` pex_hiz ci: -123.23..-74.266 % at 3 corners, worst -123.23 % at tt_1.5_27. Why: with an ideal source nothing holds x's common mode in hold and the input-CM loop is unstable (sh_loop cm/icm *_hiz), and on the extracted views the track loop rings as well: the held value never settles (long run) Fix: issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop; and the track-loop compensation (issue 16)
- `sh_gain_err_pct` pexc ff_1.65_-40 tt_1.5_27: -14.022..10.695 % at 2 corners, worst -14.022 % at tt_1.5_27. Why: as sh_gain_err_pct pex, on the C-only view: -14..+11 % after the full-scale steps Fix: issue 16: the compensation designed on the ksc hand sh loop model (indirect/cascode or split-length compensation, less x1 and gate C by the compact floor plan of issue 15), signed off on the R+C view
- `sh_gain_err_pct` pexc_hiz ci: 17.815..85.172 % at 3 corners, worst 85.172 % at ff_1.65_-40. Why: with an ideal source nothing holds x's common mode in hold and the input-CM loop is unstable (sh_loop cm/icm *_hiz), and on the extracted views the track loop rings as well: the held value never settles (C-only view, long run: the wiring C without the R that damps it reads more pessimistic than the R+C view) Fix: issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop; and the track-loop compensation (issue 16)
- `sh_hold_settle_ns` pex_hiz ci: 21.22..24.32 ns at 3 corners, worst 24.32 ns at tt_1.5_27. Why: with an ideal source nothing holds x's common mode in hold and the input-CM loop is unstable (sh_loop cm/icm *_hiz), and on the extracted views the track loop rings as well: the held value never settles (long run) Fix: issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop; and the track-loop compensation (issue 16)
- `sh_hold_settle_ns` pexc ci: 5.7499..10.32 ns at 3 corners, worst 10.32 ns at tt_1.5_27. Why: the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold Fix: issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)
- `sh_hold_settle_ns` pexc_hiz ci: 11.02..20.42 ns at 3 corners, worst 20.42 ns at ff_1.65_-40. Why: with an ideal source nothing holds x's common mode in hold and the input-CM loop is unstable (sh_loop cm/icm *_hiz), and on the extracted views the track loop rings as well: the held value never settles (C-only view, long run: the wiring C without the R that damps it reads more pessimistic than the R+C view) Fix: issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop; and the track-loop compensation (issue 16)
- `sh_noise_na` pex ci: no value (missing) at 3 corners. Why: not computed on the extracted views: the bench reads gm of M1A, M2A and MPXA by their schematic instance names, and the flat extraction names its devices X0..Xn, so the deck stops Fix: take gm2 from the small-signal transfer (i(vop) - i(von)) / (v(ga) - v(gb)) with gm1 = gm2 (same device, same bias), or map the extracted devices through netgen's match: issue 14
- `sh_noise_na` pexc ci: no value (missing) at 3 corners. Why: not computed on the extracted views: the bench reads gm of M1A, M2A and MPXA by their schematic instance names, and the flat extraction names its devices X0..Xn, so the deck stops Fix: take gm2 from the small-signal transfer (i(vop) - i(von)) / (v(ga) - v(gb)) with gm1 = gm2 (same device, same bias), or map the extracted devices through netgen's match: issue 14
- `sh_noise_ratio` pex ci: no value (missing) at 3 corners. Why: not computed on the extracted views: the bench reads gm of M1A, M2A and MPXA by their schematic instance names, and the flat extraction names its devices X0..Xn, so the deck stops Fix: take gm2 from the small-signal transfer (i(vop) - i(von)) / (v(ga) - v(gb)) with gm1 = gm2 (same device, same bias), or map the extracted devices through netgen's match: issue 14
- `sh_noise_ratio` pexc ci: no value (missing) at 3 corners. Why: not computed on the extracted views: the bench reads gm of M1A, M2A and MPXA by their schematic instance names, and the flat extraction names its devices X0..Xn, so the deck stops Fix: take gm2 from the small-signal transfer (i(vop) - i(von)) / (v(ga) - v(gb)) with gm1 = gm2 (same device, same bias), or map the extracted devices through netgen's match: issue 14
- `sh_pattern_err_pct` pex ci: 22.139..28.106 % at 3 corners, worst 28.106 % at ss_1.35_85. Why: the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold Fix: issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)
- `sh_pattern_err_pct` pexc ci: 5.9362..16.715 % at 3 corners, worst 16.715 % at tt_1.5_27. Why: the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold Fix: issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)
- `sh_pattern_nvals` pex ci: 3..8 at 3 corners, worst 3 at ff_1.65_-40. Why: the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold Fix: issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)
- `sh_pattern_nvals` pexc ci: 3..4 at 3 corners, worst 3 at ff_1.65_-40. Why: the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold Fix: issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)
- `sh_pedestal_na` pex_hiz ci: -10005..1917.1 nA at 3 corners, worst -10005 nA at ss_1.35_85. Why: with an ideal source nothing holds x's common mode in hold and the input-CM loop is unstable (sh_loop cm/icm *_hiz), and on the extracted views the track loop rings as well: the held value never settles (long run) Fix: issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop; and the track-loop compensation (issue 16)
- `sh_pedestal_na` pexc ff_1.65_-40 tt_1.5_27: -703.09..1207.7 nA at 2 corners, worst 1207.7 nA at ff_1.65_-40. Why: the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold Fix: issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)
- `sh_pedestal_na` pexc_hiz ci: -6261.2..4374.5 nA at 3 corners, worst -6261.2 nA at tt_1.5_27. Why: with an ideal source nothing holds x's common mode in hold and the input-CM loop is unstable (sh_loop cm/icm *_hiz), and on the extracted views the track loop rings as well: the held value never settles (C-only view, long run: the wiring C without the R that damps it reads more pessimistic than the R+C view) Fix: issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop; and the track-loop compensation (issue 16)
- `sh_settle_ns` pex ci: 23.084..25 ns at 3 corners, worst 25 ns at ss_1.35_85. Why: the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold Fix: issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)
- `sh_settle_ns` pex_hiz ci: 25 ns at 3 corners, worst 25 ns at ff_1.65_-40. Why: with an ideal source nothing holds x's common mode in hold and the input-CM loop is unstable (sh_loop cm/icm *_hiz), and on the extracted views the track loop rings as well: the held value never settles (long run) Fix: issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop; and the track-loop compensation (issue 16)
- `sh_settle_ns` pexc ci: 25 ns at 3 corners, worst 25 ns at ff_1.65_-40. Why: the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold Fix: issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)
- `sh_settle_ns` pexc_hiz ci: 25 ns at 3 corners, worst 25 ns at ff_1.65_-40. Why: with an ideal source nothing holds x's common mode in hold and the input-CM loop is unstable (sh_loop cm/icm *_hiz), and on the extracted views the track loop rings as well: the held value never settles (C-only view, long run: the wiring C without the R that damps it reads more pessimistic than the R+C view) Fix: issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop; and the track-loop compensation (issue 16)
- `sh_settle_ns` pvt sf_1.35_-40 ss_1.35_-40: 24.744..24.987 ns at 2 corners, worst 24.987 ns at ss_1.35_-40. Why: at 1.35 V the op-amp's output range and CM loop run short (the gate CM sits near the top of the op-amp's output range): the loop settles slowly and the held value drifts at the cold 1.35 V corners Fix: op-amp headroom at 1.35 V and the compensation: issue 16
- `sh_sndr_db` pex_hiz ci: 28.05..32.136 dB at 3 corners, worst 28.05 dB at ff_1.65_-40. Why: with an ideal source nothing holds x's common mode in hold and the input-CM loop is unstable (sh_loop cm/icm *_hiz), and on the extracted views the track loop rings as well: the held value never settles (long run) Fix: issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop; and the track-loop compensation (issue 16)
- `sh_sndr_db` pexc_hiz ci: 28.91..48.614 dB at 3 corners, worst 28.91 dB at ff_1.65_-40. Why: with an ideal source nothing holds x's common mode in hold and the input-CM loop is unstable (sh_loop cm/icm *_hiz), and on the extracted views the track loop rings as well: the held value never settles (C-only view, long run: the wiring C without the R that damps it reads more pessimistic than the R+C view) Fix: issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop; and the track-loop compensation (issue 16)
- `sh_thd_db` pex_hiz ci: -32.245..-28.684 dB at 3 corners, worst -28.684 dB at tt_1.5_27. Why: with an ideal source nothing holds x's common mode in hold and the input-CM loop is unstable (sh_loop cm/icm *_hiz), and on the extracted views the track loop rings as well: the held value never settles (long run) Fix: issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop; and the track-loop compensation (issue 16)
- `sh_thd_db` pexc_hiz ci: -48.72..-31.624 dB at 3 corners, worst -31.624 dB at ff_1.65_-40. Why: with an ideal source nothing holds x's common mode in hold and the input-CM loop is unstable (sh_loop cm/icm *_hiz), and on the extracted views the track loop rings as well: the held value never settles (C-only view, long run: the wiring C without the R that damps it reads more pessimistic than the R+C view) Fix: issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop; and the track-loop compensation (issue 16)
- `sh_thd_db` sch ci: not measured in CI: the short record reports SNDR only (40-cycle record, tt, long run: -54.097 dB). Why: the short record CI runs (one coherent cycle in 21 samples) cannot tell harmonics from settling error, so sh_thd no longer prints a THD there (it read the SNDR within 0.3 dB); the 40-cycle coherent record takes about 11 min a corner on the schematic, so it runs in the long run (`make pvt`: ksc sim sh_thd -corners ci, and -variant hiz). SNDR >= 50 dB, which CI holds at every ci corner with both sources, bounds THD below -50 dB (the harmonics are part of the SNDR error power) Fix: the 40-cycle record in CI once the model load is cut (issue 30) or a faster transient of the same record; until then the long run
- `sh_thd_db` sch_hiz ci: not measured in CI: the short record reports SNDR only (40-cycle record, tt, long run: -56.807 dB). Why: as sh_thd_db sch, with the ideal source Fix: the 40-cycle record in CI once the model load is cut (issue 30) or a faster transient of the same record; until then the long run
- `sh_x_vcm_mv` sch ss_1.35_85 tt_1.5_27: 108.48..121.26 mV at 2 corners, worst 121.26 mV at ss_1.35_85. Why: the record includes the full-scale sweep up to 1.5 FS (30 uA per side): the largest excursion comes right after the track phase starts on those steps, before the loop has caught them (tt, ideal source: -131 mV at 512.5 ns, clk just high; in hold x stays within 76 mV); at the sampling edges of the largest levels x's common mode sits 30-45 mV below vcm, the input-CM integrator's residual at large signal Fix: a faster hold on x's common mode at large signal (more input-CM integrator gain or a lower termination resistance, each with its loop re-measured by sh_loop) and a quicker catch at the start of the track phase; issue 26 re-measures on the R+C view
- `sh_x_vcm_mv` sch_hiz ci: 116.94..147.95 mV at 3 corners, worst 147.95 mV at ss_1.35_85. Why: as sh_x_vcm_mv sch: with the ideal source the input current has no path but M1 and the termination, so the catch at the track-phase start is larger Fix: a faster hold on x's common mode at large signal (more input-CM integrator gain or a lower termination resistance, each with its loop re-measured by sh_loop) and a quicker catch at the start of the track phase; issue 26 re-measures on the R+C view
- `sh_x_vcm_mv` pex ci: 161.3..212.47 mV at 3 corners, worst 212.47 mV at ss_1.35_85. Why: as sh_x_vcm_mv sch, and on the R+C view the track loop still rings at the step (sh_settle_ns pex 25 ns): x stays away longer Fix: a faster hold on x's common mode at large signal (more input-CM integrator gain or a lower termination resistance, each with its loop re-measured by sh_loop) and a quicker catch at the start of the track phase; issue 26 re-measures on the R+C view
- `sh_x_vcm_mv` pvt ff_1.35_-40 ff_1.35_27 ff_1.35_85 ff_1.5_-40 ff_1.5_27 ff_1.5_85 ff_1.65_85 fs_1.35_-40 fs_1.35_27 fs_1.35_85 fs_1.5_-40 fs_1.5_27 fs_1.5_85 sf_1.35_-40 sf_1.35_27 sf_1.35_85 sf_1.5_-40 sf_1.5_27 sf_1.5_85 sf_1.65_-40 sf_1.65_27 sf_1.65_85 ss_1.35_-40 ss_1.35_27 ss_1.35_85 ss_1.5_-40 ss_1.5_27 ss_1.5_85 ss_1.65_-40 ss_1.65_27 tt_1.35_-40 tt_1.35_27 tt_1.35_85 tt_1.5_-40 tt_1.5_27 tt_1.5_85 tt_1.65_-40 tt_1.65_85: 100.06..147.98 mV at 38 corners, worst 147.98 mV at sf_1.35_-40. Why: as sh_x_vcm_mv sch (largest after the track phase starts on the 1.5 FS steps), worse at 1.35 V and cold: down to 0.30 V at ss_1.35_-40 Fix: a faster hold on x's common mode at large signal and a quicker catch at the start of the track phase (issue 25 follow-up); the op-amp's output range at 1.35 V (issue 16)
- `sh_droop_na` pvt_hiz ff_1.35_-40 fs_1.35_-40 fs_1.5_-40 ss_1.35_-40 ss_1.35_27 tt_1.35_-40 tt_1.35_27: 204.23..525.68 nA at 7 corners, worst 525.68 nA at ss_1.35_-40. Why: as sh_droop_na pvt, with the ideal source Fix: op-amp headroom at 1.35 V and the compensation: issue 16
- `sh_x_vcm_mv` pvt_hiz ff_1.35_-40 ff_1.35_27 ff_1.35_85 ff_1.5_-40 ff_1.5_27 ff_1.5_85 ff_1.65_-40 ff_1.65_27 ff_1.65_85 fs_1.35_-40 fs_1.35_27 fs_1.35_85 fs_1.5_-40 fs_1.5_27 fs_1.5_85 fs_1.65_-40 fs_1.65_27 fs_1.65_85 sf_1.35_-40 sf_1.35_27 sf_1.35_85 sf_1.5_-40 sf_1.5_27 sf_1.5_85 sf_1.65_-40 sf_1.65_27 sf_1.65_85 ss_1.35_-40 ss_1.35_27 ss_1.35_85 ss_1.5_-40 ss_1.5_27 ss_1.5_85 ss_1.65_-40 ss_1.65_27 ss_1.65_85 tt_1.35_-40 tt_1.35_27 tt_1.35_85 tt_1.5_-40 tt_1.5_27 tt_1.5_85 tt_1.65_-40 tt_1.65_27 tt_1.65_85: 112.08..276.11 mV at 45 corners, worst 276.11 mV at sf_1.5_-40. Why: as sh_x_vcm_mv pvt, with the ideal source Fix: as sh_x_vcm_mv pvt
- `sh_settle_ns` pvt_hiz sf_1.35_-40 ss_1.35_-40: 22.944..24.986 ns at 2 corners, worst 24.986 ns at ss_1.35_-40. Why: as sh_settle_ns pvt, with the ideal source Fix: op-amp headroom at 1.35 V and the compensation: issue 16
- `sh_fullscale_ua` pvt_hiz sf_1.35_-40 sf_1.35_27 sf_1.5_-40 ss_1.35_-40 ss_1.5_-40 tt_1.35_-40: 12.907..18.977 uA at 6 corners, worst 12.907 uA at ss_1.35_-40. Why: as sh_fullscale_ua pvt, with the ideal source Fix: as sh_fullscale_ua pvt
- `sh_loop_cm_gm_db` pex_hiz ci: -22.216..-10.774 dB at 3 corners, worst -22.216 dB at ff_1.65_-40. Why: with an ideal source x has no conductance to VCM: the input-CM integrator's loop gain rises from ~41 to ~61 dB and its crossover from 8 to 11-13 MHz, into the phase of the CMFB loop nested in it; the track-phase CM loops have no margin (PM below 0, GM negative: unstable), so the input common mode wanders and the held value with it Fix: issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop
- `sh_loop_cm_gm_db` pexc_hiz ci: -21.635..-11.613 dB at 3 corners, worst -21.635 dB at ff_1.65_-40. Why: with an ideal source x has no conductance to VCM: the input-CM integrator's loop gain rises by ~20 dB and its crossover into the phase of the CMFB loop nested in it; the track-phase CM loops have no margin (PM below 0, GM negative: unstable) (C-only view, long run: the wiring C without the R that damps it reads more pessimistic than the R+C view) Fix: issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop
- `sh_loop_cm_pm_deg` pex_hiz ci: -288.41..-281.51 deg at 3 corners, worst -288.41 deg at ss_1.35_85. Why: with an ideal source x has no conductance to VCM: the input-CM integrator's loop gain rises from ~41 to ~61 dB and its crossover from 8 to 11-13 MHz, into the phase of the CMFB loop nested in it; the track-phase CM loops have no margin (PM below 0, GM negative: unstable), so the input common mode wanders and the held value with it Fix: issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop
- `sh_loop_cm_pm_deg` pexc_hiz ci: -297.01..-290.33 deg at 3 corners, worst -297.01 deg at ff_1.65_-40. Why: with an ideal source x has no conductance to VCM: the input-CM integrator's loop gain rises by ~20 dB and its crossover into the phase of the CMFB loop nested in it; the track-phase CM loops have no margin (PM below 0, GM negative: unstable) (C-only view, long run: the wiring C without the R that damps it reads more pessimistic than the R+C view) Fix: issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop
- `sh_loop_dm_gm_db` pex_hiz ci: 1.1246..2.4461 dB at 3 corners, worst 1.1246 dB at ff_1.65_-40. Why: the track loop in place has no margin: sh_loop measures PM 28-37 deg and GM 3-5 dB on the R+C view (55-57 deg, 6-8 dB on the schematic): the wiring C on x1 (~10 deg), the gate (~5 deg) and x, and the wiring R (~5.5 deg) pull the op-amp's second pole pair (215 MHz sch -> 134 MHz, Q 0.9) under the track loop's 70-90 MHz crossover (ksc hand sh); with an ideal source: 1.1-2.4 dB Fix: issue 16: the compensation designed on the ksc hand sh loop model (indirect/cascode or split-length compensation, less x1 and gate C by the compact floor plan of issue 15), signed off on the R+C view
- `sh_loop_dm_gm_db` pexc ci: 3.1472..5.3124 dB at 3 corners, worst 3.1472 dB at ff_1.65_-40. Why: the track loop in place has no margin on the extracted views: the wiring C on x1, the gate and x (and on the R+C view its R) pull the op-amp's second pole pair under the track loop's crossover (ksc hand sh) (C-only view, long run: the wiring C without the R that damps it reads more pessimistic than the R+C view) Fix: issue 16: the compensation designed on the ksc hand sh loop model (indirect/cascode or split-length compensation, less x1 and gate C by the compact floor plan of issue 15), signed off on the R+C view
- `sh_loop_dm_gm_db` pexc_hiz ci: 1.3658..2.9701 dB at 3 corners, worst 1.3658 dB at ff_1.65_-40. Why: the track loop in place has no margin on the extracted views: the wiring C on x1, the gate and x (and on the R+C view its R) pull the op-amp's second pole pair under the track loop's crossover (ksc hand sh); with an ideal source the crossover rises further (C-only view, long run: the wiring C without the R that damps it reads more pessimistic than the R+C view) Fix: issue 16: the compensation designed on the ksc hand sh loop model (indirect/cascode or split-length compensation, less x1 and gate C by the compact floor plan of issue 15), signed off on the R+C view
- `sh_loop_dm_pm_deg` pex_hiz ci: 10.13..18.115 deg at 3 corners, worst 10.13 deg at ff_1.65_-40. Why: the track loop in place has no margin: sh_loop measures PM 28-37 deg and GM 3-5 dB on the R+C view (55-57 deg, 6-8 dB on the schematic): the wiring C on x1 (~10 deg), the gate (~5 deg) and x, and the wiring R (~5.5 deg) pull the op-amp's second pole pair (215 MHz sch -> 134 MHz, Q 0.9) under the track loop's 70-90 MHz crossover (ksc hand sh); with an ideal source the crossover rises further: 10-18 deg Fix: issue 16: the compensation designed on the ksc hand sh loop model (indirect/cascode or split-length compensation, less x1 and gate C by the compact floor plan of issue 15), signed off on the R+C view
- `sh_loop_dm_pm_deg` pexc ci: 33.097..42.317 deg at 3 corners, worst 33.097 deg at ff_1.65_-40. Why: the track loop in place has no margin on the extracted views: the wiring C on x1, the gate and x (and on the R+C view its R) pull the op-amp's second pole pair under the track loop's crossover (ksc hand sh) (C-only view, long run: the wiring C without the R that damps it reads more pessimistic than the R+C view) Fix: issue 16: the compensation designed on the ksc hand sh loop model (indirect/cascode or split-length compensation, less x1 and gate C by the compact floor plan of issue 15), signed off on the R+C view
- `sh_loop_dm_pm_deg` pexc_hiz ci: 15.394..24.89 deg at 3 corners, worst 15.394 deg at ff_1.65_-40. Why: the track loop in place has no margin on the extracted views: the wiring C on x1, the gate and x (and on the R+C view its R) pull the op-amp's second pole pair under the track loop's crossover (ksc hand sh); with an ideal source the crossover rises further (C-only view, long run: the wiring C without the R that damps it reads more pessimistic than the R+C view) Fix: issue 16: the compensation designed on the ksc hand sh loop model (indirect/cascode or split-length compensation, less x1 and gate C by the compact floor plan of issue 15), signed off on the R+C view
- `sh_loop_hcm_pm_deg` pex_hiz ff_1.65_-40 ss_1.35_85: 53.188..53.994 deg at 2 corners, worst 53.188 deg at ss_1.35_85. Why: the CMFB loop in hold on the R+C view: the extracted y and x1 wiring C (the long-row layout) takes ~8 deg: 53-54 deg against 55 (schematic 59-65 deg) Fix: the compact op-amp floor plan (issue 15) and the compensation (issue 16)
- `sh_loop_hcm_pm_deg` pexc ci: 40.837..46.401 deg at 3 corners, worst 40.837 deg at ff_1.65_-40. Why: the CMFB loop in hold with the extracted y and x1 wiring C (C-only view, long run: the wiring C without the R that damps it reads more pessimistic than the R+C view) Fix: the compact op-amp floor plan (issue 15) and the compensation (issue 16)
- `sh_loop_hcm_pm_deg` pexc_hiz ci: 41.263..47.314 deg at 3 corners, worst 41.263 deg at ff_1.65_-40. Why: the CMFB loop in hold with the extracted y and x1 wiring C (C-only view, long run: the wiring C without the R that damps it reads more pessimistic than the R+C view) Fix: the compact op-amp floor plan (issue 15) and the compensation (issue 16)
- `sh_loop_icm_gm_db` pex_hiz ci: -11.216..-5.1507 dB at 3 corners, worst -11.216 dB at ff_1.65_-40. Why: with an ideal source x has no conductance to VCM: the input-CM integrator's loop gain rises from ~41 to ~61 dB and its crossover from 8 to 11-13 MHz, into the phase of the CMFB loop nested in it; the track-phase CM loops have no margin (PM below 0, GM negative: unstable), so the input common mode wanders and the held value with it Fix: issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop
- `sh_loop_icm_gm_db` pexc_hiz ci: -13.877..-6.6959 dB at 3 corners, worst -13.877 dB at ff_1.65_-40. Why: with an ideal source x has no conductance to VCM: the input-CM integrator's loop gain rises by ~20 dB and its crossover into the phase of the CMFB loop nested in it; the track-phase CM loops have no margin (PM below 0, GM negative: unstable) (C-only view, long run: the wiring C without the R that damps it reads more pessimistic than the R+C view) Fix: issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop
- `sh_loop_icm_gm_db` pvt sf_1.35_-40 ss_1.35_-40: missing at 2 corners. Why: at sf/ss 1.35 V -40 C the input-CM loop has no crossover (|T| < 1 everywhere: it has lost its gain with the op-amp's CM loop, opamp_cmfb_gain_db pvt), so no gain margin is defined: no value Fix: the op-amp's CM-loop headroom at 1.35 V cold (issue 16)
- `sh_loop_icm_gm_db` pvt_hiz sf_1.35_-40 ss_1.35_-40: missing at 2 corners. Why: with an ideal source x has no conductance to VCM: the input-CM integrator's loop gain rises by ~20 dB and its crossover into the phase of the CMFB loop nested in it; the track-phase CM loops have no margin (PM below 0, GM negative: unstable) at most corners Fix: issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop
- `sh_loop_icm_pm_deg` pex_hiz ci: -21.163..-11.773 deg at 3 corners, worst -21.163 deg at tt_1.5_27. Why: with an ideal source x has no conductance to VCM: the input-CM integrator's loop gain rises from ~41 to ~61 dB and its crossover from 8 to 11-13 MHz, into the phase of the CMFB loop nested in it; the track-phase CM loops have no margin (PM below 0, GM negative: unstable), so the input common mode wanders and the held value with it Fix: issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop
- `sh_loop_icm_pm_deg` pexc ff_1.65_-40 tt_1.5_27: 32.435..37.608 deg at 2 corners, worst 32.435 deg at ff_1.65_-40. Why: the input-CM loop crossing at 7-9 MHz (tt, ff) under the CMFB loop's extra extracted phase (C-only view, long run: the wiring C without the R that damps it reads more pessimistic than the R+C view) Fix: as sh_loop_icm_pm_deg sch: issue 16
- `sh_loop_icm_pm_deg` pexc_hiz ci: -28.27..-17.624 deg at 3 corners, worst -28.27 deg at tt_1.5_27. Why: with an ideal source x has no conductance to VCM: the input-CM integrator's loop gain rises by ~20 dB and its crossover into the phase of the CMFB loop nested in it; the track-phase CM loops have no margin (PM below 0, GM negative: unstable) (C-only view, long run: the wiring C without the R that damps it reads more pessimistic than the R+C view) Fix: issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop
- `sh_loop_icm_pm_deg` pvt sf_1.35_-40 ss_1.35_-40: missing at 2 corners. Why: as sh_loop_icm_pm_deg sch: the input-CM loop crosses at 5-11 MHz where the nested CMFB loop already adds its phase; at sf/ss 1.35 V -40 C it has no crossover at all (no value: |T| < 1, the loop has lost its gain with the op-amp's CM loop, opamp_cmfb_gain_db pvt) Fix: as sh_loop_icm_pm_deg sch: issue 16 (integrator gm and XCR), and the op-amp's CM-loop headroom at 1.35 V cold
- `sh_loop_icm_pm_deg` pvt_hiz sf_1.35_-40 ss_1.35_-40: missing at 2 corners. Why: with an ideal source x has no conductance to VCM: the input-CM integrator's loop gain rises by ~20 dB and its crossover into the phase of the CMFB loop nested in it; the track-phase CM loops have no margin (PM below 0, GM negative: unstable) at most corners Fix: issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop
- `vi_match_pct` mc mc7_5 mc7_6 mc7_7: 1.5246..2.1533 % at 3 corners, worst 2.1533 % at mc7_6. Why: the two res_xhigh_po_2p85 resistors (W 2.85, L 17.4 um) match to sigma ~0.9..1.2 % (kit Pelgrom 4.64 %um/sqrt(WL)); 1 % is passed by 7 of 10 runs Fix: nine times the resistor area per side (3 x 3 common-centroid units) for 3 sigma ~1 %: V/I converter issue 20

## Reasons for each limit

- `supply_v`: confirmed from hand sh: at 1.35 V (ss) the M1/M2 gate needs 0.947 V at full scale, leaving 0.40 V for the op-amp output; this holds only with VCM = 0.5 V (at VDD/2 the VCM-biased switch has 10 mV overdrive)
- `clock_mhz`: confirmed: T/N = 25 ns per phase at 20 MHz holds the 22 ns settling with 3 ns for non-overlap (hand sh); +/-100 ppm = crystal tolerance plus load pulling
- `sh_settle_ns`: confirmed from eq. 4.7 (gamma = 1 %, N = 2, T = 50 ns): 0.5 pF needs g2 >= 92 uS; the mirror sized for 131 uS settles in 21.6 ns at ss 85 C with an ideal op-amp, 12.4 ns with a 100 MHz one (hand sh). Measured (sh_step) from the clock edge that starts tracking to the last exit from the band of 1 % of the step (eq. 4.5's gamma) around the held value: 0.8 uA differential on the -FS to +FS step
- `sh_fullscale_ua`: confirmed: mirror bias 40 uA = 2 x full scale keeps >= 20 uA in each device at +/-20 uA (hand sh); the V/I gives 17.0..23.1 uA over -40..85 C from the kit's resistor tc (hand vi). Measured (sh_step) as the capacity: the largest per-side input amplitude up to which the held slope, each level reached by a step of about twice its amplitude, stays within 1 % of the 0.5 FS slope (levels 0.5, 1, 1.25, 1.5 FS, interpolated; 1.5 FS is the most it reports)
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
- `sh_guard_ring`: added: the brief's layout check: a closed p+ guard ring, contacted over >= 80 % of each side and tied to vss by top-cell metal, within 10 um around the hold capacitors CHA/CHB (blocks/sh_core/guardring.tcl); substrate noise couples into the held gates otherwise
- `xo_shield_pct`: added: the brief's layout check: vss on metal3 along the clk route on both sides (the smaller side's cover, blocks/xo/shield.tcl); 90 % leaves the route's via pads and ends unshielded, so the 20 MHz edges couple to the signal path only through the ends
- `bias_iref_ua`: added: one unit (4 x pfet_01v8_lvt W12/L2) is 10 uA nominal; the beta multiplier holds gm, not current, so the current rises at ss/85 C (lower mobility) and falls at ff/-40 C; the op-amp's budget (opamp_idd_ua <= 420 uA with 40 units) allows +25 %, its slew and GBW need >= -20 %
- `bias_start_ua`: added: after a 0 -> VDD ramp in 10 us from all nodes at 0 V the start-up (MS1-MS3) must leave the zero-current state: the unit current at 20 us within the same window as at DC
- `mocd_dnl_lsb`: added: |DNL| <= 1 LSB with the step sign checked by mocd_monotonic; systematic DNL is the MSB carry (7F->80): the ladder's division is exact only while the nodes sit at VCM, the 15-27 mV swing leaves 0.08 (tt) to 0.6 LSB (ss 1.35 V 85 C) at 20/2 um, measured; at 10/4 um (90 mV) it was 0.78 LSB at tt, so the unit was made wider and shorter
- `mocd_gain_s0_pct`: added: endpoint slope against the ideal 2/256 per code, sgn = 0; the ladder ratio is set by unit matching only (no absolute value enters), so 0.5 % (0.64 LSB over full scale) covers the output-track IR drop of the layout
- `mocd_gain_s1_pct`: added: as mocd_gain_s0_pct for sgn = 1 (endpoint slope -2/256 per code)
- `mocd_offset_s0_lsb`: added: beta at code 80 (ideal 0) in LSB, sgn = 0; ideally zero because beta = a_A + a_B - 1 and both halves split I equally; set to the INL limit since it is the INL at the MSB carry
- `mocd_offset_s1_lsb`: added: as mocd_offset_s0_lsb for sgn = 1
- `mocd_beta40_s0`: added: issue 5 / Fig. 4.13: code 40 gives beta = 2*64/256 - 1 = -0.5 with sgn = 0, within 1 LSB (1/128)
- `mocd_beta40_s1`: added: code 40 gives beta = 1 - 2*64/256 = +0.5 with sgn = 1, within 1 LSB (1/128)
- `mocd_sign_dv_mv`: added: largest change of any ladder node (inputs and the 14 inner nodes; inputs only on extracted views) between sgn = 0 and 1 at the same code; eq. 4.8: every leg ends on outp or outn, both at VCM, so the node voltages do not depend on the steering; 1 mV is 7 % of the 15 mV input swing
- `mocd_mc_inl_lsb`: added: the brief's INL row per mismatch run (tt_mm); hand: the MSB split fraction errs by (dR_rest - dR_leg)/4R, sigma <= sqrt2 sigma_u/4 = 0.067 % of I = 0.17 LSB of a (I/256) per divider; beta's LSB is 2/256 and beta = a_A + a_B - 1 averages the two dividers: sigma 0.12 LSB, 3 sigma 0.36 LSB, plus the systematic carry error (0.04 LSB tt)
- `mocd_mc_dnl_lsb`: added: DNL per mismatch run; the MSB carry step carries twice the INL error: 3 sigma ~ 0.7 LSB at sigma_u = 0.19 %
- `mocd_mc_monotonic`: added: the brief's monotonic row per mismatch run
- `opamp_cmfb_gain_db`: added: CM loop gain at DC; the CM error of the outputs is the CMFB pair's offset plus the systematic mirror error divided by this gain: 40 dB keeps a 0.5 V CM disturbance below 5 mV
- `opamp_cmfb_ugf_mhz`: added: the CM loop must settle a CM kick within one 25 ns phase: 5 tau at 20 MHz is 40 ns from a full kick, and the fully balanced path only sees the residue; hand: k gmc/(2 pi Cc) with k = 3 (XM5:XMD1), gmc ~ 0.1 mS, Cc 0.2 pF ~ 40 MHz
- `opamp_cmfb_pm_deg`: added: same PM as the differential loop: the CM loop adds the vcmfb pole (gm(XMD1)/C ~ 1 GHz) and the detector is bypassed by XCD3/XCD4, so the margin is set by the stage-2 pole as for the DM loop
- `opamp_idd_ua`: added: current budget. Whole chip <= 1.5 mA: two op-amps are not needed at once in the first release (one fully balanced S/H = one op-amp), crystal amplifier <= 300 uA, dividers and mirrors ~ 500 uA (hand sh), leaving ~ 420 uA for the op-amp with its own bias: 6 units tail (60 uA), 2 x 13 units stage 2 (260 uA), 2 units CMFB, 2 bias branches, 10 uA units from the constant-gm reference that rise ~ +10 % at ss/85 C
- `opamp_vocm_err_mv`: added: output CM at zero input within 20 mV of VCM: the S/H switches and the next stage's input pair keep > 100 mV headroom (hand opamp); systematic error = XM5/XMD1 mirror Vds mismatch over the CMFB transconductance
- `opamp_vocm_fs_mv`: output CM error at full-scale differential swing (vod = 0.5 V). The chapter's two series triode devices M3-M4 (nfet_01v8_lvt, gates at VDD) put y below the outputs' mean by d^2/(2 Veff), d = vod/2 = 0.25 V, Veff = VDD - VCM - Vt(body) ~ 0.30 V at ss 1.35 V -> 104 mV (measured 101 mV at ss, 83 tt, 71 ff): the detector as drawn misses even the revised limit (unmet list). The shift is even in vod: common mode, no differential error, but it eats the output's low-side headroom. A shorted detector device puts the CM at vod/2 = 250 mV (revised from <= 30: 30 mV was written for a detector linear in vod; the chapter's M3-M4 series pair is square-law in vod (hand: d^2/(2 Veff) ~ 0.1 V at ss), so the limit is doubled, the most the rules allow; the design still needs a larger Veff in the detector (wider M3/M4 range) or a linearised detector to meet it. (An earlier move to 150 mV broke the 2x rule and was undone.))
- `opamp_swing_v`: added: closed-loop gain -1 must deliver the S/H full scale vod = 0.5 V (20 uA x 12.5 k x 2) within 4 %: loop gain 50 dB gives 0.6 % error, the rest is the vi/feedback resistor end effects
- `opamp_psrr_db`: added: 1 MHz supply ripple to the output CM: 100 mV of ripple (brief's aggressor) must move the output CM < 3 mV so the switches' charge injection stays signal-independent; the differential PSRR is set by mismatch and is x_psrr_dm_db in Monte Carlo
- `opamp_vos_mv`: revised (was +/-6 mV from an assumed A_VT ~ 5 mV um): the kit's pfet_01v8_lvt mismatch coefficient in its model file is 10.9 mV um per device; the input pair XM1A/XM1B, 8 x W6/L0.6 = 28.8 um2 per side, gives sigma(dVT) = sqrt(2) x 10.9/sqrt(28.8) = 2.87 mV; 3 sigma = 8.6 mV. The loads XM5 (referred by gm5/gm1 ~ 0.5) add to the measured sigma; an offset of 8.6 mV is 0.7 uA at the S/H input (12.5 k), a fixed error removed by the differential S/H (revised from -6..6: +/-6 mV assumed A_VT ~ 5 mV um; the kit's model file gives 10.9 mV um per pfet_01v8_lvt device, so 3 sigma of the 28.8 um2 pair is 8.6 mV)
- `opamp_slew_vus`: added: the op-amp output drives the S/H's held gate (hold mirror nfet_01v8_lvt W5/L2, 20..60 uA): measured Vgs(60 uA) - Vgs(20 uA) = 0.197 V tt, 0.233 V ss 85 C, 0.159 V ff per side, so the bench steps vod by 0.5 V (>= 0.47 V differential at ss); at 100 V/us that takes 5 ns, leaving the rest of the phase for linear settling. Hand: stage 2 limits, I7/CL = 130 uA/2 pF = 65 V/us per side = 130 V/us differential; stage 1: I0/Cc = 60 uA/0.2 pF = 300 V/us
- `opamp_settle_ns`: added: the op-amp must settle to 1 % inside the 25 ns phase with ~10 ns left for the hold transistor (brief: 1 % in 22 ns for the S/H): slew ~5 ns for the 0.5 V held-gate step (opamp_slew_vus) plus 4.6 tau, tau = 1/(2 pi f_T) with f_T ~ 100 MHz of the loop -> 7 ns
- `opamp_noise_nv`: added: input-referred density of the closed gain -1 stage, resistors included: four 12.5 k resistors give sqrt(4) x 14.4 = 29 nV/rtHz at 27 C; the op-amp (gm1 ~ 0.45 mS per side: 4kT x 2/3 / gm1 x 2 -> ~ 8 nV/rtHz, plus loads) adds little; 60 nV/rtHz leaves room for the 85 C corner and flicker
- `opamp_noise_int_uv`: added: the op-amp's own share of the integrated differential output noise (1 kHz..1 GHz) in the gain -1 bench: the bench subtracts the four 12.5 k V/I resistors' share, 4 x 4kTR |H|^2 integrated with the measured closed-loop |H| and the kit resistor's value at the corner (~320..360 uV by themselves, which no op-amp could bring under 300 uV). The op-amp's share must stay below the S/H kT/C floor scaled to the output: 2 x 91 uV (both held caps, brief) -> ~ 130 uV per side; the op-amp's noise reaching the held gate is band-limited by the S/H loop, so its own wideband figure may be ~ 2x that: 300 uV
- `opamp_cmhold_gm_db`: added: CM loop gain margin in the S/H's hold configuration (inputs floating on the 0.5 pF hold caps: ~0.85 of the output CM returns to the inputs, against 0.5 through opamp_cmfb's resistors; outputs on the mirror gates and sh_core's 2 pF gate load). On the bare gates the loop is short of gain margin, not phase: |T| stays near 1 above its crossing while the phase falls to -180 (the Rz zero lifts the CM path too). 6 dB (|T| <= 0.5 at -180 deg) bounds the closed-loop CM peaking to ~6 dB; the switch-off kick (~1 mV CM on the held gates) then rings down within a few periods, and its residue through the mirrors' gm mismatch at +FS (~0.2 mS) stays well inside the +/-200 nA droop and +/-400 nA pedestal rows
- `sh_gain_err_pct`: added: held differential output over sampled differential input at +/-FS, minus 1, taken right after the two full-scale steps (-FS to +FS and back: a ring or slow tail of the step shows in it; before issue 14 it was taken on repeated levels, where neither shows). Systematic part ~0: the integrator loop has no static error and M1/M2 see the same Vds (x and the output both at VCM). Mismatch: slope error = dVt x dgm/dI (~0.6 gm/I = 6.5 /V in moderate inversion at 40 uA) = 1.1 %, plus beta mismatch ~0.5 % -> sigma 1.2 %, 3 sigma 3.6 %; 5 % passes that and fails M2 widened 20 % (+20 %)
- `sh_offset_na`: added: held differential output at zero input. Mismatch: M1/M2 dVt x gm = 1.71 mV x 0.45 mS = 0.77 uA per side, pfet sources MPX/MPO (W 24 L 1, 1.56 mV x 0.25 mS) 0.39 uA per side -> 0.86 uA per side, x sqrt(2) differential = 1.2 uA sigma, 3 sigma 3.7 uA (9 % of the 40 uA differential full scale); a fixed error the system trims, not a distortion
- `sh_hold_settle_ns`: added: the switch-off kick (VCM-biased switch charge and clock feedthrough, cancelled to first order by the dummies and the balanced pair, leaves a CM gate kick that gm1a - gm1b turns differential) must be back inside the 1 % band within 5 ns so that the next stage, sampling during this hold, has 20 ns of the 25 ns phase
- `sh_pedestal_na`: added: hold step at +FS = 1 % of the 40 uA differential full scale. Hand: Q = W L Cox (Vgs - Vt)/2 = 0.63 fC, dV = Q/C = 1.0 mV on each held gate, common mode; its differential part is the gm mismatch at +FS (gm at 60 vs 20 uA, ~0.5 x 0.45 mS x 1 mV ~ 0.2 uA) before the dummies take back their half -> < 0.4 uA
- `sh_droop_na`: added: change of the held differential output over one hold phase (8 ns after the edge to its end). Leakage of the floating op-amp inputs (pfet gates, off switch at Vds ~ 0) is < 1 pA, i.e. < 0.05 mV/us on 0.5 pF; what remains is the tail of the switch-off recovery: 0.5 % of full scale
- `sh_x_vcm_mv`: added (issue 25): each input node x stays within 100 mV of vcm over the whole sh_step record, whatever the source (CI runs it with the V/I's 12.5 kohm and with an ideal current source). At 1.35 V vcm = VDD/3 = 0.45 V, and M1's drain needs Vdsat (<= 0.2 V) plus 0.1 V of room to stay a current source; the switches SA/SB and SH open at vcm only if x is there (signal-independent charge); a 100 mV excursion drives at most 100 mV / 6.2 kohm = 16 uA into the x termination, which the track loop returns within the phase. Chosen before the figure was measured.
- `sh_mc_settle_ns`: added: the brief's settling row per mismatch run (tt_mm): mismatch moves gm1 by < 1 %, so tau = C/gm1 and the 1 % time barely move
- `sh_sndr_db`: added: SNDR of the same coherent record; the transient has no device noise, so this is distortion plus numerical error only and must at least match the brief's THD figure; thermal noise is judged by sh_noise_na
- `sh_pattern_err_pct`: added: every stored value read back within 1 % of the 40 uA differential full scale: settling of the worst 2 FS jump within the phase (tau ~ 2 ns, 22 ns -> < 0.1 %), gain error ~0.2 %, pedestal + droop ~0.3 % (hand); mismatch offset is a fixed error judged by sh_offset_na
- `sh_pattern_nvals`: added: the 20 written values (zero, +/-FS alternating, halves, 11 pseudo-random) all read back within the stated 1 %; the brief asks >= 16
- `sh_noise_na`: added: rms differential noise of the held value must keep SNR >= 50 dB at full scale (28.3 uA rms / 10^(50/20) = 89 nA), so noise does not spend the THD budget. Hand kT/C with channel-noise shaping: gm2 sqrt(2 kT/C (2/3)(1 + gmp/gm1)) = 48 nA at tt 27 C (x_hand_na)
- `sh_noise_ratio`: added: simulated over hand (kT/C shaped by M1 and source channel noise); above 1 the op-amp's own noise, which the hand figure leaves out; 3x bounds it at twice the sampled thermal noise
- `sh_loop_dm_pm_deg`: added: the track-phase differential loop (x -> SA -> op-amp -> gate -> M1 -> x, the hold caps around the op-amp) in place: 55 deg, the brief's op-amp PM figure, keeps the closed-loop step overshoot under ~13 % (second-order equivalent, zeta ~ 0.6) so the 1 % band is reached in the settling time eq. 4.7 assumes; the op-amp's own PM row is measured at beta = 0.5, here the caps feed back ~0.85
- `sh_loop_dm_gm_db`: added: gain margin of the same loop: 10 dB leaves room for the loop gain to rise by 3x (gm1 at ff cold and at +FS, where M1 carries 60 uA: gm ~ sqrt(1.5) x; extraction) before the loop rings
- `sh_loop_cm_pm_deg`: added: the op-amp's CMFB loop in place in the track phase (detector on the held gates, loads M1/M2 and the gate caps): the same 55 deg as opamp_cmfb_pm_deg
- `sh_loop_cm_gm_db`: added: gain margin of the CMFB loop in place: 6 dB as opamp_cmhold_gm_db; the CM path carries the switch kick and supply ripple, not the signal, so the DM loop's 10 dB is not asked
- `sh_loop_icm_pm_deg`: added: the input-CM loop (x common mode -> gm-C integrator -> vcmo -> CMFB -> gate CM -> M1 -> x) in the track phase: an integrator loop whose second pole is the CMFB loop; 55 deg so the x common mode returns to VCM without ringing within the track phase
- `sh_loop_icm_gm_db`: added: gain margin of the input-CM loop: 6 dB, as the other CM loops
- `sh_loop_hcm_pm_deg`: added: the CMFB loop in the hold phase (op-amp inputs floating on the hold caps, which return ~0.85 of the output CM to them): 55 deg as in track
- `sh_loop_hcm_gm_db`: added: gain margin of the CMFB loop in hold, in place (opamp_cmhold measures it on a copy of the hold network): 6 dB
- `sh_loop_hdm_pm_deg`: added: the hold-phase differential loop: the op-amp with its outputs fed back through the 0.5 pF hold caps to its floating inputs (beta ~ 0.85): its ringing after the sampling edge is the pedestal and hold-settling error; 55 deg as the track loop
- `sh_loop_hdm_gm_db`: added: gain margin of the hold-phase differential loop: 10 dB, as the track loop
- `sh_loop_vb_pm_deg`: added (issue 25): the VCM buffer's own loop (vcm -> vcmx, unity gain, into the x terminations and its output MIM), measured in place in the track phase: 55 deg, as the core's other loops, so vcmx returns without ringing after the x excursions of a step
- `sh_loop_vb_gm_db`: added (issue 25): the buffer is an amplifier in unity feedback, a main loop like the track DM loop: 10 dB of gain margin, because a loop with little gain margin rings near its -180 deg frequency whatever its phase margin
- `sh_loop_probe_mv`: added: the probes must not move the operating point: largest difference between the probed core and an unprobed copy over va, vb, y, vcmo and the held gates, track phase; 1 mV on a held gate is gm1 x 1 mV = 0.45 uA of M1 current, ~1 % of the 40 uA differential full scale
- `sh_loop_dm_xchk_db`: added: the probe cross-checked by another method in the same run: the unprobed copy's closed track loop (DM current into x, DM gate voltage out) follows T/(1+T) of the probe, normalised at 1 kHz, within 1 dB up to 3x the crossover; T off by 2x moves T/(1+T) by up to 6 dB near the crossover, a swapped sign or a wrong break by far more
- `vcm_v`: added: docs/hand.md (hand sh) sets VCM = 0.5 V at 1.5 V: at VDD = 1.35 V the VCM-biased switch needs VCM <= 0.5 V for 0.2 V overdrive (hand: 0.45 V gives 0.26 V), and the pMOS input pair's tail keeps its headroom; VDD/3 gives 0.45..0.55 V over 1.35..1.65 V, +/-10 mV allowed for the divider's mismatch and ends
- `vcm_ratio_pct`: added: VCM tracks VDD/3 within 1 % of VDD: the ratio comes from three identical res_xhigh_po units (matching, not sheet resistance), so it holds at every corner
- `vi_gm_us`: added: 1/R = 80 uS; the kit model's body tc1 = -1.47e-3 - 5e-7 rs (rs = 2 kohm/sq) = -2.47e-3/K, tc2 = 2.7e-6 moves R by +17 % at -40 C and -14 % at 85 C (hand vi): 80 uS -15 %/+17 %. ngspice drops tc on the kit's expression-valued body resistor, so the simulated figure barely moves; the limit is set by the model file (revised from 68..92: the first bounds (+/-15 %) came from tc1/tc2 read as -9..+12 % over -40..85 C; the model file's body tc (tc1 = -2.47e-3/K at rs = 2 kohm/sq, tc2 = 2.7e-6) gives +17 %/-14 % (hand vi), so the window became 80 uS -15 %/+17 %)
- `vi_fs_ua`: added: 20 uA at 0.25 V, tt 27 C; -15 % at -40 C from the same tc (17.1 uA) less 3 % for the resistor process spread the five FET corners do not move (revised from >= 17: 17 uA was 20 uA less the -15 % drift alone; 3 % more for the resistor's process spread, which the FET corners do not move)
- `vi_lin_pct`: added: deviation from the best line over +/-0.25 V; 0.1 % of full scale leaves THD margin far below -50 dB
- `vi_match_pct`: revised: gm mismatch between the two sides per mismatch run. A gm mismatch turns dg/2*vd into common-mode current, which the balanced core's CMFB rejects, so it costs little distortion; but the kit's Pelgrom 4.64 %um/sqrt(WL) at W = 2.85, L = 17.4 um gives sigma = 0.93 % for the pair, 3 sigma = 2.8 %, so the resistor as drawn misses +/-1 % in some runs (on the unmet list). +/-1 % keeps the CM error under 0.2 uA at full scale (revised from -0.5..0.5: 0.5 % was set for -52 dB even-order leakage, assuming the mismatch reaches the output differentially; in the balanced core with CMFB the mismatch becomes common mode (rejected), so twice that, 1 %, is enough: 0.2 uA CM error at full scale. (The earlier move to +/-3 % broke the 2x rule and was undone.))
- `xo_buf_ua`: added: squaring buffer supply alone (self-biased NAND at its trip point + three inverters, 20 fF load): hand: crowbar ~15 uA + C V f = 0.1 pF x 1.5 V x 20 MHz = 3 uA
- `xo_drive_uw`: added: crystal drive level R1 Imot^2 / 2 at R1 = 100 ohm must stay under the CX2520SB's 100 uW maximum
- `xo_env_drift_ppm`: added: envelope growth per cycle of the run seeded at the searched equilibrium; the growth of a 20 % seed error is ~1e-4..1e-3 per cycle (tau = 2 L1 / (|Rneg| - R1) ~ 10^3 cycles), so +/-100 ppm/cycle puts the seed within a few % of the settled amplitude
- `xo_env_conv_pct`: added: the run seeded 20 % low grows back; the zero of the growth line through both runs is the amplitude it converges to, within 3 % of the seeded one (a stable equilibrium, not a marginal one)
- `xo_jitter_ps`: added: rms period jitter from the block's white noise; hand: kT/C on the 16 pF output node (16 uV) over the sine slope at xout (~0.5 V x 2 pi 20 MHz) gives ~0.3 ps; 10 ps keeps aperture jitter for a 1 MHz full-scale input at SNR -20log(2 pi f sigma) = 84 dB, far above the kT/C-limited hold
