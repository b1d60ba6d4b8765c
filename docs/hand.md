# Hand analysis

Written by `ksc hand all` (single topics by `ksc hand TOPIC`); do not edit by hand.
Device parameters are measured by ngspice runs of the kit models made by the command
(lib/ksc/hand/mos.sp at tt 27 C, ss 85 C, ff -40 C; lib/ksc/hand/mm.sp, tt_mm, fixed seed).
Verdict lines judge the spec rows (spec/table.tcl): confirm, or revise with the reason.

<!-- hand:sh -->
## S/H: settling, kT/C, hold mirror, switch, op-amp need (eq 4.4-4.7)

```
Kit devices, measured (ngspice, combined sky130.lib.spice; W = 5 um, |Vds| = VCM = 0.675 V, bulk = source):
corner   device                       L/um  Vth/V  Vgs/V  Id/W        fT        Cgg/WL       gm/gds
-------  ---------------------------  ----  -----  -----  ----------  --------  -----------  ------
tt 27C   sky130_fd_pr__nfet_01v8_lvt  0.15  0.586  0.760  31.5 uA/um  71.3 GHz  4.69 fF/um2  15.6
tt 27C   sky130_fd_pr__nfet_01v8_lvt  0.5   0.518  0.692  9.50 uA/um  5.86 GHz  5.16 fF/um2  69.8
tt 27C   sky130_fd_pr__nfet_01v8_lvt  1     0.483  0.656  4.64 uA/um  1.39 GHz  5.28 fF/um2  80.6
tt 27C   sky130_fd_pr__nfet_01v8_lvt  2     0.457  0.634  2.24 uA/um  330 MHz   5.40 fF/um2  127
tt 27C   sky130_fd_pr__nfet_01v8_lvt  4     0.443  0.616  1.08 uA/um  80.2 MHz  5.33 fF/um2  168
tt 27C   sky130_fd_pr__pfet_01v8_lvt  0.35  0.336  0.445  1.93 uA/um  2.43 GHz  3.61 fF/um2  13.6
tt 27C   sky130_fd_pr__pfet_01v8_lvt  0.5   0.408  0.546  1.42 uA/um  1.17 GHz  3.87 fF/um2  23.1
tt 27C   sky130_fd_pr__pfet_01v8_lvt  1     0.444  0.608  744 nA/um   290 MHz   4.08 fF/um2  59.4
tt 27C   sky130_fd_pr__pfet_01v8_lvt  2     0.436  0.610  325 nA/um   62.3 MHz  4.15 fF/um2  144
tt 27C   sky130_fd_pr__nfet_01v8      0.5   0.629  0.800  8.75 uA/um  5.16 GHz  5.39 fF/um2  87.7
ss 85C   sky130_fd_pr__nfet_01v8_lvt  0.15  0.564  0.769  24.7 uA/um  56.6 GHz  4.62 fF/um2  18.1
ss 85C   sky130_fd_pr__nfet_01v8_lvt  0.5   0.491  0.677  7.25 uA/um  4.61 GHz  5.01 fF/um2  72.5
ss 85C   sky130_fd_pr__nfet_01v8_lvt  1     0.454  0.634  3.52 uA/um  1.09 GHz  5.13 fF/um2  83.2
ss 85C   sky130_fd_pr__nfet_01v8_lvt  2     0.426  0.610  1.68 uA/um  255 MHz   5.25 fF/um2  133
ss 85C   sky130_fd_pr__nfet_01v8_lvt  4     0.414  0.587  784 nA/um   60.4 MHz  5.16 fF/um2  173
ss 85C   sky130_fd_pr__pfet_01v8_lvt  0.35  0.327  0.425  1.47 uA/um  1.90 GHz  3.51 fF/um2  14.1
ss 85C   sky130_fd_pr__pfet_01v8_lvt  0.5   0.387  0.512  1.08 uA/um  924 MHz   3.71 fF/um2  24.0
ss 85C   sky130_fd_pr__pfet_01v8_lvt  1     0.423  0.574  592 nA/um   244 MHz   3.86 fF/um2  60.3
ss 85C   sky130_fd_pr__pfet_01v8_lvt  2     0.415  0.576  261 nA/um   53.0 MHz  3.91 fF/um2  144
ss 85C   sky130_fd_pr__nfet_01v8      0.5   0.593  0.775  6.63 uA/um  4.03 GHz  5.22 fF/um2  90.2
ff -40C  sky130_fd_pr__nfet_01v8_lvt  0.15  0.609  0.757  41.2 uA/um  90.9 GHz  4.80 fF/um2  13.7
ff -40C  sky130_fd_pr__nfet_01v8_lvt  0.5   0.552  0.721  13.9 uA/um  8.27 GHz  5.36 fF/um2  67.4
ff -40C  sky130_fd_pr__nfet_01v8_lvt  1     0.520  0.692  6.94 uA/um  2.01 GHz  5.49 fF/um2  78.4
ff -40C  sky130_fd_pr__nfet_01v8_lvt  2     0.495  0.672  3.42 uA/um  486 MHz   5.59 fF/um2  122
ff -40C  sky130_fd_pr__nfet_01v8_lvt  4     0.479  0.659  1.74 uA/um  125 MHz   5.54 fF/um2  164
ff -40C  sky130_fd_pr__pfet_01v8_lvt  0.35  0.362  0.493  2.90 uA/um  3.37 GHz  3.91 fF/um2  13.3
ff -40C  sky130_fd_pr__pfet_01v8_lvt  0.5   0.448  0.606  2.16 uA/um  1.62 GHz  4.26 fF/um2  22.5
ff -40C  sky130_fd_pr__pfet_01v8_lvt  1     0.483  0.666  1.06 uA/um  372 MHz   4.52 fF/um2  59.1
ff -40C  sky130_fd_pr__pfet_01v8_lvt  2     0.476  0.669  459 nA/um   79.2 MHz  4.60 fF/um2  145
ff -40C  sky130_fd_pr__nfet_01v8      0.5   0.673  0.840  12.9 uA/um  7.31 GHz  5.62 fF/um2  85.3
(all at gm/Id = 10 /V; fT = gm/(2 pi Cgg))

Inputs: fclk = 20.0 MHz (spec clock_mhz), T = 50.0 ns, N = 2 phases, gamma = 1.0 %,
        C = 500 fF (brief), full scale Ifs = 20.0 uA, settling limit 22.0 ns (spec sh_settle_ns).

eq. 4.5: gamma = exp(-T/(N tau));  eq. 4.7: C < T g2 / (N ln(1/|gamma|))
g2       Cmax (eq 4.7)  t1% at Cmax  t1% at 0.5 pF
-------  -------------  -----------  -------------
50.0 uS  271 fF         25.0 ns      46.1 ns
92.1 uS  500 fF         25.0 ns      25.0 ns
100 uS   543 fF         25.0 ns      23.0 ns
150 uS   814 fF         25.0 ns      15.4 ns
200 uS   1.09 pF        25.0 ns      11.5 ns
300 uS   1.63 pF        25.0 ns      7.68 ns
eq 4.7 for 0.5 pF: g2 >= C N ln(1/gamma)/T = 500 fF x 2 x 4.605 / 50.0 ns = 92.1 uS  (t1% = T/N = 25.0 ns)
22 ns limit:       g2 >= C ln(100)/t_lim = 105 uS  (tau = C/g2 = 4.78 ns, t1% = tau ln100)
design g2 = 1.25 x max(...) = 131 uS at the lowest mirror current (margin for op-amp pole, switch, corners: a choice)

kT/C for C = 0.5 pF: v = sqrt(k T / C); differential = sqrt(2) x
T     single-ended  differential  as current (x g2, ss)
----  ------------  ------------  ---------------------
27 C  91.0 uV       129 uV        16.4 nA
85 C  99.4 uV       141 uV        18.0 nA
chapter: sqrt(kT/C) = 91 uV -> reproduced at 27 C single-ended (91.0 uV); differential at 85 C is 141 uV
kT/C-limited SNR (full-scale sine, differential, ss 85 C) = 54.9 dB

Hold mirror M1/M2 (nfet_01v8_lvt): bias Ib = 2 Ifs = 40.0 uA (modulation index 0.5, a choice),
  currents 20.0 uA .. 60.0 uA; g2 >= 131 uS at 20.0 uA -> gm/Id = 6.54 /V
  L: largest L with fT >= 10 fclk = 200 MHz at that gm/Id, ss 85 C (chapter design step, eq 2.14):
L/um  fT tt27   fT ss85   Vgs ss85  fT>=10fclk
----  --------  --------  --------  ----------
0.15  87.6 GHz  73.4 GHz  0.860     yes
0.25  31.0 GHz  25.1 GHz  0.832     yes
0.35  16.5 GHz  13.3 GHz  0.797     yes
0.5   8.22 GHz  6.53 GHz  0.779     yes
1     2.06 GHz  1.61 GHz  0.741     yes
2     495 MHz   380 MHz   0.718     yes
4     124 MHz   92.2 MHz  0.698     no
  -> L = 2 um, W = W0 Imin/Id0 = 5.0 um  (chapter: 6/5 um; fT falls with L and L = 4 um is already below 10 fclk)
corner  g2@Imin  g2@Ib   g2@Imax  Vgs@Imax/V  C+2Cgg  t1% (tau ln100)  gamma@T/N
------  -------  ------  -------  ----------  ------  ---------------  ---------
tt      152 uS   212 uS  257 uS   0.897       614 fF  18.7 ns          0.210%
ss      131 uS   181 uS  217 uS   0.947       614 fF  21.6 ns          0.481%
ff      186 uS   263 uS  320 uS   0.847       615 fF  15.3 ns          0.053%

Switch (nfet_01v8_lvt, gate VDDmin = 1.35 V, source at VCM, bulk 0), measured at W/L = 3/0.15, ss 85 C;
  Ron C << tau taken as Ron <= 1/(10 g2) = 764 Ohm; VCM = highest with switch W <= 10 um (a choice):
VCM/V  Ron (3/0.15)  Vth/V  Vgs-Vt/V  W for Ron/um
-----  ------------  -----  --------  ------------
0.400  1.05 kOhm     0.636  0.314     4.2
0.450  1.36 kOhm     0.642  0.258     5.4
0.500  1.90 kOhm     0.647  0.203     7.5
0.550  3.00 kOhm     0.653  0.147     11.8
0.600  5.45 kOhm     0.658  0.092     21.4
0.675  18.0 kOhm     0.665  0.010     70.7
  -> VCM = 0.5 V: Ron = 1.90 kOhm at 3 um, Vth (body effect) = 0.647 V, Vgs - Vt = 0.203 V
  -> W = 7.5 um, L = 0.15 um, Ron = 761 Ohm, Ron C = 467 ps vs tau = 4.68 ns
  charge injection Q = W L Cox (Vgs - Vt)/2, Cox = Cgg/(WL) measured = 5.52 mF/m2:
  Q = 628 aC, dV = Q/C = 1.02 mV, dI = g2 dV = 185 nA = 0.92 % of Ifs
  (VCM-biased: signal-independent offset; common mode in the balanced pair, so it cancels to first order)

Op-amp from eq 4.4.a: gm >> g1 + gL + gL g1/g2, with g1 = g2 = 181 uS (ss, Ib), gL = g3 + go,
  g3 = g2 of the next cell (assumption), go = 2 gds(M) + gds(pfet bias L=1) = 11.1 uS
  sum = 564 uS; '>>' taken as 10x -> gm(op-amp) >= 5.64 mS  (chapter Table 4.1: 55 mA/V)
  GBW by the design step 10 g2/C: 10 x 131 uS / 0.5 pF / 2 pi = 416 MHz  (chapter used 100 MHz)
  loop with one op-amp pole at 2 pi GBW: w0 = g2/C (ss, Imin) = 213 Mrad/s;
  t1% at GBW = 100 MHz: 12.4 ns; GBW needed for 22.0 ns: 66.6 MHz

THD at 1 MHz, 20 samples/period, from the signal-dependent settling error eps(i) = exp(-T/(N C/g2(Ib +/- i))),
  differential, ss 85 C (mirror and op-amp taken linear): THD = -78.0 dB
Supply: gate of M1/M2 at Imax = 0.947 V (ss 85), 0.847 V (ff -40); bias pfet vdsat = 0.159 V vs VDD - VCM = 0.850 V
Mirror drain at VCM = 0.5 V: vdsat(M1/M2, Imax, ss) = 0.396 V (device sweeps were at |Vds| = 0.675 V)
PSR: 100 mV ripple x gds(bias pfet) = 663 nA per side, common mode; 10 % gds mismatch (assumption) -> -49.6 dBc of Ifs
Current: 2 sides x (M1 + M2) x Ib = 160 uA

verdict supply_v         confirm (1.35..1.65; brief: supply 1.5 V +/-10%) because at 1.35 V the M1/M2 gate needs 0.947 V at Imax (ss) leaving 0.403 V for the op-amp output; with VCM = 0.5 V (not VDD/2 = 0.675 V, where the switch has Vgs-Vt = 0.010 V) the switch is 7.5 um, the bias pfet needs 0.159 V < VDD-VCM and the V/I input VCM-0.25 V stays above ground
verdict clock_mhz        confirm (19.998..20.002; brief: clock 20 MHz) because T/N = 25.0 ns holds the 22.0 ns settling with 3.00 ns for non-overlap; ss 85 C t1% = 21.6 ns (ideal op-amp), 12.4 ns with a 100 MHz op-amp
verdict sh_settle_ns     confirm (<= 22; brief: 1% settling <= 22 ns) because eq 4.7 needs g2 >= 92.1 uS for 25 ns; the mirror sized for 131 uS settles in 21.6 ns (ss 85, C+Cgg) and 12.4 ns with a 100 MHz op-amp
verdict sh_fullscale_ua  confirm (>= 20; brief: full-scale +/-20 uA differential) because Ib = 40.0 uA keeps M1/M2 at >= 20.0 uA at +/-20.0 uA; g2 at the lowest current still meets the settling
verdict sh_thd_db        confirm (<= -50; brief: THD <= -50 dB at 1 MHz) because settling-error distortion (differential, ss 85 C) is -78.0 dB; the square-law even order cancels in the balanced pair
verdict psr_spur_dbc     confirm (<= -40; brief: output spur from 100 mV digital ripple at 1 MHz <= -40 dBc) because ripple through the bias-source gds is common mode; with 10 % gds mismatch the differential spur is -49.6 dBc

Track loop (differential, track phase): linear model vs sh_loop
  loop x -> SA -> va -> op-amp (XOA.XM1A, x1a, XOA.XM6A) -> ga -> M1 -> x, broken for the loop gain at SA's op-amp side
  (sh_loop's probes swa/swb); CHA/CHB (va to gb, vb to ga) keep the op-amp an integrator inside it.
  Operating point: ngspice per ci corner on the schematic core in track (clk = VDD, V/I inputs at vcm,
  outputs held at vcm; lib/ksc/hand/tlop.sp), runs in build/runs/hand-20261217-060336-4970-1/trackloop.
  Model: the half circuit of the differential mode (v(side b) = -v(side a), every other net AC ground;
  each element the mean of the two sides'), VCCS, R, C only (lib/ksc/hand/tloop.sp), solved by ngspice.

1. Small-signal parameters of the elements on the loop nets, side a (ngspice op; BSIM4 values of m.<inst>.msky130_fd_pr__...):
corner       device    terminals         Id          gm          gds         Cg total  Cgd      Cd total  cdg-cgd
-----------  --------  ----------------  ----------  ----------  ----------  --------  -------  --------  ----------
tt_1.5_27    XMCA1     d=gnd g=x s=gnd   1.09 uA     7.26 uS     74.6 nS     10.4 fF   24.9 aF  469 aF    -3.35 fF
tt_1.5_27    XMPXA     d=x g=gnd s=gnd   40.1 uA     134 uS      1.35 uS     72.1 fF   162 aF   2.52 fF   -24.0 fF
tt_1.5_27    XM1A      d=x g=g s=gnd     40.0 uA     302 uS      3.16 uS     117 fF    3.17 fF  7.71 fF   -36.8 fF
tt_1.5_27    XM2A      d=gnd g=g s=gnd   40.0 uA     302 uS      3.17 uS     117 fF    3.18 fF  7.73 fF   -36.8 fF
tt_1.5_27    XOA.XM1A  d=x1 g=va s=gnd   29.1 uA     381 uS      15.1 uS     84.3 fF   979 aF   20.3 fF   -18.3 fF
tt_1.5_27    XOA.XM5A  d=x1 g=gnd s=gnd  29.1 uA     278 uS      3.64 uS     34.2 fF   1.58 fF  4.15 fF   -10.3 fF
tt_1.5_27    XOA.XM6A  d=g g=x1 s=gnd    131 uA      1.98 mS     23.3 uS     117 fF    10.2 fF  26.6 fF   -30.8 fF
tt_1.5_27    XOA.XM7A  d=g g=gnd s=gnd   131 uA      1.58 mS     10.5 uS     4.22 pF   12.8 fF  268 fF    -1.05 pF
tt_1.5_27    XOA.XM3   d=g g=gnd s=gnd   704 fA      3.31 pS     4.19 uS     13.1 fF   6.56 fF  6.26 fF   42.2 aF
tt_1.5_27    XSA       d=x g=gnd s=sw    1.52 pA     4.65 pS     4.29 mS     10.7 fF   4.94 fF  8.84 fF   -399 aF
tt_1.5_27    XDA       d=va g=gnd s=va   9.11e-34 A  2.43e-32 S  7.82 aS     2.95 fF   935 aF   2.58 fF   5.07 aF
tt_1.5_27    XSH       d=x g=gnd s=-x    6.99e-31 A  1.83e-29 S  36.6 aS     5.84 fF   1.89 fF  5.18 fF   15.2 aF
ss_1.35_85   XMCA1     d=gnd g=x s=gnd   1.00 uA     6.19 uS     78.3 nS     10.2 fF   27.5 aF  530 aF    -3.26 fF
ss_1.35_85   XMPXA     d=x g=gnd s=gnd   39.5 uA     117 uS      2.10 uS     71.8 fF   197 aF   2.83 fF   -23.9 fF
ss_1.35_85   XM1A      d=x g=g s=gnd     39.2 uA     258 uS      3.68 uS     116 fF    3.77 fF  9.34 fF   -36.2 fF
ss_1.35_85   XM2A      d=gnd g=g s=gnd   39.2 uA     258 uS      3.72 uS     116 fF    3.81 fF  9.39 fF   -36.2 fF
ss_1.35_85   XOA.XM1A  d=x1 g=va s=gnd   30.8 uA     359 uS      15.3 uS     92.2 fF   971 aF   22.8 fF   -21.6 fF
ss_1.35_85   XOA.XM5A  d=x1 g=gnd s=gnd  30.8 uA     251 uS      3.39 uS     33.8 fF   1.54 fF  4.54 fF   -10.2 fF
ss_1.35_85   XOA.XM6A  d=g g=x1 s=gnd    138 uA      1.83 mS     21.5 uS     115 fF    9.89 fF  28.9 fF   -30.3 fF
ss_1.35_85   XOA.XM7A  d=g g=gnd s=gnd   138 uA      1.54 mS     10.8 uS     4.34 pF   12.9 fF  304 fF    -1.11 pF
ss_1.35_85   XOA.XM3   d=g g=gnd s=gnd   1.01 pA     11.1 pS     907 nS      11.5 fF   6.28 fF  6.01 fF   726 aF
ss_1.35_85   XSA       d=x g=gnd s=sw    8.09 pA     41.1 pS     2.00 mS     10.3 fF   4.95 fF  9.49 fF   -120 aF
ss_1.35_85   XDA       d=va g=gnd s=va   0 A         0 S         2.27 fS     2.89 fF   930 aF   2.90 fF   25.5 aF
ss_1.35_85   XSH       d=x g=gnd s=-x    1.01e-28 A  2.26e-27 S  7.33 fS     5.76 fF   1.89 fF  5.82 fF   64.5 aF
ff_1.65_-40  XMCA1     d=gnd g=x s=gnd   973 nA      7.89 uS     70.8 nS     10.2 fF   23.1 aF  410 aF    -3.29 fF
ff_1.65_-40  XMPXA     d=x g=gnd s=gnd   37.2 uA     150 uS      1.06 uS     72.4 fF   145 aF   2.23 fF   -24.1 fF
ff_1.65_-40  XM1A      d=x g=g s=gnd     37.1 uA     357 uS      3.15 uS     118 fF    2.94 fF  6.53 fF   -37.3 fF
ff_1.65_-40  XM2A      d=gnd g=g s=gnd   37.1 uA     357 uS      3.16 uS     118 fF    2.94 fF  6.54 fF   -37.3 fF
ff_1.65_-40  XOA.XM1A  d=x1 g=va s=gnd   26.7 uA     423 uS      15.7 uS     73.9 fF   1.00 fF  17.8 fF   -13.8 fF
ff_1.65_-40  XOA.XM5A  d=x1 g=gnd s=gnd  26.7 uA     320 uS      4.07 uS     34.8 fF   1.62 fF  3.72 fF   -10.5 fF
ff_1.65_-40  XOA.XM6A  d=g g=x1 s=gnd    121 uA      2.19 mS     26.2 uS     121 fF    10.6 fF  24.1 fF   -31.9 fF
ff_1.65_-40  XOA.XM7A  d=g g=gnd s=gnd   121 uA      1.70 mS     10.9 uS     4.04 pF   13.1 fF  234 fF    -962 fF
ff_1.65_-40  XOA.XM3   d=g g=gnd s=gnd   682 fA      1.86 pS     12.0 uS     13.9 fF   6.74 fF  6.42 fF   -201 aF
ff_1.65_-40  XSA       d=x g=gnd s=sw    1.65 pA     3.48 pS     8.72 mS     11.1 fF   4.84 fF  8.09 fF   -710 aF
ff_1.65_-40  XDA       d=va g=gnd s=va   0 A         0 S         3.72e-22 S  3.02 fF   961 aF   2.28 fF   2.93e-19 F
ff_1.65_-40  XSH       d=x g=gnd s=-x    3.52e-34 A  1.16e-32 S  4.14e-21 S  5.92 fF   1.94 fF  4.57 fF   1.24 aF
  Cg total = cgg+cgso+cgdo+cgbo, Cgd = cgdo-cgd (the gate's row), Cd total = cdd+cgdo+capbd; cdg-cgd = the drain's
  non-reciprocal part (the model's transcapacitance, current s (cdg-cgd) v(g) out of the drain).
  Capacitors and resistors on the loop nets (resistors: small-signal R by replicas, then the kit's parasitic C at each end):
element   model              nodes                       tt_1.5_27                   ss_1.35_85                  ff_1.65_-40
--------  -----------------  --------------------------  --------------------------  --------------------------  --------------------------
XOA.XRZA  res_high_po_0p35   xdut.xoa.x1a xdut.xoa.za 0  5.94 kOhm, 122 aF+122 aF    5.92 kOhm, 127 aF+127 aF    5.98 kOhm, 118 aF+118 aF
XOA.XRZB  res_high_po_0p35   xdut.xoa.x1b xdut.xoa.zb 0  5.94 kOhm, 122 aF+122 aF    5.92 kOhm, 127 aF+127 aF    5.98 kOhm, 118 aF+118 aF
XOA.XCCA  cap_mim_m3_1       xdut.xoa.za xdut.ga         522 fF                      522 fF                      522 fF
XOA.XCCB  cap_mim_m3_1       xdut.xoa.zb xdut.gb         522 fF                      522 fF                      522 fF
XOA.XCD3  cap_mim_m3_1       xdut.ga xdut.xoa.y          295 fF                      295 fF                      295 fF
XOA.XCD4  cap_mim_m3_1       xdut.gb xdut.xoa.y          295 fF                      295 fF                      295 fF
XCHA      cap_mim_m3_1       xdut.va xdut.gb             500 fF                      500 fF                      500 fF
XCHB      cap_mim_m3_1       xdut.vb xdut.ga             500 fF                      500 fF                      500 fF
XCLA      cap_mim_m3_1       xdut.ga 0                   2.03 pF                     2.03 pF                     2.03 pF
XCLB      cap_mim_m3_1       xdut.gb 0                   2.03 pF                     2.03 pF                     2.03 pF
XIN.XR1   res_xhigh_po_2p85  vcmb inp 0                  12.5 kOhm, 2.88 fF+2.88 fF  12.5 kOhm, 2.88 fF+2.88 fF  12.5 kOhm, 2.88 fF+2.88 fF
XIN.XR2   res_xhigh_po_2p85  vcmb inn 0                  12.5 kOhm, 2.88 fF+2.88 fF  12.5 kOhm, 2.88 fF+2.88 fF  12.5 kOhm, 2.88 fF+2.88 fF

2. Node capacitances, both sides: devices (sum of the MOSFET terminal totals on the net, va/vb with SA/SB's), capacitors (MIM and
   resistor parasitics, schematic values), wiring from the C-only extracted netlist (found: build/runs/check_sh_core-20261217-054127-2999-1/sh_core_pexc.spice,
   580 capacitors; wiring to nets outside the loop counts as ground in differential mode):
net           extracted       devices tt_1.5_27  ss_1.35_85  ff_1.65_-40  capacitors                                                   wiring to gnd  wiring to loop nets
------------  --------------  -----------------  ----------  -----------  -----------------------------------------------------------  -------------  ----------------------------------------------------------------------------------------------------------------------------
inp (x)       inp             34.6 fF            37.7 fF     31.6 fF      XIN.XR1 2.88 fF                                              48.9 fF        va 5.20 fF, inn 4.77 fF, ga 1.16 fF, gb 431 aF, vb 216 aF
inn (x)       inn             34.6 fF            37.6 fF     31.6 fF      XIN.XR2 2.88 fF                                              55.0 fF        vb 5.93 fF, inp 4.77 fF, gb 1.51 fF, va 631 aF, ga 567 aF
va (va)       va              96.8 fF            106 fF      85.4 fF      XCHA 500 fF                                                  45.5 fF        gb 22.9 fF, vb 5.95 fF, inp 5.20 fF, XOA.x1b 4.01 fF, XOA.x1a 2.68 fF, ga 769 aF, inn 631 aF, XOA.za 97.1 aF, XOA.zb 93.6 aF
vb (va)       vb              96.8 fF            106 fF      85.4 fF      XCHB 500 fF                                                  47.8 fF        ga 27.2 fF, va 5.95 fF, inn 5.93 fF, gb 2.58 fF, XOA.x1b 2.58 fF, XOA.x1a 720 aF, inp 216 aF, XOA.zb 82.9 aF, XOA.za 82.6 aF
XOA.x1a (x1)  XOA.x1a         142 fF             143 fF      142 fF       XOA.XRZA 122 aF                                              76.6 fF        va 2.68 fF, XOA.x1b 2.55 fF, ga 2.23 fF, gb 783 aF, vb 720 aF, XOA.za 189 aF, XOA.zb 184 aF
XOA.x1b (x1)  XOA.x1b         142 fF             143 fF      142 fF       XOA.XRZB 122 aF                                              89.6 fF        va 4.01 fF, vb 2.58 fF, XOA.x1a 2.55 fF, gb 2.13 fF, ga 686 aF, XOA.zb 175 aF, XOA.za 171 aF
XOA.za (z)    a_51511_21628#  0 F                0 F         0 F          XOA.XRZA 122 aF, XOA.XCCA 522 fF                             39.4 fF        ga 24.2 fF, XOA.zb 9.28 fF, gb 778 aF, XOA.x1a 189 aF, XOA.x1b 171 aF, va 97.1 aF, vb 82.6 aF
XOA.zb (z)    a_52213_21628#  0 F                0 F         0 F          XOA.XRZB 122 aF, XOA.XCCB 522 fF                             40.5 fF        gb 24.2 fF, XOA.za 9.28 fF, ga 1.37 fF, XOA.x1a 184 aF, XOA.x1b 175 aF, va 93.6 aF, vb 82.9 aF
ga (g)        ga              535 fF             571 fF      500 fF       XOA.XCCA 522 fF, XOA.XCD3 295 fF, XCHB 500 fF, XCLA 2.03 pF  599 fF         gb 51.4 fF, vb 27.2 fF, XOA.za 24.2 fF, XOA.x1a 2.23 fF, XOA.zb 1.37 fF, inp 1.16 fF, va 769 aF, XOA.x1b 686 aF, inn 567 aF
gb (g)        gb              535 fF             571 fF      500 fF       XOA.XCCB 522 fF, XOA.XCD4 295 fF, XCHA 500 fF, XCLB 2.03 pF  623 fF         ga 51.4 fF, XOA.zb 24.2 fF, va 22.9 fF, vb 2.58 fF, XOA.x1b 2.13 fF, inn 1.51 fF, XOA.x1a 783 aF, XOA.za 778 aF, inp 431 aF
  XOA.y (CM detector; an AC ground in differential mode): wiring 119 fF in 18 capacitors.

3. Model elements (half circuit; (-n) = the other side's net n, an inverted copy of node n).
   Nodes: x (inp), sw (SA, op-amp side), va (op-amp input), x1 (XOA.x1a), z (XOA Rz-Cc), g (ga, held gate).
   Schematic values per corner, the extracted wiring's share (added in the second model), and where each
   value comes from (tt_1.5_27; per device, the two sides' halves):
element            tt_1.5_27  ss_1.35_85  ff_1.65_-40  wiring   origin (tt_1.5_27, largest first)
-----------------  ---------  ----------  -----------  -------  -------------------------------------------------------------
C g-gnd            2.85 pF    2.89 pF     2.82 pF      714 fF   XCLA 1.02 pF, XCLB 1.02 pF, XOA.XCD3 148 fF, +11 more
C g-va             -          -           -            1.68 fF  wiring
C g-(-va)          500 fF     500 fF      500 fF       25.1 fF  XCHA 250 fF, XCHB 250 fF
C g-x              3.17 fF    3.77 fF     2.94 fF      1.33 fF  XM1A 1.58 fF, XM1B 1.58 fF
C g-x1             10.2 fF    9.89 fF     10.6 fF      2.18 fF  XOA.XM6A 5.12 fF, XOA.XM6B 5.12 fF
C g-(-x1)          -          -           -            735 aF   wiring
C g-(-x)           -          -           -            499 aF   wiring
C g-z              522 fF     522 fF      522 fF       24.2 fF  XOA.XCCA 261 fF, XOA.XCCB 261 fF
C g-(-z)           -          -           -            1.08 fF  wiring
C sw-gnd           8.16 fF    8.40 fF     7.84 fF      -        XSA 4.08 fF, XSB 4.08 fF
C sw-x             -899 aF    -818 aF     -940 aF      -        XSA -449 aF, XSB -449 aF
C va-gnd           88.5 fF    97.0 fF     77.5 fF      58.6 fF  XOA.XM1A 41.7 fF, XOA.XM1B 41.7 fF, XDA 2.58 fF, +1 more
C va-(-g)          500 fF     500 fF      500 fF       25.1 fF  XCHA 250 fF, XCHB 250 fF
C va-x             -          -           -            5.57 fF  wiring
C va-x1            979 aF     971 aF      1.00 fF      2.63 fF  XOA.XM1A 489 aF, XOA.XM1B 489 aF
C va-(-x1)         -          -           -            2.36 fF  wiring
C va-(-x)          -          -           -            424 aF   wiring
C va-z             -          -           -            90.0 aF  wiring
C va-(-z)          -          -           -            88.1 aF  wiring
C x-gnd            35.2 fF    37.6 fF     32.5 fF      61.5 fF  XMCA1 5.18 fF, XMCA2 5.18 fF, XSH 5.16 fF, +8 more
C x-(-g)           -          -           -            499 aF   wiring
C x-(-va)          -          -           -            424 aF   wiring
C x1-gnd           131 fF     132 fF      131 fF       88.2 fF  XOA.XM6A 53.6 fF, XOA.XM6B 53.6 fF, XOA.XM1A 9.65 fF, +5 more
C x1-(-g)          -          -           -            735 aF   wiring
C x1-(-va)         -          -           -            2.36 fF  wiring
C x1-z             -          -           -            182 aF   wiring
C x1-(-z)          -          -           -            177 aF   wiring
C z-gnd            122 aF     127 aF      118 aF       58.5 fF  XOA.XRZA 61.2 aF, XOA.XRZB 61.2 aF
C z-(-g)           -          -           -            1.08 fF  wiring
C z-(-va)          -          -           -            88.1 aF  wiring
C z-(-x1)          -          -           -            177 aF   wiring
sC x1->g           -30.8 fF   -30.3 fF    -31.9 fF     -        XOA.XM6A -15.4 fF, XOA.XM6B -15.4 fF
sC x->sw           790 aF     956 aF      595 aF       -        XSA 395 aF, XSB 395 aF
sC g->x            -36.8 fF   -36.2 fF    -37.3 fF     -        XM1A -18.4 fF, XM1B -18.4 fF
sC sw->x           -790 aF    -956 aF     -595 aF      -        XSA -395 aF, XSB -395 aF
sC va->x1          -18.3 fF   -21.6 fF    -13.8 fF     -        XOA.XM1A -9.17 fF, XOA.XM1B -9.17 fF
G g-gnd            38.0 uS    33.2 uS     49.2 uS      -        XOA.XM6A 11.7 uS, XOA.XM6B 11.7 uS, XOA.XM7A 5.25 uS, +3 more
G sw-x             4.29 mS    2.00 mS     8.72 mS      -        XSA 2.15 mS, XSB 2.15 mS
G x-gnd            84.5 uS    85.8 uS     84.2 uS      -        XIN.XR1 40.0 uS, XIN.XR2 40.0 uS, XM1A 1.58 uS, +4 more
G x1-gnd           18.8 uS    18.7 uS     19.8 uS      -        XOA.XM1A 7.56 uS, XOA.XM1B 7.56 uS, XOA.XM5A 1.82 uS, +1 more
G x1-z             168 uS     169 uS      167 uS       -        XOA.XRZA 84.2 uS, XOA.XRZB 84.2 uS
gm x1->g           1.98 mS    1.83 mS     2.19 mS      -        XOA.XM6A 991 uS, XOA.XM6B 991 uS
G sw (controlled)  5.04 pS    45.0 pS     3.73 pS      -        XSA 2.52 pS, XSB 2.52 pS
gm g->x            302 uS     258 uS      357 uS       -        XM1A 151 uS, XM1B 151 uS
gm sw->x           -5.04 pS   -45.0 pS    -3.73 pS     -        XSA -2.52 pS, XSB -2.52 pS
gm va->x1          381 uS     359 uS      423 uS       -        XOA.XM1A 190 uS, XOA.XM1B 190 uS
  left out (below 1 pS / 0.1 aF at every corner): sC va->va, sC x->x, G va (controlled), G x (controlled)

4. Poles and zeros (Hz = |s|/2pi; Q of a complex pair = |s|/(2|Re s|); 'moved by' = the elements whose
   1 % change moves the root most, relative shift per relative change).
   Loop gain: ngspice .pz of the hold mirror's return ratio RR = -v(g)/v(tst) (its gm driven from tst);
   its zeros are also those of input current at x -> v(g).  Closed loop: the roots of 1 + RR, from RR's
   .pz roots and its value at 1 kHz (ngspice's .pz on the closed loop gives up after one or two roots),
   checked against the closed loop's AC response x -> v(g).
  tt_1.5_27, schematic device caps:
    root              f                                     type      moved by
    ----------------  ------------------------------------  --------  ---------------------------------
    loop gain pole    21.2 kHz                              real      G g-gnd (0.98), G x1-gnd (0.98)
    loop gain pole    46.0 MHz                              real      C g-z (0.99), G x1-z (0.89)
    loop gain pole    215 MHz                               Q 0.89    gm x1->g (0.69), C g-gnd (0.62)
    loop gain pole    20.2 GHz                              real      G sw-x (0.97), C x-gnd (0.87)
    loop gain pole    (6 above 1.00 THz: the helper nodes)
    zero              54.0 MHz                              real      G x1-z (1.00), C g-z (0.95)
    zero              374 MHz                               real RHP  gm x1->g (0.60), gm va->x1 (0.60)
    zero              697 MHz                               real      C x1-gnd (0.60), gm x1->g (0.45)
    zero              123 GHz                               real RHP  G sw-x (0.99), C g-(-va) (0.70)
    zero              (6 above 1.00 THz: the helper nodes)
    closed-loop pole  78.1 MHz                              Q 0.50    gm g->x (2.85), C va-(-g) (2.45)
    closed-loop pole  167 MHz                               Q 1.40    gm x1->g (0.95), C g-gnd (0.82)
    closed-loop pole  20.2 GHz                              real      G sw-x (0.97), C x-gnd (0.87)
    closed-loop pole  (6 above 1.00 THz: the helper nodes)
    roots against the model's AC response (largest error, 1 kHz-10 GHz): loop gain 0.000 dB / 0.00 deg (capacitors x 1); closed loop 0.000 dB / 0.00 deg
  tt_1.5_27, device + extracted wiring caps:
    root              f                                     type      moved by
    ----------------  ------------------------------------  --------  ---------------------------------
    loop gain pole    20.2 kHz                              real      G g-gnd (0.98), G x1-gnd (0.97)
    loop gain pole    40.0 MHz                              real      C g-z (1.00), G x1-z (0.98)
    loop gain pole    134 MHz                               Q 0.88    gm x1->g (0.72), C g-gnd (0.63)
    loop gain pole    7.57 GHz                              real      G sw-x (0.98), C x-gnd (0.77)
    loop gain pole    (8 above 1.00 THz: the helper nodes)
    zero              46.2 MHz                              real      G x1-z (1.00), C g-z (0.86)
    zero              302 MHz                               real RHP  gm x1->g (0.58), gm va->x1 (0.57)
    zero              492 MHz                               real      C x1-gnd (0.57), gm x1->g (0.46)
    zero              360 GHz                               real RHP  C g-x (3.09), C va-x (3.01)
    zero              (8 above 1.00 THz: the helper nodes)
    closed-loop pole  53.6 MHz                              real      G x1-z (1.13), C g-z (0.77)
    closed-loop pole  90.1 MHz                              real      C va-(-g) (1.15), gm g->x (1.06)
    closed-loop pole  107 MHz                               Q 2.62    gm x1->g (0.75), C g-gnd (0.63)
    closed-loop pole  7.58 GHz                              real      G sw-x (0.98), C x-gnd (0.77)
    closed-loop pole  (8 above 1.00 THz: the helper nodes)
    roots against the model's AC response (largest error, 1 kHz-10 GHz): loop gain 0.000 dB / 0.00 deg (capacitors x 1); closed loop 0.000 dB / 0.00 deg
  ss_1.35_85, schematic device caps:
    root              f                                     type      moved by
    ----------------  ------------------------------------  --------  ---------------------------------
    loop gain pole    20.8 kHz                              real      G g-gnd (0.98), G x1-gnd (0.97)
    loop gain pole    46.3 MHz                              real      C g-z (1.02), G x1-z (0.92)
    loop gain pole    198 MHz                               Q 0.83    gm x1->g (0.74), C g-gnd (0.66)
    loop gain pole    8.88 GHz                              real      G sw-x (0.96), C x-gnd (0.86)
    loop gain pole    (6 above 1.00 THz: the helper nodes)
    zero              54.2 MHz                              real      G x1-z (1.00), C g-z (0.95)
    zero              340 MHz                               real RHP  gm va->x1 (0.60), gm x1->g (0.60)
    zero              664 MHz                               real      C x1-gnd (0.62), gm x1->g (0.45)
    zero              49.4 GHz                              real RHP  G sw-x (0.99), C g-(-va) (0.73)
    zero              (6 above 1.00 THz: the helper nodes)
    closed-loop pole  73.9 MHz                              Q 0.52    C va-(-g) (1.25), gm g->x (1.24)
    closed-loop pole  148 MHz                               Q 1.11    gm x1->g (1.15), C g-gnd (0.99)
    closed-loop pole  8.89 GHz                              real      G sw-x (0.95), C x-gnd (0.86)
    closed-loop pole  (6 above 1.00 THz: the helper nodes)
    roots against the model's AC response (largest error, 1 kHz-10 GHz): loop gain 0.000 dB / 0.00 deg (capacitors x 1); closed loop 0.000 dB / 0.00 deg
  ss_1.35_85, device + extracted wiring caps:
    root              f                                     type      moved by
    ----------------  ------------------------------------  --------  ---------------------------------
    loop gain pole    19.7 kHz                              real      G g-gnd (0.98), G x1-gnd (0.97)
    loop gain pole    40.7 MHz                              real      C g-z (1.07), G x1-z (1.05)
    loop gain pole    124 MHz                               Q 0.82    gm x1->g (0.78), C g-gnd (0.68)
    loop gain pole    3.48 GHz                              real      G sw-x (0.96), C x-gnd (0.77)
    loop gain pole    (8 above 1.00 THz: the helper nodes)
    zero              46.4 MHz                              real      G x1-z (1.00), C g-z (0.85)
    zero              277 MHz                               real RHP  gm x1->g (0.58), gm va->x1 (0.58)
    zero              466 MHz                               real      C x1-gnd (0.58), gm x1->g (0.46)
    zero              110 GHz                               real RHP  C g-x (2.37), C g-(-va) (2.23)
    zero              (8 above 1.00 THz: the helper nodes)
    closed-loop pole  55.7 MHz                              real      gm x1->g (1.02), G x1-z (0.89)
    closed-loop pole  82.0 MHz                              real      gm x1->g (1.62), C va-(-g) (1.47)
    closed-loop pole  92.7 MHz                              Q 1.95    gm x1->g (0.83), C g-gnd (0.70)
    closed-loop pole  3.49 GHz                              real      G sw-x (0.96), C x-gnd (0.77)
    closed-loop pole  (8 above 1.00 THz: the helper nodes)
    roots against the model's AC response (largest error, 1 kHz-10 GHz): loop gain 0.000 dB / 0.00 deg (capacitors x 1); closed loop 0.000 dB / 0.00 deg
  ff_1.65_-40, schematic device caps:
    root              f                                     type      moved by
    ----------------  ------------------------------------  --------  ---------------------------------
    loop gain pole    24.2 kHz                              real      G g-gnd (0.98), G x1-gnd (0.98)
    loop gain pole    45.8 MHz                              real      C g-z (0.96), G x1-z (0.86)
    loop gain pole    240 MHz                               Q 0.99    gm x1->g (0.64), C g-gnd (0.58)
    loop gain pole    44.0 GHz                              real      G sw-x (0.98), C x-gnd (0.88)
    loop gain pole    (6 above 1.00 THz: the helper nodes)
    zero              53.5 MHz                              real      G x1-z (1.01), C g-z (0.96)
    zero              428 MHz                               real RHP  gm x1->g (0.60), gm va->x1 (0.58)
    zero              744 MHz                               real      C x1-gnd (0.59), C g-(-va) (0.45)
    zero              275 GHz                               real RHP  G sw-x (0.99), C g-(-va) (0.70)
    zero              (6 above 1.00 THz: the helper nodes)
    closed-loop pole  64.1 MHz                              real      G x1-z (1.59), C g-z (1.28)
    closed-loop pole  104 MHz                               real      C va-(-g) (1.76), gm g->x (1.61)
    closed-loop pole  196 MHz                               Q 1.86    gm x1->g (0.80), C g-gnd (0.70)
    closed-loop pole  44.1 GHz                              real      G sw-x (0.98), C x-gnd (0.88)
    closed-loop pole  (6 above 1.00 THz: the helper nodes)
    roots against the model's AC response (largest error, 1 kHz-10 GHz): loop gain 0.000 dB / 0.00 deg (capacitors x 1); closed loop 0.000 dB / 0.00 deg
  ff_1.65_-40, device + extracted wiring caps:
    root              f                                     type      moved by
    ----------------  ------------------------------------  --------  ---------------------------------
    loop gain pole    23.0 kHz                              real      G g-gnd (0.98), G x1-gnd (0.98)
    loop gain pole    39.5 MHz                              real      C g-z (0.95), G x1-z (0.92)
    loop gain pole    150 MHz                               Q 0.97    gm x1->g (0.66), C g-gnd (0.59)
    loop gain pole    15.7 GHz                              real      G sw-x (0.98), C x-gnd (0.77)
    loop gain pole    (8 above 1.00 THz: the helper nodes)
    zero              45.8 MHz                              real      G x1-z (1.01), C g-z (0.86)
    zero              344 MHz                               real RHP  gm x1->g (0.58), gm va->x1 (0.56)
    zero              530 MHz                               real      C x1-gnd (0.56), gm x1->g (0.46)
    zero              (9 above 1.00 THz: the helper nodes)
    closed-loop pole  51.4 MHz                              real      G x1-z (1.20), C g-z (0.88)
    closed-loop pole  99.7 MHz                              real      C va-(-g) (0.97), gm g->x (0.92)
    closed-loop pole  127 MHz                               Q 3.91    gm x1->g (0.67), C g-gnd (0.58)
    closed-loop pole  15.7 GHz                              real      G sw-x (0.98), C x-gnd (0.77)
    closed-loop pole  (8 above 1.00 THz: the helper nodes)
    roots against the model's AC response (largest error, 1 kHz-10 GHz): loop gain 0.000 dB / 0.00 deg (capacitors x 1); closed loop 0.000 dB / 0.00 deg

5. Crossover, phase margin, gain margin: the model (loop gain at SA's op-amp side as sh_loop computes it: Tv, Ti,
   T = (Tv Ti - 1)/(Tv + Ti + 2), PM at the last 0 dB crossing, GM at the next -180 deg) beside sh_loop (sh_loop_dm_pm_deg,
   sh_loop_dm_gm_db from build/results, x_dm_ugf_mhz from the run's log); schematic model vs sh_loop on the
   schematic, model with wiring vs sh_loop on the R+C extracted view (pex).
corner       model       fc/MHz  PM/deg  GM/dB  sh_loop  fc/MHz  PM/deg  GM/dB   dfc     dPM  dGM   RR fc/PM
-----------  ----------  ------  ------  -----  -------  ------  ------  ------  ------  ---  ----  -----------
tt_1.5_27    sch         72.8    55.7    6.9    sch      72.9    55.448  6.9135  -0.2 %  0.3  -0.1  76.8 / 55.7
tt_1.5_27    sch+wiring  73.3    38.5    4.2    pex      69.7    32.615  4.05    5.1 %   5.9  0.1   76.4 / 36.9
ss_1.35_85   sch         59.8    57.0    7.9    sch      59.8    56.836  7.9669  -0.0 %  0.1  -0.0  62.7 / 57.2
ss_1.35_85   sch+wiring  59.1    42.7    5.2    pex      56.9    37.145  5.0158  3.7 %   5.6  0.2   61.5 / 41.7
ff_1.65_-40  sch         90.2    55.5    5.7    sch      90.5    55.131  5.7663  -0.3 %  0.4  -0.1  96.0 / 55.1
ff_1.65_-40  sch+wiring  94.2    33.4    3.0    pex      87.9    27.744  3.0035  7.2 %   5.7  0.0   98.4 / 31.1
  d = model - sh_loop.  GM at the first -180 deg crossing after the crossover, interpolated (sh_loop's rule since
  it interpolates; a table written before took the largest |T| past -180 on its grid, up to a grid step, ~1 dB, more).
  RR = the return ratio at M1's gm (crossover MHz / PM deg), for comparison.
  sh_loop on the C-only extracted view (pexc: the model's own wiring, without its R): not run (sh_loop_pexc.tsv absent; the long run's view).
  measured from:
    tt_1.5_27 sch: sh_loop.tsv, build/runs/sh_loop-20261217-060225-4613-1/tt_1.5_27/ngspice.log (netlist blocks/sh_core/sh_core.spice)
    tt_1.5_27 pex: sh_loop_pex.tsv, build/runs/sh_loop-20261217-055943-4578-1/tt_1.5_27/ngspice.log (netlist build/runs/check_sh_core-20261217-054127-2999-1/sh_core_pex.spice)
    ss_1.35_85 sch: sh_loop.tsv, build/runs/sh_loop-20261217-060225-4613-1/ss_1.35_85/ngspice.log (netlist blocks/sh_core/sh_core.spice)
    ss_1.35_85 pex: sh_loop_pex.tsv, build/runs/sh_loop-20261217-055943-4578-1/ss_1.35_85/ngspice.log (netlist build/runs/check_sh_core-20261217-054127-2999-1/sh_core_pex.spice)
    ff_1.65_-40 sch: sh_loop.tsv, build/runs/sh_loop-20261217-060328-4888-1/ff_1.65_-40/ngspice.log (netlist blocks/sh_core/sh_core.spice)
    ff_1.65_-40 pex: sh_loop_pex.tsv, build/runs/sh_loop-20261217-055943-4578-1/ff_1.65_-40/ngspice.log (netlist build/runs/check_sh_core-20261217-054127-2999-1/sh_core_pex.spice)

   Where the wiring costs phase: the model with all extracted wiring, and with the wiring capacitors on one
   node's nets left out (both sides; those between two loop nodes leave with either), crossover MHz / PM deg:
corner       no wiring    all wiring   all but on x  all but on va  all but on x1  all but on z  all but on g
-----------  -----------  -----------  ------------  -------------  -------------  ------------  ------------
tt_1.5_27    72.8 / 55.7  73.3 / 38.5  75.3 / 40.5   78.0 / 38.7    67.5 / 48.3    73.3 / 38.1   77.0 / 43.4
ss_1.35_85   59.8 / 57.0  59.1 / 42.7  60.4 / 45.1   62.4 / 43.4    55.5 / 50.0    59.5 / 42.1   61.7 / 47.1
ff_1.65_-40  90.2 / 55.5  94.2 / 33.4  97.5 / 35.1   101.2 / 32.8   83.7 / 47.5    93.4 / 33.9   99.8 / 39.0
```
<!-- /hand:sh -->

