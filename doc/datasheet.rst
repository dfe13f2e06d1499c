UTCAP datasheet
===============

UTCAP measures the input pin capacitance of ASAP7 sequential cells in ngspice and writes one Liberty file a cell and corner. Each pin is measured two ways. The charge method gives ``rise_capacitance`` and ``fall_capacitance``, the definition of the kit and of switching energy. The delay method gives ``rise_capacitance_range`` and ``fall_capacitance_range``, the delay-effective values that OpenSTA times with. Release 1 writes measured values at TT for the eighteen cells of section 5 (six kinds in the R, L and SL flavours) and for the reference driver INVx1_ASAP7_75t_R. The kit ships no ASYNC_DFFHx1 cell, so DFFASRHQNx1 is characterised in its place and the three ASYNC_DFFHx1 cells stand on ``signoff/pending``.

1. Charge method
----------------

Each input pin is driven by an ideal piecewise-linear source through a 0 V ammeter. The measured edge is a straight ramp from rail to rail whose time between the slew thresholds equals the nominal slew, which is the middle value of ``index_1`` of the kit's delay template (40 ps at TT). The charge into the pin is integrated between the times where the pin's own simulated voltage crosses the lower and upper slew thresholds, and divided by the voltage between them (0.8 VDD for 10 % and 90 %). Rising and falling edges are kept apart.

The thresholds, units, operating conditions and voltage map are read from the kit Liberty of the same flavour and corner, and a missing attribute stops the run with the file and attribute named. The cell netlist is the kit's RC-extracted subcircuit with its ``PM_`` parasitic subcircuits, with M devices renamed to N (ngspice takes OSDI models only on N lines) and W dropped. The counts of devices, resistors and capacitors must equal the kit's.

The charge method is run three times in every state: at the nominal slew, at the fastest slew of ``index_1`` (5 ps at TT), and at the transition that the reference driver gives the pin in the same state (section 2).

2. Delay method
---------------

The reference driver INVx1_ASAP7_75t_R, simulated from the kit's R netlist, drives the pin from a ramp of the nominal slew. Every other input of the cell has its own copy of the driver, so the states are loaded as in the charge method. The delay from the driver input's 50 % point to the pin's 50 % point is measured in every reachable state, together with the pin's 10 % to 90 % transition. In the same ngspice session a second circuit is loaded, in which copies of the driver drive ideal capacitors from 0 fF in steps of 0.05 fF, and the matched capacitance is the capacitor of equal delay, interpolated linearly in the bracketing interval. The sweep does not depend on the state, so it runs once a cell and edge. It starts with 25 values (0 fF to 1.2 fF) and grows by 16 values at a time, for at most three rounds, until every pin of the cell is bracketed. A delay below the sweep, a delay that three rounds do not bracket, or a sweep whose delay does not rise with the capacitor stops the cell.

The driven runs use the run timing of section 6 with a largest time step of 2 ps. ``make lib`` halves every step control on the CLK pin of the first cell of the catalogue (DFFHQNx3_ASAP7_75t_R) and reports the change of the matched values (section 10). The delay of INVx1_ASAP7_75t_R moves by about 0.08 ps for 0.01 fF.

A test in ``tests/test_delay_runs.py`` runs the same deck with an ideal driver (a tanh switch through 4 kohm) into an ideal 0.437 fF capacitor and requires the matched value within 1 % for both edges and the delay within 5 % of ln 2 RC. The same driver in a chain of two into four such loads must give ln 2 R (4 C) for the second stage. Two tests of the pin transition are listed misses. Against ln 9 RC of a step (3.841 ps, bound 5 %, ``plan:test:ideal_driver_transition``) the driven runs give 4.081 ps. The circuit's exact response to the same tanh source, integrated in the test at a 1 fs step, is 3.928 ps, so 0.087 ps of the gap is the source's own edge and 0.153 ps the driven runs' step at the pin's edge. Against that exact response (bound 0.5 %, ``plan:test:ideal_driver_exact_response``) the driven transition is 3.9 % and the delay 0.7 % long, and both come within 0.5 % with every step control quartered. The step share comes mostly from the ramp pieces, because ngspice restarts its time step at every corner of the measured ramp. With a tanh a hundred times sharper the driven transition is 3.803 ps, 1.0 % from ln 9 RC. These figures come from runs of the test's cases with the options of section 6. The step study of section 10 reports the change of the driven pin transition with every step control halved.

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

