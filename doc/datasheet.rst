UTCAP datasheet
===============

UTCAP measures the input pin capacitance of ASAP7 sequential cells in ngspice and writes one Liberty file a cell and corner. Each pin is measured two ways. The charge method gives ``rise_capacitance`` and ``fall_capacitance``, the definition of the kit and of switching energy. The delay method gives ``rise_capacitance_range`` and ``fall_capacitance_range``, the delay-effective values that OpenSTA times with. Release 1 writes measured values at TT for the eighteen cells of section 5 (six kinds in the R, L and SL flavours) and for the reference driver INVx1_ASAP7_75t_R. The kit ships no ASYNC_DFFHx1 cell, so DFFASRHQNx1 is characterised in its place and the three ASYNC_DFFHx1 cells stand on ``signoff/pending``.

1. Charge method
----------------

Each input pin is driven by an ideal piecewise-linear source through a 0 V ammeter. The measured edge is a straight ramp from rail to rail whose time between the slew thresholds equals the nominal slew, which is the middle value of ``index_1`` of the kit's delay template (40 ps at TT). The charge into the pin is integrated between the times where the pin's own simulated voltage crosses the lower and upper slew thresholds, and divided by the voltage between them (0.8 VDD for 10 % and 90 %). Rising and falling edges are kept apart.

The thresholds, units, operating conditions and voltage map are read from the kit Liberty of the same flavour and corner, and a missing attribute stops the run with the file and attribute named. The cell netlist is the kit's RC-extracted subcircuit with its PM_ parasitic subcircuits, with M devices renamed to N (ngspice takes OSDI models only on N lines) and W dropped. The counts of devices, resistors and capacitors must equal the kit's.

The charge method is run three times in every state: at the nominal slew, at the fastest slew of ``index_1`` (5 ps at TT), and at the transition that the reference driver gives the pin in the same state (section 2).

2. Delay method
---------------

The reference driver INVx1_ASAP7_75t_R, simulated from the kit's R netlist, drives the pin from a ramp of the nominal slew. Every other input of the cell has its own copy of the driver, so the states are loaded as in the charge method. The delay from the driver input's 50 % point to the pin's 50 % point is measured in every reachable state, together with the pin's 10 % to 90 % transition. In the same ngspice session a second circuit is loaded, in which copies of the driver drive ideal capacitors from 0 fF in steps of 0.05 fF, and the matched capacitance is the capacitor of equal delay, interpolated linearly in the bracketing interval. The sweep does not depend on the state, so it runs once a cell and edge. It starts with 25 values (0 fF to 1.2 fF) and grows by 16 values at a time, for at most three rounds, until every pin of the cell is bracketed. A delay below the sweep, a delay that three rounds do not bracket, or a sweep whose delay does not rise with the capacitor stops the cell.

The driven runs use the run timing of section 6 with a largest time step of 2 ps. ``make lib`` halves every step control on the CLK pin of the first cell of the catalogue (DFFHQNx3_ASAP7_75t_R) and reports the change of the matched values (section 10). The delay of INVx1_ASAP7_75t_R moves by about 0.08 ps for 0.01 fF.

A test in ``tests/test_delay_runs.py`` runs the same deck with an ideal driver (a step through 4 kohm) into an ideal 0.437 fF capacitor and requires the matched value within 1 % for both edges, the delay within 5 % of ln 2 RC and the transition within 5 % of ln 9 RC. The same driver in a chain of two into four such loads must give ln 2 R (4 C) for the second stage.

3. Capacitance ranges
---------------------

The two methods do not measure the same quantity. Most of the charge that a clock or data input draws after its own 50 % point is Miller charge of internal nodes that switch late in the edge. It adds to the 10 % to 90 % window of the charge method but not to a driver's 50 % delay, so the matched value lies below the charge value. The written range therefore lies below ``rise_capacitance`` and ``fall_capacitance`` on purpose. A reader who expects the kit's convention, where the upper end of the range equals the charge value, should not take this for an error.

The ends of each range are defined in the table below.

===========  ==================================================================================  ======================
end          value                                                                               used by OpenSTA in
===========  ==================================================================================  ======================
upper        the largest matched value over the reachable states                                  late (max) analysis
lower        the least, over the states, of the matched value and the charge value at the         early (min) analysis
             fastest slew in the same state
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

