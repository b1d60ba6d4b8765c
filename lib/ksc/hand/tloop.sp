* ksc hand sh: linear model of the sample-hold's differential track loop (half circuit), @TITLE@
* Template filled by lib/ksc/hand.tcl (ksc::hand::tl_deck). Placeholders are upper-case words between at-signs.
* VCCS, R and C only.  Nodes: x (inp), va (op-amp input), sw (switch SA's
* op-amp-side terminal), x1 (stage-1 output XOA.x1a), z (between Rz and Cc),
* g (held gate ga).  NODE_n = -v(NODE): the other side's net in differential
* mode (for capacitors between the two sides); NODE_b = v(NODE) buffered
* (with NODE_n, for BSIM4's non-reciprocal charge: a transcapacitance
* s T v(c) out of o is |T| from o to c_b or c_n and -|T| from o to ground).
* Each element's comment says where its value comes from.
* Mode @MODE@: loop = the loop closed through a 0 V probe va-sw, broken for
* the loop gain there as sh_loop's swa/swb probes (Tv, Ti, Middlebrook);
* cl = closed (sw joined to va): the response to input current at x, v(g);
* rr = the hold mirror's gm driven from node tst (return ratio -v(g)/v(tst)):
* its .pz and its value at 1 kHz, for the model as it is and with each
* element 1 % up in turn (KSC_PZ NAME); AC 1: its response 1 kHz-10 GHz.
@ELEMENTS@
*@if MODE=loop
Vprb va sw dc 0 ac 0
Iprb 0 va dc 0 ac 0
*@endif
*@if MODE=rr
Itst 0 tst dc 0 ac 1
Rtst tst 0 1
*@endif
*@if MODE=cl
Iin 0 x dc 0 ac 1
*@endif
.control
set numdgt=10
set wr_singlescale
set wr_vecnames
*@if MODE=loop
alter @vprb[acmag] = 1
ac dec 20 1e3 1e10
let tv = -v(sw)/v(va)
alter @vprb[acmag] = 0
alter @iprb[acmag] = 1
ac dec 20 1e3 1e10
let id = i(vprb)
let ti = id/(1 - id)
let lg = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(lg)
let tph = 180/pi*cph(lg)
wrdata @OUT@ tdb tph
*@endif
*@if AC=1
*@if MODE=rr
ac dec 20 1e3 1e10
let lg = -v(g)/v(tst)
let tdb = db(lg)
let tph = 180/pi*cph(lg)
wrdata @OUT@ tdb tph
*@endif
*@if MODE=cl
ac dec 20 1e3 1e10
let lg = v(g)
let tdb = db(lg)
let tph = 180/pi*cph(lg)
wrdata @OUT@ tdb tph
*@endif
*@endif
*@if MODE=rr
echo KSC_PZ base
pz tst 0 g 0 cur pz
let ksc_end = 0
print all
ac lin 1 1e3 1e3
let ksc_rr = -v(g)/v(tst)
let ksc_rre = real(ksc_rr)
let ksc_rim = imag(ksc_rr)
print ksc_rre ksc_rim
@SENS@
*@endif
echo KSC_DONE
.endc
.end
