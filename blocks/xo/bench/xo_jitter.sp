* xo_jitter: period jitter from seeded white noise sized by the amplifier's input-referred .noise
*@views sch pex
* ksc check runs this bench on the schematic and the R+C extracted view; its
* C-only view runs in the long run (`make pvt`: ksc check -longviews): the
* R+C view is the sign-off view (3.6 CPU-min a corner with KLU), the C-only
* one (0.8 CPU-min) adds no figure CI needs; xo_negres keeps the xo on the
* C-only view at every ci corner.
*@param CYCLES 30
*@param TSTEP 0.05n
* 1. .noise with the crystal's motional arm opened (R1 altered to 1 Gohm):
*    the block's total noise at xout referred to a source Vn in series with
*    the xin pin -> en (V/rtHz) at 20 MHz.  Every device of the block (amp,
*    bias, Rf, buffer) is in it.
* 2. Ejit (in series with xin, in place of Vn) = unit-sigma Gaussian samples
*    held for NT = 0.5 ns (trrandom type 2) times en sqrt(1/(2 NT)): density
*    en, sinc^2-shaped, noise bandwidth exactly 1/(2 NT) = 1 GHz.  Flicker
*    is left out (period jitter over tens of cycles is set by the white
*    floor).  Not trnoise: ngspice-45 fills its Gaussian pool at start-up
*    from the pid, out of reach of setseed and rndseed (.control or
*    .spiceinit): one deck gave 2.19 and 2.15 ps.  trrandom draws from the
*    generator setseed seeds: one figure per @SEED@.  trnoise's linear
*    interpolation also cut the noise bandwidth to 2/3 GHz (sinc^4); at tt
*    the mean over 10 trnoise runs was 2.11 ps, over seeds 1-11 here 2.56 ps
*    (power ratio 1.48, the bandwidth ratio 1.5).
* 3. The envelope is seeded at the equilibrium amplitude (from xo_kick),
*    then @CYCLES@ cycles, step capped at @TSTEP@.  Periods of clk from the 6th rising edge on; xo_jitter_ps is their
*    rms deviation from the mean.  The same run with Ejit = 0 gives the
*    numerical floor x_jit_floor_ps (reported, not subtracted: xo_jitter_ps
*    is the raw figure, an upper bound; x_jit_net_ps = sqrt(raw^2 - floor^2)).
* Numerics as in xo_kick.sp (trap, step cap @TSTEP@, trtol 20, one OpenMP
* thread) but the default sparse solver (ngspice-45 has no .noise with KLU)
* and no save list (ngspice applies a .control save to every analysis,
* wherever it stands, and the noise vectors then go missing).  The floor comes from where the time
* points fall around each clk edge, so it shrinks with the step cap.
@LIB@
@DUT@
.include "@ROOT@/tests/fixtures/xtal_20m.spice"
.temp @TEMP@
.option savecurrents=0 trtol=20
Vdd vdda 0 @VDD@
Vddb vddbb 0 @VDD@
Cdec vdda 0 100n
Cdecb vddbb 0 100n
Xpvdd vdd vdda 0 pkg_pin
Xpvddb vddb vddbb 0 pkg_pin
Xpvss vss 0 0 pkg_pin
Ven en 0 @VDD@
Xdut xinn xout en clk pb vdd vddb vss xo
Cclk clk 0 20f
Vn xin xn 0 ac 1
Ejit xn xinn nz 0 0
Vnz nz 0 trrandom(2 0.5n 0 1 0)
Rnz nz 0 1k
Xpi xin bi 0 pkg_pin
Xpo xout bo 0 pkg_pin
Xq bi bo xtal_20m_s
.control
* fixed seed (the driver's @SEED@): the noise samples, so xo_jitter_ps, repeat
setseed @SEED@
set noaskquit
let lm = 21.1143m
let cm = 3f
let tper = 50n
let ncyc = @CYCLES@
* ---- 1. input-referred noise of the block
alter @r.xq.r1[resistance] = 1e9
noise v(xout) Vn lin 3 19.9meg 20.1meg
setplot noise1
let enx = inoise_spectrum[1]
set env = "$&enx"
destroy all
alter @r.xq.r1[resistance] = 100
let x_en_nv = $env * 1e9
let gj = $env * sqrt(1 / (2 * 0.5n))
set gjv = "$&gj"
print x_en_nv
* ---- 2. seed at the equilibrium motional current that xo_kick's search
* finds at the ci corners (0.88..0.91 mA, sch and pex): 0.9 mA; the
* envelope moves < 2e-5 per cycle there, nothing over @CYCLES@ cycles.
set afv = 0.9m
alter @i.xq.iseed[pulse] = [ $afv 0 0 1p 1p 1 2 ]
let tstop = ncyc * tper
set tstopv = "$&tstop"
* ---- 3. noisy run, then the noiseless floor (the short form, @SHORT@ = 1,
* leaves the floor out: it is an x_ figure, not a row, and the R+C view's
* second 30-cycle run cost 3.7 CPU-min a corner in CI; x_jit_floor_ps = -1
* there means not measured)
let npass = 2
if @SHORT@ = 1
  let npass = 1
end
set jf = -1
let pass = 0
while pass < npass
  if pass = 0
    alter Ejit gain = $gjv
  else
    alter Ejit gain = 0
  end
  * KLU for the transients (the .noise above needs the sparse solver:
  * ngspice-45 has no .noise with KLU): 1.5x faster on the R+C netlist
  option klu
  tran @TSTEP@ $tstopv
  let np = ncyc - 7
  let per = vector(np)
  let k = 0
  while k < np
    let r1 = k + 6
    let r2 = k + 7
    set r1v = "$&r1"
    set r2v = "$&r2"
    meas tran ta when v(clk)=@VDD@/2 rise=$r1v
    meas tran tb when v(clk)=@VDD@/2 rise=$r2v
    let per[k] = tb - ta
    let k = k + 1
  end
  let pm = mean(per)
  let jit = sqrt(mean((per - pm)^2)) * 1e12
  set jitv = "$&jit"
  if pass = 0
    set jn = $jitv
  else
    set jf = $jitv
  end
  destroy all
  let pass = pass + 1
end
* x_en_nv in the sum: no noise figure, no jitter row (never a noiseless PASS)
let xo_jitter_ps = $jn + 0 * x_en_nv
let x_jit_floor_ps = $jf
let x_jit_cycles = @CYCLES@ - 7
let x_jit_net_ps = 0
if x_jit_floor_ps >= 0
  if xo_jitter_ps > x_jit_floor_ps
    let x_jit_net_ps = sqrt(xo_jitter_ps^2 - x_jit_floor_ps^2)
  end
end
print xo_jitter_ps x_jit_floor_ps x_jit_net_ps x_jit_cycles
.endc
.end
