# spec/unmet.tcl -- the ONE list of figures not yet met.  CI prints it;
# `ksc verdict` turns a FAIL row that matches an entry into UNMET, any other
# FAIL into a CI failure, and an entry whose rows all pass now into a stale
# entry (also a failure: take it off).  No release while a row is here.
#
#   unmet ID VIEW CORNERS MEASURED WHY FIX
#     VIEW     sch pexc pex mc pvt (schematic, 45 corners) lay (physical)
#     CORNERS  where it fails (corner names, ci, pvt, globs like mc7_*)
#     MEASURED the figure when the entry was written (ksc check of that tree;
#              the verdict prints today's beside it)
#
# MEASURED is from `ksc check` (short forms, ci corners, 10-run seed-7 Monte
# Carlo; 2 cores, 2026-12-17) and `ksc sim BENCH -corners pvt` (the long
# run) of this tree, written by command from those result tables.

# ---- rows whose bench or block does not exist yet ----------------------
unmet supply_v sch ci "not measured: bench top_dc not written" \
    "the tile (every block on one supply) and its top_dc bench do not exist yet; the supply row is judged on the whole tile" \
    "the tile and its top_dc bench, after the compact floor plans (issues 15, 19)"
unmet total_current_ma sch ci "not measured: bench top_dc not written" \
    "no tile yet: the total is the sum over the tile's blocks on one supply (the blocks' own rows: op-amp <= 420 uA, xo <= 300 uA)" \
    "the tile and its top_dc bench"
unmet psr_spur_dbc sch ci "not measured: bench top_psr not written" \
    "no tile yet, so no shared supply for the sky130_fd_sc_hd inverter-chain aggressor" \
    "the tile and its top_psr bench (the supply-spur test)"
unmet area_mm2 lay top "not measured: no tile layout (block top)" \
    "no tile layout yet; the blocks' own layouts are single rows, 0.36 mm2 together" \
    "the compact floor plans (issues 15, 19), then the tile"

# ---- the op-amp (blocks/opamp) ----------------------------------------
unmet opamp_cmfb_gain_db pvt {sf_1.35_-40} \
    "37.377 dB at sf_1.35_-40" \
    "at sf_1.35_-40 the tail and CMFB devices lose headroom (pMOS slow and cold, 1.35 V): the CM loop gain falls to 37 dB" \
    "CM-loop headroom at 1.35 V cold (tail at lower Vdsat, detector bias): issue 16"
unmet opamp_cmhold_gm_db pexc {ff_1.65_-40 tt_1.5_27} \
    "4.289..5.247 dB at 2 corners, worst 4.2893 dB at ff_1.65_-40" \
    "the C-only view puts the wiring C of the long-row layout on x1 and y without the R that damps it: the CM loop in the S/H's hold configuration keeps 4.3-5.2 dB of gain margin against 6 (the R+C view meets it)" \
    "the compact op-amp floor plan (issue 15) cuts that wiring C; the compensation (issue 16)"
unmet opamp_gain_db pvt {fs_1.35_27 fs_1.35_85 fs_1.5_85} \
    "44.68..49.84 dB at 3 corners, worst 44.677 dB at fs_1.35_85" \
    "at 1.35 V, fs and hot, the second stage's devices come out of saturation at the output CM: 44.7 dB at fs_1.35_85" \
    "output-stage headroom at 1.35 V (lower Vdsat of XM6/XM7, output CM from the revised VCM): issue 16"
unmet opamp_psrr_db pvt {sf_1.35_-40 ss_1.35_-40} \
    "18.2..24.88 dB at 2 corners, worst 18.204 dB at sf_1.35_-40" \
    "the CM PSRR follows the CM loop gain, which collapses at 1.35 V cold (sf, ss): 18-25 dB" \
    "as opamp_cmfb_gain_db: CM-loop headroom at 1.35 V cold, issue 16"
unmet opamp_settle_ns pex {ff_1.65_-40 ss_1.35_85 tt_1.5_27} \
    "17.81..18.41 ns at 3 corners, worst 18.406 ns at ss_1.35_85" \
    "slew-limited on the 0.5 V step (opamp_slew_vus) plus the slow linear tail of the nulling-resistor pole-zero doublet" \
    "faster slew (above) and a compensation without the Rz doublet (issue 16)"
unmet opamp_settle_ns pexc {ff_1.65_-40 ss_1.35_85 tt_1.5_27} \
    "15.22..17.98 ns at 3 corners, worst 17.982 ns at tt_1.5_27" \
    "slew-limited on the 0.5 V step (opamp_slew_vus) plus the slow linear tail of the nulling-resistor pole-zero doublet" \
    "faster slew (above) and a compensation without the Rz doublet (issue 16)"