The charge value at the fastest slew enters the lower end because a strong driver's fast edge draws less Miller charge before its 50 % point than the reference driver's edge. In the run of section 7 it gave 12 of the 104 lower ends (SDFLx2 D rise in every flavour, SDFLx2_ASAP7_75t_R CLK fall and SE fall, ICGx4 CLK rise and ENA fall in every flavour, DFFASRHQNx1_ASAP7_75t_R RESETN fall). The other lower ends are matched values. When a range is present, OpenSTA 3.1.0 loads the driver with the lower end in early analysis and the upper end in late analysis, and uses neither ``rise_capacitance`` nor ``fall_capacitance`` for delay. The driver-delay proof checks this on every pin, because it fails when the load that ``report_dcalc`` prints is not the range end. A range whose lower end lies above its upper end stops the writer with the pin named.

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

Each cell report prints the sequence of every state and history that was run. ``utcap verify`` builds its own sequences from the same rule with code of its own (``utcap/verify_states.py``), and a test holds the two codes to the same states, histories, sequences and reasons on all 19 cells. The rule leaves the choice of the load and of the order of the inputs after the clock edge closed, but the charge still depends on them. ``make reports`` therefore runs a study (``utcap history-study``, ``reports/tt/history.txt``) that measures sampled states after every load that the catalogue offers and every order of those inputs, and gives the spread.

Before each measured edge every output, and the ICGx4 latch node where GCLK does not show it, is checked against the rail that the state needs, within 10 % of VDD. A run counts only when ngspice exits with status 0, its log holds no error, singular matrix, timestep, step-limit or refused ``alter`` message, the waveform holds every column with finite values up to the stop time, the pin reaches both rails and the state checks pass. Failed runs go through a retry ladder of two alternate option sets, counted by level, and ``reports/tt/summary.txt`` gives the measured edges that passed at each level. A run that fails at every level leaves its whole cell out of the library. The runs of a cell and method are cut into ngspice sessions of at most 16 runs, so that SDFLx2 and DFFASRHQNx1 spread over the workers.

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
options, level 0            gear          ``rshunt=1e12 method=gear abstol=1e-11 pivrel=1e-5``
options, level 1            gear          ``rshunt=1e12 method=gear abstol=1e-10 pivrel=1e-5``
options, level 2            trapezoidal   ``rshunt=1e12 abstol=1e-10 itl4=100 pivrel=1e-5``
==========================  ============  ==============================================================

rshunt is 1e12 on every level. At 1e9 it sinks about 350 pA at half supply, more than the off current that holds an undriven node at 25 C, and it moved the toggled charge of the pin above by about 12 % over a 20 ns hold. At 1e12 the thermal node of the BSIM-CMG devices, which ``shmod=0`` ties to nothing, gave a singular matrix in the driver table deck, and ``pivrel=1e-5`` removes it. In a test run of DLLx1_ASAP7_75t_R, ``pivrel=1e-5`` moved no charge value by more than 0.0003 fF. The second section of ``reports/tt/history.txt`` runs the ten most history-sensitive states again with rshunt at 1e9 and gives the change.

7. Measured values
------------------

``make reports`` at source commit 47a158e wrote every cell with no failed run (``reports/tt/summary.txt``), and ``make reports`` at source commits 15fae43 and 8615c34 wrote the same files and reports again, value for value. The median error of the charge values against the kit is 3.53 % over the 104 written values, against the specification's limit of 10 % for extracted netlists. Each cell is also held to that limit by its own median, and a cell that misses it is moved out of the library by ``utcap compare-kit``. No cell missed. The errors by kind and flavour are given below (``reports/tt/kit_groups.csv``).

