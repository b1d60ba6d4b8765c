# Rows of the MOS current-divider pair (blocks/mocd); same syntax as spec/table.tcl.
# The brief's rows mocd_inl_lsb (endpoint INL, both signs, <= 1 LSB) and
# mocd_monotonic stay in spec/table.tcl.  LSB = one code step of beta,
# 2/256 = 1/128 (a = code/256 per divider, beta = +/-(2a-1)).
# Hand figures: ladder unit nfet_05v0_nvt 20/2 um, R_u = 1.5 kohm at
# Vgs = VDD - VCM = 0.75 V (tt; one unit, Vds = 10 mV, kit model); input
# resistance R_u/2, so I = 20 uA per side moves the input node 15 mV (tt) to
# 27 mV (ss 1.35 V 85 C) from VCM; kit mismatch (tt_mm, same bias, 40 runs):
# sigma(I)/I = sigma_u = 0.19 % (WL = 40 um2).
row mocd_dnl_lsb "-" {<= 1} LSB mocd_sweep ci \
    "added: |DNL| <= 1 LSB with the step sign checked by mocd_monotonic; systematic DNL is the MSB carry (7F->80): the ladder's division is exact only while the nodes sit at VCM, the 15-27 mV swing leaves 0.08 (tt) to 0.6 LSB (ss 1.35 V 85 C) at 20/2 um, measured; at 10/4 um (90 mV) it was 0.78 LSB at tt, so the unit was made wider and shorter"
row mocd_gain_s0_pct "-" {in -0.5 0.5} % mocd_sweep ci \
    "added: endpoint slope against the ideal 2/256 per code, sgn = 0; the ladder ratio is set by unit matching only (no absolute value enters), so 0.5 % (0.64 LSB over full scale) covers the output-track IR drop of the layout"
row mocd_gain_s1_pct "-" {in -0.5 0.5} % mocd_sweep ci \
    "added: as mocd_gain_s0_pct for sgn = 1 (endpoint slope -2/256 per code)"
row mocd_offset_s0_lsb "-" {in -1 1} LSB mocd_sweep ci \
    "added: beta at code 80 (ideal 0) in LSB, sgn = 0; ideally zero because beta = a_A + a_B - 1 and both halves split I equally; set to the INL limit since it is the INL at the MSB carry"
row mocd_offset_s1_lsb "-" {in -1 1} LSB mocd_sweep ci \
    "added: as mocd_offset_s0_lsb for sgn = 1"
row mocd_beta40_s0 "-" {in -0.5078125 -0.4921875} - mocd_sweep ci \
    "added: issue 5 / Fig. 4.13: code 40 gives beta = 2*64/256 - 1 = -0.5 with sgn = 0, within 1 LSB (1/128)"
row mocd_beta40_s1 "-" {in 0.4921875 0.5078125} - mocd_sweep ci \
    "added: code 40 gives beta = 1 - 2*64/256 = +0.5 with sgn = 1, within 1 LSB (1/128)"
row mocd_sign_dv_mv "-" {<= 1} mV mocd_sweep ci \
    "added: largest change of any ladder node (inputs and the 14 inner nodes; inputs only on extracted views) between sgn = 0 and 1 at the same code; eq. 4.8: every leg ends on outp or outn, both at VCM, so the node voltages do not depend on the steering; 1 mV is 7 % of the 15 mV input swing"
row mocd_mc_inl_lsb "divider INL <= 1 LSB" {<= 1} LSB mocd_sweep mc \
    "added: the brief's INL row per mismatch run (tt_mm); hand: the MSB split fraction errs by (dR_rest - dR_leg)/4R, sigma <= sqrt2 sigma_u/4 = 0.067 % of I = 0.17 LSB of a (I/256) per divider; beta's LSB is 2/256 and beta = a_A + a_B - 1 averages the two dividers: sigma 0.12 LSB, 3 sigma 0.36 LSB, plus the systematic carry error (0.04 LSB tt)"
row mocd_mc_dnl_lsb "-" {<= 1} LSB mocd_sweep mc \
    "added: DNL per mismatch run; the MSB carry step carries twice the INL error: 3 sigma ~ 0.7 LSB at sigma_u = 0.19 %"
row mocd_mc_monotonic "monotonic" {== 1} - mocd_sweep mc \
    "added: the brief's monotonic row per mismatch run"
