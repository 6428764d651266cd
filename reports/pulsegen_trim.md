# pulsegen trim

Made by `imatun trim pulsegen --target-fwhm 0.8n --corners all` at commit b2201cf with uncommitted changes, on signoff's extracted netlist of the top cell
(`signoff extract signoff/pulsegen.toml pulsegen`, wiring capacitance only). Each corner runs the 16 codes at VCTRL_TRIM in one
transient, every code in periodic steady state, with the 50 ohm and 1 pF loads on
`out` and `mono`. The lookup picks the code whose FWHM at the load is nearest 0.8 ns,
the narrower one on a tie. `trim/pulsegen.csv` holds every code's width.

| corner | chosen code | trimmed FWHM (ns) | error (ns) | code 0 (ns) | code 15 (ns) | largest step (ns) | least step (ns) |
|---|---|---|---|---|---|---|---|
| tt -40 C | 7 | 0.810 | +0.010 | 0.301 | 1.141 | 0.113 | 0.035 |
| tt 27 C | 6 | 0.821 | +0.021 | 0.331 | 1.218 | 0.126 | 0.036 |
| tt 85 C | 5 | 0.817 | +0.017 | 0.350 | 1.293 | 0.139 | 0.036 |
| ss -40 C, R and C high | 6 | 0.822 | +0.022 | 0.303 | 1.251 | 0.118 | 0.037 |
| ss 27 C, R and C high | 4 | 0.768 | -0.032 | 0.349 | 1.356 | 0.136 | 0.039 |
| ss 85 C, R and C high | 4 | 0.840 | +0.040 | 0.387 | 1.456 | 0.153 | 0.042 |
| ff -40 C, R and C low | 9 | 0.819 | +0.019 | 0.286 | 1.023 | 0.106 | 0.030 |
| ff 27 C, R and C low | 7 | 0.780 | -0.020 | 0.304 | 1.075 | 0.113 | 0.030 |
| ff 85 C, R and C low | 7 | 0.821 | +0.021 | 0.308 | 1.130 | 0.125 | 0.031 |

The largest error after trim is +0.040 ns at ss 85 C, R and C high. 9 of the
9 corners trim into the specification's 0.72 to 0.88 ns. A least step
below zero would mean that the width does not rise with the code there.

The chosen codes run from 4 to 9, so trim3, the MSB, is high at ff -40 C, R and C low.

The largest step between neighbouring codes is 0.153 ns, from code 0 to 1 at ss 85 C, R and C high,
against the plan's step budget of 0.1 ns (second plan review, case 2). At some corner a step is larger than the one before it.
Beside the chosen code the step is at most 0.083 ns
(at ss 85 C, R and C high), and half of it bounds the error after trim.
