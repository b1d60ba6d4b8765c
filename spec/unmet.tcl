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
# Carlo) of issue 25's tree (2026-12-17: the core's feed-forward caps, x
# terminations and VCM buffer), with sh_step re-run for its new row
# sh_x_vcm_mv and `sh_loop`/`sh_probe` for the buffer's loop, and the 45
# corners of `sh_step -short` and `sh_loop` with both sources (`ksc sim
# BENCH -corners pvt`, `-variant hiz`), written by command from those
# result tables; and the extracted views of sh_core that CI leaves to the
# long run (`ksc check -blocks sh_core -longviews`: the C-only views, the
# ideal source's extracted views).  The other blocks' long-run entries
# keep the figures of issue 14's tree until `make pvt` re-measures them.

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
    "4.3206..5.2849 dB at 2 corners, worst 4.3206 dB at ff_1.65_-40" \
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
unmet opamp_settle_ns pex {ci} \
    "17.812..18.406 ns at 3 corners, worst 18.406 ns at ss_1.35_85" \
    "slew-limited on the 0.5 V step (opamp_slew_vus) plus the slow linear tail of the nulling-resistor pole-zero doublet" \
    "faster slew (above) and a compensation without the Rz doublet (issue 16)"
unmet opamp_settle_ns pexc {ci} \
    "15.217..17.982 ns at 3 corners, worst 17.982 ns at tt_1.5_27" \
    "slew-limited on the 0.5 V step (opamp_slew_vus) plus the slow linear tail of the nulling-resistor pole-zero doublet" \
    "faster slew (above) and a compensation without the Rz doublet (issue 16)"
unmet opamp_settle_ns sch {ss_1.35_85 tt_1.5_27} \
    "15.471..16.213 ns at 2 corners, worst 16.213 ns at ss_1.35_85" \
    "slew-limited on the 0.5 V step (opamp_slew_vus) plus the slow linear tail of the nulling-resistor pole-zero doublet" \
    "faster slew (above) and a compensation without the Rz doublet (issue 16)"
unmet opamp_slew_vus pex {ci} \
    "44.227..53.512 V/us at 3 corners, worst 44.227 V/us at ff_1.65_-40" \
    "class-A second stage: 130 uA into the 2 pF load per side is 65 V/us single-ended; on the extracted views the x1 wiring and junction C and the Rz doublet slow it further" \
    "a class-AB output stage or more stage-2 current inside opamp_idd_ua; op-amp issue 3 with the compensation issue 16"
unmet opamp_slew_vus pexc {ci} \
    "48.395..59.979 V/us at 3 corners, worst 48.395 V/us at ff_1.65_-40" \
    "class-A second stage: 130 uA into the 2 pF load per side is 65 V/us single-ended; on the extracted views the x1 wiring and junction C and the Rz doublet slow it further" \
    "a class-AB output stage or more stage-2 current inside opamp_idd_ua; op-amp issue 3 with the compensation issue 16"
unmet opamp_slew_vus sch {ci} \
    "59.526..62.1 V/us at 3 corners, worst 59.526 V/us at ff_1.65_-40" \
    "class-A second stage: 130 uA into the 2 pF load per side is 65 V/us single-ended; on the extracted views the x1 wiring and junction C and the Rz doublet slow it further" \
    "a class-AB output stage or more stage-2 current inside opamp_idd_ua; op-amp issue 3 with the compensation issue 16"
unmet opamp_vocm_fs_mv pex {ci} \
    "69.591..102.21 mV at 3 corners, worst 102.21 mV at ss_1.35_85" \
    "the chapter's M3-M4 series triode detector is square-law in vod: y sits d^2/(2 Veff) below the outputs' mean (hand 104 mV at ss 1.35 V with d = 0.25 V, Veff ~ 0.30 V); 30 mV (revised once, to 60) was written for a detector linear in vod; worst at 1.35 V cold where Veff is smallest" \
    "a larger detector Veff (pMOS triode pair or a level-shifted drive) or a linearised detector (the draft's four-device one gave 22 mV): op-amp issue 3 with the compensation issue 16"