unmet opamp_settle_ns sch {ff_1.65_-40 ss_1.35_85 tt_1.5_27} \
    "15.45..17.15 ns at 3 corners, worst 17.146 ns at ss_1.35_85" \
    "slew-limited on the 0.5 V step (opamp_slew_vus) plus the slow linear tail of the nulling-resistor pole-zero doublet" \
    "faster slew (above) and a compensation without the Rz doublet (issue 16)"
unmet opamp_slew_vus pex {ff_1.65_-40 ss_1.35_85 tt_1.5_27} \
    "44.23..53.51 V/us at 3 corners, worst 44.227 V/us at ff_1.65_-40" \
    "class-A second stage: 130 uA into the 2 pF load per side is 65 V/us single-ended; on the extracted views the x1 wiring and junction C and the Rz doublet slow it further" \
    "a class-AB output stage or more stage-2 current inside opamp_idd_ua; op-amp issue 3 with the compensation issue 16"
unmet opamp_slew_vus pexc {ff_1.65_-40 ss_1.35_85 tt_1.5_27} \
    "48.4..59.98 V/us at 3 corners, worst 48.395 V/us at ff_1.65_-40" \
    "class-A second stage: 130 uA into the 2 pF load per side is 65 V/us single-ended; on the extracted views the x1 wiring and junction C and the Rz doublet slow it further" \
    "a class-AB output stage or more stage-2 current inside opamp_idd_ua; op-amp issue 3 with the compensation issue 16"
unmet opamp_slew_vus sch {ff_1.65_-40 ss_1.35_85 tt_1.5_27} \
    "63.36..66.27 V/us at 3 corners, worst 63.363 V/us at ff_1.65_-40" \
    "class-A second stage: 130 uA into the 2 pF load per side is 65 V/us single-ended; on the extracted views the x1 wiring and junction C and the Rz doublet slow it further" \
    "a class-AB output stage or more stage-2 current inside opamp_idd_ua; op-amp issue 3 with the compensation issue 16"
unmet opamp_vocm_fs_mv pex {ff_1.65_-40 ss_1.35_85 tt_1.5_27} \
    "69.59..102.2 mV at 3 corners, worst 102.21 mV at ss_1.35_85" \
    "the chapter's M3-M4 series triode detector is square-law in vod: y sits d^2/(2 Veff) below the outputs' mean (hand 104 mV at ss 1.35 V with d = 0.25 V, Veff ~ 0.30 V); 30 mV (revised once, to 60) was written for a detector linear in vod; worst at 1.35 V cold where Veff is smallest" \
    "a larger detector Veff (pMOS triode pair or a level-shifted drive) or a linearised detector (the draft's four-device one gave 22 mV): op-amp issue 3 with the compensation issue 16"
unmet opamp_vocm_fs_mv pexc {ff_1.65_-40 ss_1.35_85 tt_1.5_27} \
    "72.5..105.3 mV at 3 corners, worst 105.29 mV at ss_1.35_85" \
    "the chapter's M3-M4 series triode detector is square-law in vod: y sits d^2/(2 Veff) below the outputs' mean (hand 104 mV at ss 1.35 V with d = 0.25 V, Veff ~ 0.30 V); 30 mV (revised once, to 60) was written for a detector linear in vod; worst at 1.35 V cold where Veff is smallest" \
    "a larger detector Veff (pMOS triode pair or a level-shifted drive) or a linearised detector (the draft's four-device one gave 22 mV): op-amp issue 3 with the compensation issue 16"
unmet opamp_vocm_fs_mv pvt {ff_1.35_-40 ff_1.35_27 ff_1.35_85 ff_1.5_-40 ff_1.5_27 ff_1.5_85 ff_1.65_-40 ff_1.65_27 fs_1.35_-40 fs_1.35_27 fs_1.35_85 fs_1.5_-40 fs_1.5_27 fs_1.5_85 fs_1.65_-40 fs_1.65_27 fs_1.65_85 sf_1.35_-40 sf_1.35_27 sf_1.35_85 sf_1.5_-40 sf_1.5_27 sf_1.5_85 sf_1.65_-40 sf_1.65_27 ss_1.35_-40 ss_1.35_27 ss_1.35_85 ss_1.5_-40 ss_1.5_27 ss_1.5_85 ss_1.65_-40 ss_1.65_27 ss_1.65_85 tt_1.35_-40 tt_1.35_27 tt_1.35_85 tt_1.5_-40 tt_1.5_27 tt_1.5_85 tt_1.65_-40 tt_1.65_27 tt_1.65_85} \
    "60.54..164.6 mV at 43 corners, worst 164.61 mV at ss_1.35_-40" \
    "the chapter's M3-M4 series triode detector is square-law in vod: y sits d^2/(2 Veff) below the outputs' mean (hand 104 mV at ss 1.35 V with d = 0.25 V, Veff ~ 0.30 V); 30 mV (revised once, to 60) was written for a detector linear in vod; worst at 1.35 V cold where Veff is smallest" \
    "a larger detector Veff (pMOS triode pair or a level-shifted drive) or a linearised detector (the draft's four-device one gave 22 mV): op-amp issue 3 with the compensation issue 16"
