UTCAP datasheet
===============

UTCAP measures the input pin capacitance of ASAP7 sequential cells in ngspice and writes one Liberty file a cell and corner. Each pin is measured two ways. The charge method gives ``rise_capacitance`` and ``fall_capacitance``, the definition of the kit and of switching energy. The delay method gives ``rise_capacitance_range`` and ``fall_capacitance_range``, the delay-effective values of the reference driver at the nominal slew, which OpenSTA times with. Release 1 writes measured values at TT for the eighteen cells of section 5 (six kinds in the R, L and SL flavours) and for the reference driver INVx1_ASAP7_75t_R, and release 2 begins with the same measured library at the kit's FF and SS corners (section 14). The kit ships no ASYNC_DFFHx1 cell, so DFFASRHQNx1 is characterised in its place and the three ASYNC_DFFHx1 cells stand on ``signoff/pending``.

1. Charge method
----------------

Each input pin is driven by an ideal piecewise-linear source through a 0 V ammeter. The measured edge is a straight ramp from rail to rail whose time between the slew thresholds equals the nominal slew, which is the middle value of ``index_1`` of the kit's delay template (40 ps at TT). The charge into the pin is integrated between the times where the pin's own simulated voltage crosses the lower and upper slew thresholds, and divided by the voltage between them (0.8 VDD for 10 % and 90 %). Rising and falling edges are kept apart.

The thresholds, units, operating conditions and voltage map are read from the kit Liberty of the same flavour and corner, and a missing attribute stops the run with the file and attribute named. The cell netlist is the kit's RC-extracted subcircuit with its ``PM_`` parasitic subcircuits, with M devices renamed to N (ngspice takes OSDI models only on N lines) and W dropped. The counts of devices, resistors and capacitors must equal the kit's.

The charge method is run three times in every state: at the nominal slew, at the fastest slew of ``index_1`` (5 ps at TT), and at the transition that the reference driver gives the pin in the same state (section 2).

2. Delay method
---------------

The reference driver INVx1_ASAP7_75t_R, simulated from the kit's R netlist, drives the pin from a ramp of the nominal slew. Every other input of the cell has its own copy of the driver, so the states are loaded as in the charge method. The delay from the driver input's 50 % point to the pin's 50 % point is measured in every reachable state, together with the pin's 10 % to 90 % transition. In the same ngspice session a second circuit is loaded, in which copies of the driver drive ideal capacitors from 0 fF in steps of 0.05 fF, and the matched capacitance is the capacitor of equal delay, interpolated linearly in the bracketing interval. The sweep does not depend on the state, so it runs once a cell and edge. It starts with 25 values (0 fF to 1.2 fF) and grows by 16 values at a time, for at most three rounds, until every pin of the cell is bracketed. A delay below the sweep, a delay that three rounds do not bracket, or a sweep whose delay does not rise with the capacitor stops the cell.

The driven runs use the run timing of section 6 with a largest time step of 2 ps. ``make lib`` halves every step control on the CLK pin of the first cell of the catalogue (DFFHQNx3_ASAP7_75t_R) and reports the change of the matched values (section 10). The delay of INVx1_ASAP7_75t_R moves by about 0.08 ps for 0.01 fF.

A test in ``tests/test_delay_runs.py`` runs the same deck with an ideal driver (a tanh switch through 4 kohm) into an ideal 0.437 fF capacitor and requires the matched value within 1 % for both edges and the delay within 5 % of ln 2 RC. The same driver in a chain of two into four such loads must give ln 2 R (4 C) for the second stage. Two tests of the pin transition are listed misses. Against ln 9 RC of a step (3.841 ps, bound 5 %, ``plan:test:ideal_driver_transition``) the driven runs give 4.081 ps. The circuit's exact response to the same tanh source, integrated in the test at a 1 fs step, is 3.928 ps, so 0.087 ps of the gap is the source's own edge and 0.153 ps the driven runs' step at the pin's edge. Against that exact response (bound 0.5 %, ``plan:test:ideal_driver_exact_response``) the driven transition is 3.9 % and the delay 0.7 % long, and both come within 0.5 % with every step control quartered. The step share comes mostly from the ramp pieces, because ngspice restarts its time step at every corner of the measured ramp. With a tanh a hundred times sharper the driven transition is 3.803 ps, 1.0 % from ln 9 RC. These figures come from runs of the test's cases at source commit 40c17f5. The driven 50 % delay of that sharper switch is a third listed miss (``plan:test:sharp_switch_delay``), held to the 0.5 % of the calibration rows. It is 1.066 ps on both edges at the normal step controls against ln 2 RC = 1.212 ps (-12.0 %), 1.177 ps rise and 1.130 ps fall with every control halved, and 1.160 ps and 1.156 ps quartered. The switch falls on a corner of the driver's input ramp, where ngspice places a time point with the source half switched, and the implicit step into that point charges the load as if the source had stood at half supply over the whole step before it. That step is set by ngspice's own step control (0.69 ps at the normal controls), so the error does not shrink steadily with finer controls. The reference driver's edges at the cell pins take 9.9 ps to 28.4 ps between the slew thresholds (``reports/tt/methods.csv``), against the 8 fs in which this switch moves. These delays come from runs of the test's case on the work tree that became source commit 3030e1f. The step study of section 10 reports the change of the driven pin transition with every step control halved.

3. Capacitance ranges
---------------------

The two methods do not measure the same quantity. Most of the charge that a clock or data input draws after its own 50 % point is Miller charge of internal nodes that switch late in the edge. It adds to the 10 % to 90 % window of the charge method but not to a driver's 50 % delay, so the matched value lies below the charge value. The written range therefore lies below ``rise_capacitance`` and ``fall_capacitance`` on purpose. A reader who expects the kit's convention, where the upper end of the range equals the charge value, should not take this for an error.

The ends of each range are defined in the table below.

===========  ==================================================================================  ======================
end          value                                                                               used by OpenSTA in
===========  ==================================================================================  ======================
upper        the largest matched value over the reachable states and both histories              late (max) analysis
lower        the least, over the states and histories, of the matched value and the charge        early (min) analysis
             value at the fastest slew in the same state and history
===========  ==================================================================================  ======================

The charge value at the fastest slew enters the lower end because a strong driver's fast edge draws less Miller charge before its 50 % point than the reference driver's edge. In the run of section 7 it gave 13 of the 104 lower ends (SDFLx2 D rise in every flavour, SDFLx2_ASAP7_75t_R CLK fall and SE fall, ICGx4 CLK rise and ENA fall in every flavour, DFFASRHQNx1_ASAP7_75t_R CLK fall and RESETN fall). The other lower ends are matched values. When a range is present, OpenSTA 3.1.0 loads the driver with the lower end in early analysis and the upper end in late analysis, and uses neither ``rise_capacitance`` nor ``fall_capacitance`` for delay. The driver-delay proof checks this on every pin, because it fails when the load that ``report_dcalc`` prints is not the range end. A range whose lower end lies above its upper end stops the writer with the pin named.

4. Reference driver
-------------------

INVx1_ASAP7_75t_R is written with ``cell_rise``, ``cell_fall``, ``rise_transition`` and ``fall_transition`` (related pin A, ``negative_unate``) on the kit's input transitions (5 ps to 320 ps) and a load axis of the project's own. The tables come from ngspice runs of the kit netlist into ideal capacitors with straight input ramps, and the header is the one of the cell files. The load axis is given below, in fF.

================  ==========================================================================
range             points
================  ==========================================================================
0.1 to 1.0        every 0.1
1.0 to 2.0        1.2, 1.4, 1.7, 2.0
2.0 to 5.0        3, 4, 5
================  ==========================================================================

The table must agree with ngspice within 0.3 ps or 1 %, whichever is larger, at every proof point. These are the driver into each written range end at the nominal slew, the path's first stage into the driver's own pin, and its second stage into four clock pins at the transition that ngspice gives the first stage. Where a point misses, the midpoint of its load interval is added and the table is simulated again, for at most four rounds. A table that still misses stops the driver's file. ``utcap driver`` checks the written table again with fresh runs and prints ``driver_table_worst_ratio``. Pin A of the driver is measured by both methods like every other pin, because a path loads one driver with the next.

5. Cells
--------

The library holds six cell kinds, each in the R, L and SL flavours. Their functions are written in the project's catalogue (``cells/asap7_seq.toml``) and compared with the kit Liberty by truth table before any run. The kinds are given in the table below, with the runs and measured edges of one flavour, each edge a state in one history, and the combinations of state and history that the state plan drops (section 6).

=================================  =====================  ===========================================  ====  =====  =======
kind                               inputs                 storage group                                runs  edges  dropped
=================================  =====================  ===========================================  ====  =====  =======
DFFHQNx3, flip-flop                CLK, D                 ff, clocked on CLK                           12    26     6
SDFLx2, scan flip-flop             CLK, D, SE, SI         ff, clocked on !CLK, next_state SE ? SI : D  96    216    40
DHLx2, latch                       CLK, D                 latch, enable CLK                            10    20     12
DLLx1, latch                       CLK, D                 latch, enable !CLK                           10    20     12
ICGx4, clock gate                  CLK, ENA, SE           clock-gating cell with a statetable          28    60     36
DFFASRHQNx1, flop with set, reset  CLK, D, RESETN, SETN   ff with clear !RESETN and preset !SETN       76    146    110
=================================  =====================  ===========================================  ====  =====  =======

The clock gate is written as a timing tool and Yosys expect it. The cell carries ``clock_gating_integrated_cell : latch_posedge_precontrol``, a statetable over CLK, ENA and SE with the internal node IQ, ``clock_gate_clock_pin`` on CLK, ``clock_gate_enable_pin`` on ENA, ``clock_gate_test_pin`` on SE, and ``clock_gate_out_pin`` with ``state_function : "CLK & IQ"`` on GCLK. The latch is transparent while CLK is low, and GCLK is then low whatever the latch holds. The state check therefore reads the latch output inside the cell, net 9 of the extracted netlist in every flavour, at the gate of device M8 (node ``N_M8_g``). The node was chosen from a probe transient of each flavour's netlist, run outside the project, in which it followed the latched enable while CLK was low and while it was high. The state checks of every ICGx4 run of section 7 read it and passed, and the kit stage stops when the catalogue names a node that the prepared netlist lacks.

DFFASRHQNx1 carries ``clear : "!RESETN"``, ``preset : "!SETN"``, ``clear_preset_var1 : H`` and ``clear_preset_var2 : L``, because set wins when both are low. A combination in which RESETN or SETN is asserted and the stored value is not the one they force is dropped with its reason. RESETN and SETN are measured pins with their own states. SDFLx2 keeps ``clocked_on : "!CLK"`` and its scan ``next_state``.

6. States and runs
------------------

A pin's states are the combinations of the cell's other inputs and its stored value. A combination is dropped, with its reason, where the cell's function fixes the stored value against it (a transparent latch, an asserted clear or preset). Every other state is measured in two histories. Clocked stages and the scan multiplexer hold internal nodes that no transistor drives while their clock or select is off, and such a node keeps the voltage that it had when it was last driven, so a state draws a different charge after a different sequence. The entered history is the pin's first edge after the state is entered. The toggled history is an edge that follows the pin's own opposite edge by 200 ps. The written largest and least values are taken over both.

Both histories are built by one rule from the catalogue's load sequences and the three times of its ``[sequence]`` table. Every input change starts on a grid of 200 ps. The entered sequence of a pin that holds level L from the start is made as follows.

1. The load is the catalogue's load through the pin's own data path where the catalogue gives one (``load_through``: SI and SE of SDFLx2, SE of ICGx4), and otherwise its default load (through D, or ENA in the clock gate). The pin is held at L in every step. The loaded value is tried as the state's stored value and then as its complement.
2. The load runs up to its loading edge, the first change of the clock. One more clock edge follows where the clock is not at the state's level (at L when the pin is the clock). The last of these is the last clock edge. Every sequence has one, also where an asserted set or reset forces the stored value.
3. The other inputs then take their state values one at a time, in the catalogue's pin order, 200 ps apart, inside a window of 600 ps after the last clock edge.
4. The sequence counts only where the function leaves the state's stored value. The pin's first edge comes 800 ps after the last clock edge.

The entered history of a state is the first edge after its own entered sequence. The toggled history is the second edge after the entered sequence of the other level, where that edge meets the same state, and the stored value of the state is tried first there. Where no such sequence exists, because the load needs the pin at its other level at the clock edge (pin D of a flop, which stores D), the toggled edge is the third of a rise, fall and rise run (or fall, rise and fall) entered at the state's own level. A history that no sequence reaches is listed as dropped with its reason. The reference driver has no clock, and its first edge comes 200 ps after the start. One run serves every edge that the rule gives its entered sequence, so a run that enters with the pin low measures the entered rise and then the toggled fall. The sequences of one state of SDFLx2_ASAP7_75t_R are given below, with the start time of each change in ps and the measured edge marked with ``*``.

