Design review findings
======================

The plan of the generator was reviewed before any design work, and a second review of the plan
followed. Each finding is kept here with the case that showed it, how severe it is, what was
changed and which test or run covers it now. Where the covering part is not built yet, the row
names that part and says so. The rows of the specification that such parts will check stand in
``signoff/pending`` until then.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 0.6 ns tuning span under a 1.35 ns widest pulse leaves 0.75 ns as the narrowest, against
       the 0.5 ns limit.
     - serious
     - Narrowest budgeted at 0.45 ns at ss_hot, widest at 1.35 ns at ff_cold, so widest over
       narrowest must be at least 3 s at every corner.
     - Replaced by R13's direct checks: the narrowest width at the slowest corner and the widest at
       the fastest are objectives of the sizing's refinement (``reports/pulsegen_sizing.md``) and
       rows of the width table at every sizing corner in ``reports/pulsegen_reference.md``. The
       range bench comes with the top level and is not built yet.
   * - R2
     - Equal supply coefficients of the two paths still shift the width by k times 5 %, and the
       sketch's k of -1.14 gives 5.7 %.
     - serious
     - Base, trim and reference legs biased from one VDD-proportional bias, with the vctrl leg's
       share at the trim point bounded.
     - ``pulsegen_bias`` adds a share that does not grow with VDD, and a sense stage behind each
       starved node makes both delays follow the bias diode. The ``pair`` bench prints the trim
       width's shift for VDD +-5 % at the five sign-off corners, ``reports/pulsegen_reference.md``
       gives k_W at codes 0, 7 and 15 at every sizing corner, and ``tests/test_simulated.py``
       holds the tool's k_W to a plain ngspice deck. The ``vddshift`` bench holds the code that the
       trim lookup chooses at nominal VDD and moves VDD by +-5 %: the larger change of its width is
       0.86 to 2.00 % at the five sign-off corners (``signoff run`` at commit 52a786b), within the
       5 % of fwhm_supply_shift.
   * - R3
     - With one inverter behind the reference, B falls before A rises and a second impulse forms
       every period.
     - serious
     - Three inverters behind the reference's starved node and the locked row ``single_impulse``.
     - ``pulsegen_ref`` has five stages behind its starved node (second review, case 4). The
       ``pair`` bench counts NOR output pulses over a whole period at the slowest and fastest
       settings at five corners and in the 20-sample mismatch runs of the study; the counter is
       tested on a two-impulse waveform in ``tests/test_measure.py`` and ``tests/test_pairpost.py``.
       The range bench comes with the top level.
   * - R4
     - Tap 1 driven by a sharp edge and tap 8 lightly loaded come out short of 2.375 ns.
     - serious
     - A replica stage ahead of tap 1 and a dummy stage on tap 8.
     - ``vcdl`` has a replica stage that drives tap0 and a dummy stage on tap8, and the taps are
       timed from tap0. On the extracted line the spacings run from 2.4976 to 2.5208 ns over the
       five corners, the first and the last among them (``signoff run signoff/vcdl.toml`` on the
       tree of commit 888b502).
   * - R5
     - A bisection of vline can probe under threshold or never bracket 20 ns.
     - serious
     - Both ends evaluated first, a missing edge counted as too slow, an error when 20 ns is not
       bracketed, tap measures listed in may_fail.
     - ``imatun.vcdl.search`` runs both ends first, takes a missing edge as too slow and stops with
       an error when 20 ns is not bracketed, so no tap measure can fail unseen and no may_fail
       list is needed. ``tests/test_vcdl.py`` holds an unbracketed case at each end, a missing
       edge at the low and at the high end, a search that never closes in and a converging one.
       The sign-off's searches locked at every corner and in 20 samples (same run as R4).
   * - R6
     - A bench that imports the installed package runs the unpatched tree, so a planted fault in
       Python goes unseen.
     - serious
     - Benches run the tool with ``PYTHONPATH=$ROOT``.
     - ``tests/test_tree.py`` runs a copy of the tree with ``PYTHONPATH`` on it and checks that
       it imports its own ``imatun``. The ``pair`` bench's post script runs through
       ``benches/post.sh``, which sets ``PYTHONPATH`` to the tree signoff started in, and so do
       those of the load, trim and supply-shift benches. The fault ``trim_lookup_reversed`` patches
       the trim lookup to keep the farthest code, and signoff's faults check catches it through the
       trim bench's post script: fwhm_trimmed reads 0.302 to 1.544 ns, outside its limits at all
       five corners (``signoff run`` at commit 52a786b).
   * - R7
     - The CI budget left out the longest benches and the fault runs.
     - serious
     - Trim codes in one ngspice process a sample, jitter over 20 periods, and the budget
       recounted per bench.
     - ``.ci/run`` and ``make test`` print the wall time of each step.
   * - R8
     - Inverting delay-line stages make the tap spacings alternate between rise and fall times.
     - minor
     - Each stage is two starved inverters.
     - ``vcdl_stage`` is two starved inverters, so every spacing holds one starved fall. The taps
       bench measures both edges and prints the largest difference between a rising and a
       falling spacing, 2.4 to 23.2 ps over the five corners (same run as R4), and the sizing
       report gives it near lock at each corner.
   * - R9
     - Half again the sketch's follower width does not reach 0.32 V, because Vgs falls as the
       output rises.
     - minor
     - Twice the sketch's width, sized with the follower law at ss_hot.
     - The follower law at ss, 85 C, then a grid of followers and pre-driver switching points at
       ss -40 C, ss 85 C and ff -40 C with the shaper, its cap_high MIM and the top cell's wiring in
       place (``reports/pulsegen_sizing.md``). The ``range`` bench's peak_lowest on the extracted
       top cell was 0.353 to 0.448 V at the five corners in the first period (``python -m imatun.rangereport`` at commit a507c0c), and in steady state it was 0.345 to 0.449 V there and 0.247 V at ss_cold_rclow (the same report at commit 627fb4c). After the redesign for mismatch it is 0.349 to 0.444 V at the six corners, and signoff's faults check catches driver_quarter_w on spec:peak_lowest (signoff run at commit 577fcb8). With the fault
       driver_quarter_w planted (``tests/faults/driver_quarter_w.patch`` and ``make views`` on a
       copy at commit ff8311a, then ``signoff sim signoff/pulsegen.toml range``) the lowest peak is
       0.198 to 0.267 V, under the limit at tt, ss_cold and ss_hot, so the row fails, though not as
       far down as the 0.1 V that the review expected. The sign-off extracts the top cell without wire
       resistance; with it, the narrowest setting's peak at ss_cold falls from 0.345 to 0.158 V in
       steady state (``reports/pulsegen_range.md`` at commit 627fb4c; R19).
   * - R10
     - The supply budget took the load charge of a 1.2 ns pulse, not the 2 ns of the widest pulse
       at the slowest corner.
     - minor
     - 14 pC of load charge plus the bias current.
     - The ``supply`` bench at the widest setting and at the narrowest: 0.289 to 0.391 mA at the
       five corners over the first period (``python -m imatun.rangereport`` at commit a507c0c), and 0.279 to 0.385 mA at
       the six corners in steady state (``reports/pulsegen_range.md`` at commit 627fb4c), and 0.313 to 0.416 mA after the redesign for mismatch (signoff run at commit 577fcb8). While the clock is low the keeper and clamp hold every leg of the
       delay cell on, so the widest setting draws a static current in that half period.
       ``tests/test_load_by_hand.py`` holds the average to both clock phases' static currents plus
       the load charge V W / R, within 10 %.
   * - R11
     - The shaper's time constant left out the 1 pF across the 50 ohm.
     - minor
     - tau = 50 ohm (Cs + 1 pF), and Cs sized with the 1 pF in place.
     - Cs is 1.000 pF for tau = 100 ps (``reports/pulsegen_sizing.md``). The ``mono`` bench's
       stretch rows at the narrowest setting give a 10 dB bandwidth of 1.83 to 2.55 GHz and a net
       area under 1e-7 % over the first period (``python -m imatun.rangereport`` at commit a507c0c), and 1.97 to 3.28 GHz
       and under 0.02 % in steady state (``reports/pulsegen_range.md`` at commit 627fb4c); over a whole period the series capacitor passes no charge, so
       the net area is near zero whatever the shape.
   * - R12
     - Magic's MIM generator clamps w and l to 30 um, so a 2 pF square comes out at 1.8 pF.
     - minor
     - Cs drawn as repeated units of at most 30 um.
     - Cs is drawn by Magic's generator as equal units of at most 30 um a side (one unit of
       22.21 um for 1 pF), and LVS of ``pulsegen_shaper`` and of the top cell passes in
       ``signoff run``.