<!-- hand:opamp -->
## Op-amp: GBW, gain, phase margin, current budget

```
Targets: GBW = 100 MHz into CL = 2.00 pF, A0 >= 56.0 dB (spec + 6 dB), PM >= 60.0 deg (spec + 5), VDD = 1.35 V
Devices at ss 85 C; gm/Id = 12 /V (input pair, pfet_01v8_lvt), 10 /V elsewhere (choices); gds from the measured gm/gds;
signal-path devices fT >= 3 GBW; L searched over the measured set for the lowest current meeting A0 and PM

Two-stage Miller, per half (nulling resistor Rz = 1/gm6 moves the zero away):
  gm1 = 2 pi GBW Cc = 2 pi x 100 MHz x 1.00 pF = 628 uS   (chapter: gmI = 315 uA/V at Cc = 0.5 pF)
  PM = 90 - atan(GBW/p2) -> p2/GBW = 1/tan(90 - 60.0) = 1.73   (chapter: P2/GB = 5)
  p2 = gm6 / (CL + C7 + C1 (1 + CL/Cc)), C1 = Cgg6 = gm6/(2 pi fT6), C7 = 0.3 Cgg7 (assumption) -> gm6 = 3.23 mS  (chapter: gmII = 6.3 mA/V at P2/GB = 5)
device  type           L/um  W/um  Id       gm       fT
------  -------------  ----  ----  -------  -------  --------
M1,2    pfet_01v8_lvt  0.5   99.2  52.4 uA  628 uS   642 MHz
M3,4    nfet_01v8_lvt  1     -     52.4 uA  -        1.09 GHz
M6      nfet_01v8_lvt  0.5   44.5  323 uA   3.23 mS  4.61 GHz
M7      pfet_01v8_lvt  1     -     323 uA   -        244 MHz
  A0 = gm1/(gds1+gds3) x gm6/(gds6+gds7) = 19.2 x 32.9 = 56.0 dB
  p2 = 173 MHz, PM = 60.0 deg, slew 2 I1/Cc = 105 MV/s
  current: 1.1 x (2 I1 + 2 I2 + I1 for the M3-M4 CM detector) = 884 uA
  short-circuit transconductance Gm = gm6 A1 = 62.0 mS vs eq 4.4.a need 5.64 mS (chapter Gm(OTA) = 55 mA/V)

Folded cascode, per half: gm1 = 2 pi GBW CL = 1.26 mS
  L: input 0.5, n-cascode 0.5, p-cascode 0.5, sources 1 um; I1 = 105 uA
  Gm = gm1 = 1.26 mS vs eq 4.4.a need 5.64 mS
  A0 = gm1 (Rn || Rp) = 56.9 dB; folding-node pole 255 MHz -> PM = 68.6 deg
  output range 0.338 .. 1.046 V at 1.35 V; current 1.1 x (4 I1 + I1 CM) = 576 uA
  -> chosen: two-stage Miller (lowest current whose Gm meets eq 4.4.a), 884 uA

Chip current budget at VDDmin:
block                                                                          current
-----------------------------------------------------------------------------  -------
S/H mirrors (4 x Ib)                                                           160 uA
S/H op-amp                                                                     884 uA
SE-to-balanced converter: OTA gm = 2 pi 100 MHz x 0.5 pF, + 2 x 1.5 Ifs drive  124 uA
crystal amplifier + clock buffer (hand xo)                                     86.1 uA
V/I and MOCD (signal current, from the input)                                  0 A
total                                                                          1.25 mA
budget (spec total_current_ma)                                                 1.50 mA

verdict opamp_gain_db    confirm (>= 50; brief: op-amp gain >= 50 dB) because the chosen op-amp reaches 56.0 dB at ss 85 C with measured gm/gds and Gm = 62.0 mS >= 5.64 mS asked by eq 4.4.a
verdict opamp_gbw_mhz    confirm (>= 100; brief: GBW >= 100 MHz into 2 pF) because with one op-amp pole in the S/H loop the 22 ns settling needs GBW >= 66.6 MHz (ss 85 C); the design-step 10 g2/C would ask 416 MHz, which the 2nd-order settling does not need
verdict opamp_pm_deg     confirm (>= 55; brief: PM >= 55 deg) because p2 = 173 MHz gives PM = 60.0 deg for the chosen op-amp
verdict total_current_ma confirm (<= 1.5; brief: total <= 1.5 mA) because the hand sum is 1.25 mA at 1.35 V
```
<!-- /hand:opamp -->

