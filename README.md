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

Every figure below comes from the schematic netlists of the first-cut blocks, simulated with ngspice 45 by `signoff sim` on the bench named, at the corner named (typical: tt, 1.2 V, 27 C; slow: ss, 1.14 V, 105 C, wcs passives; fast: ff, 1.26 V, -40 C, bcs passives). None comes from a layout or from the time-domain model, which are not built yet. `signoff/pending` lists every row that is not met yet.

| Specification row | Limit | Figure | Run |
|---|---|---|---|
| Lowest VCO frequency | at most 5.85 GHz | 5.549 / 5.330 / 5.780 GHz | `vco`, typical / slow / fast |
| Highest VCO frequency | at least 6.15 GHz | 6.485 / 6.255 / 6.722 GHz | `vco`, typical / slow / fast |
| Band overlap | at least 25% of a step | 65.2 / 43.1 / 92.1% | `vco`, typical / slow / fast |
| Divide-by-3 locked, bands | 16 | 16 / 16 / 16 | `ilfd`, typical / slow / fast |
| Static phase error, pump code 1 | at most 40 ps | 12.6 / 46.6 / 12.1 ps (slow unmet) | `pump`, typical / slow / fast |
| Static phase error, 10 mismatch samples | at most 40 ps | 10.9 to 30.2 ps | `pump`, typical |
| Reference spur | at most -42 dBc | -66.0 / -64.1 / -68.1 dBc | `pump`, typical / slow / fast |
| Duty after trim, 10 samples | 48.5 to 51.5% | 49.84 to 50.32% | `dcc`, typical |
| Closed loop on transistors locks | locked | 1 (200 ps step settled to -28.8 ps, three VCO cycles in every divider cycle) | `loop`, typical |
| Power in lock | at most 36 mW | 13.3 mW | `loop`, typical |
| Bandwidth, peaking, jitter, lock time, model agreement | | not measured | the model is not built yet |

The closed-loop figures are described in `doc/loop.rst`, the blocks in `doc/blocks/`, the runs at the crossed corners in `doc/crossings.rst`, the design review in `doc/design_review.rst` and the failures met on the way in `doc/design_notes.rst`.

## Use

Two commands do all the set-up and work. Both need the tools listed below on the PATH.

| Command | What it does |
|---|---|
| `make signoff` | runs `signoff run` on every configuration in `signoff/` and prints the open items |
| `make test` | runs the project's own tests (measurement code and the linear loop model) |

`make sim BENCH=loop CORNER=typical` runs one bench at one corner while designing. `make plots` remakes the tuning-curve and lock-transient plots in `doc/plots/` from fresh runs. `make corners` runs the vco, ilfd and loop benches at all three corners.

Rudil is signed off by `signoff`, the project's sign-off command, which must be installed and on the PATH. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of what is not met or not built yet, which CI prints.

Tools: ngspice 45, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with numpy, pytest and matplotlib (`requirements.txt`). `.ci/run` installs the Python packages and runs `make test` and `signoff run` on each configuration.

## Layout of the project

| Folder | Contents |
|---|---|
| `analog/` | one hand-written SPICE subcircuit a block, the coil model and the parents `vco`, `ilfd` and `rudil` |
| `bench/` | ngspice decks and command benches, and the measurement code they share (`measure.py`) |
| `model/` | the linear loop model used to size the filter |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code and model, with their inputs in `tests/cases/` |
| `doc/` | block pages, the loop page, the design review, design notes and plots with their generators |
