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
| pulsegen_delay | load | nfet_01v8_lvt | 3.47 | 1 | 1 |
| pulsegen_delay | decap | nfet_01v8_lvt | 10 | 8.49 | 1 |
| pulsegen_delay | vctrl | nfet_01v8_lvt | 0.42 | 0.55 | 1 |
| pulsegen_delay | base | nfet_01v8_lvt | 0.5 | 1 | 27 |
| pulsegen_delay | trim_unit | nfet_01v8_lvt | 0.5 | 1 | 1 |
| pulsegen_delay | trim_switch | nfet_01v8_lvt | 0.5 | 0.15 | 1 |
| pulsegen_delay | inv1_p | pfet_01v8_lvt | 9.53 | 0.35 | 1 |
| pulsegen_delay | inv1_n | nfet_01v8_lvt | 2.51 | 0.15 | 1 |
| pulsegen_delay | inv2_p | pfet_01v8_lvt | 13.38 | 0.35 | 1 |
| pulsegen_delay | inv2_n | nfet_01v8_lvt | 3.52 | 0.15 | 1 |
| pulsegen_nor | pb | pfet_01v8_lvt | 3.89 | 0.35 | 4 |
| pulsegen_nor | pa | pfet_01v8_lvt | 3.89 | 0.35 | 4 |
| pulsegen_nor | na | nfet_01v8_lvt | 5.35 | 0.35 | 1 |
| pulsegen_nor | nb | nfet_01v8_lvt | 5.35 | 0.35 | 1 |

Each trim leg k holds 2^k unit devices and 2^k unit switches.
The trim point is vctrl = 0.628 V at code 7.

## Leg currents

Legs drain at VDD/4. The unit leg is trim0 alone, switch included.

| corner | base (uA) | unit (uA) | vctrl 0 (uA) | vctrl VDD/2 (uA) | vctrl VDD (uA) | CL (fF) |
|---|---|---|---|---|---|---|
| tt -40 C | 12.54 | 0.45 | 0.00 | 0.64 | 31.50 | 39.7 |
| tt 27 C | 12.78 | 0.46 | 0.00 | 1.22 | 25.10 | 40.7 |
| tt 85 C | 12.92 | 0.47 | 0.00 | 1.69 | 21.22 | 43.6 |
| ss -40 C | 12.51 | 0.45 | 0.00 | 0.30 | 25.21 | 39.3 |
| ss 27 C | 12.74 | 0.46 | 0.00 | 0.69 | 20.26 | 39.2 |
| ss 85 C | 12.88 | 0.46 | 0.00 | 1.04 | 17.19 | 40.5 |
| ff -40 C | 12.58 | 0.46 | 0.00 | 1.26 | 38.45 | 40.7 |
| ff 27 C | 12.83 | 0.47 | 0.00 | 2.06 | 30.44 | 44.0 |
| ff 85 C | 12.97 | 0.47 | 0.00 | 2.65 | 25.64 | 47.9 |

## Predicted tA

tA runs from the clock's rising edge to A falling, the starved delay plus two inverters.

| corner | code 0, vctrl 0 (ns) | code 15, vctrl 0 (ns) | code 0, vctrl VDD (ns) | code 15, vctrl VDD (ns) | trim point (ns) |
|---|---|---|---|---|---|
| tt -40 C | 1.954 | 1.286 | 0.595 | 0.523 | 1.470 |
| tt 27 C | 1.978 | 1.306 | 0.712 | 0.612 | 1.440 |
| tt 85 C | 2.098 | 1.387 | 0.840 | 0.710 | 1.491 |
| ss -40 C | 1.939 | 1.278 | 0.679 | 0.584 | 1.506 |
| ss 27 C | 1.918 | 1.271 | 0.784 | 0.661 | 1.455 |
| ss 85 C | 1.970 | 1.309 | 0.890 | 0.738 | 1.466 |
| ff -40 C | 1.998 | 1.313 | 0.534 | 0.477 | 1.430 |
| ff 27 C | 2.120 | 1.395 | 0.672 | 0.587 | 1.456 |
| ff 85 C | 2.281 | 1.501 | 0.810 | 0.695 | 1.525 |

## Planned widths and the tuning ratio

s, the slow-to-fast ratio of the base leg's starved delay over these corners, is 1.199.
Design-review R1 asks that widest over narrowest be at least 3 s at every corner.

| corner | tB planned (ns) | narrowest (ns) | widest (ns) | at trim point (ns) | trim step (ns) | ratio | R1 |
|---|---|---|---|---|---|---|---|
| tt -40 C | 2.219 | 0.265 | 1.696 | 0.749 | 0.039 | 6.41 | met |
| tt 27 C | 2.250 | 0.273 | 1.638 | 0.810 | 0.037 | 6.01 | met |
| tt 85 C | 2.388 | 0.290 | 1.678 | 0.897 | 0.037 | 5.79 | met |
| ss -40 C | 2.202 | 0.263 | 1.617 | 0.695 | 0.041 | 6.15 | met |
| ss 27 C | 2.184 | 0.266 | 1.523 | 0.729 | 0.038 | 5.72 | met |
| ss 85 C | 2.246 | 0.276 | 1.508 | 0.780 | 0.037 | 5.45 | met |
| ff -40 C | 2.268 | 0.270 | 1.791 | 0.839 | 0.036 | 6.62 | met |
| ff 27 C | 2.408 | 0.288 | 1.821 | 0.952 | 0.035 | 6.32 | met |
| ff 85 C | 2.591 | 0.310 | 1.896 | 1.066 | 0.036 | 6.12 | met |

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
