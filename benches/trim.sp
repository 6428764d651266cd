* trim bench: pulsegen's 16 trim codes at vctrl 0 V, into 50 ohm and 1 pF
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
let supply = v(vdd)
set supply = $&supply
alter vvctrl dc = 0
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
tran 2p 1.05e-08 0 5e-11
wrdata trim_c00.txt v(out)
alter vtrim0 dc = $supply
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
tran 2p 1.05e-08 0 5e-11
wrdata trim_c01.txt v(out)
alter vtrim0 dc = 0
alter vtrim1 dc = $supply
alter vtrim2 dc = 0
alter vtrim3 dc = 0
tran 2p 1.05e-08 0 5e-11
wrdata trim_c02.txt v(out)
alter vtrim0 dc = $supply
alter vtrim1 dc = $supply
alter vtrim2 dc = 0
alter vtrim3 dc = 0
tran 2p 1.05e-08 0 5e-11
wrdata trim_c03.txt v(out)
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = $supply
alter vtrim3 dc = 0
tran 2p 1.05e-08 0 5e-11
wrdata trim_c04.txt v(out)
alter vtrim0 dc = $supply
alter vtrim1 dc = 0
alter vtrim2 dc = $supply
alter vtrim3 dc = 0
tran 2p 1.05e-08 0 5e-11
wrdata trim_c05.txt v(out)
alter vtrim0 dc = 0
alter vtrim1 dc = $supply
alter vtrim2 dc = $supply
alter vtrim3 dc = 0
tran 2p 1.05e-08 0 5e-11
wrdata trim_c06.txt v(out)
alter vtrim0 dc = $supply
alter vtrim1 dc = $supply
alter vtrim2 dc = $supply
alter vtrim3 dc = 0
tran 2p 1.05e-08 0 5e-11
wrdata trim_c07.txt v(out)
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = $supply
tran 2p 1.05e-08 0 5e-11
wrdata trim_c08.txt v(out)
alter vtrim0 dc = $supply
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = $supply
tran 2p 1.05e-08 0 5e-11
wrdata trim_c09.txt v(out)
alter vtrim0 dc = 0
alter vtrim1 dc = $supply
alter vtrim2 dc = 0
alter vtrim3 dc = $supply
tran 2p 1.05e-08 0 5e-11
wrdata trim_c10.txt v(out)
alter vtrim0 dc = $supply
alter vtrim1 dc = $supply
alter vtrim2 dc = 0
alter vtrim3 dc = $supply
tran 2p 1.05e-08 0 5e-11
wrdata trim_c11.txt v(out)
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = $supply
alter vtrim3 dc = $supply
tran 2p 1.05e-08 0 5e-11
wrdata trim_c12.txt v(out)
alter vtrim0 dc = $supply
alter vtrim1 dc = 0
alter vtrim2 dc = $supply
alter vtrim3 dc = $supply
tran 2p 1.05e-08 0 5e-11
wrdata trim_c13.txt v(out)
alter vtrim0 dc = 0
alter vtrim1 dc = $supply
alter vtrim2 dc = $supply
alter vtrim3 dc = $supply
tran 2p 1.05e-08 0 5e-11
wrdata trim_c14.txt v(out)
alter vtrim0 dc = $supply
alter vtrim1 dc = $supply
alter vtrim2 dc = $supply
alter vtrim3 dc = $supply
tran 2p 1.05e-08 0 5e-11
wrdata trim_c15.txt v(out)
.endc
.end
