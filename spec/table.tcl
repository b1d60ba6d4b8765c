# kosampleclock specification table: the single source of every limit.
# row ID BRIEF LIMIT UNIT BENCH CORNERS REASON
#   BRIEF   the brief's figure as written (checked against BRIEF.md by a test)
#   LIMIT   {>= x} {<= x} {in lo hi} {== x}: the limit in force
#   CORNERS where the row is checked: ci (the ci set in CI, pvt in the long
#           run), mc (mismatch Monte Carlo), lay (layout checks, per block)
#   BENCH   the bench whose .meas gives it; for lay rows drc, lvs (every
#           laid-out block) or lay_BLOCK (blocks/BLOCK/laycheck.tcl)
#   REASON  hand-analysis reason for confirming or revising the brief's figure
#   -was L  the limit the row was first written with (default: LIMIT)
#   -revised WHY  the reason of its one revision (a limit changes once, for
#           a written engineering reason, by a factor of 2 at most; checked
#           by tests/spec.test against spec/frozen.tsv)
# A figure not yet met goes on the one list spec/unmet.tcl, never here.
# Milestone 1 (2026-12-16): every brief row confirmed or revised once, from
# the hand analysis in docs/hand.md; the table is frozen from here on.
frozen 1

# ---- the brief's table -------------------------------------------------
row supply_v "supply 1.5 V +/-10%" {in 1.35 1.65} V top_dc ci \
    "confirmed from hand sh: at 1.35 V (ss) the M1/M2 gate needs 0.947 V at full scale, leaving 0.40 V for the op-amp output; this holds only with VCM = 0.5 V (at VDD/2 the VCM-biased switch has 10 mV overdrive)"
row clock_mhz "clock 20 MHz" {in 19.998 20.002} MHz xo_kick ci \
    "confirmed: T/N = 25 ns per phase at 20 MHz holds the 22 ns settling with 3 ns for non-overlap (hand sh); +/-100 ppm = crystal tolerance plus load pulling"
row sh_settle_ns "1% settling <= 22 ns" {<= 22} ns sh_step ci \
    "confirmed from eq. 4.7 (gamma = 1 %, N = 2, T = 50 ns): 0.5 pF needs g2 >= 92 uS; the mirror sized for 131 uS settles in 21.6 ns at ss 85 C with an ideal op-amp, 12.4 ns with a 100 MHz one (hand sh). Measured (sh_step) from the clock edge that starts tracking to the last exit from the band of 1 % of the step (eq. 4.5's gamma) around the held value: 0.8 uA differential on the -FS to +FS step"
row sh_fullscale_ua "full-scale +/-20 uA differential" {>= 20} uA sh_step ci \
    "confirmed: mirror bias 40 uA = 2 x full scale keeps >= 20 uA in each device at +/-20 uA (hand sh); the V/I gives 17.0..23.1 uA over -40..85 C from the kit's resistor tc (hand vi). Measured (sh_step) as the capacity: the largest per-side input amplitude up to which the held slope, each level reached by a step of about twice its amplitude, stays within 1 % of the 0.5 FS slope (levels 0.5, 1, 1.25, 1.5 FS, interpolated; 1.5 FS is the most it reports)"
row sh_thd_db "THD <= -50 dB at 1 MHz" {<= -50} dB sh_thd ci \
    "confirmed: settling-error distortion at ss 85 C is -78 dB and the square-law even order cancels in the balanced pair (hand sh)"
row opamp_gain_db "op-amp gain >= 50 dB" {>= 50} dB opamp_ac ci \
    "confirmed: a two-stage Miller op-amp with measured gm/gds reaches 56 dB at ss 85 C, Gm 62 mS >> 5.6 mS asked by eq. 4.4.a (hand opamp)"
row opamp_gbw_mhz "GBW >= 100 MHz into 2 pF" {>= 100} MHz opamp_ac ci \
    "confirmed: with one op-amp pole inside the S/H loop the 22 ns settling needs >= 66.6 MHz at ss 85 C (hand opamp); 100 MHz keeps 1.5x margin. The chapter's 10 g2/C step would ask 416 MHz, which the second-order settling does not need"