unmet opamp_vocm_fs_mv pexc {ci} \
    "72.504..105.29 mV at 3 corners, worst 105.29 mV at ss_1.35_85" \
    "the chapter's M3-M4 series triode detector is square-law in vod: y sits d^2/(2 Veff) below the outputs' mean (hand 104 mV at ss 1.35 V with d = 0.25 V, Veff ~ 0.30 V); 30 mV (revised once, to 60) was written for a detector linear in vod; worst at 1.35 V cold where Veff is smallest" \
    "a larger detector Veff (pMOS triode pair or a level-shifted drive) or a linearised detector (the draft's four-device one gave 22 mV): op-amp issue 3 with the compensation issue 16"
unmet opamp_vocm_fs_mv pvt {ff_1.35_-40 ff_1.35_27 ff_1.35_85 ff_1.5_-40 ff_1.5_27 ff_1.5_85 ff_1.65_-40 ff_1.65_27 fs_1.35_-40 fs_1.35_27 fs_1.35_85 fs_1.5_-40 fs_1.5_27 fs_1.5_85 fs_1.65_-40 fs_1.65_27 fs_1.65_85 sf_1.35_-40 sf_1.35_27 sf_1.35_85 sf_1.5_-40 sf_1.5_27 sf_1.5_85 sf_1.65_-40 sf_1.65_27 ss_1.35_-40 ss_1.35_27 ss_1.35_85 ss_1.5_-40 ss_1.5_27 ss_1.5_85 ss_1.65_-40 ss_1.65_27 ss_1.65_85 tt_1.35_-40 tt_1.35_27 tt_1.35_85 tt_1.5_-40 tt_1.5_27 tt_1.5_85 tt_1.65_-40 tt_1.65_27 tt_1.65_85} \
    "60.54..164.6 mV at 43 corners, worst 164.61 mV at ss_1.35_-40" \
    "the chapter's M3-M4 series triode detector is square-law in vod: y sits d^2/(2 Veff) below the outputs' mean (hand 104 mV at ss 1.35 V with d = 0.25 V, Veff ~ 0.30 V); 30 mV (revised once, to 60) was written for a detector linear in vod; worst at 1.35 V cold where Veff is smallest" \
    "a larger detector Veff (pMOS triode pair or a level-shifted drive) or a linearised detector (the draft's four-device one gave 22 mV): op-amp issue 3 with the compensation issue 16"
unmet opamp_vocm_fs_mv sch {ci} \
    "72.508..105.29 mV at 3 corners, worst 105.29 mV at ss_1.35_85" \
    "the chapter's M3-M4 series triode detector is square-law in vod: y sits d^2/(2 Veff) below the outputs' mean (hand 104 mV at ss 1.35 V with d = 0.25 V, Veff ~ 0.30 V); 30 mV (revised once, to 60) was written for a detector linear in vod; worst at 1.35 V cold where Veff is smallest" \
    "a larger detector Veff (pMOS triode pair or a level-shifted drive) or a linearised detector (the draft's four-device one gave 22 mV): op-amp issue 3 with the compensation issue 16"
unmet opamp_vos_mv mc {mc7_7} \
    "9.5319 mV at mc7_7" \
    "the load mirror XM5's mismatch, referred by gm5/gm1 ~ 0.5, adds about as much as the input pair's (measured by zeroing each group's mismatch, op-amp README); 3 sigma of the pair alone is the 8.6 mV limit" \
    "larger XM5 area at the same W/L (2x W and L) or a lower gm5/gm1 (longer L5); op-amp issue 3"

# ---- the sample-hold core (blocks/sh_core): its benches on the V/I source
# (views sch pexc pex) and on the ideal source (views *_hiz, issue 14) --
unmet sh_droop_na pexc {ff_1.65_-40 tt_1.5_27} \
    "-668.64..-295.95 nA at 2 corners, worst -668.64 nA at ff_1.65_-40" \
    "the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold" \
    "issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)"
unmet sh_droop_na pexc_hiz {ff_1.65_-40 tt_1.5_27} \
    "-873.61..-403.03 nA at 2 corners, worst -873.61 nA at ff_1.65_-40" \
    "with an ideal source nothing holds x's common mode in hold and the input-CM loop is unstable (sh_loop cm/icm *_hiz), and on the extracted views the track loop rings as well: the held value never settles (C-only view, long run: the wiring C without the R that damps it reads more pessimistic than the R+C view)" \
    "issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop; and the track-loop compensation (issue 16)"
