* vcm_dc: VCM value and its ratio to VDD over the corners, supply current
* vcm_v: VCM at the operating point (the load is MOS gates only: none here)
* vcm_ratio_pct: 100 x VCM/VDD - 33.33 (deviation from VDD/3, in % of VDD)
* x_vcm_idd_ua: the divider's current
@LIB@
@DUT@
.temp @TEMP@
Vdd vdd 0 @VDD@
Xv vcm vdd 0 vcm
.control
op
let vcm_v = v(vcm)
let vcm_ratio_pct = 100*v(vcm)/@VDD@ - 100/3
let x_vcm_idd_ua = -i(vdd)*1e6
print vcm_v vcm_ratio_pct x_vcm_idd_ua
.endc
.end
