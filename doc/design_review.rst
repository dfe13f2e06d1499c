Design review
=============

The findings below come from a review of the plan held before any design work, with only the requirements and the plan, from a second set of cases read later from the plan and the specification, from a second review of the plan's delay method and capacitance ranges, from the third and fourth reviews of the state histories, the kit corners and the release 2 budget, from a fifth review of the library with both histories, its faults and its direct runs, and from a sixth review of the first landed surrogate. Each finding below names the failing case, its severity, the fix, and the test or run that covers it. A finding that no test covers yet names its row on ``signoff/pending``. The figures of the first table (combination counts, run counts, delays and core minutes) are the review's own, worked from the plan and the kit files; the figure of case S-2 names the run that made it.

1. Findings of the first review
-------------------------------

The table below holds the first review's findings.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR-1
     - high
     - DLLx1 pin D with CLK low and a stored value unlike D: the latch is transparent, the state cannot be held and the state check fails. About 120 of 528 raw combinations cannot be held.
     - States are the reachable combinations, found per pin and edge from the catalogue's storage behaviour. Values are loaded while the element holds, rise and fall run apart where the first edge breaks the second's state, and dropped combinations are listed with their reasons.
     - ``tests/test_states.py`` (DFFASRHQNx1 with RESETN low and a stored 1 dropped, both low keeping a stored 1, the ICGx4 CLK states set by ENA and SE); ``tests/test_runs.py::test_every_kept_state_of_latch_d_passes_its_check`` (real runs); ``make lib`` on all 18 cells, whose dropped lists stand in ``reports/tt/CELL.txt``
   * - DR-2
     - high
     - SDFLx2 is clocked on the falling edge in all three flavours, but the plan gave it CLK. Every state check of its CLK runs and signoff's logic check would fail.
     - The catalogue gives ``clocked_on "!CLK"``, and the kit stage compares clocking, enable, data, clear, preset and clock gating of every catalogue cell with the kit Liberty by truth table and stops on a mismatch.
     - ``tests/test_catalogue.py`` (a catalogue with ``clocked_on "CLK"``, without the clock gating, with the enable role on SE, or with clear or preset of the wrong polarity is refused, and the committed one passes for all 18 cells and the driver); ``utcap kit-check``
   * - DR-3
     - high
     - A planted fault turns no item from pass to fail when no ``[[spec]]`` row names the bench that catches it.
     - Every proof prints a figure held by a row. The calibration and kit rows stand in the locked file with their benches ``calibration`` and ``kit``.
     - calibration, kit median, driver table, driver delay, timed path, mapping and direct runs by ``signoff run`` (rows ``driver_table``, ``driver_delay``, ``timed_path``, ``mapping_unmapped_storage``, ``mapping_kinds_missing``, ``direct_runs``); the six faults of the direct runs (the four of the specification and the two kept proofs of the edge-sense and coverage items) are ``[[fault]]`` entries whose own command, ``utcap verify --cell``, names the cell and pin that fails; the held-out points of release 2 print ``heldout_worst_ratio`` and ``kit_corner_worst_ratio`` under the rows ``held_out`` and ``held_out_kit_corners``, and the Miller fault is the ``[[fault]]`` entry ``miller_dropped``, whose command ``utcap heldout --cell --pin`` names the pin
   * - DR-4
     - high
     - Release 2 corner SS, 0.60 V, -55 C has no kit Liberty for its header and no kit median.
     - Units and thresholds from the kit file of the same process, voltage and temperature from the corner; the kit median is judged at the kit's three corners only.
     - not covered yet (``plan:review:DR-4``)
   * - DR-5
     - high
     - Every state at every anchor costs 3,168 runs against the 306 that six anchors a pin allow.
     - An anchor is one run in the worst state found at TT; every state runs at the held-out points.
     - the slew study at TT (``reports/tt/slew_study.csv``) names every state that is largest or least at any slew, and each anchor runs exactly those states in both histories (``tests/test_surrogate_flow.py``, anchor copies); every reachable state runs at each held-out point, in ``utcap surrogate`` and in ``tests/test_surrogate_flow.py`` (a fresh run of one held-out point)
   * - DR-6
     - high
     - Seven coefficients a pin against at most six anchors, with a 0.03 fF bound against a 0.13 fF slew effect.
     - Supply, temperature, process and the Miller-onset law are pooled per flavour; each pin fits three coefficients.
     - ``utcap/surrogate.py``: the law of each value is fitted once per flavour over every pin's anchors in ``make lib`` and held in CI, and each pin fits gate, Miller size and onset; ``tests/test_surrogate.py`` (known law and pin coefficients returned, one anchor fewer than the model needs refused); held-out rows ``held_out`` and ``held_out_kit_corners`` of ``signoff/utcap.limits.toml``; pins that miss stand on ``signoff/pending`` with their measured error
   * - DR-7
     - high
     - Two INVx1 stages into four DLLx1 clock pins: the driver table's 2 ps a stage and the pins' slew error add to about 5.5 ps against a 2.9 ps bound.
     - The driver table gets its own bound of 0.3 ps or 1 % with load points added below 2 fF; the delay proof reports driver and pin error apart.
     - ``utcap driver`` with the ``driver_table`` row; ``utcap prove-dcalc`` (table and pin parts in ``reports/tt/dcalc.txt``); ``utcap prove-path`` with the ``timed_path`` row; ``tests/test_driver.py`` (interpolation and added loads)
   * - DR-8
     - medium
     - Without ``clock_gate_*_pin`` attributes Yosys clockgate drops the ICGx4 and maps no flop.
     - The writer marks the four pins and GCLK's ``state_function``.
     - ``utcap map`` with the rows ``mapping_unmapped_storage`` and ``mapping_kinds_missing`` (Yosys selects the written ICGx4 of each flavour); ``tests/test_mapping.py`` (a clock gate without the pin attributes maps no clock gate and raises ``mapping_kinds_missing``); ``tests/test_liberty.py`` (the clock-gating group)
   * - DR-9
     - medium
     - No pin's rise and fall differ by more than the tolerance in the kit's tables, so a swap passes the value check.
     - The direct runs add an edge-sense item wherever the gap exceeds the method's numerical resolution; the swap is planted on the pin with the largest gap.
     - ``utcap verify`` judges the order of rise and fall of every charge value and range end wherever the direct gap exceeds the resolution that ``make lib`` measures; ``tests/test_verify.py`` (edge-sense tests); the ``swapped_edges_within_bound`` fault on ICGx4_ASAP7_75t_L CLK, the pin of the largest measured gap in fF (0.082 fF in ``make reports`` at source commit 40c17f5, below the value bound, so only the edge-sense item catches it), in ``signoff run``; the ``swapped_edges`` fault itself sits where the gap exceeds the value bound (DR-25)
   * - DR-10
     - medium
     - Faults that rerun the whole library cost 23 to 55 core minutes more than the budget gave.
     - Faults run the checks on their own cell; the benchmark prints their cost.
     - every fault runs ``utcap verify --cell`` on its own cell; ``utcap bench`` prints the core minutes of verify over the CI cells of each corner and of each fault's runs (``reports/bench.txt``)

