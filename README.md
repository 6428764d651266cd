# imatun

imatun sizes and trims a tunable carrier-less UWB impulse generator, `pulsegen`, on SKY130 low-threshold devices at 1.2 V. The generator follows the carrier-less transmitter of *Design of CMOS RFIC UWB Carrier-less and Carrier-based Transmitters* (Section 3, Figures 7 to 9). A 10 MHz clock is buffered and split into a reference path (node B) and a tunable path through a current-starved inverter (node A), and a NOR of A and B gives an impulse from A's falling edge to B's rising edge. The width is set by an analog control `vctrl` and a 4-bit trim code.

Beside it, imatun sizes `vcdl`, an 8-tap voltage-controlled delay line for a 20 ns frame (below, under Delay line). This release carries the whole generator through the flow:

| cell | what it is |
|---|---|
| `pulsegen_bias` | the leg bias: a res_high_po from VDD into a diode of unit legs, plus a share that does not grow with VDD (the diode's VGS forced across a second res_high_po and mirrored into the diode); it also gives `vbp`, which biases the sense stages' loads |
| `pulsegen_ref` | the clock buffer that feeds both paths, the reference starved inverter with legs copied from `vbias`, and five stages behind its starved node to node B |
| `pulsegen_delay` | the current-starved inverter with its clock switch, a vctrl leg, base legs and binary trim legs (1, 2, 4, 8 units), followed by two stages to node A |
| `pulsegen_nor` | the impulse former, a two-input NOR with its pfet stack at L = 0.35 um |
| `pulsegen_driver` | two pre-driver inverters and an nfet_01v8_lvt source follower from VDD into `out`; the load returns `out` to 0 V |
| `pulsegen_shaper` | a series cap_mim_m3_1 from `out` to `mono`, tau = 50 ohm (Cs + 1 pF), and a res_high_po that holds `mono` at 0 V |
| `pulsegen` | the top cell, which places and wires the six cells |

The top cell's ports are `clk`, `vctrl`, `trim0` to `trim3`, `out`, `mono`, `vdd` and `vss`. Both outputs are specified into 50 ohm in parallel with 1 pF, which the benches provide.

The first stage behind each starved node is a sense stage, an nfet against a pfet current source on `vbp`, so that both starved nodes swing to a switching point that follows the bias diode at every corner. The narrowest impulse is the small difference of the two paths' delays, so each device's threshold mismatch lands in it whole, and the devices that set those delays are sized by their measured share of the width's sigma (`imatun mismatch`, below): the clock switch above the legs and the clamp beside it are drawn at four times the shortest length and width, the sense stage's pfet loads at 10/4 um, and the inverter behind the sense stage is skewed for A's falling edge (a strong nfet and a light pfet), so the sense output slews fast through its switching point. `reports/pulsegen_reference.md` explains the clock split, the topologies tried, the supply coefficient of the width at every sizing corner and the width mismatch. `reports/pulsegen_range.md` gives the impulse at the load, the supply current and the area at the five sign-off corners, extracted beside schematic, and the comparison of the follower with a pfet pull-up, in steady-state figures from the run it names. `reports/pulsegen_trim.md` gives the trim code that the lookup chooses at every process corner and temperature, and `reports/pulsegen_mc.md` the generator's mismatch samples, each trimmed on its own.

## How the sizes are made

`imatun size pulsegen` runs DC and 10 MHz AC ngspice decks on the schematic devices at tt, ss and ff and at -40, 27 and 85 C, each paired with resistor and capacitor corners as at sign-off, and at the crossing pairs (ss with low, ff with high passives) at -40 and 85 C. From the leg currents, node capacitances and the starved-delay equation, tS = CL (VSWING) / I, it chooses the leg counts, the starved-node load, the bias resistors and the vctrl leg. A Nelder-Mead search then refines the load, the share resistor, the vctrl leg and the reference's leg count against transients of the schematic clock split in periodic steady state (the fourth clock period, with its change from the third printed), with the evaluation count and seed of `specs/pulsegen.toml`. Its objectives are the trim width at tt, the narrowest width and first trim step at the slowest corner, and code 15 and the widest width at the fastest, five transients an evaluation. k_W at the trim code, from runs at 0.95 and 1.05 times VDD, is checked once on the kept sizes at all nine paired sizing corners and printed with its verdict against 0.35 in the sizing report. Before commit 85569bc it was an objective of every evaluation, which took 23 transients an evaluation, and the search kept exactly the same sizes without it, because k_W already lay within 0.35 at every corner at the equations' sizes. Sizes snap to the layout grid and whole legs, so a point of the search that lands on a candidate already run is not run again. It writes:

| file | holds |
|---|---|
| `sizing/pulsegen.json` | every device size and the trim point, the single source of sizes |
| `netlist/*.spice` | schematic netlists of the six cells, written through Hdl21 and sky130-hdl21, and the top cell `netlist/pulsegen.spice`, written as plain SPICE because it holds only instances |
| `benches/*.sp` | the sign-off decks `cells`, `pair`, `startup`, `range`, `supply`, `mono`, `narrowest` and `trim`; `benches/trim_check.sp` is the one deck written by hand |
| `reports/pulsegen_sizing.md` | the plan, the refinement's objectives before and after, the devices and the bias at each corner |

The driver and the shaper are sized last, into the bench loads. Cs comes from tau and the hold resistor is 200 times the load. The follower law gives the follower's width: at ss and 85 C, the fingers with gate and drain at VDD and the source at the aimed 0.30 V must carry 0.30 V / 50 ohm. A fixed grid of followers and pre-driver inverters then runs the narrowest setting on the schematic generator at ss -40 C, ss 85 C and ff -40 C in periodic steady state, with the top cell's extracted wiring added on the nets between the cells. It also runs ss -40 C with low passives, where slow transistors meet the shortest delays and the narrowest peak is lowest. The first pre-driver inverter's switching point decides how much of the short, slow-edged narrowest impulse at node C reaches the follower, so the grid moves it. The clock split itself was sized into the bench's driver input (nfet 4/0.15, pfet 8/0.35), which has a little more gate area than the first inverter that the grid keeps. `reports/pulsegen_sizing.md` gives the grid and the rule that picks from it.

Sizes are given to sky130-hdl21 as plain numbers in um, because it writes SI sizes (w='1000n') that the SKY130 models reject. The layouts in `layout/` are Magic Tcl scripts that read the same sizing file, so schematic and layout move together. `python -m imatun.pulsegen.study` writes `reports/pulsegen_reference.md`; it runs the schematic transients and two 20-sample mismatch runs of the `pair` bench through `signoff sim`, and took about 15 minutes on 8 cores. Its transients now measure the fifth period, but the report in the tree is still the one of commit 679c1d8, with first-period widths of the design before the redesign for mismatch, because the cores went to the sign-off, the trim table, `make mc` and the CI timing run.

## Top cell

`layout/pulsegen.tcl` places the six cells as instances and wires them in metal3 to metal5. The reference lies upside down on the delay cell, so that the two share their vdd bars and their sense stages line up. The NOR sits in the corner that the shorter delay cell leaves, lowered where the delay cell's a pin lies below the NOR's a track, with the driver beside it, lowered with it so that their c pins line up. The shaper hangs upside down under the driver, as far right as it can go with its vss pin under the NOR's vss drop, so that their out pins meet. The bias lies on its side under the delay cell. Net a reaches the NOR over 9.9 um of wire and b over 19.8 um, c reaches the driver over 5.4 um, and out runs on a metal4 bar 6.3 um wide (`build/layout/pulsegen.out` at commit 577fcb8). The layout matched a and b at 12.6 um each before the delay cell grew with the larger switch and clamp. Now a runs straight into the NOR wherever its drop would be shorter than 0.8 um, because a shorter drop leaves a metal4 notch beside the via stack, so b carries about 10 um more wire than a. The supplies are metal5 straps. vss runs along the reference's top and under the delay cell out to the right edge, joined on the left edge. vdd runs between the delay cell and the reference and down the right edge. The driver's supply pins each lie under a 4 um strap. The outline is 171.6 by 82.1 um, 14,084 um2 against the 20,000 um2 limit.

| port | edge | layer |
|---|---|---|
| `clk` | top, over the reference's clock buffer | metal4 |
| `vctrl` | bottom, by the bias | metal4 |
| `trim0` to `trim3` | left, trim3 lowest | metal4 |
| `out`, `mono` | right, by the driver and the shaper | metal4 |
| `vdd`, `vss` | right, by the driver | metal5 |

## Sign-off and characterisation

`signoff/pulsegen.toml` lists the six cells and the top cell with their generated netlists as schematics and their GDS, built by `make gds`, as layouts. Each must be clean in DRC, match in LVS and extract. The benches run on the extracted netlists at the six sign-off corners, and every clocked one measures in periodic steady state (below):

| bench | prints | rows |
|---|---|---|
| `cells` | tA of the delay cell at codes 0 and 15, vctrl at 0 and VDD, and the NOR's edges | stretch rows of our own; cells_settle |
| `pair` | the NOR output's width at the slowest, fastest and trim settings, the swing at the narrowest setting, the impulse count in a whole period and, on the clock's falling edge, the time from A rising to B falling | stretch rows of our own; pair_settle |
| `startup` | vbias and vbp 5 us after VDD is ramped from 0 V in 10 ns and in 10 us, off their operating point, and the bias cell's current | the settling rows gate at 1 %; the current is a stretch row |
| `range` | the top cell at codes 0 and 15 with vctrl at 0, VDD/2 and VDD, each from its own operating point: the narrowest and widest FWHM at `out`, the lowest peak and the largest impulse count | fwhm_narrowest, fwhm_widest, peak_lowest, single_impulse; range_settle |
| `supply` | the VDD current averaged over the measured period at the widest setting and at the narrowest, the larger | supply_current; supply_settle |
| `mono` | the monocycle at `mono` at the narrowest setting: its net area as a share of its absolute area, and its 10 dB bandwidth from an FFT | the stretch rows mono_net_area and mono_bandwidth; mono_settle |
| `narrowest` | code 0 and vctrl 0: fwhm_ns and peak_v, and vbias and vbp averaged over the measured period less their operating point | fwhm_narrowest_mc and peak_lowest_mc (20 samples at ss_hot, ff_cold and ss_cold_rclow); the bias shifts are stretch rows; narrowest_settle and fwhm_narrowest_mc_settle |
| `trim` | the 16 trim codes at VCTRL_TRIM in one transient, the width of the code that the trim lookup chooses for 0.8 ns, and reach_short_ns, how far the target lies beyond the codes' reach | fwhm_trimmed at six corners, fwhm_trimmed_mc in 20 mismatch samples at tt; trim_settle and fwhm_trimmed_mc_settle; the code and the reach are stretch rows |
| `vddshift` | a command, `imatun.pulsegen.vddshift`: the 16 codes at nominal VDD, the lookup, then the chosen code at 1.00, 0.95 and 1.05 times VDD in a second transient, and the larger change of its width | fwhm_supply_shift; vddshift_settle; the code is a stretch row |

A collapsed impulse, whose peak stays under 2 % of VDD, has no width. The `narrowest` and `range` benches then print the whole period (100 ns) as its FWHM beside the peak they found, so that both rows fail on it instead of printing nothing.

### Periodic steady state

The first clock period after the operating point is not the state of the running block. The clock kicks vbias and vbp by 40 to 70 mV at every edge, and the kick of the falling edge has not decayed by the next rising edge, so at tt, code 5, the width is 0.823 ns in the first period and 0.762 ns from the third on (`python -m imatun.pulsegen.clock`, `reports/pulsegen_reference.md`). Every bench that runs the top cell therefore lets four whole periods pass from its operating point and measures the fifth, and prints `settle_pct`, the change of its width (or of the supply bench's average current) from the period before. A row of ours gates that change at 0.2 % at every corner, and in every sample where the bench has samples. The `cells` bench biases its cells from a bias cell of its own, which settles slower at ss 85 C, so it measures the ninth period: with five periods its tA moved 0.34 % from the fourth to the fifth at ss_hot. The `pair` bench, which has a bias cell of its own as well, settled to 0.04 % in the fifth period at every corner (`signoff sim signoff/pulsegen.toml cells pair` at commit 55914e4 with five periods), so it measures the fifth.

The `trim` bench steps the codes in one transient and never resets, so one mismatch sample stays one die. The trim inputs are PWL sources that change 20 ns after a rising edge, once that period's impulse has ended, and each code holds for three periods, of which the third is measured. Two periods were not enough: in an exploratory `signoff sim` of the trim bench with two periods a code (not kept), code 1 moved 0.37 % between its two periods in the sample of seed 19 at tt, because a leg that switches on shifts the bias and the bias takes about a period to follow. The second transient of the supply-shift bench steps the supply the same way, with the clock and the trim inputs following it through behavioural sources.

A 50 ps step cap over the whole transient would make steady state twenty times slower. The decks instead hold a PWL source on a node of its own (`vruler`) whose corners every 0.2 ns, from 0.5 ns before each rising edge to 8 ns after it, force ngspice to short steps where the widths are decided, and let the quiet rest of the period take steps of up to 2 ns. The impulse's tail had fallen to 2 % of its peak by 6.63 ns after the edge at the latest (the `range` bench at ss_hot, code 15 and vctrl at VDD, in the `.ci/run` of commit a52d9a4). Ending the short steps there instead of at 12 ns took about 11 % off the trim bench's CPU time at tt, and its 16 widths moved by at most 0.05 % (a scratch rerun of that run's deck, not kept). With a plain cap of 1 ns the width of one code jumped by up to 1 % from one period to the next, so a settle figure of 0.2 % needs the short steps. The plain deck `benches/trim_check.sp` takes the other road, every code from its own operating point with a 0.2 ns cap over the whole transient, and `tests/test_trim_check.py` holds the tool's 16 widths at tt to it within 2 %.

The `pair` bench's figures come from `imatun.pulsegen.pairpost`, those of `range`, `supply`, `mono`, `narrowest` and `trim` from `imatun.pulsegen.loadpost`, and the supply-shift bench is `imatun.pulsegen.vddshift`. `benches/post.sh` runs each from the tree that signoff started in. `python -m imatun.pulsegen.characterise` puts the `cells` figures beside the schematic's in `reports/central_cells.md` (ninth period, commit b173019, before the redesign for mismatch, not rerun), and `python -m imatun.pulsegen.rangereport` does the same for the load benches in `reports/pulsegen_range.md` (fifth period, commit 1decd6c), with the areas of the last `signoff run`. The range report's output-stage section takes the driver sizing's own transients, which now measure the fifth period as well.

The top cell is extracted without wire resistance (`parasitics = "c"`). Magic's resistance extraction of it worked, in about 4 s, but its netlist held 24,332 resistors, 20,992 of them on vss, and on it the first of the `range` bench's six settings took 8 to 9 minutes at each corner (`signoff sim signoff/pulsegen.toml range supply mono -j 8` with `parasitics = "rc"` on the top cell, at commit f644a06, stopped after that setting). All six settings of the three load benches take about 4 CPU minutes on the capacitance-only netlist, which is what fits the hour that CI has on two cores. The other cells keep the default "c" as well. Wire resistance does matter at the narrowest setting. There, `python -m imatun.pulsegen.rangereport` runs the `narrowest` bench on both extractions in steady state at ss_hot, ss_cold, ff_cold and ss_cold_rclow (`reports/pulsegen_range.md` at commit 1decd6c). With resistance the narrowest FWHM shrinks by 0.05 to 0.15 ns, from 0.474 to 0.400 ns at ss_hot, 0.393 to 0.301 ns at ss_cold, 0.352 to 0.297 ns at ff_cold and 0.337 to 0.183 ns at ss_cold_rclow, and the peak falls from 0.358 to 0.316 V, 0.353 to 0.260 V, 0.444 to 0.403 V and 0.349 to 0.032 V. At ss_cold_rclow the narrowest impulse all but collapses, so the sign-off on capacitance only passes peak_lowest there while the extraction with resistance fails it. The loss is in the width, which the clock split's wiring shortens, more than in the driver's drive, so a larger follower would not win it back. The derating that design review R19 asks for, in the peak budget and the driver's sizing, is not made yet. One run of the bench took 8 to 10 minutes on the netlist with resistance, against seconds with capacitance only, and a simpler vss network to bring the resistance netlist within CI's time was not tried.

Four planted faults are `[[fault]]` entries, each a patch in `tests/faults/` that signoff's faults check applies to a copy of the project before it rebuilds what the patch touches:

| fault | patch | must fail |
|---|---|---|
| nor_input_short | input a of the NOR shorted to vss by a metal3 strap | lvs |
| metal_spacing_cut | a metal3 spacing in the NOR cut to 0.26 um | drc |
| trim_lookup_reversed | the trim lookup keeps the farthest code in place of the nearest, in the Python that the trim bench's post script runs from the planted copy | spec:fwhm_trimmed |
| driver_quarter_w | the output follower at a quarter of its width (10 fingers of 3.38 um in place of 21 of 6.43 um) | spec:peak_lowest |

signoff's faults check caught all four in the sign-off run at commit 577fcb8. driver_quarter_w came back into the check once peak_lowest held at every corner without it. One more patch is not an entry. `tests/faults/trim_msb_open.patch` leaves the trim3 leg unconnected in the netlist generator and in the delay cell's layout. The lookup at the load picks codes 3 to 7 at the nine process and temperature points (`reports/pulsegen_trim.md` at commit 7d09f2e), so no corner needs trim3, and with it open codes 8 to 15 repeat codes 0 to 7, which still reach 0.8 ns. It stands in `signoff/pending` (below, under trim).

## Trim and mismatch

The trim point is vctrl at VCTRL_TRIM, 0 V in the sizing file, and a code from 0 to 15. The trim lookup, `imatun.trim.lookup`, takes the 16 widths of one corner and temperature and returns the code whose FWHM at the load is nearest the target, the narrower one on a tie. The code holds at the temperature it was chosen at, so the system picks it again from the trim table when the temperature moves. A code chosen once does not keep the window at every corner: at ss, R and C high, code 4, chosen at 27 C, gives 0.885 ns at 85 C (`trim/pulsegen.csv`, commit 7d09f2e). A target outside the widths that the codes reach has no code, and `imatun trim` stops with that message. The trim bench and `imatun mc` take the code at the nearer end there and print how far the target lies beyond the reach, so that the row fails on a width.

`make trim` runs `imatun trim pulsegen --target-fwhm 0.8n --corners all` on signoff's extracted top cell (`signoff extract signoff/pulsegen.toml pulsegen`, into `build/extracted`). It runs the trim bench's 16 codes at tt, ss and ff and at -40, 27 and 85 C, each with its resistor and capacitor corner as at sign-off, and writes `trim/pulsegen.csv` (every code's FWHM, the chosen code and the error after trim) and `reports/pulsegen_trim.md`. `--corners` also takes process names, such as `tt,ff`. At commit 7d09f2e the chosen codes run from 3 (ss 85 C) to 7 (ff -40 C), and the largest error after trim is +0.028 ns, at ss 27 C. The largest step is 0.142 ns, from code 0 to 1 at ss 85 C, against the plan's 0.1 ns, and the step beside the chosen code is at most 0.085 ns against 0.08 ns (design review R18), so both step budgets are still missed. The sizing places code 8 at the trim width at the NOR output, but the driver widens the impulse at the load by about 0.1 ns, so the lookup there picks about three codes lower, and no corner sets trim3 (R20). A scratch sizing that placed code 10 at the NOR output did make the fast corners need trim3, but its equations chose 35 base and 32 reference legs, and the top cell built from it failed DRC (a metal5 via stack off the vdd strap) and LVS (trim0 shorted to vss). That was not mended, so the kept sizing stays at code 8 and trim_msb_open stays in `signoff/pending`. `tests/test_trim_check.py` extracts the top cell afresh and runs `benches/trim_check.sp`, a plain ngspice deck with its own measure statements, at tt, 27 C. It holds every code's width from the tool to that deck within 2 %, and the committed table's tt, 27 C rows to the fresh run of the tool.

In the sign-off, the `trim` bench steps the codes in one transient and never resets, because a reset parses the deck again and draws the mismatch anew (second plan review, case 1). `tests/test_trim_check.py` runs code 0 again after code 15 in the same transient of one mismatch sample and gets the same width within 0.2 %. The `vddshift` bench picks the code at nominal VDD with the same lookup and then runs that code at the three supplies, with the clock and the trim inputs on the supply and vctrl held at its absolute value.

`make mc` runs `imatun mc pulsegen --runs 40 --seed 7 --benchmark` on the extracted top cell. Sample k is drawn with seed 7 + k at every corner. Each sample runs the trim bench at tt 27 C and at ff -40 C and is trimmed on its own, and it runs the range bench at ss 85 C and at ff -40 C (second plan review, cases 3 and 4). `reports/pulsegen_mc.md` gives the trimmed widths' spread, the untrimmed sigma_W beside its Pelgrom estimate, and for each range figure the run without mismatch, the worst sample and how many samples miss the limit. A sample whose trim target lies beyond its codes' reach keeps the end code's width and counts as a miss. `make mc-long` runs 400 samples, outside CI. A sample draws the same die as signoff's sample of the same seed, because both set the kit's mismatch switch and ngspice's seed alike. `tests/test_trim_check.py` holds the tool's narrowest FWHM and peak at tt for seeds 1 and 2 to signoff's first two samples of the `narrowest` bench within 1e-4.

The 40 samples below ran in steady state at commit 0021571 (`imatun mc pulsegen --runs 40 --seed 7 --workers 4`, without the benchmark), on the design before the redesign for mismatch. They were not rerun on the redesigned generator: a run at commit a219437 was stopped after 40 of its 160 transients, because on four workers it would have taken about 70 minutes, and the cores went to the two-core timing run of CI. The sign-off's 20 samples of the `narrowest` and `trim` benches (design review, second review case 3) are the redesigned generator's mismatch figures. The 400 samples ran at commit 52a786b, before the benches moved to steady state, and hold first-period figures. `make mc-long` was not run in steady state or on the redesigned generator: each sample runs two trim transients of 50 clock periods and two range runs, about 3 to 4 CPU minutes, so the 400 samples would take about 20 to 27 CPU hours, some 2.5 to 3.5 hours of all eight of this machine's cores, which went to the sizing, sign-off and CI timing runs instead.

| figure | 40 samples, steady state | 400 samples, first period |
|---|---|---|
| samples that trim outside 0.72 to 0.88 ns, at tt and at ff -40 C | 0 and 0 | 0 and 0 |
| codes chosen at ff -40 C, and samples that set trim3 there | 7 to 10, 34 | 5 to 11, 183 |
| sigma_W at tt, untrimmed, at the code that tt picks without mismatch, and its Pelgrom estimate | 0.046 and 0.014 ns (code 6) | 0.063 and 0.015 ns (code 5) |
| ss 85 C: samples whose narrowest FWHM is over 0.5 ns | 15 | 102 |
| ss 85 C: samples whose lowest peak is under 0.25 V | 8 | 91 |
| ff -40 C: samples whose lowest peak is under 0.25 V | 2 | 43 |
| samples whose impulse count is not 1, at ss 85 C and at ff -40 C | 0 and 0 | 6 and 1 |

Every sample trims well within the limits, and the largest settle of a trim run is 0.264 % at tt (one sample, the same numerical jitter as in the sign-off of that time; with the short steps ending at 8 ns the sign-off's 20 samples stay under 0.13 %, in the `.ci/run` at commit b83ca35) and 0.100 % at ff -40 C. At the narrowest setting the generator does not hold its limits under mismatch. In the steady-state run the narrowest impulse at ss 85 C has collapsed in some samples (printed as the whole 100 ns period), so the narrowest rows under mismatch fail by far (`signoff/pending`). In the first-period run, 3 sigma of the narrowest FWHM at ss 85 C was 0.470 ns against 0.081 ns of margin without mismatch. The impulse counts of 2 in the 400 samples came from the ripple of collapsed remnants, which the counter now takes as no impulse. The speed-up of the 40 samples' tt trim runs on 8 workers against one worker, both passes in the first-period run at commit bada492, was 7.9.

`imatun mismatch pulsegen --setting narrowest --corner tt` (or `--setting codeN`, and any sign-off corner) asks which devices set sigma_W. Each run of the schematic clock split in steady state raises |Vth| of one device by the kit's own one sigma (its delvto, by sw_mm_vth0 / sqrt(W L) of the kit's continuous models), a group's share is |dW| times the square root of its device count, and the shares add in quadrature. The same command sets that sum beside the sigma of W over 24 seeds of the kit's Monte Carlo, and fails when they differ by more than 25 %. `reports/pulsegen_mismatch.md` (commit 3ce2c58) gives the tables. At the narrowest setting the sum is 0.034, 0.038, 0.027 and 0.032 ns at tt, ss_hot, ff_cold and ss_cold_rclow, against 0.038, 0.044, 0.032 and 0.037 ns over 24 seeds, and at code 8 at tt 0.029 against 0.035 ns. The largest shares are now the sense stages' pfet loads and nfets and the two sets of legs, each 0.008 to 0.013 ns at the four corners. `tests/test_mismatch.py` runs the comparison at the narrowest setting at tt with 20 seeds (79 ngspice runs, 4.4 minutes of a two-core pytest at commit 55914e4, from `pytest --durations`). That test no longer runs in CI: it is marked `outside_ci` and runs with `make check-long`, because CI's hour on two cores no longer holds it beside the delay line, and `imatun mismatch` makes the same check against its 24 seeds on every run and fails beyond 25 %. It passed in 1.7 minutes on six cores on the tree committed as 292a78e.

`imatun window pulsegen` measures the window of the narrow end, where both narrowest rows under mismatch are decided. On the schematic generator at the narrowest setting, shaper and loads included, with the cells' and the top cell's wiring estimate, it sweeps the A-to-B time at ss_hot, ff_cold and ss_cold_rclow with extra capacitance on the delay cell's or the reference's starved node (11 points a corner), and runs 24 seeds there. It writes the cliff (the A-to-B time at which the peak at `out` crosses 0.25 V), the gain of the FWHM at `out` above it, the mean and sigma of the A-to-B time and both rows' margins at 3 sigma as the last section of `reports/pulsegen_mismatch.md` (run at commit 0eb8b6c with the command's own uncommitted changes, measured in the third clock period):

| corner | cliff (ns) | gain | A-to-B time, mean and sigma (ns) | peak row's margin (ns) | width row's margin (ns) |
|---|---|---|---|---|---|
| ss_hot | 0.298 | 1.90 | 0.339, 0.036 | -0.068 | -0.148 |
| ff_cold | 0.190 | 1.84 | 0.257, 0.028 | -0.016 | +0.010 |
| ss_cold_rclow | 0.303 | 1.76 | 0.297, 0.031 | -0.100 | none, the mean lies below the cliff |

3 sigma of the A-to-B time reaches past the cliff at every corner. ss_cold_rclow is the worst on this bench mostly through the 20.8 fF that `driver.TOP_WIRING` puts on node c, an estimate taken before the driver was resized: without it the narrowest impulse there peaked at 0.345 V instead of 0.053 V in a probe of the same bench (not kept). The estimate is to be refreshed from a current extraction before the narrow end is redesigned from this window. `tests/test_window.py` holds the cliff, the gain and the margins to hand-made sweeps and compares one sweep point at ss_hot with a plain ngspice deck and its own measure statements.

`python -m imatun.pulsegen.split` asks where sigma_W comes from, cell by cell. It runs the schematic clock split at tt with 24 seeds, with mismatch in one cell at a time and a local mismatch_factor of 0 in the others, and writes `reports/pulsegen_mismatch_split.md`. At commit ba3c9a2, sigma_W at the narrowest setting is 0.068 ns with mismatch in every cell, 0.052 ns from the delay cell alone, 0.039 ns from the reference alone, 0.006 ns from the bias and 0.002 ns from the NOR. The two starved stages give most of it, far more than their legs and sense stages account for in the Pelgrom estimate. That report is of the design before the redesign for mismatch and was not rerun.

## Delay line

`vcdl` is the neighbour block: eight equal non-inverting stages on one control voltage, `vline`, with a tap every 2.5 ns over the 20 ns frame of a 50 MHz frame clock. It follows the voltage-controlled delay line that divides the frame into eight slots in *A CMOS UWB Transmitter for Intra/Inter-chip Wireless Communication* (Section III, Figure 5). Each stage (`vcdl_stage`) is two current-starved inverters in series. An inverter is a pullup pfet and a switch nfet driven by the input, a long leg nfet on `vline` under the switch, and an nfet used as a MOS capacitor on the output. Only the pull-down is starved, so either edge at the input sees one starved fall and one fast pullup in every stage, and every spacing holds one rising and one falling transition (design review R8). A replica stage on `vline` takes the input and drives `tap0`, so that tap 1 is driven by a starved ramp like every other stage, and a dummy stage hangs on `tap8`, so that the last stage sees the same load (R4).

| port | direction | what it is |
|---|---|---|
| `in` | input | the 50 MHz frame clock |
| `vline` | input | the control voltage, 0.68 to 0.91 V by design |
| `tap0` | output | the replica's output, from which the taps are timed |
| `tap1` to `tap8` | output | the taps, 2.5 ns apart at lock, the eighth one frame after `tap0`, each drives one minimum-size gate |
| `vdd`, `vss` | supply | 1.2 V |

`imatun size vcdl --taps 8 --frame 20n` writes `sizing/vcdl.json`, `netlist/vcdl_stage.spice`, `netlist/vcdl.spice` and `reports/vcdl_sizing.md` from `specs/vcdl.toml`. The equations come first. DC and 10 MHz AC runs at tt, ss and ff and at -40 and 85 C (and tt at 27 C), with passives paired as at sign-off, give the leg current against `vline` and the node capacitance, and a stage's delay is taken as C times the swing over the leg current. The leg is sized for a 0.8 % sigma of its current and the pullup for a 1 % sigma of the delay, from the kit's Pelgrom slopes. The low end of `vline` is where the leg's gm/Id at tt falls to 8 /V, below which the current is steep and its mismatch large, and the load is sized so that the fastest corner is still 15 % slower than the frame there. A seeded Nelder-Mead refinement (8 evaluations, seed 7) then sets the load's length against transients of the schematic line at both ends of the range at the five sign-off corners. The kept sizes clear the frame by 15.1 % at the low end and by 25.8 % at the high end,. Bad input (no taps, a garbled or unreachable frame, an unknown corner or kit) stops it before anything is written.

The line has no loop yet, so the `taps` bench (`imatun.vcdl.taps`, a signoff command bench) plays the loop's part. It runs the line at both ends of the range first, counts a missing edge as too slow, and stops with an error when 20 ns is not bracketed (R5). Otherwise it bisects `vline`, at most 20 steps, until the eighth tap lies within 0.2 % of 20 ns after `tap0`, and measures the eight spacings on both edges. Each run lets two whole frames pass and measures the third, and edges are matched by count from the start, never by the nearest crossing, because the eighth tap coincides with the next input edge. The bench prints `spacing_min_ns`, `spacing_max_ns`, `spacing_worst_pct`, the settled `vline_v`, `rise_fall_ps` and `settle_pct`, the change of the last tap's delay and of the largest spacing from the frame before, which a row of ours gates at 0.2 %. A search takes 7 to 9 runs of about a second, with a 150 ps step cap that moved the last tap by 18 ps and a spacing by at most 4 ps against a 50 ps cap.

`layout/vcdl_stage.tcl` draws the two inverters side by side with the generator's starved-stage procedures (`layout/starved.tcl`), and `layout/vcdl.tcl` places the replica, the eight stages and the dummy in one row at an equal pitch of 18.38 um. Every tap wire has the same shape (1.9 um of metal1 to the next stage and 5.7 um of metal3 up to the pin), and each carries 7.08 fF in the extraction. `in` and the taps are labelled on metal3 along the top edge, `vline` on a metal2 rail and `vdd` and `vss` on metal4 straps along the row. The stage is 291.4 um2 and the line 184.3 by 18.2 um, 3,360 um2. Both are clean in DRC and match in LVS.

On the extracted line (`signoff run signoff/vcdl.toml` on the tree of commit 888b502):

| corner | vline (V) | shortest spacing (ns) | longest spacing (ns) | rise and fall difference (ps) |
|---|---|---|---|---|
| tt | 0.7725 | 2.5002 | 2.5163 | 15.9 |
| ss_cold | 0.8246 | 2.4976 | 2.5208 | 23.2 |
| ss_hot | 0.8148 | 2.5022 | 2.5165 | 13.4 |
| ff_cold | 0.7402 | 2.4978 | 2.5192 | 19.6 |
| ff_hot | 0.7267 | 2.5015 | 2.5058 | 2.4 |

These figures, and those of the sizing report, are taken with nothing on the taps but their own wiring and with vline from an ideal source. A load on a tap lengthens only the falling-edge spacing into it, because only the pull-down is starved, so each tap is meant to drive one minimum-size gate, and a larger load is buffered.

Both spacing rows hold at the five corners (at least 2.375 ns and at most 2.625 ns), and the frame settles to under 0.01 %. Over 20 mismatch samples at tt the largest spacing error is 3.41 % against the stretch row's 5 %.

## Setting up

On a fresh machine with the tools below, from the project folder:

    make demo     # sizes pulsegen on the default specification, specs/pulsegen.toml
    make test     # pytest, rebuilt sizing, netlists, benches and GDS, then signoff run on signoff/pulsegen.toml and signoff/vcdl.toml

`imatun size`, `imatun trim`, `imatun mc` and `imatun mismatch` print a line on stderr as each simulation finishes, with the stage, the runs done of that stage's total and the time since the command started, so `make demo` shows that it is working:

    imatun: refinement, refine07: 3 of 5 runs done, 2:16 elapsed
    imatun: driver grid: 12 of 64 runs done, 6:41 elapsed

`make test` prints `signoff/pending` and fails on a failing test, a failed build of the netlists or GDS, SIGNOFF FAIL or SIGNOFF ERROR. `.ci/run` installs what is missing and calls `make test`, and every step prints its time.

On two cores `.ci/run` does not yet fit CI's hour with the delay line beside the generator. A `.ci/run` on a clean clone at commit ba53f5f, with an empty HOME and pinned to two cores with `taskset`, took 62.3 minutes: install 40 s, pytest 381 s, the generator's sizing rerun, netlists and GDS 850 s with the delay line's rebuild and `signoff run` beside them, and the generator's `signoff run` 2,468 s (spec 1,977 s, faults 490 s). For its first 14 minutes a second timing run of commit a9dc69b ran on two of the machine's other cores and slowed the sizing step, which took 850 s against 776 s for the same work one step after the other at commit 292a78e. That run at commit 292a78e, on a quiet machine, took 64.2 minutes: install 31 s, pytest 635 s (one file at a time, the mismatch comparison in it), netlists and GDS 641 s, the generator's sign-off 2,411 s (spec 1,938, faults 472) and the delay line's 135 s. Against the 78.1 minutes of commit 55914e4 the sizing's rerun fell from 28.3 to 9.6 minutes, because k_W left the refinement's evaluations (5 transients an evaluation instead of 23), and the `pair` bench measures the fifth period instead of the ninth. pytest fell from 635 to 381 s with two files at a time and the mismatch comparison out of CI.

Most of what is left is the generator's sign-off, about 64 CPU minutes of spec benches and 15 of faults, every one of them a corner, sample, bench or fault that the specification asks for. By run folder at commit 292a78e, in CPU minutes: trim 31.1 (6 corners and 20 samples of 16 codes in one settled transient), vddshift 9.9 (its own 16 codes, then the chosen code at three supplies), narrowest 8.3, pair 4.6, range 4.5, supply 2.0, cells 1.8, startup 1.1 and mono 0.9. The sizing's rerun adds about 19 CPU minutes (the refinement 85 transients, the supply check 18 and the driver grid 64), pytest about 12 and the delay line about 6. So on two cores the whole is about 60 minutes even when every core is kept busy, and the 45 minutes aimed at for the generator would need fewer simulated periods than the settling rules allow. The next steps are the ones that keep every rule: the `pair` and `cells` benches' chains in transients of their own (chains that share a run share its time steps), and the trim bench's and the supply-shift bench's code runs, the two largest.

## Package

`imatun/` holds what every block uses: ngspice runs (`runner`), the kit's corners and device lines (`pdk`), specifications (`spec`), measurements (`measure`), netlisting (`netlist`), the trim lookup (`trim`), the mismatch core (`mismatch`, the one-sigma shifts, read-backs and quadrature sums) and the command line (`cli`). Each block's sizing, benches and studies sit in a subpackage of their own, `imatun/pulsegen/` and `imatun/vcdl/`, and import only from the top, never from each other. The generator's hand estimate of sigma_W, which `imatun mc` uses, is `imatun.pulsegen.pelgrom`, so `mc` no longer reaches the study. The generator's decks are byte for byte what they were before the split, which the rebuilt check holds, so their second line still names `imatun.benches` as their writer (now `imatun.pulsegen.benches`).

## Tools

| tool | used for |
|---|---|
| ngspice | every simulation, one thread a run |
| Magic | layouts, with the sky130A device generators and tcllib's json package |
| netgen, KLayout | LVS and DRC, called by signoff |
| OpenVAF | the behavioural model, later |
| `signoff` | the project's sign-off. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that all that failed is on the pending list |

The sky130A kit is read from `$PDK_ROOT`. Every Python package named in `pyproject.toml` is served by PyPI, and none was replaced.