=============================  =======  ======  ========  =========  ================================
kind                           flavour  values  median %  worst %    worst at
=============================  =======  ======  ========  =========  ================================
flip-flop                      R        4       5.09      10.74      DFFHQNx3_ASAP7_75t_R CLK fall
flip-flop                      L        4       1.15      4.88       DFFHQNx3_ASAP7_75t_L CLK fall
flip-flop                      SL       4       2.74      3.10       DFFHQNx3_ASAP7_75t_SL D rise
scan flip-flop                 R        8       9.74      14.36      SDFLx2_ASAP7_75t_R CLK fall
scan flip-flop                 L        8       3.95      8.24       SDFLx2_ASAP7_75t_L CLK fall
scan flip-flop                 SL       8       2.14      4.79       SDFLx2_ASAP7_75t_SL CLK fall
latch high                     R        4       8.62      10.70      DHLx2_ASAP7_75t_R CLK fall
latch high                     L        4       4.52      6.75       DHLx2_ASAP7_75t_L D fall
latch high                     SL       4       2.64      5.19       DHLx2_ASAP7_75t_SL D fall
latch low                      R        4       7.07      8.49       DLLx1_ASAP7_75t_R CLK fall
latch low                      L        4       3.00      5.00       DLLx1_ASAP7_75t_L D fall
latch low                      SL       4       2.41      3.39       DLLx1_ASAP7_75t_SL CLK rise
clock gate                     R        6       5.45      18.74      ICGx4_ASAP7_75t_R ENA fall
clock gate                     L        6       4.93      12.48      ICGx4_ASAP7_75t_L ENA fall
clock gate                     SL       6       3.07      8.13       ICGx4_ASAP7_75t_SL ENA fall
flop with set and reset        R        8       4.26      12.34      DFFASRHQNx1_ASAP7_75t_R CLK fall
flop with set and reset        L        8       0.91      6.33       DFFASRHQNx1_ASAP7_75t_L CLK fall
flop with set and reset        SL       8       2.43      3.55       DFFASRHQNx1_ASAP7_75t_SL CLK fall
reference driver               R        2       4.95      5.18       INVx1_ASAP7_75t_R A rise
=============================  =======  ======  ========  =========  ================================

The R flavour lies furthest from the kit in every kind. The written values of that run are given below in fF, with the error of each charge value against the kit. The states of every range end and the values of every state are listed in the per-cell reports (``reports/tt/CELL.txt``).

