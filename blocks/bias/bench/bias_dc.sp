* bias_dc: reference current of one pbias unit over the corners, and start-up from a 0 V supply ramp
* A load unit (4 x pfet_01v8_lvt W12/L2, as the op-amp's sources) from
* pbias into a 0 V source at 0.5 V (VCM) reads the unit current.
* bias_iref_ua: unit current at DC (operating point).
* bias_start_ua: the same current at the end of a supply ramp 0 -> VDD in
*   10 us (uic: every node starts at 0 V, so the zero-current state of the
*   beta multiplier is where the circuit begins); the start-up must bring it
*   to the DC value.  x_start_ratio = start/iref.
@LIB@
@DUT@
.temp @TEMP@
Vdd vdd 0 dc @VDD@ pwl(0 0 10u @VDD@)
Xb pbias nbias vdd 0 bias
Xload d pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 m=4 mult=4
Vm d 0 0.5
.control
op
let bias_iref_ua = i(vm)*1e6
print bias_iref_ua
tran 20n 20u uic
meas tran x_istart find i(vm) at=19.9u
let bias_start_ua = x_istart*1e6
let x_start_ratio = bias_start_ua/op1.bias_iref_ua
print bias_start_ua x_start_ratio
.endc
.end
