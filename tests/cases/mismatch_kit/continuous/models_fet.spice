* a device whose delvto holds the corner's shift but no mismatch term
.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
.param  l = 1 w = 1
Msky130_fd_pr__nfet_01v8_lvt  d g s b nlowvt_model l = {l} w = {w}
+ delvto = {sw_vth0_sky130_fd_pr__nfet_01v8_lvt*(0.020*8/l+0.980)}
.ends sky130_fd_pr__nfet_01v8_lvt