========================  ======  ======  ======  ===============  ===============  =======  =======
cell                      pin     rise    fall    rise range       fall range       kit r %  kit f %
========================  ======  ======  ======  ===============  ===============  =======  =======
DFFHQNx3_ASAP7_75t_R      CLK     0.4462  0.4240  0.3302..0.3315   0.3315..0.3319   6.12     10.74
DFFHQNx3_ASAP7_75t_R      D       0.5526  0.5334  0.4220..0.4295   0.4169..0.4252   1.08     4.05
DFFHQNx3_ASAP7_75t_L      CLK     0.4929  0.4664  0.3480..0.3484   0.3490..0.3493   0.15     4.88
DFFHQNx3_ASAP7_75t_L      D       0.6001  0.5833  0.4477..0.4674   0.4478..0.4646   1.45     0.86
DFFHQNx3_ASAP7_75t_SL     CLK     0.5201  0.4950  0.3703..0.3713   0.3681..0.3686   2.76     2.72
DFFHQNx3_ASAP7_75t_SL     D       0.6389  0.6262  0.4800..0.5285   0.4842..0.5169   3.10     1.35
SDFLx2_ASAP7_75t_R        CLK     0.4088  0.3911  0.3192..0.3197   0.3198..0.3208   10.39    14.36
SDFLx2_ASAP7_75t_R        D       0.4559  0.4773  0.3452..0.4129   0.2927..0.4152   10.25    7.04
SDFLx2_ASAP7_75t_R        SE      1.3685  1.2743  0.8398..0.9757   0.9639..0.9911   0.68     6.69
SDFLx2_ASAP7_75t_R        SI      0.4974  0.4955  0.2937..0.4321   0.3079..0.4331   9.24     10.83
SDFLx2_ASAP7_75t_L        CLK     0.4574  0.4331  0.3356..0.3360   0.3365..0.3370   3.42     8.24
SDFLx2_ASAP7_75t_L        D       0.4966  0.5250  0.3584..0.4379   0.3074..0.4384   7.66     3.66
SDFLx2_ASAP7_75t_L        SE      1.4522  1.3768  0.9061..1.0632   1.0296..1.0483   2.80     3.04
SDFLx2_ASAP7_75t_L        SI      0.5543  0.5463  0.3113..0.4595   0.3208..0.4512   4.23     6.99
SDFLx2_ASAP7_75t_SL       CLK     0.4889  0.4646  0.3560..0.3563   0.3542..0.3544   0.17     4.79
SDFLx2_ASAP7_75t_SL       D       0.5410  0.5710  0.3722..0.4782   0.3260..0.4691   4.62     0.31
SDFLx2_ASAP7_75t_SL       SE      1.5227  1.4610  0.9738..1.1441   1.0897..1.1077   3.78     0.60
SDFLx2_ASAP7_75t_SL       SI      0.6000  0.5961  0.3346..0.4985   0.3381..0.4779   1.40     2.88
DHLx2_ASAP7_75t_R         CLK     0.4451  0.4236  0.3278..0.3282   0.3290..0.3298   6.12     10.70
DHLx2_ASAP7_75t_R         D       0.5155  0.4969  0.4110..0.4202   0.4071..0.4168   7.45     9.79
DHLx2_ASAP7_75t_L         CLK     0.4905  0.4655  0.3457..0.3459   0.3466..0.3470   0.82     5.04
DHLx2_ASAP7_75t_L         D       0.5620  0.5424  0.4372..0.4581   0.4383..0.4555   4.01     6.75
DHLx2_ASAP7_75t_SL        CLK     0.5221  0.4932  0.3688..0.3692   0.3658..0.3659   2.74     2.54
DHLx2_ASAP7_75t_SL        D       0.6021  0.5804  0.4699..0.5199   0.4745..0.5065   1.82     5.19
DLLx1_ASAP7_75t_R         CLK     0.4626  0.4392  0.3271..0.3283   0.3287..0.3292   2.86     8.49
DLLx1_ASAP7_75t_R         D       0.5310  0.5114  0.4149..0.4236   0.4111..0.4201   5.81     8.33
DLLx1_ASAP7_75t_L         CLK     0.5012  0.4773  0.3463..0.3466   0.3471..0.3472   1.75     3.96
DLLx1_ASAP7_75t_L         D       0.5799  0.5590  0.4411..0.4619   0.4423..0.4595   2.04     5.00
DLLx1_ASAP7_75t_SL        CLK     0.5256  0.5055  0.3702..0.3714   0.3672..0.3676   3.39     1.49
DLLx1_ASAP7_75t_SL        D       0.6262  0.5986  0.4740..0.5248   0.4785..0.5115   1.09     3.33
ICGx4_ASAP7_75t_R         CLK     2.0324  2.0529  1.3757..1.5703   1.2978..1.5384   4.64     6.26
ICGx4_ASAP7_75t_R         ENA     0.4285  0.3466  0.2193..0.2937   0.2531..0.2986   0.27     18.74
ICGx4_ASAP7_75t_R         SE      0.4069  0.3825  0.3218..0.3259   0.3162..0.3164   3.50     10.48
ICGx4_ASAP7_75t_L         CLK     2.1366  2.1612  1.4675..1.6718   1.3626..1.6394   3.12     4.89
ICGx4_ASAP7_75t_L         ENA     0.4644  0.3870  0.2295..0.3124   0.2634..0.3131   4.97     12.48
ICGx4_ASAP7_75t_L         SE      0.4448  0.4214  0.3379..0.3419   0.3342..0.3387   1.18     5.10
ICGx4_ASAP7_75t_SL        CLK     2.2809  2.2660  1.5549..1.7915   1.4314..1.7540   0.19     3.58
ICGx4_ASAP7_75t_SL        ENA     0.4856  0.4208  0.2412..0.3388   0.2730..0.3259   6.02     8.13
ICGx4_ASAP7_75t_SL        SE      0.4691  0.4522  0.3576..0.3582   0.3558..0.3678   2.56     1.71
DFFASRHQNx1_ASAP7_75t_R   CLK     0.4233  0.4042  0.3220..0.3234   0.3232..0.3240   8.55     12.34
DFFASRHQNx1_ASAP7_75t_R   D       0.5521  0.5302  0.4232..0.4310   0.4180..0.4267   1.70     5.11
DFFASRHQNx1_ASAP7_75t_R   RESETN  0.7187  0.7210  0.5782..0.5844   0.5874..0.6002   2.84     2.21
DFFASRHQNx1_ASAP7_75t_R   SETN    1.0279  1.0369  0.7847..0.7898   0.7871..0.8096   4.58     3.94
DFFASRHQNx1_ASAP7_75t_L   CLK     0.4717  0.4463  0.3391..0.3396   0.3402..0.3407   1.00     6.33
DFFASRHQNx1_ASAP7_75t_L   D       0.6033  0.5855  0.4487..0.4685   0.4488..0.4656   1.65     0.91
DFFASRHQNx1_ASAP7_75t_L   RESETN  0.7709  0.7679  0.6121..0.6315   0.6140..0.6272   0.06     0.16
DFFASRHQNx1_ASAP7_75t_L   SETN    1.1251  1.1192  0.8313..0.8617   0.8256..0.8452   0.92     0.16
DFFASRHQNx1_ASAP7_75t_SL  CLK     0.5025  0.4760  0.3598..0.3607   0.3583..0.3589   2.08     3.55
DFFASRHQNx1_ASAP7_75t_SL  D       0.6427  0.6302  0.4811..0.5293   0.4852..0.5175   3.45     1.63
DFFASRHQNx1_ASAP7_75t_SL  RESETN  0.8136  0.8189  0.6464..0.6881   0.6423..0.6539   1.91     2.79
DFFASRHQNx1_ASAP7_75t_SL  SETN    1.1887  1.1768  0.8764..0.9384   0.8700..0.8929   3.06     1.94
INVx1_ASAP7_75t_R         A       0.6520  0.6489  0.4400..0.4400   0.4440..0.4440   5.18     4.73
========================  ======  ======  ======  ===============  ===============  =======  =======

