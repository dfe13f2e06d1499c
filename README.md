# UTCAP

UTCAP measures the input pin capacitance of ASAP7 sequential cells in ngspice and writes it as Liberty that OpenSTA and Yosys read. Every value comes from the project's own simulations of the kit's RC-extracted netlists with the BSIM-CMG model cards. A pin is measured two ways in every reachable internal state of its cell, and each state in two histories: the pin's first edge after the state is entered, and an edge just after the pin's own opposite edge (`doc/datasheet.rst`, section 6). The charge method gives `rise_capacitance` and `fall_capacitance`, the largest values over the states. The delay method, with INVx1_ASAP7_75t_R as the reference driver and its input ramped at the nominal slew, gives `rise_capacitance_range` and `fall_capacitance_range`, the least and largest delay-effective values at that driver edge, which OpenSTA uses in early and late analysis. A much slower driver edge sees a larger value (`doc/datasheet.rst`, section 8). The range lies below the charge value on purpose (`doc/datasheet.rst`, section 3). The driver is written with its own delay and transition tables.

The library holds six cell kinds in the R, L and SL flavours: `DFFHQNx3`, `SDFLx2` (falling edge, scan), `DHLx2`, `DLLx1`, `ICGx4` (written as a clock-gating cell) and `DFFASRHQNx1`.

The kit of this machine ships no `ASYNC_DFFHx1` cell in any flavour. `DFFASRHQNx1`, the flip-flop with asynchronous set and reset of the same kit release, is characterised in its place, and the three `ASYNC_DFFHx1` cells stand on the pending list as absent from the kit.

## 1. Use

Two commands set up and run everything.

| command     | what it does |
|-------------|--------------|
| `make lib`  | creates `.venv`, installs UTCAP, characterises every cell of the catalogue at the kit's three corners TT, FF and SS into `build/lib/CORNER/` and `build/reports/CORNER/`, compares the written values with the kit at each corner, and beside it fits the release 2 surrogate of every input pin (`utcap surrogate --all`) into `build/surrogate/lib/`, judging its pins against the corners once they are written. `make lib STUDY=reports/tt/slew_study.csv` reads the slew study of an earlier run instead of running it |
| `make test` | the whole check: pytest, the CI cells of each corner (`ci_cells` of `cells/asap7_seq.toml`, every kind and flavour and the reference driver) with the surrogate of the CI pins (`cells/surrogate.toml`) beside them, `signoff run` of `signoff/utcap.toml` (TT and the surrogate) and `signoff/utcap-corners.toml` (FF and SS) side by side, the pending list, and both verdicts |

Every supply, temperature, model card and header is read from the kit files of the corner (`doc/datasheet.rst`, section 14). A run writes its library into a new folder and swaps it in when it ends. The folder then holds only the cells whose runs all passed, and the library before it is kept as `build/lib/CORNER.previous/`. A cell whose runs fail is named on standard error with its deck and log, which are kept under `build/runs/characterise-CORNER/failed/`, and the command exits non-zero. Progress is printed on standard error, in `make` with the corner at the start of each line. The characteriser keeps every passing ngspice session in `build/cache`, keyed by the deck, the files it includes, UTCAP's code and the ngspice version, so a second run of the same cells takes seconds. The direct runs and the proofs never read the cache.