===========================================  =========  ==================================================================
pin, edge and state                          history    sequence
===========================================  =========  ==================================================================
D fall, CLK=0 SE=0 SI=0 IQ=1                 entered    ``CLK=1,SE=0,SI=0,D=1 200:CLK=0 1000:D=0*``
D fall, CLK=0 SE=0 SI=0 IQ=1                 toggled    ``CLK=1,SE=0,SI=0,D=1 200:CLK=0 1000:D=0 1200:D=1 1400:D=0*``
D rise, CLK=0 SE=0 SI=0 IQ=1                 toggled    the second edge of the same run (entered dropped: D at 0 stores 0)
===========================================  =========  ==================================================================

Each cell report prints the sequence of every state and history that was run. ``utcap verify`` builds its own sequences from the same rule with code of its own (``utcap/verify_states.py``), and a test holds the two codes to the same states, histories, sequences and reasons on all 19 cells. The rule leaves the choice of the load and of the order of the inputs after the clock edge closed, but the charge still depends on them. ``make reports`` therefore runs a study (``utcap history-study``, ``reports/tt/history.txt``) that measures sampled states after every load that the catalogue offers and every order of those inputs, and gives the spread. In the run of section 7, SDFLx2_ASAP7_75t_R D fall with CLK, SE and SI low and a stored 1 gave 0.4903 fF after the rule's load through D, 0.4576 fF and 0.4285 fF after a load through SI with SE and then SI lowered or the other way round, and 0.5061 fF after a load through D with SI high at the clock edge and lowered after it, a spread of 0.078 fF (15.8 %). The widest spread in fF was 0.087 fF (7.0 %), on SDFLx2_ASAP7_75t_R SE rise, where the rule's sequence gave the least value. DFFASRHQNx1_ASAP7_75t_L RESETN fall with CLK, D and SETN low and a stored 1 gave 0.70073 fF after the rule's sequence, which lowers D before SETN, and 0.74508 fF with SETN lowered first (6.3 %, in the run of ``make reports`` at source commit 3030e1f). The written value of that edge, 0.76777 fF from another state, lies above both. Both are larger than the 0.03 fF bound of the direct runs, so a written value is the largest over the states in the two histories that the rule defines, and not over every sequence that could enter a state. The clock pins of the sample moved by 0.0002 fF or less.

Before each measured edge every output, and the ICGx4 latch node where GCLK does not show it, is checked against the rail that the state needs, within 10 % of VDD. A run counts only when ngspice exits with status 0, its log holds no error, singular matrix, timestep, step-limit or refused ``alter`` message, the waveform holds every column with finite values up to the stop time, the pin reaches both rails and the state checks pass. Failed runs go through a retry ladder of three alternate option sets, counted by level, and ``reports/tt/summary.txt`` gives the measured edges that passed at each level. A run that fails at every level leaves its whole cell out of the library. The runs of a cell and method are cut into ngspice sessions of at most 16 runs, so that SDFLx2 and DFFASRHQNx1 spread over the workers.

The run timing is given in the table below.

==========================  ============  ==============================================================
item                        value         reason
==========================  ============  ==============================================================
step between input changes  200 ps        every output has settled before the next change
window                      600 ps        the other inputs after the last clock edge, three at most
edge after the clock        800 ps        the pin's first edge, a fixed time after the last clock edge
toggled edge                200 ps        after the pin's own opposite edge
measured ramp               32 pieces     each corner is a breakpoint, so the window is resolved
other ramps                 8 pieces      a 20 ps step across a whole edge stalled Newton
settle corners              5 ps, 100 ps  keep the step fine while the cell switches after an edge
maximum step                20 ps         charge runs, between edges
maximum step, driven        2 ps          driven runs and the capacitor sweep
maximum step, tables        1 ps          driver tables and the driver at the proof points
step limit                  20,000        accepted time points of one transient, then it fails
options, level 0            gear          ``rshunt=1e12 method=gear abstol=1e-11 pivrel=1e-4``
options, level 1            gear          ``rshunt=1e12 method=gear abstol=1e-10 chgtol=1e-16 pivrel=1e-5``
options, level 2            trapezoidal   ``rshunt=1e12 abstol=1e-10 itl4=100 pivrel=1e-3``
options, level 3            gear          ``rshunt=1e12 method=gear abstol=1e-10 chgtol=1e-18 pivrel=1e-5``
==========================  ============  ==============================================================

A failed transient ends its session. The failed run goes to the next level, and the session's later runs go again at the same level, each in a session of its own. In sessions of up to 16 runs they had cost one pass a run on one worker where every run of a point failed at a level: SDFLx2_ASAP7_75t_R D at an FF anchor in the surrogate of ``make lib`` at source commit 0a7861b took 17 passes, each about a minute.