Over the 854 pin states of the run, the matched value is 0.672 to 1.135 of the charge value at the nominal slew (median 0.819), and 0.680 to 1.131 of the charge value at the pin's own transition (``reports/tt/methods.csv``). The lowest ratio belongs to ICGx4_ASAP7_75t_L ENA rise. The matched value lies above the charge value in 44 states: on SDFLx2 D rise and SI in every flavour, in states where the scan multiplexer does not select the pin, and on ICGx4 ENA fall in three states of every flavour. In each of these pins another state has a larger charge value, so every written upper end still lies below its pin's ``rise_capacitance`` or ``fall_capacitance``.

8. Timing proofs
----------------

The driver-delay proof (``utcap prove-dcalc``, ``tcl/dcalc.tcl``) reads the driver's and the cell's Liberty in OpenSTA, links a netlist in which each input pin has its own driver, sets the input transition to the nominal slew and takes ``report_dcalc`` of each driver in early and late analysis. Late analysis is compared with ngspice of the driver into the pin in the state of the upper end, early analysis with the state of the lower end. Each error is split into a table part (OpenSTA into an ideal capacitor of the range end against ngspice into that capacitor) and a pin part (ngspice into the capacitor against ngspice into the pin). The figure is the worst error over 5 % or 2 ps, whichever is larger. An OpenSTA warning or error fails the proof.

The timed path (``utcap prove-path``, ``tcl/path.tcl``) is a chain of two INVx1_ASAP7_75t_R stages whose second output drives the CLK pins of four DFFHQNx3_ASAP7_75t_L, and in a second case of four DLLx1_ASAP7_75t_R. ngspice runs the whole chain with the four cells loaded into the state of the lower end, and again of the upper end, for both edges. OpenSTA's early path delay is compared with the first and its late path delay with the second. The same path timed with the kit's own Liberty is printed beside it and gates nothing.

The figures of the proofs from ``make reports`` at source commit 47a158e are given below (``reports/tt/driver_check.txt``, ``dcalc.txt`` and ``path.txt``). The driver-delay proof covers every pin of the 19 written cells, 208 rows of pin, edge and analysis.

==============================  ========  ========  ==============================================================
figure                          value     limit     worst at
==============================  ========  ========  ==============================================================
driver_table_worst_ratio        0.334     1         fall_transition, path into 4 x DFFHQNx3_ASAP7_75t_L CLK (218 points)
driver_delay_worst_ratio        0.210     1         SDFLx2_ASAP7_75t_R D rise early (error -0.42 ps)
timed_path_worst_error_pct      0.399     10        DFFHQNx3_ASAP7_75t_L fall early
kit_path_worst_error_pct        19.1      none      DLLx1_ASAP7_75t_R fall late, with the kit's Liberty
==============================  ========  ========  ==============================================================

