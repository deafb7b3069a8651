# Rudil

Rudil is a 6.0 GHz integer-N clock generator on IHP SG13G2 at 1.2 V for the clock and strobe tree of a DRAM controller's PHY. An NMOS LC VCO runs at 30 times a 200 MHz reference. A harmonic-mixer divide-by-3 injection-locked divider, whose tank is a replica of the VCO's tank on the same band code and control voltage, brings it to 2.0 GHz. A CML-to-CMOS buffer and a digitally trimmed duty corrector deliver the 2.0 GHz clock. The feedback runs through a TSPC divide-by-2 and a TSPC divide-by-5 to a tristate PFD, a current-steering pump and a second-order filter.

```
 ref 200 MHz ──┬──────────────► PFD ──► CP ──► LPF ──vtune──┬───────────────┬──► VWIN ──► vlow, vhigh
               │                 ▲                          ▼               ▼
               │                 │ fb 200 MHz          VCO 6 GHz ──inj──► ILFD ÷3 ──► C2C ──┬──► DCC ──► clk_out 2.0 GHz
               │                 └──── ÷5 ◄── ÷2 ◄── 2 GHz CMOS ◄─────────────────────────┘     ▲            │
               ├──► ÷2 ──► clk_ref100                     band[3:0] to both banks              trim[5:0]   DCOMP ──► hi
      fb ──────┴──► ÷2 ──► clk_fb100
```

## Results

Figures come from the CI run of commit 03ab956 unless a row names another run (`.ci/run` on a fresh clone with an empty HOME, both configurations), in ngspice 45 at the corner named (typical: tt, 1.2 V, 27 C; slow: ss, 1.14 V, 105 C, wcs passives; fast: ff, 1.26 V, -40 C, bcs passives), on the bench named. Every bench simulates the divider (`ilfd_core`, `ilfd_bank`) as its extracted layout, with Magic's netlist and the parallel fingers merged, and every other block as its schematic; rows marked (extracted divider) are the divider's own. Rows marked (model) come from the edge-by-edge loop model that the model bench fits to block runs at the same corner, and the logic's timing comes from the stock OpenROAD flow on the RTL. `signoff/pending` lists every row that is not met and every part that is not built.

| Specification row | Limit | Figure | Run |
|---|---|---|---|
| Lowest VCO frequency | at most 5.85 GHz | 5.529 / 5.352 / 5.695 GHz | `vco`, typical / slow / fast (CI run of 62197d3) |
| Highest VCO frequency | at least 6.15 GHz | 6.388 / 6.231 / 6.528 GHz | `vco`, typical / slow / fast (CI run of 62197d3) |
| Band overlap | at least 25% of a step | 67.0 / 62.2 / 70.5% | `vco`, typical / slow / fast (CI run of 62197d3) |
| Divide-by-3 locked, bands (held at 0.35, 0.6 and 0.85 V, extracted divider) | 16 | 16 at every corner and both crossings | `ilfd` (CI run of 62197d3), typical / slow / fast, slow at -40 C, fast at 105 C and 1.14 V |
| Divider lock margin, detuning held toward the nearer edge (project row, extracted divider) | at least 0.5% | 0.5 / 0.5 / 0.5%, 0.5% at slow and -40 C, 0.5% at fast, 105 C and 1.14 V | `ilfd`, the same five runs (CI run of 62197d3); 0.5 means every probe held the row's 0.5% and no larger detuning was tried |
| Drawn divider alone locked, bands (extracted divider) | 16 | 16 / 5 (unmet) / 16 | `ilfd` of `signoff/ilfd.toml`, typical / slow / fast (CI run of 62197d3) |
| Static phase error, pump code 1 | at most 40 ps | 6.5 / 10.8 / 4.5 ps | `pump`, typical / slow / fast |
| Static phase error, 10 mismatch samples | at most 40 ps | 0.07 to 23.5 ps in magnitude | `pump`, typical |
| Reference spur | at most -42 dBc | -73.5 / -73.1 / -71.0 dBc | `pump`, typical / slow / fast |
| Duty after trim, 10 samples a corner | 48.5 to 51.5% | 49.50 to 50.13% | `dcc`, typical, slow and fast |
| Loop bandwidth (model) | 3 to 6 MHz | 5.46 / 5.71 / 3.90 MHz | `model`, typical / slow / fast |
| Peaking (model) | at most 1.5 dB | 0.89 / 0.78 / 1.07 dB | `model`, typical / slow / fast |
| Integrated jitter, 10 kHz to 100 MHz (model estimate) | at most 1.5 ps | 0.50 / 0.49 / 0.59 ps | `model`, typical / slow / fast |
| Lock time from reset release (model and RTL) | at most 15 us | 13.49 us at 195 MHz, 13.15 at 200, 12.83 at 205, at every corner | `model`, development runs of 70fdc8c (the CI run of 62197d3 lost its slow model run, see CI cost) |
| Closed loop locks on transistors (two-run method) | locked | 1 / 1 / 1 | `loop`, typical / slow / fast (settling run with a behavioural oscillator, then ten cycles of the whole transistor deck) |
| Model against the settling run | at most 20% | 7.4 / 17.3 / 5.2% | `loop`, typical / slow / fast |
| Power in lock | at most 36 mW | 15.5 mW | `loop`, typical (ten transistor cycles, CI run of 62197d3) |
| Window comparator polarity (project row) | 0 wrong readings | 0 / 0 / 0 | `window`, typical / slow / fast |
| Logic bench | no failure | 0 failures in 19 cases, 0 unknown output bits | `logic` (CI run of 62197d3) |
| Logic setup and hold slack, worst of slow and fast, 5% derate | at least 0 ns | +4.641 / +0.189 ns | `flow`, stock OpenROAD flow on the RTL (CI run of 62197d3) |
| Logic routing and antenna violations | 0 | 0 | `flow` |