2. Cases of the second review
-----------------------------

The table below holds the cases read later from the plan and the specification. Each held for the plan as it was written.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - case
     - severity
     - failing case
     - fix
     - covered by
   * - S-1
     - high
     - Where rise and fall of the worst state need separate loads, six anchor runs give three values an edge, so leaving one anchor out leaves two values for three coefficients.
     - An anchor is one transient that loads and measures the worst rise state, then loads and measures the worst fall state. The planner already joins a rise and a fall in one run wherever the rise leaves the fall's state in place.
     - not covered yet (``plan:review:anchor_pairs``, rule in ``plan:release2:surrogate``)
   * - S-2
     - high
     - The capacitance range's lower end comes from worst-state anchors only. In the run of section 3 of the datasheet, DFFHQNx3_ASAP7_75t_L pin D rises with 0.600 fF at CLK=0 and 0.472 fF at CLK=1 with IQ=1, so the lower end would be 0.128 fF too high.
     - Each anchor transient also measures the state with the least value, the lower end is fitted from it, and a row holds it to the least value over the states at the held-out points.
     - not covered yet (``plan:review:range_lower_end``, rule in ``plan:release2:capacitance_ranges``)
   * - S-3
     - high
     - A cell whose new run fails kept its earlier file in ``build/lib``, where OpenSTA, Yosys and signoff read it as today's.
     - A run writes its library into a new folder with only the cells that passed and swaps it in at the end; the earlier library is kept as ``build/lib/tt.previous``.
     - ``tests/test_runs.py::test_failed_cell_leaves_no_old_file_in_the_library`` (a real run with a broken deck over an earlier file)
   * - S-4
     - medium
     - The result cache key holds no measurement code, so a corrected crossing function still returns old records, also to the direct runs.
     - The key also holds UTCAP's measurement code and ``bsimcmg.osdi``, and the direct runs never read the cache.
     - not covered yet; the cache is not built (``plan:review:cache_key``, rule in ``plan:release2:cache``)

