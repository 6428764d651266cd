# Central cells after extraction

The delay cell and the NOR are characterised by the `cells` bench at the five sign-off corners, on
signoff's extracted netlists (wiring capacitance only) and on the schematic. In the bench each delay
cell drives a NOR input, as in the generator, and its vbias pin is fed by the sizing's bench current
into a diode of unit devices. The lone NOR sees an 80 ps fall on a and then an 80 ps rise on b, into a
pre-driver input (nfet 4/0.15, pfet 8/0.35). tA runs from the clock's rising edge to A falling.

Made by `python -m imatun.characterise`, which runs `signoff sim signoff/pulsegen.toml cells --corner C` with and
without `--schematic` for each corner, at commit 658f7ce.

## tA, code 0, vctrl 0 (ns)

| corner | schematic | extracted | change |
|---|---|---|---|
| tt | 1.808 | 1.992 | +10 % |
| ss_cold | 1.978 | 2.203 | +11 % |
| ss_hot | 1.789 | 1.981 | +11 % |
| ff_cold | 1.806 | 1.990 | +10 % |
| ff_hot | 1.898 | 2.071 | +9 % |

## tA, code 15, vctrl 0 (ns)

| corner | schematic | extracted | change |
|---|---|---|---|
| tt | 1.288 | 1.416 | +10 % |
| ss_cold | 1.358 | 1.518 | +12 % |
| ss_hot | 1.260 | 1.402 | +11 % |
| ff_cold | 1.281 | 1.406 | +10 % |
| ff_hot | 1.321 | 1.435 | +9 % |

## tA, code 0, vctrl VDD (ns)

| corner | schematic | extracted | change |
|---|---|---|---|
| tt | 0.828 | 0.898 | +8 % |
| ss_cold | 0.897 | 0.989 | +10 % |
| ss_hot | 0.980 | 1.080 | +10 % |
| ff_cold | 0.659 | 0.701 | +6 % |
| ff_hot | 0.786 | 0.837 | +7 % |

## tA, code 15, vctrl VDD (ns)

| corner | schematic | extracted | change |
|---|---|---|---|
| tt | 0.737 | 0.801 | +9 % |
| ss_cold | 0.790 | 0.873 | +10 % |
| ss_hot | 0.852 | 0.939 | +10 % |
| ff_cold | 0.604 | 0.645 | +7 % |
| ff_hot | 0.706 | 0.753 | +7 % |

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
