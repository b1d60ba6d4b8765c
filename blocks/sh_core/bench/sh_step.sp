* sh_step: full-scale differential current steps sampled at 20 MHz: 1 % settling, gain error after a full-scale step, offset, pedestal, droop, full-scale capacity by a sweep
*@views sch pex
* ksc check runs this bench on the schematic and the R+C view; its C-only
* view runs in the long run (`make pvt`: ksc check -longviews), for CI's 60
* min on 2 cores (65 CPU-s a corner); sh_noise keeps the core on the C-only
* view in CI at every ci corner.
*@param RSRC vi
*@variant hiz RSRC=inf views=sch
* Source (-rsrc): `vi` (default) the V/I converter (blocks/vi, 12.5 k per
* side, kit res_xhigh_po) driven at the tile's vcm +/- vd/2; a number R (ohm)
* a Norton source, i = +/-vd/(2 x 12.5 k) per side with R to vcm; `inf` an
* ideal current source (no R).  CI runs the default and the variant hiz
* (RSRC = inf: a second S/H cell or the divider drives the core from a high
* impedance) at the ci corners on the schematic; its C-only and R+C views
* run in the long run (`make pvt`: ksc check -longviews), for CI's 60 min
* on 2 cores (R+C: ~170 CPU-s a corner); its rows go to sh_step_hiz*.tsv.
* The per-side input current is read by 0 V ammeters (Vip/Vin) so the S/H
* is judged against the current it really received.
* Outputs held at vcm (buffered copy) by 0 V ammeters Vop/Von; the figure
* is the differential current INTO the output pins, iod = i(Vop) - i(Von),
* which ideally equals the differential input current iid sampled at the
* end of the track phase.
* Clock: clk rises at 10 + 50k ns (track phase k), falls at 35 + 50k ns
* (sampling instant); the input changes at 45 + 50k ns (mid hold).
* Input per cycle k (vd, differential, in units of full scale: 0.5 V =
* 20 uA per side):
*   k:  0  1   2   3   4   5    6    7     8     9    10
*   FS: 0 -1  +1  +1  -1  +0.5 -0.5 +1.25 -1.25 +1.5 -1.5
* Integration: gear, tstep = tmax = 100 ps (trap at 50-250 ps rings at the
* clock edges and moved a 1.25 FS slope by 5 %; gear at 100 ps matches trap
* at 20 ps to 0.01 % in gain and 0.05 ns in settling, measured). Figures
* (held = iod 0.5 ns before the end of the hold phase, 59.5 + 50k ns;
* input = iid 0.5 ns before the sampling edge, 34.5 + 50k ns):
*   sh_settle_ns   larger of the two full steps (k=2 up, k=4 down): from the
*                  clk rising edge to the last time iod is outside the band
*                  +/-1 % of the step (eq. 4.5's gamma = 1 %: the band is
*                  1 % of the 2 FS step, 0.8 uA differential) around its
*                  final (end-of-hold) value, searched before the sampling
*                  edge (the tracked output reaching the value it will hold)
*   sh_hold_settle_ns  from the sampling edge (clk falling) to the last time
*                  iod is outside that band during the hold (switch-off
*                  kick); x_glitch_ua its largest excursion (step k = 2)
*   sh_gain_err_pct  100 x ((held2 - held4)/(in2 - in4) - 1): the held
*                  values right after the two full-scale steps (k=2: -FS to
*                  +FS, k=4: +FS to -FS), so a ring or a slow tail of the
*                  step shows in the gain
*   sh_offset_na   held0 - in0 at zero input (differential, nA)
*   sh_pedestal_na iod 8 ns after the sampling edge (after the op-amp has
*                  recovered from the switch kick) minus iod 0.2 ns before
*                  it, k = 3 (steady +FS, so the track value is settled)
*   sh_droop_na    iod at the end of hold 3 minus iod 8 ns after the edge
*   sh_fullscale_ua  the capacity, by a sweep: for each level A of
*                  {0.5 1 1.25 1.5} FS (pairs +A, -A, each reached by a
*                  step of about 2A) the slope g(A) = (held(+A) -
*                  held(-A))/(in(+A) - in(-A)) against g(0.5); the largest
*                  per-side input amplitude (measured, uA) up to which every
*                  level's |g(A)/g(0.5) - 1| <= 1 %, interpolated linearly
*                  between the last level inside and the first outside; if
*                  every level is inside, the 1.5 FS amplitude (a lower
*                  bound: x_fs_capped = 1)
*   x_lin<A>_pct   each level's slope deviation in %
*   x_xin_min_v, x_xin_max_v  the input nodes' range (inp and inn, 10 ns
*                  to the end): where the source does not hold them at vcm
* Monte Carlo (@MC@ = 1, <corner>_mm): setseed @SEED@ then mc_source per run.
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
Vd vd 0 pwl(0 0 45n 0 45.1n -0.5 95n -0.5 95.1n 0.5 195n 0.5 195.1n -0.5 245n -0.5 245.1n 0.25 295n 0.25 295.1n -0.25
+ 345n -0.25 345.1n 0.625 395n 0.625 395.1n -0.625 445n -0.625 445.1n 0.75 495n 0.75 495.1n -0.75)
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
setseed @SEED@
let run = 0
while run < @RUNS@
  if @MC@ = 1
    mc_source
  end
  tran 100p 560n
  let iod = i(vop) - i(von)
  let iid = i(vip) - i(vin)
  meas tran h0 find iod at=59.5n
  meas tran h1 find iod at=109.5n
  meas tran h2 find iod at=159.5n
  meas tran h3 find iod at=209.5n
  meas tran h4 find iod at=259.5n
  meas tran h5 find iod at=309.5n
  meas tran h6 find iod at=359.5n
  meas tran h7 find iod at=409.5n
  meas tran h8 find iod at=459.5n
  meas tran h9 find iod at=509.5n
  meas tran h10 find iod at=559.5n
  meas tran i0 find iid at=34.5n
  meas tran i2 find iid at=134.5n
  meas tran i4 find iid at=234.5n
  meas tran i5 find iid at=284.5n
  meas tran i6 find iid at=334.5n
  meas tran i7 find iid at=384.5n
  meas tran i8 find iid at=434.5n
  meas tran i9 find iid at=484.5n
  meas tran i10 find iid at=534.5n
  meas tran pa find iod at=184.8n
  meas tran pb find iod at=193n
  let gain = (h2 - h4)/(i2 - i4)
  let sh_gain_err_pct = 100*(gain - 1)
  let sh_offset_na = (h0 - i0)*1e9
  let sh_pedestal_na = (pb - pa)*1e9
  let sh_droop_na = (h3 - pb)*1e9
  * full-scale sweep: slope at each level against the 0.5 FS slope
  let g05 = (h5 - h6)/(i5 - i6)
  let a05 = abs(i5 - i6)/4*1e6
  let a10 = abs(i2 - i4)/4*1e6
  let a125 = abs(i7 - i8)/4*1e6
  let a150 = abs(i9 - i10)/4*1e6
  let e10 = abs(gain/g05 - 1)
  let e125 = abs((h7 - h8)/(i7 - i8)/g05 - 1)
  let e150 = abs((h9 - h10)/(i9 - i10)/g05 - 1)
  let x_lin100_pct = 100*e10
  let x_lin125_pct = 100*e125
  let x_lin150_pct = 100*e150
  let sh_fullscale_ua = a150
  let x_fs_capped = 1
  if e150 > 0.01
    let sh_fullscale_ua = a125 + (0.01 - e125)/(e150 - e125)*(a150 - a125)
    let x_fs_capped = 0
  end
  if e125 > 0.01
    let sh_fullscale_ua = a10 + (0.01 - e10)/(e125 - e10)*(a125 - a10)
    let x_fs_capped = 0
  end
  if e10 > 0.01
    let sh_fullscale_ua = a05 + 0.01/e10*(a10 - a05)
    let x_fs_capped = 0
  end
  * the input nodes' range over the record (after the first 10 ns)
  let t = time
  let late = t ge 10n
  let x_xin_min_v = min(vecmin(v(inp) + 10*(1 - late)), vecmin(v(inn) + 10*(1 - late)))
  let x_xin_max_v = max(vecmax(v(inp) - 10*(1 - late)), vecmax(v(inn) - 10*(1 - late)))
  * how far each x leaves vcm over the record (after the first 10 ns)
  let sh_x_vcm_mv = 1000*max(vecmax(abs(v(inp) - v(vcm))*late), vecmax(abs(v(inn) - v(vcm))*late))
  * settling: last time outside the 1 % band, after the clk edge
  let tolu = 0.01*abs(h2 - h1)
  let badu = (abs(iod - h2) gt tolu) * (t ge 110n) * (t le 135n)
  let hbu = (abs(iod - h2) gt tolu) * (t ge 135n) * (t le 159.5n)
  let tdn = 0.01*abs(h4 - h3)
  let badd = (abs(iod - h4) gt tdn) * (t ge 210n) * (t le 235n)
  let hbd = (abs(iod - h4) gt tdn) * (t ge 235n) * (t le 259.5n)
  let x_glitch_ua = vecmax(abs(iod - h2) * (t ge 135n) * (t le 159.5n))*1e6
  let sh_hold_settle_ns = (max(vecmax(hbu*t), vecmax(hbd*t)) - 235n)*1e9
  if sh_hold_settle_ns < 0
    let sh_hold_settle_ns = 0
  end
  let x_settle_up_ns = (vecmax(badu*t) - 110n)*1e9
  let x_settle_dn_ns = (vecmax(badd*t) - 210n)*1e9
  let sh_settle_ns = max(x_settle_up_ns, x_settle_dn_ns)
  let x_step_ua = (h2 - h1)*1e6
  print sh_settle_ns sh_hold_settle_ns x_glitch_ua sh_fullscale_ua x_fs_capped sh_gain_err_pct sh_offset_na sh_pedestal_na sh_droop_na x_settle_up_ns x_settle_dn_ns x_step_ua
  print x_lin100_pct x_lin125_pct x_lin150_pct x_xin_min_v x_xin_max_v sh_x_vcm_mv
  if @MC@ = 1
    let sh_mc_settle_ns = sh_settle_ns
    print sh_mc_settle_ns
  end
  let run = run + 1
end
.endc
.end
