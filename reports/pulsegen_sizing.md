# pulsegen sizing

Made by `imatun size pulsegen --spec specs/pulsegen.toml --vdd 1.2 --corners tt,ss,ff`. The sizes are from equations only: the starved-delay equation
tS = CL (VDD/2) / I with leg currents and node capacitances from DC and 10 MHz AC ngspice runs
on the schematic devices. No optimiser has refined them and no transient was run to set them.
The delay cell's bias pin is fed, as in the benches, by 2 uA into a diode of
4 unit devices. The reference path is not built yet, so tB and every width below
are a plan: a replica starved stage of 24 unit devices on the same node capacitance,
and three inverters instead of two.

## Devices

| cell | device | model | w (um) | l (um) | count |
|---|---|---|---|---|---|
| pulsegen_delay | pullup | pfet_01v8_lvt | 1 | 0.35 | 1 |
| pulsegen_delay | switch | nfet_01v8_lvt | 1 | 0.15 | 1 |
| pulsegen_delay | keeper | pfet_01v8_lvt | 1 | 0.35 | 1 |
| pulsegen_delay | clamp | nfet_01v8_lvt | 1 | 0.15 | 1 |
| pulsegen_delay | load | nfet_01v8_lvt | 4.18 | 1 | 1 |
| pulsegen_delay | decap | nfet_01v8_lvt | 10 | 8.49 | 1 |
| pulsegen_delay | vctrl | nfet_01v8_lvt | 0.42 | 0.55 | 1 |
| pulsegen_delay | base | nfet_01v8_lvt | 0.5 | 1 | 27 |
| pulsegen_delay | trim_unit | nfet_01v8_lvt | 0.5 | 1 | 1 |
| pulsegen_delay | trim_switch | nfet_01v8_lvt | 0.5 | 0.15 | 1 |
| pulsegen_delay | inv1_p | pfet_01v8_lvt | 4.77 | 0.35 | 1 |
| pulsegen_delay | inv1_n | nfet_01v8_lvt | 1.26 | 0.15 | 1 |
| pulsegen_delay | inv2_p | pfet_01v8_lvt | 6.7 | 0.35 | 1 |
| pulsegen_delay | inv2_n | nfet_01v8_lvt | 1.76 | 0.15 | 1 |
| pulsegen_nor | pb | pfet_01v8_lvt | 3.89 | 0.35 | 2 |
| pulsegen_nor | pa | pfet_01v8_lvt | 3.89 | 0.35 | 2 |
| pulsegen_nor | na | nfet_01v8_lvt | 2.68 | 0.35 | 1 |
| pulsegen_nor | nb | nfet_01v8_lvt | 2.68 | 0.35 | 1 |

Each trim leg k holds 2^k unit devices and 2^k unit switches.
The trim point is vctrl = 0.628 V at code 7.

## Leg currents

Legs drain at VDD/4. The unit leg is trim0 alone, switch included.

| corner | base (uA) | unit (uA) | vctrl 0 (uA) | vctrl VDD/2 (uA) | vctrl VDD (uA) | CL (fF) |
|---|---|---|---|---|---|---|
| tt -40 C | 12.54 | 0.45 | 0.00 | 0.64 | 31.50 | 40.1 |
| tt 27 C | 12.78 | 0.46 | 0.00 | 1.22 | 25.10 | 40.6 |
| tt 85 C | 12.92 | 0.47 | 0.00 | 1.69 | 21.22 | 42.1 |
| ss -40 C | 12.51 | 0.45 | 0.00 | 0.30 | 25.21 | 39.6 |
| ss 27 C | 12.74 | 0.46 | 0.00 | 0.69 | 20.26 | 39.5 |
| ss 85 C | 12.88 | 0.46 | 0.00 | 1.04 | 17.19 | 40.1 |
| ff -40 C | 12.58 | 0.46 | 0.00 | 1.26 | 38.45 | 41.0 |
| ff 27 C | 12.83 | 0.47 | 0.00 | 2.06 | 30.44 | 42.8 |
| ff 85 C | 12.97 | 0.47 | 0.00 | 2.65 | 25.64 | 44.7 |

## Predicted tA

tA runs from the clock's rising edge to A falling, the starved delay plus two inverters.

| corner | code 0, vctrl 0 (ns) | code 15, vctrl 0 (ns) | code 0, vctrl VDD (ns) | code 15, vctrl VDD (ns) | trim point (ns) |
|---|---|---|---|---|---|
| tt -40 C | 1.973 | 1.299 | 0.602 | 0.529 | 1.485 |
| tt 27 C | 1.975 | 1.305 | 0.712 | 0.613 | 1.438 |
| tt 85 C | 2.030 | 1.344 | 0.815 | 0.690 | 1.444 |
| ss -40 C | 1.954 | 1.289 | 0.686 | 0.590 | 1.519 |
| ss 27 C | 1.932 | 1.281 | 0.791 | 0.667 | 1.466 |
| ss 85 C | 1.954 | 1.300 | 0.885 | 0.735 | 1.456 |
| ff -40 C | 2.012 | 1.322 | 0.538 | 0.481 | 1.440 |
| ff 27 C | 2.065 | 1.359 | 0.656 | 0.574 | 1.419 |
| ff 85 C | 2.133 | 1.406 | 0.761 | 0.654 | 1.428 |

## Planned widths and the tuning ratio

s, the slow-to-fast ratio of the base leg's starved delay over these corners, is 1.112.
Design-review R1 asks that widest over narrowest be at least 3 s at every corner.

| corner | tB planned (ns) | narrowest (ns) | widest (ns) | at trim point (ns) | trim step (ns) | ratio | R1 |
|---|---|---|---|---|---|---|---|
| tt -40 C | 2.241 | 0.268 | 1.712 | 0.756 | 0.040 | 6.40 | met |
| tt 27 C | 2.248 | 0.273 | 1.635 | 0.810 | 0.036 | 5.99 | met |
| tt 85 C | 2.312 | 0.282 | 1.623 | 0.868 | 0.035 | 5.75 | met |
| ss -40 C | 2.220 | 0.265 | 1.630 | 0.701 | 0.042 | 6.14 | met |
| ss 27 C | 2.201 | 0.269 | 1.533 | 0.735 | 0.039 | 5.70 | met |
| ss 85 C | 2.230 | 0.276 | 1.495 | 0.775 | 0.037 | 5.42 | met |
| ff -40 C | 2.285 | 0.273 | 1.804 | 0.845 | 0.037 | 6.62 | met |
| ff 27 C | 2.346 | 0.282 | 1.772 | 0.927 | 0.034 | 6.29 | met |
| ff 85 C | 2.425 | 0.292 | 1.771 | 0.997 | 0.033 | 6.07 | met |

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
