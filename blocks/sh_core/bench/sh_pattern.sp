* sh_pattern: current-memory write-and-read pattern: 20 stored values (zero, +/-FS, alternating, halves, pseudo-random) each read back within 1 % of full scale
*@param RSRC vi
*@variant hiz RSRC=inf views=sch
* Source (-rsrc): `vi` (default) the V/I converter (blocks/vi, 12.5 k per side); a number R (ohm) a Norton source (+/-vd/(2 x 12.5 k) per side, R to vcm); `inf` an ideal current source (variant hiz, run by CI on the schematic: issue 25 holds the pattern with either source).
*@views sch
* ksc check runs this bench on the schematic; its C-only and R+C extracted
* views run in the long run (`make pvt`: ksc check -longviews): the R+C view
* cost 300 CPU-s a corner (1 us transient) to re-read a known ring (UNMET
* 22-28 % until the compensation), more than CI's 60 min on 2 cores can
* spend; sh_step, sh_noise (C and R+C) and sh_loop (R+C) keep the core's
* extracted views in CI at every ci corner.
* One value per 50 ns clock: the input (differential, through blocks/vi) is
* set 5 ns before track phase k (clk rises at 10 + 50k ns), written = the
* differential input current iid 0.5 ns before the sampling edge (34.5 + 50k
* ns), read = the held differential output current iod 0.5 ns before the end
* of that hold phase (59.5 + 50k ns).  Values, in units of full scale:
*   0 1 -1 1 -1 0.5 -0.5 0.25 -0.25
*   then 11 pseudo-random values on a 1/64 FS grid (LCG 1103515245 x + 12345
*   mod 2^31, seed 7): 0.3281 -0.9688 -0.5 0.5469 -0.6406 -0.8281 -0.3438 -0.125 0.8125 0.2031 0.8594
* Each successive pair differs, so every read also shows that the previous
* value is gone.  Error = |read - written| in % of the 40 uA differential
* full scale; stated limit 1 % per value (hand: settling of the worst 2 FS
* jump to 1e-4 within the 25 ns phase, gain error ~0.2 %, pedestal and droop
* ~0.3 %).
*   sh_pattern_err_pct  worst value;  sh_pattern_nvals  values within 1 %
*   x_err<k>           each value's error
* Integration as sh_step (gear, 100 ps).
@LIB@
@DUT@
.include "@ROOT@/blocks/opamp/opamp.spice"
.include "@ROOT@/blocks/vi/vi.spice"
.temp @TEMP@
.option savecurrents=0 method=gear klu
* klu: the R+C extracted core runs 2.5x faster than with the default sparse
* solver (60 ns of sh_step: 24.0 s against 9.5 s analysis, same figures)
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
Vd vd 0 pwl(0 0 45n 0 45.1n 0.5 95n 0.5 95.1n -0.5 145n -0.5 145.1n 0.5 195n 0.5 195.1n -0.5 245n -0.5 245.1n 0.25 295n 0.25 295.1n -0.25 345n -0.25 345.1n 0.125 395n 0.125 395.1n -0.125 445n -0.125 445.1n 0.16405 495n 0.16405 495.1n -0.4844 545n -0.4844 545.1n -0.25 595n -0.25 595.1n 0.27345 645n 0.27345 645.1n -0.3203 695n -0.3203 695.1n -0.41405 745n -0.41405 745.1n -0.1719 795n -0.1719 795.1n -0.0625 845n -0.0625 845.1n 0.40625 895n 0.40625 895.1n 0.10155 945n 0.10155 945.1n 0.4297)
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
tran 100p 1010n
let iod = i(vop) - i(von)
let iid = i(vip) - i(vin)
  meas tran w0 find iid at=34.5n
  meas tran r0 find iod at=59.5n
  meas tran w1 find iid at=84.5n
  meas tran r1 find iod at=109.5n
  meas tran w2 find iid at=134.5n
  meas tran r2 find iod at=159.5n
  meas tran w3 find iid at=184.5n
  meas tran r3 find iod at=209.5n
  meas tran w4 find iid at=234.5n
  meas tran r4 find iod at=259.5n
  meas tran w5 find iid at=284.5n
  meas tran r5 find iod at=309.5n
  meas tran w6 find iid at=334.5n
  meas tran r6 find iod at=359.5n
  meas tran w7 find iid at=384.5n
  meas tran r7 find iod at=409.5n
  meas tran w8 find iid at=434.5n
  meas tran r8 find iod at=459.5n
  meas tran w9 find iid at=484.5n
  meas tran r9 find iod at=509.5n
  meas tran w10 find iid at=534.5n
  meas tran r10 find iod at=559.5n
  meas tran w11 find iid at=584.5n
  meas tran r11 find iod at=609.5n
  meas tran w12 find iid at=634.5n
  meas tran r12 find iod at=659.5n
  meas tran w13 find iid at=684.5n
  meas tran r13 find iod at=709.5n
  meas tran w14 find iid at=734.5n
  meas tran r14 find iod at=759.5n
  meas tran w15 find iid at=784.5n
  meas tran r15 find iod at=809.5n
  meas tran w16 find iid at=834.5n
  meas tran r16 find iod at=859.5n
  meas tran w17 find iid at=884.5n
  meas tran r17 find iod at=909.5n
  meas tran w18 find iid at=934.5n
  meas tran r18 find iod at=959.5n
  meas tran w19 find iid at=984.5n
  meas tran r19 find iod at=1009.5n