Every command takes `--corner tt|ff|ss`. Other commands of `utcap` are `calibrate`, `characterise --ci` (the CI cells of the corner), `plan --cell CELL` (states, histories, input sequences and dropped combinations), `kit-check`, `compare-kit` (median and worst error overall, by cell kind and flavour, by kind and by flavour; a cell whose own median misses the bound is moved out of the library and listed in `build/reports/CORNER/kit_missed.txt`), `write --cell CELL` (the Liberty and report of a cell again from `build/results`, with no simulation, after a change to the writer), `bench` (core minutes of every step of the CI cells at each corner, of the surrogate step of the CI pins with its anchors and held-out points apart, and of each fault's runs, a second characterisation on the warm cache, and the cost a transient over bare ngspice; `--surrogate-only` runs the surrogate step alone) and `pending`. The proofs read the written library. All but `utcap map` run ngspice afresh.

| command | prints |
|---------|--------|
| `utcap driver` | `driver_table_worst_ratio`, the driver table against ngspice at every proof point |
| `utcap prove-dcalc` | `driver_delay_worst_ratio`, OpenSTA's driver delay into every pin, early and late, against ngspice |
| `utcap prove-path` | `timed_path_worst_error_pct`, two drivers into four clock pins in OpenSTA against ngspice, with the kit's own Liberty beside it |
| `utcap verify [--cell CELL]` | `direct_runs_worst_ratio`, every written `rise_capacitance`, `fall_capacitance` and range end against fresh runs of every reachable state, which `utcap verify` derives from the catalogue's function with its own code and runs on its own decks (`decks/verify_*.sp`), where ngspice's measure statements give the charge and the delays; it also judges the order of rise and fall (edge sense) and that the characteriser's report holds every derived state (coverage), prints each failed item as `fail CELL/PIN EDGE ITEM: ...`, writes `build/reports/CORNER/verify.txt` and exits 1 when an item fails |
| `utcap map` | `mapping_unmapped_storage` and `mapping_kinds_missing`, Yosys `clockgate` and `dfflibmap` of `tests/cases/registers.v` onto the written cells of each flavour (`yosys/map.tcl`) |
| `utcap window-study` | the window and whole-edge charge of every state of DLLx1_ASAP7_75t_R CLK beside the kit's value, in `build/reports/CORNER/window.txt`; `make reports` runs it at TT and SS and it gates nothing |
| `utcap heldout [--cell CELL --pin PIN]` | `heldout_worst_ratio` and `kit_corner_worst_ratio`, the surrogate's written pins (`build/surrogate/lib/`) against every reachable state of their held-out points and against the measured libraries of the kit corners, error over 5 % or 0.03 fF; prints `fail CELL/PIN ...` for a pin past the bound and for a left-out pin with no pending row, and exits 1 |
| `utcap history-study` | the spread of sampled states' charge over the catalogue's other loads and every order of the inputs after the clock edge, and the change of the ten most history-sensitive states with rshunt at 1e9, in `build/reports/tt/history.txt`; `make reports` runs it and it gates nothing |

### Release 2 surrogate

`utcap surrogate --all` (in `make lib`) and `utcap surrogate --ci --laws lib/surrogate` (in `make test`) predict a pin's charge values and both range ends anywhere in input slew 5 ps to 320 ps, supply 0.60 V to 0.80 V, temperature -55 °C to 125 °C and process TT, FF and SS from at most six anchor points a pin (`doc/datasheet.rst`, section 16). An anchor is measured as a held-out point is, in every reachable state and both histories by both methods, in ngspice sessions that loop over the points of a cell at one process. `make lib` also writes the slew study at TT, a report that no fit reads. The run places the anchors (three at TT, 0.70 V, 25 °C spanning the slews, two inner corners of the space that the flavour deals to the pin, and one where the fits that each leave an anchor out spread most), fits a gate part and a Miller part of each charge value, each range's lower end and its span, judges every pin at its held-out points, and writes one coefficient file a cell. The held-out points of a pin are of three kinds: its own Latin hypercube points (eight in `make lib`, the first three in CI), the vertices of the space (all 24 in `make lib`, in CI the first of an order drawn once a flavour), and the fixed cases of `tests/cases/surrogate_fixed_cases.toml`, misses that a probe or a review found, each with its source. CI fits the pins of `cells/surrogate.toml` and every pin that holds a fixed case. A pin whose held-out error misses the bound, or whose held-out session failed, is left out of its file, named on standard error and in `build/reports/surrogate/surrogate.txt`, and must stand on `signoff/pending`. Each written pin keeps in its file the held-out points drawn and judged by kind and its worst ratio with where it fell. The committed coefficients are in `lib/surrogate/`: `make lib` at source commit 689628b wrote 9 of the 52 pins, each judged at its 8 Latin hypercube points and all 24 vertices (`heldout_worst_ratio = 0.9953`), and left out the other 43, which stand on `signoff/pending` with their errors (datasheet, section 16). `utcap surrogate --report` writes the report and histograms again from `build/surrogate` with no simulation, fitting every pin again from the run's anchors (a left-out pin has no coefficients in its file) and failing where a written pin's refit differs from its file. `make reports` copies make lib's coefficient files to `lib/surrogate/`, and that run's report to `reports/surrogate.txt` (each pin's anchors, held-out points by kind, and its transients against a full sweep of seven slews, three supplies, three temperatures and three processes), the text histograms of the held-out error by cell kind to `reports/surrogate_histograms.txt` and one plot a kind to `reports/surrogate/` (`make surrogate-reports` does this part alone).

`utcap predict --cell CELL --pin PIN --process tt|ff|ss --vdd V --temperature C --slew PS` prints `charge_rise_ff`, `charge_fall_ff`, `range_rise_lower_ff`, `range_rise_upper_ff`, `range_fall_lower_ff` and `range_fall_upper_ff` from `lib/surrogate/CELL.toml` (`--coefficients` names another folder), and `extrapolated = yes` below -40 °C, where the model cards are used outside their range, then `heldout_points`, `heldout_judged` and `heldout_worst_ratio` of the pin. A pin judged at fewer held-out points than were drawn, or whose worst ratio is past 1, is refused with its pending row, as is one whose file carries no judgement. A point outside the space, an unknown cell or pin, a left-out pin, or a missing or garbled file fails with its name.

## 2. Tools

UTCAP needs the tools below on the machine.

| tool | used for |
|------|----------|
| Python 3.11 | UTCAP itself; `liberty-parser`, `numpy`, `scipy` (fits and Latin hypercube) and `matplotlib` (histograms) are pinned in `pyproject.toml` |
| ngspice 45 with OSDI | every simulation, loading `bsimcmg.osdi` of the kit |
| ASAP7 kit under `$PDK_ROOT` | cell netlists (`asap7/netlist/*.sp`), model cards and `bsimcmg.osdi` |
| ORFS asap7 platform under `$FLOW_HOME` | kit Liberty headers and reference values, LEF for cell area |
| OpenSTA (`sta`) | the driver-delay and timed-path proofs (`tcl/`) |
| Yosys | the mapping proof (`yosys/map.tcl`) |
| `signoff` | the project's sign-off |

## 3. Sign-off

`signoff` is the project's sign-off. It simulates the written cells again on its own and holds the printed figures to the rows of the limits files. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, which lists every cell, row and fault of the specification that is not built yet, and every cell or corner left out with its measured error. No accuracy gate may stand there, and `make test` fails when one does. signoff judges every cell of a configuration at every corner of it, so each configuration below lists exactly the cells that are built there.

| configuration | corners | cells | run by |
|---------------|---------|-------|--------|
| `signoff/utcap.toml` | TT (`signoff/utcap.limits.toml`) | the CI cells of TT, with the faults and the surrogate's held-out rows | `make test` |
| `signoff/utcap-corners.toml` | FF, SS (`signoff/utcap-corners.limits.toml`) | the CI cells of FF and SS | `make test` |
| `signoff/utcap-full.toml` | TT | every cell, and the surrogate of every pin | `make reports` |
| `signoff/utcap-corners-full.toml` | FF, SS | every cell | `make reports` |

The benches of the rows (`signoff/proofs.toml`) are shared by the four configurations.
