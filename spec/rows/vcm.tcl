# Rows of the common-mode reference (blocks/vcm); same syntax as spec/table.tcl.
row vcm_v "-" {in 0.44 0.56} V vcm_dc ci \
    "added: docs/hand.md (hand sh) sets VCM = 0.5 V at 1.5 V: at VDD = 1.35 V the VCM-biased switch needs VCM <= 0.5 V for 0.2 V overdrive (hand: 0.45 V gives 0.26 V), and the pMOS input pair's tail keeps its headroom; VDD/3 gives 0.45..0.55 V over 1.35..1.65 V, +/-10 mV allowed for the divider's mismatch and ends"
row vcm_ratio_pct "-" {in -1 1} % vcm_dc ci \
    "added: VCM tracks VDD/3 within 1 % of VDD: the ratio comes from three identical res_xhigh_po units (matching, not sheet resistance), so it holds at every corner"
