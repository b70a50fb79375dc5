Design review of the level-shifter plan
=======================================

This table follows the findings of the plan's design review and of a second reading of the plan. For each finding it gives the failing case, its severity, the change that answers it, and the test or run that covers it. Where the covering part belongs to a later step of the work, the table says so, and the part stays listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - finding and failing case
     - severity
     - answer
     - covered by
   * - DR1
     - Comparing the pull-down with the limiter's saturated current predicts failure at W = 14 um at ss, 0 C, VDDL 0.45 V, VDDH 1.98 V, where a DC half-latch still flips. The real failure lies near 3 um, so the planted fault would not be caught and the pull-down would be four times too wide.
     - high
     - The conversion criterion compares the pull-down current with the load stack's current at VDDH - \|Vtp\|, and the flip time with half a bit.
     - ``drainshift size`` applies the criterion from the device tables. The trip level is the highest level of the pulled-down node at which the opposite load, gated by it, swings the opposite node through half of VDDH within half a bit by the node equation. On the sized cell, with pull-downs of 1 x 0.5 um and limiters of two 0.42 x 8 um stages, the test ``sizer-dr1-half-latch`` finds that 16 DC half-latches at ss, 0 C, VDDL 0.45 V, VDDH 1.98 V reach the trip level of 1.405 V at 2.69 fingers, where the criterion needs 2.73. Without margin the criterion predicts failure at ss up to 2 fingers. The convert bench counts 4 errors at 2 fingers (``sizer-dr1-convert-fails``) and none at 3 (``sizer-dr1-convert-passes``). The fault ``pulldown_predicted_fail`` plants the 2-finger pull-down through the sizer.
   * - DR2
     - The energy budget had no leakage term. At tt 85 C the cell leaks 60 to 170 nW, so a 1 us window would exceed 400 fJ.
     - high
     - The energy bench integrates one 200 ns period after a warm-up period, and RBB is about 1 Mohm per bit.
     - The energy bench (``benches/energy.sp``) and the hand calculation of its leakage share at tt 85 C in the benches' guide. ``drainshift size`` sizes RBB at tt 85 C from an ngspice run of the p-well through 1 to 16 segments, and takes the fewest segments that hold the body-bias leakage over one window within 2.5 % of the energy limit. ``drainshift check`` sets the energy bench at tt 0, 27 and 85 C beside the sizer's prediction in ``doc/delay_check.md``, and ``sizer-dr2-energy`` holds the two within a factor of 2. The test ``sizer-body-static-bench`` finds the p-well run's body current at tt 27 C equal to the static bench's on the same netlist.
   * - DR3
     - gm/ID = alpha/Veff with a fixed threshold gives a negative Veff at fs, 0 C, VDDL 0.45 V, so the k sigma margin would add current.
     - high
     - alpha and VT are fitted freely near the operating point, and the current factor is checked against the table.
     - The test ``model-dr3-drive`` on the fs, 0 C table at VGS 0.45 V and VBS 0.4 V. The free fit gives Veff = 1.67 V and gm/ID within 0.5 % of the table's slope, where the constant-current threshold gives Veff = -0.17 V. The current factor at k = 3.77 lies within 0.5 % of the table's. ``doc/characterisation.md`` gives the figures.
   * - DR4
     - The planned leaf cells could not build the input inverter's PMOS, the output NMOS, the limiter or the resistor, and netgen merges parallel devices only.
     - medium
     - A leaf for each device kind, a long-channel limiter leaf, a resistor segment leaf, and a netlist with one instance per drawn finger and segment.
     - The test ``netlist-counts`` (kinds and counts against the record) and signoff lvs on the one-bit cell.
   * - DR5
     - Below about 0.3 V of body bias no width meets conversion and delay at fs, 0 C, so the sizer's search would not end.
     - medium
     - The sizer checks the width-independent ratio first and exits non-zero with the bias and corner named.
     - ``drainshift size`` checks the ratio first at every section, 0 C, VDDL 0.45 V and VDDH 1.98 V, against the 40 ns delay limit, with each finger's drain capacitance from the device tables. The load study moved the pull-downs from L = 0.15 um to L = 0.5 um, which carries about four times the current at the weak corner for the same drain capacitance. The ratio is now 15.7 at 0.4 V and 1.77 at 0 V, both at fs (``sizer-dr5-full-bias``, ``sizer-dr5-no-bias``), so the sizer accepts every bias step and says so in ``doc/sizing.md``. The test ``sizer-dr5-short-limit`` shows the refusal, with the bias and the corner named, against a delay limit 5 % shorter than the sized pull-down meets, and a limit 5 % longer passes. The record reader refuses a bias outside 0 to 0.4 V (``record-refuses-*``).
   * - DR6
     - A Verilog supply check on VDDL or VBB reads as X in the sign-off's logic check, and an input driven to VDDH would not match Liberty characterised at VDDL swing.
     - medium
     - Planned as a model that checks VDDH and VSS only. The second reading below shows that this hides a stuck output, so the Verilog view will check VDDL too.
     - ``drainshift verilog`` writes the view, which checks VDDL and VBB as well as VDDH and VSS (case SR2). ``signoff/shifter_lib.toml`` sets ``levels`` for A and ``bias`` for VDDL and VBB, and the Liberty function passes the logic check at tt, ss and ff. The view puts its supply and bias ports under ``USE_POWER_PINS``. The logic check compiles it without that macro, where Y follows A, and its Verilog items pass at tt, ss and ff. The ``views-verilog`` tests in ``tests/views.test`` run the powered variant, which the logic check does not see.
   * - DR7
     - Fitting a pair's sigma(dVth) as the device coefficient makes A sqrt(2) too large and widens the pull-down by 27 %.
     - medium
     - A = sigma(dVth) sqrt(WL) / sqrt(2), compared with the kit's parameter within 15 %.
     - The test ``model-dr7-pair-value`` on the Monte Carlo pairs of ``drainshift pelgrom``. The device values, 5.26 mV um for ``nfet_01v8_lvt`` and 5.68 mV um for ``pfet_01v8``, lie within 4 % of the kit's, and the pair values, 7.44 and 8.04 mV um, fail the 15 % comparison.
   * - DR8
     - The tile's mismatch row makes 640 pull-down draws. k = 3.0 passes them all with 42 % odds only.
     - medium
     - k is set for the tile, from its count of draws of every device that sets an edge at VDDL 0.45 V (DR17).
     - ``doc/sizing.md`` states k = 3.77, the pull-down's threshold sigma and the mismatch that k allows (``sizer-dr8-report``). The tests ``model-k-hand`` and ``model-k-step`` hold the solver at 640 draws, where it gives 3.591, and on both sides of 662.1 draws, where k crosses 3.6. The one-bit mismatch row passed in all 160 runs on the sized cell after extraction. The tile's mismatch row is not built yet.
   * - DR9
     - Some 760 ngspice runs at 2 s of model loading each would take 25 CPU-minutes before any transient.
     - medium
     - One deck per corner, which sweeps every finger's table inside it, one deck per Monte Carlo size, 200 ns bits, and a timed CI run.
     - A whole ``.ci/run`` on a clean clone of the first one-bit cell, in which signoff started 324 ngspice runs, took 71 s on 8 cores and 3 min 55 s when held to 2 cores with ``taskset``. The characterisation step adds 21 ngspice runs, 15 corners of tables and 6 Monte Carlo sizes of 500 pairs, which took 1 min 27 s on 2 cores with ``taskset``. With it, the whole ``.ci/run`` took 4 min 49 s on 2 cores. With the sizing, the delay check and the first planted fault, the whole ``.ci/run`` on a clean clone took 9 min 4 s on 2 cores with ``taskset``. With the load study's cell, the ramp bench's 24 runs and the review's tests, it took 10 min 49 s on 2 cores with ``taskset``, in which the sign-off's spec and faults checks took 167 s and 93 s. The tile and Liberty are not in that count yet.
   * - DR10
     - The tap-ring rule passed when it found no forward-biased NMOS.
     - low
     - The rule fails, with the count, when it finds none or cannot load the cell. It flattens the cell with its leaves before it counts, so fingers in subcells are judged, and it fails on a subcell that it cannot find.
     - ``tests/tap_ring.test``, run by ``make test``, with a missing layout, an empty one, a file that is not a layout, a missing subcell, an lvt finger outside the deep n-well, a cell with no deep n-well, gaps of one grid step in each ring, a ring closed by an abutting tap strip, and a Magic run that prints no verdict. Only the closed test cell, the ring closed by a strip and the sized cell pass. On the sized cell the rule judged 19 fingers, five of MN1, nine of MI2 and five of MN2. On the eight-bit tile it judges 152, eight times as many (``tap-ring-tile``), and a gap of one grid step in the tile's shared p-tap ring, under the n-tap column between its first two slices, fails (``tap-ring-tile-gap``). The planted fault ``tap_ring_removed`` is caught by the rule.
   * - DR11
     - The 0.40 V stretch row needs W of at least 22 um at fs, 0 C, VDDH 1.98 V, which breaks the 5 nA static row.
     - low
     - The pull-down is not widened for a stretch row, which stays printed with its best figure.
     - The ``vddl_min`` stretch row, which CI prints after the sign-off with its cause. For the chosen cell the bound is the falling delay after extraction, not the static current (sizing attempts, the stretch row).
   * - DR12
     - With the plain long-channel limiter, no pull-down width and limiter length both converts at fs, 0 C, VDDL 0.45 V, VDDH 1.98 V and meets 40 ns at sf, 0 C, VDDL 0.5 V, VDDH 1.62 V.
     - high
     - A limiter study that records each attempt.
     - ``drainshift size targets/attempts/first_cell.tcl --grid`` writes ``doc/limiter_grid.md``, 25 points of 8 to 16 pull-down fingers and limiter lengths of 8 to 16 um on the schematic, around the first sized cell's other devices. The load study in ``doc/sizing_attempts.md`` starts from that grid and ends with pull-downs of L = 0.5 um and a plain limiter of two stages, which meets every binding row on the schematic.
   * - DR13
     - On the first extracted cell 1016 fJ of the 1210 fJ at tt 85 C is drawn through the output inverter, as crowbar while ``left`` rises slowly through the long limiter.
     - high
     - The output inverter is drawn at the minimum width, 0.42 um, and the pull-downs' longer channel lets a limiter strong enough to lift ``left`` in a few nanoseconds still lose to them. The energy is measured with the output stage's share for every attempt of the load study.
     - ``drainshift energy`` and ``drainshift check`` integrate the energy that MO1's channel draws from VDDH over the energy bench's window, and ``doc/delay_check.md`` gives it at tt 0, 27 and 85 C, 46 to 48 % of 152 to 175 fJ on the schematic, about the load's own CV2. The test ``sizer-output-share-second-simulation`` finds that figure within 3 % of the energy from a separate supply for MO1 in the same deck. ``doc/sizing_attempts.md`` gives the share of each attempt. The energy row after extraction is printed by every CI run.
   * - DR14
     - After extraction the falling delay at ss, 0 C, VDDH 1.62 V grows from 41.2 ns to 60.3 ns, because the floorplan runs about 12 um of metal2 from the latch to the output inverter.
     - high
     - The output inverter and the loads next to the pull-downs, and the tiler's report of each node's extracted capacitance beside the sizer's estimate.
     - The compact floorplan puts both loads and the output inverter beside the pull-downs, and the extracted falling delay is 28.37 ns at sf, 0 C, VDDH 1.62 V with the supply straps and pins drawn. ``doc/node_capacitance.md``, which ``make layout`` writes, sets each node's extracted wiring beside the sizer's estimate, and ``capacitance-default`` holds every node within its band. The delay rows after extraction are printed by every CI run.
   * - DR15
     - At fs, 85 C, VDDL 0.45 V the input inverter leaves ``abar`` at 0.37 to 0.44 V with A high, because the off ``pfet_01v8_lvt`` leaks about as much as the input NMOS conducts. A bypassed probe chattered there.
     - high
     - The input NMOS is an ``nfet_01v8_lvt`` of L = 0.5 um, and ``drainshift size`` gives it the fewest fingers that hold ``abar`` within 10 % of VDDL above VSS at every section at 85 C and both ends of VDDL, each device k sigma the wrong way, and checks the other state against the same bound.
     - The rows ``input_low`` and ``input_high`` of ``signoff/shifter.toml`` hold ``abar``'s distance from its rail at sf and fs, 85 C, both ends of VDDH and VDDL, through the ramp bench. On the schematic the worst is 3.2 % at fs, 85 C, VDDL 0.45 V, against the sizer's 9.8 % with its k sigma margin. The tests ``sizer-input-count`` (the sized count meets the bound and one finger fewer does not), ``sizer-input-search-bound`` and ``sizer-input-level-second-simulation`` (20.0 mV by operating point against 25.9 mV predicted without margin) cover the sizer's part. ``doc/sizing_attempts.md`` gives each attempt's levels.
   * - DR16
     - The netlist gave every pull-down finger its own drain and source area, while the drawn fingers share their diffusion, so every schematic figure that rests on junction current was about twice the drawn one.
     - low
     - The netlist gives each finger the areas and perimeters that the tiler draws. A row's end column belongs to one finger, a column between two mirrored fingers is shared half and half, and each finger and stage of a limiter stands alone.
     - The tests ``netlist-geometry-row`` and ``netlist-geometry-stack`` on the rule, and ``junctions-default``, which extracts the default cell with ``signoff extract`` and finds the netlist's area and perimeter on every net of every device kind within 1 % of the extracted ones.
   * - DR17
     - The k sigma margin covered only the pull-downs, but the input inverter's ``pfet_01v8_lvt`` sets the edge on ``abar`` at VDDL 0.45 V, with twice the lvt NMOS's mismatch parameter. At the tile's draw one input PMOS finger would take about 245 ns to lift ``abar``.
     - high
     - ``drainshift pelgrom`` fits ``pfet_01v8_lvt`` as well. ``drainshift size`` takes MI1, MI2, MN1 and MN2 k sigma toward off, each with its own kind's coefficient and gate area, and sets k from the tile's 4 x 8 x 40 = 1280 draws, which gives 3.77. Conversion is also judged with abar's edges, and a falling input fails when MI1 lifts ``abar`` too late, so a weaker MI1 would take more fingers. The sized cell's four fingers already meet it, and no count changed. ``doc/sizing.md`` says why the load stack and the output inverter are left out.
     - ``model-pelgrom-input-pmos`` and ``model-dr7-pair-value``: the fit gives 9.99 mV um for ``pfet_01v8_lvt``, 8.3 % below the kit's 10.89, and the pair value fails. ``margin-weak-input-pmos``: one finger of MI1 takes 226 ns to lift ``abar`` to MN2's takeover level at sf, 0 C, and fails. The fixed runs of ``tests/margin.test`` shift every finger of MI1, MI2 and MN2 by k sigma toward off on the schematic at ss, 0 C, VDDL 0.45 V, VDDH 1.62 and 1.98 V, and each converts. MI1 shifted 5k sigma fails, and 3k sigma still converts, a listed miss. The tile's mismatch row converts in all 160 of its samples at ss on the extracted tile.
   * - DR18
     - The CI budget counted model loading but no transient time. The tile's sign-off runs about 400 transients of an eight-bit extracted netlist, 25 to 37 minutes on 2 cores by the review's timing.
     - high
     - A budget line for each configuration in CPU-minutes, from timed runs. The tile reuses the bit's sizing, and only its RBB is sized, from three ngspice runs of the p-well.
     - ``make budget`` times one extracted convert transient of each cell on one core at ss, 0 C, VDDL 0.45 V, VDDH 1.98 V: 0.31 s for the one-bit cell and 2.57 s for the tile, each beside 3.5 s of model loading in its deck. The README's section on continuous integration gives each configuration's budget line and its time in a whole ``.ci/run`` on a clean clone held to 2 cores with ``taskset``. ``.ci/run`` prints the time of every step. In the 2-core run of the tile's benches, the tile's sign-off took 37.8 of its 40 CPU-minutes, with the shortest pattern that takes each neighbour case once, a vmin search that tries the top of the range only when it has to, and ngspice's KLU solver. The vmin search does not start from the bit's figure, because a deck does not know its corner.
   * - DR19
     - The plan let the project mark a row out of reach with ``out_of_reach``, a key of the locked row that the project's own file cannot repeat.
     - medium
     - A row out of reach stays in ``signoff/pending`` with its best figure, and its reason names the three records. ``out_of_reach`` is added to the locked limits at review once the records show it.
     - ``signoff/pending`` and the lock comparison that every ``signoff run`` makes. No row is out of reach so far. Every binding row of the tile is met after extraction, and no ``out_of_reach`` key is written in the project's files.

