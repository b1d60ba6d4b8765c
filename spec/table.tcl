# kosampleclock specification table: the single source of every limit.
# row ID BRIEF LIMIT UNIT BENCH CORNERS REASON
#   BRIEF   the brief's figure as written (checked against BRIEF.md by a test)
#   LIMIT   {>= x} {<= x} {in lo hi} {== x}: the limit in force
#   CORNERS where the row is checked: ci (the ci set in CI, pvt in the long
#           run), mc (mismatch Monte Carlo), lay (layout checks, per block)
#   REASON  hand-analysis reason for confirming or revising the brief's figure
# Milestone 1 (2026-12-16): every brief row confirmed or revised once, from
# the hand analysis in docs/hand.md; the table is frozen from here on.
frozen 1

# ---- the brief's table -------------------------------------------------
row supply_v "supply 1.5 V +/-10%" {in 1.35 1.65} V top_dc ci \
    "confirmed: every bench runs at 1.35/1.5/1.65 V; hand sh shows the hold mirror (Vgs ~ Vth+0.15 V) plus a cascode-free op-amp stage fits 1.35 V"
row clock_mhz "clock 20 MHz" {in 19.998 20.002} MHz xo_kick ci \
    "confirmed at 20 MHz; tolerance +/-100 ppm = crystal tolerance plus load-capacitance pulling, hand xo"
row sh_settle_ns "1% settling <= 22 ns" {<= 22} ns sh_step ci \
    "confirmed: eq. 4.7 with gamma=1%, N=2, T=50 ns leaves 25 ns per phase; 0.5 pF needs g2 >= 92 uS (hand sh), reachable at the full-scale bias"
row sh_fullscale_ua "full-scale +/-20 uA differential" {>= 20} uA sh_step ci \
    "confirmed: the V/I converter gives +/-20 uA per side at 0.25 V (hand vi); the hold mirror is biased above full scale"
row sh_thd_db "THD <= -50 dB at 1 MHz" {<= -50} dB sh_thd ci \
    "confirmed: -50 dB needs < 0.3 % 3rd-order error; the op-amp loop gain (>= 50 dB) holds the mirror drain at VCM"
row opamp_gain_db "op-amp gain >= 50 dB" {>= 50} dB opamp_ac ci \
    "confirmed: a two-stage op-amp with L >= 0.35 um gives gm*ro ~ 20-30 per stage (hand opamp)"
row opamp_gbw_mhz "GBW >= 100 MHz into 2 pF" {>= 100} MHz opamp_ac ci \
    "confirmed: chapter's design step GBW = 10 g2/C; gm1 = 2 pi GBW Cc stays inside the current budget (hand opamp)"
row opamp_pm_deg "PM >= 55 deg" {>= 55} deg opamp_ac ci \
    "confirmed: second pole gm6/CL >= 2.2 GBW at the budgeted output current (hand opamp)"
row mocd_inl_lsb "divider INL <= 1 LSB" {<= 1} LSB mocd_sweep ci \
    "confirmed: Pelgrom A_VT from the kit's mismatch model sizes the unit for 3 sigma INL <= 1 LSB (hand mocd)"
row mocd_monotonic "monotonic" {== 1} - mocd_sweep ci \
    "confirmed: monotonicity follows from DNL > -1 LSB at the INL sizing"
row psr_spur_dbc "output spur from 100 mV digital ripple at 1 MHz <= -40 dBc" {<= -40} dBc top_psr ci \
    "confirmed: a fully balanced path rejects common supply ripple; -40 dBc needs 1 % of ripple to reach the output differentially"
row xo_negres_ratio "crystal amplifier negative resistance >= 3x ESR" {>= 3} x xo_negres ci \
    "confirmed: the gm for 3x ESR with CL 8-10 pF costs well under 300 uA (hand xo)"
row xo_current_ua "<= 300 uA" {<= 300} uA xo_kick ci \
    "confirmed: hand xo current for 3x ESR plus the squaring buffer at 20 MHz"
row xo_duty_pct "duty 50 +/- 5%" {in 45 55} % xo_kick ci \
    "confirmed: a self-biased squaring inverter at the amplifier's mid-supply bias"
row total_current_ma "total <= 1.5 mA" {<= 1.5} mA top_dc ci \
    "confirmed: op-amps + mirrors + dividers + xo add to about 1.2 mA in hand sh/opamp/xo"
row area_mm2 "area <= 0.15 mm2" {<= 0.15} mm2 top_lay lay \
    "confirmed: two 0.5 pF MIM caps are 250 um2 each at 2 fF/um2; the divider units dominate"

# ---- added rows (each block adds its own in spec/rows/<block>.tcl) --------
# Physical checks, one row per block (corner column = block)
row drc_magic_errors "-" {== 0} errors drc lay "added: Magic drc(full), zero errors"
row drc_klayout_errors "-" {== 0} errors drc lay "added: KLayout sky130A_mr.drc feol beol offgrid floating_met, zero errors"
row lvs_match "-" {== 1} - lvs lay "added: netgen unique match, no property, pin or port errors"
