# Central cells after extraction

The delay cell and the NOR are characterised by the `cells` bench at the six sign-off corners, on
signoff's extracted netlists (wiring capacitance only) and on the schematic. In the bench each delay
cell drives a NOR input, as in the generator, and takes vbias and vbp from one `pulsegen_bias`. The
lone NOR sees an 80 ps fall on a and then an 80 ps rise on b, into a pre-driver input (nfet 4/0.15,
pfet 8/0.35). tA runs from the clock's rising edge, applied to the delay cell's own clock pin, to A falling.
It is taken in clock period 9, after 8 whole periods from the operating point.

Made by `python -m imatun.characterise`, which runs `signoff sim signoff/pulsegen.toml cells --corner C` with and
without `--schematic` for each corner, at commit b173019.

## tA, code 0, vctrl 0 (ns)

| corner | schematic | extracted | change |
|---|---|---|---|
| tt | 3.901 | 4.081 | +5 % |
| ss_cold | 4.052 | 4.277 | +6 % |
| ss_hot | 4.594 | 4.800 | +4 % |
| ff_cold | 3.271 | 3.424 | +5 % |
| ff_hot | 3.537 | 3.685 | +4 % |
| ss_cold_rclow | 3.224 | 3.402 | +6 % |

## tA, code 15, vctrl 0 (ns)

| corner | schematic | extracted | change |
|---|---|---|---|
| tt | 3.162 | 3.312 | +5 % |
| ss_cold | 3.258 | 3.443 | +6 % |
| ss_hot | 3.692 | 3.864 | +5 % |
| ff_cold | 2.653 | 2.779 | +5 % |
| ff_hot | 2.876 | 2.996 | +4 % |
| ss_cold_rclow | 2.609 | 2.759 | +6 % |

## tA, code 0, vctrl VDD (ns)

| corner | schematic | extracted | change |
|---|---|---|---|
| tt | 2.897 | 3.018 | +4 % |
| ss_cold | 2.949 | 3.097 | +5 % |
| ss_hot | 3.478 | 3.626 | +4 % |
| ff_cold | 2.353 | 2.448 | +4 % |
| ff_hot | 2.655 | 2.753 | +4 % |
| ss_cold_rclow | 2.486 | 2.610 | +5 % |

## tA, code 15, vctrl VDD (ns)

| corner | schematic | extracted | change |
|---|---|---|---|
| tt | 2.715 | 2.837 | +4 % |
| ss_cold | 2.778 | 2.927 | +5 % |
| ss_hot | 3.228 | 3.373 | +4 % |
| ff_cold | 2.230 | 2.328 | +4 % |
| ff_hot | 2.477 | 2.575 | +4 % |
| ss_cold_rclow | 2.339 | 2.463 | +5 % |

## NOR rise, 10 to 90 % (ns)

| corner | schematic | extracted | change |
|---|---|---|---|
| tt | 0.179 | 0.202 | +13 % |
| ss_cold | 0.179 | 0.212 | +19 % |
| ss_hot | 0.217 | 0.250 | +15 % |
| ff_cold | 0.138 | 0.158 | +14 % |
| ff_hot | 0.183 | 0.202 | +10 % |
| ss_cold_rclow | 0.179 | 0.212 | +19 % |

## NOR fall, 90 to 10 % (ns)

| corner | schematic | extracted | change |
|---|---|---|---|
| tt | 0.131 | 0.145 | +11 % |
| ss_cold | 0.096 | 0.110 | +14 % |
| ss_hot | 0.169 | 0.187 | +11 % |
| ff_cold | 0.094 | 0.106 | +12 % |
| ff_hot | 0.157 | 0.173 | +10 % |
| ss_cold_rclow | 0.096 | 0.110 | +14 % |
