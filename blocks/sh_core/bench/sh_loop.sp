* sh_loop: the sample-hold's loops measured in place (Middlebrook double injection inside the core, clock held at DC): track DM, track CM, input CM, hold CM, hold DM
*@param RSRC vi
*@variant hiz RSRC=inf views=sch
*@views sch pex
* The R+C extracted view is the sign-off view of the loops; the C-only
* view (wiring C without its R) runs in the long run (`make pvt`: ksc check -longviews)
* with the schematic's 45 pvt corners: CI keeps inside 60 min on 2 cores.
* Source (-rsrc), as sh_step: `vi` (default) the V/I converter (12.5 k per
* side, kit res_xhigh_po, far ends at vcm); a number R (ohm) a Norton source
* of R to vcm; `inf` an ideal current source (variant hiz: CI runs it on
* the schematic, its extracted views in the long run, for CI's 60 min on
* 2 cores).  Zero signal.
*
* The probes (lib/ksc/probe.tcl; the same selectors find the devices on the
* schematic, flattened, and on the extracted netlists):
*@probe break swa sd va nfet_01v8_lvt 7.5 0.15
*@probe break swb sd vb nfet_01v8_lvt 7.5 0.15
*@probe break cmf g XOA.vcmfb nfet_01v8_lvt 2 1 d!=XOA.vcmfb s!=XOA.vcmfb
*@probe break cmr g vcmo pfet_01v8_lvt 6 0.5
*@probe break cha any gb cap_mim_m3_1 15.66 15.66
*@probe break chb any ga cap_mim_m3_1 15.66 15.66
*@probe break vbf g vcmx pfet_01v8_lvt 5 0.5
*   swa/swb  the input switches SA/SB at their op-amp side (va, vb): the
*            track loop x -> SA -> va -> op-amp -> gate -> M1 -> x
*   cmf      the stage-1 loads XM5A/XM5B at their gates (vcmfb, the CMFB
*            error amplifier's output; not its diode XMD1): every CM loop
*            passes there (the CMFB detector loop, and in track the
*            input-CM loop through M1, the integrator and vcmo)
*   cmr      XMC2's gate (the op-amp's vcm pin, vcmo): the input-CM loop
*            x -> gm-C integrator -> vcmo -> CMFB -> gate CM -> M1 -> x
*   cha/chb  the hold caps CHA/CHB at their op-amp-output side (gb, ga):
*            in hold the op-amp's only DM feedback
*   vbf      the VCM buffer's feedback input XVBA at its gate (vcmx): the
*            buffer's own loop, into the x terminations and XVBC
* At each break: o = the side that drives the loop (the switch, the
* vcmfb net, the vcmo net, the op-amp output), l = the side it loads;
* a 0 V source from l to o (AC 1 in run 1) and a current source into l
* (AC 1 in run 2): Tv = -v(o)/v(l), Ti = i/(1 - i) with i the probe
* source's current, T = (Tv Ti - 1)/(Tv + Ti + 2) (as opamp_ac).  DM loops
* inject +1/-1 on the two probes of a pair and use the differences.
* Loops and their rows (PM = 180 + phase of T at the last |T| = 1 crossing,
* x_<loop>_ugf_mhz; GM = -|T| in dB where the phase first crosses -180 deg
* after that crossing, x_<loop>_f180_mhz, or -|T| at 10 GHz if the phase
* never gets there, a lower bound; both interpolated.  AC 10 kHz (hold
* loops 100 kHz) to 10 GHz, 10 points a decade (every crossover measured lies between 4 and 150 MHz;
* against 40 points a decade, tt schematic: PM within 0.3 deg, GM within
* 0.15 dB, at a quarter of the R+C view's cost):
*   dm   track (clk high), differential, at swa/swb    sh_loop_dm_pm_deg  sh_loop_dm_gm_db
*   cm   track, every CM loop at cmf                   sh_loop_cm_pm_deg  sh_loop_cm_gm_db
*   icm  track, the input-CM loop at cmr (the CMFB
*        loop closed inside it)                        sh_loop_icm_pm_deg sh_loop_icm_gm_db
*   hcm  hold (clk low), the CMFB loop at cmf          sh_loop_hcm_pm_deg sh_loop_hcm_gm_db
*   hdm  hold, differential, at cha/chb                sh_loop_hdm_pm_deg sh_loop_hdm_gm_db
*   vb   track, the VCM buffer's loop at vbf           sh_loop_vb_pm_deg  sh_loop_vb_gm_db
* Hold operating point: the op-amp inputs (va, vb) and vcmo float on
* capacitors in hold, so the DC point is made the held one: in hold mode
* 100 Mohm ties va, vb and vcmo to sources set to their values in the
* track operating point (plot op1, full precision); in track the same
* resistors are 1 Tohm.  ~17 pA leaks off va in hold (ff, R+C): through
* 1 Gohm it moved the held gate by 11 mV, through 100 Mohm by ~1 mV
* (x_hold_dga_mv).  With the hold caps, 100 Mohm makes a zero-pole pair
* near 3 kHz that turns the hold loops' phase by up to 180 deg, so the hold
* sweeps start at 100 kHz, where that turn is over (with 1 Mohm it sat at
* 300 kHz, inside the sweep, and shifted the unwrapped phase by 360 deg).
* Above 30 MHz, where the hold loops cross over, 100 Mohm is an open.  A
* series inductor (an AC open at every frequency) made source stepping fail
* on the R+C view at ff.  x (inp, inn) is not tied: with an ideal source
* nothing holds it in hold, and the operating point is where it drifts to
* (x_hold_xin_v); the hold loops reach x only through M1's Cgd.
* Cross-check of the dm probe (another method, same run):
* sh_loop_dm_xchk_db = largest difference, 1 kHz to 3x the dm crossover,
* between the closed track loop's response (all probes at 0: a DM current
* into x, the DM gate voltage out, normalised) and T/(1 + T) from the probe;
* the peaks of both are printed (x_dm_clpk_db, x_dm_tpk_db).
* Probe transparency (the probes do not move the operating point) is the
* bench sh_probe (same *@probe lines, the untouched core beside the probed
* one, operating point only): an unprobed copy here would double the cost
* of every AC sweep on the R+C view.
@LIB@
@DUT@
.include "@ROOT@/blocks/vi/vi.spice"
.temp @TEMP@
.option savecurrents=0 klu noopiter gminsteps=0
* straight to source stepping: on the R+C view Newton from the start values
* and both gmin stepping methods fail for every operating point (each AC
* solves one), then source stepping converges (tt op: 12 s against 71 s)
Vdd vdd 0 @VDD@
Vclk clk 0 dc @VDD@
* hold-mode pins (1 Tohm in track, 1 Mohm in hold) and the held values
Vhva hva 0 dc 0.5
Vhvb hvb 0 dc 0.5
Vhcr hcr 0 dc 0.7
* ---------------------------------------------------------- probed copy
Xdut inp inn outp outn clk vcm vdd 0 swa_d swa_n swb_d swb_n cmf_d cmf_n cmr_d cmr_n cha_d cha_n chb_d chb_n vbf_d vbf_n sh_core_prb
Evb vcmb 0 vcm 0 1
*@if RSRC=vi
Xin vcmb vcmb inp inn 0 vi
*@else
*@if RSRC!=inf
Rsp inp vcmb @RSRC@
Rsn inn vcmb @RSRC@
*@endif
*@endif
Vop vcmb outp 0
Von vcmb outn 0
* the dm cross-check's injection (closed loop)
Iina 0 inp dc 0 ac 0
Iinb 0 inn dc 0 ac 0
* probes: Vxx l o (AC in run 1), Ixx into l (AC in run 2)
Vswa swa_n swa_d dc 0 ac 0
Vswb swb_n swb_d dc 0 ac 0
Iswa 0 swa_n dc 0 ac 0
Iswb 0 swb_n dc 0 ac 0
Vcmf cmf_d cmf_n dc 0 ac 0
Icmf 0 cmf_d dc 0 ac 0
Vcmr cmr_d cmr_n dc 0 ac 0
Icmr 0 cmr_d dc 0 ac 0
Vcha cha_d cha_n dc 0 ac 0
Vchb chb_d chb_n dc 0 ac 0
Icha 0 cha_d dc 0 ac 0
Ichb 0 chb_d dc 0 ac 0
Vvbf vbf_d vbf_n dc 0 ac 0
Ivbf 0 vbf_d dc 0 ac 0
Rha swa_n hva 1e12
Rhb swb_n hvb 1e12
Rhc cmr_n hcr 1e12
.nodeset v(cmf_n)=0.65 v(xdut.xoa.y)=0.7 v(xdut.xoa.x1a)=0.6 v(xdut.xoa.x1b)=0.6
.control
op
let x_track_vga = v(chb_n)
let x_track_vcmo = v(cmr_n)
let x_track_xin_v = (v(inp) + v(inn))/2
let hva0 = v(swa_n)
let hvb0 = v(swb_n)
let hcr0 = v(cmr_n)
print x_track_vga x_track_vcmo x_track_xin_v
* ---------------- dm: track, differential, at the switches
alter @vswa[acmag] = 1
alter @vswb[acmag] = 1
alter @vswb[acphase] = 180
ac dec 10 1e4 1e10
let tv = -(v(swa_d) - v(swb_d))/(v(swa_n) - v(swb_n))
alter @vswa[acmag] = 0
alter @vswb[acmag] = 0
alter @iswa[acmag] = 1
alter @iswb[acmag] = 1
alter @iswb[acphase] = 180
ac dec 10 1e4 1e10
let id = (i(vswa) - i(vswb))/2
let ti = id/(1 - id)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
alter @iswa[acmag] = 0
alter @iswb[acmag] = 0
let tdb = db(t)
let tph = 180/pi*cph(t)
let p0 = tph[0]
while p0 > 90
  let tph = tph - 360
  let p0 = p0 - 360
end
while p0 <= -270
  let tph = tph + 360
  let p0 = p0 + 360
end
meas ac x_dm_ugf when tdb=0 fall=last
meas ac x_dm_ph find tph when tdb=0 fall=last
let sh_loop_dm_pm_deg = 180 + x_dm_ph
let x_dm_ugf_mhz = x_dm_ugf/1e6
* gain margin at the first -180 deg crossing after the crossover; the last
* point is forced past -180 so that a phase which never gets there gives -|T|
* at 10 GHz (a lower bound) instead of no value; a loop already past -180
* at its crossover (PM < 0) gets -|T| at the last -180 crossing before it
* (negative: the loop is unstable)
let tphx = tph - 1000*(real(frequency) ge 9.99e9)
* (meas looks from the sample point before the crossover: from= inside the
* sample interval that holds the -180 crossing misses it)
let x_dm_from = x_dm_ugf/1.3
let x_dm_to = x_dm_ugf*1.3
if sh_loop_dm_pm_deg > 0
  meas ac x_dm_f180 when tphx=-180 cross=1 from=$&x_dm_from
else
  meas ac x_dm_f180 when tphx=-180 cross=last to=$&x_dm_to
end
meas ac x_dm_t180 find tdb at=x_dm_f180
let sh_loop_dm_gm_db = -x_dm_t180
let x_dm_f180_mhz = x_dm_f180/1e6
let x_dm_t0_db = tdb[0]
print sh_loop_dm_pm_deg x_dm_ugf_mhz x_dm_t0_db
print sh_loop_dm_gm_db x_dm_f180_mhz
* cross-check of the dm probe, another method in the same run: the closed
* track loop (every probe at 0), a DM current into x (inp, inn), the DM
* gate voltage out: v(g)/i(x) = T/(1 + T) / gm1 (M1's current and the input
* sum at x), so its shape, normalised at the first point, must follow
* T/(1 + T) of the probe up to 3x the crossover
alter @iina[acmag] = 1
alter @iinb[acmag] = 1
alter @iinb[acphase] = 180
ac dec 10 1e4 1e10
alter @iina[acmag] = 0
alter @iinb[acmag] = 0
let hcl = v(chb_n) - v(cha_n)
let hn = hcl/hcl[0]
let tcl = ac2.t/(1 + ac2.t)
let tn = tcl/tcl[0]
let inband = real(frequency) le 3*ac2.x_dm_ugf
let sh_loop_dm_xchk_db = vecmax(abs(db(hn) - db(tn))*inband)
let x_dm_clpk_db = vecmax(db(hn))
let x_dm_tpk_db = vecmax(db(tn))
print sh_loop_dm_xchk_db x_dm_clpk_db x_dm_tpk_db
* ---------------- cm: track, every CM loop at the stage-1 loads' gates
alter @vcmf[acmag] = 1
ac dec 10 1e4 1e10
let tv = -v(cmf_n)/v(cmf_d)
alter @vcmf[acmag] = 0
alter @icmf[acmag] = 1
ac dec 10 1e4 1e10
let id = i(vcmf)
let ti = id/(1 - id)
let t = (ac4.tv*ti - 1)/(ac4.tv + ti + 2)
alter @icmf[acmag] = 0
let tdb = db(t)
let tph = 180/pi*cph(t)
let p0 = tph[0]
while p0 > 90
  let tph = tph - 360
  let p0 = p0 - 360
end
while p0 <= -270
  let tph = tph + 360
  let p0 = p0 + 360
end
meas ac x_cm_ugf when tdb=0 fall=last
meas ac x_cm_ph find tph when tdb=0 fall=last
let sh_loop_cm_pm_deg = 180 + x_cm_ph
let x_cm_ugf_mhz = x_cm_ugf/1e6
* gain margin at the first -180 deg crossing after the crossover; the last
* point is forced past -180 so that a phase which never gets there gives -|T|
* at 10 GHz (a lower bound) instead of no value; a loop already past -180
* at its crossover (PM < 0) gets -|T| at the last -180 crossing before it
* (negative: the loop is unstable)
let tphx = tph - 1000*(real(frequency) ge 9.99e9)
* (meas looks from the sample point before the crossover: from= inside the
* sample interval that holds the -180 crossing misses it)
let x_cm_from = x_cm_ugf/1.3
let x_cm_to = x_cm_ugf*1.3
if sh_loop_cm_pm_deg > 0
  meas ac x_cm_f180 when tphx=-180 cross=1 from=$&x_cm_from
else
  meas ac x_cm_f180 when tphx=-180 cross=last to=$&x_cm_to
end
meas ac x_cm_t180 find tdb at=x_cm_f180
let sh_loop_cm_gm_db = -x_cm_t180
let x_cm_f180_mhz = x_cm_f180/1e6
let x_cm_t0_db = tdb[0]
print sh_loop_cm_pm_deg x_cm_ugf_mhz x_cm_t0_db
print sh_loop_cm_gm_db x_cm_f180_mhz
* ---------------- icm: track, the input-CM loop at XMC2's gate (vcmo)
alter @vcmr[acmag] = 1
ac dec 10 1e4 1e10
let tv = -v(cmr_n)/v(cmr_d)
alter @vcmr[acmag] = 0
alter @icmr[acmag] = 1
ac dec 10 1e4 1e10
let id = i(vcmr)
let ti = id/(1 - id)
let t = (ac6.tv*ti - 1)/(ac6.tv + ti + 2)
alter @icmr[acmag] = 0
let tdb = db(t)
let tph = 180/pi*cph(t)
let p0 = tph[0]
while p0 > 90
  let tph = tph - 360
  let p0 = p0 - 360
end
while p0 <= -270
  let tph = tph + 360
  let p0 = p0 + 360
end
meas ac x_icm_ugf when tdb=0 fall=last
meas ac x_icm_ph find tph when tdb=0 fall=last
let sh_loop_icm_pm_deg = 180 + x_icm_ph
let x_icm_ugf_mhz = x_icm_ugf/1e6
* gain margin at the first -180 deg crossing after the crossover; the last
* point is forced past -180 so that a phase which never gets there gives -|T|
* at 10 GHz (a lower bound) instead of no value; a loop already past -180
* at its crossover (PM < 0) gets -|T| at the last -180 crossing before it
* (negative: the loop is unstable)
let tphx = tph - 1000*(real(frequency) ge 9.99e9)
* (meas looks from the sample point before the crossover: from= inside the
* sample interval that holds the -180 crossing misses it)
let x_icm_from = x_icm_ugf/1.3
let x_icm_to = x_icm_ugf*1.3
if sh_loop_icm_pm_deg > 0
  meas ac x_icm_f180 when tphx=-180 cross=1 from=$&x_icm_from
else
  meas ac x_icm_f180 when tphx=-180 cross=last to=$&x_icm_to
end
meas ac x_icm_t180 find tdb at=x_icm_f180
let sh_loop_icm_gm_db = -x_icm_t180
let x_icm_f180_mhz = x_icm_f180/1e6
let x_icm_t0_db = tdb[0]
print sh_loop_icm_pm_deg x_icm_ugf_mhz x_icm_t0_db
print sh_loop_icm_gm_db x_icm_f180_mhz
* ---------------- vb: track, the VCM buffer's loop at XVBA's gate (vcmx)
alter @vvbf[acmag] = 1
ac dec 10 1e4 1e10
let tv = -v(vbf_n)/v(vbf_d)
alter @vvbf[acmag] = 0
alter @ivbf[acmag] = 1
ac dec 10 1e4 1e10
let id = i(vvbf)
let ti = id/(1 - id)
let t = (ac8.tv*ti - 1)/(ac8.tv + ti + 2)
alter @ivbf[acmag] = 0
let tdb = db(t)
let tph = 180/pi*cph(t)
let p0 = tph[0]
while p0 > 90
  let tph = tph - 360
  let p0 = p0 - 360
end
while p0 <= -270
  let tph = tph + 360
  let p0 = p0 + 360
end
meas ac x_vb_ugf when tdb=0 fall=last
meas ac x_vb_ph find tph when tdb=0 fall=last
let sh_loop_vb_pm_deg = 180 + x_vb_ph
let x_vb_ugf_mhz = x_vb_ugf/1e6
* gain margin at the first -180 deg crossing after the crossover; the last
* point is forced past -180 so that a phase which never gets there gives -|T|
* at 10 GHz (a lower bound) instead of no value; a loop already past -180
* at its crossover (PM < 0) gets -|T| at the last -180 crossing before it
* (negative: the loop is unstable)
let tphx = tph - 1000*(real(frequency) ge 9.99e9)
* (meas looks from the sample point before the crossover: from= inside the
* sample interval that holds the -180 crossing misses it)
let x_vb_from = x_vb_ugf/1.3
let x_vb_to = x_vb_ugf*1.3
if sh_loop_vb_pm_deg > 0
  meas ac x_vb_f180 when tphx=-180 cross=1 from=$&x_vb_from
else
  meas ac x_vb_f180 when tphx=-180 cross=last to=$&x_vb_to
end
meas ac x_vb_t180 find tdb at=x_vb_f180
let sh_loop_vb_gm_db = -x_vb_t180
let x_vb_f180_mhz = x_vb_f180/1e6
let x_vb_t0_db = tdb[0]
print sh_loop_vb_pm_deg x_vb_ugf_mhz x_vb_t0_db
print sh_loop_vb_gm_db x_vb_f180_mhz
* ---------------- hold: clock low, the held values on va, vb, vcmo (from the
* track operating point, plot op1, at full precision)
alter vclk dc = 0
alter vhva dc = op1.hva0
alter vhvb dc = op1.hvb0
alter vhcr dc = op1.hcr0
alter rha = 1e8
alter rhb = 1e8
alter rhc = 1e8
op
* the held gate against its track value: the hold point is the track point
let x_hold_dga_mv = 1000*(v(chb_n) - op1.x_track_vga)
let x_hold_xin_v = (v(inp) + v(inn))/2
print x_hold_dga_mv x_hold_xin_v
* ---------------- hcm: hold, the CMFB loop at the stage-1 loads' gates
alter @vcmf[acmag] = 1
ac dec 10 1e5 1e10
let tv = -v(cmf_n)/v(cmf_d)
alter @vcmf[acmag] = 0
alter @icmf[acmag] = 1
ac dec 10 1e5 1e10
let id = i(vcmf)
let ti = id/(1 - id)
let t = (ac10.tv*ti - 1)/(ac10.tv + ti + 2)
alter @icmf[acmag] = 0
let tdb = db(t)
let tph = 180/pi*cph(t)
let p0 = tph[0]
while p0 > 90
  let tph = tph - 360
  let p0 = p0 - 360
end
while p0 <= -270
  let tph = tph + 360
  let p0 = p0 + 360
end
meas ac x_hcm_ugf when tdb=0 fall=last
meas ac x_hcm_ph find tph when tdb=0 fall=last
let sh_loop_hcm_pm_deg = 180 + x_hcm_ph
let x_hcm_ugf_mhz = x_hcm_ugf/1e6
* gain margin at the first -180 deg crossing after the crossover; the last
* point is forced past -180 so that a phase which never gets there gives -|T|
* at 10 GHz (a lower bound) instead of no value; a loop already past -180
* at its crossover (PM < 0) gets -|T| at the last -180 crossing before it
* (negative: the loop is unstable)
let tphx = tph - 1000*(real(frequency) ge 9.99e9)
* (meas looks from the sample point before the crossover: from= inside the
* sample interval that holds the -180 crossing misses it)
let x_hcm_from = x_hcm_ugf/1.3
let x_hcm_to = x_hcm_ugf*1.3
if sh_loop_hcm_pm_deg > 0
  meas ac x_hcm_f180 when tphx=-180 cross=1 from=$&x_hcm_from
else
  meas ac x_hcm_f180 when tphx=-180 cross=last to=$&x_hcm_to
end
meas ac x_hcm_t180 find tdb at=x_hcm_f180
let sh_loop_hcm_gm_db = -x_hcm_t180
let x_hcm_f180_mhz = x_hcm_f180/1e6
let x_hcm_t0_db = tdb[0]
print sh_loop_hcm_pm_deg x_hcm_ugf_mhz x_hcm_t0_db
print sh_loop_hcm_gm_db x_hcm_f180_mhz
* ---------------- hdm: hold, differential, at the hold caps' output side
alter @vcha[acmag] = 1
alter @vchb[acmag] = 1
alter @vchb[acphase] = 180
ac dec 10 1e5 1e10
let tv = -(v(cha_n) - v(chb_n))/(v(cha_d) - v(chb_d))
alter @vcha[acmag] = 0
alter @vchb[acmag] = 0
alter @icha[acmag] = 1
alter @ichb[acmag] = 1
alter @ichb[acphase] = 180
ac dec 10 1e5 1e10
let id = (i(vcha) - i(vchb))/2
let ti = id/(1 - id)
let t = (ac12.tv*ti - 1)/(ac12.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let p0 = tph[0]
while p0 > 90
  let tph = tph - 360
  let p0 = p0 - 360
end
while p0 <= -270
  let tph = tph + 360
  let p0 = p0 + 360
end
meas ac x_hdm_ugf when tdb=0 fall=last
meas ac x_hdm_ph find tph when tdb=0 fall=last
let sh_loop_hdm_pm_deg = 180 + x_hdm_ph
let x_hdm_ugf_mhz = x_hdm_ugf/1e6
* gain margin at the first -180 deg crossing after the crossover; the last
* point is forced past -180 so that a phase which never gets there gives -|T|
* at 10 GHz (a lower bound) instead of no value; a loop already past -180
* at its crossover (PM < 0) gets -|T| at the last -180 crossing before it
* (negative: the loop is unstable)
let tphx = tph - 1000*(real(frequency) ge 9.99e9)
* (meas looks from the sample point before the crossover: from= inside the
* sample interval that holds the -180 crossing misses it)
let x_hdm_from = x_hdm_ugf/1.3
let x_hdm_to = x_hdm_ugf*1.3
if sh_loop_hdm_pm_deg > 0
  meas ac x_hdm_f180 when tphx=-180 cross=1 from=$&x_hdm_from
else
  meas ac x_hdm_f180 when tphx=-180 cross=last to=$&x_hdm_to
end
meas ac x_hdm_t180 find tdb at=x_hdm_f180
let sh_loop_hdm_gm_db = -x_hdm_t180
let x_hdm_f180_mhz = x_hdm_f180/1e6
let x_hdm_t0_db = tdb[0]
print sh_loop_hdm_pm_deg x_hdm_ugf_mhz x_hdm_t0_db
print sh_loop_hdm_gm_db x_hdm_f180_mhz
.endc
.end
