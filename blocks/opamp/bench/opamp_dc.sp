* opamp_dc: supply current, output CM vs VCM, output CM error at full-scale differential swing, swing, PSRR/CMRR at 1 MHz, offset (Monte Carlo)
* Same closed configuration as opamp_ac (V/I input resistors 12.5 k, feedback
* resistors 12.5 k: closed-loop gain -1, no probes).  The op-amp has its own
* supply source Vdda so its current is read alone (VCM block on Vdd).
* - opamp_idd_ua: op-amp supply current (bias generator included).
* - opamp_vocm_err_mv: output CM minus VCM at zero input.
* - opamp_vocm_fs_mv: output CM minus VCM with the full-scale differential
*   input (+/-0.25 V per side = +/-20 uA per side -> vod = -0.5 V): a
*   broken M3-M4 detector (one device shorted) makes it ~ vod/2; the larger
*   magnitude of the two signs is reported.
* - opamp_swing_v: |vod| at +/- full scale, mean of both signs (ideal 0.5).
* - opamp_psrr_db: supply ripple (1 MHz) to output, relative to the
*   differential gain, from the output CM ripple (x_psrr_cm) and the
*   differential one (mismatch only: in Monte Carlo).
* - opamp_vos_mv: input offset = vod/2 at zero input (gain -1 config); per
*   Monte Carlo run (tt_mm).  x_cmrr_db: CM input (1 MHz) to vod, mc only.
@LIB@
@DUT@
.include "@ROOT@/blocks/vi/vi.spice"
.include "@ROOT@/blocks/vcm/vcm.spice"
.temp @TEMP@
* gminsteps=0, as in opamp_step: Newton from the .nodeset point, then source
* stepping; dynamic gmin stepping can "converge" to a non-physical state
.option savecurrents=0 gminsteps=0
Vdd vdd 0 @VDD@
Vdda vdda 0 dc @VDD@ ac 0
Xvcm vcm vdd 0 vcm
Vd vd 0 dc 0
Vic vic 0 dc 0 ac 0
Esp sp 0 vol='v(vcm) + v(vic) + v(vd)/2'
Esn sn 0 vol='v(vcm) + v(vic) - v(vd)/2'
Xin sp sn inp inn 0 vi
Xdut inp inn op on vcm vdda 0 opamp
Clp op 0 2p
Cln on 0 2p
Xfb op on inn inp 0 vi
.nodeset v(op)={@VDD@/3} v(on)={@VDD@/3} v(inp)={@VDD@/3} v(inn)={@VDD@/3}
* internal nodes of the CM loop (named by layout labels too, so they exist in every view):
* without them gmin stepping fails at ss and Newton may land on the latched CM state
.nodeset v(xdut.y)={@VDD@/3} v(xdut.vcmfb)=0.6 v(xdut.x1a)=0.6 v(xdut.x1b)=0.6
.control
setseed @SEED@
let run = 0
while run < @RUNS@
  if @MC@ = 1
    mc_source
  end
  dc vd -0.5 0.5 0.5
  let vod = v(op) - v(on)
  let vocm = (v(op) + v(on))/2 - v(vcm)
  let idd = -i(vdda)
  let opamp_idd_ua = idd[1]*1e6
  let opamp_vocm_err_mv = vocm[1]*1000
  let opamp_vos_mv = vod[1]*1000/2
  let opamp_vocm_fs_mv = max(abs(vocm[0]), abs(vocm[2]))*1000
  let opamp_swing_v = (abs(vod[0]) + abs(vod[2]))/2
  print opamp_idd_ua opamp_vocm_err_mv opamp_vos_mv opamp_vocm_fs_mv opamp_swing_v
  alter @vdda[acmag] = 1
  ac lin 1 1e6 1e6
  let x_psrr_cm_db = 0 - db(mag((v(op) + v(on))/2))
  let x_psrr_dm_db = 0 - db(mag(v(op) - v(on)))
  let opamp_psrr_db = x_psrr_cm_db
  print opamp_psrr_db x_psrr_dm_db
  alter @vdda[acmag] = 0
  alter @vic[acmag] = 1
  ac lin 1 1e6 1e6
  let x_cmrr_db = 0 - db(mag(v(op) - v(on)))
  print x_cmrr_db
  alter @vic[acmag] = 0
  let run = run + 1
end
.endc
.end
