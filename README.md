# UTCAP

UTCAP measures the input pin capacitance of ASAP7 sequential cells in ngspice and writes it as Liberty that OpenSTA and Yosys read. Every value comes from the project's own simulations of the kit's RC-extracted netlists with the BSIM-CMG model cards. A pin is measured by the charge method in every reachable internal state of its cell, and the largest rise and fall values over the states are written as `rise_capacitance` and `fall_capacitance`.

The kit of this machine ships no `ASYNC_DFFHx1` cell in any flavour. `DFFASRHQNx1`, the flip-flop with asynchronous set and reset of the same kit release, is characterised in its place, and the three `ASYNC_DFFHx1` cells stand on the pending list as absent from the kit.

## 1. Use

Two commands set up and run everything.

| command     | what it does |
|-------------|--------------|
| `make lib`  | creates `.venv`, installs UTCAP, characterises the default cells at TT into `build/lib/tt/` and `build/reports/tt/`, and compares the written values with the kit |
| `make test` | the whole check: pytest, `make lib`, `signoff run signoff/utcap.toml`, the pending list, and the verdict |

A run writes its library into a new folder and swaps it in when it ends. The folder then holds only the cells whose runs all passed, and the library before it is kept as `build/lib/tt.previous/`. A cell whose runs fail is named on standard error with its deck and log, which are kept under `build/runs/characterise/failed/`, and the command exits non-zero. Progress is printed on standard error.

Other commands of `utcap` are `calibrate`, `plan --cell CELL` (states, runs and dropped combinations), `kit-check`, `compare-kit --corner tt`, `bench` and `pending`.

## 2. Tools

UTCAP needs the tools below on the machine.

| tool | used for |
|------|----------|
| Python 3.11 | UTCAP itself; `liberty-parser` and `numpy` are pinned in `pyproject.toml` |
| ngspice 45 with OSDI | every simulation, loading `bsimcmg.osdi` of the kit |
| ASAP7 kit under `$PDK_ROOT` | cell netlists (`asap7/netlist/*.sp`), model cards and `bsimcmg.osdi` |
| ORFS asap7 platform under `$FLOW_HOME` | kit Liberty headers and reference values, LEF for cell area |
| OpenSTA and Yosys | reading the written Liberty |
| `signoff` | the project's sign-off |

## 3. Sign-off

`signoff run signoff/utcap.toml` is the project's sign-off. It simulates the written cells again on its own and holds the printed figures to the rows of `signoff/utcap.limits.toml` and `signoff/utcap.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, which lists every cell, row and fault of the specification that is not built yet. No accuracy gate may stand there, and `make test` fails when one does.
