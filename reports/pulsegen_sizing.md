# pulsegen sizing

Made by `imatun size pulsegen --spec specs/pulsegen.toml --vdd 1.2 --corners tt,ss,ff`. The sizes are from equations only: the starved-delay equation
tS = CL (VDD/2) / I with leg currents and node capacitances from DC and 10 MHz AC ngspice runs
on the schematic devices. No optimiser has refined them and no transient was run to set them.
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
| pulsegen_delay | load | nfet_01v8_lvt | 4.12 | 1 | 1 |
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
The trim point is vctrl = 0.643 V at code 7.

## Leg currents

Legs drain at VDD/4. The unit leg is trim0 alone, switch included.

| corner | base (uA) | unit (uA) | vctrl 0 (uA) | vctrl VDD/2 (uA) | vctrl VDD (uA) | CL (fF) |
|---|---|---|---|---|---|---|
| tt -40 C | 13.93 | 0.45 | 0.00 | 0.62 | 28.39 | 45.3 |
| tt 27 C | 14.20 | 0.46 | 0.00 | 1.15 | 22.51 | 47.4 |
| tt 85 C | 14.35 | 0.47 | 0.00 | 1.58 | 18.98 | 50.8 |
| ss -40 C | 13.90 | 0.45 | 0.00 | 0.30 | 22.92 | 44.6 |
| ss 27 C | 14.16 | 0.46 | 0.00 | 0.66 | 18.31 | 45.1 |
| ss 85 C | 14.31 | 0.46 | 0.00 | 0.99 | 15.52 | 47.2 |
| ff -40 C | 13.98 | 0.46 | 0.00 | 1.18 | 34.42 | 47.1 |
| ff 27 C | 14.25 | 0.47 | 0.00 | 1.89 | 27.11 | 51.6 |
| ff 85 C | 14.41 | 0.47 | 0.00 | 2.42 | 22.78 | 55.1 |

## Predicted tA

tA runs from the clock's rising edge to A falling, the starved delay plus two inverters.

| corner | code 0, vctrl 0 (ns) | code 15, vctrl 0 (ns) | code 0, vctrl VDD (ns) | code 15, vctrl VDD (ns) | trim point (ns) |
|---|---|---|---|---|---|
| tt -40 C | 2.010 | 1.370 | 0.701 | 0.612 | 1.536 |
| tt 27 C | 2.073 | 1.417 | 0.846 | 0.723 | 1.539 |
| tt 85 C | 2.202 | 1.506 | 0.992 | 0.834 | 1.602 |
| ss -40 C | 1.984 | 1.355 | 0.786 | 0.673 | 1.566 |
| ss 27 C | 1.986 | 1.362 | 0.909 | 0.763 | 1.533 |
| ss 85 C | 2.066 | 1.420 | 1.035 | 0.856 | 1.568 |
| ff -40 C | 2.081 | 1.415 | 0.642 | 0.570 | 1.516 |
| ff 27 C | 2.237 | 1.523 | 0.813 | 0.705 | 1.576 |
| ff 85 C | 2.361 | 1.608 | 0.957 | 0.816 | 1.628 |

## Planned widths and the tuning ratio

s, the slow-to-fast ratio of the base leg's starved delay over these corners, is 1.200.
Design-review R1 asks that widest over narrowest be at least 3 s at every corner.

| corner | tB planned (ns) | narrowest (ns) | widest (ns) | at trim point (ns) | trim step (ns) | ratio | R1 |
|---|---|---|---|---|---|---|---|
| tt -40 C | 2.238 | 0.228 | 1.626 | 0.702 | 0.037 | 7.12 | met |
| tt 27 C | 2.323 | 0.250 | 1.600 | 0.784 | 0.036 | 6.39 | met |
| tt 85 C | 2.470 | 0.268 | 1.636 | 0.868 | 0.036 | 6.11 | met |
| ss -40 C | 2.210 | 0.226 | 1.537 | 0.644 | 0.039 | 6.82 | met |
| ss 27 C | 2.236 | 0.250 | 1.473 | 0.703 | 0.037 | 5.88 | met |
| ss 85 C | 2.336 | 0.270 | 1.479 | 0.768 | 0.037 | 5.48 | met |
| ff -40 C | 2.313 | 0.232 | 1.743 | 0.797 | 0.035 | 7.52 | met |
| ff 27 C | 2.489 | 0.252 | 1.784 | 0.914 | 0.035 | 7.07 | met |
| ff 85 C | 2.628 | 0.267 | 1.813 | 1.000 | 0.035 | 6.78 | met |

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
