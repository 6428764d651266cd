* cells bench: pulsegen_delay and pulsegen_nor, biased by pulsegen_bias
* written by imatun.benches from sizing/pulsegen.json, do not edit
.option reltol=1e-4
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2e-09 5e-11 5e-11 4.995e-08 1e-07)
xbias vbias vbp vdd 0 pulsegen_bias
* short steps near each rising clock edge, long ones in the quiet rest of the period
vruler ruler 0 pwl(0 0 1.5e-09 0 1.7e-09 1 1.9e-09 0 2.1e-09 1 2.3e-09 0 2.5e-09 1 2.7e-09 0
+ 2.9e-09 1 3.1e-09 0 3.3e-09 1 3.5e-09 0 3.7e-09 1 3.9e-09 0 4.1e-09 1 4.3e-09 0
+ 4.5e-09 1 4.7e-09 0 4.9e-09 1 5.1e-09 0 5.3e-09 1 5.5e-09 0 5.7e-09 1 5.9e-09 0
+ 6.1e-09 1 6.3e-09 0 6.5e-09 1 6.7e-09 0 6.9e-09 1 7.1e-09 0 7.3e-09 1 7.5e-09 0
+ 7.7e-09 1 7.9e-09 0 8.1e-09 1 8.3e-09 0 8.5e-09 1 8.7e-09 0 8.9e-09 1 9.1e-09 0
+ 9.3e-09 1 9.5e-09 0 9.7e-09 1 9.9e-09 0 1e-07 0) r=0
rruler ruler 0 1k

* delay cell at code 0, vctrl v0, into a NOR input
vvctrl_c0_v0 vctrl_c0_v0 0 {0*vdd}
vtrim0_c0_v0 trim0_c0_v0 0 {0*vdd}
vtrim1_c0_v0 trim1_c0_v0 0 {0*vdd}
vtrim2_c0_v0 trim2_c0_v0 0 {0*vdd}
vtrim3_c0_v0 trim3_c0_v0 0 {0*vdd}
xdelay_c0_v0 clk vctrl_c0_v0 vbias vbp trim0_c0_v0 trim1_c0_v0 trim2_c0_v0 trim3_c0_v0 a_c0_v0 vdd 0 pulsegen_delay
xload_c0_v0 a_c0_v0 0 c_c0_v0 vdd 0 pulsegen_nor

* delay cell at code 0, vctrl vdd, into a NOR input
vvctrl_c0_vdd vctrl_c0_vdd 0 {1*vdd}
vtrim0_c0_vdd trim0_c0_vdd 0 {0*vdd}
vtrim1_c0_vdd trim1_c0_vdd 0 {0*vdd}
vtrim2_c0_vdd trim2_c0_vdd 0 {0*vdd}
vtrim3_c0_vdd trim3_c0_vdd 0 {0*vdd}
xdelay_c0_vdd clk vctrl_c0_vdd vbias vbp trim0_c0_vdd trim1_c0_vdd trim2_c0_vdd trim3_c0_vdd a_c0_vdd vdd 0 pulsegen_delay
xload_c0_vdd a_c0_vdd 0 c_c0_vdd vdd 0 pulsegen_nor

* delay cell at code 15, vctrl v0, into a NOR input
vvctrl_c15_v0 vctrl_c15_v0 0 {0*vdd}
vtrim0_c15_v0 trim0_c15_v0 0 {1*vdd}
vtrim1_c15_v0 trim1_c15_v0 0 {1*vdd}
vtrim2_c15_v0 trim2_c15_v0 0 {1*vdd}
vtrim3_c15_v0 trim3_c15_v0 0 {1*vdd}
xdelay_c15_v0 clk vctrl_c15_v0 vbias vbp trim0_c15_v0 trim1_c15_v0 trim2_c15_v0 trim3_c15_v0 a_c15_v0 vdd 0 pulsegen_delay
xload_c15_v0 a_c15_v0 0 c_c15_v0 vdd 0 pulsegen_nor

