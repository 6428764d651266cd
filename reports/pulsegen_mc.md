# pulsegen mismatch

Mismatch samples of signoff's extracted top cell (`signoff extract signoff/pulsegen.toml pulsegen`,
wiring capacitance only), drawn by the kit's mismatch models with one fixed seed a sample, the
same seed at every corner of a sample. Each sample runs the trim bench's 16 codes at tt, 27 C and
at ff -40 C, R and C low and is trimmed on its own with the trim lookup, and it runs the range
bench (codes 0 and 15 at vctrl 0, VDD/2 and VDD) at ss 85 C, R and C high and at ff -40 C, R and
C low. Sections made at commit 0021571 or later take every figure in periodic steady state, a
clock period after at least four whole ones, and their settle columns give its change from the
period before. Earlier sections took the first period after the operating point. The limits are
the specification's. One ngspice thread a run.

## 40 samples, seeds 7 to 46

Made by `imatun mc pulsegen --runs 40 --seed 7` at commit 0021571, 4 workers, 2070 s for the samples.

| trim at | code without mismatch | mean trimmed FWHM (ns) | sigma (ns) | least (ns), seed | greatest (ns), seed | codes chosen | samples above code 7 | samples out of reach | samples outside the limits | largest settle (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6 | 0.800 | 0.0191 | 0.771, 17 | 0.829, 22 | 4 to 7 | 0 | 0 | 0 | 0.264 |
| ff_cold | 9 | 0.804 | 0.0101 | 0.781, 36 | 0.819, 22 | 7 to 10 | 34 | 0 | 0 | 0.100 |

Untrimmed, at code 6 (the code that tt picks without mismatch), the width spreads by
sigma_W = 0.0457 ns over the samples at tt, 27 C, about a mean of 0.827 ns. The
Pelgrom estimate at that code, from the legs' and the sense stage's mismatch draws (the study's hand
estimate, which leaves out the rest of the starved stage), is 0.0137 ns.

| range at | figure | limit | without mismatch | worst (seed) | mean | sigma | samples that miss |
|---|---|---|---|---|---|---|---|
| ss_hot | narrowest FWHM (ns) | at most 0.5 | 0.387 | 100.000 (12) | 17.848 | 37.837 | 15 |
| ss_hot | largest settle (%) | none | 0.012 | 1.547 (45) | 0.111 | 0.270 | 0 |
| ss_hot | lowest peak (V) | at least 0.25 | 0.357 | 0.000 (16) | 0.285 | 0.134 | 8 |
| ss_hot | impulse count in a whole period | exactly 1 | 1 | 1 (7) | 1 | 0.000 | 0 |
| ff_cold | narrowest FWHM (ns) | at most 0.5 | 0.286 | 0.401 (27) | 0.294 | 0.058 | 0 |
| ff_cold | largest settle (%) | none | 0.026 | 0.075 (40) | 0.015 | 0.022 | 0 |
| ff_cold | lowest peak (V) | at least 0.25 | 0.449 | 0.211 (15) | 0.434 | 0.053 | 2 |
| ff_cold | impulse count in a whole period | exactly 1 | 1 | 1 (7) | 1 | 0.000 | 0 |

At ss_hot, 3 sigma of the narrowest FWHM over the samples is 113.510 ns against the 0.113 ns between the limit and the figure without mismatch, and 3 sigma of the lowest peak is 0.403 V against 0.107 V.
At ff_cold, 3 sigma of the narrowest FWHM over the samples is 0.175 ns against the 0.214 ns between the limit and the figure without mismatch, and 3 sigma of the lowest peak is 0.158 V against 0.199 V.

## 400 samples, seeds 7 to 406

Made by `imatun mc pulsegen --runs 400 --seed 7` at commit 52a786b, 6 workers, 4717 s for the samples.

| trim at | code without mismatch | mean trimmed FWHM (ns) | sigma (ns) | least (ns), seed | greatest (ns), seed | codes chosen | samples above code 7 | samples outside the limits |
|---|---|---|---|---|---|---|---|---|
| tt | 5 | 0.800 | 0.0201 | 0.761, 169 | 0.837, 363 | 2 to 7 | 0 | 0 |
| ff_cold | 7 | 0.801 | 0.0136 | 0.776, 185 | 0.826, 353 | 5 to 11 | 183 | 0 |

Untrimmed, at code 5 (the code that tt picks without mismatch), the width spreads by
sigma_W = 0.0632 ns over the samples at tt, 27 C, about a mean of 0.822 ns. The
Pelgrom estimate at that code, from the legs' and the sense stage's mismatch draws (the study's hand
estimate, which leaves out the rest of the starved stage), is 0.0153 ns.

| range at | figure | limit | without mismatch | worst (seed) | mean | sigma | samples that miss |
|---|---|---|---|---|---|---|---|
| ss_hot | narrowest FWHM (ns) | at most 0.5 | 0.419 | 0.798 (53) | 0.390 | 0.157 | 102 |
| ss_hot | lowest peak (V) | at least 0.25 | 0.360 | 0.000 (329) | 0.281 | 0.139 | 91 |
| ss_hot | impulse count in a whole period | exactly 1 | 1 | 2 (99) | 1 | 0.122 | 6 |
| ff_cold | narrowest FWHM (ns) | at most 0.5 | 0.302 | 0.503 (53) | 0.292 | 0.090 | 1 |
| ff_cold | lowest peak (V) | at least 0.25 | 0.448 | 0.000 (164) | 0.402 | 0.125 | 43 |
| ff_cold | impulse count in a whole period | exactly 1 | 1 | 2 (164) | 1 | 0.050 | 1 |

At ss_hot, 3 sigma of the narrowest FWHM over the samples is 0.470 ns against the 0.081 ns between the limit and the figure without mismatch, and 3 sigma of the lowest peak is 0.418 V against 0.110 V.
At ff_cold, 3 sigma of the narrowest FWHM over the samples is 0.269 ns against the 0.198 ns between the limit and the figure without mismatch, and 3 sigma of the lowest peak is 0.375 V against 0.198 V.
