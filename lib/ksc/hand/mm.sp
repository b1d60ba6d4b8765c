* ksc hand: mismatch Monte Carlo (Pelgrom), @CORNER@ at @TEMP@ C, @RUNS@ runs, seed @SEED@
* Template filled by lib/ksc/hand.tcl (ksc hand). Placeholders are upper-case words between at-signs.
* Every device: gate at VDDmin, source at VCM = @VCM@ V, bulk at 0, drain at
* VCM + @VDSMM@ V (operating point of a MOCD unit between two virtual grounds).
.lib @LIB@ @CORNER@
.temp @TEMP@
vg g 0 @VDD@
vs s 0 @VCM@
vd d 0 @VD@
@DEVICES@
.control
setseed @SEED@
let run = 0
while run < @RUNS@
  mc_source
  op
@ECHO@
  let run = run + 1
end
echo KSC_DONE
.endc
.end
