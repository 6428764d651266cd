* pulsegen_bias: written by imatun.netlist from sizing/pulsegen.json, do not edit
* sizes are plain numbers in um

.SUBCKT pulsegen_bias
+ vbias vbp vdd vss 

xr_supply_0
+ vdd r_supply_1 vss 
+ sky130_fd_pr__res_high_po_0p69
+ l='13.24' mult='1' m='1' 

xr_supply_1
+ r_supply_1 r_supply_2 vss 
+ sky130_fd_pr__res_high_po_0p69
+ l='13.24' mult='1' m='1' 

xr_supply_2
+ r_supply_2 r_supply_3 vss 
+ sky130_fd_pr__res_high_po_0p69
+ l='13.24' mult='1' m='1' 

xr_supply_3
+ r_supply_3 r_supply_4 vss 
+ sky130_fd_pr__res_high_po_0p69
+ l='13.24' mult='1' m='1' 

xr_supply_4
+ r_supply_4 vbias vss 
+ sky130_fd_pr__res_high_po_0p69
+ l='13.24' mult='1' m='1' 

xdiode_0
+ vbias vbias vss vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1' l='4' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xdiode_1
+ vbias vbias vss vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1' l='4' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xdiode_2
+ vbias vbias vss vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1' l='4' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xdiode_3
+ vbias vbias vss vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1' l='4' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xdiode_4
+ vbias vbias vss vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1' l='4' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xdiode_5
+ vbias vbias vss vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1' l='4' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xdiode_6
+ vbias vbias vss vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1' l='4' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xdiode_7
+ vbias vbias vss vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1' l='4' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xdiode_8
+ vbias vbias vss vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1' l='4' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xdiode_9
+ vbias vbias vss vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1' l='4' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xdecap_0
+ vss vbias vss vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='5' l='5' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xdecap_1
+ vss vbias vss vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='5' l='5' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xdecap_2
+ vss vbias vss vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='5' l='5' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xdecap_3
+ vss vbias vss vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='5' l='5' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xcompare_0
+ g r vss vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1' l='4' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xcompare_1
+ g r vss vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1' l='4' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xcompare_load
+ g g vdd vdd 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='2' l='1' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmirror
+ h g vdd vdd 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='2' l='1' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xreference_0
+ h vbias vss vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1' l='4' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xreference_1
+ h vbias vss vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1' l='4' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xdrive
+ r h vdd vdd 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='8' l='0.5' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xshare
+ vbias h vdd vdd 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='8' l='0.5' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xr_share_0
+ r r_share_1 vss 
+ sky130_fd_pr__res_high_po_0p69
+ l='15.72' mult='1' m='1' 

xr_share_1
+ r_share_1 r_share_2 vss 
+ sky130_fd_pr__res_high_po_0p69
+ l='15.72' mult='1' m='1' 

xr_share_2
+ r_share_2 r_share_3 vss 
+ sky130_fd_pr__res_high_po_0p69
+ l='15.72' mult='1' m='1' 

xr_share_3
+ r_share_3 r_share_4 vss 
+ sky130_fd_pr__res_high_po_0p69
+ l='15.72' mult='1' m='1' 

xr_share_4
+ r_share_4 r_share_5 vss 
+ sky130_fd_pr__res_high_po_0p69
+ l='15.72' mult='1' m='1' 

xr_share_5
+ r_share_5 r_share_6 vss 
+ sky130_fd_pr__res_high_po_0p69
+ l='15.72' mult='1' m='1' 

xr_share_6
+ r_share_6 r_share_7 vss 
+ sky130_fd_pr__res_high_po_0p69
+ l='15.72' mult='1' m='1' 

xr_share_7
+ r_share_7 r_share_8 vss 
+ sky130_fd_pr__res_high_po_0p69
+ l='15.72' mult='1' m='1' 

xr_share_8
+ r_share_8 r_share_9 vss 
+ sky130_fd_pr__res_high_po_0p69
+ l='15.72' mult='1' m='1' 

xr_share_9
+ r_share_9 r_share_10 vss 
+ sky130_fd_pr__res_high_po_0p69
+ l='15.72' mult='1' m='1' 

xr_share_10
+ r_share_10 r_share_11 vss 
+ sky130_fd_pr__res_high_po_0p69
+ l='15.72' mult='1' m='1' 

xr_share_11
+ r_share_11 r_share_12 vss 
+ sky130_fd_pr__res_high_po_0p69
+ l='15.72' mult='1' m='1' 

xr_share_12
+ r_share_12 r_share_13 vss 
+ sky130_fd_pr__res_high_po_0p69
+ l='15.72' mult='1' m='1' 

xr_share_13
+ r_share_13 r_share_14 vss 
+ sky130_fd_pr__res_high_po_0p69
+ l='15.72' mult='1' m='1' 

xr_share_14
+ r_share_14 r_share_15 vss 
+ sky130_fd_pr__res_high_po_0p69
+ l='15.72' mult='1' m='1' 

xr_share_15
+ r_share_15 r_share_16 vss 
+ sky130_fd_pr__res_high_po_0p69
+ l='15.72' mult='1' m='1' 

xr_share_16
+ r_share_16 vss vss 
+ sky130_fd_pr__res_high_po_0p69
+ l='15.72' mult='1' m='1' 

xhold_0
+ vdd h vdd vdd 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='10' l='10' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xhold_1
+ vdd h vdd vdd 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='10' l='10' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xhold_2
+ vdd h vdd vdd 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='10' l='10' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xcopy_0
+ vbp vbias vss vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1' l='4' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xcopy_1
+ vbp vbias vss vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1' l='4' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xcopy_2
+ vbp vbias vss vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1' l='4' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xcopy_3
+ vbp vbias vss vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1' l='4' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xcopy_4
+ vbp vbias vss vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1' l='4' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xcopy_5
+ vbp vbias vss vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1' l='4' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xcopy_6
+ vbp vbias vss vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1' l='4' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xcopy_7
+ vbp vbias vss vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1' l='4' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xcopy_8
+ vbp vbias vss vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1' l='4' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xcopy_9
+ vbp vbias vss vss 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1' l='4' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xpdiode_0
+ vbp vbp vdd vdd 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='10' l='4' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xpdiode_1
+ vbp vbp vdd vdd 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='10' l='4' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xpdecap_0
+ vdd vbp vdd vdd 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='5' l='5' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xpdecap_1
+ vdd vbp vdd vdd 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='5' l='5' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

.ENDS
