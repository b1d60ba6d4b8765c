* sh_core -- fully balanced SI sample-hold (Fig. 4.9 style): hold mirrors M1/M2 (nfet_01v8_lvt), 0.5 pF MIM hold caps in a fully differential integrator, VCM-biased switches with dummies, input CM loop, non-overlapping clock phases, own bias and VCM.
*
* pins (order): inp inn outp outn clk vcm vdd vss
*   inp, inn   current inputs (virtual ground at VCM while tracking); the
*              current INTO inp/inn is the signal, +/-20 uA per side full scale
*   outp, outn current outputs, to be held at VCM by the load (next stage's
*              virtual ground); current INTO outp = current into inp sampled
*              at the end of the track phase (gain +1 in this sign convention)
*   clk        20 MHz clock, vss..vdd: track while clk is high, hold while low
*   vcm        the tile's common-mode reference (VDD/3), an output: drives the
*              V/I converter's reference and the load's virtual ground
*   vdd, vss   supply
*
* ad/as/pd/ps (drain/source junctions, one finger each) are written by
* lib/ksc/geom.tcl (`tclsh lib/ksc/geom.tcl FILE` after any w change),
* never by hand; tests/geom.test holds every MOSFET line to them.
*
* Topology (own design, from the chapter's Fig. 4.1/4.9 and eq. 4.4-4.7):
* - Hold mirror per side: M1 (memory, drain at the input node x) and M2
*   (output), nfet_01v8_lvt 2 x 5/2 um each (m = 2 fingers, mult = 2 so the
*   kit's mismatch term sees both fingers), gates tied (g); pfet_01v8_lvt
*   current sources MPX/MPO (Ib = 40 uA, W6/L2) at x and at the output,
*   mirrored from the diode MPD (4 bias units through XMF).  L = 2 um on the
*   sources (was W24/L1): less channel noise (gmp 0.55 -> 0.13 mS) and less
*   drain capacitance on x, which had widened the tracking loop's noise band.
* - Op-amp (blocks/opamp, referenced by name) as a fully differential
*   integrator: x_a -> switch SA -> op-amp inp; hold cap CHA (MIM 0.5 pF)
*   from inp to outn; M1a/M2a gates on outp (the mirror inverts, so the
*   loop takes the op-amp's non-inverting path, and the integrating cap the
*   inverting one).  Track: the loop forces i(M1) = Ib + Iin with x at the
*   virtual ground (tau = C/gm1, eq. 4.4.b).  Hold: SA/SB open, the op-amp
*   inputs float on the caps, whose charge holds the gates; only charge
*   matters, so the MIM's linearity does not.
* - Switches SA/SB: nfet_01v8_lvt 7.5/0.15 (hand sh), both terminals at VCM
*   when they open, so the injected charge is signal-independent and common
*   mode; half-size dummies DA/DB (source = drain = op-amp input) on the
*   complementary phase take back the channel charge.  SH (phase 2) shorts
*   x_a to x_b while holding, so the input current keeps a path at ~VCM.
* - Input CM loop: the op-amp's CMFB sets its output (gate) CM to vcmo; a
*   gm-C integrator (pfet pair, gates x_a, x_b against vcm, output vci)
*   moves vcmo until M1 sinks exactly the source current with x at VCM.
*   It works in the track phase only: XMCE gates its tail and XSC connects
*   vci to the capacitor XCR (vcmo) on phase 1, so vcmo, and with it the
*   held gates' common mode, is frozen for the whole hold (a gate CM shift
*   during hold turns differential through gm1a != gm1b at large signal).
*   Tail 4 units (XMCT m = 4, ~5 uA) so that the CM error after a full-scale
*   jump is removed within one track phase (sh_pattern).
* - Clock: non-overlapping phases phi1 (track) and phi2 (x short) from clk
*   by a cross-coupled NOR pair with inverter delays (nfet/pfet_01v8).
* - Bias: constant-gm (beta multiplier) reference with start-up, 10 uA units.
* - VCM: three matched res_xhigh_po_0p35 units (VDD/3) with MIM decoupling.
* - The track loop's compensation and x's common mode (issue 25): feed-forward
*   MIM caps from each x to the opposite held gate, and each x terminated to a
*   buffered copy of vcm (below, before the devices).
.subckt sh_core inp inn outp outn clk vcm vdd vss
* ---------------------------------------------------------------- bias
XRP1 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRP2 nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRN1 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN2 pb nb rs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRRS rs vss vss sky130_fd_pr__res_high_po_0p35 l=7
XRS1 pb st vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRS2 st vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRS3 st nb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---------------------------------------------------------------- VCM
XRV1 vdd v1 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
XRV2 v1 vcm vss sky130_fd_pr__res_xhigh_po_0p35 l=20
XRV3 vcm vss vss sky130_fd_pr__res_xhigh_po_0p35 l=20
XCV vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* ---------------------------------------------------------------- input CM loop
* gm-C integrator: a pfet pair (gates inp, inn against vcm; tail XMCT 4
* units, ~5 uA) charges XCR at vcmo, the op-amp's output-CM reference; the
* op-amp's CMFB then sets the gate CM so that M1 sinks exactly the MPX
* current with x at VCM.  With the 1-unit tail of the first draft a
* full-scale jump left x 25-45 mV off VCM for several periods.
* XMCE gates the integrator's tail with phase 1 (on while tracking): in the
* hold phase x is not a virtual ground (SH shorts x_a-x_b and the x common
* mode wanders), and vcmo, which the CMFB copies onto the held gates, must
* not move: a gate common-mode shift during hold turns differential through
* gm1a != gm1b at large signal (measured before: up to 1.4 % of full scale
* drift over one hold at ff, the sh_pattern failure).
XMCE cte p1b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCT ct pb cte vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCA1 ca inp ct vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCA2 ca inn ct vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCB vci vcm ct vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCLA ca ca vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCLB vci ca vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XSC (pfet: vcmo sits at 0.7-0.85 V, above what an nfet passes at
* 1.35 V) connects the integrator's output vci to its capacitor XCR (vcmo) only
* while tracking (phase 1), so vcmo is frozen at its sampling-edge value for
* the whole hold phase (XMCE alone lets the tail current die out over ~20 ns).
XSC vcmo p1b vci vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCR vcmo vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* pfet sources: MPD diode fed by 4 bias units (40 uA)
XMF pbx nb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD pbx pbx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* ---------------------------------------------------------------- hold mirrors and sources
XMPXA inp pbx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPXB inn pbx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPOA outp pbx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPOB outn pbx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1A inp ga vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2A outp ga vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1B inn gb vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2B outn gb vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* ---------------------------------------------------------------- op-amp integrator, hold caps, switches
XOA va vb ga gb vcmo vdd vss opamp
XCHA va gb sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCHB vb ga sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
* Gate load: the op-amp is compensated for the brief's 2 pF per output
* (Rz zero on its output pole); on the bare gates (~0.3 pF) the zero is left
* without the pole it cancels and the CM loop in hold (inputs floating on the
* hold caps) keeps |T| ~ 1 up to the -180 deg point: gain margin 2.2 dB at
* ff (0.8 dB extracted), a ~380 MHz ring after the sampling edge (droop
* 315 nA).  2 x 1 pF MIM per gate (w 22.4: the generator's 30 um limit):
* margin 8.6 dB sch, 6.3 dB extracted at ff (opamp_cmhold); it also narrows
* the op-amp's noise band (sh_noise 98.5 -> 90.7 nA at tt); settling
* 14.1 / 13.8 / 15.2 ns tt / ss / ff (14.5 / 16.0 / 12.7 without)
XCLA ga vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=2 mult=2
XCLB gb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=2 mult=2
* ---------------------------------------------------------------- x: feed-forward caps, termination, VCM buffer (issue 25)
* XCEA/XCEB: 0.24 pF MIM (10.8 x 10.8 um) from each x to the OPPOSITE held
* gate: a path from x to the gate around the op-amp, beside the hold caps
* (va -> gb, vb -> ga).  With it and the terminations below, the track DM
* loop went from 55 deg / 6.9 dB GM (crossover 73 MHz) to 77 deg / 15.6 dB
* (54 MHz) at tt on the schematic (sh_loop; `ksc hand sh` within 0.2 deg),
* 59-65 deg / 10.4-13.6 dB on the R+C view.  No source degeneration: with
* these the loop keeps its margins and settling its room at ss (a 2 kohm
* degeneration trial had settled in 23.2 ns at ss).
* XRTA/XRTB: each x terminated by res_high_po_0p35 (l 5.3: 6.2 kohm at tt,
* `ksc hand sh`) to vcmx, a buffered copy of vcm.  In
* track x is the loop's virtual ground at vcm, so no current flows in them;
* with an ideal (high-impedance) source they give x a conductance to VCM,
* which the input-CM integrator's loop needs: without it that loop and the
* CMFB loop nested in it were two integrators in series (unstable, x wandered
* 0.06-1.4 V in hold).  Always on (not switched): a switch would put its own
* charge on x at the sampling edge.
* VCM buffer (vcm -> vcmx, unity gain): a two-stage Miller amplifier, pfet
* pair XVBA/XVBB (5/0.5, 4 fingers) on a 10 uA tail (XVBT 16/1 from pb),
* nfet mirror XVBLA/XVBLB, nfet common source XVBN (2/1, 4 fingers) on a
* 20 uA pfet source (XVBS 16/1, 2 fingers), Miller cap XVBCC (0.39 pF) with
* nulling resistor XVBRZ (res_high_po_0p35 l 8), 0.2 pF MIM XVBC at the
* output: 30 uA in all, from the core's own bias.  vcm itself (the divider)
* stays the pin; vcmx serves only the terminations.
XCEA inp gb sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
XCEB inn ga sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
XRTA inp vcmx vss sky130_fd_pr__res_high_po_0p35 l=5.3
XRTB inn vcmx vss sky130_fd_pr__res_high_po_0p35 l=5.3
XVBT vbt pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XVBA vbd vcmx vbt vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XVBB vbo vcm vbt vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XVBLA vbd vbd vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVBLB vbo vbd vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVBN vcmx vbo vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVBS vcmx pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 m=2 mult=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XVBCC vcmz vbo sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XVBC vcmx vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XVBRZ vcmx vcmz vss sky130_fd_pr__res_high_po_0p35 l=8
XSA inp p1 va vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
XSB inn p1 vb vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
XDA va p1b va vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
XDB vb p1b vb vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
XSH inp p2 inn vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
* ---------------------------------------------------------------- clock phases
XCI1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCI2 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* n1 = NOR(clkb, p2) -> phi1 ; n2 = NOR(clk, p1) -> phi2
XN1A n1 clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1B n1 p2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1C n1s clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1D n1 p2 n1s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2A n2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2B n2 p1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2C n2s clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2D n2 p1 n2s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* phi1 buffers: p1b = not n1, p1 = not p1b (switches)
XB1A p1b n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB1B p1b n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB1C p1 p1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB1D p1 p1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p1d = not p1: the dummies turn on just after the switches turn off
XB1E p1d p1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB1F p1d p1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2A p2b n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2B p2b n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2C p2 p2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2D p2 p2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sh_core