unmet opamp_vocm_fs_mv sch {ff_1.65_-40 ss_1.35_85 tt_1.5_27} \
    "72.51..105.3 mV at 3 corners, worst 105.29 mV at ss_1.35_85" \
    "the chapter's M3-M4 series triode detector is square-law in vod: y sits d^2/(2 Veff) below the outputs' mean (hand 104 mV at ss 1.35 V with d = 0.25 V, Veff ~ 0.30 V); 30 mV (revised once, to 60) was written for a detector linear in vod; worst at 1.35 V cold where Veff is smallest" \
    "a larger detector Veff (pMOS triode pair or a level-shifted drive) or a linearised detector (the draft's four-device one gave 22 mV): op-amp issue 3 with the compensation issue 16"
unmet opamp_vos_mv mc {mc7_7} \
    "9.5319 mV at mc7_7" \
    "the load mirror XM5's mismatch, referred by gm5/gm1 ~ 0.5, adds about as much as the input pair's (measured by zeroing each group's mismatch, op-amp README); 3 sigma of the pair alone is the 8.6 mV limit" \
    "larger XM5 area at the same W/L (2x W and L) or a lower gm5/gm1 (longer L5); op-amp issue 3"

# ---- the sample-hold core (blocks/sh_core) -----------------------------
unmet sh_droop_na pexc {ff_1.65_-40 ss_1.35_85} \
    "-437.9..294.8 nA at 2 corners, worst -437.92 nA at ff_1.65_-40" \
    "the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold" \
    "issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)"
unmet sh_droop_na pvt {ff_1.35_-40 fs_1.35_-40 fs_1.35_27 fs_1.5_-40 ss_1.35_-40 ss_1.35_27 tt_1.35_-40 tt_1.35_27} \
    "217.6..587.2 nA at 8 corners, worst 587.23 nA at ss_1.35_-40" \
    "at 1.35 V the op-amp's output range and CM loop run short (the gate CM sits near the top of the op-amp's output range): the loop settles slowly and the held value drifts at the cold 1.35 V corners" \
    "op-amp headroom at 1.35 V and the compensation: issue 16"
unmet sh_fullscale_ua pex {ff_1.65_-40 ss_1.35_85 tt_1.5_27} \
    "19.92..19.98 uA at 3 corners, worst 19.918 uA at tt_1.5_27" \
    "the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold" \
    "issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)"
unmet sh_fullscale_ua pexc {ff_1.65_-40 tt_1.5_27} \
    "19.99..20 uA at 2 corners, worst 19.992 uA at ff_1.65_-40" \
    "the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold" \
    "issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)"
unmet sh_fullscale_ua pvt {ff_1.35_-40 ff_1.5_-40} \
    "19.99..20 uA at 2 corners, worst 19.987 uA at ff_1.35_-40" \
    "at ff and -40 C the largest test level whose slope stays within 1 % of the full-scale gain falls a hair short of 20 uA (19.99): the 1.25 FS level's slope deviates by just over 1 % there" \
    "more linear headroom at the 1.25 FS level at ff cold (mirror bias or gate-CM window): issue 16"
unmet sh_hold_settle_ns pex {ff_1.65_-40 ss_1.35_85 tt_1.5_27} \
    "7.307..10.94 ns at 3 corners, worst 10.937 ns at tt_1.5_27" \
    "the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold" \
    "issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)"
unmet sh_hold_settle_ns pexc {ff_1.65_-40 ss_1.35_85 tt_1.5_27} \
    "5.75..10.16 ns at 3 corners, worst 10.164 ns at tt_1.5_27" \
    "the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold" \
    "issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)"
unmet sh_noise_na pex {ff_1.65_-40 ss_1.35_85 tt_1.5_27} \
    "no value (missing) at 3 corners: the deck stops before the figure is computed" \
    "not computed on the extracted views: the bench reads gm of M1A, M2A and MPXA by their schematic instance names, and the flat extraction names its devices X0..Xn, so the deck stops" \
    "take gm2 from the small-signal transfer (i(vop) - i(von)) / (v(ga) - v(gb)) with gm1 = gm2 (same device, same bias), or map the extracted devices through netgen's match: issue 14"
unmet sh_noise_na pexc {ff_1.65_-40 ss_1.35_85 tt_1.5_27} \
    "no value (missing) at 3 corners: the deck stops before the figure is computed" \
    "not computed on the extracted views: the bench reads gm of M1A, M2A and MPXA by their schematic instance names, and the flat extraction names its devices X0..Xn, so the deck stops" \
    "take gm2 from the small-signal transfer (i(vop) - i(von)) / (v(ga) - v(gb)) with gm1 = gm2 (same device, same bias), or map the extracted devices through netgen's match: issue 14"