3. Findings of the second review
--------------------------------

The table below holds the findings of the review of the delay method and the capacitance ranges.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR-11
     - high
     - With ranges from the delay-effective to the charge value, OpenSTA's late analysis takes the charge upper end, so a path into four DLLx1_ASAP7_75t_R clock pins stays 15 % to 16 % slow.
     - Both range ends are delay-effective values (least and largest over the states), and ``rise_capacitance`` and ``fall_capacitance`` keep the charge values. The driver-delay proof and the timed path hold early and late analysis to the same bounds.
     - ``utcap prove-dcalc`` (fails when the load in ``report_dcalc`` is not the range end of that analysis); ``utcap prove-path`` (``reports/tt/path.txt``, with the kit's Liberty 17 % to 19 % slow beside it); ``tests/test_liberty.py`` (range round trip)
   * - DR-12
     - high
     - A lower end 0.05 fF high, or swapped rise and fall ranges, passes proofs that only repeat the run the value came from.
     - The direct runs derive both range ends again by the delay method over every reachable state, and the edge-sense item covers the ranges.
     - ``utcap verify`` derives both ends of every range again by the delay method and the fastest-slew charge over every reachable state and holds them to 5 % or 0.03 fF, with edge-sense items on the ends; ``tests/test_verify.py`` (range-end selection in both orders)
   * - DR-13
     - high
     - Release 2 writes ranges away from TT that were never simulated there.
     - Each anchor also runs the delay method in the states of both range ends, and the held-out points judge both ends.
     - each anchor holds driver copies in the states of both range ends and a capacitor ladder; the held-out points and the kit corners judge the charge values and both range ends (``utcap heldout``, ``tests/test_surrogate_flow.py``, anchor values in both orders)
   * - DR-14
     - medium
     - A strong buffer's 5 ps edge draws less charge into DLLx1_ASAP7_75t_R CLK than the matched lower end, so early delay comes out late.
     - The lower end is the least of the matched value and the charge value at the fastest slew of ``index_1`` in each state.
     - ``tests/test_ranges.py`` (the fast charge of a state gives the lower end); ``make lib`` runs the fastest slew in every state (column ``charge_fastest_ff`` of ``reports/tt/methods.csv``)
   * - DR-15
     - medium
     - Running the delay method in every state raises the release 1 budget to 33 to 121 core minutes.
     - The driven runs' time step is set by a resolution study, and the budget is measured before it is trusted.
     - ``make lib`` step study (``reports/tt/resolution.txt``); ``utcap bench`` on the CI cells of every corner (``reports/bench.txt``); the clean-clone run of ``.ci/run`` (datasheet, section 13)

4. Findings of the third and fourth reviews
-------------------------------------------

The table below holds the findings of the reviews of the state histories, the kit corners and the release 2 budget. The failing cases were worked in decks written apart from the project, and each was checked before the plan was fixed. Findings of release 2 stand on ``signoff/pending`` until their parts are built.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR-16
     - high
     - SDFLx2_ASAP7_75t_R D fall with CLK, SE and SI low and a stored 1 draws 0.504 fF when D has stayed high since the clock edge and 0.423 fF just after D fell and rose, but the library wrote 0.4773 fF from runs in which D fell 200 ps after it rose. Over 206 states of seven cells, 38 moved by more than 5 % between the two.
     - Every state is measured in the entered and the toggled history, and the written largest and least values are taken over both.
     - ``tests/test_states.py`` (sequences worked by hand, every entered edge the pin's first, every toggled edge 200 ps after the opposite edge, every state and history planned once); ``tests/test_ranges.py`` and ``tests/test_verify.py`` (range ends and direct values over both histories, in both orders); ``make lib`` (``reports/tt/methods.csv`` holds every state in both histories); ``utcap verify`` runs every state in both histories
   * - DR-17
     - high
     - A release 2 anchor that measures the worst rise and then the worst fall in one run measures the fall in the toggled history, 0.08 fF below the entered value.
     - An anchor measures both histories of every state, and the history is judged at every anchor and held-out point.
     - an anchor is measured as a held-out point is, every reachable state in both histories by both methods (``points.measure``, DR-34); the deck of copies was replaced for its cost; ``tests/test_surrogate_flow.py`` (a fresh run of one held-out point in both histories)
   * - DR-18
     - high
     - ``rshunt=1e9`` sinks about 350 pA at half supply and raised the toggled value of the same pin from 0.423 fF to 0.475 fF over a 20 ns hold.
     - Every option set of the retry ladder uses rshunt at 1e12, and the report gives the change of the ten most history-sensitive states at 1e9.
     - ``utcap/spice.py`` (the ladder); ``utcap history-study`` in ``make reports`` (``reports/tt/history.txt``, section 2); ``tests/test_history.py`` (the ranking of the sensitive states in both orders, failed and garbled results)
   * - DR-19
     - high
     - FF, SS and the release 2 state search, anchors and ladders bring the CI run to 30 to 57 minutes.
     - Levers in a fixed order: shorter transients, then fixed CI samples at each corner. No gate, state, history or corner leaves ``make lib``.
     - FF and SS: the kit facts cached by file (datasheet, section 14), then fixed CI lists at every corner, TT included, each with every kind and flavour (``cells/asap7_seq.toml``, ``tests/test_ci_cells.py``); ``utcap bench`` on those lists (``reports/bench.txt``) and the clean-clone run of ``.ci/run`` (datasheet, section 13); ``make lib`` keeps every cell, state, history and corner. Release 2: the surrogate step of the CI pins by ``utcap bench`` (anchors and held-out points apart) and the clean-clone run of ``.ci/run`` at source commit aac74b2, 1,656 s with the surrogate step (datasheet, sections 13 and 16, DR-34)
   * - DR-20
     - medium
     - Under the TT configuration, 30 of 36 FF and SS cell-corners that CI does not build would stand on the pending list with no measured error.
     - FF and SS get their own configuration whose library is the CI list, and a second one judges the whole library outside CI.
     - ``signoff/utcap-corners.toml`` (the FF and SS list) and ``signoff/utcap-corners-full.toml`` (every cell, run by ``make reports``, ``reports/signoff-utcap-corners-full.txt``); the same pair at TT; ``tests/test_ci_cells.py`` holds each configuration's library and rebuilt entries to the catalogue's lists
   * - DR-21
     - high
     - The same state of SDFLx2_ASAP7_75t_R D fall loaded through D, through SI with SE lowered first, and through SI with SI lowered first gives 0.490 fF, 0.458 fF and 0.426 fF, so two codes that each follow a loose rule can differ by twice the bound.
     - One rule defines the sequence: the load through the pin's own data path, the pin at its start level through the last clock edge, a clock edge in every sequence, and the other inputs after it in the catalogue's pin order. The report prints each sequence, ``utcap verify`` builds its own from the rule, and its coverage item compares sequences.
     - ``utcap/verify_states.py`` (the rule written a second time, apart from the characteriser's code); ``tests/test_verify.py::test_characteriser_and_verify_agree`` (the two codes give the same states, histories, sequences, checks and reasons on all 19 cells); ``tests/test_verify.py::test_coverage_other_sequence_fails``; ``tests/test_catalogue.py`` (a load through a pin that does not decide the stored value is refused); the permutation study of ``make reports`` (``reports/tt/history.txt``, section 1)
   * - DR-22
     - high
     - The second history adds 60 to 90 core minutes at TT, and all nineteen cells take 23 to 35 minutes.
     - One run serves both histories where it can, a rise, fall and rise run gives both toggled edges where the entered edge of one level cannot be reached, and the budget is measured before a step grows.
     - ``utcap bench`` (``reports/bench.txt``) and the clean-clone run of ``.ci/run`` (datasheet, section 13) at TT, FF and SS; release 2 as in DR-19 and DR-34
   * - DR-23
     - medium
     - SDFLx2_ASAP7_75t_SL D fall, entered, at 125 C gives 0.550 fF to 0.496 fF as the edge moves from 0.4 ns to 5 ns after the clock edge, so a time fixed from the state's entry leaves 0.038 fF open.
     - The measured edge follows the last clock edge by a fixed time, and every other input change falls in a fixed window, both given once in the catalogue.
     - ``cells/asap7_seq.toml`` (``[sequence]``: window 600 ps, edge 800 ps after the last clock edge, toggled edge 200 ps after the opposite edge); ``tests/test_states.py::test_histories_follow_the_rule``; ``tests/test_catalogue.py`` (times that are not whole steps, or an edge inside the window, are refused at their limits)
   * - DR-24
     - medium
     - Without rshunt the operating point fails for SDFLx2_ASAP7_75t_R at -55 C and -40 C and for DLLx1_ASAP7_75t_R at -55 C.
     - The ladder uses rshunt at 1e12, which converges there, and the comparison with 1e9 is a report figure.
     - at TT, ``make lib`` with rshunt at 1e12 on every level (``reports/tt/summary.txt`` gives the runs of each ladder level); the cold corners belong to release 2 (``plan:release2:corners``)


5. Findings of the fifth review
-------------------------------

The table below holds the findings of a review of the library with both histories (commit 205b9b0), its named faults and its direct runs. The reviewer had the requirements, the plan and the project's committed reports, and worked each case in small ngspice decks of its own.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR-25
     - high
     - The swap fault sat on ICGx4_ASAP7_75t_L CLK, whose rise of 2.1348 fF and fall of 2.2169 fF differ by 0.082 fF against a bound of 0.107 fF, so the value items passed (ratios 0.77 and 0.74) and only the edge sense caught it. The specification plants the swap where the edges differ by more than the tolerance, and ICGx4_ASAP7_75t_R ENA (0.4282 fF against 0.3470 fF) differs by 2.7 times it.
     - ``swapped_edges`` sits on the pin whose gap over the tolerance is largest, ICGx4_ASAP7_75t_R ENA, and names the value item of the charge value. The old entry stays as ``swapped_edges_within_bound``, the proof of the edge-sense item.
     - the faults check of ``signoff run`` (``fail ICGx4_ASAP7_75t_R/ENA rise value: capacitance``, ratio 2.71, datasheet section 12); ``tests/test_fault_pins.py`` (the committed ``lib/tt`` file of the fault's cell must keep the pin's rise and fall apart by more than either value bound, and the patch must name the pin of the entry)
   * - DR-26
     - high
     - The one-state-of-D fault sat on DHLx2_ASAP7_75t_SL CLK, which D moves by 0.0073 fF. No flip-flop or latch clock pin moves by more than 0.0074 fF with D, so only the coverage item could catch it. The clock gate's CLK lower range end moves by 0.151 fF to 0.222 fF with ENA, the data input of its latch.
     - ``one_state_of_d`` measures ICGx4_ASAP7_75t_SL CLK with ENA at 1 only and names the value item of the lower range end. The latch entry stays as ``one_state_of_d_latch``, the proof of the coverage item.
     - the faults check of ``signoff run`` (``fail ICGx4_ASAP7_75t_SL/CLK rise value: range lower end``, ratio 2.85); ``tests/test_fault_pins.py`` (the committed ``reports/tt/methods.csv`` must show the lower end moving past its bound with the input that the patch holds, and that input must be the one that the catalogue's load sets to the stored value); datasheet section 12 (the move of every flip-flop and latch clock pin with D)
   * - DR-27
     - high
     - The direct runs reused the characteriser's deck template and its Python integrator, so a factor error in that integrator moved the written and the direct value alike and the ratio stayed at 0.0001.
     - The direct runs have their own decks, and ngspice's measure statements give the charge and the 50 % crossings. Only the runner, its ladder and the stimulus with its step controls are shared.
     - ``utcap/direct.py`` and ``decks/verify_*.sp``; ``tests/test_verify_own_deck.py`` (the characteriser's pin charge taken 10 % too large in a copy; verify fails the cell's charge values at ratios 1.47 to 1.81, where the verify of 205b9b0 passed at 0.0000); ``tests/test_direct.py`` (the ideal 0.437 fF capacitor by both methods within 0.5 %)
   * - DR-28
     - high
     - The moved fault's build, ``utcap characterise --cell ICGx4_ASAP7_75t_SL``, ran the step study with a fixed sweep to 1.20 fF while every CLK state matched between 1.43 fF and 1.79 fF, so it stopped before writing anything, on the clean copy too.
     - The step study grows its sweep as the main runs do, at its halved step controls, and the direct runs grow their own sweep.
     - ``tests/test_step_study.py`` (ICGx4_ASAP7_75t_SL characterised alone in real runs; the grown sessions keep the study's halved controls, with a stand-in runner); ``tests/test_verify.py`` (the direct runs' sweep grows until it brackets, and fails past its last round or below the pin); the build of ``one_state_of_d`` in ``signoff run``
   * - DR-29
     - high
     - A verify that derives the lower end by the delay method alone fails a correct library: SDFLx2_ASAP7_75t_R D rise is written 0.34547 fF, the fastest-slew charge, while the least matched value is 0.38876 fF.
     - The direct lower end is the least of the matched value and the fastest-slew charge of the same state and history, as written.
     - ``tests/test_verify.py`` (the fastest-slew charge below the matched value in one state and above it in another, both orders of the records, and a state or history without its fastest-slew value fails); the direct runs of ``make reports`` (``reports/tt/verify.txt``)
   * - DR-30
     - high
     - One run holds the entered fall (1000 ps, 0.4903 fF) and the toggled fall (1400 ps, 0.4231 fF) of SDFLx2_ASAP7_75t_R D. ``fall=LAST`` reads the second edge for both measures and ``fall=1`` the first, and every value item would still pass.
     - Each crossing measure starts at its own edge (``td``) and counts ``rise=1`` or ``fall=1`` from there.
     - ``tests/test_direct.py`` (the 0.3 fF test pin with 0.2 fF behind an ideal diode gives 0.5 fF on its first rise and 0.3 fF on its second, in one run; the deck starts each measure at its own edge)
   * - DR-31
     - low
     - ``meas ... integ from=$&t10 to=$&t90`` expands the times to six significant digits, and a 2.31 fF test integral of a 5 ps ramp at 1.2 ns fell by 0.2 %.
     - The threshold times of the ideal source are written into the deck with nine digits, and ``when`` measures of the same thresholds stand beside them. ngspice 45 still keeps seven significant digits of any number of a control-block ``meas`` line, so a run stops where that rounding would move a window time by more than 1e-4 of its window. The thresholds of this kit fall on times that seven digits hold.
     - ``tests/test_direct.py`` (window times just inside and just past that limit, the ``when`` cross-check just inside and past 1 fs and the rounding, and a missing, repeated, garbled or non-finite measure)

One case of the same review shows the limit of the two-history rule rather than a fault in it. DFFASRHQNx1_ASAP7_75t_L RESETN fall with CLK, D and SETN low and a stored 1 gave 0.744 fF in the reviewer's decks that lower SETN before D, against 0.7007 fF after the rule's sequence (6 %, 1.15 times the bound of the direct runs). The written largest value of that edge (0.7678 fF) lies above every deck. The permutation study of ``make reports`` (``reports/tt/history.txt``) now samples the state, so its spread is printed beside the others.


6. Findings of the sixth review
-------------------------------

The table below holds the findings of a review of the first landed surrogate (commit 8714ec7). The reviewer had the requirements and the plan, and measured with the project's own measurement.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR-32
     - high
     - DFFHQNx3_ASAP7_75t_L D at ten points of another seed, each measured by ``points.measure``: rise charge 7 % to 9 % low at slews of 5 ps to 9.1 ps at FF and at TT above 50 °C (ratios 1.39, 1.49, 1.73) and the fall range's lower end 12 % high at SS, 0.60 V, -55 °C, 320 ps (1.56), where the pin's three Latin hypercube held-out points had passed and CI's held-out figure was 0.815. The same sample put SDFLx2_ASAP7_75t_R SE, which no held-out point had judged, at 1.01 on its fall charge at that vertex.
     - Held-out points of three kinds: eight Latin hypercube points a pin (the first three in CI), every vertex of the space (in CI the first of an order drawn once per flavour) and the fixed cases of ``tests/cases/surrogate_fixed_cases.toml``, the five points above first. CI also fits every pin that holds a fixed case. The first anchors of a pin are TT, 0.70 V, 25 °C at 40, 5 and 320 ps, so the pin's own gate constant, Miller size and onset are fitted over the whole slew range where the flavour's law is one, and the inner corners of the space, drawn in from the vertices, are anchors dealt over the flavour's pins and candidates of the adaptive anchors.
     - ``tests/test_heldout_kinds.py`` (the draws, the scopes, the fixed cases and their file); ``utcap bench --surrogate-only`` at source commit 05e6a15 and the clean-clone run of ``.ci/run``, which judge the five fixed cases: the three fast-slew cases pass at 0.874, 0.642 and 0.512, and the slow, cold vertex misses on both pins (3.046 and 1.018), which are left out and listed (datasheet, section 16)
   * - DR-33
     - high
     - The six values are fitted each on its own, so the committed DLLx1_ASAP7_75t_R CLK predicted range_rise_lower 0.29983 fF above range_rise_upper 0.29102 fF at SS, 0.60 V, -50 °C, 100 ps, and DFFHQNx3_ASAP7_75t_L D 0.444 above 0.416 fF on its fall range at the slow, cold vertex. Written at a mission corner, the range would be inverted.
     - Each range is fitted as its lower end and its span, the span's error weighed against the bound of the upper end, and a predicted span below zero is taken as zero.
     - ``tests/test_surrogate_flow.py`` (a coefficient file of the test's own whose span law is negative at SS, 0.60 V, -55 °C, 320 ps predicts equal ends there, and every committed pin keeps its order at the 24 vertices); ``tests/test_surrogate.py`` (the upper end worked by hand through ``utcap predict``)
   * - DR-34
     - high
     - An anchor of copies cost 15 s to 22 s against 3.6 s to 5.8 s for the same runs in two sessions, and two clean-clone CI runs with the seven CI pins took longer than 45 minutes (the surrogate step 1,672 s and 2,158 s of wall time beside the characterisation).
     - Anchors are measured as held-out points are, in sessions that loop over the points of a round; ``utcap bench`` prices the surrogate step of the CI pins, anchors and held-out points apart; the two signoff configurations of ``make test`` run side by side.
     - ``utcap bench --surrogate-only`` before and after the change (datasheet, section 16); the clean-clone run of ``.ci/run`` (datasheet, section 13); ``tests/test_bench.py`` (the surrogate figures by phase from a cost file of the test's own, and a missing, garbled or empty one)
   * - DR-35
     - high
     - A probe's misses left to a random draw: CI's held-out vertices avoid all seven vertices near the measured misses with a probability of about one half.
     - Every miss that a probe or a review finds is a fixed case of its pin in ``tests/cases/surrogate_fixed_cases.toml``, with its source, judged in ``make lib`` and in CI and never an anchor candidate of its flavour; a pin that misses one stands on ``signoff/pending`` with its error.
     - ``tests/test_heldout_kinds.py`` (the committed cases and their sources, a garbled or missing file, CI's pins hold every pin with a case, and the fitter refuses a fixed case of the flavour)
   * - DR-36
     - medium
     - Vertices drawn per pin under a law pooled per flavour: a vertex that one R pin holds out is an anchor candidate of the 16 other R pins, so the law is fitted there, not extrapolated to it.
     - ``make lib`` draws all 24 vertices for the judgement of every pin (CI takes the first of an order drawn once per flavour, seed 2053 and the flavour's name), and the fitter refuses every vertex, and every fixed case of the flavour, on every pin of the flavour.
     - ``tests/test_heldout_kinds.py`` (a vertex is a vertex, the same seed gives the same draw and another seed another, no candidate of a pin holds a vertex or a fixed case of its flavour while every inner corner is a candidate, and the fitter refuses a point of each kind)
   * - DR-37
     - medium
     - With anchors as points, six anchor simulations of a pin and a session that loops over many points read against each other: six anchors of SDFLx2_ASAP7_75t_R CLK would be twelve sessions of one point each.
     - An anchor simulation is a pin's runs at one anchor point, at most six a pin. A session of one cell at one process by one method loops over the points of a round, with the supply set by ``alter``, the temperature set between transients and repeated ``tran``, cut into sessions of at most 16 runs.
     - ``utcap/points.py`` (``measure`` groups the requests of a cell, pins and process), ``utcap/charge.py`` and ``utcap/match.py`` (placed runs and sweeps); ``tests/test_looping.py`` (one looping session of each method over 0.60 V and -55 °C, 0.80 V and 125 °C, and 0.60 V and 125 °C against a fresh session of each point, within the step study's resolution; the deck lines at each change of point; a sweep with the runs of its point; a stray record refused)
   * - DR-38
     - medium
     - ``utcap predict`` refused only a pin that no held-out point judged, so a pin judged at 15 of 16 points (a failed session at -55 °C) or past the bound would still be served.
     - Each coefficient file keeps, per pin, the held-out points drawn and judged by kind and the worst ratio with where it fell. ``utcap predict`` prints ``heldout_points``, ``heldout_judged`` and ``heldout_worst_ratio`` and refuses, naming the pin's pending row, a pin judged at fewer points than were drawn, past the bound or with no judgement. A held-out session that fails leaves its pin out.
     - ``tests/test_heldout_kinds.py`` (a pin judged in full beside one a point short and one at ratio 1.0001, in both orders of the two pins; a garbled count; a failed point judged short; the worst picked in both orders)
   * - DR-39
     - high
     - Written pins missed at vertices that their flavour's draw of four never judged (probe at c680efe: ICGx4_L ENA 2.12, DFFHQNx3_R CLK 1.07).
     - ``make lib`` draws all 24 vertices for every pin's judgement; dealt inner corners bring the fits near them.
     - ``tests/test_heldout_kinds.py``; the CI pins' run on the laws of ``make lib`` (datasheet, section 16)