rshunt is 1e12 on every level. At 1e9 it sinks about 350 pA at half supply, more than the off current that holds an undriven node at 25 C, and in the review's own decks it moved the toggled charge of the pin above by about 12 % over a 20 ns hold (DR-18). At 1e12 the thermal node of the BSIM-CMG devices, which ``shmod=0`` ties to nothing, gave a singular matrix in the driver table deck at TT with ngspice's default ``pivrel=1e-3``, and at SS the drivers of the capacitor sweep gave one at their operating point with ``pivrel=1e-5`` (node ``xsweep3.n1#di``, recovered by gmin stepping, which the run rules do not accept), and the drivers of the proof points gave one with 1e-4 and 1e-5 (node ``xload21.n_m1_g``). The levels therefore take ``pivrel`` at 1e-4, 1e-5 and 1e-3 in turn, and the driver runs climb the ladder like every other run. At FF (0 C) some SDFLx2 runs stopped with a timestep too small on the gate node ``n_m0_g`` while SE or SI fell after the clock edge, at every level of the old ladder. ``chgtol=1e-16`` on the second level lets them finish. The same node stops a few SDFLx2 runs at the first level at TT, which the second level then completes. In the surrogate's anchors of SDFLx2_ASAP7_75t_SL D, a run at FF, 0.728 V, -25.9 °C and 294 ps stopped there at 840 ps on each of the first three levels (a run of ``utcap bench --surrogate-only`` on the work tree before commit aac74b2, which had three levels). In ngspice runs of that run's failed deck by hand, one an option set, the second level's set with ``chgtol=1e-18`` finished it, and with ``1e-17`` and ``1e-18`` the whole-edge charges of its three measured edges stayed within 0.0011 fF of each other, so that set is the fourth level. Only a run that fails the first three levels reaches it, so no value that passed before moves. ngspice's ``wrdata`` prints eight digits, and at FF three time points of one DFFASRHQNx1_ASAP7_75t_R run printed as one time. The waveform reader keeps the last point of such a group and still stops on a time that goes back. In two runs of ``utcap characterise --cell DLLx1_ASAP7_75t_R`` on the work tree before commit e024c74, with the same options but for pivrel, ``pivrel=1e-5`` moved no charge value by more than 0.0003 fF. The second section of ``reports/tt/history.txt`` runs the ten most history-sensitive states of the library again with rshunt at 1e9 and gives the change. In the run of section 7 the largest change was 0.0154 fF (2.9 %), a fall of DLLx1_ASAP7_75t_R D rise in the entered history with CLK high and a stored 0. The changes of the SDFLx2 states stayed within 0.006 fF. These runs hold a state for 800 ps before the edge, against the 20 ns hold of the review's decks.

7. Measured values
------------------

``make reports`` at source commit 3030e1f wrote every cell with no failed run, with the same written values, proofs and kit comparison as at source commit 40c17f5 before it, each state in both histories (``reports/tt/summary.txt``). Of the 5,872 measured edges of the charge and delay runs, two passed at the first alternate option set of the ladder and none needed the second. The median error of the charge values against the kit is 3.27 % over the 104 written values, against the specification's limit of 10 % for extracted netlists (3.53 % in the library before the histories, source commit 8615c34). Each cell is also held to that limit by its own median, and a cell that misses it is moved out of the library by ``utcap compare-kit``. No cell missed. The errors by kind and flavour are given below (``reports/tt/kit_groups.csv``). Every kind and flavour lies closer to the kit than before, except the flip-flop in the L flavour (1.15 % before), the flop with set and reset in the SL flavour (2.43 % before) and the reference driver (4.95 % before).

=============================  =======  ======  ========  =========  ================================
kind                           flavour  values  median %  worst %    worst at
=============================  =======  ======  ========  =========  ================================
flip-flop                      R        4       4.07      10.59      DFFHQNx3_ASAP7_75t_R CLK fall
flip-flop                      L        4       1.53      4.75       DFFHQNx3_ASAP7_75t_L CLK fall
flip-flop                      SL       4       2.62      3.41       DFFHQNx3_ASAP7_75t_SL D rise
scan flip-flop                 R        8       7.03      14.25      SDFLx2_ASAP7_75t_R CLK fall
scan flip-flop                 L        8       3.65      8.14       SDFLx2_ASAP7_75t_L CLK fall
scan flip-flop                 SL       8       1.54      4.69       SDFLx2_ASAP7_75t_SL CLK fall
latch high                     R        4       6.92      10.56      DHLx2_ASAP7_75t_R CLK fall
latch high                     L        4       3.82      5.47       DHLx2_ASAP7_75t_L D fall
latch high                     SL       4       2.38      4.74       DHLx2_ASAP7_75t_SL D fall
latch low                      R        4       4.88      8.36       DLLx1_ASAP7_75t_R CLK fall
latch low                      L        4       2.68      3.84       DLLx1_ASAP7_75t_L CLK fall
latch low                      SL       4       2.14      3.29       DLLx1_ASAP7_75t_SL CLK rise
clock gate                     R        6       4.44      18.65      ICGx4_ASAP7_75t_R ENA fall
clock gate                     L        6       4.05      12.40      ICGx4_ASAP7_75t_L ENA fall
clock gate                     SL       6       2.08      8.05       ICGx4_ASAP7_75t_SL ENA fall
flop with set and reset        R        8       4.16      12.23      DFFASRHQNx1_ASAP7_75t_R CLK fall
flop with set and reset        L        8       0.79      6.20       DFFASRHQNx1_ASAP7_75t_L CLK fall
flop with set and reset        SL       8       2.90      3.69       DFFASRHQNx1_ASAP7_75t_SL D rise
reference driver               R        2       4.96      5.10       INVx1_ASAP7_75t_R A rise
=============================  =======  ======  ========  =========  ================================

The R flavour lies furthest from the kit in every kind. The written values of that run are given below in fF, with the error of each charge value against the kit. The states and histories of every range end and the values of every state are listed in the per-cell reports (``reports/tt/CELL.txt``).

========================  ======  ======  ======  ===============  ===============  =======  =======
cell                      pin     rise    fall    rise range       fall range       kit r %  kit f %
========================  ======  ======  ======  ===============  ===============  =======  =======
DFFHQNx3_ASAP7_75t_R      CLK     0.4455  0.4247  0.3300..0.3314   0.3320..0.3322   6.27     10.59
DFFHQNx3_ASAP7_75t_R      D       0.5652  0.5455  0.4218..0.4294   0.4175..0.4270   1.17     1.88
DFFHQNx3_ASAP7_75t_L      CLK     0.4923  0.4671  0.3478..0.3483   0.3494..0.3495   0.03     4.75
DFFHQNx3_ASAP7_75t_L      D       0.6068  0.5911  0.4473..0.4677   0.4485..0.4667   2.59     0.48
DFFHQNx3_ASAP7_75t_SL     CLK     0.5195  0.4956  0.3701..0.3712   0.3686..0.3688   2.65     2.60
DFFHQNx3_ASAP7_75t_SL     D       0.6409  0.6311  0.4798..0.5287   0.4845..0.5197   3.41     2.14
SDFLx2_ASAP7_75t_R        CLK     0.4082  0.3916  0.3191..0.3192   0.3198..0.3212   10.52    14.25
SDFLx2_ASAP7_75t_R        D       0.4595  0.4903  0.3455..0.4165   0.2927..0.4163   9.54     4.51
SDFLx2_ASAP7_75t_R        SE      1.3580  1.3122  0.8369..0.9758   0.9633..0.9925   0.10     3.91
SDFLx2_ASAP7_75t_R        SI      0.5019  0.5244  0.2931..0.4320   0.3081..0.4331   8.43     5.62
SDFLx2_ASAP7_75t_L        CLK     0.4569  0.4335  0.3355..0.3356   0.3370..0.3374   3.52     8.14
SDFLx2_ASAP7_75t_L        D       0.4974  0.5334  0.3587..0.4379   0.3072..0.4387   7.52     2.13
SDFLx2_ASAP7_75t_L        SE      1.4537  1.4116  0.8996..1.0666   1.0311..1.0498   2.90     0.60
SDFLx2_ASAP7_75t_L        SI      0.5570  0.5579  0.3103..0.4597   0.3216..0.4526   3.77     5.02
SDFLx2_ASAP7_75t_SL       CLK     0.4883  0.4650  0.3559..0.3560   0.3545..0.3548   0.04     4.69
SDFLx2_ASAP7_75t_SL       D       0.5414  0.5779  0.3725..0.4781   0.3249..0.4704   4.54     0.90
SDFLx2_ASAP7_75t_SL       SE      1.5221  1.4758  0.9715..1.1445   1.0912..1.1092   3.73     0.41
SDFLx2_ASAP7_75t_SL       SI      0.6010  0.6025  0.3323..0.4984   0.3402..0.4790   1.24     1.83
DHLx2_ASAP7_75t_R         CLK     0.4444  0.4243  0.3275..0.3279   0.3296..0.3304   6.26     10.56
DHLx2_ASAP7_75t_R         D       0.5282  0.5091  0.4107..0.4203   0.4074..0.4184   5.16     7.57
DHLx2_ASAP7_75t_L         CLK     0.4900  0.4666  0.3455..0.3456   0.3470..0.3474   0.93     4.83
DHLx2_ASAP7_75t_L         D       0.5690  0.5499  0.4368..0.4583   0.4389..0.4574   2.81     5.47
DHLx2_ASAP7_75t_SL        CLK     0.5215  0.4953  0.3685..0.3688   0.3663..0.3666   2.61     2.14
DHLx2_ASAP7_75t_SL        D       0.6041  0.5832  0.4696..0.5198   0.4747..0.5095   1.48     4.74
DLLx1_ASAP7_75t_R         CLK     0.4620  0.4398  0.3268..0.3282   0.3291..0.3296   3.00     8.36
DLLx1_ASAP7_75t_R         D       0.5436  0.5234  0.4146..0.4235   0.4112..0.4218   3.58     6.18
DLLx1_ASAP7_75t_L         CLK     0.5007  0.4780  0.3460..0.3464   0.3475..0.3476   1.64     3.84
DLLx1_ASAP7_75t_L         D       0.5867  0.5666  0.4407..0.4621   0.4428..0.4615   0.88     3.71
DLLx1_ASAP7_75t_SL        CLK     0.5250  0.5060  0.3700..0.3712   0.3676..0.3680   3.29     1.39
DLLx1_ASAP7_75t_SL        D       0.6283  0.6016  0.4737..0.5247   0.4788..0.5145   1.42     2.85
ICGx4_ASAP7_75t_R         CLK     2.0305  2.0991  1.3754..1.5696   1.3005..1.5419   4.73     4.15
ICGx4_ASAP7_75t_R         ENA     0.4282  0.3470  0.2192..0.2935   0.2523..0.2992   0.20     18.65
ICGx4_ASAP7_75t_R         SE      0.4067  0.3884  0.3217..0.3258   0.3163..0.3183   3.57     9.09
ICGx4_ASAP7_75t_L         CLK     2.1348  2.2169  1.4672..1.6707   1.3653..1.6440   3.20     2.44
ICGx4_ASAP7_75t_L         ENA     0.4641  0.3873  0.2294..0.3122   0.2623..0.3135   4.91     12.40
ICGx4_ASAP7_75t_L         SE      0.4446  0.4217  0.3377..0.3417   0.3342..0.3397   1.12     5.04
ICGx4_ASAP7_75t_SL        CLK     2.2788  2.3264  1.5547..1.7906   1.4343..1.7598   0.10     1.01
ICGx4_ASAP7_75t_SL        ENA     0.4854  0.4211  0.2411..0.3386   0.2717..0.3262   5.96     8.05
ICGx4_ASAP7_75t_SL        SE      0.4689  0.4525  0.3574..0.3581   0.3558..0.3692   2.50     1.65
DFFASRHQNx1_ASAP7_75t_R   CLK     0.4229  0.4047  0.3219..0.3234   0.3235..0.3242   8.64     12.23
DFFASRHQNx1_ASAP7_75t_R   D       0.5634  0.5422  0.4229..0.4308   0.4187..0.4286   0.30     2.96
DFFASRHQNx1_ASAP7_75t_R   RESETN  0.7215  0.7064  0.5781..0.5837   0.5866..0.6012   2.47     4.20
DFFASRHQNx1_ASAP7_75t_R   SETN    1.0267  1.0351  0.7833..0.7915   0.7887..0.8112   4.69     4.11
DFFASRHQNx1_ASAP7_75t_L   CLK     0.4713  0.4469  0.3389..0.3396   0.3406..0.3408   1.10     6.20
DFFASRHQNx1_ASAP7_75t_L   D       0.6098  0.5935  0.4483..0.4687   0.4496..0.4678   2.75     0.44
DFFASRHQNx1_ASAP7_75t_L   RESETN  0.7736  0.7678  0.6117..0.6323   0.6144..0.6281   0.41     0.18
DFFASRHQNx1_ASAP7_75t_L   SETN    1.1259  1.1240  0.8304..0.8640   0.8265..0.8468   0.98     0.60
DFFASRHQNx1_ASAP7_75t_SL  CLK     0.5021  0.4769  0.3597..0.3607   0.3587..0.3590   1.99     3.38
DFFASRHQNx1_ASAP7_75t_SL  D       0.6442  0.6336  0.4809..0.5294   0.4855..0.5205   3.69     2.17
DFFASRHQNx1_ASAP7_75t_SL  RESETN  0.8156  0.8225  0.6435..0.6916   0.6426..0.6556   2.16     3.25
DFFASRHQNx1_ASAP7_75t_SL  SETN    1.1903  1.1845  0.8757..0.9444   0.8706..0.8942   3.20     2.60
INVx1_ASAP7_75t_R         A       0.6516  0.6494  0.4398..0.4399   0.4441..0.4444   5.10     4.81
========================  ======  ======  ======  ===============  ===============  =======  =======

Over the 614 states that both histories reach, the charge at the nominal slew differs by more than 5 % between the two in 92 states, and in 86 of them the entered history draws more. The largest difference is 25 %, on SDFLx2_ASAP7_75t_SL D fall with CLK low, SE high, SI low and a stored 1 (0.4848 fF entered, 0.3878 fF toggled). The written ``rise_capacitance`` and ``fall_capacitance`` come from the entered history on 76 pin edges and from the toggled history on 28. Against the library before the histories (source commit 8615c34), 30 of the 104 written charge values rose by more than 1 %, the most SDFLx2_ASAP7_75t_R SI fall (0.4955 fF to 0.5245 fF, 5.8 %), and no range end moved by 1 %. The other charge values moved by less than 1 % either way, because the new sequences also wait 800 ps after the last clock edge and rshunt moved from 1e9 to 1e12 (section 6).

Over the 1,468 measured edges of the run, the matched value is 0.672 to 1.137 of the charge value at the nominal slew (median 0.811), and 0.680 to 1.130 of the charge value at the pin's own transition (``reports/tt/methods.csv``). The lowest ratio belongs to ICGx4_ASAP7_75t_L ENA rise. The matched value lies above the charge value in 66 edges: on SDFLx2 D rise and SI in every flavour, in states where the scan multiplexer does not select the pin, and on ICGx4 ENA fall. In each of these pins another state has a larger charge value, so every written upper end still lies below its pin's ``rise_capacitance`` or ``fall_capacitance``.

8. Timing proofs
----------------

The driver-delay proof (``utcap prove-dcalc``, ``tcl/dcalc.tcl``) reads the driver's and the cell's Liberty in OpenSTA, links a netlist in which each input pin has its own driver, sets the input transition to the nominal slew and takes ``report_dcalc`` of each driver in early and late analysis. Late analysis is compared with ngspice of the driver into the pin in the state of the upper end, early analysis with the state of the lower end. Each error is split into a table part (OpenSTA into an ideal capacitor of the range end against ngspice into that capacitor) and a pin part (ngspice into the capacitor against ngspice into the pin). The figure is the worst error over 5 % or 2 ps, whichever is larger. An OpenSTA warning or error fails the proof.

The timed path (``utcap prove-path``, ``tcl/path.tcl``) is a chain of two INVx1_ASAP7_75t_R stages whose second output drives the CLK pins of four DFFHQNx3_ASAP7_75t_L, and in a second case of four DLLx1_ASAP7_75t_R. ngspice runs the whole chain with the four cells loaded into the state of the lower end, and again of the upper end, for both edges. OpenSTA's early path delay is compared with the first and its late path delay with the second. The same path timed with the kit's own Liberty is printed beside it and gates nothing.

The figures of the proofs from ``make reports`` at source commit 3030e1f, equal to those at 40c17f5, are given below (``reports/tt/driver_check.txt``, ``dcalc.txt`` and ``path.txt``). Each proof runs the pin in the state and history of the range end that it checks. The driver-delay proof covers every pin of the 19 written cells, 208 rows of pin, edge and analysis.

==============================  ========  ========  ==============================================================
figure                          value     limit     worst at
==============================  ========  ========  ==============================================================
driver_table_worst_ratio        0.333     1         fall_transition, path into 4 x DFFHQNx3_ASAP7_75t_L CLK (220 points)
driver_delay_worst_ratio        0.209     1         SDFLx2_ASAP7_75t_R D rise early (error -0.42 ps)
timed_path_worst_error_pct      0.407     10        DFFHQNx3_ASAP7_75t_L fall early
kit_path_worst_error_pct        19.1      none      DLLx1_ASAP7_75t_R fall late, with the kit's Liberty
==============================  ========  ========  ==============================================================

The worst driver-delay row is a lower end that comes from the charge value at the fastest slew (0.3455 fF against a least matched value of 0.3888 fF, section 3). OpenSTA's early delay into it is 0.42 ps below ngspice of the reference driver into the pin, of which 0.40 ps is the pin part. This is the optimism that section 3 accepts on purpose for a fast edge. The next worst rows are the same kind of lower end, on SDFLx2_ASAP7_75t_L D rise (0.181) and ICGx4_ASAP7_75t_R ENA fall (0.147).

The path delays of the same run are given below in ps, with the error of OpenSTA against ngspice and the error of the kit's Liberty on the same path.

======================  ====  ========  =======  =======  ========  ===========
case                    edge  analysis  OpenSTA  ngspice  error %   kit error %
======================  ====  ========  =======  =======  ========  ===========
DFFHQNx3_ASAP7_75t_L    rise  early     23.679   23.637   0.175     3.47
DFFHQNx3_ASAP7_75t_L    rise  late      23.691   23.642   0.210     17.17
DFFHQNx3_ASAP7_75t_L    fall  early     24.512   24.612   0.407     5.19
DFFHQNx3_ASAP7_75t_L    fall  late      24.513   24.612   0.401     18.07
DLLx1_ASAP7_75t_R       rise  early     23.329   23.242   0.373     3.61
DLLx1_ASAP7_75t_R       rise  late      23.355   23.265   0.386     17.97
DLLx1_ASAP7_75t_R       fall  early     24.223   24.280   0.234     5.11
DLLx1_ASAP7_75t_R       fall  late      24.230   24.286   0.230     19.06
======================  ====  ========  =======  =======  ========  ===========

Note that the driver-delay proof uses the same driver, slew and corner as the delay method, so its small errors show that OpenSTA applies the written range end and that the table holds there. It does not show that a different driver sees the same value. The timed path, whose second stage is driven by a slower edge from the first, shows it for the clock pins of its two cases only. A driver edge much slower than the nominal slew draws more Miller charge before the pin's 50 % point than the upper end holds. With the driver's input at 320 ps at TT, OpenSTA's late delay into D rise of DFFHQNx3, DHLx2, DLLx1 and DFFASRHQNx1 in the L and SL flavours, SDFLx2_ASAP7_75t_SL SE rise and DFFASRHQNx1_ASAP7_75t_SL SETN fall fails the specification's 5 % or 2 ps.

9. Mapping proof
----------------

``utcap map`` runs Yosys (``yosys/map.tcl``) on a small register design written for the proof (``tests/cases/registers.v``), once a flavour. The design holds four rising-edge flops with a shared enable, a falling-edge flop, a latch of each enable polarity and a flop with active-low set and reset in which set wins. The script runs ``clockgate -liberty`` on the written clock gate, ``dfflibmap`` on the written flop and latch files and maps each inverter onto the written INVx1_ASAP7_75t_R. It prints the storage elements left as Yosys cells (``mapping_unmapped_storage``) and the written kinds that Yosys can use but that the netlist does not instantiate (``mapping_kinds_missing``). Both are held to 0 by rows of ``signoff/utcap.toml``. A missing file, a Yosys error or a log whose sections cannot be read fails the command.

A flavour is mapped only where its written library holds both latches and the flop with set and reset, which the design needs (the flop with set and reset also takes the plain flops where no DFFHQNx3 is written). Any other flavour is named with what it lacks, and a corner with no such flavour fails. A cell that is written but that Yosys cannot use for its kind still counts as held, so a broken flop or latch file is still caught as unmapped storage (``tests/test_mapping.py``). The rule serves the CI lists of section 14 and the R flavour at SS, whose latches are left out. The instances of one flavour in the run of section 7 are given below. The L and SL flavours gave the same counts with their own cells (``reports/tt/map.txt``).

==========================  =========  =====================================================================
cell                        instances  mapped from
==========================  =========  =====================================================================
ICGx4_ASAP7_75t_R           1          the shared enable of the four rising-edge flops (``clockgate``)
DFFHQNx3_ASAP7_75t_R        5          the four gated flops and the falling-edge flop, with an inverted clock
DFFASRHQNx1_ASAP7_75t_R     1          the flop with set and reset
DHLx2_ASAP7_75t_R           1          the latch open while its enable is high
DLLx1_ASAP7_75t_R           1          the latch open while its enable is low
INVx1_ASAP7_75t_R           8          the QN outputs, the falling-edge clock and the set and reset gating
==========================  =========  =====================================================================

Yosys 0.69 cannot use SDFLx2. Its ``dfflibmap`` takes a ``next_state`` of more than one pin only where it reads as an enable flop, which chooses between a data pin and the stored value, and the scan multiplexer ``(SE & SI) | (!SE & D)`` holds no stored value. Yosys skips the cell with "Inference failed on expression ... because it does not contain ff output 'IQ'", and the report names it so. The falling-edge flop is therefore mapped onto DFFHQNx3 behind an inverter. ``dfflibmap`` does not read ``clear_preset_var1`` and ``clear_preset_var2``. Set still wins in the mapped netlist, because Yosys gates RESETN with SETN (one ``$_ANDNOT_`` left as a Yosys gate, since the written library has no gate besides the inverter). ``tests/test_mapping.py`` shows that a clock gate without the ``clock_gate_*_pin`` attributes maps no clock gate and raises ``mapping_kinds_missing`` to 1.

10. Calibration and resolution
------------------------------

The measurement functions are run on two ideal decks before any cell, and no Liberty is written when a figure misses its limit of 0.5 %. The figures of the run of section 7 are given below (``reports/tt/calibration.txt``).

================  =========  ==========  ========
figure            measured   exact       error %
================  =========  ==========  ========
rc_delay_ps       55.4518    55.4518     0.000
rc_slew_ps        175.7797   175.7780    0.001
supply_energy_fj  14.3992    14.4000     0.006
================  =========  ==========  ========

The RC decks are the worked example of Chapter 4, Dynamic Characteristics and Power Consumption of the CMOS Inverter, section 18 (4 kohm into 20 fF), and the energy deck its exercise 23.2 (10 fF charged to 1.2 V), with the delay and slew of sections 8 and 9 and the energy of section 12.

The numerical resolution of a method is the largest change of a value when every step control is halved (time step, ramp pieces and settle corners). The study runs every state and history of the CLK pin of the first characterised cell, DFFHQNx3_ASAP7_75t_R in ``make lib``. Its capacitor sweep grows by count, at the halved controls, until it brackets every state of that pin, as the sweep of the main runs does, so a command that characterises a clock gate alone (whose CLK states of ICGx4_ASAP7_75t_SL match between 1.43 fF and 1.79 fF in ``reports/tt/methods.csv`` of ``make reports`` at source commit 3030e1f, above the first sweep's 1.20 fF) reaches its Liberty. A test characterises ICGx4_ASAP7_75t_SL alone (``tests/test_step_study.py``). It also reports the largest change of the pin transition that the reference driver gives, which the ideal-driver test of section 2 shows the step lengthens. In the run of section 7 they are 0.00004 fF for the charge method, 0.00032 fF for the matched value and 0.0312 ps for the pin transition (``reports/tt/resolution.txt``).

11. Signoff
-----------

``signoff run signoff/utcap.toml`` simulates the written cells again on its own. Its run in the clean-clone CI of commit d06f967 (the sources of 3030e1f), on the library of section 7, ended SIGNOFF OPEN, with only the three ASYNC_DFFHx1 rows of ``signoff/pending`` failing. Its logic check simulated all 19 cells against their functions, the clock gate's statetable and the flop's clear and preset included. Its arcs check compared the INVx1_ASAP7_75t_R tables with its own ngspice runs at a grid point and between points (largest difference 1.17 ps, a slew at 240 ps and 1.3 fF), and its reference check gave a median error of 2.93 % against the kit's INVBUF tables, held to 10 % because the kit netlists are extracted. Its capacitance items, which hold each written ``capacitance`` within a factor of 1.35 of its own charge over swing, passed on all 52 pins. The furthest was ICGx4_ASAP7_75t_SL SE, written 0.469 fF against 0.363 fF to 0.366 fF in signoff's runs (a factor of 1.28), and the next DFFASRHQNx1_ASAP7_75t_SL D, written 0.644 fF against 0.500 fF to 0.504 fF (1.28). Both written values are the largest over the states and histories, from states that signoff's own runs do not set up, and their rise values lie 2.5 % and 3.7 % from the kit's.

12. Direct runs and faults
--------------------------

``utcap verify`` (``utcap/verify.py``) holds every written value to fresh transistor-level runs. It reads the written Liberty of ``build/lib`` with its own ``capacitive_load_unit``, so a file in pF is read in pF. It derives each pin's reachable states, and the input sequence of each state in both histories, from the catalogue's function with code of its own (``utcap/verify_states.py``), not the characteriser's state plan. A combination of the other inputs and the stored value is dropped when the inputs, held still, set the stored value to the other level, with one of four reasons (clear asserted, preset asserted, both asserted, or a transparent storage element). A history that the rule of section 6 cannot reach is dropped with its own reason. Every kept state and history is then run by the charge method at the nominal and at the fastest slew and by the delay method, on the netlists already in ``build/netlists``. ``utcap verify`` reads no stored value. It reads the characteriser's report of each cell only for the states, histories and sequences that it lists, and ``summary.txt`` only for the numerical resolution of section 10.

The direct runs have decks of their own (``decks/verify_charge.sp``, ``decks/verify_driven.sp`` and ``decks/verify_sweep.sp``, filled by ``utcap/direct.py``), and ngspice's own measure statements give every figure. An ``integ`` measure of the pin's ammeter current between the slew thresholds gives the charge, ``trig`` and ``targ`` measures give the 50 % delay from the driver input to the pin and to each capacitor of the sweep, and ``find`` measures give the state nodes before each edge and the pin at both rails. The matched value and its interpolation in the sweep are verify's own code too. Its sweep grows by the characteriser's loop, with sessions on verify's own deck and the bracket judged by verify's own interpolation. No measurement function of the characteriser lies between the simulator and a direct value. The direct runs share only the ngspice runner with its retry ladder, the loop that grows a sweep, and the stimulus with its step controls (measured ramps in 32 pieces, other edges in 8, settle corners every 5 ps, a largest step of 20 ps for the charge method and 2 ps for the delay method), which each deck states in its title comment. A second set of step controls would double the cost of the direct runs. An error of the method itself, such as a window that is wrong for the kit or a history that the rule leaves out, is therefore still invisible to them.

The pin of a charge run follows an ideal source, so the times at which it passes its slew thresholds are known before the run and are written into the ``integ`` measure with nine digits. Note that ngspice 45 keeps a number of a ``meas`` line in the control block, and the value that a measure stores, to seven significant digits, whatever the deck writes. A ``find`` of a node that equals the simulated time returned 1.234568 at 1.23456789 ns in a deck written to check this. The direct runs therefore stop a run where that rounding would move a window time by more than 1e-4 of its window. The thresholds of this kit fall on times that seven digits hold exactly. ``when`` measures of the same two thresholds stand beside the integral and must agree with the written times within 1 fs and the rounding. Every crossing measure starts at its own edge (``td``) and counts ``rise=1`` or ``fall=1`` from there, because one run can hold the entered and the toggled edge of the same sense. Each run must print every measure that it asked for, once and finite, or it fails.

Three tests hold the direct runs to hand values. They measure the ideal 0.437 fF capacitor of the ideal-driver case of section 2 by the charge method at both slews and by the delay method, on both edges, within the 0.5 % of the calibration rows (``tests/test_direct.py``). A run of the same sessions on the work tree that became source commit 3030e1f gave 0.43700 fF and 0.43721 fF. They run the 0.3 fF test pin with 0.2 fF behind an ideal diode through a rise, a fall and a rise, and must find 0.5 fF on the first rise and 0.3 fF on the second. They apply a deliberate integrator error to a copy of the package (``tests/faults/integrator_factor.patch``, the characteriser's pin charge taken 10 % too large), characterise DLLx1_ASAP7_75t_R there and require verify to fail both CLK charge values (``tests/test_verify_own_deck.py``). In a run of that test's two commands at source commit 3030e1f with two workers, verify failed all four charge values of the cell (CLK and D, both edges) at ratios 1.47 to 1.81. The verify of source commit 205b9b0, which shared the characteriser's integrator, passed the same written library at a worst ratio of 0.0000.

Each written value is judged by three kinds of item, which name the cell, pin and edge when they fail.

==========  ==========================================================================================================
item        passes when
==========  ==========================================================================================================
value       the written value lies within 5 % or 0.03 fF, whichever is larger, of its direct value. For ``rise_capacitance`` and ``fall_capacitance`` this is the largest charge value over the states and histories. For the lower range end it is the least, over the states and histories, of the matched value and the fastest-slew charge value of the same state and history, and for the upper end the largest matched value (section 3).
edge sense  the written rise and fall keep the order of the direct rise and fall, wherever these differ by more than the numerical resolution (0.00004 fF for the charge values, 0.00038 fF for the range ends).
coverage    every state and history that verify keeps is measured in the characteriser's report of that pin after the same input sequence, and every one that it drops is dropped there for the same reason.
==========  ==========================================================================================================

The figure ``direct_runs_worst_ratio`` is the largest ratio of the error to its bound over every value item, and the ``[[spec]]`` row ``direct_runs`` holds it to 1.0. In ``make reports`` at source commit 3030e1f, verify judged the 19 written cells in 572 items over 1,468 states and histories on its own decks, and none failed (``reports/tt/verify.txt``). The worst ratio was 0.0001 (0.000076, ICGx4_ASAP7_75t_R CLK fall, lower range end, written 1.30046 fF against 1.3004650 fF direct), and 155 edge-sense items were judged. The report lists the ten largest ratios, from 0.000051 to 0.000076. Each is smaller than the rounding of the file's five decimals (up to 0.000005 fF, a ratio of 0.00017 at the 0.03 fF bound), so ngspice's measures and the characteriser's measurement code agree to the digits that the library holds. The direct runs find a value that the writer, the state plan, the sequence rule, the choice of the worst state or the characteriser's measurement code got wrong. The numerical error of the method itself is the resolution of section 10, and an error of the method that both codes follow is left to decks written apart from the project.

A test (``tests/test_verify_hand.py``) compares verify's charge values of INVx1_ASAP7_75t_R pin A with a plain ngspice deck of its own (``tests/cases/hand_charge.sp``), one straight ramp each way and ``meas ... integ`` of the pin current between the slew thresholds. In a run of the test's two simulations at source commit b435968, verify gave 0.65202 fF rise and 0.64893 fF fall, and the plain deck 0.65155 fF and 0.64941 fF, 0.07 % apart. The test holds them within 0.1 % and also requires each edge to miss the other edge's plain value, so a swapped edge fails it.

Six faults are planted by ``signoff run`` in a copy of the project and its build (``[[fault]]`` entries of ``signoff/utcap.toml``). The four faults of the specification sit on pins where the fault moves a written value past its bound, so a value item catches each of them. Two more keep the swapped edges and the one-state plan on pins where the values move less than the bound, as the proofs of the edge-sense and the coverage item. Each fault runs ``utcap verify`` on its own cell and pin, on a clean copy, where it must pass, and on the faulty copy, where it must fail and print the line in the table. The figures are from ``signoff run --only faults`` on the work tree whose sources are commit 3030e1f, in the build of its ``make reports``, which caught all six in 189 s on 8 cores.

==========================  ====================================================  ====================================  ====================================================
fault                       what is planted                                       caught by                             measured
==========================  ====================================================  ====================================  ====================================================
swapped_edges               the writer swaps the rise and fall charge values of   ICGx4_ASAP7_75t_R ENA rise value      rise written 0.34695 fF against 0.42821 fF direct,
                            ICGx4_ASAP7_75t_R ENA (a patch)                       (capacitance), also its fall value    fall the reverse, both at ratio 2.71
                                                                                  and edge sense
swapped_edges_within_bound  the same swap on ICGx4_ASAP7_75t_L CLK (a patch)      ICGx4_ASAP7_75t_L CLK rise/fall edge  rise 2.13484 fF and fall 2.21693 fF lie 0.082 fF
                                                                                  sense                                 apart, less than the value bound, so the value items
                                                                                                                        pass (worst ratio 0.77) and only the edge sense
                                                                                                                        fails
picofarad_unit              the writer writes the unit as pf with the same        DLLx1_ASAP7_75t_R CLK rise value      every value 1000 times its direct value
                            numbers (a patch)
icg_clock_length            L doubled on the 8 devices whose gates are on CLK in  ICGx4_ASAP7_75t_R CLK rise value      charge 2.0305 fF written against 2.2730 fF direct
                            the netlist of ICGx4_ASAP7_75t_R, after the library                                         (ratio 2.13), upper end ratio 3.24
                            is written
one_state_of_d              the state plan measures the clock gate's CLK only in  ICGx4_ASAP7_75t_SL CLK rise value     lower end 1.77653 fF written against 1.55465 fF
                            the states with ENA = 1 (a patch), and                (range lower end), also the pin's     direct in state ENA=0 SE=0 IQ=0 (ratio 2.85)
                            ICGx4_ASAP7_75t_SL is characterised again             edge sense and coverage
one_state_of_d_latch        the state plan measures CLK only in the states with   DHLx2_ASAP7_75t_SL CLK rise           D moves the pin's values by less than the value
                            D = 0 (a patch), and DHLx2_ASAP7_75t_SL is            coverage, also fall coverage          bound, so the value items pass (worst ratio 0.24)
                            characterised again                                                                         and only the coverage fails
==========================  ====================================================  ====================================  ====================================================

A fault of one state of D needs a pin whose written value D moves by more than the value bound, and no clock pin of a flip-flop or latch qualifies. On the clock gate, ENA plays the part of D, because it is the data input of the clock gate's latch (the latch takes ENA OR SE, so SE enters it the same way). The table below gives the largest move of a written CLK value (the charge value or either range end) when only the states with D, or ENA on the clock gate, at 0 or only those at 1 are kept. The ratio is the move over the value bound, taken of the value over every state. The figures are computed from ``reports/tt/methods.csv`` of ``make reports`` at source commit 40c17f5, which ``make reports`` at 3030e1f wrote again with the same values.

========================  ==========  ================================================  =======
kind                      move fF     at                                                ratio
========================  ==========  ================================================  =======
flip-flop                 0.0074      DFFHQNx3_ASAP7_75t_R CLK rise charge, D at 1      0.25
scan flip-flop            0.0002      SDFLx2_ASAP7_75t_SL CLK rise charge, D at 0       0.01
latch high                0.0073      DHLx2_ASAP7_75t_SL CLK rise charge, D at 0        0.24
latch low                 0.0072      DLLx1_ASAP7_75t_R CLK rise charge, D at 1         0.24
flop with set and reset   0.0072      DFFASRHQNx1_ASAP7_75t_R CLK rise charge, D at 1   0.24
clock gate R              0.1508      ICGx4_ASAP7_75t_R CLK rise lower end, ENA at 1    2.19
clock gate L              0.1854      ICGx4_ASAP7_75t_L CLK rise lower end, ENA at 1    2.53
clock gate SL             0.2219      ICGx4_ASAP7_75t_SL CLK rise lower end, ENA at 1   2.85
========================  ==========  ================================================  =======

The lower end of the clock gate's CLK rise comes from the state ENA=0 SE=0 IQ=0, in which the clock edge does not pass to GCLK. With ENA at 1 only, that state is lost and the lower end rises. The clock gate's other CLK values move by less than the bound, at most 0.059 fF on the charge values (ratio 0.50) and 0.0025 fF on the upper ends.

The Miller fault of the specification belongs to the surrogate of release 2 and stands on ``signoff/pending``.

13. Budget
----------

``utcap bench`` runs every step of a CI run at each corner on the CI list of section 14, into its own build tree (``build/bench``): ``utcap characterise --ci``, ``compare-kit``, ``driver``, ``prove-dcalc``, ``prove-path``, ``map`` and ``verify``. It then runs the three characterisations again on the warm cache, the runs of each fault on its own cell at TT on an empty cache (the fault's build step where it simulates or writes, and its ``utcap verify`` command, on the unpatched tree), and the cost a transient of the project over bare ngspice. Core minutes count every process under a step, ngspice included. The table gives the run at source commit 4cf369d on 8 cores with nothing else running (``reports/bench.txt``).

=====================================  ===============  ===============  ===============
step                                   tt, 10 cells     ff, 8 cells      ss, 8 cells
-------------------------------------  ---------------  ---------------  ---------------
\                                      core min, wall   core min, wall   core min, wall
=====================================  ===============  ===============  ===============
characterise, both methods             28.18, 334 s     21.77, 218 s     21.80, 223 s
compare-kit                            0.04, 2 s        0.03, 1 s        0.04, 1 s
driver                                 0.34, 20 s       0.21, 12 s       0.17, 9 s
prove-dcalc                            3.29, 66 s       2.05, 39 s       1.98, 41 s
prove-path                             1.03, 13 s       1.23, 22 s       0.35, 8 s
map                                    0.03, 1 s        0.03, 1 s        0.03, 1 s
verify                                 20.42, 216 s     16.23, 142 s     14.91, 130 s
corner                                 53.34            41.55            39.28
=====================================  ===============  ===============  ===============

The CI lists hold 300, 244 and 244 runs a method and 632, 512 and 512 measured edges. The surrogate step of the seven CI pins took 28.84 core minutes and 392 s (anchors 19.01 core minutes of ngspice, 862 transients in 97 sessions, 282 s; held-out points 8.86 core minutes, 397 transients in 50 sessions, 90 s). The six faults took 6.79 core minutes (swapped_edges 0.56, swapped_edges_within_bound 0.67, picofarad_unit 0.25, icg_clock_length 0.69, one_state_of_d 3.64, one_state_of_d_latch 0.98), and the whole CI run 169.80 core minutes with the surrogate step. The bench of source commit 516858f gave 41.71, 27.47 and 31.41 core minutes to characterise TT, FF and SS with the same run counts. The cause of that difference was not looked into. The SS path proof times one case, because DLLx1_ASAP7_75t_R is left out there. The three characterisations took 776 s on an empty cache and 75 s again on the warm one (``bench_warm_over_cold = 0.0963``). The warm pass still builds every deck, hashes its files and runs the calibration, the step study's sweep growth and the kit stage. The project's own cost is small: ``bench_cost_over_bare = 1.0620``, the median of three alternated pairs of the charge sessions of DLLx1_ASAP7_75t_R at TT on one worker (0.479 s a transient against 0.489 s for ``ngspice -b`` on the same decks; the median ratio of the pairs, not the ratio of the medians).

The levers of the budget were used in their order. The first lever shortens the transients: one run already serves both histories where it can, and the kit facts are now cached by file (section 14). The run timing of section 6 and the step controls were not changed by this work. The second lever is the fixed CI lists of section 14, now at every corner with TT included, because the TT run of all 19 cells already took 31 to 37 minutes of the 45 alone. No gate, state, history or corner leaves ``make lib``.

``utcap bench`` also runs the surrogate step of the CI pins as ``make test`` does (``utcap surrogate --ci --laws lib/surrogate``) on an empty cache, and ``utcap bench --surrogate-only`` runs that step alone. The command counts the sessions, transients and ngspice CPU time of each phase, and the bench prints the anchors and the held-out points apart, per pin and in total. The table below gives two runs on 8 cores with nothing else running, of source commit 7a795bb (anchors as one deck of copies, section 16) and of the source of commit aac74b2 (anchors measured as held-out points are, in looping sessions). The core minutes of a phase count its ngspice sessions only, and those of the step every process of the command.

=================================  ======================  ======================
figure                             anchors of copies       anchors in sessions
=================================  ======================  ======================
surrogate step, core min, wall     39.80, 681 s            32.02, 431 s
anchors, core min, wall            30.34, 571 s            21.17, 307 s
anchors, transients, sessions      46, 46                  862, 97
held-out points, core min, wall    8.37, 92 s              9.83, 104 s
held-out points, transients        397 in 50 sessions      397 in 50 sessions
=================================  ======================  ======================

The anchors' wall time includes the fits that place the fifth and sixth anchors. Both runs measured the same 21 held-out points in the same sessions, so the difference of their held-out core minutes (8.37 against 9.83) is the spread of the machine's CPU time between runs. In the second run an anchor took 5 transients (INVx1_ASAP7_75t_R A) to 41 (DFFASRHQNx1_ASAP7_75t_SL CLK), the capacitor sweep and the runs of the retry ladder included. In the second run one session of DLLx1_ASAP7_75t_R CLK at TT held runs that failed at the first level one after another, and each failure sent the runs after it to a new session, so that pin took 155 transients against 78 without retries.

``signoff run`` runs each fault's verify command twice, once on a clean copy and once on the fault copy, so its fault check costs about twice the fault rows. ``make test`` runs pytest and the surrogate step beside the characterisation of the three corners, which run side by side, then the two signoff runs side by side, whose own simulations and the proof commands that they call are not in the table. The CI budget is 60 minutes, and a clean-clone run with nothing else on the machine must stay within 45 minutes on eight cores.

The clean-clone runs of ``.ci/run`` recorded in this datasheet are those of section 11 at TT (commit d06f967, 31.4 minutes, before the FF and SS configuration) and the run of source commit aac74b2 with the surrogate of release 2 (1,656 s, 27.6 minutes, on 8 cores with nothing else running). In that run pytest took 689 s and the surrogate step 876 s beside the characterisation of the three corners, and then the two signoff configurations ran side by side (``utcap``: spec 582 s, faults 146 s, logic 84 s, arcs 77 s; ``utcap-corners``: spec 530 s, logic 133 s, arcs 133 s, as signoff printed them). The run of source commit 0619da5, with the code of aac74b2 but for one shared start of a run's block and an earlier refusal of ``--study`` with ``--ci``, and with more tests, took 1,814 s (30.2 minutes) the same way, with pytest 777 s and the surrogate step 993 s, and gave the same figures. The clean-clone runs of 04d059f and 8714ec7, with anchors of copies and the two configurations one after the other, took 48.3 and 58.3 minutes. Of the release 2 levers, the anchors in sessions and the two configurations side by side were used. The held-out points of a CI pin lie at different processes, which need their own model cards, so they share looping sessions only where two of them share a process, and the CI list of pins was not cut.

14. Kit corners
---------------

``make lib`` characterises every cell at the kit's three corners with the same methods, histories, states and proofs. The kit stage makes one corner record for each corner and passes it down, so no later stage derives a file, supply or temperature from the corner's name. The record holds the process (the tag of the kit files), the model card, the supply and temperature, and the header record of every flavour, all read from the kit Liberty of that corner (``utcap/kit.py``, ``corner_record``). The three records are given below.

=======  =======  ============  ======  ===========  ==================  =================================
corner   process  model card    supply  temperature  operating point     kit Liberty of the R flavour
=======  =======  ============  ======  ===========  ==================  =================================
tt       TT       7nm_TT.pm     0.70 V  25 C         PVT_0P7V_25C        asap7sc7p5t_SEQ_RVT_TT_nldm_220123
ff       FF       7nm_FF.pm     0.77 V  0 C          PVT_0P77V_0C        asap7sc7p5t_SEQ_RVT_FF_nldm_220123
ss       SS       7nm_SS.pm     0.63 V  100 C        PVT_0P63V_100C      asap7sc7p5t_SEQ_RVT_SS_nldm_220123
=======  =======  ============  ======  ===========  ==================  =================================

A corner whose model card or kit Liberty is missing stops with the file named, as does a kit Liberty whose library name carries another process (an FF file in the place of the SS one), whose operating conditions, ``nom_voltage``, ``voltage_map`` and ``nom_temperature`` disagree, or whose supply or temperature differs from another flavour's (``tests/test_corner.py``). The few kit facts that the project reads (the header, and each cell's pins, functions and capacitances) are kept in ``build/cache/kit`` under the hash of the kit file, the parser's version and ``utcap/kit.py``, because a parse costs about a second a file on every command. A garbled entry is parsed again.

The runs at FF and SS follow the rules of section 6 with the same ladder, and the table below gives the measured edges of ``make lib`` that passed at each level (``reports/CORNER/summary.txt``). TT and FF were characterised by ``make lib`` at source commit 442122e, and SS again by ``utcap characterise --corner ss`` at source commit 6dd9116, after the driver runs had been put on the ladder and its third level had been given ``pivrel=1e-3`` (section 6). No measured edge of TT or FF reached that level, so the two commits give the same TT and FF libraries. The ladder of 442122e took ``pivrel=1e-4`` on the first level in place of 1e-5, which moved 27 of the 312 written TT values, by at most 0.00065 fF (0.16 %, the lower end of SDFLx2_ASAP7_75t_R's fall range), against the library of source commit 3030e1f. That is larger than the step study's resolution of section 10, so the pivot tolerance of the linear solver is a source of numerical spread of its own, still far below the 0.03 fF bound.

======  ==========================  ==========  ==========  ==========  =============================================
corner  cells written by make lib   level 0     level 1     level 2     driver runs
======  ==========================  ==========  ==========  ==========  =============================================
tt      19 of 19                    5,861       11          0           every session at level 0
ff      19 of 19                    5,857       15          0           every session at level 0
ss      19 of 19                    5,872       0           0           proof points at level 2, the others at level 0
======  ==========================  ==========  ==========  ==========  =============================================

``utcap compare-kit`` holds every corner to the kit median of the specification (10 %, the bound for extracted netlists) and every cell to the same bound by its own median. A cell that misses is moved out of the library (``build/lib/CORNER.missed/``), listed in ``reports/CORNER/kit_missed.txt`` with its error, and stands on ``signoff/pending``. The table below gives the medians of ``make lib`` by corner, kind and flavour, over the written library (``reports/CORNER/kit_groups.csv``).

=============================  ==========  ==========  ==========
group                          tt %        ff %        ss %
=============================  ==========  ==========  ==========
every written value            3.266       2.602       4.658
every value of make lib        3.266       2.697       5.912
flip-flop                      2.59        2.51        2.52
scan flip-flop                 3.84        1.33        5.32
latch high                     4.78        3.11        6.13
latch low                      3.14        2.17        4.14
clock gate                     3.86        2.72        4.14
flop with set and reset        2.68        2.74        4.27
reference driver               4.96        4.66        5.12
R flavour                      4.96        2.50        7.42
L flavour                      2.78        2.26        5.02
SL flavour                     2.55        3.10        2.85
=============================  ==========  ==========  ==========

No cell misses the kit at TT or FF. At FF, SDFLx2_ASAP7_75t_R is left out for its direct runs instead (section 12 and below), so the FF column holds 18 cells. At SS five cells of the R flavour miss by their own median and are left out, as given below. Every one of them misses on its clock or enable pin's falling edge, and 64 of the 78 written SS values lie below the kit (67 of 104 at TT and 41 of 104 at FF). The SS kind and flavour medians above are taken over the cells that remain, so the R flavour at SS holds only DFFASRHQNx1_ASAP7_75t_R and the reference driver.

========================  ============  ==========================
cell left out at ss       own median    worst value
========================  ============  ==========================
DHLx2_ASAP7_75t_R         12.97 %       17.73 %, CLK fall
DLLx1_ASAP7_75t_R         10.88 %       15.65 %, CLK fall
SDFLx2_ASAP7_75t_R        10.59 %       20.28 %, CLK fall
DFFHQNx3_ASAP7_75t_R      10.53 %       17.47 %, CLK fall
ICGx4_ASAP7_75t_R         10.40 %       24.01 %, ENA fall
========================  ============  ==========================

The charge method integrates the pin current inside the slew window only, and the window study (``utcap window-study``, ``reports/CORNER/window.txt``) shows why the R flavour misses at SS. It measures every state of DLLx1_ASAP7_75t_R CLK by the charge method and gives the written window value beside the charge of the whole edge over the supply, from the start of the ramp to the next input change. In the runs of the table below (``utcap window-study`` at TT and SS, source commit 516858f) the kit's value lies 1.3 % to 2.1 % above the whole-edge value at both corners, while the window value falls from 0.98 to 0.89 of the whole edge on the rising edge and from 0.94 to 0.86 on the falling edge between TT and SS. The window values at TT equal the written ones (0.461992 fF and 0.439761 fF). The clock pin's Miller charge comes later in the edge at SS, where the stages that it drives are slower, so more of it falls after the upper threshold and outside the window. The kit's values therefore behave as the charge of the whole edge, or of a window much wider than 10 % to 90 %. The method is the specification's, and it is not changed to follow the kit.

======  ======  ==============  ==============  ==========  ===============  ==============
corner  edge    window (fF)     whole edge      kit (fF)    kit over window  kit over whole
======  ======  ==============  ==============  ==========  ===============  ==============
tt      rise    0.46199         0.47013         0.47627     1.0309           1.0131
tt      fall    0.43976         0.47025         0.47990     1.0913           1.0205
ss      rise    0.39222         0.44280         0.44907     1.1449           1.0141
ss      fall    0.38080         0.44311         0.45143     1.1855           1.0188
======  ======  ==============  ==============  ==========  ===============  ==============

The proofs of sections 8, 9 and 12 run at FF and SS with the same limits. ``make reports`` at source commit 9b23bdb ran them through ``signoff/utcap-full.toml`` (TT, SIGNOFF OPEN with the three ASYNC_DFFHx1 rows) and ``signoff/utcap-corners-full.toml`` (FF and SS, SIGNOFF FAIL). The FF and SS run failed three items, and each was then mended and its command run again by hand on the same library: the path runs at FF stopped at their operating point with no retry (they now climb the ladder, and ``utcap prove-path --corner ff`` gives 1.59 %), the path case DLLx1_ASAP7_75t_R is left out at SS (``utcap prove-path --corner ss`` now times the cases that the library holds and names the others, 1.67 % on DFFHQNx3_ASAP7_75t_L), and the mapping proof at SS found no R latch (it now maps each flavour that holds both latches and the flop with set and reset, and names the others, 0 unmapped). The third item is a finding of the direct runs at FF: SDFLx2_ASAP7_75t_R SI gives a direct rise of 0.58378 fF above its fall of 0.58307 fF, while the written fall is 0.59024 fF from the entered state with CLK high, D low, SE high and a stored 1, so the order of the edges fails its item although the value lies at 0.24 of the bound. Its cause is not found yet, so the cell is left out at FF and stands on ``signoff/pending`` with these figures. The full FF and SS configuration was not run again after these changes. The table below gives the figures of those runs.

=====================================  ==========  ==========  ==========  =====
figure                                 tt          ff          ss          limit
=====================================  ==========  ==========  ==========  =====
``driver_table_worst_ratio``           0.3330      0.1591      0.6324      1
``driver_delay_worst_ratio``           0.2092      0.2079      0.1611      1
``timed_path_worst_error_pct``         0.4066      1.5905      1.6664      10
kit path error (gates nothing) %       19.06       17.77       18.32
``direct_runs_worst_ratio``            0.0001      0.2389      0.0001      1
direct run items                       572         572         429
``mapping_unmapped_storage``           0           0           2, then 0   0
=====================================  ==========  ==========  ==========  =====

CI characterises and verifies a fixed list of cells at each corner (``ci_cells`` in ``cells/asap7_seq.toml``), and ``make lib`` every cell at every corner. Every list holds every kind and every flavour, the reference driver and the two cells of the timed path. TT adds the cells of the faults of section 12. At SS the R flavour of five kinds is left out, so the FF and SS list takes those kinds in the L or SL flavour, with DLLx1_ASAP7_75t_L beside the path cell DLLx1_ASAP7_75t_R, which CI leaves out at SS as ``make lib`` does. The lists are given below, with each name shortened by its ``_ASAP7_75t`` part. signoff judges every cell of a configuration at every corner of it, so ``signoff/utcap.toml`` holds the TT list and ``signoff/utcap-corners.toml`` (with ``signoff/utcap-corners.limits.toml``, the corners FF and SS and the same rows as ``signoff/utcap.limits.toml``) the FF and SS list, each with the three ASYNC_DFFHx1 cells. Their rebuilt checks compare the cells that CI builds with the committed samples. ``signoff/utcap-full.toml`` and ``signoff/utcap-corners-full.toml`` judge every cell outside CI, and ``make reports`` runs them (``reports/signoff-*.txt``).

======  =====  ======================================================================================
corner  cells  CI list
======  =====  ======================================================================================
tt      9      DFFHQNx3_L, SDFLx2_R, DHLx2_SL, DLLx1_R, ICGx4_R, ICGx4_L, ICGx4_SL, DFFASRHQNx1_SL,
               INVx1_R
ff, ss  8      DFFHQNx3_L, SDFLx2_SL, DHLx2_SL, DLLx1_R, DLLx1_L, ICGx4_L, DFFASRHQNx1_R, INVx1_R
======  =====  ======================================================================================

15. Result cache
----------------

The characteriser keeps the result of every ngspice session whose runs all passed in ``build/cache`` (``utcap/cache.py``). The key is the sha256 of the deck text, the deck's extra files and ``.spiceinit``, the bytes of every file that the deck includes (the model card, the cell and driver netlists) and of ``bsimcmg.osdi``, the session's points with their measurement functions by name, the ladder level, a digest of every source file of the ``utcap`` package, and the version line of ngspice. A change of one byte of any of these gives a miss (``tests/test_cache.py``), so a changed measurement never returns an old record. An entry holds its own key and a digest of its payload. An entry that is not JSON, is cut short, holds another key or a payload that does not match its digest is counted as a miss, simulated again, replaced and reported in ``summary.txt``. A failed session is never stored. A deck whose included file is missing has no key, so it runs without the cache and fails there with its own deck and log. The direct runs and the proofs never read the cache: ``tests/test_cache_use.py`` stores a poisoned entry, with every value doubled, under the key of ``utcap verify``'s own charge session of INVx1_ASAP7_75t_R, shows that the runner with the cache returns it, and that ``utcap verify`` gives the values of a fresh run.

16. Surrogate
-------------

Release 2 predicts a pin's two charge values and the four ends of its two capacitance ranges anywhere in input slew 5 ps to 320 ps, supply 0.60 V to 0.80 V, temperature -55 °C to 125 °C and process TT, FF and SS, from at most six anchor points a pin (``utcap/surrogate.py``, ``utcap/surrogate_flow.py``). At a point, the charge values are the largest charge over the reachable states and both histories, rise and fall apart, with the pin driven by an ideal ramp whose transition between the slew thresholds is the point's slew. The range ends are the least and the largest matched value over the states and both histories, with the reference driver's input ramped at that slew. Unlike the written library of release 1, the lower end is the least matched value alone. Thresholds, units and the slew derating come from the kit header of the same process, and supply and temperature from the point (``utcap/points.py``, ``point_corner``). The other inputs ramp at the nominal slew of that header. Where a measured edge and its tail outlast one 200 ps run step (slews above 80 ps), the steps after it wait by whole steps, so the toggled edge starts once the entered one has settled. The steps before the first measured edge keep the times of section 6.

Each value of a pin is the sum of a gate part and a Miller part. With the supply ``v`` in 0.1 V from 0.7 V and the temperature ``t`` in 100 °C from 25 °C, the gate part is ``g (1 + a·φ)`` and the Miller part is ``m r^n / (1 + r^n)`` with ``r = S / (τ exp(b·ψ))``, where ``S`` is the slew, ``φ`` holds ``v``, ``t``, ``v²``, ``v t``, FF, SS, ``v``·FF, ``v``·SS, ``t``·FF and ``t``·SS, and ``ψ`` holds ``v``, ``t``, ``v t``, FF, SS, ``v``·FF, ``v``·SS, ``t``·FF and ``t``·SS (model ``gate-miller-2``). The Miller part vanishes for an edge much faster than the stage that the pin drives and reaches ``m`` for a much slower one, and its onset ``τ`` scales with the stage speed through ``b``. Each range is fitted as its lower end and its span, the upper end less the lower end, and a span that the fit gives below zero at a point is taken as zero there, so a predicted lower end never lies above its upper end. The span's error in a fit is weighed against the bound of the upper end, which it moves. The law (``a``, ``b`` and ``n``) of each of the six fitted values (two charge values, two lower ends and two spans) is shared by every pin of a flavour, and each pin fits its own gate constant ``g``, Miller size ``m`` and onset ``τ``. The law is fitted once per flavour in ``make lib``, in one least-squares fit over every anchor of every pin of the flavour, with the error of each anchor in units of its bound and the law's coefficients pulled towards zero with a weight of 3 in the same units (scipy ``least_squares``, fixed starts). No anchor lies at a vertex, and a weaker pull lets the square and product terms grow there. CI holds the committed laws of ``lib/surrogate`` and fits only the three coefficients of each value of its pins.

An anchor is one point of the space, measured by the same function as a held-out point (``points.measure``): every reachable state of the pin in both histories, by the charge method and by the delay method against the capacitor sweep of section 2, grown by count until it brackets the pin. The first three anchors of every pin are TT, 0.70 V, 25 °C at 40 ps, 5 ps and 320 ps, where the flavour's law is one, so the pin's own gate constant, Miller size and onset are fitted over the whole slew range. The fourth and fifth are inner corners of the space, the 24 corners drawn in by a tenth of each axis (slew on a log scale): 7.6 or 211.1 ps, 0.62 or 0.78 V, -37 or 107 °C, TT, FF or SS. Each flavour orders them once (seed 211 and the flavour's name) and deals three in turn to each of its input pins in catalogue order, and a pin's fourth and fifth anchors are the first two of its three, so the flavour's law sees the corners of the space while no fit uses a vertex. The sixth anchor goes to the point among the pin's candidates where the fits that each leave one anchor out spread most, over the six fitted values, in units of the bound. The candidates are 48 points of the pin (seed 8191) and the 24 inner corners, less every point that the pin's fits may not use. The anchors of one round and the held-out points run in sessions that loop over points. A session holds the runs of one cell at one process by one method, at most 16 runs (section 13), ordered by point. The deck starts at the supply and temperature of its first point. Each later run resets the circuit with ``reset``, then sets the supply with ``alter vdd dc=`` and the temperature with ``option temp=``, and the sources' ramps are altered as for any run. Without the reset a run's operating point started from the state that the run before it left. At SS, 0.80 V, -55 °C the operating point of SDFLx2_ASAP7_75t_R needed ngspice's transient method (gmin and source stepping failed), and the run that followed another then took about 14,000 time points in its first 100 ps, 368 s for 120 ps against 19 points from a reset circuit (a deck of two runs of the surrogate of ``make lib`` at source commit 0a7861b, run alone). Two such sessions of 16 runs held that run for more than 40 minutes. The capacitor sweeps of the driven sessions come after every driven run, because each is a circuit of its own. The first is loaded from its own deck, and each later sweep with the same capacitors is moved to its point by the same two lines and an altered ramp of its input. ``tests/test_looping.py`` runs two runs of DLLx1_ASAP7_75t_R CLK and a sweep at TT at 0.60 V and -55 °C, 0.80 V and 125 °C, and 0.60 V and 125 °C in one looping session of each method and in a fresh session of each point. In the clean-clone CI runs of aac74b2 and 0619da5, and with the reset in a run of the test at source commit d2d1071, the 78 charge values, driven delays and sweep delays agreed exactly, well within the step study's resolution of 0.00004 fF and 0.00032 fF (``reports/tt/summary.txt``). The looping session keys the result cache of section 15 by its whole deck, so it and a fresh session of the same point are different entries. The anchors and the held-out points read and fill the cache, so a stopped run takes up again where it stopped.

The slew study runs every reachable state of every pin in both histories by both methods at TT, 0.70 V and 25 °C at 5, 20, 40, 80 and 320 ps, and ``reports/tt/slew_study.csv`` keeps, for each pin, edge and slew, the state and history of the largest charge value and of the largest and least matched value. ``make lib`` runs it as a report, and no fit reads it.

The held-out points of a pin are of three kinds, given in the table below. No fit may use them: the fitter refuses each pin's own Latin hypercube points of ``make lib``, every vertex of the space and every fixed case of its flavour, because the law is pooled over the flavour (``tests/test_heldout_kinds.py``). A fixed case that lies on a point of another kind is judged once, as that kind, so in ``make lib`` a fixed case at a vertex is judged as a vertex. At each held-out point every reachable state runs in both histories by both methods. A held-out point whose session fails leaves its pin out.

======================  ==============  ======  ==================================================================
kind                    ``make lib``    CI      drawn
======================  ==============  ======  ==================================================================
Latin hypercube         8 a pin         3       once a pin over slew (log scale), supply, temperature and process, seed 1729 and the pin's name; CI takes the first three
vertex                  24 a pin        1       every vertex of the space (slew 5 or 320 ps, 0.60 or 0.80 V, -55 or 125 °C, TT, FF or SS); CI takes the first of an order drawn once a flavour, seed 2053 and the flavour's name
fixed case              every one       every   ``tests/cases/surrogate_fixed_cases.toml``: each miss that a probe or a review found, with its source
======================  ==============  ======  ==================================================================

Each coefficient file keeps, for each written pin, the held-out points drawn and judged by kind and the worst ratio with where it fell. ``utcap predict`` prints ``heldout_points``, ``heldout_judged`` and ``heldout_worst_ratio`` beside the values and refuses a pin judged at fewer points than were drawn, past the bound or with no judgement, naming its pending row. The error of each of the six values over 5 % or 0.03 fF, whichever is larger, is the ratio that the rows ``held_out`` (``heldout_worst_ratio``) and ``held_out_kit_corners`` (``kit_corner_worst_ratio``, the same predictions against the values that the measured libraries of TT, FF and SS hold, at the nominal slew of each) of ``signoff/utcap.limits.toml`` hold to 1. ``utcap heldout`` prints both from the written coefficient files. A pin that misses is left out of its cell's coefficient file with its measured error and stands on ``signoff/pending``. Points below -40 °C are model extrapolations and are marked so in the reports and by ``utcap predict``.

``make lib`` runs the surrogate of every pin beside the characterisation of the three corners, which runs at ``nice -n 10``. The anchors and held-out points need no corner. The surrogate waits for the exit status that the characterisation writes to ``build/corners.status`` before it judges its pins against the corners' libraries, and stops with an error if that status is not 0 (``tests/test_corners_status.py``). ``make lib STUDY=reports/tt/slew_study.csv`` reads the slew study of an earlier run instead of running it.

The report ``reports/surrogate.txt`` gives, for each pin, its anchors, its held-out points by kind (drawn, judged, worst ratio and where it fell), its worst ratio at each kit corner, each held-out point's ratio, and its transients against those of a full sweep. A transient is counted as ngspice runs it. At one point a pin takes one charge run and one driven run for each run of its plan, and one capacitor sweep, which is one transient that holds the driver and a load for every capacitor. The surrogate's count is its anchors times that, and a full sweep's is the same count at every slew of the kit's ``index_1`` (seven), three supplies (0.60, 0.70 and 0.80 V), three temperatures (-55, 25 and 125 °C) and the three processes, 189 points. The report also gives the run's own tally, which adds the retries of the ladder and the sweeps grown by count, and the held-out runs apart. For DFFHQNx3_ASAP7_75t_R D, four states with one run each give 4 + 4 + 1 = 9 transients a point and 1,701 for a full sweep (``tests/test_surrogate_report.py``). ``reports/surrogate_histograms.txt`` counts the held-out ratio of every quantity at every held-out point of every pin, left out or written, by cell kind, in tenths of the bound and one bin past it, and ``reports/surrogate/KIND.png`` plots each kind with that bin apart in red. A left-out pin has no coefficients in its file, so ``utcap surrogate --report`` fits every pin again from the run's anchors and fails where a written pin's refit and its file differ by more than 1e-6 fF at an anchor.

The slew study of ``make lib`` at source commit 04d059f ran 52 pins at five slews and gives 520 rows. The state of the largest charge value changes with slew on 85 of the 104 pin edges, the state of the upper range end on 91 and that of the lower end on 90, so no anchor can run fewer states than the held-out points do. At 40 ps the study gives the written TT values again (DLLx1_ASAP7_75t_R CLK rise 0.46199 fF against 0.461992 fF, range 0.32685 to 0.32817 fF against 0.326847 to 0.328166 fF). The first build of release 2 ran an anchor as one transient that held a copy of the cell for every run of a state that the study found largest or least, driver copies and a ladder of ideal capacitors. Every copy was then solved at the breakpoints of all copies, and on two charge and two driven runs of DLLx1_ASAP7_75t_R CLK at TT the anchor took 15 s to 22 s against 1.0 s to 1.4 s and 2.6 s to 4.4 s for the same runs in two sessions. That deck was removed with this section's sessions.

The CI list of pins (``ci_pins`` in ``cells/surrogate.toml``) is DFFHQNx3_L D, DHLx2_SL D, DLLx1_R CLK, ICGx4_L ENA, DFFASRHQNx1_SL CLK and INVx1_R A (names shortened by their ``_ASAP7_75t`` part). CI also fits every pin that holds a fixed case, today SDFLx2_R SE, the scan flip-flop, and DFFHQNx3_R CLK, so the pins of CI hold every kind and flavour. SDFLx2_SL D left the list by the last lever of section 11 of the plan, the CI sample of pins, when the clean-clone CI run of source commit 51885c9 was stopped after 20 minutes with its surrogate still in the first round of anchors (below). CI reads the committed laws, places the six anchors of each pin again, fits, runs the held-out points, and judges the written pins against them and against the libraries that CI builds at each corner. The committed laws and coefficient files are those of the ``make lib`` run below, and CI fits each pin's own coefficients again from its anchors with those laws. The fault ``miller_dropped`` of ``signoff/utcap.toml`` (``tests/faults/miller_dropped.patch``) drops the Miller part from every prediction, and ``utcap heldout`` then fails on the CI pin whose Miller part is largest at its held-out points, today DLLx1_R CLK; ``tests/test_surrogate_flow.py`` reads the committed coefficients and fails when the fault's pin is no longer that pin.

The coefficient files of ``lib/surrogate`` come from the surrogate step of ``make lib STUDY=reports/tt/slew_study.csv`` at source commit 689628b, on 8 cores beside the characterisation of the three corners. Its 312 anchors (260 fixed, then the sixth of each pin) took 90 minutes in a first run. Two sessions of SDFLx2_ASAP7_75t_SL CLK at the inner corner TT, 0.78 V, -37 °C held the first round for about 50 minutes at the end, with about 3 minutes of CPU time a run. That run was stopped after 197 of the 2,884 sessions of its held-out points, and a second run of the same source took up again from the result cache: the corners and the anchors were read back, and the held-out points, 1,666 pin points (416 Latin hypercube, 1,248 vertex and 2 fixed, the other six fixed cases lying on vertices), ran from 21:25 to 00:40 UTC, about 195 minutes. The sessions that failed then sent 3,448 runs again one a session at level 0 and 1,351, 121 and 27 runs up the ladder, about 20 minutes more. The second run took 13,476 s in all (3.74 h). ``utcap surrogate --report`` wrote ``reports/surrogate.txt``, ``reports/surrogate_histograms.txt`` and ``reports/surrogate/`` from that run at source commit c7134fd.

9 of the 52 pins are written: the CLK pins of DFFHQNx3_R, SDFLx2_R and SDFLx2_L, DHLx2_R, DLLx1_R, DFFASRHQNx1_R and DFFASRHQNx1_SL, and the SE pins of ICGx4_R and ICGx4_SL. Each is judged at all its 32 held-out points (8 Latin hypercube and 24 vertices), so ``utcap heldout`` on that run gives ``heldout_worst_ratio = 0.9953`` over 288 held-out points (ICGx4_R SE, range_fall_upper_ff at the vertex TT, 0.80 V, 125 °C, 320 ps) and ``kit_corner_worst_ratio = 0.6623``. The written pins' worst ratios run from 0.746 (SDFLx2_R CLK) to 0.9953. The other 43 pins are left out and stand on ``signoff/pending`` with their errors: 41 miss the bound, and DFFHQNx3_SL CLK and INVx1_R A lose a held-out Latin hypercube point whose capacitor sweep failed at every level of the ladder (singular matrix). Of the pins that the model ``gate-miller`` wrote at source commit 49aa0b2, judged there at four vertices a flavour, DFFHQNx3_R CLK, SDFLx2_L CLK, DHLx2_R CLK, DLLx1_R CLK, ICGx4_SL SE are written again, and DFFHQNx3_L CLK (1.435), SDFLx2_SL CLK (1.097), DHLx2_L CLK (1.092), DLLx1_L CLK (1.045), DLLx1_SL CLK (1.127), DFFASRHQNx1_L CLK (1.081) and ICGx4_L ENA (1.806) now miss, each at a vertex (``signoff/pending``). The table below gives the worst held-out ratio of each kind and flavour over all its pins, written or left out.

==============================  =======  ====  =======  ======  ============================================================
kind                            flavour  pins  written  worst   pin and point
==============================  =======  ====  =======  ======  ============================================================
flip-flop                       R        2     1        3.631   DFFHQNx3 D, vertex FF 0.80 V 125 °C 320 ps, range_rise_upper
flip-flop                       L        2     0        59.112  DFFHQNx3 D, vertex FF 0.80 V 125 °C 320 ps, range_rise_upper
flip-flop                       SL       2     0        2.571   DFFHQNx3 D, vertex FF 0.80 V -55 °C 320 ps, range_rise_upper
scan flip-flop                  R        4     1        3.117   SDFLx2 D, vertex FF 0.80 V 125 °C 320 ps, range_fall_upper
scan flip-flop                  L        4     1        2.221   SDFLx2 SE, vertex FF 0.80 V 125 °C 5 ps, range_rise_lower
scan flip-flop                  SL       4     0        2.566   SDFLx2 D, vertex FF 0.80 V 125 °C 320 ps, range_fall_upper
latch high                      R        2     1        3.860   DHLx2 D, vertex FF 0.80 V 125 °C 320 ps, range_rise_upper
latch high                      L        2     0        58.435  DHLx2 D, vertex FF 0.80 V 125 °C 320 ps, range_rise_upper
latch high                      SL       2     0        2.116   DHLx2 D, vertex FF 0.60 V 125 °C 320 ps, range_rise_upper
latch low                       R        2     1        3.787   DLLx1 D, vertex FF 0.80 V 125 °C 320 ps, range_rise_upper
latch low                       L        2     0        1.520   DLLx1 D, vertex TT 0.80 V -55 °C 320 ps, range_rise_upper
latch low                       SL       2     0        2.466   DLLx1 D, vertex FF 0.80 V -55 °C 320 ps, range_rise_upper
clock gate                      R        3     1        1.418   ICGx4 ENA, vertex FF 0.80 V -55 °C 320 ps, range_rise_upper
clock gate                      L        3     0        5.711   ICGx4 SE, vertex FF 0.80 V 125 °C 320 ps, range_rise_upper
clock gate                      SL       3     1        2.785   ICGx4 ENA, vertex FF 0.80 V 125 °C 320 ps, range_rise_upper
flop with async set and reset   R        4     1        2.021   DFFASRHQNx1 D, vertex SS 0.60 V -55 °C 320 ps, range_fall_upper
flop with async set and reset   L        4     0        2.831   DFFASRHQNx1 D, vertex TT 0.80 V 125 °C 320 ps, range_rise_upper
flop with async set and reset   SL       4     1        1.875   DFFASRHQNx1 SETN, vertex FF 0.80 V 125 °C 5 ps, range_fall_upper
reference driver                R        1     0        2.519   INVx1 A, vertex FF 0.80 V 125 °C 320 ps, range_rise_lower
==============================  =======  ====  =======  ======  ============================================================

Every data, scan, enable, set and reset pin but ICGx4_R SE and ICGx4_SL SE is left out, and so are ICGx4_R CLK and every clock pin of the L and SL flavours but SDFLx2_L CLK and DFFASRHQNx1_SL CLK. The misses fall mostly at the fast, hot vertex FF, 0.80 V, 125 °C, at 320 ps on the upper end of a range and at 5 ps on the lower end. At FF, 0.80 V, 125 °C, 320 ps the ratios of 59.1 (DFFHQNx3_L D) and 58.4 (DHLx2_L D) on range_rise_upper_ff are errors of the prediction that the L flavour's pooled law carries to that vertex from anchors at or inside the inner corners; they were not examined point by point. Of the 9,978 held-out values of the 52 pins (six at each point), 387 (3.9 %) lie past the bound (``reports/surrogate_histograms.txt``).

The surrogate measured its 312 anchors in 8,688 transients, counted as in the report, against 273,672 for a full sweep of the same 52 pins at 189 points, a ratio of 0.0317, which is six points against 189 for every pin. The run's own tally of the anchors, with retries and grown sweeps, is 9,122, and the held-out points took 51,506 more.

With those laws, ``utcap surrogate --ci --laws`` judged the eight CI pins in 363 s on 8 cores, in the build tree of that ``make lib`` (its libraries of the three corners and its result cache). The table gives each pin's worst ratio by kind. Four pins are written, so ``heldout_worst_ratio = 0.9386`` over their 19 held-out points (DFFHQNx3_R CLK, range_fall_upper_ff at the fixed case FF, 0.80 V, 125 °C, 5 ps, 0.39312 fF predicted against 0.36496 fF measured) and ``kit_corner_worst_ratio = 0.5944`` (DFFHQNx3_R CLK, charge_fall_ff at FF). The four that miss are left out. ``make lib`` leaves out those four and ICGx4_L ENA, which misses at the vertex FF, 0.80 V, 125 °C, 320 ps (1.806), a vertex that CI does not judge, so ``lib/surrogate`` holds three of CI's written pins, and each left-out pin stands on ``signoff/pending`` with the error of ``make lib``.

==============================  ===============  ======  ===================  ======  ==========
pin                             Latin hypercube  vertex  fixed cases          worst   written
==============================  ===============  ======  ===================  ======  ==========
DFFHQNx3_L D                    1.151            1.044   1.161                1.161   left out
DHLx2_SL D                      0.522            1.415   none                 1.415   left out
DLLx1_R CLK                     0.449            0.379   none                 0.449   yes
ICGx4_L ENA                     0.867            0.827   0.924, 0.513         0.924   yes
DFFASRHQNx1_SL CLK              0.673            0.383   none                 0.673   yes
INVx1_R A                       1.419            1.588   none                 1.588   left out
SDFLx2_R SE                     0.453            0.842   1.147                1.147   left out
DFFHQNx3_R CLK                  0.447            0.352   0.939                0.939   yes
==============================  ===============  ======  ===================  ======  ==========

The clean-clone CI run of source commit a410453 (``CI=true HOME=$(mktemp -d) bash .ci/run`` on 8 cores with nothing else running) passed in 2,237 s, 37.3 minutes. Its surrogate step took 889 s beside the characterisation of the three corners and gave the pins and ratios of the table, so ``heldout_worst_ratio = 0.9386``, and ``kit_corner_worst_ratio = 0.5570`` (ICGx4_L ENA, charge_fall_ff at FF) against the libraries that CI builds. pytest took 1,346 s (1,065 passed, 5 expected failures). utcap: SIGNOFF OPEN, only the ASYNC_DFFHx1 liberty rows (spec 12 of 12 in 649 s, faults 7 of 7 in 121 s). utcap-corners: SIGNOFF OPEN (spec 8 of 10, the two ``tool:`` mapping rows).

The fixed cases of ICGx4_L ENA, at FF, 0.60 V, -55 °C, 320 ps and at SS, 0.80 V, 125 °C, 5 ps, and of DFFHQNx3_R CLK, at FF, 0.80 V, 125 °C, 5 ps, are the three vertices at which the model before this one, ``gate-miller``, missed by 2.12, 1.31 and 1.07 (the first on range_rise_upper_ff, 0.40618 fF predicted against 0.34257 fF), in the probe of ``lib/surrogate`` at source commit c680efe that the fixed cases name as their source. Its gate law had no product of process with temperature and its onset law no product of process at all, and its fits saw no point near a corner of the space but the vertices that a flavour did not hold out. That model held out four vertices a flavour in ``make lib`` and placed a Latin hypercube point of the pin where the inner corners now stand. The runs below, up to the clean-clone CI run of source commit c28a0ed, are of that model or of those before it.

The clean-clone CI run of source commit 04d059f fitted the seven CI pins with the committed laws and six anchors each, in 1,672 s beside the characterisation of the three corners. Six pins were written, with held-out worst ratios of 0.467 (DFFASRHQNx1_SL CLK) to 0.815 (DHLx2_SL D, range_fall_upper_ff at SS, 0.671 V, -29.1 °C, 14.0 ps), so ``heldout_worst_ratio = 0.8150`` over 18 held-out points, and ``kit_corner_worst_ratio = 0.9276`` (DFFASRHQNx1_SL CLK, charge_fall_ff at SS). INVx1_ASAP7_75t_R A missed with 1.282 (range_rise_lower_ff at FF, 0.789 V, 78.2 °C, 33.0 ps) and is left out and listed on ``signoff/pending``. That run failed its two held-out rows because the row of INVx1_ASAP7_75t_R A was not yet on the list, and it took longer than the budget of section 13.

The clean-clone CI run of source commit aac74b2 (``CI=true HOME=$(mktemp -d) bash .ci/run`` on 8 cores with nothing else running, 1,656 s in all) measured the anchors in sessions. Its surrogate step took 876 s beside the characterisation of the three corners and pytest. The held-out worst ratios of the CI pins were 0.403 (DFFHQNx3_L D), 0.556 (SDFLx2_SL D), 0.682 (DHLx2_SL D, range_fall_upper_ff at SS, 0.671 V, -29.1 °C, 14.0 ps), 0.606 (DLLx1_R CLK), 0.482 (ICGx4_L ENA) and 0.453 (DFFASRHQNx1_SL CLK), so ``heldout_worst_ratio = 0.6824`` over 18 held-out points, and ``kit_corner_worst_ratio = 0.9273`` (DFFASRHQNx1_SL CLK, charge_fall_ff at SS). INVx1_ASAP7_75t_R A missed with 1.312 at the same point as before and stays left out. The held-out points and their measured values are those of the run of 04d059f. The predictions moved because each pin's own coefficients are now fitted from anchors measured in every reachable state against the capacitor sweep of section 2, where the anchor of copies ran only the states that the study at TT had found largest or least, against a ladder of its own. The share of each cause was not measured. At the anchor points that the two ``utcap bench --surrogate-only`` runs of section 13 share (40 of 42), the anchors in sessions moved a value by up to 0.0117 fF (DHLx2_SL D range_fall_upper_ff at FF, 0.795 V, -52.3 °C, 127 ps) and 0.0064 fF (DFFHQNx3_L D charge_rise_ff at FF, 0.769 V, -29.7 °C, 17.4 ps).

The held-out points of three kinds and the first anchors that span the slews were first run by ``utcap bench --surrogate-only`` at source commit 05e6a15 with the laws that ``make lib``'s surrogate fitted at source commit d2d1071 (8 cores, nothing else running, empty cache). The table below gives each CI pin's worst ratio by kind over its 3 Latin hypercube points, its flavour's first vertex and its fixed cases. Five of the eight pins miss and are left out, each on ``signoff/pending`` with its error, so ``heldout_worst_ratio = 0.8843`` is judged over the three written pins (12 held-out points).

==============================  ===============  ======  ===========================  ======  ==========
pin                             Latin hypercube  vertex  fixed cases                  worst   written
==============================  ===============  ======  ===========================  ======  ==========
DFFHQNx3_L D                    0.676            0.339   3.046, 0.874, 0.642, 0.512   3.046   left out
SDFLx2_SL D                     1.198            0.643   none                         1.198   left out
DHLx2_SL D                      1.252            1.268   none                         1.268   left out
DLLx1_R CLK                     0.591            0.655   none                         0.655   yes
ICGx4_L ENA                     0.412            0.884   none                         0.884   yes
DFFASRHQNx1_SL CLK              0.393            0.698   none                         0.698   yes
INVx1_R A                       1.687            0.446   none                         1.687   left out
SDFLx2_R SE                     0.671            0.569   1.018                        1.018   left out
==============================  ===============  ======  ===========================  ======  ==========

Three of the four fixed cases of DFFHQNx3_L D, the fast-slew rise charges that the review measured at 1.39 to 1.73, now pass, at the same measured values (0.56204 against 0.5620 fF at TT, 0.712 V, 56.4 °C, 9.1 ps, with 5 ps and 320 ps anchors at TT beside the 40 ps one). At the slow, cold vertex SS, 0.60 V, -55 °C, 320 ps the fall range's lower end is measured at 0.3974 fF as the review measured it (0.39741 fF), and the range no longer crosses, but the upper end of the rise range is predicted at 0.5049 fF against 0.4135 fF: at that corner the 320 ps edge is still fast against the stage, so the range holds almost no Miller part (span 0.0125 fF against 0.094 fF at TT, 25 °C, 320 ps), while the flavour's onset law puts the Miller onset near TT's. The same corner takes SDFLx2_R SE to 1.018 on its fall range's lower end. The onset law has no product of process with supply or temperature, and the corner itself may be an anchor of neither flavour, because it is a fixed case. SDFLx2_SL D, DHLx2_SL D and INVx1_R A miss on the upper end of a range at points of the new draws: SDFLx2_SL D at TT, 0.720 V, 94.4 °C, 50 ps (fall), DHLx2_SL D at the vertex TT, 0.80 V, 125 °C, 5 ps and at TT, 0.602 V, -22.8 °C, 34.9 ps (rise), and INVx1_R A at SS, 0.674 V, -11.6 °C, 15 ps (rise).

The surrogate step of that bench took 94.86 core minutes and 939 s of wall time, against 32.02 core minutes and 431 s at source commit aac74b2. The anchors took 54.15 core minutes (1,208 transients in 144 sessions, 596 s), and the 37 held-out points 38.24 (885 transients in 84 sessions, 311.5 s). SDFLx2_R SE, the pin that CI now fits for its fixed case, took 23.58 core minutes of anchors and 17.17 of held-out points. The first anchors at 320 ps and the vertices among the candidates make the anchors longer transients. The clean-clone CI run of source commit 51885c9, which fitted those eight pins, was stopped after 20 minutes with its surrogate at 50 of the 56 sessions of its first round, which the bench had run in about 5 minutes: its 8 workers shared the 8 cores with the 24 workers of the characterisation of the three corners and with pytest, and its three rounds of anchors run one after another. From source commit c28a0ed the corners and pytest of ``make test`` run at ``nice -n 10`` beside the surrogate, and SDFLx2_SL D is no longer a CI pin.

The clean-clone CI run of source commit c28a0ed (``CI=true HOME=$(mktemp -d) bash .ci/run`` on 8 cores with nothing else running) passed in 2,763 s, 46.1 minutes, one minute past the plan's 45 minutes. Its surrogate step took 935 s, with the same seven pins' ratios as the bench above, so ``heldout_worst_ratio = 0.8843`` over the three written pins (12 held-out points) and ``kit_corner_worst_ratio = 0.5575`` (ICGx4_L ENA, range_fall_lower_ff at FF). pytest, at the lower priority, took 1,530 s (1,041 passed, 5 expected failures) and ended last of the steps beside the characterisation. The two signoff configurations then took about 18 minutes side by side (the spec checks of ``signoff/utcap.toml`` 895 s against 582 s to 623 s in the runs of aac74b2 and 0619da5). utcap: SIGNOFF OPEN, only the ASYNC_DFFHx1 liberty rows (spec 12 of 12, faults 7 of 7). utcap-corners: SIGNOFF OPEN (spec 8 of 10, the two ``tool:`` mapping rows).
