* sh_thd: coherent full-scale sine near 1 MHz sampled at 20 MHz; DFT of the held samples: THD and SNDR
*@param RSRC vi
*@variant hiz RSRC=inf views=sch
* Source (-rsrc): `vi` (default) the V/I converter (blocks/vi, 12.5 k per side); a number R (ohm) a Norton source (+/-vd/(2 x 12.5 k) per side, R to vcm); `inf` an ideal current source (variant hiz, run by CI on the schematic).
*@views sch
* ksc check runs this bench on the schematic only; its C-only and R+C
* extracted views run in the long run (`make pvt`: ksc check -longviews): the
* extracted 1.2 us transient cost 4 CPU-min a corner; sh_core's extracted
* views stay in CI through sh_step and sh_noise (C and R+C) and sh_pattern
* (R+C) at every ci corner.
* Input: vd = 0.5 V sin (full scale, +/-20 uA per side through blocks/vi).
* Coherent record, no window: N held samples (one per 50 ns clock) holding
* an integer, odd number M of input cycles, M and N coprime so every sample
* lands on a new phase: fin = M/N x 20 MHz.
*   full form:  M = 41, N = 821 -> fin = 0.998782 MHz (41 cycles, 41.05 us)
*   short form (@SHORT@ = 1, CI): M = 1, N = 21 -> fin = 0.952381 MHz
*   (was M = 3, N = 61: the R+C extracted core took 10 CPU-min a corner;
*   one coherent cycle in 21 samples still puts harmonics 2..9 on bins
*   2..9 of 0..10, none on the fundamental or each other)
* Held sample k = iod (differential current into the output pins, outputs at
* vcm) 0.5 ns before the end of hold phase k+2 (t = 159.5 ns + 50 ns k); the
* first two clock periods are skipped (start-up).  The samples are taken by
* linearize on the 50 ns output grid of tran (tstart = 159.5 ns), with the
* internal step capped at 100 ps (gear; see sh_step).
* DFT at the signal and harmonic bins 2..9 (aliases folded into 0..N/2):
*   sh_thd_db  = 10 log10(sum |X_h|^2 / |X_1|^2), full record only: one
*                coherent cycle in 21 samples cannot separate harmonics from
*                settling error (its "THD" read the SNDR within 0.3 dB), so
*                the short form (CI) does not print it.  The full record
*                takes about 11 min a corner (tt, schematic, loaded 8-core
*                machine): the long run (`make pvt`) runs it at the ci corners
*                with both sources; in CI the THD row reads "not measured"
*                (spec/unmet.tcl), and SNDR >= 50 dB at every ci corner
*                bounds it (the harmonics are part of the SNDR's error power)
*   sh_sndr_db = 10 log10(2|X_1|^2 / (N sum (x - mean)^2 - 2|X_1|^2)) (Parseval);
*   the transient has no device noise, so this SNDR holds distortion and
*   numerical error only; thermal noise is sh_noise's
* x_amp_ua: amplitude of the held fundamental (differential).
@LIB@
@DUT@
.include "@ROOT@/blocks/opamp/opamp.spice"
.include "@ROOT@/blocks/vi/vi.spice"
.temp @TEMP@
.option savecurrents=0 method=gear klu
.param mm={@SHORT@ ? 1 : 41} nn={@SHORT@ ? 21 : 821}
.param fin={mm/nn*20e6}
Vdd vdd 0 @VDD@
* The clock starts HIGH (track) so the operating point is solved with the
* tracking loop closed: with clk low at t = 0 the op-amp inputs float on the
* hold caps and the DC solution is arbitrary (under mismatch it landed with
* the op-amp railed and the input-CM integrator 0.4 V off, which then took
* ~300 ns to recover: the Monte Carlo "no settling" runs).  From 10 ns on the
* waveform is the same as pulse(0 VDD 10n ...): falls at 35 + 50k ns, rises
* at 60 + 50k ns.  The op-amp's CM-loop nodes get the .nodeset its README asks.
Vclk clk 0 pulse(@VDD@ 0 35n 0.1n 0.1n 24.9n 50n)
.nodeset v(xdut.xoa.y)=0.7 v(xdut.xoa.vcmfb)=0.65 v(xdut.xoa.x1a)=0.6 v(xdut.xoa.x1b)=0.6
Evb vcmb 0 vcm 0 1
Vd vd 0 sin(0 0.5 {fin})
*@if RSRC=vi
Esp sp 0 vol='v(vcmb) + v(vd)/2'
Esn sn 0 vol='v(vcmb) - v(vd)/2'
Xin sp sn ip in 0 vi
*@else
* Norton source: 20 uA per side at full scale (vd = 0.5 V), R to vcm
Bsp 0 ip i='v(vd)/25k'
Bsn 0 in i='-v(vd)/25k'
*@if RSRC!=inf
Rsp ip vcmb @RSRC@
Rsn in vcmb @RSRC@
*@endif
*@endif
Vip ip inp 0
Vin in inn 0
Vop vcmb outp 0
Von vcmb outn 0
Xdut inp inn outp outn clk vcm vdd 0 sh_core
.control
let mm = 41
let nn = 821
if @SHORT@ = 1
  let mm = 1
  let nn = 21
end
let tstop = 159.5e-9 + (nn - 1)*50e-9 + 0.1e-9
tran 50n $&tstop 159.5n 100p
let iod = i(vop) - i(von)
linearize iod
let x = iod[0,nn-1]
let n = vector(nn)
let xm = mean(x)
let p1re = mean(x*cos(2*pi*mm*n/nn))
let p1im = mean(x*sin(2*pi*mm*n/nn))
let s1 = p1re^2 + p1im^2
let hsum = 0
let h = 2
while h <= 9
  let b = h*mm - nn*floor(h*mm/nn)
  let hre = mean(x*cos(2*pi*b*n/nn))
  let him = mean(x*sin(2*pi*b*n/nn))
  let hsum = hsum + hre^2 + him^2
  let h = h + 1
end
let sh_thd_db = 10*log10(hsum/s1)
let tot = mean((x - xm)^2)
let sh_sndr_db = 10*log10(2*s1/(tot - 2*s1))
let x_amp_ua = 2*sqrt(s1)*1e6
let x_tfirst_ns = time[0]*1e9
let x_nsamp = length(x)
* the short record cannot tell harmonics from error (its "THD" equals its
* SNDR within a few tenths of a dB): it reports SNDR only
if @SHORT@ = 1
  print sh_sndr_db x_amp_ua x_tfirst_ns x_nsamp
else
  print sh_thd_db sh_sndr_db x_amp_ua x_tfirst_ns x_nsamp
end
.endc
.end
