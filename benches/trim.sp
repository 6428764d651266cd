* trim bench: pulsegen's 16 trim codes at vctrl 0 V, into 50 ohm and 1 pF
* written by imatun.benches from sizing/pulsegen.json, do not edit
* a tight reltol keeps the impulse's edges fine while the quiet half periods take long steps
.option reltol=1e-4
vsupply vdd 0 {vdd}
vphase phase 0 pulse(0 1 2e-09 5e-11 5e-11 4.995e-08 1e-07)
bclk clk 0 v = v(vdd) * v(phase)
vvctrl vctrl 0 0
vbit0 bit0 0 pwl(0 0 4.22e-07 0 4.23e-07 1 7.22e-07 1 7.23e-07 0 1.022e-06 0 1.023e-06 1 1.322e-06 1 1.323e-06 0 1.622e-06 0 1.623e-06 1 1.922e-06 1 1.923e-06 0 2.222e-06 0 2.223e-06 1 2.522e-06 1 2.523e-06 0 2.822e-06 0 2.823e-06 1 3.122e-06 1 3.123e-06 0 3.422e-06 0 3.423e-06 1 3.722e-06 1 3.723e-06 0 4.022e-06 0 4.023e-06 1 4.322e-06 1 4.323e-06 0 4.622e-06 0 4.623e-06 1)
btrim0 trim0 0 v = v(vdd) * v(bit0)
vbit1 bit1 0 pwl(0 0 7.22e-07 0 7.23e-07 1 1.322e-06 1 1.323e-06 0 1.922e-06 0 1.923e-06 1 2.522e-06 1 2.523e-06 0 3.122e-06 0 3.123e-06 1 3.722e-06 1 3.723e-06 0 4.322e-06 0 4.323e-06 1)
btrim1 trim1 0 v = v(vdd) * v(bit1)
vbit2 bit2 0 pwl(0 0 1.322e-06 0 1.323e-06 1 2.522e-06 1 2.523e-06 0 3.722e-06 0 3.723e-06 1)
btrim2 trim2 0 v = v(vdd) * v(bit2)
vbit3 bit3 0 pwl(0 0 2.522e-06 0 2.523e-06 1)
btrim3 trim3 0 v = v(vdd) * v(bit3)
xdut clk vctrl trim0 trim1 trim2 trim3 out mono vdd 0 pulsegen
* short steps near each rising clock edge, long ones in the quiet rest of the period
vruler ruler 0 pwl(0 0 1.5e-09 0 1.7e-09 1 1.9e-09 0 2.1e-09 1 2.3e-09 0 2.5e-09 1 2.7e-09 0
+ 2.9e-09 1 3.1e-09 0 3.3e-09 1 3.5e-09 0 3.7e-09 1 3.9e-09 0 4.1e-09 1 4.3e-09 0
+ 4.5e-09 1 4.7e-09 0 4.9e-09 1 5.1e-09 0 5.3e-09 1 5.5e-09 0 5.7e-09 1 5.9e-09 0
+ 6.1e-09 1 6.3e-09 0 6.5e-09 1 6.7e-09 0 6.9e-09 1 7.1e-09 0 7.3e-09 1 7.5e-09 0
+ 7.7e-09 1 7.9e-09 0 8.1e-09 1 8.3e-09 0 8.5e-09 1 8.7e-09 0 8.9e-09 1 9.1e-09 0
+ 9.3e-09 1 9.5e-09 0 9.7e-09 1 9.9e-09 0 1e-07 0) r=0
rruler ruler 0 1k
rout out 0 50
cout out 0 1e-12
rmono mono 0 50
cmono mono 0 1e-12
.control
tran 1e-11 5.002e-06 0 2e-09
wrdata trim.txt v(out)
.endc
.end
