* vddshift bench: pulsegen's 16 trim codes at three supplies, vctrl 0 V
* written by imatun.benches from sizing/pulsegen.json, do not edit
* a tight reltol keeps the impulse's edges fine while the quiet half periods take long steps
.option reltol=1e-4
vsupply vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2e-09 5e-11 5e-11 4.995e-08 1e-07)
vvctrl vctrl 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
xdut clk vctrl trim0 trim1 trim2 trim3 out mono vdd 0 pulsegen
rout out 0 50
cout out 0 1e-12
rmono mono 0 50
cmono mono 0 1e-12
.control
op
let nominal = v(vdd)
set nominal = $&nominal
alter vvctrl dc = 0
let level = 1 * $nominal
set level = $&level
alter vsupply dc = $level
alter @vclk[pulse] = [ 0 $level 2e-09 5e-11 5e-11 4.995e-08 1e-07 ]
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_nominal_c00.txt v(out)
alter vtrim0 dc = $level
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_nominal_c01.txt v(out)
alter vtrim0 dc = 0
alter vtrim1 dc = $level
alter vtrim2 dc = 0
alter vtrim3 dc = 0
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_nominal_c02.txt v(out)
alter vtrim0 dc = $level
alter vtrim1 dc = $level
alter vtrim2 dc = 0
alter vtrim3 dc = 0
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_nominal_c03.txt v(out)
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = $level
alter vtrim3 dc = 0
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_nominal_c04.txt v(out)
alter vtrim0 dc = $level
alter vtrim1 dc = 0
alter vtrim2 dc = $level
alter vtrim3 dc = 0
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_nominal_c05.txt v(out)
alter vtrim0 dc = 0
alter vtrim1 dc = $level
alter vtrim2 dc = $level
alter vtrim3 dc = 0
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_nominal_c06.txt v(out)
alter vtrim0 dc = $level
alter vtrim1 dc = $level
alter vtrim2 dc = $level
alter vtrim3 dc = 0
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_nominal_c07.txt v(out)
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = $level
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_nominal_c08.txt v(out)
alter vtrim0 dc = $level
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = $level
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_nominal_c09.txt v(out)
alter vtrim0 dc = 0
alter vtrim1 dc = $level
alter vtrim2 dc = 0
alter vtrim3 dc = $level
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_nominal_c10.txt v(out)
alter vtrim0 dc = $level
alter vtrim1 dc = $level
alter vtrim2 dc = 0
alter vtrim3 dc = $level
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_nominal_c11.txt v(out)
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = $level
alter vtrim3 dc = $level
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_nominal_c12.txt v(out)
alter vtrim0 dc = $level
alter vtrim1 dc = 0
alter vtrim2 dc = $level
alter vtrim3 dc = $level
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_nominal_c13.txt v(out)
alter vtrim0 dc = 0
alter vtrim1 dc = $level
alter vtrim2 dc = $level
alter vtrim3 dc = $level
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_nominal_c14.txt v(out)
alter vtrim0 dc = $level
alter vtrim1 dc = $level
alter vtrim2 dc = $level
alter vtrim3 dc = $level
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_nominal_c15.txt v(out)
let level = 0.95 * $nominal
set level = $&level
alter vsupply dc = $level
alter @vclk[pulse] = [ 0 $level 2e-09 5e-11 5e-11 4.995e-08 1e-07 ]
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_low_c00.txt v(out)
alter vtrim0 dc = $level
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_low_c01.txt v(out)
alter vtrim0 dc = 0
alter vtrim1 dc = $level
alter vtrim2 dc = 0
alter vtrim3 dc = 0
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_low_c02.txt v(out)
alter vtrim0 dc = $level
alter vtrim1 dc = $level
alter vtrim2 dc = 0
alter vtrim3 dc = 0
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_low_c03.txt v(out)
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = $level
alter vtrim3 dc = 0
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_low_c04.txt v(out)
alter vtrim0 dc = $level
alter vtrim1 dc = 0
alter vtrim2 dc = $level
alter vtrim3 dc = 0
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_low_c05.txt v(out)
alter vtrim0 dc = 0
alter vtrim1 dc = $level
alter vtrim2 dc = $level
alter vtrim3 dc = 0
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_low_c06.txt v(out)
alter vtrim0 dc = $level
alter vtrim1 dc = $level
alter vtrim2 dc = $level
alter vtrim3 dc = 0
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_low_c07.txt v(out)
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = $level
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_low_c08.txt v(out)
alter vtrim0 dc = $level
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = $level
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_low_c09.txt v(out)
alter vtrim0 dc = 0
alter vtrim1 dc = $level
alter vtrim2 dc = 0
alter vtrim3 dc = $level
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_low_c10.txt v(out)
alter vtrim0 dc = $level
alter vtrim1 dc = $level
alter vtrim2 dc = 0
alter vtrim3 dc = $level
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_low_c11.txt v(out)
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = $level
alter vtrim3 dc = $level
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_low_c12.txt v(out)
alter vtrim0 dc = $level
alter vtrim1 dc = 0
alter vtrim2 dc = $level
alter vtrim3 dc = $level
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_low_c13.txt v(out)
alter vtrim0 dc = 0
alter vtrim1 dc = $level
alter vtrim2 dc = $level
alter vtrim3 dc = $level
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_low_c14.txt v(out)
alter vtrim0 dc = $level
alter vtrim1 dc = $level
alter vtrim2 dc = $level
alter vtrim3 dc = $level
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_low_c15.txt v(out)
let level = 1.05 * $nominal
set level = $&level
alter vsupply dc = $level
alter @vclk[pulse] = [ 0 $level 2e-09 5e-11 5e-11 4.995e-08 1e-07 ]
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_high_c00.txt v(out)
alter vtrim0 dc = $level
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_high_c01.txt v(out)
alter vtrim0 dc = 0
alter vtrim1 dc = $level
alter vtrim2 dc = 0
alter vtrim3 dc = 0
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_high_c02.txt v(out)
alter vtrim0 dc = $level
alter vtrim1 dc = $level
alter vtrim2 dc = 0
alter vtrim3 dc = 0
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_high_c03.txt v(out)
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = $level
alter vtrim3 dc = 0
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_high_c04.txt v(out)
alter vtrim0 dc = $level
alter vtrim1 dc = 0
alter vtrim2 dc = $level
alter vtrim3 dc = 0
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_high_c05.txt v(out)
alter vtrim0 dc = 0
alter vtrim1 dc = $level
alter vtrim2 dc = $level
alter vtrim3 dc = 0
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_high_c06.txt v(out)
alter vtrim0 dc = $level
alter vtrim1 dc = $level
alter vtrim2 dc = $level
alter vtrim3 dc = 0
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_high_c07.txt v(out)
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = $level
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_high_c08.txt v(out)
alter vtrim0 dc = $level
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = $level
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_high_c09.txt v(out)
alter vtrim0 dc = 0
alter vtrim1 dc = $level
alter vtrim2 dc = 0
alter vtrim3 dc = $level
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_high_c10.txt v(out)
alter vtrim0 dc = $level
alter vtrim1 dc = $level
alter vtrim2 dc = 0
alter vtrim3 dc = $level
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_high_c11.txt v(out)
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = $level
alter vtrim3 dc = $level
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_high_c12.txt v(out)
alter vtrim0 dc = $level
alter vtrim1 dc = 0
alter vtrim2 dc = $level
alter vtrim3 dc = $level
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_high_c13.txt v(out)
alter vtrim0 dc = 0
alter vtrim1 dc = $level
alter vtrim2 dc = $level
alter vtrim3 dc = $level
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_high_c14.txt v(out)
alter vtrim0 dc = $level
alter vtrim1 dc = $level
alter vtrim2 dc = $level
alter vtrim3 dc = $level
tran 2p 1.05e-08 0 5e-11
wrdata vddshift_high_c15.txt v(out)
.endc
.end