unmet sh_droop_na pvt {ff_1.35_-40 fs_1.35_-40 ss_1.35_-40 ss_1.35_27 tt_1.35_-40} \
    "200.38..540.98 nA at 5 corners, worst 540.98 nA at ss_1.35_-40" \
    "at 1.35 V the op-amp's output range and CM loop run short (the gate CM sits near the top of the op-amp's output range): the loop settles slowly and the held value drifts at the cold 1.35 V corners" \
    "op-amp headroom at 1.35 V and the compensation: issue 16"
unmet sh_fullscale_ua pex_hiz {ff_1.65_-40} \
    "14.841 uA at ff_1.65_-40" \
    "with an ideal source nothing holds x's common mode in hold and the input-CM loop is unstable (sh_loop cm/icm *_hiz), and on the extracted views the track loop rings as well: the held value never settles (long run)" \
    "issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop; and the track-loop compensation (issue 16)"
unmet sh_fullscale_ua pexc_hiz {tt_1.5_27} \
    "18.129 uA at tt_1.5_27" \
    "with an ideal source nothing holds x's common mode in hold and the input-CM loop is unstable (sh_loop cm/icm *_hiz), and on the extracted views the track loop rings as well: the held value never settles (C-only view, long run: the wiring C without the R that damps it reads more pessimistic than the R+C view)" \
    "issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop; and the track-loop compensation (issue 16)"
unmet sh_fullscale_ua pvt {ff_1.35_-40 sf_1.35_-40 sf_1.35_27 ss_1.35_-40 ss_1.5_-40 tt_1.35_-40} \
    "12.709..18.716 uA at 6 corners, worst 12.709 uA at ss_1.35_-40" \
    "at the cold 1.35 V corners the held slope at 1 FS falls below the 0.5 FS slope by more than 1 % (3.7 % at ss_1.35_-40, where x swings down to 0.30 V, 150 mV under vcm): with issue 25's x terminations an x error left at the sampling edge takes current from M1, and at 1.35 V cold the op-amp's output range limits the gate; before issue 25 only ff cold fell short (19.99 uA). Analysis not finished" \
    "gate range at 1.35 V cold (op-amp output headroom, issue 16) or a higher termination resistance with the input-CM loop re-measured (issue 25 follow-up)"
unmet sh_hold_settle_ns pexc_hiz {ff_1.65_-40 tt_1.5_27} \
    "10.52..11.62 ns at 2 corners, worst 11.62 ns at tt_1.5_27" \
    "with an ideal source nothing holds x's common mode in hold and the input-CM loop is unstable (sh_loop cm/icm *_hiz), and on the extracted views the track loop rings as well: the held value never settles (C-only view, long run: the wiring C without the R that damps it reads more pessimistic than the R+C view)" \
    "issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop; and the track-loop compensation (issue 16)"
unmet sh_noise_na pex {ci} \
    "no value (missing) at 3 corners" \
    "not computed on the extracted views: the bench reads gm of M1A, M2A and MPXA by their schematic instance names, and the flat extraction names its devices X0..Xn, so the deck stops" \
    "take gm2 from the small-signal transfer (i(vop) - i(von)) / (v(ga) - v(gb)) with gm1 = gm2 (same device, same bias), or map the extracted devices through netgen's match: issue 14"
unmet sh_noise_na pexc {ci} \
    "no value (missing) at 3 corners" \
    "not computed on the extracted views: the bench reads gm of M1A, M2A and MPXA by their schematic instance names, and the flat extraction names its devices X0..Xn, so the deck stops" \
    "take gm2 from the small-signal transfer (i(vop) - i(von)) / (v(ga) - v(gb)) with gm1 = gm2 (same device, same bias), or map the extracted devices through netgen's match: issue 14"
unmet sh_noise_ratio pex {ci} \
    "no value (missing) at 3 corners" \
    "not computed on the extracted views: the bench reads gm of M1A, M2A and MPXA by their schematic instance names, and the flat extraction names its devices X0..Xn, so the deck stops" \
    "take gm2 from the small-signal transfer (i(vop) - i(von)) / (v(ga) - v(gb)) with gm1 = gm2 (same device, same bias), or map the extracted devices through netgen's match: issue 14"
unmet sh_noise_ratio pexc {ci} \
    "no value (missing) at 3 corners" \
    "not computed on the extracted views: the bench reads gm of M1A, M2A and MPXA by their schematic instance names, and the flat extraction names its devices X0..Xn, so the deck stops" \
    "take gm2 from the small-signal transfer (i(vop) - i(von)) / (v(ga) - v(gb)) with gm1 = gm2 (same device, same bias), or map the extracted devices through netgen's match: issue 14"
