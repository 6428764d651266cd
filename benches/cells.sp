* cells bench: pulsegen_delay and pulsegen_nor, biased by pulsegen_bias
* written by imatun.benches from sizing/pulsegen.json, do not edit
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2e-09 5e-11 5e-11 4.995e-08 1e-07)
xbias vbias vbp vdd 0 pulsegen_bias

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
tran 2p 1.1e-08
let vhalf = 0.5 * v(vdd)[0]
meas tran ta_c0_v0 trig v(clk) val=$&vhalf rise=1 targ v(a_c0_v0) val=$&vhalf fall=1
let ta_c0_v0_ns = ta_c0_v0 * 1e9
print ta_c0_v0_ns
meas tran ta_c0_vdd trig v(clk) val=$&vhalf rise=1 targ v(a_c0_vdd) val=$&vhalf fall=1
let ta_c0_vdd_ns = ta_c0_vdd * 1e9
print ta_c0_vdd_ns
meas tran ta_c15_v0 trig v(clk) val=$&vhalf rise=1 targ v(a_c15_v0) val=$&vhalf fall=1
let ta_c15_v0_ns = ta_c15_v0 * 1e9
print ta_c15_v0_ns
meas tran ta_c15_vdd trig v(clk) val=$&vhalf rise=1 targ v(a_c15_vdd) val=$&vhalf fall=1
let ta_c15_vdd_ns = ta_c15_vdd * 1e9
print ta_c15_vdd_ns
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
