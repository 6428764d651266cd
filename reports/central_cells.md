# Central cells after extraction

The delay cell and the NOR are characterised by the `cells` bench at the five sign-off corners, on
signoff's extracted netlists (wiring capacitance only) and on the schematic. In the bench each delay
cell drives a NOR input, as in the generator, and takes vbias and vbp from one `pulsegen_bias`. The
lone NOR sees an 80 ps fall on a and then an 80 ps rise on b, into a pre-driver input (nfet 4/0.15,
pfet 8/0.35). tA runs from the clock's rising edge, applied to the delay cell's own clock pin, to A falling.

Made by `python -m imatun.characterise`, which runs `signoff sim signoff/pulsegen.toml cells --corner C` with and
without `--schematic` for each corner, at commit 98e4720.

## tA, code 0, vctrl 0 (ns)

| corner | schematic | extracted | change |
|---|---|---|---|
| tt | 4.407 | 4.617 | +5 % |
| ss_cold | 4.541 | 4.796 | +6 % |
| ss_hot | 5.169 | 5.410 | +5 % |
| ff_cold | 3.667 | 3.849 | +5 % |
| ff_hot | 4.020 | 4.198 | +4 % |

## tA, code 15, vctrl 0 (ns)

| corner | schematic | extracted | change |
|---|---|---|---|
| tt | 3.552 | 3.723 | +5 % |
| ss_cold | 3.630 | 3.837 | +6 % |
| ss_hot | 4.165 | 4.362 | +5 % |
| ff_cold | 2.946 | 3.092 | +5 % |
| ff_hot | 3.238 | 3.380 | +4 % |

## tA, code 0, vctrl VDD (ns)

| corner | schematic | extracted | change |
|---|---|---|---|
| tt | 3.199 | 3.337 | +4 % |
| ss_cold | 3.224 | 3.388 | +5 % |
| ss_hot | 3.856 | 4.024 | +4 % |
| ff_cold | 2.571 | 2.681 | +4 % |
| ff_hot | 2.943 | 3.057 | +4 % |

## tA, code 15, vctrl VDD (ns)

| corner | schematic | extracted | change |
|---|---|---|---|
| tt | 3.016 | 3.155 | +5 % |
| ss_cold | 3.049 | 3.215 | +5 % |
| ss_hot | 3.596 | 3.761 | +5 % |
| ff_cold | 2.451 | 2.564 | +5 % |
| ff_hot | 2.764 | 2.879 | +4 % |

## NOR rise, 10 to 90 % (ns)

| corner | schematic | extracted | change |
|---|---|---|---|
| tt | 0.176 | 0.201 | +14 % |
| ss_cold | 0.178 | 0.212 | +19 % |
| ss_hot | 0.217 | 0.248 | +14 % |
| ff_cold | 0.137 | 0.156 | +14 % |
| ff_hot | 0.181 | 0.202 | +11 % |

## NOR fall, 90 to 10 % (ns)

| corner | schematic | extracted | change |
|---|---|---|---|
| tt | 0.130 | 0.144 | +11 % |
| ss_cold | 0.096 | 0.110 | +14 % |
| ss_hot | 0.167 | 0.186 | +11 % |
| ff_cold | 0.094 | 0.105 | +11 % |
| ff_hot | 0.157 | 0.172 | +10 % |