The worst driver-delay row is a lower end that comes from the charge value at the fastest slew (0.345 fF against a least matched value of 0.389 fF, section 3). OpenSTA's early delay into it is 0.42 ps below ngspice of the reference driver into the pin, of which 0.41 ps is the pin part. This is the optimism that section 3 accepts on purpose for a fast edge. The next worst row has a ratio below 0.01.

The path delays of the same run are given below in ps, with the error of OpenSTA against ngspice and the error of the kit's Liberty on the same path.

======================  ====  ========  =======  =======  ========  ===========
case                    edge  analysis  OpenSTA  ngspice  error %   kit error %
======================  ====  ========  =======  =======  ========  ===========
DFFHQNx3_ASAP7_75t_L    rise  early     23.678   23.634   0.186     3.48
DFFHQNx3_ASAP7_75t_L    rise  late      23.685   23.636   0.207     17.19
DFFHQNx3_ASAP7_75t_L    fall  early     24.506   24.604   0.399     5.23
DFFHQNx3_ASAP7_75t_L    fall  late      24.510   24.605   0.383     18.10
DLLx1_ASAP7_75t_R       rise  early     23.329   23.237   0.394     3.63
DLLx1_ASAP7_75t_R       rise  late      23.349   23.258   0.389     18.01
DLLx1_ASAP7_75t_R       fall  early     24.219   24.271   0.216     5.15
DLLx1_ASAP7_75t_R       fall  late      24.225   24.277   0.214     19.11
======================  ====  ========  =======  =======  ========  ===========

Note that the driver-delay proof uses the same driver, slew and corner as the delay method, so its small errors show that OpenSTA applies the written range end and that the table holds there. It does not show that a different driver sees the same value. The timed path, whose second stage is driven by a slower edge from the first, is the proof of that.

9. Mapping proof
----------------

``utcap map`` runs Yosys (``yosys/map.tcl``) on a small register design written for the proof (``tests/cases/registers.v``), once a flavour. The design holds four rising-edge flops with a shared enable, a falling-edge flop, a latch of each enable polarity and a flop with active-low set and reset in which set wins. The script runs ``clockgate -liberty`` on the written clock gate, ``dfflibmap`` on the written flop and latch files and maps each inverter onto the written INVx1_ASAP7_75t_R. It prints the storage elements left as Yosys cells (``mapping_unmapped_storage``) and the written kinds that Yosys can use but that the netlist does not instantiate (``mapping_kinds_missing``). Both are held to 0 by rows of ``signoff/utcap.toml``. A missing file, a Yosys error or a log whose sections cannot be read fails the command.

The instances of one flavour in the run of section 7 are given below. The L and SL flavours gave the same counts with their own cells (``reports/tt/map.txt``).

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

The numerical resolution of a method is the largest change of a value when every step control is halved (time step, ramp pieces and settle corners). The study runs every state and history of DFFHQNx3_ASAP7_75t_R CLK. It also reports the largest change of the pin transition that the reference driver gives, which the ideal-driver test of section 2 shows the step lengthens. In the run of section 7 they are 0.00004 fF for the charge method, 0.00032 fF for the matched value and 0.0312 ps for the pin transition (``reports/tt/resolution.txt``).

11. Signoff
-----------

``signoff run signoff/utcap.toml`` simulates the written cells again on its own. Its run on the library of section 7 (source commit 47a158e) ended SIGNOFF OPEN, with only the three ASYNC_DFFHx1 rows of ``signoff/pending`` failing. Its logic check simulated all 19 cells against their functions, the clock gate's statetable and the flop's clear and preset included. Its arcs check compared the INVx1_ASAP7_75t_R tables with its own ngspice runs at a grid point and between points (largest difference 1.16 ps, at 240 ps and 1.3 fF), and its reference check gave a median error of 2.94 % against the kit's INVBUF tables, held to 10 % because the kit netlists are extracted. Its capacitance items, which hold each written ``capacitance`` within a factor of 1.35 of its own charge over swing, passed on all 52 pins. The furthest was ICGx4_ASAP7_75t_SL SE, written 0.469 fF against 0.363 fF to 0.366 fF in signoff's runs (a factor of 1.28). The written value is the largest over the states and comes from a state with ENA low, and it lies 2.6 % from the kit's value.

12. Direct runs and faults
--------------------------

