* pulsegen: written by imatun.netlist from sizing/pulsegen.json, do not edit
* the top cell; each cell's subcircuit is in its own netlist

.SUBCKT pulsegen
+ clk vctrl trim0 trim1 trim2 trim3 out mono vdd vss
xbias
+ vbias vbp vdd vss
+ pulsegen_bias
xref
+ clk vbias vbp clkb b vdd vss
+ pulsegen_ref
xdelay
+ clkb vctrl vbias vbp trim0 trim1 trim2 trim3 a vdd vss
+ pulsegen_delay
xnor
+ a b c vdd vss
+ pulsegen_nor
xdriver
+ c out vdd vss
+ pulsegen_driver
xshaper
+ out mono vss
+ pulsegen_shaper
.ENDS
