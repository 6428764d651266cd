# pulsegen trim

Made by `imatun trim pulsegen --target-fwhm 0.8n --corners all` at commit 7d09f2e, on signoff's extracted netlist of the top cell
(`signoff extract signoff/pulsegen.toml pulsegen`, wiring capacitance only). Each corner runs the 16 codes at VCTRL_TRIM in one
transient, every code in periodic steady state, with the 50 ohm and 1 pF loads on
`out` and `mono`. The lookup picks the code whose FWHM at the load is nearest 0.8 ns,
the narrower one on a tie. `trim/pulsegen.csv` holds every code's width.

| corner | chosen code | trimmed FWHM (ns) | error (ns) | code 0 (ns) | code 15 (ns) | largest step (ns) | least step (ns) |
|---|---|---|---|---|---|---|---|
| tt -40 C | 6 | 0.814 | +0.014 | 0.372 | 1.188 | 0.118 | 0.034 |
| tt 27 C | 5 | 0.822 | +0.022 | 0.413 | 1.262 | 0.126 | 0.034 |
| tt 85 C | 4 | 0.809 | +0.009 | 0.439 | 1.331 | 0.132 | 0.036 |
| ss -40 C, R and C high | 5 | 0.824 | +0.024 | 0.393 | 1.295 | 0.118 | 0.036 |
| ss 27 C, R and C high | 4 | 0.828 | +0.028 | 0.438 | 1.378 | 0.133 | 0.038 |
| ss 85 C, R and C high | 3 | 0.810 | +0.010 | 0.474 | 1.458 | 0.142 | 0.040 |
| ff -40 C, R and C low | 7 | 0.782 | -0.018 | 0.352 | 1.065 | 0.102 | 0.029 |
| ff 27 C, R and C low | 6 | 0.790 | -0.010 | 0.380 | 1.128 | 0.111 | 0.031 |
| ff 85 C, R and C low | 5 | 0.779 | -0.021 | 0.392 | 1.180 | 0.119 | 0.032 |

The largest error after trim is +0.028 ns at ss 27 C, R and C high. 9 of the
9 corners trim into the specification's 0.72 to 0.88 ns. A least step
below zero would mean that the width does not rise with the code there.

The chosen codes run from 3 to 7, so no corner sets trim3, the MSB.

The largest step between neighbouring codes is 0.142 ns, from code 0 to 1 at ss 85 C, R and C high,
against the plan's step budget of 0.1 ns (second plan review, case 2). At some corner a step is larger than the one before it.
Beside the chosen code the step is at most 0.085 ns
(at ss 85 C, R and C high), and half of it bounds the error after trim.
