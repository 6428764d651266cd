* window check: the generator at code 0 and vctrl 0 with 3 fF more on the reference's starved node
* the test puts the corner's model lines and the cells with their wiring in place of the next two lines
* MODELS
* CELLS
.option reltol=1e-4
vsup sup 0 1.2
vclk clk 0 pulse(0 1.2 2n 50p 50p 49.95n 100n)
vvctrl vctrl 0 0
xbias vbias vbp sup 0 pulsegen_bias
xref clk vbias vbp clkb b sup 0 pulsegen_ref
xdelay clkb vctrl vbias vbp 0 0 0 0 a sup 0 pulsegen_delay
xnor a b c sup 0 pulsegen_nor
xdriver c out sup 0 pulsegen_driver
xshaper out mono 0 pulsegen_shaper
rout out 0 50
cout out 0 1p
rmono mono 0 50
cmono mono 0 1p
.tran 10p 302.5n 0 0.5n
* third clock period: its rising edge crosses half supply at 202.025 ns
.meas tran afall when v(a)=0.6 fall=1 td=202.025n
.meas tran brise when v(b)=0.6 rise=1 td=202.025n
.meas tran atob param='brise-afall'
.meas tran top max v(out) from=201.5n to=301.5n
.end
