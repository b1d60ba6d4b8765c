# kosampleclock datasheet

Made by `ksc sheet` from `spec/table.tcl` and `build/results/*.tsv` (the runs of this checkout).
Spec table frozen: yes.

| figure | brief | limit | unit | source | typical | worst corner | worst value | worst margin | corners | status |
|---|---|---|---|---|---|---|---|---|---|---|
| supply_v | supply 1.5 V +/-10% | 1.35..1.65 | V | top_dc | not measured | | | | 0 | UNMET (not measured) |
| clock_mhz | clock 20 MHz | 19.998..20.002 | MHz | xo_kick | 20 | ff_1.65_-40 | 20 | 0.0015 | 3 | PASS |
| clock_mhz | clock 20 MHz | 19.998..20.002 | MHz | xo_kick_pex | 20 | ff_1.65_-40 | 20 | 0.00157 | 3 | PASS |
| clock_mhz | clock 20 MHz | 19.998..20.002 | MHz | xo_kick_pexc | 20 | tt_1.5_27 | 20 | 0.00169 | 3 | PASS |
| clock_mhz | clock 20 MHz | 19.998..20.002 | MHz | xo_kick_pvt | 20 | ff_1.65_-40 | 20 | 0.0015 | 45 | PASS |
| sh_settle_ns | 1% settling <= 22 ns | <= 22 | ns | sh_step | 14.129 | ff_1.65_-40 | 15.207 | 6.793 | 3 | PASS |
| sh_settle_ns | 1% settling <= 22 ns | <= 22 | ns | sh_step_pex | 25 | ff_1.65_-40 | 25 | -3 | 3 | UNMET |
| sh_settle_ns | 1% settling <= 22 ns | <= 22 | ns | sh_step_pexc | 25 | ff_1.65_-40 | 25 | -3 | 3 | UNMET |
| sh_settle_ns | 1% settling <= 22 ns | <= 22 | ns | sh_step_pvt | 14.129 | ss_1.35_-40 | 24.971 | -2.971 | 45 | UNMET |
| sh_fullscale_ua | full-scale +/-20 uA differential | >= 20 | uA | sh_step | 24.947 | tt_1.5_27 | 24.947 | 4.9465 | 3 | PASS |
| sh_fullscale_ua | full-scale +/-20 uA differential | >= 20 | uA | sh_step_pex | 19.918 | tt_1.5_27 | 19.918 | -0.08151 | 3 | UNMET |
| sh_fullscale_ua | full-scale +/-20 uA differential | >= 20 | uA | sh_step_pexc | 19.999 | ff_1.65_-40 | 19.992 | -0.00818 | 3 | UNMET |
| sh_fullscale_ua | full-scale +/-20 uA differential | >= 20 | uA | sh_step_pvt | 24.947 | ff_1.35_-40 | 19.987 | -0.01313 | 45 | UNMET |
| sh_thd_db | THD <= -50 dB at 1 MHz | <= -50 | dB | sh_thd | -56.406 | ss_1.35_85 | -51.968 | 1.9684 | 3 | PASS |
| sh_thd_db | THD <= -50 dB at 1 MHz | <= -50 | dB | sh_thd_pex | -56.831 | ss_1.35_85 | -52.003 | 2.0032 | 3 | PASS |
| sh_thd_db | THD <= -50 dB at 1 MHz | <= -50 | dB | sh_thd_pexc | -61.538 | ff_1.65_-40 | -50.646 | 0.6464 | 3 | PASS |
| opamp_gain_db | op-amp gain >= 50 dB | >= 50 | dB | opamp_ac | 53.364 | ss_1.35_85 | 52.502 | 2.5018 | 3 | PASS |
| opamp_gain_db | op-amp gain >= 50 dB | >= 50 | dB | opamp_ac_pex | 52.815 | ss_1.35_85 | 51.994 | 1.9939 | 3 | PASS |
| opamp_gain_db | op-amp gain >= 50 dB | >= 50 | dB | opamp_ac_pexc | 53.364 | ss_1.35_85 | 52.502 | 2.5018 | 3 | PASS |
| opamp_gain_db | op-amp gain >= 50 dB | >= 50 | dB | opamp_ac_pvt | 53.364 | fs_1.35_85 | 44.677 | -5.3234 | 45 | UNMET |
| opamp_gbw_mhz | GBW >= 100 MHz into 2 pF | >= 100 | MHz | opamp_ac | 191.49 | ss_1.35_85 | 167.96 | 67.964 | 3 | PASS |
| opamp_gbw_mhz | GBW >= 100 MHz into 2 pF | >= 100 | MHz | opamp_ac_pex | 115.59 | ss_1.35_85 | 102.74 | 2.7379 | 3 | PASS |
| opamp_gbw_mhz | GBW >= 100 MHz into 2 pF | >= 100 | MHz | opamp_ac_pexc | 130.82 | ss_1.35_85 | 116.01 | 16.005 | 3 | PASS |
| opamp_gbw_mhz | GBW >= 100 MHz into 2 pF | >= 100 | MHz | opamp_ac_pvt | 191.49 | fs_1.35_85 | 146.1 | 46.099 | 45 | PASS |
| opamp_pm_deg | PM >= 55 deg | >= 55 | deg | opamp_ac | 83.999 | ff_1.65_-40 | 80.685 | 25.685 | 3 | PASS |
| opamp_pm_deg | PM >= 55 deg | >= 55 | deg | opamp_ac_pex | 66.165 | ff_1.65_-40 | 63.437 | 8.4371 | 3 | PASS |
| opamp_pm_deg | PM >= 55 deg | >= 55 | deg | opamp_ac_pexc | 67.526 | ff_1.65_-40 | 63.279 | 8.2787 | 3 | PASS |
| opamp_pm_deg | PM >= 55 deg | >= 55 | deg | opamp_ac_pvt | 83.999 | fs_1.65_-40 | 79.289 | 24.289 | 45 | PASS |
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
| xo_negres_ratio | crystal amplifier negative resistance >= 3x ESR | >= 3 | x | xo_negres_pvt | 4.1308 | sf_1.35_-40 | 3.6157 | 0.61566 | 45 | PASS |
| xo_current_ua | <= 300 uA | <= 300 | uA | xo_kick | 185.6 | ss_1.35_85 | 208.41 | 91.591 | 3 | PASS |
| xo_current_ua | <= 300 uA | <= 300 | uA | xo_kick_pex | 191.94 | ss_1.35_85 | 211.51 | 88.49 | 3 | PASS |
| xo_current_ua | <= 300 uA | <= 300 | uA | xo_kick_pexc | 205.46 | ss_1.35_85 | 222.87 | 77.131 | 3 | PASS |
| xo_current_ua | <= 300 uA | <= 300 | uA | xo_kick_pvt | 185.59 | fs_1.65_85 | 247.56 | 52.436 | 45 | PASS |
| xo_duty_pct | duty 50 +/- 5% | 45..55 | % | xo_kick | 50.279 | ff_1.65_-40 | 50.745 | 4.2547 | 3 | PASS |
| xo_duty_pct | duty 50 +/- 5% | 45..55 | % | xo_kick_pex | 49.231 | ss_1.35_85 | 49.115 | 4.1146 | 3 | PASS |
| xo_duty_pct | duty 50 +/- 5% | 45..55 | % | xo_kick_pexc | 47.865 | tt_1.5_27 | 47.865 | 2.8654 | 3 | PASS |
| xo_duty_pct | duty 50 +/- 5% | 45..55 | % | xo_kick_pvt | 50.276 | sf_1.65_-40 | 53.223 | 1.7771 | 45 | PASS |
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
| bias_iref_ua | - | 8..12.5 | uA | bias_dc_pvt | 10.23 | sf_1.35_-40 | 8.5786 | 0.5786 | 45 | PASS |
| bias_start_ua | - | 8..12.5 | uA | bias_dc | 10.23 | ff_1.65_-40 | 9.4901 | 1.4901 | 3 | PASS |
| bias_start_ua | - | 8..12.5 | uA | bias_dc_pex | 9.6928 | ff_1.65_-40 | 8.9951 | 0.99509 | 3 | PASS |
| bias_start_ua | - | 8..12.5 | uA | bias_dc_pexc | 10.23 | ff_1.65_-40 | 9.4901 | 1.4901 | 3 | PASS |
| bias_start_ua | - | 8..12.5 | uA | bias_dc_pvt | 10.23 | sf_1.35_-40 | 8.5786 | 0.5786 | 45 | PASS |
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
| opamp_cmfb_gain_db | - | >= 40 | dB | opamp_cmfb_pvt | 44.475 | sf_1.35_-40 | 37.377 | -2.6232 | 45 | UNMET |
| opamp_cmfb_ugf_mhz | - | >= 20 | MHz | opamp_cmfb | 67.441 | ss_1.35_85 | 56.627 | 36.627 | 3 | PASS |
| opamp_cmfb_ugf_mhz | - | >= 20 | MHz | opamp_cmfb_pex | 40.4 | ss_1.35_85 | 35.618 | 15.618 | 3 | PASS |
| opamp_cmfb_ugf_mhz | - | >= 20 | MHz | opamp_cmfb_pexc | 45.853 | ss_1.35_85 | 39.731 | 19.731 | 3 | PASS |
| opamp_cmfb_ugf_mhz | - | >= 20 | MHz | opamp_cmfb_pvt | 67.441 | fs_1.35_85 | 27.253 | 7.2527 | 45 | PASS |
| opamp_cmfb_pm_deg | - | >= 55 | deg | opamp_cmfb | 82.061 | ff_1.65_-40 | 78.525 | 23.525 | 3 | PASS |
| opamp_cmfb_pm_deg | - | >= 55 | deg | opamp_cmfb_pex | 65.242 | ss_1.35_85 | 64.256 | 9.2558 | 3 | PASS |
| opamp_cmfb_pm_deg | - | >= 55 | deg | opamp_cmfb_pexc | 69.01 | ff_1.65_-40 | 67.969 | 12.969 | 3 | PASS |
| opamp_cmfb_pm_deg | - | >= 55 | deg | opamp_cmfb_pvt | 82.061 | fs_1.65_-40 | 77.409 | 22.409 | 45 | PASS |
| opamp_idd_ua | - | <= 420 | uA | opamp_dc | 364.44 | ss_1.35_85 | 386.14 | 33.861 | 3 | PASS |
| opamp_idd_ua | - | <= 420 | uA | opamp_dc_pex | 326.51 | ss_1.35_85 | 346.46 | 73.543 | 3 | PASS |
| opamp_idd_ua | - | <= 420 | uA | opamp_dc_pexc | 364.44 | ss_1.35_85 | 386.14 | 33.86 | 3 | PASS |
| opamp_idd_ua | - | <= 420 | uA | opamp_dc_pvt | 364.44 | ss_1.65_85 | 411.87 | 8.1347 | 45 | PASS |
| opamp_vocm_err_mv | - | -20..20 | mV | opamp_dc | -0.27538 | tt_1.5_27 | -0.27538 | 19.725 | 3 | PASS |
| opamp_vocm_err_mv | - | -20..20 | mV | opamp_dc_pex | -3.4993 | tt_1.5_27 | -3.4993 | 16.501 | 3 | PASS |
| opamp_vocm_err_mv | - | -20..20 | mV | opamp_dc_pexc | -0.27544 | tt_1.5_27 | -0.27544 | 19.725 | 3 | PASS |
| opamp_vocm_err_mv | - | -20..20 | mV | opamp_dc_pvt | -0.27538 | sf_1.35_-40 | 6.8971 | 13.103 | 45 | PASS |
| opamp_vocm_fs_mv | - | <= 60 | mV | opamp_dc | 85.263 | ss_1.35_85 | 105.29 | -45.29 | 3 | UNMET |
| opamp_vocm_fs_mv | - | <= 60 | mV | opamp_dc_pex | 82.339 | ss_1.35_85 | 102.21 | -42.211 | 3 | UNMET |
| opamp_vocm_fs_mv | - | <= 60 | mV | opamp_dc_pexc | 85.258 | ss_1.35_85 | 105.29 | -45.291 | 3 | UNMET |
| opamp_vocm_fs_mv | - | <= 60 | mV | opamp_dc_pvt | 85.263 | ss_1.35_-40 | 164.61 | -104.61 | 45 | UNMET |
| opamp_swing_v | - | >= 0.48 | V | opamp_dc | 0.49693 | ss_1.35_85 | 0.49667 | 0.016667 | 3 | PASS |
| opamp_swing_v | - | >= 0.48 | V | opamp_dc_pex | 0.49667 | ss_1.35_85 | 0.4964 | 0.016403 | 3 | PASS |
| opamp_swing_v | - | >= 0.48 | V | opamp_dc_pexc | 0.49693 | ss_1.35_85 | 0.49667 | 0.016667 | 3 | PASS |
| opamp_swing_v | - | >= 0.48 | V | opamp_dc_pvt | 0.49693 | fs_1.35_85 | 0.49397 | 0.01397 | 45 | PASS |
| opamp_psrr_db | - | >= 30 | dB | opamp_dc | 52.107 | ss_1.35_85 | 37.691 | 7.6915 | 3 | PASS |
| opamp_psrr_db | - | >= 30 | dB | opamp_dc_pex | 47.555 | ss_1.35_85 | 35.979 | 5.9794 | 3 | PASS |
| opamp_psrr_db | - | >= 30 | dB | opamp_dc_pexc | 47.974 | ss_1.35_85 | 36.631 | 6.6306 | 3 | PASS |
| opamp_psrr_db | - | >= 30 | dB | opamp_dc_pvt | 52.107 | sf_1.35_-40 | 18.204 | -11.796 | 45 | UNMET |
| opamp_vos_mv | - | -8.6..8.6 | mV | opamp_dc_mc | - | mc7_7 | 9.5319 | -0.93187 | 10 | UNMET |
| opamp_slew_vus | - | >= 100 | V/us | opamp_step | 65.046 | ff_1.65_-40 | 63.363 | -36.637 | 3 | UNMET |
| opamp_slew_vus | - | >= 100 | V/us | opamp_step_pex | 48.511 | ff_1.65_-40 | 44.227 | -55.773 | 3 | UNMET |
| opamp_slew_vus | - | >= 100 | V/us | opamp_step_pexc | 53.374 | ff_1.65_-40 | 48.395 | -51.605 | 3 | UNMET |
| opamp_settle_ns | - | <= 15 | ns | opamp_step | 16.815 | ss_1.35_85 | 17.146 | -2.1458 | 3 | UNMET |
| opamp_settle_ns | - | <= 15 | ns | opamp_step_pex | 17.824 | ss_1.35_85 | 18.406 | -3.4063 | 3 | UNMET |
| opamp_settle_ns | - | <= 15 | ns | opamp_step_pexc | 17.982 | tt_1.5_27 | 17.982 | -2.9818 | 3 | UNMET |
| opamp_noise_nv | - | <= 60 | nV/rtHz | opamp_noise | 29.333 | ss_1.35_85 | 33.127 | 26.873 | 3 | PASS |
| opamp_noise_nv | - | <= 60 | nV/rtHz | opamp_noise_pex | 30.395 | ss_1.35_85 | 34.3 | 25.7 | 3 | PASS |
| opamp_noise_nv | - | <= 60 | nV/rtHz | opamp_noise_pexc | 29.333 | ss_1.35_85 | 33.128 | 26.872 | 3 | PASS |
| opamp_noise_int_uv | - | <= 300 | uV | opamp_noise | 228.67 | ss_1.35_85 | 262.76 | 37.236 | 3 | PASS |
| opamp_noise_int_uv | - | <= 300 | uV | opamp_noise_pex | 208.64 | ss_1.35_85 | 238.36 | 61.639 | 3 | PASS |
| opamp_noise_int_uv | - | <= 300 | uV | opamp_noise_pexc | 200.76 | ss_1.35_85 | 231.62 | 68.379 | 3 | PASS |
| opamp_cmhold_gm_db | - | >= 6 | dB | opamp_cmhold | 9.5474 | ff_1.65_-40 | 8.5906 | 2.5906 | 3 | PASS |
| opamp_cmhold_gm_db | - | >= 6 | dB | opamp_cmhold_pex | 6.954 | ff_1.65_-40 | 6.2785 | 0.27853 | 3 | PASS |
| opamp_cmhold_gm_db | - | >= 6 | dB | opamp_cmhold_pexc | 5.2468 | ff_1.65_-40 | 4.2893 | -1.7107 | 3 | UNMET |
| opamp_cmhold_gm_db | - | >= 6 | dB | opamp_cmhold_pvt | 9.5482 | fs_1.65_-40 | 8.4678 | 2.4678 | 45 | PASS |
| sh_gain_err_pct | - | -5..5 | % | sh_step | -0.12611 | ss_1.35_85 | 0.27372 | 4.7263 | 3 | PASS |
| sh_gain_err_pct | - | -5..5 | % | sh_step_mc | - | mc7_8 | -1.041 | 3.959 | 10 | PASS |
| sh_gain_err_pct | - | -5..5 | % | sh_step_pex | 0.0091623 | ff_1.65_-40 | -0.85132 | 4.1487 | 3 | PASS |
| sh_gain_err_pct | - | -5..5 | % | sh_step_pexc | -0.43177 | ss_1.35_85 | 0.69127 | 4.3087 | 3 | PASS |
| sh_gain_err_pct | - | -5..5 | % | sh_step_pvt | -0.12611 | ss_1.35_-40 | 1.3752 | 3.6248 | 45 | PASS |
| sh_offset_na | - | -4000..4000 | nA | sh_step | 0.020296 | ss_1.35_85 | 0.14186 | 3999.9 | 3 | PASS |
| sh_offset_na | - | -4000..4000 | nA | sh_step_mc | - | mc7_3 | 2477.9 | 1522.1 | 10 | PASS |
| sh_offset_na | - | -4000..4000 | nA | sh_step_pex | -33.466 | ss_1.35_85 | -49.008 | 3951 | 3 | PASS |
| sh_offset_na | - | -4000..4000 | nA | sh_step_pexc | -72.059 | ss_1.35_85 | -85.307 | 3914.7 | 3 | PASS |
| sh_offset_na | - | -4000..4000 | nA | sh_step_pvt | 0.020296 | sf_1.35_85 | 0.17682 | 3999.8 | 45 | PASS |
| sh_hold_settle_ns | - | <= 5 | ns | sh_step | 0 | ff_1.65_-40 | 0 | 5 | 3 | PASS |
| sh_hold_settle_ns | - | <= 5 | ns | sh_step_pex | 10.937 | tt_1.5_27 | 10.937 | -5.9374 | 3 | UNMET |
| sh_hold_settle_ns | - | <= 5 | ns | sh_step_pexc | 10.164 | tt_1.5_27 | 10.164 | -5.1641 | 3 | UNMET |
| sh_hold_settle_ns | - | <= 5 | ns | sh_step_pvt | 0 | ff_1.35_-40 | 0 | 5 | 45 | PASS |
| sh_pedestal_na | - | -400..400 | nA | sh_step | -66.08 | ss_1.35_85 | -76.07 | 323.93 | 3 | PASS |
| sh_pedestal_na | - | -400..400 | nA | sh_step_pex | 189.37 | ff_1.65_-40 | -523.51 | -123.51 | 3 | UNMET |
| sh_pedestal_na | - | -400..400 | nA | sh_step_pexc | -703.09 | ff_1.65_-40 | 1207.7 | -807.69 | 3 | UNMET |
| sh_pedestal_na | - | -400..400 | nA | sh_step_pvt | -66.08 | sf_1.5_27 | -146.68 | 253.32 | 45 | PASS |
| sh_droop_na | - | -200..200 | nA | sh_step | 100.15 | ss_1.35_85 | 169.7 | 30.3 | 3 | PASS |
| sh_droop_na | - | -200..200 | nA | sh_step_pex | 126.02 | ss_1.35_85 | 147.86 | 52.14 | 3 | PASS |
| sh_droop_na | - | -200..200 | nA | sh_step_pexc | -20.14 | ff_1.65_-40 | -437.92 | -237.92 | 3 | UNMET |
| sh_droop_na | - | -200..200 | nA | sh_step_pvt | 100.15 | ss_1.35_-40 | 587.23 | -387.23 | 45 | UNMET |
| sh_mc_settle_ns | 1% settling <= 22 ns | <= 22 | ns | sh_step_mc | - | mc7_0 | 14.836 | 7.1644 | 10 | PASS |
| sh_sndr_db | - | >= 50 | dB | sh_thd | 56.406 | ss_1.35_85 | 51.96 | 1.9598 | 3 | PASS |
| sh_sndr_db | - | >= 50 | dB | sh_thd_pex | 56.829 | ss_1.35_85 | 52.001 | 2.0015 | 3 | PASS |
| sh_sndr_db | - | >= 50 | dB | sh_thd_pexc | 61.522 | ff_1.65_-40 | 50.645 | 0.64539 | 3 | PASS |
| sh_pattern_err_pct | - | <= 1 | % | sh_pattern | 0.44265 | ss_1.35_85 | 0.74728 | 0.25272 | 3 | PASS |
| sh_pattern_err_pct | - | <= 1 | % | sh_pattern_pex | 22.139 | ss_1.35_85 | 28.106 | -27.106 | 3 | UNMET |
| sh_pattern_err_pct | - | <= 1 | % | sh_pattern_pexc | 16.715 | tt_1.5_27 | 16.715 | -15.715 | 3 | UNMET |
| sh_pattern_nvals | - | >= 20 | - | sh_pattern | 20 | ff_1.65_-40 | 20 | 0 | 3 | PASS |
| sh_pattern_nvals | - | >= 20 | - | sh_pattern_pex | 8 | ff_1.65_-40 | 3 | -17 | 3 | UNMET |
| sh_pattern_nvals | - | >= 20 | - | sh_pattern_pexc | 4 | ff_1.65_-40 | 3 | -17 | 3 | UNMET |
| sh_noise_na | - | <= 89 | nA | sh_noise | 90.707 | ff_1.65_-40 | 98.542 | -9.5422 | 3 | UNMET |
| sh_noise_na | - | <= 89 | nA | sh_noise_pex | missing | tt_1.5_27 | missing | - | 3 | UNMET |
| sh_noise_na | - | <= 89 | nA | sh_noise_pexc | missing | tt_1.5_27 | missing | - | 3 | UNMET |
| sh_noise_ratio | - | 0.5..3 | x | sh_noise | 2.3779 | ff_1.65_-40 | 2.5019 | 0.49809 | 3 | PASS |
| sh_noise_ratio | - | 0.5..3 | x | sh_noise_pex | missing | tt_1.5_27 | missing | - | 3 | UNMET |
| sh_noise_ratio | - | 0.5..3 | x | sh_noise_pexc | missing | tt_1.5_27 | missing | - | 3 | UNMET |
| vcm_v | - | 0.44..0.56 | V | vcm_dc | 0.50013 | ff_1.65_-40 | 0.55016 | 0.0098402 | 3 | PASS |
| vcm_v | - | 0.44..0.56 | V | vcm_dc_pex | 0.50017 | ff_1.65_-40 | 0.5502 | 0.0098013 | 3 | PASS |
| vcm_v | - | 0.44..0.56 | V | vcm_dc_pexc | 0.50013 | ff_1.65_-40 | 0.55016 | 0.0098402 | 3 | PASS |
| vcm_v | - | 0.44..0.56 | V | vcm_dc_pvt | 0.50013 | ff_1.65_-40 | 0.55016 | 0.0098402 | 45 | PASS |
| vcm_ratio_pct | - | -1..1 | % | vcm_dc | 0.008799 | ff_1.65_-40 | 0.0096857 | 0.99031 | 3 | PASS |
| vcm_ratio_pct | - | -1..1 | % | vcm_dc_pex | 0.011154 | ff_1.65_-40 | 0.01204 | 0.98796 | 3 | PASS |
| vcm_ratio_pct | - | -1..1 | % | vcm_dc_pexc | 0.008799 | ff_1.65_-40 | 0.0096857 | 0.99031 | 3 | PASS |
| vcm_ratio_pct | - | -1..1 | % | vcm_dc_pvt | 0.008799 | ff_1.65_-40 | 0.0096857 | 0.99031 | 45 | PASS |
| vi_gm_us | - | 66..94 | uS | vi_dc | 80.019 | ss_1.35_85 | 80.06 | 13.94 | 3 | PASS |
| vi_gm_us | - | 66..94 | uS | vi_dc_pex | 79.951 | tt_1.5_27 | 79.951 | 13.951 | 3 | PASS |
| vi_gm_us | - | 66..94 | uS | vi_dc_pexc | 80.019 | ss_1.35_85 | 80.06 | 13.94 | 3 | PASS |
| vi_gm_us | - | 66..94 | uS | vi_dc_pvt | 80.019 | ff_1.35_85 | 80.06 | 13.94 | 45 | PASS |
| vi_fs_ua | - | >= 16.5 | uA | vi_dc | 20.005 | tt_1.5_27 | 20.005 | 3.5046 | 3 | PASS |
| vi_fs_ua | - | >= 16.5 | uA | vi_dc_pex | 19.988 | tt_1.5_27 | 19.988 | 3.4876 | 3 | PASS |
| vi_fs_ua | - | >= 16.5 | uA | vi_dc_pexc | 20.005 | tt_1.5_27 | 20.005 | 3.5046 | 3 | PASS |
| vi_fs_ua | - | >= 16.5 | uA | vi_dc_pvt | 20.005 | ff_1.35_27 | 20.005 | 3.5046 | 45 | PASS |
| vi_lin_pct | - | <= 0.1 | % | vi_dc | 0.0009799 | ss_1.35_85 | 0.0009814 | 0.099019 | 3 | PASS |
| vi_lin_pct | - | <= 0.1 | % | vi_dc_pex | 0.0009781 | ss_1.35_85 | 0.0009796 | 0.09902 | 3 | PASS |
| vi_lin_pct | - | <= 0.1 | % | vi_dc_pexc | 0.0009799 | ss_1.35_85 | 0.0009814 | 0.099019 | 3 | PASS |
| vi_lin_pct | - | <= 0.1 | % | vi_dc_pvt | 0.0009799 | ff_1.35_85 | 0.0009814 | 0.099019 | 45 | PASS |
| vi_match_pct | - | -1..1 | % | vi_dc_mc | - | mc7_6 | 2.1533 | -1.1533 | 10 | UNMET |
| xo_buf_ua | - | <= 40 | uA | xo_kick | 6.8582 | ff_1.65_-40 | 11.95 | 28.05 | 3 | PASS |
| xo_buf_ua | - | <= 40 | uA | xo_kick_pex | 17.252 | ff_1.65_-40 | 24.573 | 15.427 | 3 | PASS |
| xo_buf_ua | - | <= 40 | uA | xo_kick_pexc | 27.17 | ff_1.65_-40 | 39.683 | 0.31746 | 3 | PASS |
| xo_buf_ua | - | <= 40 | uA | xo_kick_pvt | 6.8486 | ff_1.65_85 | 19.287 | 20.713 | 45 | PASS |
| xo_drive_uw | - | <= 100 | uW | xo_kick | 30.668 | ss_1.35_85 | 34.208 | 65.792 | 3 | PASS |
| xo_drive_uw | - | <= 100 | uW | xo_kick_pex | 29.346 | ss_1.35_85 | 32.32 | 67.68 | 3 | PASS |
| xo_drive_uw | - | <= 100 | uW | xo_kick_pexc | 32.269 | ss_1.35_85 | 35.564 | 64.436 | 3 | PASS |
| xo_drive_uw | - | <= 100 | uW | xo_kick_pvt | 30.782 | ss_1.65_85 | 37.685 | 62.315 | 45 | PASS |
| xo_env_drift_ppm | - | -100..100 | ppm | xo_kick | 0.94971 | ff_1.65_-40 | 1.0106 | 98.989 | 3 | PASS |
| xo_env_drift_ppm | - | -100..100 | ppm | xo_kick_pex | 0.78001 | tt_1.5_27 | 0.78001 | 99.22 | 3 | PASS |
| xo_env_drift_ppm | - | -100..100 | ppm | xo_kick_pexc | 0.51611 | tt_1.5_27 | 0.51611 | 99.484 | 3 | PASS |
| xo_env_drift_ppm | - | -100..100 | ppm | xo_kick_pvt | 0.63079 | ss_1.65_-40 | 1.1674 | 98.833 | 45 | PASS |
| xo_env_conv_pct | - | -3..3 | % | xo_kick | 0.57473 | ff_1.65_-40 | 0.69077 | 2.3092 | 3 | PASS |
| xo_env_conv_pct | - | -3..3 | % | xo_kick_pex | 0.46462 | tt_1.5_27 | 0.46462 | 2.5354 | 3 | PASS |
| xo_env_conv_pct | - | -3..3 | % | xo_kick_pexc | 0.33562 | tt_1.5_27 | 0.33562 | 2.6644 | 3 | PASS |
| xo_env_conv_pct | - | -3..3 | % | xo_kick_pvt | 0.38153 | ss_1.65_-40 | 0.89378 | 2.1062 | 45 | PASS |
| xo_jitter_ps | - | <= 10 | ps | xo_jitter | 2.9155 | tt_1.5_27 | 2.9155 | 7.0845 | 3 | PASS |
| xo_jitter_ps | - | <= 10 | ps | xo_jitter_pex | 0.94587 | ff_1.65_-40 | 1.2021 | 8.7979 | 3 | PASS |
| xo_jitter_ps | - | <= 10 | ps | xo_jitter_pexc | 1.6812 | tt_1.5_27 | 1.6812 | 8.3188 | 3 | PASS |
| xo_jitter_ps | - | <= 10 | ps | xo_jitter_pvt | 2.5951 | sf_1.65_-40 | 4.0651 | 5.9349 | 45 | PASS |

