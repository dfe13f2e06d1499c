UTCAP datasheet
===============

UTCAP measures the input pin capacitance of ASAP7 sequential cells by the charge method in ngspice and writes one Liberty file a cell and corner. Release 1 writes measured values at TT for DLLx1_ASAP7_75t_R and DFFHQNx3_ASAP7_75t_L. The other cells of the specification stand on ``signoff/pending``.

1. Method
---------

Each input pin is driven by an ideal piecewise-linear source through a 0 V ammeter. The measured edge is a straight ramp from rail to rail whose time between the slew thresholds equals the nominal slew, which is the middle value of ``index_1`` of the kit's delay template (40 ps at TT). The charge into the pin is integrated between the times where the pin's own simulated voltage crosses the lower and upper slew thresholds, and divided by the voltage between them (0.8 VDD for 10 % and 90 %). Rising and falling edges are kept apart.

The thresholds, units, operating conditions and voltage map are read from the kit Liberty of the same flavour and corner, and a missing attribute stops the run with the file and attribute named. The cell netlist is the kit's RC-extracted subcircuit with its PM_ parasitic subcircuits, with M devices renamed to N (ngspice takes OSDI models only on N lines) and W dropped. The counts of devices, resistors and capacitors must equal the kit's.

2. States and runs
------------------

A pin's states are the combinations of the cell's other inputs and its stored value. A combination is dropped, with its reason, where the cell's function fixes the stored value against it (a transparent latch, an asserted clear or preset). Every kept state is reached by the catalogue's load sequence followed by the shortest sequence of single input changes that keeps the stored value known, searched on the catalogue's storage behaviour. A rising and a falling edge share a run where the rise leaves the fall's state in place, and run apart otherwise.

Before each measured edge every output is checked against the rail that the state needs, within 10 % of VDD. A run counts only when ngspice exits with status 0, its log holds no error, singular matrix, timestep or step-limit message, the waveform holds every column with finite values up to the stop time, the pin reaches both rails and the state checks pass. Failed runs go through a retry ladder of two alternate option sets, counted by level. A run that fails at every level leaves its whole cell out of the library.

The run timing is given in the table below.

=========================  ===========  ==============================================================
item                       value        reason
=========================  ===========  ==============================================================
step between input changes 200 ps       every output has settled before the next change
measured ramp              32 pieces    each corner is a breakpoint, so the window is resolved
other ramps                8 pieces     a 20 ps step across a whole edge stalled Newton
settle corners             5 ps, 100 ps keep the step fine while the cell switches after an edge
maximum step               20 ps        between edges
step limit                 20,000       accepted time points of one transient, then it fails
options                    gear         ``rshunt=1e9 method=gear abstol=1e-11``
=========================  ===========  ==============================================================

3. Measured values
------------------

The table below gives the written values of ``make lib`` from source commit 881f1a8 (``reports/tt/kit_comparison.csv``), with the kit's values of the same pin and edge. All values are in fF.

======================  ====  ====  ======  ======  ========
cell                    pin   edge  UTCAP   kit     error %
======================  ====  ====  ======  ======  ========
DFFHQNx3_ASAP7_75t_L    CLK   rise  0.4929  0.4921  0.15
DFFHQNx3_ASAP7_75t_L    CLK   fall  0.4664  0.4904  4.88
DFFHQNx3_ASAP7_75t_L    D     rise  0.6001  0.5915  1.45
DFFHQNx3_ASAP7_75t_L    D     fall  0.5833  0.5883  0.86
DLLx1_ASAP7_75t_R       CLK   rise  0.4626  0.4763  2.86
DLLx1_ASAP7_75t_R       CLK   fall  0.4392  0.4799  8.49
DLLx1_ASAP7_75t_R       D     rise  0.5310  0.5638  5.81
DLLx1_ASAP7_75t_R       D     fall  0.5114  0.5578  8.33
======================  ====  ====  ======  ======  ========

The median error against the kit is 3.87 % in that run, against a limit of 25 %. Every state's value and the dropped combinations are listed in ``reports/tt/DLLx1_ASAP7_75t_R.txt`` and ``reports/tt/DFFHQNx3_ASAP7_75t_L.txt``.

4. Calibration and resolution
-----------------------------

The measurement functions are run on two ideal decks before any cell, and no Liberty is written when a figure misses its limit of 0.5 %. The figures of the same run are given below (``reports/tt/calibration.txt``).

================  =========  ==========  ========
figure            measured   exact       error %
================  =========  ==========  ========
rc_delay_ps       55.4518    55.4518     0.000
rc_slew_ps        175.7797   175.7780    0.001
supply_energy_fj  14.3992    14.4000     0.006
================  =========  ==========  ========

The RC decks are the worked example of Chapter 4, Dynamic Characteristics and Power Consumption of the CMOS Inverter, section 18 (4 kohm into 20 fF), and the energy deck its exercise 23.2 (10 fF charged to 1.2 V), with the delay and slew of sections 8 and 9 and the energy of section 12.

The numerical resolution of the method is the largest change of a value when every step control is halved. On DLLx1_ASAP7_75t_R CLK it is 0.00007 fF in the same run (``reports/tt/resolution.txt``).

5. Budget
---------

``utcap bench`` runs the charge method of the two cells, one session a cell, and projects a whole TT run from the core seconds a run. The figures below are from source commit 881f1a8 on 8 cores (``reports/tt/bench.txt``).

=====================================  ========
figure                                 value
=====================================  ========
runs of the two cells                  17
measured edges                         28
core seconds                           10.2
points per core second                 2.76
core seconds a run                     0.60
runs planned for 15 cells              402
projected core minutes, 402 runs       4.0
projected core minutes, 820 runs       8.2
=====================================  ========

The ICGx4 cells are not in the projection, because their plan needs the latch's storage node.
