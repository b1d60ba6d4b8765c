* xo_kick: seeded start-up transient -- frequency, duty, currents, settled amplitude envelope
*@views sch pex
* ksc check runs this bench on the schematic and the R+C extracted view;
* its C-only view runs in the long run (`make pvt`: ksc check -longviews): the R+C view is the sign-off view, and
* the C-only view of these ~6 us of transients cost 2 CPU-min a corner in CI
* (xo_negres keeps the xo on the C-only view at every ci corner).
*@param CYCLES 40
*@param TSTEP 0.05n
*@param GSTEP 0.1n
* ngspice has no PSS and a crystal needs thousands of cycles to settle from
* noise, so every transient here starts with the motional inductor current
* set by the seeding source of xtal_20m_s (tests/fixtures/xtal_20m.spice).
* 1. Equilibrium search (describing function): runs of 20 cycles seeded at
*    0.8 and 1.6 mA; the envelope growth dA/dn (from the motional energy
*    E = L1 i^2/2 + C1 v^2/2, averaged over cycles 5-10 and 15-20) is
*    interpolated to zero (secant), twice more -> Af.  @SHORT@ = 1 (CI) stops
*    after one secant step (two runs); the kick and low runs below then
*    check how close that lands (xo_env_drift_ppm, xo_env_conv_pct).
* 2. The kick run: @CYCLES@ cycles seeded at Af.  clock_mhz is the
*    oscillation frequency: motional-current zero crossings from the 10th
*    period to the last-but-one.  The clk edges over the same window are
*    printed as x_clk_edge_ppm: in a seeded run they also carry the
*    start-up walk of the DC bias of xin/xout (Rf x CL, tau ~ 4 us), which
*    shifts the buffer's phase and dies out (a 4 us run at tt, sch: clk
*    edges +73 -> +50 ppm per 0.5 us window while the crossings stay at
*    +28..30 ppm; on pex the edges read ~9 ppm below the crossings), so a
*    2 us edge count is not the steady clock frequency.  In steady state
*    clk and the motional current have one frequency.  Duty and supply currents are
*    averaged over whole clk periods (10th rising edge to the last-but-one).
*    xo_env_drift_ppm = growth per cycle of the envelope between cycles
*    5-10 and the last 5 (ppm of Af).
* 3. The same, seeded 20 % lower: it grows back.  The line through the two
*    growth rates crosses zero at the amplitude both runs settle to;
*    xo_env_conv_pct is its distance from Af.  x_tau_cyc is the envelope
*    time constant in cycles; x_seed_save is how many times longer a start
*    from 1 nA (a cold start, small-signal growth then the same settling)
*    would take than the seeded @CYCLES@ cycles.
* Numerics (measured on 1 us runs at tt, sch and pex, against 0.01 ns (sch)
* and 0.0125 ns (pex) steps with reltol 1e-5, abstol 1e-14, chgtol 1e-16):
* - Trapezoidal integration (the default) and not gear: trap is lossless on
*   L1-C1, so the envelope is not damped, but it warps the resonance low by
*   (w h)^2 / 12: -53 ppm at h = 0.2 ns, -3.3 ppm at h = 0.05 ns.  So the
*   kick run caps the step at @TSTEP@ (0.05 ns: crossings 3 ppm below the
*   reference; gear at 0.2 ns was 60 ppm off).  The search and low runs
*   measure envelope growth, and with an envelope time constant of 5-9k
*   cycles a growth error of 1 ppm/cycle moves the equilibrium ~0.7 %:
*   they cap at @GSTEP@ (0.1 ns).  Measured at sf_1.65_-40 (sch, 20 cycles,
*   growth in ppm/cycle): 0.2 ns -4.01, 0.1 ns -1.89, 0.05 ns -1.90,
*   0.02 ns -1.94.  The old 0.2 ns cap put the search 3-4 % off at -40 C.
* - trtol = 20 (default 7): the time step is then set by the cap and not by
*   the LTE of the 2 nH bond wires ringing against the on-chip decoupling
*   and the buffer edges; half the steps on the schematic, frequency, duty
*   and currents within 3 ppm / 0.01 % / 0.01 % of the reference.
* - klu: 1.6x faster than the default sparse solver on the R+C netlist.
* - num_threads = 1 (the driver's .spiceinit in every run folder): ngspice
*   runs BSIM4 on 2 OpenMP threads by default; they gain nothing on this
*   circuit and spin against each other when the corners run in parallel
*   on a loaded machine (4-8x slower).
* - save: only the vectors measured below.
@LIB@
@DUT@
.include "@ROOT@/tests/fixtures/xtal_20m.spice"
.temp @TEMP@
.option savecurrents=0 klu trtol=20
Vdd vdda 0 @VDD@
Vddb vddbb 0 @VDD@
Cdec vdda 0 100n
Cdecb vddbb 0 100n
Xpvdd vdd vdda 0 pkg_pin
Xpvddb vddb vddbb 0 pkg_pin
Xpvss vss 0 0 pkg_pin
Ven en 0 @VDD@
Xdut xin xout en clk pb vdd vddb vss xo
Cclk clk 0 20f
Xpi xin bi 0 pkg_pin
Xpo xout bo 0 pkg_pin
Xq bi bo xtal_20m_s
.control
set noaskquit
save l.xq.l1#branch xq.m1 xq.m2 clk xout vdd#branch vddb#branch
let tper = 50n
let lm = 21.1143m
let cm = 3f
let ncyc = @CYCLES@
* ---- 1. equilibrium search
let sa = 0.8m
let sb = 1.6m
set s0 = "$&sa"
set s1 = "$&sb"
let it = 0
let nit = 3
if @SHORT@ = 1
  let nit = 2
end
while it < nit
  if it = 0
    set seed = $s0
  end
  if it = 1
    set seed = $s1
  end
  if it > 1
    set seed = $snew
  end
  alter @i.xq.iseed[pulse] = [ $seed 0 0 1p 1p 1 2 ]
  tran @GSTEP@ 1u
  let e = 0.5*lm*i(l.xq.l1)^2 + 0.5*cm*(v(xq.m1)-v(xq.m2))^2
  meas tran ea avg e from=250n to=500n
  meas tran eb avg e from=750n to=1000n
  let g = (sqrt(2*eb/lm) - sqrt(2*ea/lm)) / 10
  let am = sqrt(2*ea/lm)
  set gv = "$&g"
  set av = "$&am"
  echo "search: seed $seed amp $av growth/cycle $gv"
  destroy all
  if it = 0
    set a0 = $av
    set g0 = $gv
  end
  if it > 0
    set a1 = $av
    set g1 = $gv
    let an = $a1 - $g1 * ($a1 - $a0) / ($g1 - $g0)
    set snew = "$&an"
    set a0 = $a1
    set g0 = $g1
  end
  let it = it + 1
end
set af = $snew
echo "equilibrium amplitude (motional current) $af A"
* ---- 2. the kick run at Af
let tstop = ncyc * tper
set tstopv = "$&tstop"
alter @i.xq.iseed[pulse] = [ $af 0 0 1p 1p 1 2 ]
tran @TSTEP@ $tstopv
let e = 0.5*lm*i(l.xq.l1)^2 + 0.5*cm*(v(xq.m1)-v(xq.m2))^2
let te1 = (ncyc - 5) * tper
set te1v = "$&te1"
meas tran ea avg e from=250n to=500n
meas tran eb avg e from=$te1v to=$tstopv
let aa = sqrt(2*ea/lm)
let ab = sqrt(2*eb/lm)
let gf = (ab - aa) / (ncyc - 10)
let xo_env_drift_ppm = 1e6 * gf / $af
let nlast = ncyc - 1
set nlv = "$&nlast"
meas tran tr1 when v(clk)=@VDD@/2 rise=10
meas tran tr2 when v(clk)=@VDD@/2 rise=$nlv
meas tran tm1 when i(l.xq.l1)=0 rise=10
meas tran tm2 when i(l.xq.l1)=0 rise=$nlv
let np = nlast - 10
let clock_mhz = np / (tm2 - tm1) / 1e6
let x_clk_edge_ppm = (np / (tr2 - tr1) / 20e6 - 1) * 1e6
let x_clock_ppm = (clock_mhz / 20 - 1) * 1e6
meas tran vclk avg v(clk) from=tr1 to=tr2
let xo_duty_pct = 100 * vclk / @VDD@
meas tran ia avg i(Vdd) from=tr1 to=tr2
meas tran ib avg i(Vddb) from=tr1 to=tr2
let xo_buf_ua = -ib * 1e6
let xo_current_ua = -(ia + ib) * 1e6
let xo_drive_uw = 0.5 * 100 * ab^2 * 1e6
meas tran x_vxo_max max v(xout) from=tr1 to=tr2
meas tran x_vxo_min min v(xout) from=tr1 to=tr2
let x_xout_vpp = x_vxo_max - x_vxo_min
set gfv = "$&gf"
set abv = "$&ab"
print clock_mhz x_clock_ppm x_clk_edge_ppm xo_duty_pct xo_current_ua xo_buf_ua xo_drive_uw xo_env_drift_ppm x_xout_vpp
destroy all
* ---- 3. seeded 20 % low
let al = 0.8 * $af
set alv = "$&al"
alter @i.xq.iseed[pulse] = [ $alv 0 0 1p 1p 1 2 ]
tran @GSTEP@ $tstopv
let e = 0.5*lm*i(l.xq.l1)^2 + 0.5*cm*(v(xq.m1)-v(xq.m2))^2
let te1 = (ncyc - 5) * tper
set te1v = "$&te1"
meas tran ea avg e from=250n to=500n
meas tran eb avg e from=$te1v to=$tstopv
let aa = sqrt(2*ea/lm)
let ab = sqrt(2*eb/lm)
let gl = (ab - aa) / (ncyc - 10)
let am = 0.5 * (aa + ab)
let gf = $gfv
let af = $abv
let astar = am - gl * (af - am) / (gf - gl)
let xo_env_conv_pct = 100 * (astar / af - 1)
let x_tau_cyc = (af - am) / (gl - gf)
* cold start from 1 nA: small-signal growth rate from the low run's
* envelope slope is a lower bound; ln(0.9 Af / 1 nA) growth time constants
let x_cold_cyc = x_tau_cyc * (ln(0.9 * af / 1n) + ln(10))
let x_seed_save = x_cold_cyc / ncyc
print xo_env_conv_pct x_tau_cyc x_cold_cyc x_seed_save
.endc
.end
