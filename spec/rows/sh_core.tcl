# Rows of the fully balanced SI sample-hold core (blocks/sh_core); same syntax
# as spec/table.tcl.  The brief's rows sh_settle_ns, sh_fullscale_ua and
# sh_thd_db stay in spec/table.tcl.  Hand figures are from the hand analysis
# of this design (blocks/sh_core/README.md, 'ksc hand sh' beside them):
# M1/M2 nfet_01v8_lvt 2 x 5/2 um (WL = 20 um2) at Ib = 40 uA, gm ~ 0.45 mS;
# kit pair mismatch A_VT = 7.64 mV.um (hand mocd) -> sigma(dVt) = 1.71 mV.
row sh_gain_err_pct "-" {in -5 5} % sh_step {ci mc} \
    "added: held differential output over sampled differential input at +/-FS, minus 1, taken right after the two full-scale steps (-FS to +FS and back: a ring or slow tail of the step shows in it; before issue 14 it was taken on repeated levels, where neither shows). Systematic part ~0: the integrator loop has no static error and M1/M2 see the same Vds (x and the output both at VCM). Mismatch: slope error = dVt x dgm/dI (~0.6 gm/I = 6.5 /V in moderate inversion at 40 uA) = 1.1 %, plus beta mismatch ~0.5 % -> sigma 1.2 %, 3 sigma 3.6 %; 5 % passes that and fails M2 widened 20 % (+20 %)"
row sh_offset_na "-" {in -4000 4000} nA sh_step {ci mc} \
    "added: held differential output at zero input. Mismatch: M1/M2 dVt x gm = 1.71 mV x 0.45 mS = 0.77 uA per side, pfet sources MPX/MPO (W 24 L 1, 1.56 mV x 0.25 mS) 0.39 uA per side -> 0.86 uA per side, x sqrt(2) differential = 1.2 uA sigma, 3 sigma 3.7 uA (9 % of the 40 uA differential full scale); a fixed error the system trims, not a distortion"
row sh_hold_settle_ns "-" {<= 5} ns sh_step ci \
    "added: the switch-off kick (VCM-biased switch charge and clock feedthrough, cancelled to first order by the dummies and the balanced pair, leaves a CM gate kick that gm1a - gm1b turns differential) must be back inside the 1 % band within 5 ns so that the next stage, sampling during this hold, has 20 ns of the 25 ns phase"
row sh_pedestal_na "-" {in -400 400} nA sh_step ci \
    "added: hold step at +FS = 1 % of the 40 uA differential full scale. Hand: Q = W L Cox (Vgs - Vt)/2 = 0.63 fC, dV = Q/C = 1.0 mV on each held gate, common mode; its differential part is the gm mismatch at +FS (gm at 60 vs 20 uA, ~0.5 x 0.45 mS x 1 mV ~ 0.2 uA) before the dummies take back their half -> < 0.4 uA"
row sh_droop_na "-" {in -200 200} nA sh_step ci \
    "added: change of the held differential output over one hold phase (8 ns after the edge to its end). Leakage of the floating op-amp inputs (pfet gates, off switch at Vds ~ 0) is < 1 pA, i.e. < 0.05 mV/us on 0.5 pF; what remains is the tail of the switch-off recovery: 0.5 % of full scale"
row sh_x_vcm_mv "-" {<= 100} mV sh_step ci \
    "added (issue 25): each input node x stays within 100 mV of vcm over the whole sh_step record, whatever the source (CI runs it with the V/I's 12.5 kohm and with an ideal current source). At 1.35 V vcm = VDD/3 = 0.45 V, and M1's drain needs Vdsat (<= 0.2 V) plus 0.1 V of room to stay a current source; the switches SA/SB and SH open at vcm only if x is there (signal-independent charge); a 100 mV excursion drives at most 100 mV / 6.2 kohm = 16 uA into the x termination, which the track loop returns within the phase. Chosen before the figure was measured."
row sh_mc_settle_ns "1% settling <= 22 ns" {<= 22} ns sh_step mc \
    "added: the brief's settling row per mismatch run (tt_mm): mismatch moves gm1 by < 1 %, so tau = C/gm1 and the 1 % time barely move"
row sh_sndr_db "-" {>= 50} dB sh_thd ci \
    "added: SNDR of the same coherent record; the transient has no device noise, so this is distortion plus numerical error only and must at least match the brief's THD figure; thermal noise is judged by sh_noise_na"
row sh_pattern_err_pct "-" {<= 1} % sh_pattern ci \
    "added: every stored value read back within 1 % of the 40 uA differential full scale: settling of the worst 2 FS jump within the phase (tau ~ 2 ns, 22 ns -> < 0.1 %), gain error ~0.2 %, pedestal + droop ~0.3 % (hand); mismatch offset is a fixed error judged by sh_offset_na"
row sh_pattern_nvals "-" {>= 20} - sh_pattern ci \
    "added: the 20 written values (zero, +/-FS alternating, halves, 11 pseudo-random) all read back within the stated 1 %; the brief asks >= 16"