unmet sh_pattern_err_pct pex {ff_1.65_-40 tt_1.5_27} \
    "1.3401..1.822 % at 2 corners, worst 1.822 % at tt_1.5_27" \
    "the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold" \
    "issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)"
unmet sh_pattern_err_pct pexc {ss_1.35_85 tt_1.5_27} \
    "1.0634..1.169 % at 2 corners, worst 1.169 % at ss_1.35_85" \
    "the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold" \
    "issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)"
unmet sh_pattern_nvals pex {ff_1.65_-40 tt_1.5_27} \
    "17..17 - at 2 corners, worst 17 - at ff_1.65_-40" \
    "the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold" \
    "issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)"
unmet sh_pattern_nvals pexc {ss_1.35_85 tt_1.5_27} \
    "18..18 - at 2 corners, worst 18 - at ss_1.35_85" \
    "the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold" \
    "issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)"
unmet sh_pedestal_na pex_hiz {ss_1.35_85} \
    "-409.78 nA at ss_1.35_85" \
    "with an ideal source nothing holds x's common mode in hold and the input-CM loop is unstable (sh_loop cm/icm *_hiz), and on the extracted views the track loop rings as well: the held value never settles (long run)" \
    "issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop; and the track-loop compensation (issue 16)"
unmet sh_pedestal_na pexc {ff_1.65_-40} \
    "474.58 nA at ff_1.65_-40" \
    "the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold" \
    "issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)"
unmet sh_pedestal_na pexc_hiz {ff_1.65_-40} \
    "591.01 nA at ff_1.65_-40" \
    "with an ideal source nothing holds x's common mode in hold and the input-CM loop is unstable (sh_loop cm/icm *_hiz), and on the extracted views the track loop rings as well: the held value never settles (C-only view, long run: the wiring C without the R that damps it reads more pessimistic than the R+C view)" \
    "issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop; and the track-loop compensation (issue 16)"
unmet sh_settle_ns pex {ci} \
    "23.084..25 ns at 3 corners, worst 25 ns at ss_1.35_85" \
    "the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold" \
    "issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)"
unmet sh_settle_ns pex_hiz {ci} \
    "24.982..25 ns at 3 corners, worst 25 ns at ss_1.35_85" \
    "with an ideal source nothing holds x's common mode in hold and the input-CM loop is unstable (sh_loop cm/icm *_hiz), and on the extracted views the track loop rings as well: the held value never settles (long run)" \
    "issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop; and the track-loop compensation (issue 16)"
unmet sh_settle_ns pexc {ci} \
    "24.376..25 ns at 3 corners, worst 25 ns at tt_1.5_27" \
    "the extracted track-phase differential loop rings (~6 ns period: the op-amp's x1 junction and wiring C against its Rz zero, with the hold caps feeding back ~0.85 of the output): the held output never enters the 1 % band, the switch-off kick rings through the hold" \
    "issue 14 (the loops measured in place), 15 (compact floor plan), 16 (compensation)"
unmet sh_settle_ns pexc_hiz {ci} \
    "25..25 ns at 3 corners, worst 25 ns at ff_1.65_-40" \
    "with an ideal source nothing holds x's common mode in hold and the input-CM loop is unstable (sh_loop cm/icm *_hiz), and on the extracted views the track loop rings as well: the held value never settles (C-only view, long run: the wiring C without the R that damps it reads more pessimistic than the R+C view)" \
    "issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop; and the track-loop compensation (issue 16)"
unmet sh_settle_ns pvt {sf_1.35_-40 ss_1.35_-40} \
    "24.744..24.987 ns at 2 corners, worst 24.987 ns at ss_1.35_-40" \
    "at 1.35 V the op-amp's output range and CM loop run short (the gate CM sits near the top of the op-amp's output range): the loop settles slowly and the held value drifts at the cold 1.35 V corners" \
    "op-amp headroom at 1.35 V and the compensation: issue 16"
unmet sh_thd_db pex_hiz {ci} \
    "-32.245..-28.684 dB at 3 corners, worst -28.684 dB at tt_1.5_27" \
    "with an ideal source nothing holds x's common mode in hold and the input-CM loop is unstable (sh_loop cm/icm *_hiz), and on the extracted views the track loop rings as well: the held value never settles (long run)" \
    "issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop; and the track-loop compensation (issue 16)"