<!-- hand:mocd -->
## MOCD: 8-bit MOS-only current divider, mismatch and INL

```
Mismatch Monte Carlo: .lib tt_mm, 27 C, setseed 7 then mc_source per run, 40 runs x 8 copies;
gate VDDmin = 1.35 V, source VCM = 0.5 V (hand sh), bulk 0, Vds = 25 mV (a MOCD unit between virtual grounds)
device                       W/L/um     samples  Vth/V  sigma(Vth)  Id       sigma(Id)/Id
---------------------------  ---------  -------  -----  ----------  -------  ------------
sky130_fd_pr__nfet_01v8      6/2.5      320      0.659  841 uV      2.64 uA  0.528%
sky130_fd_pr__nfet_01v8      1.5/0.625  320      0.733  4.61 mV     1.60 uA  3.794%
sky130_fd_pr__nfet_01v8_lvt  6/2.5      320      0.544  1.38 mV     4.95 uA  0.509%
sky130_fd_pr__nfet_01v8_lvt  1.5/0.625  320      0.598  5.58 mV     3.58 uA  2.433%
Pelgrom fit through the origin, sigma = A/sqrt(WL), two areas (single device; a pair difference is sqrt(2) x):
device         A(Vth) mV.um  A_VT pair mV.um  A(Id/Id) %.um
-------------  ------------  ---------------  -------------
nfet_01v8      4.39          6.21             3.578
nfet_01v8_lvt  5.40          7.64             2.333

Ladder (8-bit MOS R-2R, Bult-Geelen): vertical = ON device of the SUM/DUMP pair (1 unit), horizontal = 2 units,
termination 1 unit; each unit's conductance error ~ N(0, sigma_u). Tcl Monte Carlo of the network, 300 ladders,
endpoint INL, per code |mean| + 3 sigma, max over codes:  INL_3s = 223.8 x sigma_u
lowest DNL, per code mean - 3 sigma, max over codes:      -DNL_3s = 330.0 x sigma_u
  (first-order check: MSB error sigma_u/2 x 2^7 LSB -> 3 sigma INL = 192 sigma_u)
INL <= 1 LSB at 3 sigma -> sigma_u <= 0.447 %  (monotonic yield then 97.7 %)
DNL > -1 LSB at 3 sigma (monotonic) -> sigma_u <= 0.303 %
unit device: nfet_01v8_lvt (lower A(Id/Id) at this bias); WL >= (A/sigma_u)^2 = 59.3 um2 (INL alone: 27.3 um2)
  -> W/L = 11.95/5.0 um (chapter aspect 6/2.5), sigma_u = 0.302 %:
     INL_3s = 0.68 LSB, DNL_3s = -1.00 LSB, monotonic in 100.0 % of MC ladders
chapter unit 6/2.5 um: sigma_u = 0.602 % -> INL_3s = 1.35 LSB
units: 2 dividers x (8 x 4 + 1) = 66; gate area 3943 um2;
  footprint (W + 0.6)(L + 1.2) x 1.5 per unit (diffusion, spacing, routing: assumption) = 7703 um2

Area estimate (um2):
item                                                                            area
------------------------------------------------------------------------------  -----
hold caps: 2 x cap_mim_m3_1 15.66 um square, measured 500 fF each               490
Miller caps 4 x Cc at the same density                                          1962
MOCD units (footprint above)                                                    7703
op-amps, mirrors, switches, xo, V/I, bias, guard rings (allowance, assumption)  20000
total                                                                           30155

verdict mocd_inl_lsb     confirm (<= 1; brief: divider INL <= 1 LSB) because a 11.95/5.0 um nfet_01v8_lvt unit (A(Id/Id) = 2.33 %.um measured) gives 3 sigma INL 0.68 LSB; the chapter's 6/2.5 would give 1.35 LSB
verdict mocd_monotonic   confirm (== 1; brief: monotonic) because the unit is sized for 3 sigma DNL > -1 LSB (330 sigma_u), which needs 2.17 x the INL-only area; 100.0 % of MC ladders are monotonic
verdict area_mm2         confirm (<= 0.15; brief: area <= 0.15 mm2) because hand estimate 0.030 mm2 of which the MOCD units are 0.008 mm2
```
<!-- /hand:mocd -->

