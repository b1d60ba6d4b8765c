* opamp_noise: input-referred noise density at 1 MHz and integrated output noise (.noise), closed-loop gain -1 configuration
* Same configuration as opamp_dc (V/I resistors 12.5 k in, 12.5 k feedback,
* 2 pF per output).  The input is the differential source Vd (gain vod/vd
* = -1), so the input-referred density is that of the whole closed stage,
* resistors included (each 12.5 k adds 14.4 nV/rtHz at 27 C).
* opamp_noise_nv: input-referred density at 1 MHz, nV/rtHz
* x_noise_op_nv: the same with the four resistors' share removed in
*   quadrature (op-amp alone, referred to vd)
* opamp_noise_int_uv: the op-amp's own share of the integrated differential
*   output noise, 1 kHz..1 GHz, uV rms: the total minus the four V/I
*   resistors' share.  Each resistor's thermal noise reaches vod with the
*   closed-loop gain |H| = |vod/vd| = onoise/inoise (Rf = Rin: gain 1 for the
*   input and the feedback resistor alike), so their output density is
*   4 x 4kT R |H|^2, integrated over the same band.  R is the kit resistor's
*   value at the corner, measured in this deck on a separate V/I instance
*   (Xrm, 0.1 V across one resistor; not connected to the output).
* x_noise_tot_uv: total integrated output noise (resistors included)
* x_noise_res_uv: the resistors' computed share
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
Vd vd 0 dc 0 ac 1
Esp sp 0 vol='v(vcm) + v(vd)/2'
Esn sn 0 vol='v(vcm) - v(vd)/2'
Xin sp sn inp inn 0 vi
Xdut inp inn op on vcm vdd 0 opamp
Clp op 0 2p
Cln on 0 2p
Xfb op on inn inp 0 vi
* resistor value at this corner: 0.1 V across one kit resistor of the V/I
Vrm rmp vcm 0.1
Xrm rmp vcm rmo vcm 0 vi
Vro rmo vcm 0
.nodeset v(op)={@VDD@/3} v(on)={@VDD@/3} v(inp)={@VDD@/3} v(inn)={@VDD@/3}
* internal nodes of the CM loop (named by layout labels too, so they exist in every view):
* without them gmin stepping fails at ss and Newton may land on the latched CM state
.nodeset v(xdut.y)={@VDD@/3} v(xdut.vcmfb)=0.6 v(xdut.x1a)=0.6 v(xdut.x1b)=0.6
.control
op
let x_rvi_kohm = 0.1/abs(i(vro))/1e3
print x_rvi_kohm
noise v(op,on) vd dec 20 1e3 1e9
setplot noise1
* dec 20 from 1 kHz: point 60 is 1 MHz
let x_in_1m = inoise_spectrum[60]
let x_f = frequency[60]
print x_f
let opamp_noise_nv = x_in_1m*1e9
let kt4r = 4*1.380649e-23*(273.15 + @TEMP@)*12.5e3
* the four resistors, each referred to vd with unit gain
let rshare = 4*kt4r
let x_noise_op_nv = sqrt(abs(x_in_1m^2 - rshare))*1e9
print opamp_noise_nv x_noise_op_nv
let kt4 = 4*1.380649e-23*(273.15 + @TEMP@)*op1.x_rvi_kohm*1e3
let h2 = (onoise_spectrum/inoise_spectrum)^2
let sres = 4*kt4*h2
let sres_i = integ(sres)
let stot_i = integ(onoise_spectrum^2)
let nlast = length(sres_i) - 1
let x_noise_res_uv = sqrt(sres_i[nlast])*1e6
let x_noise_tot_uv = sqrt(stot_i[nlast])*1e6
let opamp_noise_int_uv = sqrt(abs(stot_i[nlast] - sres_i[nlast]))*1e6
print x_noise_tot_uv x_noise_res_uv opamp_noise_int_uv
setplot noise2
let x_noise_tot_ng_uv = onoise_total*1e6
print x_noise_tot_ng_uv
.endc
.end