row sh_noise_na "-" {<= 89} nA sh_noise ci \
    "added: rms differential noise of the held value must keep SNR >= 50 dB at full scale (28.3 uA rms / 10^(50/20) = 89 nA), so noise does not spend the THD budget. Hand kT/C with channel-noise shaping: gm2 sqrt(2 kT/C (2/3)(1 + gmp/gm1)) = 48 nA at tt 27 C (x_hand_na)"
row sh_noise_ratio "-" {in 0.5 3} x sh_noise ci \
    "added: simulated over hand (kT/C shaped by M1 and source channel noise); above 1 the op-amp's own noise, which the hand figure leaves out; 3x bounds it at twice the sampled thermal noise"
# ---- the loops measured in place (bench sh_loop, issue 14).  Hand analysis
# (ksc hand sh: the track loop's poles and zeros from the node capacitances)
row sh_loop_dm_pm_deg "-" {>= 55} deg sh_loop ci \
    "added: the track-phase differential loop (x -> SA -> op-amp -> gate -> M1 -> x, the hold caps around the op-amp) in place: 55 deg, the brief's op-amp PM figure, keeps the closed-loop step overshoot under ~13 % (second-order equivalent, zeta ~ 0.6) so the 1 % band is reached in the settling time eq. 4.7 assumes; the op-amp's own PM row is measured at beta = 0.5, here the caps feed back ~0.85"
row sh_loop_dm_gm_db "-" {>= 10} dB sh_loop ci \
    "added: gain margin of the same loop: 10 dB leaves room for the loop gain to rise by 3x (gm1 at ff cold and at +FS, where M1 carries 60 uA: gm ~ sqrt(1.5) x; extraction) before the loop rings"
row sh_loop_cm_pm_deg "-" {>= 55} deg sh_loop ci \
    "added: the op-amp's CMFB loop in place in the track phase (detector on the held gates, loads M1/M2 and the gate caps): the same 55 deg as opamp_cmfb_pm_deg"
row sh_loop_cm_gm_db "-" {>= 6} dB sh_loop ci \
    "added: gain margin of the CMFB loop in place: 6 dB as opamp_cmhold_gm_db; the CM path carries the switch kick and supply ripple, not the signal, so the DM loop's 10 dB is not asked"
row sh_loop_icm_pm_deg "-" {>= 55} deg sh_loop ci \
    "added: the input-CM loop (x common mode -> gm-C integrator -> vcmo -> CMFB -> gate CM -> M1 -> x) in the track phase: an integrator loop whose second pole is the CMFB loop; 55 deg so the x common mode returns to VCM without ringing within the track phase"
row sh_loop_icm_gm_db "-" {>= 6} dB sh_loop ci \
    "added: gain margin of the input-CM loop: 6 dB, as the other CM loops"
row sh_loop_hcm_pm_deg "-" {>= 55} deg sh_loop ci \
    "added: the CMFB loop in the hold phase (op-amp inputs floating on the hold caps, which return ~0.85 of the output CM to them): 55 deg as in track"
row sh_loop_hcm_gm_db "-" {>= 6} dB sh_loop ci \
    "added: gain margin of the CMFB loop in hold, in place (opamp_cmhold measures it on a copy of the hold network): 6 dB"
row sh_loop_hdm_pm_deg "-" {>= 55} deg sh_loop ci \
    "added: the hold-phase differential loop: the op-amp with its outputs fed back through the 0.5 pF hold caps to its floating inputs (beta ~ 0.85): its ringing after the sampling edge is the pedestal and hold-settling error; 55 deg as the track loop"
row sh_loop_hdm_gm_db "-" {>= 10} dB sh_loop ci \
    "added: gain margin of the hold-phase differential loop: 10 dB, as the track loop"
row sh_loop_vb_pm_deg "-" {>= 55} deg sh_loop ci \
    "added (issue 25): the VCM buffer's own loop (vcm -> vcmx, unity gain, into the x terminations and its output MIM), measured in place in the track phase: 55 deg, as the core's other loops, so vcmx returns without ringing after the x excursions of a step"
row sh_loop_vb_gm_db "-" {>= 10} dB sh_loop ci \
    "added (issue 25): the buffer is an amplifier in unity feedback, a main loop like the track DM loop: 10 dB of gain margin, because a loop with little gain margin rings near its -180 deg frequency whatever its phase margin"
row sh_loop_probe_mv "-" {<= 1} mV sh_probe ci \
    "added: the probes must not move the operating point: largest difference between the probed core and an unprobed copy over va, vb, y, vcmo and the held gates, track phase; 1 mV on a held gate is gm1 x 1 mV = 0.45 uA of M1 current, ~1 % of the 40 uA differential full scale"
row sh_loop_dm_xchk_db "-" {<= 1} dB sh_loop ci \
    "added: the probe cross-checked by another method in the same run: the unprobed copy's closed track loop (DM current into x, DM gate voltage out) follows T/(1+T) of the probe, normalised at 1 kHz, within 1 dB up to 3x the crossover; T off by 2x moves T/(1+T) by up to 6 dB near the crossover, a swapped sign or a wrong break by far more"