<!-- hand:xo -->
## Crystal amplifier (Pierce), 20 MHz

```
Crystal: f = 20.0 MHz AT-cut; ESR = 60.0 Ohm worst case, CL = 8-10 pF, C0 = 3.00 pF:
  PLACEHOLDER values until the crystal fixture lands in tests/fixtures/. C1 = C2 = 2 CL (pad and gate caps included).
Pierce: Rneg = -gm/(w^2 C1 C2) without C0; with C0 the network Za = 1/(jwC1) + 1/(jwC2) - gm/(w^2 C1 C2) is shunted by C0
CL       C1=C2    gm(3xESR) no C0  gm(3xESR) with C0  max|Rneg|  at gm    max/ESR
-------  -------  ---------------  -----------------  ---------  -------  -------
8.00 pF  16.0 pF  728 uS           1.39 mS            965 Ohm    14.7 mS  16.1
10.0 pF  20.0 pF  1.14 mS          1.94 mS            1.02 kOhm  21.8 mS  17.0
max |Rneg| against C0 (CL = 10 pF):
C0       max|Rneg|
-------  ---------
1.00 pF  3.62 kOhm
3.00 pF  1.02 kOhm
5.00 pF  531 Ohm
gm needed (worst CL) = 1.94 mS; current = gm / (gm/Id), measured at Vgs - Vth = 0.1 V, ss 85 C:
device                         L/um  gm/Id  fT        I for gm
-----------------------------  ----  -----  --------  --------
sky130_fd_pr__nfet_01v8_lvt    0.5   14.4   2.52 GHz  135 uA
sky130_fd_pr__nfet_01v8_lvt    1     14.1   631 MHz   137 uA
sky130_fd_pr__pfet_01v8_lvt    0.5   10.8   815 MHz   180 uA
sky130_fd_pr__pfet_01v8_lvt    1     11.6   186 MHz   166 uA
CMOS inverter (nl0.5 + pl0.5)  0.5   25.1   815 MHz   77.0 uA
Clock buffer: C V f with C = 4 switches x 6.20 fF + 0.2 pF route + 0.05 pF buffer (assumption) at 1.65 V
Total: inverter amplifier + buffer = 86.1 uA
Duty: self-biased squaring inverter; threshold offset sigma(Vm) ~ sqrt(2) A(Vth)/sqrt(WL), A(Vth) nfet_01v8_lvt = 5.40 mV.um measured
  (pfet assumed to match as well); amplitude at its input 0.3 V peak (placeholder); duty error = asin(3 sigma/A)/pi
  minimum 1/0.15 um: 6.32 %; for half the tolerance (2.50 %): WL >= 0.95 um2 -> W/L = 1.9/0.5 um,
  sigma(Vm) = 7.84 mV, duty error 2.50 %, input cap ~ 10.5 fF (added to C1)

verdict xo_negres_ratio  confirm (>= 3; brief: crystal amplifier negative resistance >= 3x ESR) because with C0 = 3 pF the largest |Rneg| is 1.02 kOhm = 17.0 x ESR at CL 10 pF, and 3x ESR needs gm = 1.94 mS, reached at 77.0 uA
verdict xo_current_ua    confirm (<= 300; brief: <= 300 uA) because inverter amplifier (77.0 uA) plus the clock buffer sum to 86.1 uA at ss 85 C
verdict xo_duty_pct      confirm (45..55; brief: duty 50 +/- 5%) because a 1.9/0.5 um squaring inverter holds the 3 sigma duty error to 2.50 % at 0.3 V amplitude (placeholder); minimum size would give 6.32 %
```
<!-- /hand:xo -->

