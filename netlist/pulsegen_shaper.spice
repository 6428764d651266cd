* pulsegen_shaper: written by imatun.netlist from sizing/pulsegen.json, do not edit
* sizes are plain numbers in um

.SUBCKT pulsegen_shaper
+ out mono vss 

xcs
+ mono out 
+ sky130_fd_pr__cap_mim_m3_1
+ w='22.21' l='22.21' mf='1' 

xr_hold_0
+ mono r_hold_1 vss 
+ sky130_fd_pr__res_high_po_0p69
+ l='9.5' mult='1' m='1' 

xr_hold_1
+ r_hold_1 vss vss 
+ sky130_fd_pr__res_high_po_0p69
+ l='9.5' mult='1' m='1' 

.ENDS