Second reading
--------------

These cases came from a second reading of the plan and the specification. Each was tried with the shortest simulation that could show it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - id
     - case
     - what the run showed
     - answer
   * - SR2
     - The planned Verilog model ignores VDDL. With VDDH on and the core switched off, the cross-coupled pair holds its last state while the model reports Y = 0, so a chip's power-down simulation passes while the I/O signal stays high.
     - Holds for microseconds. The deck ``tests/cases/core_power_down.sp`` raises A, then takes VDDL and A to 0 V at tt 27 C on the schematic. Y reads 1.80 V before and 1.80 V 1.9 us after the core goes off. ``make test`` runs the deck in ``tests/power_down.test`` and fails when Y drops below 90 % of VDDH. Over 200 us the node that the latch held low floats instead, as RV1 below shows.
     - The Verilog view drives Y to X when VDDL is off, and the project's own test checks it with VDDL on and off. The supply and bias ports sit under ``USE_POWER_PINS``, and the sign-off's logic check, which reads a bias port as high only above VDDH/2, compiles the view without them. ``drainshift verilog`` writes the view, and the tests ``views-verilog-vddl-off``, ``views-verilog-power-up`` and ``views-verilog-vddh-first`` run it in iverilog.
   * - SR3
     - An output that switches, falls back and switches again passes a convert bench that looks only at the end of each bit and a delay bench that takes the first crossing.
     - Holds for the plan's bench table as written.
     - The delay bench measures to the last 50 % crossing in the bit, and the convert bench counts an error for every bit whose output crosses VDDH/2 more often than its input edge calls for. The count is also printed as ``convert.extra_crossings`` and held at zero by a row of the project's own configuration.

