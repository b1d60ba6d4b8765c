* vi_dc: V/I transconductance, full scale, linearity and side matching
* Inputs at VCM +/- vin, outputs held at VCM by 0 V ammeters (the SI input
* is a virtual ground). vin swept +/-0.25 V in one .dc inside .control.
@LIB@
@DUT@
.temp @TEMP@
.option savecurrents=0
.param vcm=0.75
Vdd vdd 0 @VDD@
Vcm cm 0 {vcm}
Vin vin 0 0
Ep inp cm vin 0 1
En inn cm vin 0 -1
Vop outp cm 0
Von outn cm 0
Xdut inp inn outp outn 0 vi
.control
setseed @SEED@
let run = 0
while run < @RUNS@
  if @MC@ = 1
    mc_source
  end
  dc Vin -0.25 0.25 0.005
  * current into each output node, out of the resistor: i through Vop + -> -
  let ipos = i(Vop)
  let ineg = i(Von)
  let n = length(vin)
  let gp = (ipos[n-1] - ipos[0]) / (v(vin)[n-1] - v(vin)[0])
  let gn = -(ineg[n-1] - ineg[0]) / (v(vin)[n-1] - v(vin)[0])
  let vi_gm_us = 0.5 * (gp + gn) * 1e6
  let vi_fs_ua = min(abs(ipos[n-1]), abs(ipos[0])) * 1e6
  * best straight line by least squares, deviation over full scale
  let x = v(vin)
  let xm = mean(x)
  let ym = mean(ipos)
  let sl = mean((x - xm) * (ipos - ym)) / mean((x - xm) * (x - xm))
  let dev = abs(ipos - (ym + sl * (x - xm)))
  let vi_lin_pct = 100 * vecmax(dev) / max(abs(ipos[n-1]), abs(ipos[0]))
  let vi_match_pct = 100 * (gp - gn) / (0.5 * (gp + gn))
  print vi_gm_us vi_fs_ua vi_lin_pct vi_match_pct
  let run = run + 1
end
.endc
.end
