# Where the width's mismatch comes from

Made by `python -m imatun.split` at commit ba3c9a2. The schematic clock split (bias, reference, delay cell
and NOR into the bench's driver input, with the extracted cells' wiring) runs at
tt 27 C with 24 mismatch seeds. In each set only the named cells draw mismatch; in
the others a local mismatch_factor of 0 turns the kit's mismatch off. The width is the NOR
output's at half supply, at the narrowest setting (code 0, vctrl 0) and at code 7.

| mismatch in | narrowest mean (ns) | narrowest sigma (ns) | trim code mean (ns) | trim code sigma (ns) |
|---|---|---|---|---|
| every cell | 0.308 | 0.0676 | 0.840 | 0.0520 |
| bias alone | 0.302 | 0.0056 | 0.826 | 0.0192 |
| reference alone | 0.311 | 0.0386 | 0.832 | 0.0388 |
| delay cell alone | 0.298 | 0.0518 | 0.840 | 0.0341 |
| NOR alone | 0.301 | 0.0018 | 0.830 | 0.0011 |

At the narrowest, the cells' sigmas added in quadrature give 0.0648 ns against 0.0676 ns with mismatch in every cell.

At the trim code, the cells' sigmas added in quadrature give 0.0551 ns against 0.0520 ns with mismatch in every cell.