* delay cell at code 15, vctrl vdd, into a NOR input
vvctrl_c15_vdd vctrl_c15_vdd 0 {1*vdd}
vtrim0_c15_vdd trim0_c15_vdd 0 {1*vdd}
vtrim1_c15_vdd trim1_c15_vdd 0 {1*vdd}
vtrim2_c15_vdd trim2_c15_vdd 0 {1*vdd}
vtrim3_c15_vdd trim3_c15_vdd 0 {1*vdd}
xdelay_c15_vdd clk vctrl_c15_vdd vbias vbp trim0_c15_vdd trim1_c15_vdd trim2_c15_vdd trim3_c15_vdd a_c15_vdd vdd 0 pulsegen_delay
xload_c15_vdd a_c15_vdd 0 c_c15_vdd vdd 0 pulsegen_nor

* NOR alone: a falls with b low, then b rises, into a pre-driver input
va na 0 pwl(0 {vdd} 2e-09 {vdd} 2.08e-09 0)
vb nb 0 pwl(0 0 4e-09 0 4.08e-09 {vdd})
xnor na nb nc vdd 0 pulsegen_nor
Xdrvn_0 nd nc 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Xdrvp_0 nd nc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35

.control
tran 1e-11 9.02e-07 0 2e-09
let vhalf = 0.5 * v(vdd)[0]
meas tran ta_c0_v0 trig v(clk) val=$&vhalf rise=1 td=8.01e-07 targ v(a_c0_v0) val=$&vhalf fall=1 td=8.01e-07
meas tran ta_c0_v0_before trig v(clk) val=$&vhalf rise=1 td=7.01e-07 targ v(a_c0_v0) val=$&vhalf fall=1 td=7.01e-07
let ta_c0_v0_ns = ta_c0_v0 * 1e9
print ta_c0_v0_ns
meas tran ta_c0_vdd trig v(clk) val=$&vhalf rise=1 td=8.01e-07 targ v(a_c0_vdd) val=$&vhalf fall=1 td=8.01e-07
meas tran ta_c0_vdd_before trig v(clk) val=$&vhalf rise=1 td=7.01e-07 targ v(a_c0_vdd) val=$&vhalf fall=1 td=7.01e-07
let ta_c0_vdd_ns = ta_c0_vdd * 1e9
print ta_c0_vdd_ns
meas tran ta_c15_v0 trig v(clk) val=$&vhalf rise=1 td=8.01e-07 targ v(a_c15_v0) val=$&vhalf fall=1 td=8.01e-07
meas tran ta_c15_v0_before trig v(clk) val=$&vhalf rise=1 td=7.01e-07 targ v(a_c15_v0) val=$&vhalf fall=1 td=7.01e-07
let ta_c15_v0_ns = ta_c15_v0 * 1e9
print ta_c15_v0_ns
meas tran ta_c15_vdd trig v(clk) val=$&vhalf rise=1 td=8.01e-07 targ v(a_c15_vdd) val=$&vhalf fall=1 td=8.01e-07
meas tran ta_c15_vdd_before trig v(clk) val=$&vhalf rise=1 td=7.01e-07 targ v(a_c15_vdd) val=$&vhalf fall=1 td=7.01e-07
let ta_c15_vdd_ns = ta_c15_vdd * 1e9
print ta_c15_vdd_ns
let settle_pct = 100 * max(max(abs(ta_c0_v0 / ta_c0_v0_before - 1), abs(ta_c0_vdd / ta_c0_vdd_before - 1)), max(abs(ta_c15_v0 / ta_c15_v0_before - 1), abs(ta_c15_vdd / ta_c15_vdd_before - 1)))
print settle_pct
let vhigh = 0.9 * v(vdd)[0]
let vlow = 0.1 * v(vdd)[0]
meas tran nor_rise trig v(nc) val=$&vlow rise=1 targ v(nc) val=$&vhigh rise=1
meas tran nor_fall trig v(nc) val=$&vhigh fall=1 targ v(nc) val=$&vlow fall=1
let nor_rise_ns = nor_rise * 1e9
let nor_fall_ns = nor_fall * 1e9
print nor_rise_ns
print nor_fall_ns
.endc
.end
