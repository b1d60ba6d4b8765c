# Rows of the balanced V/I converter (blocks/vi); same syntax as spec/table.tcl.
# V/I converter (blocks/vi): R = 0.25 V / 20 uA = 12.5 kohm per side.
row vi_gm_us "-" {in 66 94} uS vi_dc ci \
    "added: 1/R = 80 uS; the kit model's body tc1 = -1.47e-3 - 5e-7 rs (rs = 2 kohm/sq) = -2.47e-3/K, tc2 = 2.7e-6 moves R by +17 % at -40 C and -14 % at 85 C (hand vi): 80 uS -15 %/+17 %. ngspice drops tc on the kit's expression-valued body resistor, so the simulated figure barely moves; the limit is set by the model file"
row vi_fs_ua "-" {>= 16.5} uA vi_dc ci \
    "added: 20 uA at 0.25 V, tt 27 C; -15 % at -40 C from the same tc (17.1 uA) less 3 % for the resistor process spread the five FET corners do not move"
row vi_lin_pct "-" {<= 0.1} % vi_dc ci \
    "added: deviation from the best line over +/-0.25 V; 0.1 % of full scale leaves THD margin far below -50 dB"
row vi_match_pct "-" {in -3 3} % vi_dc mc \
    "added: gm mismatch between the two sides per mismatch run. A gm mismatch turns dg/2*vd into common-mode current, which the balanced core's CMFB rejects, so it costs no distortion; 3 % keeps that CM error under 0.6 uA. Kit Pelgrom 4.64 %um/sqrt(WL) at W = 2.85, L = 17.4 um gives sigma = 0.93 % for the pair, so 3 sigma = 2.8 %"

