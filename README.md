# imatun

imatun sizes and trims a tunable carrier-less UWB impulse generator, `pulsegen`, on SKY130 low-threshold devices at 1.2 V. The generator follows the carrier-less transmitter of *Design of CMOS RFIC UWB Carrier-less and Carrier-based Transmitters* (Section 3, Figures 7 to 9). A 10 MHz clock is split into a reference path (node B) and a tunable path through a current-starved inverter (node A), and a NOR of A and B gives an impulse from A's falling edge to B's rising edge. The width is set by an analog control `vctrl` and a 4-bit trim code.

This release carries the two central cells through the whole flow:

| cell | what it is |
|---|---|
| `pulsegen_delay` | the current-starved inverter with its clock switch, a vctrl leg, a base leg and binary trim legs (1, 2, 4, 8 units), followed by two inverters to node A |
| `pulsegen_nor` | the impulse former, a two-input NOR with its pfet stack at L = 0.35 um |

The delay cell takes its leg bias from a pin, `vbias`, because the bias cell comes later. The benches feed that pin with a current into a diode-connected nfet_01v8_lvt, at the current the sizing chooses. The top-level generator, its reference path, driver and shaper are not built yet, so every specification row is still listed in `signoff/pending`.

## How the sizes are made

`imatun size pulsegen` runs DC and 10 MHz AC ngspice decks on the schematic devices at tt, ss and ff and at -40, 27 and 85 C. From the leg currents and node capacitances it sizes the delay cell and the NOR with the first-order starved-delay equation, tS = CL (VDD/2) / I, and writes:

| file | holds |
|---|---|
| `sizing/pulsegen.json` | every device size, the trim point and the bench bias, the single source of sizes |
| `netlist/pulsegen_delay.spice`, `netlist/pulsegen_nor.spice` | schematic netlists, written through Hdl21 and sky130-hdl21 |
| `reports/pulsegen_sizing.md` | leg currents, predicted tA and the planned widths at each corner |

Sizes are given to sky130-hdl21 as plain numbers in um, because it writes SI sizes (w='1000n') that the SKY130 models reject. There is no optimiser yet. The layouts in `layout/` are Magic Tcl scripts that read the same sizing file, so schematic and layout move together.

## Sign-off and characterisation

`signoff/pulsegen.toml` lists both cells with their generated netlists as schematics and their GDS, built by `make gds`, as layouts. Both must be clean in DRC, match in LVS and extract. The `cells` bench, written from the sizing into `benches/cells.sp`, runs on the extracted netlists at the five sign-off corners. It gives tA at codes 0 and 15 with vctrl at 0 and VDD, and the NOR's output edges into a pre-driver input. Its figures stand in stretch rows of our own configuration, so they are printed on every run and gate nothing. `python -m imatun.characterise` puts them beside the schematic's in `reports/central_cells.md`.

## Setting up

On a fresh machine with the tools below, from the project folder:

    make demo     # sizes pulsegen on the default specification, specs/pulsegen.toml
    make test     # pytest, rebuilt netlists and GDS, then signoff run on signoff/pulsegen.toml

`make test` prints `signoff/pending` and fails on SIGNOFF FAIL or SIGNOFF ERROR. `.ci/run` installs what is missing and calls `make test`.

## Tools

| tool | used for |
|---|---|
| ngspice | every simulation, one thread a run |
| Magic | layouts, with the sky130A device generators and tcllib's json package |
| netgen, KLayout | LVS and DRC, called by signoff |
| OpenVAF | the behavioural model, later |
| `signoff` | the project's sign-off. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that all that failed is on the pending list |

The sky130A kit is read from `$PDK_ROOT`. Every Python package named in `pyproject.toml` is served by PyPI, and none was replaced.