unmet sh_thd_db pexc_hiz {ci} \
    "-48.72..-31.624 dB at 3 corners, worst -31.624 dB at ff_1.65_-40" \
    "with an ideal source nothing holds x's common mode in hold and the input-CM loop is unstable (sh_loop cm/icm *_hiz), and on the extracted views the track loop rings as well: the held value never settles (C-only view, long run: the wiring C without the R that damps it reads more pessimistic than the R+C view)" \
    "issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop; and the track-loop compensation (issue 16)"
unmet sh_thd_db sch {ci} \
    "not measured in CI: the short record reports SNDR only (40-cycle record, tt, long run: -54.097 dB)" \
    "the short record CI runs (one coherent cycle in 21 samples) cannot tell harmonics from settling error, so sh_thd no longer prints a THD there (it read the SNDR within 0.3 dB); the 40-cycle coherent record takes about 11 min a corner on the schematic, so it runs in the long run (`make pvt`: ksc sim sh_thd -corners ci, and -variant hiz). SNDR >= 50 dB, which CI holds at every ci corner with both sources, bounds THD below -50 dB (the harmonics are part of the SNDR error power)" \
    "the 40-cycle record in CI once the model load is cut (issue 30) or a faster transient of the same record; until then the long run"
unmet sh_thd_db sch_hiz {ci} \
    "not measured in CI: the short record reports SNDR only (40-cycle record, tt, long run: -56.807 dB)" \
    "as sh_thd_db sch, with the ideal source" \
    "the 40-cycle record in CI once the model load is cut (issue 30) or a faster transient of the same record; until then the long run"

unmet sh_x_vcm_mv sch {ss_1.35_85 tt_1.5_27} \
    "108.48..121.26 mV at 2 corners, worst 121.26 mV at ss_1.35_85" \
    "the record includes the full-scale sweep up to 1.5 FS (30 uA per side): the largest excursion comes right after the track phase starts on those steps, before the loop has caught them (tt, ideal source: -131 mV at 512.5 ns, clk just high; in hold x stays within 76 mV); at the sampling edges of the largest levels x's common mode sits 30-45 mV below vcm, the input-CM integrator's residual at large signal" \
    "a faster hold on x's common mode at large signal (more input-CM integrator gain or a lower termination resistance, each with its loop re-measured by sh_loop) and a quicker catch at the start of the track phase; issue 26 re-measures on the R+C view"
unmet sh_x_vcm_mv sch_hiz {ci} \
    "116.94..147.95 mV at 3 corners, worst 147.95 mV at ss_1.35_85" \
    "as sh_x_vcm_mv sch: with the ideal source the input current has no path but M1 and the termination, so the catch at the track-phase start is larger" \
    "a faster hold on x's common mode at large signal (more input-CM integrator gain or a lower termination resistance, each with its loop re-measured by sh_loop) and a quicker catch at the start of the track phase; issue 26 re-measures on the R+C view"
unmet sh_x_vcm_mv pex {ci} \
    "161.3..212.47 mV at 3 corners, worst 212.47 mV at ss_1.35_85" \
    "as sh_x_vcm_mv sch, and on the R+C view the track loop still rings at the step (sh_settle_ns pex 25 ns): x stays away longer" \
    "a faster hold on x's common mode at large signal (more input-CM integrator gain or a lower termination resistance, each with its loop re-measured by sh_loop) and a quicker catch at the start of the track phase; issue 26 re-measures on the R+C view"

unmet sh_x_vcm_mv pvt {ff_1.35_-40 ff_1.35_27 ff_1.35_85 ff_1.5_-40 ff_1.5_27 ff_1.5_85 ff_1.65_85 fs_1.35_-40 fs_1.35_27 fs_1.35_85 fs_1.5_-40 fs_1.5_27 fs_1.5_85 sf_1.35_-40 sf_1.35_27 sf_1.35_85 sf_1.5_-40 sf_1.5_27 sf_1.5_85 sf_1.65_-40 sf_1.65_27 sf_1.65_85 ss_1.35_-40 ss_1.35_27 ss_1.35_85 ss_1.5_-40 ss_1.5_27 ss_1.5_85 ss_1.65_-40 ss_1.65_27 tt_1.35_-40 tt_1.35_27 tt_1.35_85 tt_1.5_-40 tt_1.5_27 tt_1.5_85 tt_1.65_-40 tt_1.65_85} \
    "100.06..147.98 mV at 38 corners, worst 147.98 mV at sf_1.35_-40" \
    "as sh_x_vcm_mv sch (largest after the track phase starts on the 1.5 FS steps), worse at 1.35 V and cold: down to 0.30 V at ss_1.35_-40" \
    "a faster hold on x's common mode at large signal and a quicker catch at the start of the track phase (issue 25 follow-up); the op-amp's output range at 1.35 V (issue 16)"
