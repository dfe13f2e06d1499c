# UTCAP

UTCAP measures the input pin capacitance of ASAP7 sequential cells in ngspice and writes it as Liberty that OpenSTA and Yosys read. Every value comes from the project's own simulations of the kit's RC-extracted netlists with the BSIM-CMG model cards. A pin is measured two ways in every reachable internal state of its cell, and each state in two histories: the pin's first edge after the state is entered, and an edge just after the pin's own opposite edge (`doc/datasheet.rst`, section 6). The charge method gives `rise_capacitance` and `fall_capacitance`, the largest values over the states. The delay method, with INVx1_ASAP7_75t_R as the reference driver, gives `rise_capacitance_range` and `fall_capacitance_range`, the least and largest delay-effective values that OpenSTA uses in early and late analysis. The range lies below the charge value on purpose (`doc/datasheet.rst`, section 3). The driver is written with its own delay and transition tables.

The library holds six cell kinds in the R, L and SL flavours: `DFFHQNx3`, `SDFLx2` (falling edge, scan), `DHLx2`, `DLLx1`, `ICGx4` (written as a clock-gating cell) and `DFFASRHQNx1`.

The kit of this machine ships no `ASYNC_DFFHx1` cell in any flavour. `DFFASRHQNx1`, the flip-flop with asynchronous set and reset of the same kit release, is characterised in its place, and the three `ASYNC_DFFHx1` cells stand on the pending list as absent from the kit.

## 1. Use

Two commands set up and run everything.

| command     | what it does |
|-------------|--------------|
| `make lib`  | creates `.venv`, installs UTCAP, characterises every cell of the catalogue at TT into `build/lib/tt/` and `build/reports/tt/`, and compares the written values with the kit |
| `make test` | the whole check: pytest, `make lib`, `signoff run signoff/utcap.toml`, the pending list, and the verdict |

A run writes its library into a new folder and swaps it in when it ends. The folder then holds only the cells whose runs all passed, and the library before it is kept as `build/lib/tt.previous/`. A cell whose runs fail is named on standard error with its deck and log, which are kept under `build/runs/characterise/failed/`, and the command exits non-zero. Progress is printed on standard error.

Other commands of `utcap` are `calibrate`, `plan --cell CELL` (states, histories, input sequences and dropped combinations), `kit-check`, `compare-kit --corner tt` (median and worst error by cell kind and flavour), `write --cell CELL` (the Liberty and report of a cell again from `build/results`, with no simulation, after a change to the writer), `bench` (core minutes of every step of a whole TT run and of each fault's runs) and `pending`. The proofs read the written library. All but `utcap map` run ngspice afresh.

| command | prints |
|---------|--------|
| `utcap driver` | `driver_table_worst_ratio`, the driver table against ngspice at every proof point |
| `utcap prove-dcalc` | `driver_delay_worst_ratio`, OpenSTA's driver delay into every pin, early and late, against ngspice |
| `utcap prove-path` | `timed_path_worst_error_pct`, two drivers into four clock pins in OpenSTA against ngspice, with the kit's own Liberty beside it |
| `utcap verify [--cell CELL]` | `direct_runs_worst_ratio`, every written `rise_capacitance`, `fall_capacitance` and range end against fresh runs of every reachable state, which `utcap verify` derives from the catalogue's function with its own code and runs on its own decks (`decks/verify_*.sp`), where ngspice's measure statements give the charge and the delays; it also judges the order of rise and fall (edge sense) and that the characteriser's report holds every derived state (coverage), prints each failed item as `fail CELL/PIN EDGE ITEM: ...`, writes `build/reports/tt/verify.txt` and exits 1 when an item fails |
| `utcap map` | `mapping_unmapped_storage` and `mapping_kinds_missing`, Yosys `clockgate` and `dfflibmap` of `tests/cases/registers.v` onto the written cells of each flavour (`yosys/map.tcl`) |
| `utcap history-study` | the spread of sampled states' charge over the catalogue's other loads and every order of the inputs after the clock edge, and the change of the ten most history-sensitive states with rshunt at 1e9, in `build/reports/tt/history.txt`; `make reports` runs it and it gates nothing |

## 2. Tools

UTCAP needs the tools below on the machine.

| tool | used for |
|------|----------|
| Python 3.11 | UTCAP itself; `liberty-parser` and `numpy` are pinned in `pyproject.toml` |
| ngspice 45 with OSDI | every simulation, loading `bsimcmg.osdi` of the kit |
| ASAP7 kit under `$PDK_ROOT` | cell netlists (`asap7/netlist/*.sp`), model cards and `bsimcmg.osdi` |
| ORFS asap7 platform under `$FLOW_HOME` | kit Liberty headers and reference values, LEF for cell area |
| OpenSTA (`sta`) | the driver-delay and timed-path proofs (`tcl/`) |
| Yosys | the mapping proof (`yosys/map.tcl`) |
| `signoff` | the project's sign-off |

## 3. Sign-off

`signoff run signoff/utcap.toml` is the project's sign-off. It simulates the written cells again on its own and holds the printed figures to the rows of `signoff/utcap.limits.toml` and `signoff/utcap.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, which lists every cell, row and fault of the specification that is not built yet. No accuracy gate may stand there, and `make test` fails when one does.