unmet sh_noise_na sch {ff_1.65_-40 tt_1.5_27} \
    "90.71..98.54 nA at 2 corners, worst 98.542 nA at ff_1.65_-40" \
    "the op-amp's noise (~45 % of the held variance, most of it at 0.1-1 GHz) adds to M1's kT/C share; the track loop is peaky, so its noise band is ~3x the single-pole gm1/(4C) of the hand figure (sh_core README)" \
    "a damped track loop (op-amp phase at ~100 MHz into the hold caps) or a lower-noise op-amp input pair, then mirror bias 30 uA: issue 16"
unmet sh_noise_ratio pex {ff_1.65_-40 ss_1.35_85 tt_1.5_27} \
    "no value (missing) at 3 corners: the deck stops before the figure is computed" \
    "not computed on the extracted views: the bench reads gm of M1A, M2A and MPXA by their schematic instance names, and the flat extraction names its devices X0..Xn, so the deck stops" \
    "take gm2 from the small-signal transfer (i(vop) - i(von)) / (v(ga) - v(gb)) with gm1 = gm2 (same device, same bias), or map the extracted devices through netgen's match: issue 14"
unmet sh_noise_ratio pexc {ff_1.65_-40 ss_1.35_85 tt_1.5_27} \
    "no value (missing) at 3 corners: the deck stops before the figure is computed" \
    "not computed on the extracted views: the bench reads gm of M1A, M2A and MPXA by their schematic instance names, and the flat extraction names its devices X0..Xn, so the deck stops" \
    "take gm2 from the small-signal transfer (i(vop) - i(von)) / (v(ga) - v(gb)) with gm1 = gm2 (same device, same bias), or map the extracted devices through netgen's match: issue 14"
unmet sh_pattern_err_pct pex {ff_1.65_-40 ss_1.35_85 tt_1.5_27} \
    "22.14..28.11 % at 3 corners, worst 28.106 % at ss_1.35_85" \
    "the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold" \
    "issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)"
unmet sh_pattern_err_pct pexc {ff_1.65_-40 ss_1.35_85 tt_1.5_27} \
    "5.936..16.71 % at 3 corners, worst 16.715 % at tt_1.5_27" \
    "the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold" \
    "issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)"
unmet sh_pattern_nvals pex {ff_1.65_-40 ss_1.35_85 tt_1.5_27} \
    "3..8 at 3 corners, worst 3 at ff_1.65_-40" \
    "the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold" \
    "issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)"
unmet sh_pattern_nvals pexc {ff_1.65_-40 ss_1.35_85 tt_1.5_27} \
    "3..4 at 3 corners, worst 3 at ff_1.65_-40" \
    "the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold" \
    "issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)"
unmet sh_pedestal_na pex {ff_1.65_-40} \
    "-523.51 nA at ff_1.65_-40" \
    "the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold" \
    "issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)"
unmet sh_pedestal_na pexc {ff_1.65_-40 tt_1.5_27} \
    "-703.1..1208 nA at 2 corners, worst 1207.7 nA at ff_1.65_-40" \
    "the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold" \
    "issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)"
unmet sh_settle_ns pex {ff_1.65_-40 ss_1.35_85 tt_1.5_27} \
    "25 ns at 3 corners" \
    "the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold" \
    "issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)"
unmet sh_settle_ns pexc {ff_1.65_-40 ss_1.35_85 tt_1.5_27} \
    "25 ns at 3 corners" \
    "the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold" \
    "issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)"
unmet sh_settle_ns pvt {sf_1.35_-40 ss_1.35_-40} \
    "23.21..24.97 ns at 2 corners, worst 24.971 ns at ss_1.35_-40" \
    "at 1.35 V the op-amp's output range and CM loop run short (the gate CM sits near the top of the op-amp's output range): the loop settles slowly and the held value drifts at the cold 1.35 V corners" \
    "op-amp headroom at 1.35 V and the compensation: issue 16"

# ---- the V/I converter (blocks/vi) --------------------------------------
unmet vi_match_pct mc {mc7_5 mc7_6 mc7_7} \
    "1.525..2.153 % at 3 corners, worst 2.1533 % at mc7_6" \
    "the two res_xhigh_po_2p85 resistors (W 2.85, L 17.4 um) match to sigma ~0.9..1.2 % (kit Pelgrom 4.64 %um/sqrt(WL)); 1 % is passed by 7 of 10 runs" \
    "nine times the resistor area per side (3 x 3 common-centroid units) for 3 sigma ~1 %: V/I converter issue 20"
