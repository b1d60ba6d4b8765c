* xo_kick: seeded start-up transient -- frequency, duty, currents, settled amplitude envelope
*@param CYCLES 40
* ngspice has no PSS and a crystal needs thousands of cycles to settle from
* noise, so every transient here starts with the motional inductor current
* set by the seeding source of xtal_20m_s (tests/fixtures/xtal_20m.spice).
* 1. Equilibrium search (describing function): runs of 20 cycles seeded at
*    0.8 and 1.6 mA; the envelope growth dA/dn (from the motional energy
*    E = L1 i^2/2 + C1 v^2/2, averaged over cycles 5-10 and 15-20) is
*    interpolated to zero (secant), twice more -> Af.
* 2. The kick run: @CYCLES@ cycles seeded at Af.  Clock frequency, duty and
*    supply currents are averaged over whole clock periods from the 10th
*    rising edge to the last-but-one one.  xo_env_drift_ppm = growth per cycle
*    of the envelope between cycles 5-10 and the last 5 (ppm of Af).
* 3. The same, seeded 20 % lower: it grows back.  The line through the two
*    growth rates crosses zero at the amplitude both runs settle to;
*    xo_env_conv_pct is its distance from Af.  x_tau_cyc is the envelope
*    time constant in cycles; x_seed_save is how many times longer a start
*    from 1 nA (a cold start, small-signal growth then the same settling)
*    would take than the seeded @CYCLES@ cycles.
* Time step 0.2 ns (T/250): the energy average repeats to < 10 ppm.
@LIB@
@DUT@
.include "@ROOT@/tests/fixtures/xtal_20m.spice"
.temp @TEMP@
.option savecurrents=0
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
while it < 3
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
  tran 0.2n 1u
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
tran 0.2n $tstopv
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
let np = nlast - 10
let clock_mhz = np / (tr2 - tr1) / 1e6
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
print clock_mhz xo_duty_pct xo_current_ua xo_buf_ua xo_drive_uw xo_env_drift_ppm x_xout_vpp
destroy all
* ---- 3. seeded 20 % low
let al = 0.8 * $af
set alv = "$&al"
alter @i.xq.iseed[pulse] = [ $alv 0 0 1p 1p 1 2 ]
tran 0.2n $tstopv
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
