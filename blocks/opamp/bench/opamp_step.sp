* opamp_step: closed-loop large-signal step at the S/H full scale: slew rate, 1 % settling, swing
*@views sch pexc
* ksc check runs this bench on the schematic and the C-only view; its R+C
* view runs in the long run (`make pvt`: ksc check -longviews): 100 CPU-s a
* corner to re-read slew and settling that fail on every view (UNMET), and
* CI keeps 60 min on 2 cores; opamp_ac, _cmfb, _cmhold, _dc and _noise keep
* the op-amp's R+C view in CI at every ci corner.
* Same closed configuration as opamp_dc (gain -1 through the 12.5 k V/I
* resistors, 2 pF per output).  The differential input steps from -@VSTEP@/2
* to +@VSTEP@/2 with 0.2 ns edges at t = 2 ns: vod swings @VSTEP@ V.
* Step size from the S/H (docs/hand.md, hand sh): the op-amp output drives
* the held gate of the hold mirror (nfet_01v8_lvt W5/L2, 20..60 uA over the
* full scale); from one sample to the next that gate moves at most
* Vgs(60 uA) - Vgs(20 uA) per side, measured with ngspice at Vds = VCM = 0.5 V:
* 0.197 V tt 27 C, 0.233 V ss 85 C, 0.159 V ff -40 C, i.e. at most 0.47 V
* differential.  The default step is 0.5 V differential (covers ss with
* margin); -vstep 1 gives the old -/+ full-scale step of the V/I (1 V).  tstep 10 ps caps the internal step
* (settling read to 0.1 % of the step); @SHORT@ = 1 ends at 30 ns instead of
* 60 ns (the step is settled well before).
* opamp_slew_vus: 20-80 % of the vod step over its time (differential V/us)
* opamp_settle_ns: from the input edge to the last time vod leaves +/-1 %
*   of its final value
* x_vod_final: final vod (ideal -1 V)
*@param VSTEP 0.5
@LIB@
@DUT@
.include "@ROOT@/blocks/vi/vi.spice"
.include "@ROOT@/blocks/vcm/vcm.spice"
.temp @TEMP@
* gminsteps=0: Newton from the .nodeset point, then source stepping; with
* dynamic gmin stepping the operating point at ss_1.65_27 (new bias copy)
* "converged" to a non-physical state (outp 2.63 V, inn 113 V) and the
* measured slope was 1.3 V/us
.option savecurrents=0 gminsteps=0 klu
* klu: faster than the default sparse solver on the R+C extracted op-amp
Vdd vdd 0 @VDD@
Xvcm vcm vdd 0 vcm
Vd vd 0 pwl(0 {-@VSTEP@/2} 2n {-@VSTEP@/2} 2.2n {@VSTEP@/2})
Esp sp 0 vol='v(vcm) + v(vd)/2'
Esn sn 0 vol='v(vcm) - v(vd)/2'
Xin sp sn inp inn 0 vi
Xdut inp inn op on vcm vdd 0 opamp
Clp op 0 2p
Cln on 0 2p
Xfb op on inn inp 0 vi
.nodeset v(op)={@VDD@/3+@VSTEP@/4} v(on)={@VDD@/3-@VSTEP@/4} v(inp)={@VDD@/3} v(inn)={@VDD@/3}
* internal nodes of the CM loop (named by layout labels too, so they exist in every view):
* without them gmin stepping fails at ss and Newton may land on the latched CM state
.nodeset v(xdut.y)={@VDD@/3} v(xdut.vcmfb)=0.6 v(xdut.x1a)=0.6 v(xdut.x1b)=0.6
* end time: 60 ns, 30 ns in the short form
.control
let tend = 60e-9
if @SHORT@ = 1
  let tend = 30e-9
end
tran 10p $&tend
let vod = v(op) - v(on)
let tmeas = tend - 0.5e-9
meas tran x_vod_final find vod at=$&tmeas
meas tran x_vod_start find vod at=1.9n
let tol = 0.01*abs(x_vod_final - x_vod_start)
let v20 = x_vod_start + 0.2*(x_vod_final - x_vod_start)
let v80 = x_vod_start + 0.8*(x_vod_final - x_vod_start)
meas tran t20 when vod=$&v20 cross=1
meas tran t80 when vod=$&v80 cross=1
let opamp_slew_vus = abs(0.6*(x_vod_final - x_vod_start))/(t80 - t20)/1e6
* error beyond the 1 % band: positive while outside; its last fall through 0
* is the settling time (one crossing whether or not vod overshoots)
let verr = abs(vod - x_vod_final) - tol
meas tran tset when verr=0 fall=last
let opamp_settle_ns = (tset - 2n)*1e9
print opamp_slew_vus opamp_settle_ns
.endc
.end