5. States and runs
------------------

A pin's states are the combinations of the cell's other inputs and its stored value. A combination is dropped, with its reason, where the cell's function fixes the stored value against it (a transparent latch, an asserted clear or preset). Every kept state is reached by the catalogue's load sequence followed by the shortest sequence of single input changes that keeps the stored value known, searched on the catalogue's storage behaviour. A rising and a falling edge share a run where the rise leaves the fall's state in place, and run apart otherwise. The reference driver has no stored value and one state.

Before each measured edge every output is checked against the rail that the state needs, within 10 % of VDD. A run counts only when ngspice exits with status 0, its log holds no error, singular matrix, timestep or step-limit message, the waveform holds every column with finite values up to the stop time, the pin reaches both rails and the state checks pass. Failed runs go through a retry ladder of two alternate option sets, counted by level. A run that fails at every level leaves its whole cell out of the library.

The run timing is given in the table below.

=========================  ===========  ==============================================================
item                       value        reason
=========================  ===========  ==============================================================
step between input changes 200 ps       every output has settled before the next change
measured ramp              32 pieces    each corner is a breakpoint, so the window is resolved
other ramps                8 pieces     a 20 ps step across a whole edge stalled Newton
settle corners             5 ps, 100 ps keep the step fine while the cell switches after an edge
maximum step               20 ps        charge runs, between edges
maximum step, driven       2 ps         driven runs and the capacitor sweep
maximum step, tables       1 ps         driver tables and the driver at the proof points
step limit                 20,000       accepted time points of one transient, then it fails
options                    gear         ``rshunt=1e9 method=gear abstol=1e-11``
=========================  ===========  ==============================================================

6. Measured values
------------------

