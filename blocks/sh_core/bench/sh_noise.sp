* sh_noise: noise of the held value (kT/C plus switch, op-amp and source noise) from .noise in track mode, against the hand kT/C estimate
*@views sch pexc
* ksc check runs this bench on the schematic and the C-only view; its R+C
* view runs in the long run (`make pvt`: ksc check -longviews): on the
* extracted views the bench gives no value yet (gm read by schematic instance
* names, UNMET), and CI keeps 60 min on 2 cores (60 CPU-s a corner).
* Method (equivalent to transient noise, no trnoise sources needed): what the
* switch freezes is the charge on the two hold caps, Q/C = (v(gb) - v(va))
* and (v(ga) - v(vb)); in hold the op-amp (an integrator with floating
* inputs) returns the gates to Q/C.  The held differential value is therefore
* q = v(ga) - v(gb) + v(va) - v(vb) at the sampling edge, and its variance is
* the total integrated track-mode noise of q (every frequency aliases into
* the sample).  Eq (a noiseless VCVS in the bench) forms q.
* .noise at the track operating point (clk held high: switches on, x shorts
* off; zero input through blocks/vi) from 1 kHz to 20 GHz, 20 points per
* decade; the held differential output-current noise is gm(M2) times that
* voltage (M2 and its pfet source add their own, unsampled, noise during the
* hold; that is the next stage's sampled input noise, not this figure).
* gm1, gm2 = M1a, M2a (the instance figure includes m = 2), gmp = MPXa.
*   sh_noise_na     gm2 x sqrt(integrated noise of q), nA rms differential
*   x_band_na       the same integrated to 100 MHz only (the S/H loop band)
*   x_2g_na         the same integrated to 2 GHz: the upper limit of 20 GHz
*                   is justified when this is within ~1 % of sh_noise_na
*                   (the switch turns off in ~0.1-0.2 ns, so the sample's
*                   aperture filters only above ~2 GHz; measured 99 % of the
*                   variance lies below 2 GHz, tt)
* Where it comes from (ngspice per-device noise, tt, 2026-12-16, after the
* source resize): M1 ~46 %, op-amp ~45 % (three quarters of it 0.1-1 GHz),
* MPX ~9 %; switches < 1 %.  The op-amp's input noise is also present,
* unsampled, during the hold (the floating-input op-amp adds it to the gates
* again); this bench leaves that out, so its figure is not pessimistic.
*   x_hand_na       hand: gm2 x sqrt(2 (kT/C) g (1 + gmp/gm1)), g = 2/3: the
*                   integrator loop samples kT/C shaped by the channel noise
*                   of M1 and its pfet source (gmp), both sides uncorrelated
*   sh_noise_ratio  sh_noise_na / x_hand_na
*   x_ktc_uv        sqrt(kT/C) at this temperature (brief: 91 uV at 27 C)
*   x_snr_db        full-scale sine (40 uA differential amplitude) over sh_noise_na
@LIB@
@DUT@
.include "@ROOT@/blocks/opamp/opamp.spice"
.include "@ROOT@/blocks/vi/vi.spice"
.temp @TEMP@
.option savecurrents=0
Vdd vdd 0 @VDD@
Vclk clk 0 @VDD@
* the op-amp's CM-loop nodes (blocks/opamp/README.md): without them ss 85 C
* landed on a latched CM state (M2 off, 'noise' 0.0002 nA)
.nodeset v(xdut.xoa.y)=0.7 v(xdut.xoa.vcmfb)=0.65 v(xdut.xoa.x1a)=0.6 v(xdut.xoa.x1b)=0.6
Evb vcmb 0 vcm 0 1
Vd vd 0 dc 0 ac 1
Esp sp 0 vol='v(vcmb) + v(vd)/2'
Esn sn 0 vol='v(vcmb) - v(vd)/2'
Xin sp sn ip in 0 vi
Vip ip inp 0
Vin in inn 0
Vop vcmb outp 0
Von vcmb outn 0
Xdut inp inn outp outn clk vcm vdd 0 sh_core
Eq q 0 vol='v(xdut.ga) - v(xdut.gb) + v(xdut.va) - v(xdut.vb)'
.control
op
let gm2 = @m.xdut.xm2a.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm1 = @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmp = @m.xdut.xmpxa.msky130_fd_pr__pfet_01v8_lvt[gm]
* keep the operating-point values across the plot change
set sgm2 = "$&gm2"
set sgm1 = "$&gm1"
set sgmp = "$&gmp"
noise v(q) Vd dec 20 1k 100meg
setplot noise2
let vb = onoise_total
noise v(q) Vd dec 20 1k 2g
setplot noise4
let v2g = onoise_total
noise v(q) Vd dec 20 1k 20g
setplot noise6
let vn = onoise_total
let vb = noise2.vb
let v2g = noise4.v2g
let gm2 = $sgm2
let gm1 = $sgm1
let gmp = $sgmp
let sh_noise_na = gm2*vn*1e9
let x_band_na = gm2*vb*1e9
let x_2g_na = gm2*v2g*1e9
let kt = 1.380649e-23*(@TEMP@ + 273.15)
let ch = 0.5e-12
let x_ktc_uv = sqrt(kt/ch)*1e6
let x_hand_na = gm2*sqrt(2*kt/ch*(2/3)*(1 + gmp/gm1))*1e9
let sh_noise_ratio = sh_noise_na/x_hand_na
let x_snr_db = 20*log10(40e-6/sqrt(2)/(sh_noise_na*1e-9))
let x_gm2_us = gm2*1e6
let x_gmp_us = gmp*1e6
print sh_noise_na x_band_na x_2g_na x_hand_na sh_noise_ratio x_ktc_uv x_snr_db x_gm2_us x_gmp_us
.endc
.end