Second review
-------------

The second review read the plan and the specification. Its cases were checked with the shortest
simulation that could show them, or by the plan's own arithmetic where the part is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ``reset`` in ngspice parses the deck again and draws the mismatch anew, so a trim bench that
       steps codes with alterparam and reset measures each code on another die. One nfet_01v8_lvt
       of 0.5/1 at tt_mm read 1.361, 1.260 and 1.132 uA across two resets, and the same 1.260 uA
       after ``alter`` without reset.
     - serious
     - The trim bench steps the codes with ``alter`` on the trim sources and never resets, and a
       test repeats code 0 after code 15 in one sample.
     - The ``trim`` bench steps the 16 codes with ``alter`` on the trim sources in one ngspice
       process and has no ``reset``. ``tests/test_trim_check.py`` runs code 0 again after code 15
       in one mismatch sample of the extracted top cell and gets the same width within 1e-4, while
       that sample's code 0 differs from the one without mismatch. fwhm_trimmed_mc holds in all 20
       samples at tt, 0.777 to 0.835 ns (``signoff run`` at commit 52a786b).
   * - 2
     - The trim budget took its bias spread from a sketch with a VDD-gated leg. The planned
       resistor bias spreads with the device corners and temperature, and the resistor's own
       +-15 % at res high and low comes on top, while tA and tB both scale with 1/I, so four bits
       must cover that spread and the mismatch.
     - serious
     - The trim budget asks for a step of at most 0.1 ns between neighbouring codes at every
       corner and a range that covers the spread plus +-3 sigma_W, met by the bias, the unit leg
       and sigma_W. The trim keeps four bits, because the specification fixes four.
     - Measured in ``reports/pulsegen_reference.md`` (``python -m imatun.study`` at commit
       679c1d8): at code 7 the width spreads by a ratio of 1.46 (0.681 to 0.990 ns) over the corners paired as at
       sign-off and by 1.50 (0.672 to 1.007 ns) with the crossing corners (ss with low, ff with high
       passives); s, the reference's starved delay from slow to fast, is 1.36 and 1.36 with the crossings.
       The largest step is 0.120 ns (at ss, 85 C with high passives, over the 0.1 ns budget), and code 15 reaches 0.982 ns at the
       fastest corner. At the load, on the extracted top cell (``reports/pulsegen_trim.md``,
       ``imatun trim`` at commit 516821f), the largest step is 0.163 ns, from code 0 to 1 at ss,
       85 C with high passives, still over the budget, while the step beside the chosen code is at
       most 0.100 ns at every corner, and code 15 reaches 1.085 ns at ff, -40 C. Both trim rows hold
       at the five sign-off corners and in the 20 samples (``signoff run`` at commit 52a786b), and
       they left ``signoff/pending``.
   * - 3
     - The narrowest width is a small difference of two long delays, and neither its budget nor
       the peak's holds any mismatch, while the range bench runs nominal devices only. Twenty
       mismatch samples of the schematic delay cell at ss_hot gave tA at code 0 and vctrl 0 from
       2.048 to 2.439 ns, a sigma of 0.116 ns, against a planned narrowest width of 0.3 ns
       (``signoff sim signoff/pulsegen.toml cells --corner ss_hot --schematic --samples 20`` at
       commit b902335). The bench's own four-unit bias diode is part of that spread and will be
       shared with the reference path. How much the legs alone give has not been separated yet.
     - serious
     - The narrowest and peak budgets hold 3 sigma of width mismatch, and ``imatun mc`` runs the
       range figures at ss_hot and ff_cold against the same limits.
     - The corner rows hold on the extracted top cell in steady state: the narrowest FWHM is 0.337
       to 0.474 ns and the lowest peak 0.349 to 0.444 V (signoff run at commit 577fcb8). The
       mismatch allowance is not met. Over the 20 samples of the sign-off at ss_hot, ff_cold and
       ss_cold_rclow, the narrowest FWHM at the load has a sigma of 0.054, 0.053 and 0.075 ns, and
       one sample (the tenth) loses the narrowest impulse at ss_hot and at ss_cold_rclow, where four
       samples peak under 0.25 V. fwhm_narrowest_mc is 0.510 ns at ff_cold and the mean plus 3 sigma
       without the collapsed sample is 0.639 and 0.550 ns at the other two; peak_lowest_mc is 0.402,
       0.104 and -0.065 V. Both rows stay in ``signoff/pending``. Beside sigma_W, which the redesign
       of R16 halved, the narrowest width follows the corners: at the load its mean is 0.478 ns at
       ss_hot and 0.326 ns at ss_cold_rclow, 1.47 to 1, because the starved delays follow the bias
       resistor's 15 % either way and the inverters the temperature. With a sigma of 0.03 ns at the load the
       FWHM row would need a mean of at most 0.41 ns at ss_hot, and the peak row, whose impulse keeps
       0.25 V down to a width of about 0.24 ns at ss_cold_rclow, a mean of at least 0.33 ns there,
       a spread of at most 1.24 to 1. Closing the case needs a narrowest width that spreads less over
       the corners as well as the smaller sigma_W. ``imatun mc`` runs the range bench in every
       sample at ss_hot and ff_cold (``reports/pulsegen_mc.md``).
   * - 4
     - Three inverters behind the reference against two behind A give one inverter delay of
       falling-edge margin, not the two the plan asks for.
     - serious
     - Five inverters behind the reference's starved node, and ``imatun mc`` counts impulses over
       a whole period at ff_cold.
     - The reference has five inverters behind its starved node, and the ``range`` bench counts
       one impulse over a whole period at every setting and corner, over the first period (``python -m imatun.rangereport`` at commit a507c0c)
       and in steady state at the six corners (``reports/pulsegen_range.md`` at commit 627fb4c).
       ``imatun mc`` counts one impulse over a whole period at every range setting in every sample at ss_hot and ff_cold
       (``reports/pulsegen_mc.md``, 40 samples at commit bada492). In 400 samples (commit 52a786b)
       it counts 2 in 6 samples at ss_hot and 1 at ff_cold, each at the narrowest setting where
       the impulse has all but gone, with peaks under 20 uV. The counter's level is half the
       impulse's own peak, so it counts the remnant's ripple. That is a listed miss in
       ``tests/test_loadpost.py``.