The table below gives the written values of ``make reports`` from source commit 459c9c3 (``reports/tt/*.txt``), in fF, with the kit's charge value of the same pin and edge. The states of every end and the values of every state are listed in the per-cell reports.

======================  ====  ====  ======  ======  ========  =======  =======
cell                    pin   edge  charge  kit     error %   lower    upper
======================  ====  ====  ======  ======  ========  =======  =======
DFFHQNx3_ASAP7_75t_L    CLK   rise  0.4929  0.4921  0.15      0.3480   0.3484
DFFHQNx3_ASAP7_75t_L    CLK   fall  0.4664  0.4904  4.88      0.3490   0.3493
DFFHQNx3_ASAP7_75t_L    D     rise  0.6001  0.5915  1.45      0.4477   0.4674
DFFHQNx3_ASAP7_75t_L    D     fall  0.5833  0.5883  0.86      0.4478   0.4646
DLLx1_ASAP7_75t_R       CLK   rise  0.4626  0.4763  2.86      0.3271   0.3283
DLLx1_ASAP7_75t_R       CLK   fall  0.4392  0.4799  8.49      0.3287   0.3292
DLLx1_ASAP7_75t_R       D     rise  0.5310  0.5638  5.81      0.4149   0.4236
DLLx1_ASAP7_75t_R       D     fall  0.5114  0.5578  8.33      0.4111   0.4201
INVx1_ASAP7_75t_R       A     rise  0.6520  0.6199  5.18      0.4400   0.4400
INVx1_ASAP7_75t_R       A     fall  0.6489  0.6196  4.73      0.4440   0.4440
======================  ====  ====  ======  ======  ========  =======  =======

The median error of the charge values against the kit is 4.80 % in that run, against the specification's limit of 10 % for extracted netlists. Over the 30 pin states of the run, the matched value is 0.675 to 0.961 of the charge value at the nominal slew, and 0.680 to 0.968 of the charge value at the pin's own transition (``reports/tt/methods.csv``). The lowest ratios belong to INVx1_ASAP7_75t_R A and the clock pins, the highest to the D pins in the states where the latch or master is opaque.

7. Timing proofs
----------------

The driver-delay proof (``utcap prove-dcalc``, ``tcl/dcalc.tcl``) reads the driver's and the cell's Liberty in OpenSTA, links a netlist in which each input pin has its own driver, sets the input transition to the nominal slew and takes ``report_dcalc`` of each driver in early and late analysis. Late analysis is compared with ngspice of the driver into the pin in the state of the upper end, early analysis with the state of the lower end. Each error is split into a table part (OpenSTA into an ideal capacitor of the range end against ngspice into that capacitor) and a pin part (ngspice into the capacitor against ngspice into the pin). The figure is the worst error over 5 % or 2 ps, whichever is larger. An OpenSTA warning or error fails the proof.

The timed path (``utcap prove-path``, ``tcl/path.tcl``) is a chain of two INVx1_ASAP7_75t_R stages whose second output drives the CLK pins of four DFFHQNx3_ASAP7_75t_L, and in a second case of four DLLx1_ASAP7_75t_R. ngspice runs the whole chain with the four cells loaded into the state of the lower end, and again of the upper end, for both edges. OpenSTA's early path delay is compared with the first and its late path delay with the second. The same path timed with the kit's own Liberty is printed beside it and gates nothing.

The figures of the proofs from ``make reports`` at source commit 459c9c3 are given below (``reports/tt/driver_check.txt``, ``dcalc.txt`` and ``path.txt``).

==============================  ========  ========  ==============================================================
figure                          value     limit     worst at
==============================  ========  ========  ==============================================================
driver_table_worst_ratio        0.334     1         fall_transition, path into 4 x DFFHQNx3_ASAP7_75t_L CLK
driver_delay_worst_ratio        0.0059    1         DFFHQNx3_ASAP7_75t_L CLK rise late (error -0.012 ps)
timed_path_worst_error_pct      0.399     10        DFFHQNx3_ASAP7_75t_L fall early
kit_path_worst_error_pct        19.1      none      DLLx1_ASAP7_75t_R fall late, with the kit's Liberty
==============================  ========  ========  ==============================================================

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

8. Calibration and resolution
-----------------------------

The measurement functions are run on two ideal decks before any cell, and no Liberty is written when a figure misses its limit of 0.5 %. The figures of the run of section 6 are given below (``reports/tt/calibration.txt``).

================  =========  ==========  ========
figure            measured   exact       error %
================  =========  ==========  ========
rc_delay_ps       55.4518    55.4518     0.000
rc_slew_ps        175.7797   175.7780    0.001
supply_energy_fj  14.3992    14.4000     0.006
================  =========  ==========  ========

The RC decks are the worked example of Chapter 4, Dynamic Characteristics and Power Consumption of the CMOS Inverter, section 18 (4 kohm into 20 fF), and the energy deck its exercise 23.2 (10 fF charged to 1.2 V), with the delay and slew of sections 8 and 9 and the energy of section 12.

The numerical resolution of a method is the largest change of a value when every step control is halved (time step, ramp pieces and settle corners). On DLLx1_ASAP7_75t_R CLK it is 0.00007 fF for the charge method and 0.00036 fF for the matched value in the same run (``reports/tt/resolution.txt``).

9. Signoff
----------

``signoff run signoff/utcap.toml`` simulates the written cells again on its own. In its run on the library of section 6 (source commit 459c9c3), its arcs check compared the INVx1_ASAP7_75t_R tables with its own ngspice runs at a grid point and between points (largest difference 1.16 ps, at 240 ps and 1.3 fF), and its reference check gave a median error of 2.94 % against the kit's INVBUF tables, held to 10 % because the kit netlists are extracted. Its capacitance item found the charge over swing of INVx1_ASAP7_75t_R A to be 0.614 fF in its runs, against the written 0.652 fF.

10. Budget
----------

``utcap bench`` runs both methods of the three cells, one session a cell and method, and the driver table, and projects a whole TT run from the core seconds a run. The figures below are from source commit 459c9c3 on 8 cores (``reports/tt/bench.txt``).

=================================================  ========
figure                                             value
=================================================  ========
runs of the three cells, a method                  18
measured edges                                     30
core seconds, charge runs                          10.8
core seconds, driven runs with their sweep         19.0
core seconds, driver table                         8.4
core seconds a charge run                          0.60
core seconds a driven run                          1.06
runs planned for 16 cells                          403
projected core minutes, both methods, 403 runs     19.4
=================================================  ========

The projection counts the charge method at three slews and one driven run for every planned run. The ICGx4 cells are not in it, because their plan needs the latch's storage node.