row opamp_pm_deg "PM >= 55 deg" {>= 55} deg opamp_ac ci \
    "confirmed: the second pole at 173 MHz gives 60 deg for the hand two-stage design (hand opamp)"
row mocd_inl_lsb "divider INL <= 1 LSB" {<= 1} LSB mocd_sweep ci \
    "confirmed: kit mismatch measured A(Id/Id) = 2.33 %um (lvt at VCM 0.5 V); an 11.95/5.0 um unit gives 3 sigma INL 0.68 LSB; the chapter's 6/2.5 um would give 1.35 LSB (hand mocd)"
row mocd_monotonic "monotonic" {== 1} - mocd_sweep ci \
    "confirmed: the unit sized for 3 sigma DNL > -1 LSB (2.2x the INL-only area) keeps 100 % of Monte Carlo ladders monotonic (hand mocd)"
row psr_spur_dbc "output spur from 100 mV digital ripple at 1 MHz <= -40 dBc" {<= -40} dBc top_psr ci \
    "confirmed: supply ripple enters the balanced path as common mode; with 10 % gds mismatch (assumed) the differential spur is -49.6 dBc (hand sh)"
row xo_negres_ratio "crystal amplifier negative resistance >= 3x ESR" {>= 3} x xo_negres ci \
    "confirmed: with C0 = 3 pF and CL = 10 pF (placeholders until the crystal fixture) the largest |Rneg| is 17 x ESR(60 ohm); 3x needs gm = 1.94 mS at about 77 uA (hand xo)"
row xo_current_ua "<= 300 uA" {<= 300} uA xo_kick ci \
    "confirmed: inverter amplifier 77 uA plus the squaring buffer = 86 uA at ss 85 C (hand xo)"
row xo_duty_pct "duty 50 +/- 5%" {in 45 55} % xo_kick ci \
    "confirmed: a 1.9/0.5 um squaring inverter holds the 3 sigma duty error to 2.5 % at 0.3 V swing (hand xo); minimum size would give 6.3 %"
row total_current_ma "total <= 1.5 mA" {<= 1.5} mA top_dc ci \
    "confirmed: hand sum 1.25 mA at 1.35 V (mirrors 160 uA, op-amp 884 uA, converter 124 uA, crystal amplifier and buffer 86 uA)"
row area_mm2 "area <= 0.15 mm2" {<= 0.15} mm2 lay_top lay \
    "confirmed: hand estimate 0.030 mm2 (MOCD units 0.008 mm2, two 0.5 pF MIM caps 250 um2 each, 0.02 mm2 routing allowance)"

# ---- added rows (each block adds its own in spec/rows/<block>.tcl) --------
# Physical checks, one row per block (corner column = block)
row drc_magic_errors "-" {== 0} errors drc lay "added: Magic drc(full), zero errors"
row drc_klayout_errors "-" {== 0} errors drc lay "added: KLayout sky130A_mr.drc feol beol offgrid floating_met, zero errors"
row lvs_match "-" {== 1} - lvs lay "added: netgen unique match, no property, pin or port errors"
# Layout checks of one block (bench lay_BLOCK; blocks/BLOCK/laycheck.tcl)
row sh_guard_ring "-" {== 1} - lay_sh_core lay \
    "added: the brief's layout check: a closed p+ guard ring, contacted over >= 80 % of each side and tied to vss by top-cell metal, within 10 um around the hold capacitors CHA/CHB (blocks/sh_core/guardring.tcl); substrate noise couples into the held gates otherwise"
row xo_shield_pct "-" {>= 90} % lay_xo lay \
    "added: the brief's layout check: vss on metal3 along the clk route on both sides (the smaller side's cover, blocks/xo/shield.tcl); 90 % leaves the route's via pads and ends unshielded, so the 20 MHz edges couple to the signal path only through the ends"