The divider's lock is decided by holding: the VCO drives the divider through all 48 points, and the points nearest each edge are detuned by a bench capacitor on one tank (Divide-by-3 injection-locked divider, Bench). The hold rule agreed with 1 us watches at slow and at slow and -40 C on the schematic (de71f88), and with both watches of the slow corner's least-margin point on the extracted divider of the third revision (f3c7402). The present divider's budgets, supply steps and attempts are in Divide-by-3 injection-locked divider, Results and Design notes.

The pages in `doc/` are VCO; Divide-by-3 injection-locked divider; Bias, charge pump, loop filter and window comparators; Dividers and detector; Duty-cycle corrector and duty comparator; Closed loop; Loop model; Random jitter estimate; Control logic; Crossed corners; Held-code drift; CI cost; Design review; and Design notes.

## Use

Two commands do all the set-up and work. Both need the tools listed below on the PATH.

| Command | What it does |
|---|---|
| `make signoff` | installs the Python requirements, builds the layouts and checks the well tie, runs `signoff run` on every configuration in `signoff/` and prints the open items |
| `make test` | installs the Python requirements and runs the project's own tests (measurement code, model, well tie check, wire estimates) |

`make sim BENCH=loop CORNER=typical` runs one bench at one corner while designing. `make gds` builds `build/gds/ilfd_core.gds` and `build/gds/ilfd_bank.gds` from their scripts in `layout/` (GDS is never committed), `make extracted` writes Magic's netlist of each with its parallel fingers merged (`layout/netlist/merge_fingers.py`), which both configurations simulate, `make well-tie` checks that the bank's isolated p-well ring is on vdd, which LVS cannot see, and `make layout-plots` renders the layout pictures in `doc/plots/`. `make ilfd-check` runs the divider bench and then 1 us watches at its least-margin point at slow and at slow and -40 C, (outside CI). `make ilfd-budget` probes the divider toward both lock edges at codes 0, 8 and 15 at the five settings, `make ilfd-step` steps the supply by 50 mV down and up at the slow corner's least-margin point, and `make tank-loads` prints the bias-dependent loads of both tanks and the injection pair's current (outside CI). `make datasheet RUN="..."` fills the datasheet's tables from the reports that `signoff run` leaves in `build/signoff/`. `make loop-full` runs the whole transistor loop from preset at the three corners (about 1.5 CPU-hours a corner, outside CI). `make flow` runs the kit's stock OpenROAD flow on the logic in a folder outside the project (about 4 minutes, as the `flow` bench does in CI). `make model-params` renews `model/typical.json` from the model bench at typical. `make plots` remakes the tuning-curve, phase-noise and lock-transient plots in `doc/plots/` from fresh runs. `make corners` runs the analog benches at all three corners.

Rudil is signed off by `signoff`, the project's sign-off command, which must be installed and on the PATH. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of what is not met or not built yet, which CI prints.

Tools: ngspice 45, Icarus Verilog 13, Magic, netgen and KLayout, OpenROAD and Yosys with OpenROAD-flow-scripts in `FLOW_HOME` (default `/opt/orfs/flow`), the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with numpy, pytest, matplotlib and cocotb (`requirements.txt`), and the Python with the klayout module named by `PYTHON_EXE` (default `/opt/eda/bin/python3`), which runs the layout scripts. `.ci/run` installs make, patch and the Python packages, runs `make test`, builds the layouts (`make gds`) and their merged netlists (`make extracted`), and checks the bank's isolated well (`make well-tie`), runs `signoff run` on each configuration, the two side by side with the second in its own copy of the project, and prints its wall minutes and core-minutes.

## Layout of the project

| Folder | Contents |
|---|---|
| `analog/` | one hand-written SPICE subcircuit a block, the coil model and the parents `vco`, `ilfd` and `rudil` |
| `layout/` | one klayout.db script a drawn cell (`ilfd_core`, `ilfd_bank`), the isolated well's tie check, and the finger merge of the extracted netlists (`layout/netlist/`) |
| `bench/` | ngspice decks and command benches, the measurement code they share, and the cocotb logic bench (`logic_tb/`) |
| `model/` | the edge-by-edge loop model, its parameter loader, the linear response used to size the filter, and `typical.json` |
| `rtl/` | the SystemVerilog logic, one module a file |
| `flow/` | the script that runs the kit's stock OpenROAD flow on the logic (`flow/run.py`), its settings, constraints and report reader |
| `signoff/` | the sign-off configurations (`rudil.toml` of kind models, `ilfd.toml` of kind analog for the drawn divider), the locked limits and the pending list |
| `tests/` | tests of the measurement code and model with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | block pages, the loop page, the design review, design notes and plots with their generators |