unmet sh_droop_na pvt_hiz {ff_1.35_-40 fs_1.35_-40 fs_1.5_-40 ss_1.35_-40 ss_1.35_27 tt_1.35_-40 tt_1.35_27} \
    "204.23..525.68 nA at 7 corners, worst 525.68 nA at ss_1.35_-40" \
    "as sh_droop_na pvt, with the ideal source" \
    "op-amp headroom at 1.35 V and the compensation: issue 16"
unmet sh_x_vcm_mv pvt_hiz {ff_1.35_-40 ff_1.35_27 ff_1.35_85 ff_1.5_-40 ff_1.5_27 ff_1.5_85 ff_1.65_-40 ff_1.65_27 ff_1.65_85 fs_1.35_-40 fs_1.35_27 fs_1.35_85 fs_1.5_-40 fs_1.5_27 fs_1.5_85 fs_1.65_-40 fs_1.65_27 fs_1.65_85 sf_1.35_-40 sf_1.35_27 sf_1.35_85 sf_1.5_-40 sf_1.5_27 sf_1.5_85 sf_1.65_-40 sf_1.65_27 sf_1.65_85 ss_1.35_-40 ss_1.35_27 ss_1.35_85 ss_1.5_-40 ss_1.5_27 ss_1.5_85 ss_1.65_-40 ss_1.65_27 ss_1.65_85 tt_1.35_-40 tt_1.35_27 tt_1.35_85 tt_1.5_-40 tt_1.5_27 tt_1.5_85 tt_1.65_-40 tt_1.65_27 tt_1.65_85} \
    "112.08..276.11 mV at 45 corners, worst 276.11 mV at sf_1.5_-40" \
    "as sh_x_vcm_mv pvt, with the ideal source" \
    "as sh_x_vcm_mv pvt"
unmet sh_settle_ns pvt_hiz {sf_1.35_-40 ss_1.35_-40} \
    "22.944..24.986 ns at 2 corners, worst 24.986 ns at ss_1.35_-40" \
    "as sh_settle_ns pvt, with the ideal source" \
    "op-amp headroom at 1.35 V and the compensation: issue 16"
unmet sh_fullscale_ua pvt_hiz {sf_1.35_-40 sf_1.35_27 sf_1.5_-40 ss_1.35_-40 ss_1.5_-40 tt_1.35_-40} \
    "12.907..18.977 uA at 6 corners, worst 12.907 uA at ss_1.35_-40" \
    "as sh_fullscale_ua pvt, with the ideal source" \
    "as sh_fullscale_ua pvt"

unmet sh_x_vcm_mv pexc {ci} \
    "219.28..247.06 mV at 3 corners, worst 247.06 mV at tt_1.5_27" \
    "as sh_x_vcm_mv pex: on the extracted views the step still settles late (sh_settle_ns pex and pexc: 23-25 ns; the -FS to +FS step starts about 4 ns late and overshoots) although every track loop passes there; the C-only view (wiring C without its R) reads worse" \
    "the extracted sign-off (issue 26): op-amp slewing into the extracted gate and x1 capacitance, the compact floor plan (issue 31)"
unmet sh_x_vcm_mv pex_hiz {ci} \
    "203.99..290.28 mV at 3 corners, worst 290.28 mV at ss_1.35_85" \
    "as sh_x_vcm_mv pex, with the ideal source" \
    "the extracted sign-off (issue 26): op-amp slewing into the extracted gate and x1 capacitance, the compact floor plan (issue 31)"
unmet sh_x_vcm_mv pexc_hiz {ci} \
    "287.54..352.23 mV at 3 corners, worst 352.23 mV at ss_1.35_85" \
    "as sh_x_vcm_mv pexc, with the ideal source" \
    "the extracted sign-off (issue 26): op-amp slewing into the extracted gate and x1 capacitance, the compact floor plan (issue 31)"