let sh_pattern_err_pct = 0
let sh_pattern_nvals = 0
  let e = abs(r0 - w0)/40e-6*100
  let x_err0 = e
  if e > sh_pattern_err_pct
    let sh_pattern_err_pct = e
  end
  if e <= 1
    let sh_pattern_nvals = sh_pattern_nvals + 1
  end
  let e = abs(r1 - w1)/40e-6*100
  let x_err1 = e
  if e > sh_pattern_err_pct
    let sh_pattern_err_pct = e
  end
  if e <= 1
    let sh_pattern_nvals = sh_pattern_nvals + 1
  end
  let e = abs(r2 - w2)/40e-6*100
  let x_err2 = e
  if e > sh_pattern_err_pct
    let sh_pattern_err_pct = e
  end
  if e <= 1
    let sh_pattern_nvals = sh_pattern_nvals + 1
  end
  let e = abs(r3 - w3)/40e-6*100
  let x_err3 = e
  if e > sh_pattern_err_pct
    let sh_pattern_err_pct = e
  end
  if e <= 1
    let sh_pattern_nvals = sh_pattern_nvals + 1
  end
  let e = abs(r4 - w4)/40e-6*100
  let x_err4 = e
  if e > sh_pattern_err_pct
    let sh_pattern_err_pct = e
  end
  if e <= 1
    let sh_pattern_nvals = sh_pattern_nvals + 1
  end
  let e = abs(r5 - w5)/40e-6*100
  let x_err5 = e
  if e > sh_pattern_err_pct
    let sh_pattern_err_pct = e
  end
  if e <= 1
    let sh_pattern_nvals = sh_pattern_nvals + 1
  end
  let e = abs(r6 - w6)/40e-6*100
  let x_err6 = e
  if e > sh_pattern_err_pct
    let sh_pattern_err_pct = e
  end
  if e <= 1
    let sh_pattern_nvals = sh_pattern_nvals + 1
  end
  let e = abs(r7 - w7)/40e-6*100
  let x_err7 = e
  if e > sh_pattern_err_pct
    let sh_pattern_err_pct = e
  end
  if e <= 1
    let sh_pattern_nvals = sh_pattern_nvals + 1
  end
  let e = abs(r8 - w8)/40e-6*100
  let x_err8 = e
  if e > sh_pattern_err_pct
    let sh_pattern_err_pct = e
  end
  if e <= 1
    let sh_pattern_nvals = sh_pattern_nvals + 1
  end
  let e = abs(r9 - w9)/40e-6*100
  let x_err9 = e
  if e > sh_pattern_err_pct
    let sh_pattern_err_pct = e
  end
  if e <= 1
    let sh_pattern_nvals = sh_pattern_nvals + 1
  end
  let e = abs(r10 - w10)/40e-6*100
  let x_err10 = e
  if e > sh_pattern_err_pct
    let sh_pattern_err_pct = e
  end
  if e <= 1
    let sh_pattern_nvals = sh_pattern_nvals + 1
  end
  let e = abs(r11 - w11)/40e-6*100
  let x_err11 = e
  if e > sh_pattern_err_pct
    let sh_pattern_err_pct = e
  end
  if e <= 1
    let sh_pattern_nvals = sh_pattern_nvals + 1
  end
  let e = abs(r12 - w12)/40e-6*100
  let x_err12 = e
  if e > sh_pattern_err_pct
    let sh_pattern_err_pct = e
  end
  if e <= 1
    let sh_pattern_nvals = sh_pattern_nvals + 1
  end
  let e = abs(r13 - w13)/40e-6*100
  let x_err13 = e
  if e > sh_pattern_err_pct
    let sh_pattern_err_pct = e
  end
  if e <= 1
    let sh_pattern_nvals = sh_pattern_nvals + 1
  end
  let e = abs(r14 - w14)/40e-6*100
  let x_err14 = e
  if e > sh_pattern_err_pct
    let sh_pattern_err_pct = e
  end
  if e <= 1
    let sh_pattern_nvals = sh_pattern_nvals + 1
  end
  let e = abs(r15 - w15)/40e-6*100
  let x_err15 = e
  if e > sh_pattern_err_pct
    let sh_pattern_err_pct = e
  end
  if e <= 1
    let sh_pattern_nvals = sh_pattern_nvals + 1
  end
  let e = abs(r16 - w16)/40e-6*100
  let x_err16 = e
  if e > sh_pattern_err_pct
    let sh_pattern_err_pct = e
  end
  if e <= 1
    let sh_pattern_nvals = sh_pattern_nvals + 1
  end
  let e = abs(r17 - w17)/40e-6*100
  let x_err17 = e
  if e > sh_pattern_err_pct
    let sh_pattern_err_pct = e
  end
  if e <= 1
    let sh_pattern_nvals = sh_pattern_nvals + 1
  end
  let e = abs(r18 - w18)/40e-6*100
  let x_err18 = e
  if e > sh_pattern_err_pct
    let sh_pattern_err_pct = e
  end
  if e <= 1
    let sh_pattern_nvals = sh_pattern_nvals + 1
  end
  let e = abs(r19 - w19)/40e-6*100
  let x_err19 = e
  if e > sh_pattern_err_pct
    let sh_pattern_err_pct = e
  end
  if e <= 1
    let sh_pattern_nvals = sh_pattern_nvals + 1
  end
print sh_pattern_err_pct sh_pattern_nvals
print x_err0 x_err1 x_err2 x_err3 x_err4 x_err5 x_err6 x_err7 x_err8 x_err9 x_err10 x_err11 x_err12 x_err13 x_err14 x_err15 x_err16 x_err17 x_err18 x_err19
.endc
.end