``utcap verify`` (``utcap/verify.py``) holds every written value to fresh transistor-level runs. It reads the written Liberty of ``build/lib`` with its own ``capacitive_load_unit``, so a file in pF is read in pF. It derives each pin's reachable states, and the input sequence of each state in both histories, from the catalogue's function with code of its own (``utcap/verify_states.py``), not the characteriser's state plan. A combination of the other inputs and the stored value is dropped when the inputs, held still, set the stored value to the other level, with one of four reasons (clear asserted, preset asserted, both asserted, or a transparent storage element). A history that the rule of section 6 cannot reach is dropped with its own reason. Every kept state and history is then run by the charge method at the nominal and at the fastest slew and by the delay method, on the netlists already in ``build/netlists`` and with the characteriser's ngspice runner, deck templates and measurement functions. ``utcap verify`` reads no stored value. It reads the characteriser's report of each cell only for the states, histories and sequences that it lists, and ``summary.txt`` only for the numerical resolution of section 10.

Each written value is judged by three kinds of item, which name the cell, pin and edge when they fail.

==========  ==========================================================================================================
item        passes when
==========  ==========================================================================================================
value       the written value lies within 5 % or 0.03 fF, whichever is larger, of its direct value. For ``rise_capacitance`` and ``fall_capacitance`` this is the largest charge value over the states and histories. For the lower range end it is the least, over the states and histories, of the matched value and the fastest-slew charge value of the same state and history, and for the upper end the largest matched value (section 3).
edge sense  the written rise and fall keep the order of the direct rise and fall, wherever these differ by more than the numerical resolution (0.00004 fF for the charge values, 0.00038 fF for the range ends).
coverage    every state and history that verify keeps is measured in the characteriser's report of that pin after the same input sequence, and every one that it drops is dropped there for the same reason.
==========  ==========================================================================================================

The figure ``direct_runs_worst_ratio`` is the largest ratio of the error to its bound over every value item, and the ``[[spec]]`` row ``direct_runs`` holds it to 1.0. In ``make reports`` at source commit 8615c34 (and the same at 15fae43), verify judged the 19 written cells in 572 items, and none failed (``reports/tt/verify.txt``). The worst ratio was 0.0001, at SDFLx2_ASAP7_75t_L SE fall, upper range end. The worst ratio of every cell kind was 0.0001 or below. verify runs the same decks at the same step controls as the characteriser, so its values agree with the written ones to the six digits of the file. It finds a value that the writer, the state plan or the choice of the worst state got wrong. The numerical error of the method itself is the resolution of section 10.

A test (``tests/test_verify_hand.py``) compares verify's charge values of INVx1_ASAP7_75t_R pin A with a plain ngspice deck of its own (``tests/cases/hand_charge.sp``), one straight ramp each way and ``meas ... integ`` of the pin current between the slew thresholds. In a run of the test's two simulations at source commit b435968, verify gave 0.65202 fF rise and 0.64893 fF fall, and the plain deck 0.65155 fF and 0.64941 fF, 0.07 % apart. The test holds them within 0.1 % and also requires each edge to miss the other edge's plain value, so a swapped edge fails it.

Four faults of the specification are planted by ``signoff run`` in a copy of the project and its build (``[[fault]]`` entries of ``signoff/utcap.toml``). Each runs ``utcap verify`` on its own cell and pin, on a clean copy, where it must pass, and on the faulty copy, where it must fail and print the line in the table. The figures are from the runs of ``tests/faults`` on copies of the work tree at source commit b435968, and ``signoff run`` there caught all four in 139 s on six cores.

================  ================================================================  ====================================  =====================================================
fault             what is planted                                                   caught by                             measured
================  ================================================================  ====================================  =====================================================
swapped_edges     the writer swaps the rise and fall charge values of               SDFLx2_ASAP7_75t_R SE rise and fall   the pin of the largest measured gap, 1.3685 fF rise
                  SDFLx2_ASAP7_75t_R SE (a patch)                                   value, and edge sense                 against 1.2743 fF fall; ratios 1.377 and 1.479
picofarad_unit    the writer writes the unit as pf with the same numbers (a patch)  DLLx1_ASAP7_75t_R CLK rise value      every value 1000 times its direct value
icg_clock_length  L doubled on the 8 devices whose gates are on CLK in the          ICGx4_ASAP7_75t_R CLK rise value      charge 2.0324 fF written against 2.2751 fF direct
                  netlist of ICGx4_ASAP7_75t_R, after the library is written                                              (+11.9 %, ratio 2.13); upper end ratio 3.24
