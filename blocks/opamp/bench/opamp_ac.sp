* opamp_ac: differential loop gain (Middlebrook double injection, DC point kept), open-loop gain, GBW, PM; 2 pF per output
* Closed configuration (chapter Fig. 4.6(a), as the SI sample-hold uses the
* op-amp): the input currents come from the V/I converter (blocks/vi, kit
* res_xhigh_po 12.5 kohm per side) whose far ends sit at VCM; each output
* feeds back to the opposite input through the same kind of kit resistor
* (a second blocks/vi instance), so the inputs are a virtual ground at VCM
* and beta = 1/2 at DC.  2 pF from each output to vss (the brief's load).
* VCM comes from blocks/vcm.  Probes: a 0 V source in series with each
* output (op-amp side o*, load side l*) and a current source into l*;
* run 1 injects a differential voltage, run 2 a differential current;
* T = (Tv Ti - 1)/(Tv + Ti + 2).  The open-loop gain A = vod/vid is read in
* run 1 at the op-amp's own pins, with its real load and feedback network.
* opamp_gain_db = |A| at 10 Hz; opamp_pm_deg = 180 + phase(T) where |T| = 1.
* Three frequencies are printed, all from these two AC runs:
*   opamp_gbw_mhz  the brief's GBW row: the frequency where the open-loop
*                  gain |A| = |T/beta| = 1, with the real 2 pF load and
*                  feedback network on the op-amp's pins.  The nulling
*                  resistor's zero (Rz) lifts it above A0 x f-3dB.
*   x_a0f3db_mhz   the classical gain-bandwidth product A0 x f-3dB: A0 = |A|
*                  at 10 Hz (linear), f-3dB = first frequency where |A| is
*                  3 dB below its 10 Hz value (x_f3db_khz).  Printed only.
*   x_ugf_mhz      the loop's own crossover, |T| = 1 (T = A beta, beta = 1/2
*                  at DC), where opamp_pm_deg is read.  Printed only.
* x_ figures have no spec row: `ksc sheet` reads them from the run logs.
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
Xdut inp inn op on vcm vdd 0 opamp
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
let x_vocm = (v(op) + v(on))/2
let x_vin = (v(inp) + v(inn))/2
let x_idd_ua = -i(vdd)*1e6
print x_vocm x_vin x_idd_ua
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 180
ac dec 40 10 2e9
let vod = v(op) - v(on)
let vid = v(inp) - v(inn)
let tv = -vod/(v(lp) - v(ln))
let bfb = -vid/(v(lp) - v(ln))
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iinp[acmag] = 1
alter @iinn[acmag] = 1
alter @iinn[acphase] = 180
ac dec 40 10 2e9
let id = (i(vprp) - i(vprn))/2
let ti = id/(1 - id)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
* open-loop gain with its real load: A = T / beta, beta = -vid/vl of the
* passive feedback network (independent of the op-amp's output impedance)
let a = t/ac1.bfb
let adb = db(a)
meas ac x_tdc_db find tdb at=10
meas ac opamp_gain_db find adb at=10
meas ac x_gbw when adb=0
meas ac x_ugf when tdb=0
meas ac x_tph find tph when tdb=0
* A0 x f-3dB: adbl is 0 where |A| is 3 dB below its 10 Hz value
let adbl = adb - opamp_gain_db + 3
meas ac x_f3db when adbl=0
let opamp_gbw_mhz = x_gbw/1e6
let x_ugf_mhz = x_ugf/1e6
let x_f3db_khz = x_f3db/1e3
let x_a0f3db_mhz = 10^(opamp_gain_db/20)*x_f3db/1e6
* phase of T folded into (-360, 0]
let ph = x_tph
while ph > 0
  let ph = ph - 360
end
while ph <= -360
  let ph = ph + 360
end
let opamp_pm_deg = 180 + ph
print opamp_gbw_mhz x_a0f3db_mhz x_f3db_khz x_ugf_mhz opamp_pm_deg
.endc
.end