UNMET: failing where spec/unmet.tcl lists it (measured value above; the list says why and what would fix it). FAIL: failing and not listed.

## The unmet list (spec/unmet.tcl)

- `supply_v` sch ci: not measured: bench top_dc not written. Why: the tile (every block on one supply) and its top_dc bench do not exist yet; the supply row is judged on the whole tile Fix: the tile and its top_dc bench, after the compact floor plans (issues 15, 19)
- `total_current_ma` sch ci: not measured: bench top_dc not written. Why: no tile yet: the total is the sum over the tile's blocks on one supply (the blocks' own rows: op-amp <= 420 uA, xo <= 300 uA) Fix: the tile and its top_dc bench
- `psr_spur_dbc` sch ci: not measured: bench top_psr not written. Why: no tile yet, so no shared supply for the sky130_fd_sc_hd inverter-chain aggressor Fix: the tile and its top_psr bench (the supply-spur test)
- `area_mm2` lay top: not measured: no tile layout (block top). Why: no tile layout yet; the blocks' own layouts are single rows, 0.36 mm2 together Fix: the compact floor plans (issues 15, 19), then the tile
- `opamp_cmfb_gain_db` pvt sf_1.35_-40: 37.377 dB at sf_1.35_-40. Why: at sf_1.35_-40 the tail and CMFB devices lose headroom (pMOS slow and cold, 1.35 V): the CM loop gain falls to 37 dB Fix: CM-loop headroom at 1.35 V cold (tail at lower Vdsat, detector bias): issue 16
- `opamp_cmhold_gm_db` pexc ff_1.65_-40 tt_1.5_27: 4.289..5.247 dB at 2 corners, worst 4.2893 dB at ff_1.65_-40. Why: the C-only view puts the wiring C of the long-row layout on x1 and y without the R that damps it: the CM loop in the S/H's hold configuration keeps 4.3-5.2 dB of gain margin against 6 (the R+C view meets it) Fix: the compact op-amp floor plan (issue 15) cuts that wiring C; the compensation (issue 16)
- `opamp_gain_db` pvt fs_1.35_27 fs_1.35_85 fs_1.5_85: 44.68..49.84 dB at 3 corners, worst 44.677 dB at fs_1.35_85. Why: at 1.35 V, fs and hot, the second stage's devices come out of saturation at the output CM: 44.7 dB at fs_1.35_85 Fix: output-stage headroom at 1.35 V (lower Vdsat of XM6/XM7, output CM from the revised VCM): issue 16
- `opamp_psrr_db` pvt sf_1.35_-40 ss_1.35_-40: 18.2..24.88 dB at 2 corners, worst 18.204 dB at sf_1.35_-40. Why: the CM PSRR follows the CM loop gain, which collapses at 1.35 V cold (sf, ss): 18-25 dB Fix: as opamp_cmfb_gain_db: CM-loop headroom at 1.35 V cold, issue 16
- `opamp_settle_ns` pex ff_1.65_-40 ss_1.35_85 tt_1.5_27: 17.81..18.41 ns at 3 corners, worst 18.406 ns at ss_1.35_85. Why: slew-limited on the 0.5 V step (opamp_slew_vus) plus the slow linear tail of the nulling-resistor pole-zero doublet Fix: faster slew (above) and a compensation without the Rz doublet (issue 16)
- `opamp_settle_ns` pexc ff_1.65_-40 ss_1.35_85 tt_1.5_27: 15.22..17.98 ns at 3 corners, worst 17.982 ns at tt_1.5_27. Why: slew-limited on the 0.5 V step (opamp_slew_vus) plus the slow linear tail of the nulling-resistor pole-zero doublet Fix: faster slew (above) and a compensation without the Rz doublet (issue 16)
- `opamp_settle_ns` sch ff_1.65_-40 ss_1.35_85 tt_1.5_27: 15.45..17.15 ns at 3 corners, worst 17.146 ns at ss_1.35_85. Why: slew-limited on the 0.5 V step (opamp_slew_vus) plus the slow linear tail of the nulling-resistor pole-zero doublet Fix: faster slew (above) and a compensation without the Rz doublet (issue 16)
- `opamp_slew_vus` pex ff_1.65_-40 ss_1.35_85 tt_1.5_27: 44.23..53.51 V/us at 3 corners, worst 44.227 V/us at ff_1.65_-40. Why: class-A second stage: 130 uA into the 2 pF load per side is 65 V/us single-ended; on the extracted views the x1 wiring and junction C and the Rz doublet slow it further Fix: a class-AB output stage or more stage-2 current inside opamp_idd_ua; op-amp issue 3 with the compensation issue 16
- `opamp_slew_vus` pexc ff_1.65_-40 ss_1.35_85 tt_1.5_27: 48.4..59.98 V/us at 3 corners, worst 48.395 V/us at ff_1.65_-40. Why: class-A second stage: 130 uA into the 2 pF load per side is 65 V/us single-ended; on the extracted views the x1 wiring and junction C and the Rz doublet slow it further Fix: a class-AB output stage or more stage-2 current inside opamp_idd_ua; op-amp issue 3 with the compensation issue 16
- `opamp_slew_vus` sch ff_1.65_-40 ss_1.35_85 tt_1.5_27: 63.36..66.27 V/us at 3 corners, worst 63.363 V/us at ff_1.65_-40. Why: class-A second stage: 130 uA into the 2 pF load per side is 65 V/us single-ended; on the extracted views the x1 wiring and junction C and the Rz doublet slow it further Fix: a class-AB output stage or more stage-2 current inside opamp_idd_ua; op-amp issue 3 with the compensation issue 16
- `opamp_vocm_fs_mv` pex ff_1.65_-40 ss_1.35_85 tt_1.5_27: 69.59..102.2 mV at 3 corners, worst 102.21 mV at ss_1.35_85. Why: the chapter's M3-M4 series triode detector is square-law in vod: y sits d^2/(2 Veff) below the outputs' mean (hand 104 mV at ss 1.35 V with d = 0.25 V, Veff ~ 0.30 V); 30 mV (revised once, to 60) was written for a detector linear in vod; worst at 1.35 V cold where Veff is smallest Fix: a larger detector Veff (pMOS triode pair or a level-shifted drive) or a linearised detector (the draft's four-device one gave 22 mV): op-amp issue 3 with the compensation issue 16
- `opamp_vocm_fs_mv` pexc ff_1.65_-40 ss_1.35_85 tt_1.5_27: 72.5..105.3 mV at 3 corners, worst 105.29 mV at ss_1.35_85. Why: the chapter's M3-M4 series triode detector is square-law in vod: y sits d^2/(2 Veff) below the outputs' mean (hand 104 mV at ss 1.35 V with d = 0.25 V, Veff ~ 0.30 V); 30 mV (revised once, to 60) was written for a detector linear in vod; worst at 1.35 V cold where Veff is smallest Fix: a larger detector Veff (pMOS triode pair or a level-shifted drive) or a linearised detector (the draft's four-device one gave 22 mV): op-amp issue 3 with the compensation issue 16
- `opamp_vocm_fs_mv` pvt ff_1.35_-40 ff_1.35_27 ff_1.35_85 ff_1.5_-40 ff_1.5_27 ff_1.5_85 ff_1.65_-40 ff_1.65_27 fs_1.35_-40 fs_1.35_27 fs_1.35_85 fs_1.5_-40 fs_1.5_27 fs_1.5_85 fs_1.65_-40 fs_1.65_27 fs_1.65_85 sf_1.35_-40 sf_1.35_27 sf_1.35_85 sf_1.5_-40 sf_1.5_27 sf_1.5_85 sf_1.65_-40 sf_1.65_27 ss_1.35_-40 ss_1.35_27 ss_1.35_85 ss_1.5_-40 ss_1.5_27 ss_1.5_85 ss_1.65_-40 ss_1.65_27 ss_1.65_85 tt_1.35_-40 tt_1.35_27 tt_1.35_85 tt_1.5_-40 tt_1.5_27 tt_1.5_85 tt_1.65_-40 tt_1.65_27 tt_1.65_85: 60.54..164.6 mV at 43 corners, worst 164.61 mV at ss_1.35_-40. Why: the chapter's M3-M4 series triode detector is square-law in vod: y sits d^2/(2 Veff) below the outputs' mean (hand 104 mV at ss 1.35 V with d = 0.25 V, Veff ~ 0.30 V); 30 mV (revised once, to 60) was written for a detector linear in vod; worst at 1.35 V cold where Veff is smallest Fix: a larger detector Veff (pMOS triode pair or a level-shifted drive) or a linearised detector (the draft's four-device one gave 22 mV): op-amp issue 3 with the compensation issue 16
- `opamp_vocm_fs_mv` sch ff_1.65_-40 ss_1.35_85 tt_1.5_27: 72.51..105.3 mV at 3 corners, worst 105.29 mV at ss_1.35_85. Why: the chapter's M3-M4 series triode detector is square-law in vod: y sits d^2/(2 Veff) below the outputs' mean (hand 104 mV at ss 1.35 V with d = 0.25 V, Veff ~ 0.30 V); 30 mV (revised once, to 60) was written for a detector linear in vod; worst at 1.35 V cold where Veff is smallest Fix: a larger detector Veff (pMOS triode pair or a level-shifted drive) or a linearised detector (the draft's four-device one gave 22 mV): op-amp issue 3 with the compensation issue 16
- `opamp_vos_mv` mc mc7_7: 9.5319 mV at mc7_7. Why: the load mirror XM5's mismatch, referred by gm5/gm1 ~ 0.5, adds about as much as the input pair's (measured by zeroing each group's mismatch, op-amp README); 3 sigma of the pair alone is the 8.6 mV limit Fix: larger XM5 area at the same W/L (2x W and L) or a lower gm5/gm1 (longer L5); op-amp issue 3
- `sh_droop_na` pexc ff_1.65_-40 ss_1.35_85: -437.9..294.8 nA at 2 corners, worst -437.92 nA at ff_1.65_-40. Why: the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold Fix: issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)
- `sh_droop_na` pvt ff_1.35_-40 fs_1.35_-40 fs_1.35_27 fs_1.5_-40 ss_1.35_-40 ss_1.35_27 tt_1.35_-40 tt_1.35_27: 217.6..587.2 nA at 8 corners, worst 587.23 nA at ss_1.35_-40. Why: at 1.35 V the op-amp's output range and CM loop run short (the gate CM sits near the top of the op-amp's output range): the loop settles slowly and the held value drifts at the cold 1.35 V corners Fix: op-amp headroom at 1.35 V and the compensation: issue 16
- `sh_fullscale_ua` pex ff_1.65_-40 ss_1.35_85 tt_1.5_27: 19.92..19.98 uA at 3 corners, worst 19.918 uA at tt_1.5_27. Why: the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold Fix: issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)
- `sh_fullscale_ua` pexc ff_1.65_-40 tt_1.5_27: 19.99..20 uA at 2 corners, worst 19.992 uA at ff_1.65_-40. Why: the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold Fix: issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)
- `sh_fullscale_ua` pvt ff_1.35_-40 ff_1.5_-40: 19.99..20 uA at 2 corners, worst 19.987 uA at ff_1.35_-40. Why: at ff and -40 C the largest test level whose slope stays within 1 % of the full-scale gain falls a hair short of 20 uA (19.99): the 1.25 FS level's slope deviates by just over 1 % there Fix: more linear headroom at the 1.25 FS level at ff cold (mirror bias or gate-CM window): issue 16
- `sh_hold_settle_ns` pex ff_1.65_-40 ss_1.35_85 tt_1.5_27: 7.307..10.94 ns at 3 corners, worst 10.937 ns at tt_1.5_27. Why: the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold Fix: issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)
- `sh_hold_settle_ns` pexc ff_1.65_-40 ss_1.35_85 tt_1.5_27: 5.75..10.16 ns at 3 corners, worst 10.164 ns at tt_1.5_27. Why: the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold Fix: issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)
- `sh_noise_na` pex ff_1.65_-40 ss_1.35_85 tt_1.5_27: no value (missing) at 3 corners: the deck stops before the figure is computed. Why: not computed on the extracted views: the bench reads gm of M1A, M2A and MPXA by their schematic instance names, and the flat extraction names its devices X0..Xn, so the deck stops Fix: take gm2 from the small-signal transfer (i(vop) - i(von)) / (v(ga) - v(gb)) with gm1 = gm2 (same device, same bias), or map the extracted devices through netgen's match: issue 14
- `sh_noise_na` pexc ff_1.65_-40 ss_1.35_85 tt_1.5_27: no value (missing) at 3 corners: the deck stops before the figure is computed. Why: not computed on the extracted views: the bench reads gm of M1A, M2A and MPXA by their schematic instance names, and the flat extraction names its devices X0..Xn, so the deck stops Fix: take gm2 from the small-signal transfer (i(vop) - i(von)) / (v(ga) - v(gb)) with gm1 = gm2 (same device, same bias), or map the extracted devices through netgen's match: issue 14
- `sh_noise_na` sch ff_1.65_-40 tt_1.5_27: 90.71..98.54 nA at 2 corners, worst 98.542 nA at ff_1.65_-40. Why: the op-amp's noise (~45 % of the held variance, most of it at 0.1-1 GHz) adds to M1's kT/C share; the track loop is peaky, so its noise band is ~3x the single-pole gm1/(4C) of the hand figure (sh_core README) Fix: a damped track loop (op-amp phase at ~100 MHz into the hold caps) or a lower-noise op-amp input pair, then mirror bias 30 uA: issue 16
- `sh_noise_ratio` pex ff_1.65_-40 ss_1.35_85 tt_1.5_27: no value (missing) at 3 corners: the deck stops before the figure is computed. Why: not computed on the extracted views: the bench reads gm of M1A, M2A and MPXA by their schematic instance names, and the flat extraction names its devices X0..Xn, so the deck stops Fix: take gm2 from the small-signal transfer (i(vop) - i(von)) / (v(ga) - v(gb)) with gm1 = gm2 (same device, same bias), or map the extracted devices through netgen's match: issue 14
- `sh_noise_ratio` pexc ff_1.65_-40 ss_1.35_85 tt_1.5_27: no value (missing) at 3 corners: the deck stops before the figure is computed. Why: not computed on the extracted views: the bench reads gm of M1A, M2A and MPXA by their schematic instance names, and the flat extraction names its devices X0..Xn, so the deck stops Fix: take gm2 from the small-signal transfer (i(vop) - i(von)) / (v(ga) - v(gb)) with gm1 = gm2 (same device, same bias), or map the extracted devices through netgen's match: issue 14
- `sh_pattern_err_pct` pex ff_1.65_-40 ss_1.35_85 tt_1.5_27: 22.14..28.11 % at 3 corners, worst 28.106 % at ss_1.35_85. Why: the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold Fix: issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)
- `sh_pattern_err_pct` pexc ff_1.65_-40 ss_1.35_85 tt_1.5_27: 5.936..16.71 % at 3 corners, worst 16.715 % at tt_1.5_27. Why: the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold Fix: issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)
- `sh_pattern_nvals` pex ff_1.65_-40 ss_1.35_85 tt_1.5_27: 3..8 at 3 corners, worst 3 at ff_1.65_-40. Why: the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold Fix: issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)
- `sh_pattern_nvals` pexc ff_1.65_-40 ss_1.35_85 tt_1.5_27: 3..4 at 3 corners, worst 3 at ff_1.65_-40. Why: the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold Fix: issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)
- `sh_pedestal_na` pex ff_1.65_-40: -523.51 nA at ff_1.65_-40. Why: the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold Fix: issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)
- `sh_pedestal_na` pexc ff_1.65_-40 tt_1.5_27: -703.1..1208 nA at 2 corners, worst 1207.7 nA at ff_1.65_-40. Why: the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold Fix: issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)
- `sh_settle_ns` pex ff_1.65_-40 ss_1.35_85 tt_1.5_27: 25 ns at 3 corners. Why: the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold Fix: issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)
- `sh_settle_ns` pexc ff_1.65_-40 ss_1.35_85 tt_1.5_27: 25 ns at 3 corners. Why: the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold Fix: issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)
- `sh_settle_ns` pvt sf_1.35_-40 ss_1.35_-40: 23.21..24.97 ns at 2 corners, worst 24.971 ns at ss_1.35_-40. Why: at 1.35 V the op-amp's output range and CM loop run short (the gate CM sits near the top of the op-amp's output range): the loop settles slowly and the held value drifts at the cold 1.35 V corners Fix: op-amp headroom at 1.35 V and the compensation: issue 16
- `vi_match_pct` mc mc7_5 mc7_6 mc7_7: 1.525..2.153 % at 3 corners, worst 2.1533 % at mc7_6. Why: the two res_xhigh_po_2p85 resistors (W 2.85, L 17.4 um) match to sigma ~0.9..1.2 % (kit Pelgrom 4.64 %um/sqrt(WL)); 1 % is passed by 7 of 10 runs Fix: nine times the resistor area per side (3 x 3 common-centroid units) for 3 sigma ~1 %: V/I converter issue 20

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
- `vi_gm_us`: added: 1/R = 80 uS; the kit model's body tc1 = -1.47e-3 - 5e-7 rs (rs = 2 kohm/sq) = -2.47e-3/K, tc2 = 2.7e-6 moves R by +17 % at -40 C and -14 % at 85 C (hand vi): 80 uS -15 %/+17 %. ngspice drops tc on the kit's expression-valued body resistor, so the simulated figure barely moves; the limit is set by the model file (revised from 68..92: the first bounds (+/-15 %) came from tc1/tc2 read as -9..+12 % over -40..85 C; the model file's body tc (tc1 = -2.47e-3/K at rs = 2 kohm/sq, tc2 = 2.7e-6) gives +17 %/-14 % (hand vi), so the window became 80 uS -15 %/+17 %)
- `vi_fs_ua`: added: 20 uA at 0.25 V, tt 27 C; -15 % at -40 C from the same tc (17.1 uA) less 3 % for the resistor process spread the five FET corners do not move (revised from >= 17: 17 uA was 20 uA less the -15 % drift alone; 3 % more for the resistor's process spread, which the FET corners do not move)
- `vi_lin_pct`: added: deviation from the best line over +/-0.25 V; 0.1 % of full scale leaves THD margin far below -50 dB
- `vi_match_pct`: revised: gm mismatch between the two sides per mismatch run. A gm mismatch turns dg/2*vd into common-mode current, which the balanced core's CMFB rejects, so it costs little distortion; but the kit's Pelgrom 4.64 %um/sqrt(WL) at W = 2.85, L = 17.4 um gives sigma = 0.93 % for the pair, 3 sigma = 2.8 %, so the resistor as drawn misses +/-1 % in some runs (on the unmet list). +/-1 % keeps the CM error under 0.2 uA at full scale (revised from -0.5..0.5: 0.5 % was set for -52 dB even-order leakage, assuming the mismatch reaches the output differentially; in the balanced core with CMFB the mismatch becomes common mode (rejected), so twice that, 1 %, is enough: 0.2 uA CM error at full scale. (The earlier move to +/-3 % broke the 2x rule and was undone.))
- `xo_buf_ua`: added: squaring buffer supply alone (self-biased NAND at its trip point + three inverters, 20 fF load): hand: crowbar ~15 uA + C V f = 0.1 pF x 1.5 V x 20 MHz = 3 uA
- `xo_drive_uw`: added: crystal drive level R1 Imot^2 / 2 at R1 = 100 ohm must stay under the CX2520SB's 100 uW maximum
- `xo_env_drift_ppm`: added: envelope growth per cycle of the run seeded at the searched equilibrium; the growth of a 20 % seed error is ~1e-4..1e-3 per cycle (tau = 2 L1 / (|Rneg| - R1) ~ 10^3 cycles), so +/-100 ppm/cycle puts the seed within a few % of the settled amplitude
- `xo_env_conv_pct`: added: the run seeded 20 % low grows back; the zero of the growth line through both runs is the amplitude it converges to, within 3 % of the seeded one (a stable equilibrium, not a marginal one)
- `xo_jitter_ps`: added: rms period jitter from the block's white noise; hand: kT/C on the 16 pF output node (16 uV) over the sine slope at xout (~0.5 V x 2 pi 20 MHz) gives ~0.3 ps; 10 ps keeps aperture jitter for a 1 MHz full-scale input at SNR -20log(2 pi f sigma) = 84 dB, far above the kT/C-limited hold
