# pulsegen trim

Made by `imatun trim pulsegen --target-fwhm 0.8n --corners all` at commit 516821f, on signoff's extracted netlist of the top cell
(`signoff extract signoff/pulsegen.toml pulsegen`, wiring capacitance only). Each corner runs the 16 codes at VCTRL_TRIM in one
ngspice process, every code from its own operating point, with the 50 ohm and 1 pF loads on
`out` and `mono`. The lookup picks the code whose FWHM at the load is nearest 0.8 ns,
the narrower one on a tie. `trim/pulsegen.csv` holds every code's width.

| corner | chosen code | trimmed FWHM (ns) | error (ns) | code 0 (ns) | code 15 (ns) | largest step (ns) | least step (ns) |
|---|---|---|---|---|---|---|---|
| tt -40 C | 6 | 0.814 | +0.014 | 0.319 | 1.219 | 0.128 | 0.035 |
| tt 27 C | 5 | 0.822 | +0.022 | 0.359 | 1.308 | 0.137 | 0.037 |
| tt 85 C | 4 | 0.813 | +0.013 | 0.389 | 1.395 | 0.148 | 0.039 |
| ss -40 C, R and C high | 5 | 0.817 | +0.017 | 0.329 | 1.336 | 0.135 | 0.040 |
| ss 27 C, R and C high | 4 | 0.822 | +0.022 | 0.378 | 1.443 | 0.150 | 0.041 |
| ss 85 C, R and C high | 3 | 0.804 | +0.004 | 0.419 | 1.544 | 0.163 | 0.043 |
| ff -40 C, R and C low | 7 | 0.781 | -0.019 | 0.302 | 1.085 | 0.112 | 0.031 |
| ff 27 C, R and C low | 6 | 0.789 | -0.011 | 0.326 | 1.154 | 0.123 | 0.032 |
| ff 85 C, R and C low | 5 | 0.792 | -0.008 | 0.346 | 1.234 | 0.135 | 0.033 |

The largest error after trim is +0.022 ns at tt 27 C. 9 of the
9 corners trim into the specification's 0.72 to 0.88 ns. A least step
below zero would mean that the width does not rise with the code there.

The chosen codes run from 3 to 7, so no corner sets trim3, the MSB.

The largest step between neighbouring codes is 0.163 ns, from code 0 to 1 at ss 85 C, R and C high,
against the plan's step budget of 0.1 ns (second plan review, case 2). At every corner each step is no larger than the one before it, as the 1/I law of the delay gives.
Beside the chosen code the step is at most 0.100 ns
(at ss 85 C, R and C high), and half of it bounds the error after trim.
