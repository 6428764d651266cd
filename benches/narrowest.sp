* narrowest bench: pulsegen at code 0 and vctrl 0, into 50 ohm and 1 pF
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
* short steps near each rising clock edge, long ones in the quiet rest of the period
vruler ruler 0 pwl(0 0 1.5e-09 0 1.7e-09 1 1.9e-09 0 2.1e-09 1 2.3e-09 0 2.5e-09 1 2.7e-09 0
+ 2.9e-09 1 3.1e-09 0 3.3e-09 1 3.5e-09 0 3.7e-09 1 3.9e-09 0 4.1e-09 1 4.3e-09 0
+ 4.5e-09 1 4.7e-09 0 4.9e-09 1 5.1e-09 0 5.3e-09 1 5.5e-09 0 5.7e-09 1 5.9e-09 0
+ 6.1e-09 1 6.3e-09 0 6.5e-09 1 6.7e-09 0 6.9e-09 1 7.1e-09 0 7.3e-09 1 7.5e-09 0
+ 7.7e-09 1 7.9e-09 0 8.1e-09 1 8.3e-09 0 8.5e-09 1 8.7e-09 0 8.9e-09 1 9.1e-09 0
+ 9.3e-09 1 9.5e-09 0 9.7e-09 1 9.9e-09 0 1e-07 0) r=0
rruler ruler 0 1k
rout out 0 50
cout out 0 1e-12
rmono mono 0 50
cmono mono 0 1e-12
.control
op
let supply = v(vdd)
set supply = $&supply
let level = 0 * $supply
alter vvctrl dc = $&level
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
tran 1e-11 5.02e-07 0 2e-09
wrdata narrowest.txt v(out) v(xdut.vbias) v(xdut.vbp)
.endc
.end
