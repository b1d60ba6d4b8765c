# Rows of the bias reference (blocks/bias); same syntax as spec/table.tcl.
row bias_iref_ua "-" {in 8 12.5} uA bias_dc ci \
    "added: one unit (4 x pfet_01v8_lvt W12/L2) is 10 uA nominal; the beta multiplier holds gm, not current, so the current rises at ss/85 C (lower mobility) and falls at ff/-40 C; the op-amp's budget (opamp_idd_ua <= 420 uA with 40 units) allows +25 %, its slew and GBW need >= -20 %"
row bias_start_ua "-" {in 8 12.5} uA bias_dc ci \
    "added: after a 0 -> VDD ramp in 10 us from all nodes at 0 V the start-up (MS1-MS3) must leave the zero-current state: the unit current at 20 us within the same window as at DC"
