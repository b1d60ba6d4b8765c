* sh_step: full-scale differential current steps sampled at 20 MHz: 1 % settling, gain error, offset, pedestal, droop, full-scale capacity
* Inputs from the V/I converter (blocks/vi, 12.5 k per side) driven at the
* tile's vcm +/- vd/2; the per-side input current is read by 0 V ammeters
* (Vip/Vin) so the S/H is judged against the current it really received.
* Outputs held at vcm (buffered copy) by 0 V ammeters Vop/Von; the figure
* is the differential current INTO the output pins, iod = i(Vop) - i(Von),
* which ideally equals the differential input current iid sampled at the
* end of the track phase.
* Clock: clk rises at 10 + 50k ns (track phase k), falls at 35 + 50k ns
* (sampling instant); the input changes at 45 + 50k ns (mid hold).
* Input per cycle k (vd, differential; 0.5 V = full scale, 20 uA per side):
*   k:  0    1     2     3     4     5     6      7
*   vd: 0   -FS   +FS   +FS   -FS   -FS   +1.25  -1.25 FS
* Integration: gear, tstep = tmax = 100 ps (trap at 50-250 ps rings at the
* clock edges and moved the 1.25 FS slope by 5 %; gear at 100 ps matches trap
* at 20 ps to 0.01 % in gain and 0.05 ns in settling, measured). Figures:
*   sh_settle_ns   larger of the two full steps (k=2 up, k=4 down): from the
*                  clk rising edge to the last time iod is outside +/-1 % of
*                  the step around its final (end-of-hold) value, searched
*                  before the sampling edge (the tracked output reaching
*                  the value it will hold)
*   sh_hold_settle_ns  from the sampling edge (clk falling) to the last time
*                  iod is outside that band during the hold (switch-off
*                  kick); x_glitch_ua its largest excursion (step k = 2)
*   sh_gain_err_pct  100 x ((held3 - held5)/(iid3 - iid5) - 1), held = iod at
*                  the end of the hold phase, iid at 0.5 ns before clk falls
*   sh_offset_na   held0 - iid0 at zero input (differential, nA)
*   sh_pedestal_na iod 8 ns after the sampling edge (after the op-amp has recovered from the switch kick) minus iod 0.2 ns before
*                  it, k = 3 (steady +FS, so the track value is settled)
*   sh_droop_na    iod at the end of hold 3 minus iod 8 ns after the edge
*   sh_fullscale_ua  per-side input amplitude of the largest tested level
*                  (1.25 FS, else FS) whose slope (held6-held7)/(iid6-iid7)
*                  is within 1 % of the full-scale gain
*   x_lin125_pct   that slope deviation in %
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
Vd vd 0 pwl(0 0 45n 0 45.1n -0.5 95n -0.5 95.1n 0.5 195n 0.5 195.1n -0.5 295n -0.5 295.1n 0.625 345n 0.625 345.1n -0.625)
Esp sp 0 vol='v(vcmb) + v(vd)/2'
Esn sn 0 vol='v(vcmb) - v(vd)/2'
Xin sp sn ip in 0 vi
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
  tran 100p 410n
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
  meas tran i0 find iid at=34.5n
  meas tran i3 find iid at=184.5n
  meas tran i5 find iid at=284.5n
  meas tran i6 find iid at=334.5n
  meas tran i7 find iid at=384.5n
  meas tran pa find iod at=184.8n
  meas tran pb find iod at=193n
  let gain = (h3 - h5)/(i3 - i5)
  let sh_gain_err_pct = 100*(gain - 1)
  let sh_offset_na = (h0 - i0)*1e9
  let sh_pedestal_na = (pb - pa)*1e9
  let sh_droop_na = (h3 - pb)*1e9
  let slope = (h6 - h7)/(i6 - i7)
  let x_lin125_pct = 100*abs(slope/gain - 1)
  let sh_fullscale_ua = abs(i3 - i5)/4*1e6
  if x_lin125_pct <= 1
    let sh_fullscale_ua = abs(i6 - i7)/4*1e6
  end
  * settling: last time outside the 1 % band, after the clk edge
  let t = time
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
  print sh_settle_ns sh_hold_settle_ns x_glitch_ua sh_fullscale_ua sh_gain_err_pct sh_offset_na sh_pedestal_na sh_droop_na x_settle_up_ns x_settle_dn_ns x_lin125_pct x_step_ua
  if @MC@ = 1
    let sh_mc_settle_ns = sh_settle_ns
    print sh_mc_settle_ns
  end
  let run = run + 1
end
.endc
.end