Review of the load study
------------------------

The load study changed the cell, so it had a review of its own. The review had no part in the study and was given only the specification and ``doc/sizing_attempts.md``. It worked cases through the chosen cell on the schematic at the worst corners and reported these six findings. The figures in the second column are the review's, from decks built on the sign-off's own headers.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - finding and failing case
     - severity
     - answer
     - covered by
   * - RV1
     - With VDDH up and VDDL at 0 V, neither pull-down conducts, and the node that the latch held low floats to where the leakages of its devices balance. At tt 27 C and VDDH 1.98 V, 200 us after VDDL goes off, ``left`` sits at 0.746 V, VDDH draws 3.9 uA per bit through the output inverter, and Y still reads 1.91 V. At ff 0 C Y flips to 0.04 V with 10 uA. VDDH up before VDDL gives the same state. The specification holds VDDL at 0.45 to 0.6 V only.
     - high
     - The cell needs VDDL whenever VDDH is up. The datasheet states it, and the Verilog view drives Y to X with VDDL off (SR2). Cross-coupled NMOS keepers of 0.42 x 2, 4 and 8 um on ``left`` and ``right``, tried on a copy of the chosen netlist, held the node, with 0.62 nA from VDDH and Y at 1.98 V after 200 us at tt 27 C. They missed conversion with 4 errors at fs, 0 C, VDDH 1.98 V, VDDL 0.45 V at every length, at 4 um they also missed the energy, and at 8 um the falling delay as well, because their gates load ``left`` and ``right``, so they were not kept. A hold that needs no VDDL is not built.
     - ``power-down-hold-current`` and ``power-down-hold-level`` in ``tests/power_down.test``, listed misses, which run the case at tt 27 C and ff 0 C.
   * - RV2
     - Input edges of 5 to 10 us at sf, 85 C, VDDH 1.62 V, VDDL 0.6 V cross the output three times on the falling edge. The node between the limiter and the load lifts ``left`` past the output inverter's threshold when the latch flips, and MN1, still partly on at the input's threshold, pulls it back. With mismatch 11 of 20 samples fail at 10 us and 8 of 20 at 5 us. Edges of 1 to 3 us and of 20 to 100 us do not fail.
     - high
     - The ``no_oscillation`` row holds 1 us edges, and the datasheet states 1 us as the input's longest transition. An input stage with hysteresis would lift the limit and is not built.
     - ``edges-1us`` and ``edges-10us`` in ``tests/edges.test``, the second a listed miss.
   * - RV3
     - At the cold skewed corners the latch flips only near the rails of the input. With 1 us ramps the rising threshold is 99.4 % of VDDL at fs, 0 C, VDDH 1.98 V, VDDL 0.45 V, and the falling one 14 % at sf, 0 C. At fs, 0 C an input high level 30 mV short of VDDL gives 4 errors, and 20 mV short fails 7 of 40 mismatch samples. The falling delay at sf, 0 C, VDDH 1.62 V grows from 16.0 ns with 1 ns input edges to 38.2 ns with 60 ns edges.
     - medium
     - The specification sets neither the input's slew nor its high level. The datasheet states that A's high level lies within 10 mV of VDDL. The Liberty views give both delays against the input's transition from 0.05 to 20 ns, A's ``max_transition``, beyond which the falling delay at ff, 85 C crosses zero (README, timing views).
     - ``edges-input-short`` in ``tests/edges.test``, which converts at fs, 0 C with A 10 mV short of VDDL, and the timing views' arcs check at tt, ss and ff.
   * - RV4
     - The cell works within a window of VBB that neither the specification nor the record states. At fs, 0 C, VDDH 1.98 V, VDDL 0.45 V, VBB 0.30 V gives 5 errors and 0.31 V converts with a slowest edge of 185 ns. At tt 27 C the body current reaches 20.4 nA at VBB 0.47 V. VBB that arrives 5 us after the other supplies leaves Y at 1.50 V with 10 uA from VDDH until it does.
     - medium
     - The usable window is 0.31 to 0.46 V, and VBB must be up with VDDL. The datasheet states both, with the window's reach below and above the signed-off bias. The accepted bias steps in ``doc/sizing.md`` say which biases a new sizing accepts, not the sized cell's tolerance.
     - ``edges-body-low`` in ``tests/edges.test``, which converts at fs, 0 C with VBB at 0.35 V.
   * - RV5
     - The benches ramp the supplies over 10 ns, which the limiters' 8 um channels cannot follow, and the model then drives the node between two limiter stages to -13.8 V at fs, 0 C. The ramp deck's power-up with the input high therefore started from a state that the chip cannot reach. Over 1 us the node reaches -1.07 V, and over 10 us it stays at 0 V.
     - low
     - The ramp deck now ramps the supplies over 10 us. The other decks keep 10 ns, because they take no figure before 200 ns, and the convert deck judges the first bit from the state that the latch has settled in.
     - The ``no_oscillation`` row, 0 errors in 24 runs on the schematic with the 10 us power-up.
   * - RV6
     - No row holds the VDDL current. With the input held high it is 4.89 nA at tt 27 C, 99 nA at tt 85 C and 1.53 uA per bit at fs 85 C, the input PMOS's leakage that the input NMOS holds down.
     - low
     - The static deck prints ``iddl_low_na`` and ``iddl_high_na``, and the datasheet states them beside the review's figures. The specification holds no VDDL row, so no figure gates.
     - ``bench-static-core`` in ``tests/benches.test`` on the deck's VDDL figures, and the static deck in every sign-off run.

