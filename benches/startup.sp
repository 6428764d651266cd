* startup bench: pulsegen_bias from a ramped supply
* written by imatun.benches from sizing/pulsegen.json, do not edit
vsup_dc sup_dc 0 {vdd}
xbias_dc vbias_dc vbp_dc sup_dc 0 pulsegen_bias
vsup_fast sup_fast 0 pwl(0 0 1e-08 {vdd})
xbias_fast vbias_fast vbp_fast sup_fast 0 pulsegen_bias
vsup_slow sup_slow 0 pwl(0 0 1e-05 {vdd})
xbias_slow vbias_slow vbp_slow sup_slow 0 pulsegen_bias
.control
op
let bias_current_ua = -i(vsup_dc) * 1e6
print bias_current_ua
tran 1n 1.51e-05
meas tran vbias_end_fast find v(vbias_fast) at=5.01e-06
meas tran vbias_op_fast find v(vbias_dc) at=5.01e-06
let vbias_fast_pct = 100 * abs(vbias_end_fast / vbias_op_fast - 1)
print vbias_fast_pct
meas tran vbp_end_fast find v(vbp_fast) at=5.01e-06
meas tran vbp_op_fast find v(vbp_dc) at=5.01e-06
let vbp_fast_pct = 100 * abs(vbp_end_fast / vbp_op_fast - 1)
print vbp_fast_pct
meas tran vbias_end_slow find v(vbias_slow) at=1.5e-05
meas tran vbias_op_slow find v(vbias_dc) at=1.5e-05
let vbias_slow_pct = 100 * abs(vbias_end_slow / vbias_op_slow - 1)
print vbias_slow_pct
meas tran vbp_end_slow find v(vbp_slow) at=1.5e-05
meas tran vbp_op_slow find v(vbp_dc) at=1.5e-05
let vbp_slow_pct = 100 * abs(vbp_end_slow / vbp_op_slow - 1)
print vbp_slow_pct
.endc
.end
