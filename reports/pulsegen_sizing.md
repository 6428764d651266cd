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
| pulsegen_delay | load | nfet_01v8_lvt | 3.3 | 1 | 1 |
| pulsegen_delay | decap | nfet_01v8_lvt | 5 | 4.25 | 4 |
| pulsegen_delay | vctrl | nfet_01v8_lvt | 0.42 | 0.55 | 1 |
| pulsegen_delay | base | nfet_01v8_lvt | 0.5 | 1 | 27 |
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
The trim point is vctrl = 0.628 V at code 7.

## Leg currents

Legs drain at VDD/4. The unit leg is trim0 alone, switch included.

| corner | base (uA) | unit (uA) | vctrl 0 (uA) | vctrl VDD/2 (uA) | vctrl VDD (uA) | CL (fF) |
|---|---|---|---|---|---|---|
| tt -40 C | 12.54 | 0.45 | 0.00 | 0.64 | 31.50 | 38.6 |
| tt 27 C | 12.78 | 0.46 | 0.00 | 1.22 | 25.10 | 40.7 |
| tt 85 C | 12.92 | 0.47 | 0.00 | 1.69 | 21.22 | 44.2 |
| ss -40 C | 12.51 | 0.45 | 0.00 | 0.30 | 25.21 | 38.0 |
| ss 27 C | 12.74 | 0.46 | 0.00 | 0.69 | 20.26 | 38.5 |
| ss 85 C | 12.88 | 0.46 | 0.00 | 1.04 | 17.19 | 40.6 |
| ff -40 C | 12.58 | 0.46 | 0.00 | 1.26 | 38.45 | 40.3 |
| ff 27 C | 12.83 | 0.47 | 0.00 | 2.06 | 30.44 | 44.8 |
| ff 85 C | 12.97 | 0.47 | 0.00 | 2.65 | 25.64 | 48.3 |

## Predicted tA

tA runs from the clock's rising edge to A falling, the starved delay plus two inverters.

| corner | code 0, vctrl 0 (ns) | code 15, vctrl 0 (ns) | code 0, vctrl VDD (ns) | code 15, vctrl VDD (ns) | trim point (ns) |
|---|---|---|---|---|---|
| tt -40 C | 1.904 | 1.255 | 0.585 | 0.514 | 1.434 |
| tt 27 C | 1.981 | 1.310 | 0.716 | 0.616 | 1.443 |
| tt 85 C | 2.128 | 1.408 | 0.854 | 0.722 | 1.513 |
| ss -40 C | 1.879 | 1.241 | 0.662 | 0.571 | 1.461 |
| ss 27 C | 1.887 | 1.253 | 0.775 | 0.655 | 1.433 |
| ss 85 C | 1.979 | 1.317 | 0.897 | 0.745 | 1.474 |
| ff -40 C | 1.979 | 1.301 | 0.532 | 0.476 | 1.417 |
| ff 27 C | 2.159 | 1.421 | 0.686 | 0.600 | 1.484 |
| ff 85 C | 2.301 | 1.515 | 0.819 | 0.703 | 1.540 |

## Planned widths and the tuning ratio

s, the slow-to-fast ratio of the base leg's starved delay over these corners, is 1.233.
Design-review R1 asks that widest over narrowest be at least 3 s at every corner.

| corner | tB planned (ns) | narrowest (ns) | widest (ns) | at trim point (ns) | trim step (ns) | ratio | R1 |
|---|---|---|---|---|---|---|---|
| tt -40 C | 2.165 | 0.260 | 1.650 | 0.730 | 0.038 | 6.34 | met |
| tt 27 C | 2.256 | 0.274 | 1.639 | 0.812 | 0.037 | 5.97 | met |
| tt 85 C | 2.423 | 0.295 | 1.702 | 0.910 | 0.037 | 5.77 | met |
| ss -40 C | 2.136 | 0.257 | 1.565 | 0.675 | 0.040 | 6.09 | met |
| ss 27 C | 2.151 | 0.264 | 1.496 | 0.718 | 0.038 | 5.66 | met |
| ss 85 C | 2.259 | 0.280 | 1.514 | 0.784 | 0.037 | 5.42 | met |
| ff -40 C | 2.248 | 0.269 | 1.772 | 0.831 | 0.036 | 6.58 | met |
| ff 27 C | 2.454 | 0.294 | 1.854 | 0.970 | 0.036 | 6.30 | met |
| ff 85 C | 2.615 | 0.314 | 1.912 | 1.075 | 0.036 | 6.10 | met |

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
