* xo -- 20 MHz Pierce crystal oscillator: current-reuse amplifier, MIM loads, squaring buffer, enable
*
* Amplifier: current-starved complementary inverter.  Mn (nfet_01v8_lvt)
* and Mp (pfet_01v8_lvt, L = 0.35) both have their gate on xin and share
* one tail current from Mt (13.3 x the bias diode Mb); Cbp holds the tail
* node vt at AC, so at the crystal frequency gm = gm(Mn) + gm(Mp) from one
* supply current, and the tail caps the average current at any amplitude.
* Headroom: VGS(Mn) + VSG(Mp) + VSD(Mt) must fit 1.35 V at -40 C.  Mn, Mp
* are wide (320 / 480 um: weak inversion, VGS ~0.5-0.6 V and gm/Id near
* 1/(n Ut)) and Mt, Mb, MP4 are L = 1 um, so the tail stays in saturation
* with ~0.2 V and its current does not follow VDD (at L = 0.35 um the
* supply current rose 18 % for +0.15 V and the tail fell into triode at
* ss_1.35_-40: Rneg/ESR 2.4).
* xin = xout at DC through the feedback resistor Rf (res_xhigh_po, 4 x 50 um, ~1.16 M).
* Bias: beta multiplier (MN1, MN2 = 8 x MN1, Rs res_xhigh_po; MP3 = Mb
* diode, MP4) with a start-up (MS1..MS3); en = 0 pulls pb to vdd through
* Men (Mt and the multiplier off) and turns the start-up off.
* Load: CLi, CLo MIM (cap_mim_m3_1) on xin / xout: with the pins, package
* and device capacitance each side is ~16 pF -> 8 pF series = the crystal's
* specified CL.
* Squaring buffer: xout AC-coupled (Ca) into a NAND (xa, en) self-biased at
* its own trip point by Rsq, so its threshold sits at the sine's mean ->
* 50 % duty; then three inverters.  en = 0: s1 = 1 and clk = 0, no static
* current in the buffer.
*
* pins: xin xout = crystal terminals, en = enable (1 = run), clk = clock out,
*       pb = bias node (test/trim only, leave open), vdd = amplifier and
*       bias supply, vddb = buffer supply (kept apart so buffer edges do not
*       ride on the amplifier's supply), vss = ground
.subckt xo xin xout en clk pb vdd vddb vss
* bias: beta multiplier (MN1, MN2 = 8 x MN1, Rs; MP3 = Mb diode, MP4)
XMN1 n1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XMN2 pb n1 ns vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1
XRs ns vss vss sky130_fd_pr__res_xhigh_po_0p35 l=1.75
XMb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1
XMP4 n1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1
* start-up (MS1 kicks pb until n1 rises and MS3 pulls st low) and enable
XMS1 pb st vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XMS2 st vss en vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8
XMS3 st n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XMen pb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
* amplifier: current-starved inverter; Mt (12 x Mb) sets the average
* current whatever the amplitude, Cbp holds vt at AC so gm = gm(Mn) + gm(Mp)
XMt vt pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1
XMp xout xin vt vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=0.35
XMn xout xin vss vss sky130_fd_pr__nfet_01v8_lvt w=320 l=0.25
XCbp vss vt sky130_fd_pr__cap_mim_m3_1 w=23.21 l=23.21 m=9
* Rf: four 50 um units in series (~1.16 Mohm; one 200 um unit would set the
* row height).  Rf x CL ~ 18 us: the large-signal DC walk of xin/xout after
* a seeded start is slow next to a 2 us run (290 kohm: +3-4 ppm/cycle of
* envelope drift at -40 C, conv 2.6 %; 1.16 Mohm: ~1 %) and Rf's loss on
* Rneg falls 4x.
XRf1 xin rf1 vss sky130_fd_pr__res_xhigh_po_0p35 l=50
XRf2 rf1 rf2 vss sky130_fd_pr__res_xhigh_po_0p35 l=50
XRf3 rf2 rf3 vss sky130_fd_pr__res_xhigh_po_0p35 l=50
XRf4 rf3 xout vss sky130_fd_pr__res_xhigh_po_0p35 l=50
* load capacitors: the kit's MIM generator stops at 30 x 30 um, so each is
* 9 x 26.54 um squares (12.86 pF with perimeter, = one 80 x 80 um); Cbp is
* 9 x 23.21 um (= one 70 x 70 um, 9.85 pF)
XCLi vss xin sky130_fd_pr__cap_mim_m3_1 w=26.54 l=26.54 m=9
XCLo vss xout sky130_fd_pr__cap_mim_m3_1 w=26.54 l=26.54 m=9
* supply decoupling (MIM): the bond wires (2 nH) must not ring with the
* buffer's edge currents
XCda vss vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdb vss vddb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* squaring buffer
XCa xout xa sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRsq xa s1 vss sky130_fd_pr__res_xhigh_po_0p35 l=50
XM1p s1 xa vddb vddb sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XM2p s1 en vddb vddb sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XM1n s1 xa nq vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XM2n nq en vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XM3p s2 s1 vddb vddb sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XM3n s2 s1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XM4p s3 s2 vddb vddb sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XM4n s3 s2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XM5p clk s3 vddb vddb sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XM5n clk s3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
.ends xo
