* xo_cold: cold start from a small seed -- cycles to 90 % of the settled
* amplitude (long run only, not a spec bench: run with `tclsh blocks/xo/cold/run.tcl`)
* Seeded at @SEED@ A (the settled motional current is @AF@ A from xo_kick's
* search at this corner).  t90 = first time the motional current reaches
* 0.9 Af; lines `env:` give the envelope every 1000 cycles.  The early
* growth rate (envelope per cycle between cycles 20 and
* 220) is the small-signal one: it extrapolates the time a start from 1 nA
* needs to reach the seed, ln(seed / 1 nA) / rate cycles.
* Numerics: trap, step cap 0.5 ns, trtol 50, klu, one thread (see
* xo_kick.sp).  The cap only warps the frequency, not the envelope; on a
* 12 us check at tt against cap 0.2 ns / trtol 20 (xo_kick's search
* settings) the small-signal growth rate came out 4 % higher (3.52e-4 vs
* 3.38e-4 per cycle) at 1/7 of the time.  So t90 is good to ~5 %.
@LIB@
@DUT@
.include "@ROOT@/tests/fixtures/xtal_20m.spice"
.temp @TEMP@
.option savecurrents=0 klu trtol=50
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
save l.xq.l1#branch
alter @i.xq.iseed[pulse] = [ @SEED@ 0 0 1p 1p 1 2 ]
tran 0.5n @TSTOP@
let im = i(l.xq.l1)
meas tran t90 when im=@AF@*0.9 rise=1
let x_cold_seed_cyc = t90 / 50n
meas tran p1 max im from=1u to=1.05u
meas tran p2 max im from=11u to=11.05u
let x_ss_rate = ln(p2 / p1) / 200
let x_cold_1na_cyc = x_cold_seed_cyc + ln(@SEED@ / 1n) / x_ss_rate
let x_cold_ratio = x_cold_1na_cyc / 40
print x_ss_rate p1 p2
* envelope every 50 us (1000 cycles): peak motional current, fraction of Af
let tk = 50u
while tk < @TSTOP@
  let tk2 = tk + 50n
  meas tran pk max im from=tk to=tk2
  let ck = tk / 50n
  let fk = pk / @AF@
  echo "env: cycle $&ck imot $&pk frac $&fk"
  let tk = tk + 50u
end
print x_cold_seed_cyc x_cold_1na_cyc x_cold_ratio
.endc
.end