unmet sh_pattern_err_pct pex_hiz {ff_1.65_-40 tt_1.5_27} \
    "2.7018..3.2283 % at 2 corners, worst 3.2283 % at tt_1.5_27" \
    "on the extracted views the step still settles late (sh_settle_ns pex and pexc: 23-25 ns; the -FS to +FS step starts about 4 ns late and overshoots) although every track loop passes there: with the ideal source the read-back misses by 2.7-3.2 %" \
    "the extracted sign-off (issue 26): op-amp slewing into the extracted gate and x1 capacitance, the compact floor plan (issue 31)"
unmet sh_pattern_nvals pex_hiz {ff_1.65_-40 tt_1.5_27} \
    "16..17 - at 2 corners, worst 16 - at tt_1.5_27" \
    "as sh_pattern_err_pct pex_hiz" \
    "the extracted sign-off (issue 26): op-amp slewing into the extracted gate and x1 capacitance, the compact floor plan (issue 31)"
unmet sh_pattern_err_pct pexc_hiz {tt_1.5_27} \
    "2.1984 % at tt_1.5_27" \
    "as sh_pattern_err_pct pex_hiz, on the C-only view" \
    "the extracted sign-off (issue 26): op-amp slewing into the extracted gate and x1 capacitance, the compact floor plan (issue 31)"
unmet sh_pattern_nvals pexc_hiz {tt_1.5_27} \
    "17 - at tt_1.5_27" \
    "as sh_pattern_err_pct pexc_hiz" \
    "the extracted sign-off (issue 26): op-amp slewing into the extracted gate and x1 capacitance, the compact floor plan (issue 31)"
unmet sh_thd_db pex {ci} \
    "not measured: the long run's extracted views run the short record, which reports SNDR only" \
    "the one-cycle record cannot tell harmonics from settling error (sh_thd_db sch); the 40-cycle record on an extracted view was not run (R+C: about 3 min a corner for one cycle)" \
    "the 40-cycle record on the extracted views in the long run, after the extracted sign-off (issue 26)"
unmet sh_thd_db pexc {ci} \
    "not measured: the long run's extracted views run the short record, which reports SNDR only" \
    "as sh_thd_db pex" \
    "as sh_thd_db pex"
unmet sh_loop_vb_pm_deg pexc_hiz {ci} \
    "49.933..53.724 deg at 3 corners, worst 49.933 deg at tt_1.5_27" \
    "the VCM buffer's loop on the C-only view with the ideal source: the wiring C on vcmx and on the x terminations without the wiring R that damps it (the R+C view keeps 72-73 deg with the V/I source)" \
    "the buffer's compensation against its extracted load, in the extracted sign-off (issue 26)"

# ---- the sample-hold's loops in place (sh_loop, issue 14) --------------
unmet sh_loop_dm_gm_db pex_hiz {ff_1.65_-40} \
    "8.8107 dB at ff_1.65_-40" \
    "the track loop in place has no margin: sh_loop measures PM 28-37 deg and GM 3-5 dB on the R+C view (55-57 deg, 6-8 dB on the schematic): the wiring C on x1 (~10 deg), the gate (~5 deg) and x, and the wiring R (~5.5 deg) pull the op-amp's second pole pair (215 MHz sch -> 134 MHz, Q 0.9) under the track loop's 70-90 MHz crossover (ksc hand sh); with an ideal source: 1.1-2.4 dB" \
    "issue 16: the compensation designed on the ksc hand sh loop model (indirect/cascode or split-length compensation, less x1 and gate C by the compact floor plan of issue 15), signed off on the R+C view"
unmet sh_loop_dm_gm_db pexc_hiz {ff_1.65_-40} \
    "9.0474 dB at ff_1.65_-40" \
    "the track loop in place has no margin on the extracted views: the wiring C on x1, the gate and x (and on the R+C view its R) pull the op-amp's second pole pair under the track loop's crossover (ksc hand sh); with an ideal source the crossover rises further (C-only view, long run: the wiring C without the R that damps it reads more pessimistic than the R+C view)" \
    "issue 16: the compensation designed on the ksc hand sh loop model (indirect/cascode or split-length compensation, less x1 and gate C by the compact floor plan of issue 15), signed off on the R+C view"
