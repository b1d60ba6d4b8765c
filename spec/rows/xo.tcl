# Rows of the 20 MHz Pierce crystal oscillator (blocks/xo); same syntax as spec/table.tcl.
# Crystal: KSS CX2520SB 20 MHz, R1 <= 100 ohm, CL 8 pF; C0 3 pF, C1 3 fF
# (tests/fixtures/xtal_20m.spice).  Hand xo: Rneg = gm C1 C2 / (w^2 (C1 C2 +
# C0 (C1 + C2))^2) with C1 = C2 = 16 pF, C0 = 3 pF -> 1.3e5 ohm/S: 3x ESR
# needs gm ~ 2.5 mS, ~120 uA at gm/Id ~ 23 (current-reuse pair).
row xo_buf_ua "-" {<= 40} uA xo_kick ci \
    "added: squaring buffer supply alone (self-biased NAND at its trip point + three inverters, 20 fF load): hand: crowbar ~15 uA + C V f = 0.1 pF x 1.5 V x 20 MHz = 3 uA"
row xo_drive_uw "-" {<= 100} uW xo_kick ci \
    "added: crystal drive level R1 Imot^2 / 2 at R1 = 100 ohm must stay under the CX2520SB's 100 uW maximum"
row xo_env_drift_ppm "-" {in -100 100} ppm xo_kick ci \
    "added: envelope growth per cycle of the run seeded at the searched equilibrium; the growth of a 20 % seed error is ~1e-4..1e-3 per cycle (tau = 2 L1 / (|Rneg| - R1) ~ 10^3 cycles), so +/-100 ppm/cycle puts the seed within a few % of the settled amplitude"
row xo_env_conv_pct "-" {in -3 3} % xo_kick ci \
    "added: the run seeded 20 % low grows back; the zero of the growth line through both runs is the amplitude it converges to, within 3 % of the seeded one (a stable equilibrium, not a marginal one)"
row xo_jitter_ps "-" {<= 10} ps xo_jitter ci \
    "added: rms period jitter from the block's white noise; hand: kT/C on the 16 pF output node (16 uV) over the sine slope at xout (~0.5 V x 2 pi 20 MHz) gives ~0.3 ps; 10 ps keeps aperture jitter for a 1 MHz full-scale input at SNR -20log(2 pi f sigma) = 84 dB, far above the kT/C-limited hold"
