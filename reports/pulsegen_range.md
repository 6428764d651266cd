# pulsegen at the load

The whole generator drives 50 ohm in parallel with 1 pF at `out` and at `mono`. The `range` bench
runs codes 0 and 15 with vctrl at 0, VDD/2 and VDD, each over one whole clock period from its
operating point, and gives the narrowest and widest FWHM at `out`, the lowest peak and the largest
impulse count of the six settings. The `supply` bench averages the VDD current over two whole periods
at the widest setting and at the narrowest and gives the larger. The `mono` bench takes the
monocycle at `mono` at the narrowest setting over one whole period.

Made by `python -m imatun.rangereport`, which runs `signoff sim signoff/pulsegen.toml range supply mono` on the
extracted cells and with `--schematic`, at commit a507c0c. The areas are from the last
`signoff run signoff/pulsegen.toml`.

## narrowest FWHM (ns)

Limit: at most 0.5.

| corner | schematic | extracted | extracted holds |
|---|---|---|---|
| tt | 0.413 | 0.359 | yes |
| ss_cold | 0.386 | 0.329 | yes |
| ss_hot | 0.484 | 0.419 | yes |
| ff_cold | 0.347 | 0.302 | yes |
| ff_hot | 0.395 | 0.346 | yes |

## widest FWHM (ns)

Limit: at least 1.2.

| corner | schematic | extracted | extracted holds |
|---|---|---|---|
| tt | 1.857 | 1.902 | yes |
| ss_cold | 1.936 | 1.988 | yes |
| ss_hot | 2.103 | 2.149 | yes |
| ff_cold | 1.622 | 1.671 | yes |
| ff_hot | 1.703 | 1.750 | yes |

## lowest peak (V)

Limit: at least 0.25.

| corner | schematic | extracted | extracted holds |
|---|---|---|---|
| tt | 0.401 | 0.400 | yes |
| ss_cold | 0.355 | 0.353 | yes |
| ss_hot | 0.363 | 0.360 | yes |
| ff_cold | 0.449 | 0.448 | yes |
| ff_hot | 0.446 | 0.442 | yes |

## impulse count

Limit: exactly 1.

| corner | schematic | extracted | extracted holds |
|---|---|---|---|
| tt | 1 | 1 | yes |
| ss_cold | 1 | 1 | yes |
| ss_hot | 1 | 1 | yes |
| ff_cold | 1 | 1 | yes |
| ff_hot | 1 | 1 | yes |

## average VDD current (mA)

Limit: at most 0.6.

| corner | schematic | extracted | extracted holds |
|---|---|---|---|
| tt | 0.319 | 0.326 | yes |
| ss_cold | 0.282 | 0.289 | yes |
| ss_hot | 0.296 | 0.302 | yes |
| ff_cold | 0.355 | 0.364 | yes |
| ff_hot | 0.383 | 0.391 | yes |

## monocycle net area (%)

Limit: at most 10.

| corner | schematic | extracted | extracted holds |
|---|---|---|---|
| tt | 2.8e-09 | 3.5e-08 | yes |
| ss_cold | 1.7e-09 | 8.6e-09 | yes |
| ss_hot | 4.9e-09 | 3.3e-09 | yes |
| ff_cold | 4e-09 | 6.7e-09 | yes |
| ff_hot | 5.7e-10 | 1.8e-08 | yes |

## monocycle 10 dB bandwidth (GHz)

Limit: none.

| corner | schematic | extracted | extracted holds |
|---|---|---|---|
| tt | 1.86 | 2.13 | yes |
| ss_cold | 1.97 | 2.29 | yes |
| ss_hot | 1.59 | 1.83 | yes |
| ff_cold | 2.21 | 2.55 | yes |
| ff_hot | 1.97 | 2.25 | yes |

## Area

| cell | area (um2) |
|---|---|
| pulsegen_bias | 3566 |
| pulsegen_ref | 2366 |
| pulsegen_delay | 1805 |
| pulsegen_nor | 209 |
| pulsegen_driver | 224 |
| pulsegen_shaper | 811 |
| pulsegen | 10420 |

The top cell's area limit is 20000 um2 (met).

## Output stage

The follower was tried against pfet pull-ups at L = 0.35 um with fingers of the follower's width,
each behind three inverters (the pfet needs an odd chain), on the schematic generator with the
shaper and loads, at the narrowest setting.

| output stage | output gate area (um2) | peak at ss -40 C, R and C high (V) | peak at ss 85 C, R and C high (V) | peak at ff -40 C, R and C low (V) |
|---|---|---|---|---|
| follower, as sized | 20.3 | 0.356 | 0.364 | 0.450 |
| pfet pull-up of as many fingers | 47.3 | 0.288 | 0.320 | 0.435 |
| pfet pull-up of twice the fingers | 94.5 | 0.494 | 0.544 | 0.705 |

The follower's lowest peak is 0.356 V against the aimed 0.30 V (reached). The pfet pull-up of twice the fingers gives a higher lowest peak, at 4.7 times the follower's gate area. The follower is kept, because it reaches the aim with the smallest output gate, and a larger output gate loads the pre-driver more.

## Wire resistance

The sign-off benches run on the top cell extracted with capacitance only. The narrowest setting
alone was run on both extractions of the top cell, the second with Magic's wire resistance.

| corner | FWHM, C only (ns) | FWHM, R and C (ns) | peak, C only (V) | peak, R and C (V) |
|---|---|---|---|---|
| tt | 0.359 | 0.311 | 0.400 | 0.361 |
| ss_cold | 0.329 | 0.262 | 0.353 | 0.279 |

