* opamp_cmfb: common-mode loop gain, unity-gain frequency and phase margin from the closed CM loop (DC point kept), same circuit as opamp_ac
* Same circuit as opamp_ac (V/I input resistors, feedback resistors, 2 pF
* per output, VCM from blocks/vcm).  The CM loop (M3-M4 detector -> CMFB
* pair -> stage-1 loads -> stage 2 -> outputs) closes inside the op-amp,
* so a probe at the output pins cannot break it.  It is measured through
* the pin that enters it: the CMFB pair compares y with vcm, so with a
* 0 V source Vcmac (AC 1) between the VCM block and the op-amp's vcm pin,
*   H = vocm/vcm = G/(1 + G d),  T = G d,
* d = y/vocm = 1 at DC (no DC current in M3-M4) and 2Cd/(2Cd + Cy) > 0.95
* above the M3-M4 corner (XCD3/XCD4 bypass).  With d = 1: T = H/(1 - H).
* The input sources stay on the VCM block's node, so only the CMFB
* reference moves.  opamp_cmfb_gain_db = |T| at 10 Hz, opamp_cmfb_ugf_mhz
* where |T| = 1, opamp_cmfb_pm_deg = 180 + phase(T) there.
@LIB@
@DUT@
.include "@ROOT@/blocks/vi/vi.spice"
.include "@ROOT@/blocks/vcm/vcm.spice"
.temp @TEMP@
* gminsteps=0, as in opamp_step: Newton from the .nodeset point, then source
* stepping; dynamic gmin stepping can "converge" to a non-physical state
.option savecurrents=0 gminsteps=0
Vdd vdd 0 @VDD@
Xvcm vcm vdd 0 vcm
* input sources at VCM (a 0 differential input), ideal buffers of vcm
Esp sp 0 vcm 0 1
Esn sn 0 vcm 0 1
Xin sp sn inp inn 0 vi
Vcmac vcmd vcm dc 0 ac 1
Xdut inp inn op on vcmd vdd 0 opamp
Vprp lp op dc 0 ac 0
Vprn ln on dc 0 ac 0
Iinp 0 lp dc 0 ac 0
Iinn 0 ln dc 0 ac 0
Clp lp 0 2p
Cln ln 0 2p
Xfb lp ln inn inp 0 vi
* start the DC solution near the balanced point (pins only: valid in every view)
.nodeset v(op)={@VDD@/3} v(on)={@VDD@/3} v(lp)={@VDD@/3} v(ln)={@VDD@/3} v(inp)={@VDD@/3} v(inn)={@VDD@/3}
* internal nodes of the CM loop (named by layout labels too, so they exist in every view):
* without them gmin stepping fails at ss and Newton may land on the latched CM state
.nodeset v(xdut.y)={@VDD@/3} v(xdut.vcmfb)=0.6 v(xdut.x1a)=0.6 v(xdut.x1b)=0.6
.control
op
let x_vocm_err_mv = 1000*((v(op) + v(on))/2 - v(vcm))
print x_vocm_err_mv
ac dec 40 10 2e9
let h = (v(op) + v(on))/2
let t = h/(1 - h)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac opamp_cmfb_gain_db find tdb at=10
meas ac x_cugf when tdb=0
meas ac x_ctph find tph when tdb=0
let opamp_cmfb_ugf_mhz = x_cugf/1e6
* phase of T folded into (-360, 0]
let ph = x_ctph
while ph > 0
  let ph = ph - 360
end
while ph <= -360
  let ph = ph + 360
end
let opamp_cmfb_pm_deg = 180 + ph
print opamp_cmfb_ugf_mhz opamp_cmfb_pm_deg
.endc
.end
