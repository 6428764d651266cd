* mismatch test cell: a pfet group of three, a lone nfet and a resistor

.SUBCKT cell
+ a b vdd vss 

xload_0
+ b a vdd vdd 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='2' l='0.5' nf='1' mult='1' m='1' 

xload_1
+ b a vdd vdd 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='2' l='0.5' nf='1' mult='1' m='1' 

xload_2
+ b a vdd vdd 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='2' l='0.5' nf='1' mult='1' m='1' 

xswitch
+ b a vss vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1' l='4' nf='1' mult='1' m='1' 

xr_0
+ a r_1 vss 
+ sky130_fd_pr__res_high_po_0p69
+ l='13.24' mult='1' m='1' 

.ENDS