unmet sh_loop_dm_pm_deg pex_hiz {ff_1.65_-40 tt_1.5_27} \
    "49.984..53.527 deg at 2 corners, worst 49.984 deg at ff_1.65_-40" \
    "the track loop in place has no margin: sh_loop measures PM 28-37 deg and GM 3-5 dB on the R+C view (55-57 deg, 6-8 dB on the schematic): the wiring C on x1 (~10 deg), the gate (~5 deg) and x, and the wiring R (~5.5 deg) pull the op-amp's second pole pair (215 MHz sch -> 134 MHz, Q 0.9) under the track loop's 70-90 MHz crossover (ksc hand sh); with an ideal source the crossover rises further: 10-18 deg" \
    "issue 16: the compensation designed on the ksc hand sh loop model (indirect/cascode or split-length compensation, less x1 and gate C by the compact floor plan of issue 15), signed off on the R+C view"
unmet sh_loop_hcm_pm_deg pexc {ci} \
    "50.31..53.482 deg at 3 corners, worst 50.31 deg at ss_1.35_85" \
    "the CMFB loop in hold with the extracted y and x1 wiring C (C-only view, long run: the wiring C without the R that damps it reads more pessimistic than the R+C view)" \
    "the compact op-amp floor plan (issue 15) and the compensation (issue 16)"
unmet sh_loop_hcm_pm_deg pexc_hiz {ff_1.65_-40 ss_1.35_85} \
    "53.238..53.377 deg at 2 corners, worst 53.238 deg at ss_1.35_85" \
    "the CMFB loop in hold with the extracted y and x1 wiring C (C-only view, long run: the wiring C without the R that damps it reads more pessimistic than the R+C view)" \
    "the compact op-amp floor plan (issue 15) and the compensation (issue 16)"
unmet sh_loop_icm_gm_db pvt {sf_1.35_-40 ss_1.35_-40} \
    "missing at 2 corners" \
    "at sf/ss 1.35 V -40 C the input-CM loop has no crossover (|T| < 1 everywhere: it has lost its gain with the op-amp's CM loop, opamp_cmfb_gain_db pvt), so no gain margin is defined: no value" \
    "the op-amp's CM-loop headroom at 1.35 V cold (issue 16)"
unmet sh_loop_icm_gm_db pvt_hiz {sf_1.35_-40 ss_1.35_-40} \
    "missing at 2 corners" \
    "with an ideal source x has no conductance to VCM: the input-CM integrator's loop gain rises by ~20 dB and its crossover into the phase of the CMFB loop nested in it; the track-phase CM loops have no margin (PM below 0, GM negative: unstable) at most corners" \
    "issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop"
unmet sh_loop_icm_pm_deg pvt {sf_1.35_-40 ss_1.35_-40} \
    "missing at 2 corners" \
    "as sh_loop_icm_pm_deg sch: the input-CM loop crosses at 5-11 MHz where the nested CMFB loop already adds its phase; at sf/ss 1.35 V -40 C it has no crossover at all (no value: |T| < 1, the loop has lost its gain with the op-amp's CM loop, opamp_cmfb_gain_db pvt)" \
    "as sh_loop_icm_pm_deg sch: issue 16 (integrator gm and XCR), and the op-amp's CM-loop headroom at 1.35 V cold"
unmet sh_loop_icm_pm_deg pvt_hiz {sf_1.35_-40 ss_1.35_-40} \
    "missing at 2 corners" \
    "with an ideal source x has no conductance to VCM: the input-CM integrator's loop gain rises by ~20 dB and its crossover into the phase of the CMFB loop nested in it; the track-phase CM loops have no margin (PM below 0, GM negative: unstable) at most corners" \
    "issue 16 item 1: a defined input common mode whatever the source impedance (hold-phase ties of x to VCM, or an input-CM loop designed for the ideal source's x impedance), then the CM loops re-measured by sh_loop"

# ---- the V/I converter (blocks/vi) --------------------------------------
unmet vi_match_pct mc {mc7_5 mc7_6 mc7_7} \
    "1.5246..2.1533 % at 3 corners, worst 2.1533 % at mc7_6" \
    "the two res_xhigh_po_2p85 resistors (W 2.85, L 17.4 um) match to sigma ~0.9..1.2 % (kit Pelgrom 4.64 %um/sqrt(WL)); 1 % is passed by 7 of 10 runs" \
    "nine times the resistor area per side (3 x 3 common-centroid units) for 3 sigma ~1 %: V/I converter issue 20"
