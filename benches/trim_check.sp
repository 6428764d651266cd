* trim cross-check: the 16 trim codes of the extracted pulsegen at tt, 27 C, in steady state, measured by ngspice alone
* Written by hand, apart from imatun. Run it from a folder that holds models.sp (the kit's tt section)
* and pulsegen.spice (signoff's extracted top cell); each code prints 'RESULT fwhm_cN width' in s.
.include models.sp
.include pulsegen.spice
.temp 27
.param vdd=1.2
.option reltol=1e-4

vsupply vdd 0 {vdd}
* the 10 MHz clock, first rising edge at 2 ns
vclk clk 0 pulse(0 {vdd} 2n 50p 50p 49.95n 100n)
* VCTRL_TRIM is 0 V in the sizing file
vvctrl vctrl 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
xdut clk vctrl trim0 trim1 trim2 trim3 out mono vdd 0 pulsegen
rout out 0 50
cout out 0 1p
rmono mono 0 50
cmono mono 0 1p

.control
let code = 0
while code < 16
  let high0 = 1.2 * (code % 2)
  let high1 = 1.2 * (floor(code / 2) % 2)
  let high2 = 1.2 * (floor(code / 4) % 2)
  let high3 = 1.2 * (floor(code / 8) % 2)
  alter vtrim0 dc = $&high0
  alter vtrim1 dc = $&high1
  alter vtrim2 dc = $&high2
  alter vtrim3 dc = $&high3
  * each code from its own operating point, steps of 0.2 ns at most; four whole periods pass
  tran 10p 502n 0 0.2n
  * the fifth period opens 0.5 ns before its rising edge at 402 ns
  meas tran top max v(out) from=401.5n to=501.5n
  let half = top / 2
  meas tran width trig v(out) val=$&half rise=1 td=401.5n targ v(out) val=$&half fall=1 td=401.5n
  echo RESULT fwhm_c$&code $&width
  let code = code + 1
end
.endc
.end
