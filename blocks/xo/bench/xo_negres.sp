* xo_negres: impedance the amplifier presents to the crystal, 18-22 MHz; Rneg/ESR and a bias sweep
* The crystal's motional arm is removed; what stays is everything the arm
* sees: the crystal's own C0, both package pins (tests/fixtures/xtal_20m.spice)
* and the block.  A 1 A AC current source across the board-side crystal
* pads gives Z = Ra + jXa directly.  Rneg = -Ra at 20.000 MHz.
* xo_negres_ratio = Rneg / R1max (100 ohm, the datasheet's worst ESR).
* The crystal oscillates where X1(f) = -Xa: x_pull_ppm is that frequency's
* offset from 20 MHz (X1 slope 2 L1 omega = 5.3 ohm/ppm).
* Bias sweep: a bench current source on the test pin pb adds to (or, negative,
* takes from) the bias diode current; per point: supply current and ratio.
@LIB@
@DUT@
.include "@ROOT@/tests/fixtures/xtal_20m.spice"
.temp @TEMP@
.option savecurrents=0
* board supply and the package pins of vdd / vss
Vdd vddb 0 @VDD@
Cdec vddb 0 100n
Xpvdd vdd vddb 0 pkg_pin
Xpvss vss 0 0 pkg_pin
Ven en 0 @VDD@
Xdut xin xout en clk pb vdd vdd vss xo
Cclk clk 0 20f
Xpi xin bi 0 pkg_pin
Xpo xout bo 0 pkg_pin
C0x bi bo 3p
Iac bo bi dc 0 ac 1
Itrim pb 0 dc 0
.control
set noaskquit
op
let ib0 = -i(vdd) * 1e6
set ibias = "$&ib0"
ac lin 401 18meg 22meg
let z = v(bi) - v(bo)
let ra = real(z)
let xa = imag(z)
meas ac x_negres_ohm find ra at=20meg
meas ac x_xa_ohm find xa at=20meg
meas ac x_ra18 find ra at=18meg
meas ac x_ra22 find ra at=22meg
let xo_negres_ratio = -x_negres_ohm / 100
let x1 = 2*pi*20e6*21.1143e-3 - 1/(2*pi*20e6*3e-15)
let x_pull_ppm = -(x_xa_ohm + x1) / (2*21.1143e-3*2*pi*20e6) * 1e6
let x_supply_ua = $ibias
print xo_negres_ratio x_negres_ohm x_pull_ppm x_supply_ua
destroy all
* bias sweep: current taken from (+) or added to (-) the bias node
echo "sweep: itrim_ua  ixo_ua  ratio"
foreach it -2u -1u -0.5u 0 0.5u 1u 2u
  alter Itrim dc = $it
  op
  let isw = -i(vdd) * 1e6
  set iswv = "$&isw"
  ac lin 3 19.9meg 20.1meg
  let zz = v(bi) - v(bo)
  let rr = -real(zz[1]) / 100
  echo "sweep: $it $iswv $&rr"
  destroy all
end
.endc
.end
