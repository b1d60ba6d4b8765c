* print5: five runs printing vi_dc-shaped figures, as a Monte Carlo loop does
V1 a 0 0.25
R1 a 0 12.5k
.control
let run = 0
while run < 5
  op
  let vi_gm_us = abs(i(v1)) / 0.25 * 1e6 * (1 + run * 1e-3)
  let vi_fs_ua = abs(i(v1)) * 1e6
  let vi_lin_pct = 0.001
  let vi_match_pct = run * 0.1
  print vi_gm_us vi_fs_ua vi_lin_pct vi_match_pct
  let run = run + 1
end
.endc
.end
