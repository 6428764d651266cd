* pair bench: pulsegen_bias, pulsegen_ref, pulsegen_delay and pulsegen_nor
* written by imatun.benches from sizing/pulsegen.json, do not edit
.option reltol=1e-4
vvctrl_t vctrl_t 0 0
* short steps near each rising clock edge, long ones in the quiet rest of the period
vruler ruler 0 pwl(0 0 1.5e-09 0 1.7e-09 1 1.9e-09 0 2.1e-09 1 2.3e-09 0 2.5e-09 1 2.7e-09 0
+ 2.9e-09 1 3.1e-09 0 3.3e-09 1 3.5e-09 0 3.7e-09 1 3.9e-09 0 4.1e-09 1 4.3e-09 0
+ 4.5e-09 1 4.7e-09 0 4.9e-09 1 5.1e-09 0 5.3e-09 1 5.5e-09 0 5.7e-09 1 5.9e-09 0
+ 6.1e-09 1 6.3e-09 0 6.5e-09 1 6.7e-09 0 6.9e-09 1 7.1e-09 0 7.3e-09 1 7.5e-09 0
+ 7.7e-09 1 7.9e-09 0 8.1e-09 1 8.3e-09 0 8.5e-09 1 8.7e-09 0 8.9e-09 1 9.1e-09 0
+ 9.3e-09 1 9.5e-09 0 9.7e-09 1 9.9e-09 0 1e-07 0) r=0
rruler ruler 0 1k

* slowest: code 0, vctrl 0
vsup_s sup_s 0 {vdd}
vclk_s clk_s 0 pulse(0 {vdd} 2e-09 5e-11 5e-11 4.995e-08 1e-07)
xbias_s vbias_s vbp_s sup_s 0 pulsegen_bias
xref_s clk_s vbias_s vbp_s clkb_s b_s sup_s 0 pulsegen_ref
xdelay_s clkb_s 0 vbias_s vbp_s 0 0 0 0 a_s sup_s 0 pulsegen_delay
xnor_s a_s b_s c_s sup_s 0 pulsegen_nor
Xdrvn_s_0 d_s c_s 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Xdrvp_s_0 d_s c_s sup_s sup_s sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35

* fastest: code 15, vctrl at VDD
vsup_f sup_f 0 {vdd}
vclk_f clk_f 0 pulse(0 {vdd} 2e-09 5e-11 5e-11 4.995e-08 1e-07)
xbias_f vbias_f vbp_f sup_f 0 pulsegen_bias
xref_f clk_f vbias_f vbp_f clkb_f b_f sup_f 0 pulsegen_ref
xdelay_f clkb_f sup_f vbias_f vbp_f sup_f sup_f sup_f sup_f a_f sup_f 0 pulsegen_delay
xnor_f a_f b_f c_f sup_f 0 pulsegen_nor
Xdrvn_f_0 d_f c_f 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Xdrvp_f_0 d_f c_f sup_f sup_f sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35

* trim point: code 8, vctrl 0 V
vsup_t sup_t 0 {vdd}
vclk_t clk_t 0 pulse(0 {vdd} 2e-09 5e-11 5e-11 4.995e-08 1e-07)
xbias_t vbias_t vbp_t sup_t 0 pulsegen_bias
xref_t clk_t vbias_t vbp_t clkb_t b_t sup_t 0 pulsegen_ref
xdelay_t clkb_t vctrl_t vbias_t vbp_t 0 0 0 sup_t a_t sup_t 0 pulsegen_delay
xnor_t a_t b_t c_t sup_t 0 pulsegen_nor
Xdrvn_t_0 d_t c_t 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Xdrvp_t_0 d_t c_t sup_t sup_t sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35

.control
tran 1e-11 5.02e-07 0 2e-09
wrdata pair_period.txt v(c_s) v(c_f) v(c_t)
wrdata pair_edges.txt v(a_s) v(b_s) v(a_f) v(b_f) v(a_t) v(b_t)
.endc
.end
