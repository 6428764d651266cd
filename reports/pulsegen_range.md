# pulsegen at the load

The whole generator drives 50 ohm in parallel with 1 pF at `out` and at `mono`. The `range` bench
runs codes 0 and 15 with vctrl at 0, VDD/2 and VDD, each from its operating point into periodic
steady state, and gives the narrowest and widest FWHM at `out`, the lowest peak and the largest
impulse count of the six settings over the fifth clock period. The `supply` bench averages the VDD
current over the fifth period at the widest setting and at the narrowest and gives the larger. The
`mono` bench takes the monocycle at `mono` at the narrowest setting over the fifth period.

Made by `python -m imatun.rangereport`, which runs `signoff sim signoff/pulsegen.toml range supply mono` on the
extracted cells and with `--schematic`, at commit 1decd6c. The areas are from the last
`signoff run signoff/pulsegen.toml`.

## narrowest FWHM (ns)

Limit: at most 0.5.

| corner | schematic | extracted | extracted holds |
|---|---|---|---|
| tt | 0.458 | 0.413 | yes |
| ss_cold | 0.432 | 0.393 | yes |
| ss_hot | 0.525 | 0.474 | yes |
| ff_cold | 0.388 | 0.352 | yes |
| ff_hot | 0.436 | 0.392 | yes |
| ss_cold_rclow | 0.377 | 0.337 | yes |

## widest FWHM (ns)

Limit: at least 1.2.

| corner | schematic | extracted | extracted holds |
|---|---|---|---|
| tt | 1.871 | 1.914 | yes |
| ss_cold | 2.001 | 2.056 | yes |
| ss_hot | 2.099 | 2.132 | yes |
| ff_cold | 1.657 | 1.696 | yes |
| ff_hot | 1.681 | 1.713 | yes |
| ss_cold_rclow | 1.500 | 1.534 | yes |

## lowest peak (V)

Limit: at least 0.25.

| corner | schematic | extracted | extracted holds |
|---|---|---|---|
| tt | 0.396 | 0.397 | yes |
| ss_cold | 0.351 | 0.353 | yes |
| ss_hot | 0.358 | 0.358 | yes |
| ff_cold | 0.443 | 0.444 | yes |
| ff_hot | 0.442 | 0.442 | yes |
| ss_cold_rclow | 0.352 | 0.349 | yes |

## impulse count

Limit: exactly 1.

| corner | schematic | extracted | extracted holds |
|---|---|---|---|
| tt | 1 | 1 | yes |
| ss_cold | 1 | 1 | yes |
| ss_hot | 1 | 1 | yes |
| ff_cold | 1 | 1 | yes |
| ff_hot | 1 | 1 | yes |
| ss_cold_rclow | 1 | 1 | yes |

## average VDD current (mA)

Limit: at most 0.6.

| corner | schematic | extracted | extracted holds |
|---|---|---|---|
| tt | 0.343 | 0.350 | yes |
| ss_cold | 0.310 | 0.318 | yes |
| ss_hot | 0.318 | 0.324 | yes |
| ff_cold | 0.379 | 0.388 | yes |
| ff_hot | 0.408 | 0.415 | yes |
| ss_cold_rclow | 0.306 | 0.313 | yes |

## monocycle net area (%)

Limit: at most 10.

| corner | schematic | extracted | extracted holds |
|---|---|---|---|
| tt | 0.002 | 0.0013 | yes |
| ss_cold | 0.0051 | 0.0012 | yes |
| ss_hot | 0.0052 | 0.0019 | yes |
| ff_cold | 0.0033 | 0.0024 | yes |
| ff_hot | 0.00074 | 0.0081 | yes |
| ss_cold_rclow | 0.0006 | 7.4e-05 | yes |

## monocycle 10 dB bandwidth (GHz)

Limit: none.

| corner | schematic | extracted | extracted holds |
|---|---|---|---|
| tt | 1.69 | 1.87 | yes |
| ss_cold | 1.77 | 1.94 | yes |
| ss_hot | 1.47 | 1.63 | yes |
| ff_cold | 1.99 | 2.20 | yes |
| ff_hot | 1.79 | 2.00 | yes |
| ss_cold_rclow | 2.02 | 2.24 | yes |

## Area

| cell | area (um2) |
|---|---|
| pulsegen_bias | 3735 |
| pulsegen_ref | 3632 |
| pulsegen_delay | 2583 |
| pulsegen_nor | 209 |
| pulsegen_driver | 224 |
| pulsegen_shaper | 811 |
| pulsegen | 14084 |

The top cell's area limit is 20000 um2 (met).

## Output stage

The follower was tried against pfet pull-ups at L = 0.35 um with fingers of the follower's width,
each behind three inverters (the pfet needs an odd chain), on the schematic generator with the
shaper and loads, at the narrowest setting. These are the driver sizing's own transients, which
measure the fifth clock period after the operating point, as the benches do.

| output stage | output gate area (um2) | peak at ss -40 C, R and C high (V) | peak at ss 85 C, R and C high (V) | peak at ff -40 C, R and C low (V) |
|---|---|---|---|---|
| follower, as sized | 20.3 | 0.352 | 0.358 | 0.442 |
| pfet pull-up of as many fingers | 47.3 | 0.283 | 0.310 | 0.429 |
| pfet pull-up of twice the fingers | 94.5 | 0.478 | 0.519 | 0.696 |

The follower's lowest peak is 0.352 V against the aimed 0.30 V (reached). The pfet pull-up of twice the fingers gives a higher lowest peak, at 4.7 times the follower's gate area. The follower is kept, because it reaches the aim with the smallest output gate, and a larger output gate loads the pre-driver more.

## Wire resistance

The sign-off benches run on the top cell extracted with capacitance only. The narrowest setting
alone was run on both extractions of the top cell, the second with Magic's wire resistance.

| corner | FWHM, C only (ns) | FWHM, R and C (ns) | peak, C only (V) | peak, R and C (V) |
|---|---|---|---|---|
| ss_hot | 0.474 | 0.400 | 0.358 | 0.316 |
| ss_cold | 0.393 | 0.301 | 0.353 | 0.260 |
| ff_cold | 0.352 | 0.297 | 0.444 | 0.403 |
| ss_cold_rclow | 0.337 | 0.183 | 0.349 | 0.032 |

With wire resistance the lowest peak at ss_cold_rclow is 0.032 V against at least 0.25 (0.349 V with capacitance only, which holds), so the capacitance-only sign-off passes a row that the extraction with resistance fails.

