* vcdl: written by imatun.vcdl.cells from sizing/vcdl.json, do not edit
* a replica stage, 8 tap stages and a dummy stage on the last tap

.SUBCKT vcdl
+ in vline tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vdd vss
xreplica
+ in tap0 vline vdd vss
+ vcdl_stage
xstage1
+ tap0 tap1 vline vdd vss
+ vcdl_stage
xstage2
+ tap1 tap2 vline vdd vss
+ vcdl_stage
xstage3
+ tap2 tap3 vline vdd vss
+ vcdl_stage
xstage4
+ tap3 tap4 vline vdd vss
+ vcdl_stage
xstage5
+ tap4 tap5 vline vdd vss
+ vcdl_stage
xstage6
+ tap5 tap6 vline vdd vss
+ vcdl_stage
xstage7
+ tap6 tap7 vline vdd vss
+ vcdl_stage
xstage8
+ tap7 tap8 vline vdd vss
+ vcdl_stage
xdummy
+ tap8 dummy vline vdd vss
+ vcdl_stage
.ENDS