Review of the changed plan
--------------------------

One reviewer read the sections changed after the second review and worked its cases by hand from
the project's measured leg currents and extracted delays.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The tuning-ratio rule of 3 s came from 1.35/0.45; with the narrowest budgeted at about
       0.35 ns it no longer guarantees the widest width, and s was taken from the bias current
       alone.
     - serious
     - The narrowest width is checked at the slowest corner and the widest at the fastest,
       directly.
     - Both are objectives of the sizing's refinement (``reports/pulsegen_sizing.md``) and rows of
       the width table in ``reports/pulsegen_reference.md``; the ``pair`` bench prints the
       extracted widths at five corners. Narrowest the narrowest is 0.363 ns at ss, 85 C with high passives, against 0.181 ns once the measured sigma_W is taken off (not met); widest the widest is 1.550 ns at ff, -40 C, against 1.35 ns (met).
   * - R14
     - A resistor into a diode alone gives a leg current that rises as VDD/(VDD - VGS), so the
       starved delay falls with VDD whatever R is.
     - serious
     - ``pulsegen_bias`` adds a share VGS/R2 that does not grow with VDD, and a sense stage behind
       each starved node switches where its nfet carries a copy of the bias, so both swings follow
       the diode; the share is set so that the delays grow with VDD just enough to cancel the
       reference's extra inverters.
     - The topology table and the k_W table at every sizing corner in
       ``reports/pulsegen_reference.md``; the ``vddshift`` bench at the load at six corners (the ``pair`` bench's shift_trim_pct at five corners until commit 0021571);
       ``tests/test_simulated.py`` holds the tool's k_W to a plain ngspice deck. k_W at the trim
       code lies within -0.25 to -0.14 over the corners paired as at sign-off and reaches -0.53 at ff, 85 C with high passives; code 0 reaches -0.58 to -0.99 over the paired corners, beyond the budget of 0.5.
   * - R15
     - No single VCTRL_TRIM covered ss and ff at the first sizing's bias, because the vctrl leg's
       current at a fixed voltage does not follow the bias.
     - serious
     - VCTRL_TRIM is 0 V, so the trim point's width spreads with the bias alone; the leg counts and
       the starved-node load are chosen against the windows (code 0 at the slowest corner at most
       0.85 ns less 3 sigma_W, code 15 at the fastest at least 0.75 ns plus 3 sigma_W).
     - The trim-window rows of ``reports/pulsegen_reference.md``: code 0 at the slowest corner is 0.363 ns against 0.583 ns (met), code 15 at the fastest is 0.982 ns against 1.017 ns (not met) with the measured sigma_W of up to 0.089 ns at the trim point.
       At the load the driver widens every code: code 15 reaches 1.085 ns at ff, -40 C, and the codes
       that the lookup chooses run from 3 to 7 over tt, ss and ff at -40, 27 and 85 C
       (``reports/pulsegen_trim.md``, ``imatun trim`` at commit 516821f).
   * - R16
     - The narrowest impulse at ff_cold is shorter than the NOR's own rise, so node C stops near
       half swing and the peak collapses.
     - serious
     - sigma_W at the narrowest setting is held small, device by device from each one's measured
       share, and the NOR keeps its pfet stack.
     - ``imatun mismatch`` shifts one device a run by the kit's one-sigma threshold and ranks each
       group's share of sigma_W (``reports/pulsegen_mismatch.md``, commit 3ce2c58); at the
       narrowest setting at tt its quadrature sum of 0.034 ns agrees with 0.038 ns over 24 seeds,
       and ``tests/test_mismatch.py`` holds the two within 25 % in CI. Three redesigns of the clock
       split were run on the schematic at the narrowest setting, from 0.062 ns at tt and 0.099 ns at
       ss_hot over 20 seeds before:

       1. The switch, the clamp and the sense loads at four times their area (3.18/0.30, 7.12/0.30
          and 10/4 um), as the plan proposed: 0.038 ns at tt and 0.049 ns at ss_hot over 20 seeds.
       2. The switch and the clamp at sixteen times their area (6.36/0.6 and 14.24/0.6 um) with the
          10/4 um loads: 0.044 ns at ss_hot from the sweep and 0.046 ns over 24 seeds. The largest
          shares moved to the inverter behind the sense stage and to the sense stage itself.
       3. That inverter skewed for A's falling edge, its nfet sized for half an inverter delay and
          its pfet for two, which lightens the sense output and lowers the point it must reach
          (kept): 0.034, 0.038, 0.027 and 0.032 ns from the sweep at tt, ss_hot, ff_cold and
          ss_cold_rclow, and 0.038, 0.044, 0.032 and 0.037 ns over 24 seeds. A sense nfet of two or
          four times the area on top gave 0.038 and 0.044 ns at ss_hot from the sweep, because its
          gate slows the starved node's last stretch and the sense output.

       Also tried and dropped: the clock switch below the legs (0.046 and 0.053 ns at tt and ss_hot
       over 20 seeds, but the delays grew to 7.5 ns and the legs' kicks on vbias moved tB by up to
       2.5 ns with the delay cell's setting), legs of 2/8 um units (0.040 ns at ss_hot, with the
       bias settling to only 1 % in five periods) and three times the sense load current (0.065 ns
       at tt). Those runs were scratch decks, not kept. The corner rows hold on the extracted top
       cell: the narrowest FWHM is 0.337 to 0.474 ns and the lowest peak 0.349 to 0.444 V (signoff
       run at commit 577fcb8), so peak_lowest now holds at ss_cold_rclow too. The rows under
       mismatch do not (second review, case 3).

Review of the plan for steady state and mismatch
------------------------------------------------

A separate deck on the extracted top cell found that the first clock period after the operating
point is not the periodic steady state, and a one-sigma threshold sweep device by device explained
sigma_W at the narrowest setting. The plan was changed for both, and one reviewer read the changed
plan for faults between its parts. The figures below come from ``signoff run signoff/pulsegen.toml
--only spec,faults`` at commit 0aacfa6 unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - The supply-shift row was budgeted from first-period widths. In steady state the trim code at
       tt moves +3.9 % and -1.3 % for VDD -5 % and +5 %, k_W about -0.8 on one side.
     - serious
     - k_W and the share are set from steady-state widths at every corner, the bias offset under
       the clock is its own budget line, and the sense stage stays.
     - The sizing's refinement measures the schematic clock split in steady state, and k_W at the
       trim code is checked on the kept sizes at all nine paired sizing corners, where it is -0.249
       to +0.007, within 0.35 (``reports/pulsegen_sizing.md``); the share resistor is one of the
       refinement's free sizes. Before commit 85569bc k_W was an objective of every evaluation; the
       search keeps the same sizes without it, because it already lay within 0.35 at the
       equations' sizes, and each evaluation runs 5 transients instead of 23. At the
       load the ``vddshift`` bench gives fwhm_supply_shift of 1.33 to 2.83 % over the six corners,
       within the 5 % limit and above the 2.5 % aim at ff_hot (2.65 %) and ss_cold_rclow (2.83 %)
       (signoff run at commit 577fcb8). The ``narrowest`` bench prints the clock's offset of vbias and vbp as stretch rows
       (-1.58 to -1.35 mV and +1.9 to +4.1 mV), and ``python -m imatun.clock`` gives them with the
       kicks (``reports/pulsegen_reference.md``); a budget line of their own in the study was not
       added, and the study was not rerun on the redesigned clock split.
   * - R18
     - A step of 0.05 ns beside the chosen code does not fit four bits under the 1/I law.
     - minor
     - The step beside the chosen code is at most 0.08 ns, and 0.1 ns between neighbouring codes.
     - ``reports/pulsegen_trim.md`` (``make trim`` at commit 7d09f2e): beside the chosen code the
       step is at most 0.085 ns (ss 85 C), and the largest step is 0.142 ns, from code 0 to 1 at
       ss 85 C. Both are still missed. The refinement holds the first step at the slowest corner to
       0.101 ns at the NOR output, and the driver widens the narrow codes at the load.
   * - R19
     - The peak under mismatch is judged on an extraction without wire resistance, which overstated
       the narrowest peak at ss_cold by 0.074 V.
     - serious
     - The narrowest setting is run with wire resistance at ss_hot, ss_cold and ff_cold outside CI,
       and the loss is a derating of the peak budget.
     - ``python -m imatun.rangereport`` runs the ``narrowest`` bench on both extractions at ss_hot,
       ss_cold, ff_cold and ss_cold_rclow and prints the loss beside the peak rows
       (``reports/pulsegen_range.md`` at commit 1decd6c). Wire resistance shortens the narrowest
       FWHM by 0.05 to 0.15 ns and takes the peak from 0.358 to 0.316 V at ss_hot, 0.353 to 0.260 V
       at ss_cold, 0.444 to 0.403 V at ff_cold and 0.349 to 0.032 V at ss_cold_rclow, where the
       impulse all but collapses. The loss comes from the width, not the drive, and the derating in
       the peak budget and the driver's sizing is not made yet.
   * - R20
     - The MSB-open fault could not fail the trimmed-width row, because the bench printed nothing
       where the target lay beyond the codes' reach, and no corner needed trim3.
     - serious
     - The trim bench prints the width of the nearer end code and a separate reach figure, and the
       fast corners need trim3.
     - ``loadpost`` prints fwhm_trimmed_ns of the end code and reach_short_ns (tests in
       ``tests/test_trim.py`` just past each end, in both orders of the widths). The fast corners
       do not need trim3 yet: the sizing places code 8 at the trim width at the NOR output, the
       driver widens the impulse at the load by about 0.1 ns, and the lookup there picks codes 3 to
       7 (``reports/pulsegen_trim.md`` at commit 7d09f2e). A scratch sizing with code 10 at the NOR
       output made the fast corners need trim3, but its 35 base and 32 reference legs gave a top
       cell that failed DRC and LVS, which was not mended. trim_msb_open stays in
       ``signoff/pending``.
   * - R21
     - Steady state did not fit the CI hour with a 50 ps step cap over every transient.
     - serious
     - Short steps only near the rising edges, the 16 codes of a sample and the shift bench's three
       supplies each in one settled transient, and the step times printed.
     - ``benches.ruler()`` holds ngspice to 0.2 ns steps from 0.5 ns before each rising edge to
       8 ns after it and lets the rest of the period take steps of up to 2 ns. ``.ci/run`` prints
       each step's time, and the README gives where the minutes go: on a clean clone pinned to two
       cores it took 51.4 minutes at commit b83ca35, against 66.4 at commit 0021571, before the
       short steps ended at 8 ns and the ``pair`` bench lost its supply-shift chains. After the
       redesign for mismatch it no longer fit: at commit 7d09f2e the two-core run was stopped
       after 65 minutes in the sign-off's spec step. With k_W checked once on the kept sizes
       instead of in every evaluation, the ``pair`` bench at five periods and the delay line
       added, a quiet two-core run at commit 292a78e took 64.2 minutes (sizing rerun 9.6, the
       generator's sign-off 40.2), and at commit ba53f5f, with pytest two files at a time and
       the mismatch comparison outside CI, 62.3 minutes. Not met: the README gives where the
       minutes go.
   * - Sixth corner
     - At ss with R and C low at -40 C, slow transistors meet fast passives, and the narrowest
       impulse had a 0.240 V peak in steady state.
     - serious
     - ss_cold_rclow is a sign-off corner where every row must hold, and the two mismatch rows are
       judged there too.
     - The sign-off run at commit 577fcb8: peak_lowest is 0.349 V there (met), and the narrowest
       impulse collapses in 1 of 20 samples there and peaks under 0.25 V in 4, so the two rows
       under mismatch stand in ``signoff/pending`` (second review, case 3).
   * - First period
     - Every bench measured the first clock period after the operating point, where the widths are
       5 to 9 % wider than in steady state.
     - serious
     - Every clocked bench measures a period after at least four whole ones, and a row of ours
       gates its change from the period before at 0.2 %.
     - The settle rows of ``signoff/pulsegen.toml`` at every corner and sample, the hand-made
       waveform of ``tests/cases/narrowest_settling.txt`` in ``tests/test_loadpost.py``, and the
       plain deck ``benches/trim_check.sp``, which runs each code from its own operating point in
       steady state and agrees with ``imatun trim`` within 2 % (``tests/test_trim_check.py``).
   * - Conditions
     - The README did not say that the trim code is chosen at the running temperature, or which
       tap load and vline source the delay line's figures assume.
     - minor
     - The README states both.
     - The README's trim and delay-line sections.

Review of the plan for the narrow end
-------------------------------------

The redesign for mismatch halved sigma_W but left both narrowest rows under mismatch failing. The
plan was changed to treat the narrow end as a window at the load, and one reviewer worked its cases
on schematic decks built from the project's netlists. The window itself is measured by ``imatun
window pulsegen`` (the last section of ``reports/pulsegen_mismatch.md``, run at commit 0eb8b6c with
the command's own uncommitted changes, third clock period, 11 sweep points and 24 seeds a corner).
The redesign that the fixes ask for is not made yet, so the rows below say what stands today.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - Even with equal starved stages the narrow end fails both rows under mismatch at ss_hot: the
       peak sits on a flat top above a steep cliff of the A-to-B time, and above it the FWHM at
       ``out`` grows by 1.6 to 1.8 ns per ns.
     - serious
     - The narrow end is budgeted as a window at ``out`` at each mismatch corner, from the
       measured cliff and gain.
     - ``imatun window pulsegen``. Cliff, gain, mean and sigma of the A-to-B time are 0.298 ns,
       1.90, 0.339 and 0.036 ns at ss_hot, 0.190 ns, 1.84, 0.257 and 0.028 ns at ff_cold, and
       0.303 ns, 1.76, 0.297 and 0.031 ns at ss_cold_rclow, so 3 sigma reaches past the cliff at
       every corner. ``tests/test_window.py`` holds the cliff, the gain and the margins to
       hand-made sweeps and one sweep point to a plain deck. The window is not opened yet.
   * - N2
     - Shorter ramps do not bring sigma of the A-to-B time towards 0.02 ns, because about half of
       tA does not scale with the leg current.
     - serious
     - The sigma budget holds the sense stage's and the next inverter's shares, and delays are
       quoted as ramp and fixed parts.
     - The shares per device at the narrowest setting are in ``reports/pulsegen_mismatch.md``
       (``imatun mismatch pulsegen``, commit 3ce2c58). Not resized yet.
   * - N3
     - A faster NOR alone does not lower the limit at ``out``: doubling its pfet stack moved the
       cliff but raised the gain to about 2.
     - serious
     - The NOR, the pre-driver and the follower are sized together against the sweep of the A-to-B
       time at ``out``.
     - The sweep exists (``imatun window pulsegen``). The output chain is not resized yet. The
       window's ss_cold_rclow figures hang mostly on the 20.8 fF that ``driver.TOP_WIRING`` puts
       on node c, an estimate taken before the driver was resized, which is to be refreshed first.
   * - N4
     - With equal starved stages the code-0 width is all gate delay, with k_W of -1.5 to -2, and
       the trim codes' supply shift rose to 4.6 % at ss_hot.
     - serious
     - Code 0 leaves the k_W budget and is printed on its own, and the share is re-centred for
       the trim codes at ss_hot and ss_cold_rclow.
     - The sizing checks k_W at the trim code alone (``reports/pulsegen_sizing.md``), and
       fwhm_supply_shift is 1.33 to 2.83 % (signoff run at commit 577fcb8). Code 0 is not printed
       on its own yet.
   * - Minor
     - Both step rules were stated at the NOR, the widest row binds at ss_cold_rclow, and the
       spread of the narrowest width over the corners is the wrong test.
     - minor
     - Both step rules are stated at ``out``, the ramp is as short as the widest row at
       ss_cold_rclow allows, and each corner's margin to the cliff replaces the spread.
     - The margins to the cliff are printed by ``imatun window pulsegen``. The step rules at
       ``out`` and the ramp are not changed yet.
