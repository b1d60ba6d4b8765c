# Rows of the balanced V/I converter (blocks/vi); same syntax as spec/table.tcl.
# V/I converter (blocks/vi): R = 0.25 V / 20 uA = 12.5 kohm per side.
row vi_gm_us "-" {in 66 94} uS vi_dc ci \
    "added: 1/R = 80 uS; the kit model's body tc1 = -1.47e-3 - 5e-7 rs (rs = 2 kohm/sq) = -2.47e-3/K, tc2 = 2.7e-6 moves R by +17 % at -40 C and -14 % at 85 C (hand vi): 80 uS -15 %/+17 %. ngspice drops tc on the kit's expression-valued body resistor, so the simulated figure barely moves; the limit is set by the model file" \
    -was {in 68 92} \
    -revised "the first bounds (+/-15 %) came from tc1/tc2 read as -9..+12 % over -40..85 C; the model file's body tc (tc1 = -2.47e-3/K at rs = 2 kohm/sq, tc2 = 2.7e-6) gives +17 %/-14 % (hand vi), so the window became 80 uS -15 %/+17 %"
row vi_fs_ua "-" {>= 16.5} uA vi_dc ci \
    "added: 20 uA at 0.25 V, tt 27 C; -15 % at -40 C from the same tc (17.1 uA) less 3 % for the resistor process spread the five FET corners do not move" \
    -was {>= 17} \
    -revised "17 uA was 20 uA less the -15 % drift alone; 3 % more for the resistor's process spread, which the FET corners do not move"
row vi_lin_pct "-" {<= 0.1} % vi_dc ci \
    "added: deviation from the best line over +/-0.25 V; 0.1 % of full scale leaves THD margin far below -50 dB"
row vi_match_pct "-" {in -1 1} % vi_dc mc \
    "revised: gm mismatch between the two sides per mismatch run. A gm mismatch turns dg/2*vd into common-mode current, which the balanced core's CMFB rejects, so it costs little distortion; but the kit's Pelgrom 4.64 %um/sqrt(WL) at W = 2.85, L = 17.4 um gives sigma = 0.93 % for the pair, 3 sigma = 2.8 %, so the resistor as drawn misses +/-1 % in some runs (on the unmet list). +/-1 % keeps the CM error under 0.2 uA at full scale" \
    -was {in -0.5 0.5} \
    -revised "0.5 % was set for -52 dB even-order leakage, assuming the mismatch reaches the output differentially; in the balanced core with CMFB the mismatch becomes common mode (rejected), so twice that, 1 %, is enough: 0.2 uA CM error at full scale. (The earlier move to +/-3 % broke the 2x rule and was undone.)"
