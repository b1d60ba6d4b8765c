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