<!-- hand:vi -->
## V/I converter: res_xhigh_po, noise and drift

```
R = Vfs/Ifs = 0.25 V / 20.0 uA = 12.5 kOhm per side (res_xhigh_po, w = 1.0 um, l = 5.96 um from rs = 2000.0 ohm/sq)
Thermal noise of R, 4kT/R, sampled through the hold loop (ENBW = g2/(4C), g2 = 181 uS ss Ib) vs kT/C as current (g2 sqrt(kT/C)):
T     sqrt(4kT/R)   ENBW      R noise rms  kT/C rms  ratio
----  ------------  --------  -----------  --------  -----
27 C  1.15 pA/rtHz  90.3 MHz  10.9 nA      16.4 nA   0.67
85 C  1.26 pA/rtHz  90.3 MHz  12.0 nA      18.0 nA   0.67
  ratio = sqrt(1/(R g2)): per side; both sides add in power, as does kT/C

Drift: kit resbody tc1 = -1.47e-3 - 5e-7 x rs = -0.00247 /K, tc2 = 2.7e-6 /K^2, tnom = 25 C
  (read from models_resistors.spice and parameters_res_nom.spice; heads: tc1 = -4.3e-4, tc2 = -1.3e-5, not counted)
T      dR/R (model tc)  R          I at 0.25 V  R ngspice tt
-----  ---------------  ---------  -----------  ------------
-40 C  17.78%           14.7 kOhm  17.0 uA      12.66 kOhm
27 C   0.00%            12.5 kOhm  20.0 uA      12.66 kOhm
85 C   -13.42%          10.8 kOhm  23.1 uA      12.65 kOhm
  ngspice moves R by -0.058 % from -40 to 85 C: the body resistor's value is an expression, and its model tc1/tc2 do not
  take effect in this ngspice run; the simulated drift understates the model file's, so V/I limits follow the tc arithmetic above

At 85 C the full-scale input 0.25 V drives 23.1 uA: M1/M2 then go down to Ib - I = 16.9 uA, g2 = 121 uS (ss),
  t1% = 23.4 ns (ideal op-amp), 14.3 ns with the 100 MHz op-amp, against 22.0 ns;
  keeping the designed lowest current needs Ib >= 43.1 uA or a V/I input of 0.216 V at 85 C; at -40 C 0.25 V drives only 17.0 uA
verdict sh_fullscale_ua  confirm (>= 20; brief: full-scale +/-20 uA differential) because the S/H takes +/-20.0 uA at its input; the V/I turns 0.25 V into 17.0 uA at -40 C and 23.1 uA at 85 C, where the mirror still settles in 14.3 ns with the 100 MHz op-amp
```
<!-- /hand:vi -->
