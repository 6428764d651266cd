# pulsegen sizing

Made by `imatun size pulsegen --spec specs/pulsegen.toml --vdd 1.2 --corners tt,ss,ff`. The sizes are from equations only: the starved-delay equation
tS = CL (VDD/2) / I with leg currents and node capacitances from DC and 10 MHz AC ngspice runs
on the schematic devices. No optimiser has refined them and no transient was run to set them.
The starved node's load is made smaller by the wiring that extraction of the laid-out cell
puts on the starved, tail and keeper nodes, so CL below is the schematic's share alone, and the
predicted tA and planned widths are the schematic's. Extraction adds about a tenth to tA, as the
characterisation of the central cells after extraction shows.
The delay cell's bias pin is fed, as in the benches, by 2 uA into a diode of
4 unit devices. The reference path is not built yet, so tB and every width below
are a plan: a replica starved stage of 28 unit devices on the same node capacitance,
and five inverters instead of two.

## Devices

| cell | device | model | w (um) | l (um) | count |
|---|---|---|---|---|---|
| pulsegen_delay | pullup | pfet_01v8_lvt | 1 | 0.35 | 1 |
| pulsegen_delay | switch | nfet_01v8_lvt | 1 | 0.15 | 1 |
| pulsegen_delay | keeper | pfet_01v8_lvt | 1 | 0.35 | 1 |
| pulsegen_delay | clamp | nfet_01v8_lvt | 1 | 0.15 | 1 |
| pulsegen_delay | load | nfet_01v8_lvt | 2.5 | 1 | 1 |
| pulsegen_delay | decap | nfet_01v8_lvt | 5 | 4.55 | 4 |
| pulsegen_delay | vctrl | nfet_01v8_lvt | 0.42 | 0.63 | 1 |
| pulsegen_delay | base | nfet_01v8_lvt | 0.5 | 1 | 30 |
| pulsegen_delay | trim_unit | nfet_01v8_lvt | 0.5 | 1 | 1 |
| pulsegen_delay | trim_switch | nfet_01v8_lvt | 0.5 | 0.15 | 1 |
| pulsegen_delay | inv1_p | pfet_01v8_lvt | 3.18 | 0.35 | 3 |
| pulsegen_delay | inv1_n | nfet_01v8_lvt | 2.51 | 0.15 | 1 |
| pulsegen_delay | inv2_p | pfet_01v8_lvt | 3.35 | 0.35 | 4 |
| pulsegen_delay | inv2_n | nfet_01v8_lvt | 3.52 | 0.15 | 1 |
| pulsegen_nor | pb | pfet_01v8_lvt | 3.89 | 0.35 | 4 |
| pulsegen_nor | pa | pfet_01v8_lvt | 3.89 | 0.35 | 4 |
| pulsegen_nor | na | nfet_01v8_lvt | 2.68 | 0.35 | 2 |
| pulsegen_nor | nb | nfet_01v8_lvt | 2.68 | 0.35 | 2 |

Each trim leg k holds 2^k unit devices and 2^k unit switches.
The trim point is vctrl = 0.644 V at code 7.

## Leg currents

Legs drain at VDD/4. The unit leg is trim0 alone, switch included.

| corner | base (uA) | unit (uA) | vctrl 0 (uA) | vctrl VDD/2 (uA) | vctrl VDD (uA) | CL (fF) |
|---|---|---|---|---|---|---|
| tt -40 C | 13.93 | 0.45 | 0.00 | 0.62 | 28.39 | 32.6 |
| tt 27 C | 14.20 | 0.46 | 0.00 | 1.15 | 22.51 | 34.8 |
| tt 85 C | 14.35 | 0.47 | 0.00 | 1.58 | 18.98 | 38.4 |
| ss -40 C | 13.90 | 0.45 | 0.00 | 0.30 | 22.92 | 32.0 |
| ss 27 C | 14.16 | 0.46 | 0.00 | 0.66 | 18.31 | 32.6 |
| ss 85 C | 14.31 | 0.46 | 0.00 | 0.99 | 15.52 | 34.8 |
| ff -40 C | 13.98 | 0.46 | 0.00 | 1.18 | 34.42 | 34.4 |
| ff 27 C | 14.25 | 0.47 | 0.00 | 1.89 | 27.11 | 39.0 |
| ff 85 C | 14.41 | 0.47 | 0.00 | 2.42 | 22.78 | 42.5 |

## Predicted tA

tA runs from the clock's rising edge to A falling, the starved delay plus two inverters.

| corner | code 0, vctrl 0 (ns) | code 15, vctrl 0 (ns) | code 0, vctrl VDD (ns) | code 15, vctrl VDD (ns) | trim point (ns) |
|---|---|---|---|---|---|
| tt -40 C | 1.465 | 1.004 | 0.522 | 0.458 | 1.123 |
| tt 27 C | 1.543 | 1.061 | 0.641 | 0.550 | 1.150 |
| tt 85 C | 1.681 | 1.156 | 0.768 | 0.648 | 1.227 |
| ss -40 C | 1.442 | 0.989 | 0.581 | 0.500 | 1.141 |
| ss 27 C | 1.458 | 1.006 | 0.678 | 0.573 | 1.129 |
| ss 85 C | 1.547 | 1.070 | 0.786 | 0.654 | 1.179 |
| ff -40 C | 1.535 | 1.049 | 0.485 | 0.432 | 1.121 |
| ff 27 C | 1.706 | 1.167 | 0.630 | 0.549 | 1.205 |
| ff 85 C | 1.840 | 1.258 | 0.755 | 0.646 | 1.272 |

## Planned widths and the tuning ratio

s, the slow-to-fast ratio of the base leg's starved delay over these corners, is 1.282.
Design-review R1 asks that widest over narrowest be at least 3 s at every corner.

| corner | tB planned (ns) | narrowest (ns) | widest (ns) | at trim point (ns) | trim step (ns) | ratio | R1 |
|---|---|---|---|---|---|---|---|
| tt -40 C | 1.655 | 0.189 | 1.197 | 0.532 | 0.027 | 6.32 | met |
| tt 27 C | 1.756 | 0.213 | 1.205 | 0.606 | 0.026 | 5.67 | met |
| tt 85 C | 1.912 | 0.231 | 1.264 | 0.685 | 0.027 | 5.48 | met |
| ss -40 C | 1.628 | 0.187 | 1.129 | 0.488 | 0.028 | 6.04 | met |
| ss 27 C | 1.670 | 0.213 | 1.097 | 0.541 | 0.027 | 5.16 | met |
| ss 85 C | 1.780 | 0.233 | 1.125 | 0.601 | 0.027 | 4.83 | met |
| ff -40 C | 1.728 | 0.193 | 1.296 | 0.607 | 0.026 | 6.72 | met |
| ff 27 C | 1.921 | 0.215 | 1.372 | 0.716 | 0.026 | 6.40 | met |
| ff 85 C | 2.070 | 0.230 | 1.424 | 0.798 | 0.027 | 6.19 | met |

R1 is met at every corner.

## Planned resistor bias

The bias cell is not built. For the plan's res_high_po into a diode of unit devices, the probe run gives
these currents, with the kit's nominal resistor at each process corner.

| corner | current (uA) |
|---|---|
| tt -40 C | 29.11 |
| tt 27 C | 28.41 |
| tt 85 C | 27.77 |
| ss -40 C | 27.21 |
| ss 27 C | 26.49 |
| ss 85 C | 25.86 |
| ff -40 C | 30.79 |
| ff 27 C | 30.13 |
| ff 85 C | 29.49 |

The spread is 1.19 from least to most.
