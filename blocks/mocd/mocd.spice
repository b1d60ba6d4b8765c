* mocd -- balanced pair of 8-bit MOSFET-only current dividers (R-2R MOS ladders), sign by SUM+DUMP: beta = +/-(2a-1)
*
* Two identical ladders, A (input ina, fed +I) and B (input inb, fed -I).
* Ladder: node k (k = 1..8, node 1 = the input) has one switched leg of two
* unit devices (one to outp, one to outn; exactly one is on) and a series
* element of two units in parallel to node k+1; node 8 also has a switched
* termination leg.  Unit = sky130_fd_pr__nfet_05v0_nvt W = 20 um, L = 2 um
* (native nMOS, the kit's only native with L > 0.9 um: Vt ~ 0, so with the gate at VDD and the source at
* VCM = 0.75 V it is in strong inversion, Vov ~ 0.6 V even at ss 1.35 V; the
* pfet_01v8_lvt unit with its gate at 0 V has Vov ~ 0.15 V and saturates
* at -20 uA).  Series units: gate at vdd.  Leg units: gate at vdd (on) or
* vss (off), from the code logic.  Bulk of every ladder device: vss.
* Leg k of each ladder carries I/2^k whatever the code: the ladder node
* voltages do not depend on where the legs go, because outp and outn are
* both held at VCM (virtual grounds of the next stage).
*
* Sign (eq. 4.8, Fig. 4.12): out+ = SUM(A) + DUMP(B), out- = SUM(B) + DUMP(A)
* for sgn = 0, and the two sums swapped for sgn = 1.  The swap is done at
* the leg gates, not with series switches: leg k of A goes to outp when
* g_k = b_k xor sgn, leg k of B goes to outn when g_k; the termination leg
* of A goes to outp when sgn = 1 (DUMP(A) -> out+), that of B when sgn = 0.
* Code-to-beta map, a = code/256 (code = b7..b0, b7 = MSB, leg at the input):
*   sgn = 0: Io+ = (2a - 1) I        sgn = 1: Io+ = (1 - 2a) I      Io- = -Io+
*   code 40: beta = -0.5 / +0.5;  80: 0;  00: -1 / +1;  FF: +127/128 / -127/128.
* The ladder node voltages, and so every internal divider node, are the same
* for both signs (measured by mocd_sweep, row mocd_sign_dv_mv).
*
* Code logic, per bit (kit 1.8 V devices, nfet_01v8 0.42/0.18,
* pfet_01v8 0.84/0.18): bb = !b; gn = sgn ? b : bb (two transmission
* gates); g = !gn  (g = b xor sgn).  One inverter makes sgnb from sgn.
*
* Full scale: +/-20 uA into each of ina and inb (ladder input resistance
* ~1.1 kohm, so the inputs move ~23 mV).  Digital inputs are 0 / vdd levels.
*
* pins: ina inb   = ladder inputs of divider A and B (current inputs)
*       outp outn = outputs, to be held at VCM by the load
*       b7 .. b0  = code, b7 = MSB
*       sgn       = sign: 0 -> beta = 2a-1, 1 -> beta = 1-2a
*       vdd vss   = logic supply and ground; vss is also the ladder bulk
.subckt mocd ina inb outp outn b7 b6 b5 b4 b3 b2 b1 b0 sgn vdd vss
* sign inverter
XSN1 sgnb sgn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XSP1 sgnb sgn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
* bit 7: bb = !b ; gn = sgn ? b : bb ; g = !gn  (g = b xor sgn)
XN7A bb7 b7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP7A bb7 b7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XN7B gn7 sgn b7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP7B gn7 sgnb b7 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XN7C gn7 sgnb bb7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP7C gn7 sgn bb7 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XN7D g7 gn7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP7D g7 gn7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
* bit 6: bb = !b ; gn = sgn ? b : bb ; g = !gn  (g = b xor sgn)
XN6A bb6 b6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP6A bb6 b6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XN6B gn6 sgn b6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP6B gn6 sgnb b6 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XN6C gn6 sgnb bb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP6C gn6 sgn bb6 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XN6D g6 gn6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP6D g6 gn6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
* bit 5: bb = !b ; gn = sgn ? b : bb ; g = !gn  (g = b xor sgn)
XN5A bb5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP5A bb5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XN5B gn5 sgn b5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP5B gn5 sgnb b5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XN5C gn5 sgnb bb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP5C gn5 sgn bb5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XN5D g5 gn5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP5D g5 gn5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
* bit 4: bb = !b ; gn = sgn ? b : bb ; g = !gn  (g = b xor sgn)
XN4A bb4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP4A bb4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XN4B gn4 sgn b4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP4B gn4 sgnb b4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XN4C gn4 sgnb bb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP4C gn4 sgn bb4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XN4D g4 gn4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP4D g4 gn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
* bit 3: bb = !b ; gn = sgn ? b : bb ; g = !gn  (g = b xor sgn)
XN3A bb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP3A bb3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XN3B gn3 sgn b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP3B gn3 sgnb b3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XN3C gn3 sgnb bb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP3C gn3 sgn bb3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XN3D g3 gn3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP3D g3 gn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
* bit 2: bb = !b ; gn = sgn ? b : bb ; g = !gn  (g = b xor sgn)
XN2A bb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP2A bb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XN2B gn2 sgn b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP2B gn2 sgnb b2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XN2C gn2 sgnb bb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP2C gn2 sgn bb2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XN2D g2 gn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP2D g2 gn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
* bit 1: bb = !b ; gn = sgn ? b : bb ; g = !gn  (g = b xor sgn)
XN1A bb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP1A bb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XN1B gn1 sgn b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP1B gn1 sgnb b1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XN1C gn1 sgnb bb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP1C gn1 sgn bb1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XN1D g1 gn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP1D g1 gn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
* bit 0: bb = !b ; gn = sgn ? b : bb ; g = !gn  (g = b xor sgn)
XN0A bb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP0A bb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XN0B gn0 sgn b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP0B gn0 sgnb b0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XN0C gn0 sgnb bb0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP0C gn0 sgn bb0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XN0D g0 gn0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP0D g0 gn0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
* divider A: ladder nodes ina, na2 .. na8
XMA7P outp g7 ina vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XMA7N outn gn7 ina vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XSA1A na2 vdd ina vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XSA1B na2 vdd ina vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XMA6P outp g6 na2 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XMA6N outn gn6 na2 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XSA2A na3 vdd na2 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XSA2B na3 vdd na2 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XMA5P outp g5 na3 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XMA5N outn gn5 na3 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XSA3A na4 vdd na3 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XSA3B na4 vdd na3 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XMA4P outp g4 na4 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XMA4N outn gn4 na4 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XSA4A na5 vdd na4 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XSA4B na5 vdd na4 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XMA3P outp g3 na5 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XMA3N outn gn3 na5 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XSA5A na6 vdd na5 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XSA5B na6 vdd na5 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XMA2P outp g2 na6 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XMA2N outn gn2 na6 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XSA6A na7 vdd na6 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XSA6B na7 vdd na6 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XMA1P outp g1 na7 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XMA1N outn gn1 na7 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XSA7A na8 vdd na7 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XSA7B na8 vdd na7 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XMA0P outp g0 na8 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XMA0N outn gn0 na8 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XTAP outp sgn na8 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XTAN outn sgnb na8 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
* divider B: ladder nodes inb, nb2 .. nb8
XMB7P outp gn7 inb vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XMB7N outn g7 inb vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XSB1A nb2 vdd inb vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XSB1B nb2 vdd inb vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XMB6P outp gn6 nb2 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XMB6N outn g6 nb2 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XSB2A nb3 vdd nb2 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XSB2B nb3 vdd nb2 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XMB5P outp gn5 nb3 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XMB5N outn g5 nb3 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XSB3A nb4 vdd nb3 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XSB3B nb4 vdd nb3 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XMB4P outp gn4 nb4 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XMB4N outn g4 nb4 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XSB4A nb5 vdd nb4 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XSB4B nb5 vdd nb4 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XMB3P outp gn3 nb5 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XMB3N outn g3 nb5 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XSB5A nb6 vdd nb5 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XSB5B nb6 vdd nb5 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XMB2P outp gn2 nb6 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XMB2N outn g2 nb6 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XSB6A nb7 vdd nb6 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XSB6B nb7 vdd nb6 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XMB1P outp gn1 nb7 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XMB1N outn g1 nb7 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XSB7A nb8 vdd nb7 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XSB7B nb8 vdd nb7 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XMB0P outp gn0 nb8 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XMB0N outn g0 nb8 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XTBP outp sgnb nb8 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XTBN outn sgn nb8 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
* dummy units at the two ends of the unit array (layout matching), all terminals on vss
XDUM1 vss vss vss vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
XDUM2 vss vss vss vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2
.ends mocd
