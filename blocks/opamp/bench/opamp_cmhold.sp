* opamp_cmhold: common-mode loop gain margin, crossing and peaking in the S/H's hold configuration (inputs floating on the hold caps)
* The op-amp as blocks/sh_core holds it: each input floats on a 0.5 pF
* hold cap (cap_mim_m3_1 15.66 x 15.66 um, as XCHA/XCHB) tied to the
* opposite output, the outputs drive the hold-mirror gates (M1, M2:
* nfet_01v8_lvt 2 x W5/L2 each, drains at VCM) and the gate load caps
* (XCLA/XCLB: 2 x 1 pF MIM per gate, the op-amp's rated 2 pF), the input
* switch is off (SA: 7.5/0.15, gate at vss) and its half-size dummy on (DA,
* gate at vdd).
* ad/as/pd/ps as in sh_core.spice, written by lib/ksc/geom.tcl.
* The CMFB reference is the S/H's vcmo: Vgs of the mirror at its 40 uA
* bias, from an ideal 40 uA into a diode of the same device (bench only).
* The inputs get their DC from 1 Gohm to VCM (the sampled value): below
* 1 kHz only, the loop is read from 1 kHz up.
* Why this bench: opamp_cmfb reads the CM loop through the resistive gain
* -1 network (input CM = output CM / 2); in hold the caps return ~0.85 of
* the output CM to the inputs, and the input pair, through its tail
* node's capacitance, answers a fast input-CM rise with less stage-1
* current: a second, positive CM path around the CMFB loop (measured in
* sh_step: a tail cap makes the held output ring, a smaller tail node
* damps it).  Measured as opamp_cmfb does: a 0 V source Vcmac (AC 1)
* between the reference and the op-amp's vcm pin, H = vocm/vcm,
* T = H/(1 - H) (detector ratio d = 1).
* On the bare gates (~0.3 pF, without XCLA/XCLB) the loop in hold is not
* short of phase at its crossing but of gain margin: |T| stays near 0 dB
* from ~100 to ~400 MHz (the Rz zero, placed for the 2 pF output pole, lifts
* the CM path with no pole to cancel) while its phase falls to -180:
* 2.2 dB at ff (0.8 extracted); with the 2 pF gate load 8.6 (6.3).
* opamp_cmhold_gm_db = -|T| in dB where the phase of T crosses -180 deg
* (x_cmhold_f180_mhz); x_cmhold_pm_deg = 180 + phase(T) at the last |T| = 1
* crossing (x_cmhold_ugf_mhz); x_cmhold_peak_db = largest |H| above 1 MHz,
* the resonance the held output shows as ringing (its frequency is the
* at= of that line in the log).
@LIB@
@DUT@
.temp @TEMP@
* gminsteps=0, as in opamp_step
.option savecurrents=0 gminsteps=0
Vdd vdd 0 @VDD@
Vcm vcm 0 {@VDD@/3}
Ib vdd vr dc 40u
XMR vr vr 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=2 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vcmac vrd vr dc 0 ac 1
Xdut va vb ga gb vrd vdd 0 opamp
* hold caps, cross-coupled as in sh_core (input a to output b)
XCHA va gb sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCHB vb ga sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
* hold mirrors: M1 (drain x) and M2 (drain out), both near VCM
XM1A vcm ga 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=2 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2A vcm ga 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=2 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1B vcm gb 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=2 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2B vcm gb 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=2 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* gate load, as XCLA/XCLB of sh_core
XCLA ga 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=2 mult=2
XCLB gb 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=2 mult=2
* switch off, dummy on
XSA vcm 0 va 0 sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
XSB vcm 0 vb 0 sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
XDA va vdd va 0 sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
XDB vb vdd vb 0 sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
Rba va vcm 1G
Rbb vb vcm 1G
.nodeset v(ga)=0.7 v(gb)=0.7 v(va)={@VDD@/3} v(vb)={@VDD@/3}
.nodeset v(xdut.y)=0.7 v(xdut.vcmfb)=0.6 v(xdut.x1a)=0.6 v(xdut.x1b)=0.6
.control
op
let x_cmhold_vocm_v = (v(ga) + v(gb))/2
let x_cmhold_vref_v = v(vr)
print x_cmhold_vocm_v x_cmhold_vref_v
ac dec 200 1e3 5e9
let h = (v(ga) + v(gb))/2
let t = h/(1 - h)
let tdb = db(t)
let hdb = db(h)
* phase of T folded into (-360, 0]; above 10 MHz it stays clear of the
* fold at 0 (the 1 Gohm bias corner sits at ~300 Hz)
let tph = 180/pi*ph(t)
let tph = tph - 360*(tph gt 0)
meas ac x_cmhold_f180 when tph=-180 cross=1 from=1e7 to=5e9
meas ac x_cmhold_t180 find tdb at=x_cmhold_f180
let opamp_cmhold_gm_db = -x_cmhold_t180
let x_cmhold_f180_mhz = x_cmhold_f180/1e6
meas ac x_cmhold_ugf when tdb=0 fall=last
meas ac x_cmhold_ph find tph when tdb=0 fall=last
let x_cmhold_pm_deg = 180 + x_cmhold_ph
let x_cmhold_ugf_mhz = x_cmhold_ugf/1e6
meas ac x_cmhold_peak_db max hdb from=1e6 to=5e9
print opamp_cmhold_gm_db x_cmhold_f180_mhz
* the crossing can be missing where the CM loop has lost its DC gain (sf/ss 1.35 V -40 C)
print x_cmhold_pm_deg x_cmhold_ugf_mhz
.endc
.end
