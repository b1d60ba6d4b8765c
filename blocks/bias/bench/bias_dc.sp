* bias_dc: reference current of one pbias unit over the corners, and start-up from the zero-current state
* A load unit (4 x pfet_01v8_lvt W12/L2, as the op-amp's sources) from
* pbias into a 0 V source at 0.5 V (VCM) reads the unit current.
* bias_iref_ua: unit current at DC (operating point).
* bias_start_ua: the same current 20 us after t = 0, starting from the
*   beta multiplier's zero-current state with the supply already up
*   (.ic holds pbias at VDD and nbias at 0 V for the initial operating point,
*   then lets go); only the
*   start-up (MS1-MS3) can leave that state.  A supply ramp from all-zero
*   nodes is not a test: the ramp's displacement currents start the loop
*   even with MS1 removed (measured: 10.2 uA without MS1).
*   x_start_ratio = start/iref.
@LIB@
@DUT@
.temp @TEMP@
Vdd vdd 0 dc @VDD@
.ic v(pbias)=@VDD@ v(nbias)=0
Xb pbias nbias vdd 0 bias
Xload d pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 m=4 mult=4
Vm d 0 0.5
* Gear: with trapezoidal integration the current in Vm rang +/-40 % from
* sample to sample (trap ringing) while every node voltage stood still.
.option method=gear
.control
op
let bias_iref_ua = i(vm)*1e6
print bias_iref_ua
tran 20n 20u
meas tran x_istart find i(vm) at=19.9u
let bias_start_ua = x_istart*1e6
let x_start_ratio = bias_start_ua/op1.bias_iref_ua
print bias_start_ua x_start_ratio
.endc
.end
