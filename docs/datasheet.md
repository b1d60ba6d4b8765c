# kosampleclock datasheet

Made by `ksc sheet` from `spec/table.tcl` and `build/results/*.tsv` (the runs of this checkout).
Spec table frozen: yes.

| figure | brief | limit | unit | source | typical | worst corner | worst value | worst margin | corners | status |
|---|---|---|---|---|---|---|---|---|---|---|
| supply_v | supply 1.5 V +/-10% | 1.35..1.65 | V | top_dc | not measured | | | | 0 | - |
| clock_mhz | clock 20 MHz | 19.998..20.002 | MHz | xo_kick | 20 | ff_1.65_-40 | 20 | 0.0015 | 3 | PASS |
| clock_mhz | clock 20 MHz | 19.998..20.002 | MHz | xo_kick_pex | - | ff_1.65_-40 | 20 | 0.00157 | 2 | PASS |
| clock_mhz | clock 20 MHz | 19.998..20.002 | MHz | xo_kick_pvt | 20 | ff_1.65_-40 | 20 | 0.0015 | 45 | PASS |
| sh_settle_ns | 1% settling <= 22 ns | <= 22 | ns | sh_step | 14.129 | ff_1.65_-40 | 15.207 | 6.793 | 3 | PASS (block sh_core not signed off: WIP) |
| sh_settle_ns | 1% settling <= 22 ns | <= 22 | ns | sh_step_pex | 25 | ff_1.65_-40 | 25 | -3 | 3 | FAIL (block sh_core not signed off: WIP) |
| sh_settle_ns | 1% settling <= 22 ns | <= 22 | ns | sh_step_pvt | 14.129 | ss_1.35_-40 | 24.971 | -2.971 | 45 | FAIL (block sh_core not signed off: WIP) |
| sh_fullscale_ua | full-scale +/-20 uA differential | >= 20 | uA | sh_step | 24.947 | tt_1.5_27 | 24.947 | 4.9465 | 3 | PASS (block sh_core not signed off: WIP) |
| sh_fullscale_ua | full-scale +/-20 uA differential | >= 20 | uA | sh_step_pex | 19.918 | tt_1.5_27 | 19.918 | -0.08151 | 3 | FAIL (block sh_core not signed off: WIP) |
| sh_fullscale_ua | full-scale +/-20 uA differential | >= 20 | uA | sh_step_pvt | 24.947 | ff_1.35_-40 | 19.987 | -0.01313 | 45 | FAIL (block sh_core not signed off: WIP) |
| sh_thd_db | THD <= -50 dB at 1 MHz | <= -50 | dB | sh_thd | -56.477 | ss_1.35_85 | -52.762 | 2.7616 | 3 | PASS (block sh_core not signed off: WIP) |
| sh_thd_db | THD <= -50 dB at 1 MHz | <= -50 | dB | sh_thd_pex | -56.92 | ss_1.35_85 | -52.665 | 2.6651 | 3 | PASS (block sh_core not signed off: WIP) |
| opamp_gain_db | op-amp gain >= 50 dB | >= 50 | dB | opamp_ac | 53.364 | ss_1.35_85 | 52.502 | 2.5018 | 3 | PASS (block opamp not signed off: WIP) |
| opamp_gain_db | op-amp gain >= 50 dB | >= 50 | dB | opamp_ac_pex | 52.815 | ss_1.35_85 | 51.994 | 1.9939 | 3 | PASS (block opamp not signed off: WIP) |
| opamp_gain_db | op-amp gain >= 50 dB | >= 50 | dB | opamp_ac_pvt | 53.364 | fs_1.35_85 | 44.677 | -5.3234 | 45 | FAIL (block opamp not signed off: WIP) |
| opamp_gbw_mhz | GBW >= 100 MHz into 2 pF | >= 100 | MHz | opamp_ac | 191.49 | ss_1.35_85 | 167.96 | 67.964 | 3 | PASS (block opamp not signed off: WIP) |
| opamp_gbw_mhz | GBW >= 100 MHz into 2 pF | >= 100 | MHz | opamp_ac_pex | 115.59 | ss_1.35_85 | 102.74 | 2.7379 | 3 | PASS (block opamp not signed off: WIP) |
| opamp_gbw_mhz | GBW >= 100 MHz into 2 pF | >= 100 | MHz | opamp_ac_pvt | 191.49 | fs_1.35_85 | 146.1 | 46.099 | 45 | PASS (block opamp not signed off: WIP) |
| opamp_pm_deg | PM >= 55 deg | >= 55 | deg | opamp_ac | 83.999 | ff_1.65_-40 | 80.685 | 25.685 | 3 | PASS (block opamp not signed off: WIP) |
| opamp_pm_deg | PM >= 55 deg | >= 55 | deg | opamp_ac_pex | 66.165 | ff_1.65_-40 | 63.437 | 8.4371 | 3 | PASS (block opamp not signed off: WIP) |
| opamp_pm_deg | PM >= 55 deg | >= 55 | deg | opamp_ac_pvt | 83.999 | fs_1.65_-40 | 79.289 | 24.289 | 45 | PASS (block opamp not signed off: WIP) |
| mocd_inl_lsb | divider INL <= 1 LSB | <= 1 | LSB | mocd_sweep | 0.041976 | ss_1.35_85 | 0.30409 | 0.69591 | 3 | PASS |
| mocd_monotonic | monotonic | == 1 | - | mocd_sweep | 1 | ff_1.65_-40 | 1 | 0 | 3 | PASS |
| psr_spur_dbc | output spur from 100 mV digital ripple at 1 MHz <= -40 dBc | <= -40 | dBc | top_psr | not measured | | | | 0 | - |
| xo_negres_ratio | crystal amplifier negative resistance >= 3x ESR | >= 3 | x | xo_negres | 4.1308 | ss_1.35_85 | 4.0655 | 1.0655 | 3 | PASS |
| xo_negres_ratio | crystal amplifier negative resistance >= 3x ESR | >= 3 | x | xo_negres_pvt | 4.1308 | sf_1.35_-40 | 3.6157 | 0.61566 | 45 | PASS |
| xo_current_ua | <= 300 uA | <= 300 | uA | xo_kick | 185.6 | ss_1.35_85 | 208.41 | 91.591 | 3 | PASS |
| xo_current_ua | <= 300 uA | <= 300 | uA | xo_kick_pex | - | ss_1.35_85 | 211.51 | 88.49 | 2 | PASS |
| xo_current_ua | <= 300 uA | <= 300 | uA | xo_kick_pvt | 185.59 | fs_1.65_85 | 247.56 | 52.436 | 45 | PASS |
| xo_duty_pct | duty 50 +/- 5% | 45..55 | % | xo_kick | 50.279 | ff_1.65_-40 | 50.745 | 4.2547 | 3 | PASS |
| xo_duty_pct | duty 50 +/- 5% | 45..55 | % | xo_kick_pex | - | ss_1.35_85 | 49.115 | 4.1146 | 2 | PASS |
| xo_duty_pct | duty 50 +/- 5% | 45..55 | % | xo_kick_pvt | 50.276 | sf_1.65_-40 | 53.223 | 1.7771 | 45 | PASS |
| total_current_ma | total <= 1.5 mA | <= 1.5 | mA | top_dc | not measured | | | | 0 | - |
| area_mm2 | area <= 0.15 mm2 | <= 0.15 | mm2 | top_lay | not measured | | | | 0 | - |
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
| bias_iref_ua | - | 8..12.5 | uA | bias_dc | 10.23 | ff_1.65_-40 | 9.4901 | 1.4901 | 3 | PASS |
| bias_iref_ua | - | 8..12.5 | uA | bias_dc_pex | 9.6928 | ff_1.65_-40 | 8.9951 | 0.99509 | 3 | PASS |
| bias_iref_ua | - | 8..12.5 | uA | bias_dc_pvt | 10.23 | sf_1.35_-40 | 8.5786 | 0.5786 | 45 | PASS |
| bias_start_ua | - | 8..12.5 | uA | bias_dc | 10.23 | ff_1.65_-40 | 9.4901 | 1.4901 | 3 | PASS |
| bias_start_ua | - | 8..12.5 | uA | bias_dc_pex | 9.6928 | ff_1.65_-40 | 8.9951 | 0.99509 | 3 | PASS |
| bias_start_ua | - | 8..12.5 | uA | bias_dc_pvt | 10.23 | sf_1.35_-40 | 8.5786 | 0.5786 | 45 | PASS |
| mocd_dnl_lsb | - | <= 1 | LSB | mocd_sweep | 0.083943 | ss_1.35_85 | 0.60806 | 0.39194 | 3 | PASS |
| mocd_gain_s0_pct | - | -0.5..0.5 | % | mocd_sweep | 0.0002578 | ss_1.35_85 | 0.0018754 | 0.49812 | 3 | PASS |
| mocd_gain_s1_pct | - | -0.5..0.5 | % | mocd_sweep | 0.0002578 | ss_1.35_85 | 0.0018744 | 0.49813 | 3 | PASS |
| mocd_offset_s0_lsb | - | -1..1 | LSB | mocd_sweep | 0.042307 | ss_1.35_85 | 0.3065 | 0.6935 | 3 | PASS |
| mocd_offset_s1_lsb | - | -1..1 | LSB | mocd_sweep | -0.042301 | ss_1.35_85 | -0.3064 | 0.6936 | 3 | PASS |
| mocd_beta40_s0 | - | -0.5078125..-0.4921875 | - | mocd_sweep | -0.50008 | ss_1.35_85 | -0.50059 | 0.0072215 | 3 | PASS |
| mocd_beta40_s1 | - | 0.4921875..0.5078125 | - | mocd_sweep | 0.50008 | ss_1.35_85 | 0.50059 | 0.0072204 | 3 | PASS |
| mocd_sign_dv_mv | - | <= 1 | mV | mocd_sweep | 1.572e-06 | ss_1.35_85 | 3.462e-05 | 0.99997 | 3 | PASS |
| mocd_mc_inl_lsb | divider INL <= 1 LSB | <= 1 | LSB | mocd_sweep_mc | - | mc7_0 | 0.14675 | 0.85325 | 5 | PASS |
| mocd_mc_dnl_lsb | - | <= 1 | LSB | mocd_sweep_mc | - | mc7_4 | 0.2012 | 0.7988 | 5 | PASS |
| mocd_mc_monotonic | monotonic | == 1 | - | mocd_sweep_mc | - | mc7_0 | 1 | 0 | 5 | PASS |
| opamp_cmfb_gain_db | - | >= 40 | dB | opamp_cmfb | 44.475 | tt_1.5_27 | 44.475 | 4.4747 | 3 | PASS (block opamp not signed off: WIP) |
| opamp_cmfb_gain_db | - | >= 40 | dB | opamp_cmfb_pex | 43.081 | tt_1.5_27 | 43.081 | 3.0808 | 3 | PASS (block opamp not signed off: WIP) |
| opamp_cmfb_gain_db | - | >= 40 | dB | opamp_cmfb_pvt | 44.475 | sf_1.35_-40 | 37.377 | -2.6232 | 45 | FAIL (block opamp not signed off: WIP) |
| opamp_cmfb_ugf_mhz | - | >= 20 | MHz | opamp_cmfb | 67.441 | ss_1.35_85 | 56.627 | 36.627 | 3 | PASS (block opamp not signed off: WIP) |
| opamp_cmfb_ugf_mhz | - | >= 20 | MHz | opamp_cmfb_pex | 40.4 | ss_1.35_85 | 35.618 | 15.618 | 3 | PASS (block opamp not signed off: WIP) |
| opamp_cmfb_ugf_mhz | - | >= 20 | MHz | opamp_cmfb_pvt | 67.441 | fs_1.35_85 | 27.253 | 7.2527 | 45 | PASS (block opamp not signed off: WIP) |
| opamp_cmfb_pm_deg | - | >= 55 | deg | opamp_cmfb | 82.061 | ff_1.65_-40 | 78.525 | 23.525 | 3 | PASS (block opamp not signed off: WIP) |
| opamp_cmfb_pm_deg | - | >= 55 | deg | opamp_cmfb_pex | 65.242 | ss_1.35_85 | 64.256 | 9.2558 | 3 | PASS (block opamp not signed off: WIP) |
| opamp_cmfb_pm_deg | - | >= 55 | deg | opamp_cmfb_pvt | 82.061 | fs_1.65_-40 | 77.409 | 22.409 | 45 | PASS (block opamp not signed off: WIP) |
| opamp_idd_ua | - | <= 420 | uA | opamp_dc | 364.44 | ss_1.35_85 | 386.14 | 33.861 | 3 | PASS (block opamp not signed off: WIP) |
| opamp_idd_ua | - | <= 420 | uA | opamp_dc_pex | 326.51 | ss_1.35_85 | 346.46 | 73.543 | 3 | PASS (block opamp not signed off: WIP) |
| opamp_idd_ua | - | <= 420 | uA | opamp_dc_pvt | 364.44 | ss_1.65_85 | 411.87 | 8.1347 | 45 | PASS (block opamp not signed off: WIP) |
| opamp_vocm_err_mv | - | -20..20 | mV | opamp_dc | -0.27538 | tt_1.5_27 | -0.27538 | 19.725 | 3 | PASS (block opamp not signed off: WIP) |
| opamp_vocm_err_mv | - | -20..20 | mV | opamp_dc_pex | -3.4993 | tt_1.5_27 | -3.4993 | 16.501 | 3 | PASS (block opamp not signed off: WIP) |
| opamp_vocm_err_mv | - | -20..20 | mV | opamp_dc_pvt | -0.27538 | sf_1.35_-40 | 6.8971 | 13.103 | 45 | PASS (block opamp not signed off: WIP) |
| opamp_vocm_fs_mv | - | <= 150 | mV | opamp_dc | 85.263 | ss_1.35_85 | 105.29 | 44.71 | 3 | PASS (block opamp not signed off: WIP) |
| opamp_vocm_fs_mv | - | <= 150 | mV | opamp_dc_pex | 82.339 | ss_1.35_85 | 102.21 | 47.789 | 3 | PASS (block opamp not signed off: WIP) |
| opamp_vocm_fs_mv | - | <= 150 | mV | opamp_dc_pvt | 85.263 | ss_1.35_-40 | 164.61 | -14.614 | 45 | FAIL (block opamp not signed off: WIP) |
| opamp_swing_v | - | >= 0.48 | V | opamp_dc | 0.49693 | ss_1.35_85 | 0.49667 | 0.016667 | 3 | PASS (block opamp not signed off: WIP) |
| opamp_swing_v | - | >= 0.48 | V | opamp_dc_pex | 0.49667 | ss_1.35_85 | 0.4964 | 0.016403 | 3 | PASS (block opamp not signed off: WIP) |
| opamp_swing_v | - | >= 0.48 | V | opamp_dc_pvt | 0.49693 | fs_1.35_85 | 0.49397 | 0.01397 | 45 | PASS (block opamp not signed off: WIP) |
| opamp_psrr_db | - | >= 30 | dB | opamp_dc | 52.107 | ss_1.35_85 | 37.691 | 7.6915 | 3 | PASS (block opamp not signed off: WIP) |
| opamp_psrr_db | - | >= 30 | dB | opamp_dc_pex | 47.555 | ss_1.35_85 | 35.979 | 5.9794 | 3 | PASS (block opamp not signed off: WIP) |
| opamp_psrr_db | - | >= 30 | dB | opamp_dc_pvt | 52.107 | sf_1.35_-40 | 18.204 | -11.796 | 45 | FAIL (block opamp not signed off: WIP) |
| opamp_vos_mv | - | -8.6..8.6 | mV | opamp_dc_mc | - | mc7_22 | -9.554 | -0.95401 | 30 | FAIL (block opamp not signed off: WIP) |
| opamp_slew_vus | - | >= 100 | V/us | opamp_step | 64.998 | ff_1.65_-40 | 63.343 | -36.657 | 3 | FAIL (block opamp not signed off: WIP) |
| opamp_slew_vus | - | >= 100 | V/us | opamp_step_pex | 48.664 | ff_1.65_-40 | 44.295 | -55.705 | 3 | FAIL (block opamp not signed off: WIP) |
| opamp_settle_ns | - | <= 15 | ns | opamp_step | 17.475 | ss_1.35_85 | 17.82 | -2.8205 | 3 | FAIL (block opamp not signed off: WIP) |
| opamp_settle_ns | - | <= 15 | ns | opamp_step_pex | 18.031 | ss_1.35_85 | 18.654 | -3.654 | 3 | FAIL (block opamp not signed off: WIP) |
| opamp_noise_nv | - | <= 60 | nV/rtHz | opamp_noise | 29.333 | ss_1.35_85 | 33.127 | 26.873 | 3 | PASS (block opamp not signed off: WIP) |
| opamp_noise_nv | - | <= 60 | nV/rtHz | opamp_noise_pex | 30.395 | ss_1.35_85 | 34.3 | 25.7 | 3 | PASS (block opamp not signed off: WIP) |
| opamp_noise_int_uv | - | <= 300 | uV | opamp_noise | 228.67 | ss_1.35_85 | 262.76 | 37.236 | 3 | PASS (block opamp not signed off: WIP) |
| opamp_noise_int_uv | - | <= 300 | uV | opamp_noise_pex | 208.64 | ss_1.35_85 | 238.36 | 61.639 | 3 | PASS (block opamp not signed off: WIP) |
| opamp_cmhold_gm_db | - | >= 6 | dB | opamp_cmhold | 9.5474 | ff_1.65_-40 | 8.5906 | 2.5906 | 3 | PASS (block opamp not signed off: WIP) |
| opamp_cmhold_gm_db | - | >= 6 | dB | opamp_cmhold_pex | 6.954 | ff_1.65_-40 | 6.2785 | 0.27853 | 3 | PASS (block opamp not signed off: WIP) |
| opamp_cmhold_gm_db | - | >= 6 | dB | opamp_cmhold_pvt | 9.5474 | fs_1.65_-40 | 8.4671 | 2.4671 | 45 | PASS (block opamp not signed off: WIP) |
| sh_gain_err_pct | - | -5..5 | % | sh_step | -0.12611 | ss_1.35_85 | 0.27372 | 4.7263 | 3 | PASS (block sh_core not signed off: WIP) |
| sh_gain_err_pct | - | -5..5 | % | sh_step_mc | - | mc7_8 | -1.041 | 3.959 | 30 | PASS (block sh_core not signed off: WIP) |
| sh_gain_err_pct | - | -5..5 | % | sh_step_pex | 0.0091623 | ff_1.65_-40 | -0.8514 | 4.1486 | 3 | PASS (block sh_core not signed off: WIP) |
| sh_gain_err_pct | - | -5..5 | % | sh_step_pvt | -0.12611 | ss_1.35_-40 | 1.3752 | 3.6248 | 45 | PASS (block sh_core not signed off: WIP) |
| sh_offset_na | - | -4000..4000 | nA | sh_step | 0.020296 | ss_1.35_85 | 0.14182 | 3999.9 | 3 | PASS (block sh_core not signed off: WIP) |
| sh_offset_na | - | -4000..4000 | nA | sh_step_mc | - | mc7_3 | 2477.9 | 1522.1 | 30 | PASS (block sh_core not signed off: WIP) |
| sh_offset_na | - | -4000..4000 | nA | sh_step_pex | -33.466 | ss_1.35_85 | -49.008 | 3951 | 3 | PASS (block sh_core not signed off: WIP) |
| sh_offset_na | - | -4000..4000 | nA | sh_step_pvt | 0.020296 | sf_1.35_85 | 0.1767 | 3999.8 | 45 | PASS (block sh_core not signed off: WIP) |
| sh_hold_settle_ns | - | <= 5 | ns | sh_step | 0 | ff_1.65_-40 | 0 | 5 | 3 | PASS (block sh_core not signed off: WIP) |
| sh_hold_settle_ns | - | <= 5 | ns | sh_step_pex | 10.937 | tt_1.5_27 | 10.937 | -5.9374 | 3 | FAIL (block sh_core not signed off: WIP) |
| sh_hold_settle_ns | - | <= 5 | ns | sh_step_pvt | 0 | ff_1.35_-40 | 0 | 5 | 45 | PASS (block sh_core not signed off: WIP) |
| sh_pedestal_na | - | -400..400 | nA | sh_step | -66.08 | ss_1.35_85 | -76.07 | 323.93 | 3 | PASS (block sh_core not signed off: WIP) |
| sh_pedestal_na | - | -400..400 | nA | sh_step_pex | 189.36 | ff_1.65_-40 | -523.56 | -123.56 | 3 | FAIL (block sh_core not signed off: WIP) |
| sh_pedestal_na | - | -400..400 | nA | sh_step_pvt | -66.08 | sf_1.5_27 | -146.68 | 253.32 | 45 | PASS (block sh_core not signed off: WIP) |
| sh_droop_na | - | -200..200 | nA | sh_step | 100.15 | ss_1.35_85 | 169.7 | 30.3 | 3 | PASS (block sh_core not signed off: WIP) |
| sh_droop_na | - | -200..200 | nA | sh_step_pex | 126.02 | ss_1.35_85 | 147.87 | 52.13 | 3 | PASS (block sh_core not signed off: WIP) |
| sh_droop_na | - | -200..200 | nA | sh_step_pvt | 100.15 | ss_1.35_-40 | 587.23 | -387.23 | 45 | FAIL (block sh_core not signed off: WIP) |
| sh_mc_settle_ns | 1% settling <= 22 ns | <= 22 | ns | sh_step_mc | - | mc7_19 | 14.95 | 7.0503 | 30 | PASS (block sh_core not signed off: WIP) |
| sh_sndr_db | - | >= 50 | dB | sh_thd | 56.463 | ss_1.35_85 | 52.416 | 2.4164 | 3 | PASS (block sh_core not signed off: WIP) |
| sh_sndr_db | - | >= 50 | dB | sh_thd_pex | 56.894 | ss_1.35_85 | 52.328 | 2.3282 | 3 | PASS (block sh_core not signed off: WIP) |
| sh_pattern_err_pct | - | <= 1 | % | sh_pattern | 0.44265 | ss_1.35_85 | 0.74728 | 0.25272 | 3 | PASS (block sh_core not signed off: WIP) |
| sh_pattern_nvals | - | >= 20 | - | sh_pattern | 20 | ff_1.65_-40 | 20 | 0 | 3 | PASS (block sh_core not signed off: WIP) |
| sh_noise_na | - | <= 89 | nA | sh_noise | 90.707 | ff_1.65_-40 | 98.542 | -9.5422 | 3 | FAIL (block sh_core not signed off: WIP) |
| sh_noise_ratio | - | 0.5..3 | x | sh_noise | 2.3779 | ff_1.65_-40 | 2.5019 | 0.49809 | 3 | PASS (block sh_core not signed off: WIP) |
| vcm_v | - | 0.44..0.56 | V | vcm_dc | 0.50013 | ff_1.65_-40 | 0.55016 | 0.0098402 | 3 | PASS |
| vcm_v | - | 0.44..0.56 | V | vcm_dc_pex | 0.50017 | ff_1.65_-40 | 0.5502 | 0.0098013 | 3 | PASS |
| vcm_v | - | 0.44..0.56 | V | vcm_dc_pvt | 0.50013 | ff_1.65_-40 | 0.55016 | 0.0098402 | 45 | PASS |
| vcm_ratio_pct | - | -1..1 | % | vcm_dc | 0.008799 | ff_1.65_-40 | 0.0096857 | 0.99031 | 3 | PASS |
| vcm_ratio_pct | - | -1..1 | % | vcm_dc_pex | 0.011154 | ff_1.65_-40 | 0.01204 | 0.98796 | 3 | PASS |
| vcm_ratio_pct | - | -1..1 | % | vcm_dc_pvt | 0.008799 | ff_1.65_-40 | 0.0096857 | 0.99031 | 45 | PASS |
| vi_gm_us | - | 66..94 | uS | vi_dc | 80.019 | ss_1.35_85 | 80.06 | 13.94 | 3 | PASS |
| vi_gm_us | - | 66..94 | uS | vi_dc_pex | 79.951 | tt_1.5_27 | 79.951 | 13.951 | 3 | PASS |
| vi_gm_us | - | 66..94 | uS | vi_dc_pvt | 80.019 | ff_1.35_85 | 80.06 | 13.94 | 45 | PASS |
| vi_fs_ua | - | >= 16.5 | uA | vi_dc | 20.005 | tt_1.5_27 | 20.005 | 3.5046 | 3 | PASS |
| vi_fs_ua | - | >= 16.5 | uA | vi_dc_pex | 19.988 | tt_1.5_27 | 19.988 | 3.4876 | 3 | PASS |
| vi_fs_ua | - | >= 16.5 | uA | vi_dc_pvt | 20.005 | ff_1.35_27 | 20.005 | 3.5046 | 45 | PASS |
| vi_lin_pct | - | <= 0.1 | % | vi_dc | 0.0009799 | ss_1.35_85 | 0.0009814 | 0.099019 | 3 | PASS |
| vi_lin_pct | - | <= 0.1 | % | vi_dc_pex | 0.0009781 | ss_1.35_85 | 0.0009796 | 0.09902 | 3 | PASS |
| vi_lin_pct | - | <= 0.1 | % | vi_dc_pvt | 0.0009799 | ff_1.35_85 | 0.0009814 | 0.099019 | 45 | PASS |
| vi_match_pct | - | -3..3 | % | vi_dc_mc | - | mc7_2 | -0.24648 | 2.7535 | 5 | PASS |
| xo_buf_ua | - | <= 40 | uA | xo_kick | 6.8582 | ff_1.65_-40 | 11.95 | 28.05 | 3 | PASS |
| xo_buf_ua | - | <= 40 | uA | xo_kick_pex | - | ff_1.65_-40 | 24.569 | 15.431 | 2 | PASS |
| xo_buf_ua | - | <= 40 | uA | xo_kick_pvt | 6.8486 | ff_1.65_85 | 19.287 | 20.713 | 45 | PASS |
| xo_drive_uw | - | <= 100 | uW | xo_kick | 30.668 | ss_1.35_85 | 34.208 | 65.792 | 3 | PASS |
| xo_drive_uw | - | <= 100 | uW | xo_kick_pex | - | ss_1.35_85 | 32.32 | 67.68 | 2 | PASS |
| xo_drive_uw | - | <= 100 | uW | xo_kick_pvt | 30.782 | ss_1.65_85 | 37.685 | 62.315 | 45 | PASS |
| xo_env_drift_ppm | - | -100..100 | ppm | xo_kick | 0.94971 | ff_1.65_-40 | 1.0106 | 98.989 | 3 | PASS |
| xo_env_drift_ppm | - | -100..100 | ppm | xo_kick_pex | - | ss_1.35_85 | 0.44447 | 99.556 | 2 | PASS |
| xo_env_drift_ppm | - | -100..100 | ppm | xo_kick_pvt | 0.63079 | ss_1.65_-40 | 1.1674 | 98.833 | 45 | PASS |
| xo_env_conv_pct | - | -3..3 | % | xo_kick | 0.57473 | ff_1.65_-40 | 0.69077 | 2.3092 | 3 | PASS |
| xo_env_conv_pct | - | -3..3 | % | xo_kick_pex | - | ss_1.35_85 | 0.24565 | 2.7543 | 2 | PASS |
| xo_env_conv_pct | - | -3..3 | % | xo_kick_pvt | 0.38153 | ss_1.65_-40 | 0.89378 | 2.1062 | 45 | PASS |
| xo_jitter_ps | - | <= 10 | ps | xo_jitter | 2.0718 | ss_1.35_85 | 2.1556 | 7.8444 | 3 | PASS |
| xo_jitter_ps | - | <= 10 | ps | xo_jitter_pvt | 2.3496 | ss_1.5_-40 | 3.1876 | 6.8124 | 45 | PASS |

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
- `opamp_vocm_fs_mv`: revised (was 30 mV, written for a detector that is linear in vod): the chapter's two series triode devices M3-M4 (nfet_01v8_lvt, gates at VDD) put y below the outputs' mean by d^2/(2 Veff), d = vod/2 = 0.25 V, Veff = VDD - VCM - Vt(body) ~ 0.30 V at ss 1.35 V -> 104 mV (measured 101 mV at ss, 83 tt, 71 ff). The shift is even in vod: common mode, no differential error. Headroom at ss: low output = 0.45 + 0.10 - 0.25 = 0.30 V against vdsat(XM6) 0.13 V (opamp_swing_v checks it). A shorted detector device puts the CM at vod/2 = 250 mV: 150 mV keeps that fault caught
- `opamp_swing_v`: added: closed-loop gain -1 must deliver the S/H full scale vod = 0.5 V (20 uA x 12.5 k x 2) within 4 %: loop gain 50 dB gives 0.6 % error, the rest is the vi/feedback resistor end effects
- `opamp_psrr_db`: added: 1 MHz supply ripple to the output CM: 100 mV of ripple (brief's aggressor) must move the output CM < 3 mV so the switches' charge injection stays signal-independent; the differential PSRR is set by mismatch and is x_psrr_dm_db in Monte Carlo
- `opamp_vos_mv`: revised (was +/-6 mV from an assumed A_VT ~ 5 mV um): the kit's pfet_01v8_lvt mismatch coefficient in its model file is 10.9 mV um per device; the input pair XM1A/XM1B, 8 x W6/L0.6 = 28.8 um2 per side, gives sigma(dVT) = sqrt(2) x 10.9/sqrt(28.8) = 2.87 mV; 3 sigma = 8.6 mV. The loads XM5 (referred by gm5/gm1 ~ 0.5) add to the measured sigma; an offset of 8.6 mV is 0.7 uA at the S/H input (12.5 k), a fixed error removed by the differential S/H
- `opamp_slew_vus`: added: the op-amp output drives the S/H's held gate (hold mirror nfet_01v8_lvt W5/L2, 20..60 uA): measured Vgs(60 uA) - Vgs(20 uA) = 0.197 V tt, 0.233 V ss 85 C, 0.159 V ff per side, so the bench steps vod by 0.5 V (>= 0.47 V differential at ss); at 100 V/us that takes 5 ns, leaving the rest of the phase for linear settling. Hand: stage 2 limits, I7/CL = 130 uA/2 pF = 65 V/us per side = 130 V/us differential; stage 1: I0/Cc = 60 uA/0.2 pF = 300 V/us
- `opamp_settle_ns`: added: the op-amp must settle to 1 % inside the 25 ns phase with ~10 ns left for the hold transistor (brief: 1 % in 22 ns for the S/H): slew ~5 ns for the 0.5 V held-gate step (opamp_slew_vus) plus 4.6 tau, tau = 1/(2 pi f_T) with f_T ~ 100 MHz of the loop -> 7 ns
- `opamp_noise_nv`: added: input-referred density of the closed gain -1 stage, resistors included: four 12.5 k resistors give sqrt(4) x 14.4 = 29 nV/rtHz at 27 C; the op-amp (gm1 ~ 0.45 mS per side: 4kT x 2/3 / gm1 x 2 -> ~ 8 nV/rtHz, plus loads) adds little; 60 nV/rtHz leaves room for the 85 C corner and flicker
- `opamp_noise_int_uv`: added: the op-amp's own share of the integrated differential output noise (1 kHz..1 GHz) in the gain -1 bench: the bench subtracts the four 12.5 k V/I resistors' share, 4 x 4kTR |H|^2 integrated with the measured closed-loop |H| and the kit resistor's value at the corner (~320..360 uV by themselves, which no op-amp could bring under 300 uV). The op-amp's share must stay below the S/H kT/C floor scaled to the output: 2 x 91 uV (both held caps, brief) -> ~ 130 uV per side; the op-amp's noise reaching the held gate is band-limited by the S/H loop, so its own wideband figure may be ~ 2x that: 300 uV
- `opamp_cmhold_gm_db`: added: CM loop gain margin in the S/H's hold configuration (inputs floating on the 0.5 pF hold caps: ~0.85 of the output CM returns to the inputs, against 0.5 through opamp_cmfb's resistors; outputs on the mirror gates and sh_core's 2 pF gate load). On the bare gates the loop is short of gain margin, not phase: |T| stays near 1 above its crossing while the phase falls to -180 (the Rz zero lifts the CM path too). 6 dB (|T| <= 0.5 at -180 deg) bounds the closed-loop CM peaking to ~6 dB; the switch-off kick (~1 mV CM on the held gates) then rings down within a few periods, and its residue through the mirrors' gm mismatch at +FS (~0.2 mS) stays well inside the +/-200 nA droop and +/-400 nA pedestal rows
- `sh_gain_err_pct`: added: held differential output over sampled differential input at +/-FS, minus 1. Systematic part ~0: the integrator loop has no static error and M1/M2 see the same Vds (x and the output both at VCM). Mismatch: slope error = dVt x dgm/dI (~0.6 gm/I = 6.5 /V in moderate inversion at 40 uA) = 1.1 %, plus beta mismatch ~0.5 % -> sigma 1.2 %, 3 sigma 3.6 %; 5 % passes that and fails M2 widened 20 % (+20 %)
- `sh_offset_na`: added: held differential output at zero input. Mismatch: M1/M2 dVt x gm = 1.71 mV x 0.45 mS = 0.77 uA per side, pfet sources MPX/MPO (W 24 L 1, 1.56 mV x 0.25 mS) 0.39 uA per side -> 0.86 uA per side, x sqrt(2) differential = 1.2 uA sigma, 3 sigma 3.7 uA (9 % of the 40 uA differential full scale); a fixed error the system trims, not a distortion
- `sh_hold_settle_ns`: added: the switch-off kick (VCM-biased switch charge and clock feedthrough, cancelled to first order by the dummies and the balanced pair, leaves a CM gate kick that gm1a - gm1b turns differential) must be back inside the 1 % band within 5 ns so that the next stage, sampling during this hold, has 20 ns of the 25 ns phase
- `sh_pedestal_na`: added: hold step at +FS = 1 % of the 40 uA differential full scale. Hand: Q = W L Cox (Vgs - Vt)/2 = 0.63 fC, dV = Q/C = 1.0 mV on each held gate, common mode; its differential part is the gm mismatch at +FS (gm at 60 vs 20 uA, ~0.5 x 0.45 mS x 1 mV ~ 0.2 uA) before the dummies take back their half -> < 0.4 uA
- `sh_droop_na`: added: change of the held differential output over one hold phase (8 ns after the edge to its end). Leakage of the floating op-amp inputs (pfet gates, off switch at Vds ~ 0) is < 1 pA, i.e. < 0.05 mV/us on 0.5 pF; what remains is the tail of the switch-off recovery: 0.5 % of full scale
- `sh_mc_settle_ns`: added: the brief's settling row per mismatch run (tt_mm): mismatch moves gm1 by < 1 %, so tau = C/gm1 and the 1 % time barely move
- `sh_sndr_db`: added: SNDR of the same coherent record; the transient has no device noise, so this is distortion plus numerical error only and must at least match the brief's THD figure; thermal noise is judged by sh_noise_na
- `sh_pattern_err_pct`: added: every stored value read back within 1 % of the 40 uA differential full scale: settling of the worst 2 FS jump within the phase (tau ~ 2 ns, 22 ns -> < 0.1 %), gain error ~0.2 %, pedestal + droop ~0.3 % (hand); mismatch offset is a fixed error judged by sh_offset_na
- `sh_pattern_nvals`: added: the 20 written values (zero, +/-FS alternating, halves, 11 pseudo-random) all read back within the stated 1 %; the brief asks >= 16
- `sh_noise_na`: added: rms differential noise of the held value must keep SNR >= 50 dB at full scale (28.3 uA rms / 10^(50/20) = 89 nA), so noise does not spend the THD budget. Hand kT/C with channel-noise shaping: gm2 sqrt(2 kT/C (2/3)(1 + gmp/gm1)) = 48 nA at tt 27 C (x_hand_na)
- `sh_noise_ratio`: added: simulated over hand (kT/C shaped by M1 and source channel noise); above 1 the op-amp's own noise, which the hand figure leaves out; 3x bounds it at twice the sampled thermal noise
- `vcm_v`: added: docs/hand.md (hand sh) sets VCM = 0.5 V at 1.5 V: at VDD = 1.35 V the VCM-biased switch needs VCM <= 0.5 V for 0.2 V overdrive (hand: 0.45 V gives 0.26 V), and the pMOS input pair's tail keeps its headroom; VDD/3 gives 0.45..0.55 V over 1.35..1.65 V, +/-10 mV allowed for the divider's mismatch and ends
- `vcm_ratio_pct`: added: VCM tracks VDD/3 within 1 % of VDD: the ratio comes from three identical res_xhigh_po units (matching, not sheet resistance), so it holds at every corner
- `vi_gm_us`: added: 1/R = 80 uS; the kit model's body tc1 = -1.47e-3 - 5e-7 rs (rs = 2 kohm/sq) = -2.47e-3/K, tc2 = 2.7e-6 moves R by +17 % at -40 C and -14 % at 85 C (hand vi): 80 uS -15 %/+17 %. ngspice drops tc on the kit's expression-valued body resistor, so the simulated figure barely moves; the limit is set by the model file
- `vi_fs_ua`: added: 20 uA at 0.25 V, tt 27 C; -15 % at -40 C from the same tc (17.1 uA) less 3 % for the resistor process spread the five FET corners do not move
- `vi_lin_pct`: added: deviation from the best line over +/-0.25 V; 0.1 % of full scale leaves THD margin far below -50 dB
- `vi_match_pct`: added: gm mismatch between the two sides per mismatch run. A gm mismatch turns dg/2*vd into common-mode current, which the balanced core's CMFB rejects, so it costs no distortion; 3 % keeps that CM error under 0.6 uA. Kit Pelgrom 4.64 %um/sqrt(WL) at W = 2.85, L = 17.4 um gives sigma = 0.93 % for the pair, so 3 sigma = 2.8 %
- `xo_buf_ua`: added: squaring buffer supply alone (self-biased NAND at its trip point + three inverters, 20 fF load): hand: crowbar ~15 uA + C V f = 0.1 pF x 1.5 V x 20 MHz = 3 uA
- `xo_drive_uw`: added: crystal drive level R1 Imot^2 / 2 at R1 = 100 ohm must stay under the CX2520SB's 100 uW maximum
- `xo_env_drift_ppm`: added: envelope growth per cycle of the run seeded at the searched equilibrium; the growth of a 20 % seed error is ~1e-4..1e-3 per cycle (tau = 2 L1 / (|Rneg| - R1) ~ 10^3 cycles), so +/-100 ppm/cycle puts the seed within a few % of the settled amplitude
- `xo_env_conv_pct`: added: the run seeded 20 % low grows back; the zero of the growth line through both runs is the amplitude it converges to, within 3 % of the seeded one (a stable equilibrium, not a marginal one)
- `xo_jitter_ps`: added: rms period jitter from the block's white noise; hand: kT/C on the 16 pF output node (16 uV) over the sine slope at xout (~0.5 V x 2 pi 20 MHz) gives ~0.3 ps; 10 ps keeps aperture jitter for a 1 MHz full-scale input at SNR -20log(2 pi f sigma) = 84 dB, far above the kT/C-limited hold