one_state_of_d    the state plan measures CLK only in the states with D = 0         DHLx2_ASAP7_75t_SL CLK rise coverage  the cell whose CLK value moves most with D; the move
                  (a patch), and DHLx2_ASAP7_75t_SL is characterised again                                                is 0.0074 fF against a bound of 0.03 fF, so the
                                                                                                                          coverage item catches it and the value item does not
================  ================================================================  ====================================  =====================================================

The Miller fault of the specification belongs to the surrogate of release 2 and stands on ``signoff/pending``.

13. Budget
----------

``utcap bench`` runs every step of a whole TT run into its own build tree (``build/bench``) and prints the core minutes and wall time of each, and then the runs of each fault on its own cell and pin: the fault's build step, where it has one that simulates or writes (``utcap write`` or ``utcap characterise`` of the one cell), and its ``utcap verify`` command, on the unpatched tree. Core minutes count every process under a step, ngspice included. The table gives two runs. The first is from source commit 47a158e on 8 cores. The second is from ``make reports`` at source commit 8615c34 on 8 cores (``reports/tt/bench.txt``); its bench ran after the CI run that shared the machine with the first half of ``make reports`` had ended. The machine ran slower on the day of the second run: ``make lib`` of the same source took 639 s on 8 workers with nothing else running, against 366 s in the first run.

=============================================================  ==============  ======  ==============  ======
step                                                           47a158e, 8 cores        8615c34, 8 cores
-------------------------------------------------------------  ----------------------  ----------------------
\                                                              core minutes    wall s  core minutes    wall s
=============================================================  ==============  ======  ==============  ======
characterise, both methods, 19 cells, 463 runs a method         35.98           341     55.80           529
compare-kit                                                     0.08            4       0.16            9
driver, 218 proof points                                        0.45            27      0.58            34
prove-dcalc, 208 rows                                           3.51            43      5.69            73
prove-path                                                      0.52            8       0.87            14
map                                                             0.02            1       0.03            1
verify, 19 cells, 854 states by both methods                    not built               42.25           342
whole TT run                                                    40.56                   105.38
fault swapped_edges, SDFLx2_ASAP7_75t_R SE                      not built               1.82            52
fault picofarad_unit, DLLx1_ASAP7_75t_R CLK                     not built               0.29            11
fault icg_clock_length, ICGx4_ASAP7_75t_R CLK                   not built               0.51            16
fault one_state_of_d, DHLx2_ASAP7_75t_SL CLK                    not built               0.89            34
four faults                                                     not built               3.52
=============================================================  ==============  ======  ==============  ======

``signoff run`` runs each fault's verify command twice, once on a clean copy and once on the fault copy, so its fault check costs about twice the fault rows. ``make test`` runs pytest, ``make lib`` and the signoff run, whose own simulations and the proof commands that it calls are not in the table. The CI budget is 60 minutes on a machine of two cores. A clean clone of source commit 340273a, before the direct runs, run as CI runs it (``CI=true``, an empty ``HOME``, ``bash .ci/run``) under ``taskset -c 0,1``, so with two workers, took 1,360 s (22.7 minutes). A clean clone of source commit b435968, with the direct runs and the faults, run the same way while ``make reports`` used the other six cores, took 4,135 s (68.9 minutes) and ended SIGNOFF OPEN: the characterisation 1,935 s, and in the signoff run the logic and arcs checks about 665 s, the benches of the ``[[spec]]`` rows 1,911 s (the direct runs most of it) and the faults 189 s. That run misses the budget, with the other six cores busy on the slower day. A clean clone of source commit 93fdeae, run the same way with nothing else on the machine, took 2,771 s (46.2 minutes) and ended SIGNOFF OPEN with only the three ASYNC_DFFHx1 rows failing: pytest 25 s, the characterisation 1,294 s, and in the signoff run the logic and arcs checks about 412 s, the benches of the ``[[spec]]`` rows 1,254 s and the faults 159 s. That run fits the budget, so CI characterises and verifies every cell, and signoff's rebuilt check compares all 19 built files with the committed samples. The margin is 14 minutes, and the first of the two runs shows that a busy or slower machine uses it up.
