CI cost
=======

``.ci/run`` installs what it uses, runs ``make test``, builds the layouts and
their merged netlists, checks the bank's isolated well, and runs ``signoff run``
on every configuration in ``signoff/``. The configurations run side by side, the
first in the project and each other in its own copy outside it, made before any
run starts and without ``build/signoff``, because a fault run copies the project
and its build while another run may be writing there. A copy's reports come back
to ``build/signoff/`` when its run ends. Each ngspice run uses one thread, and
signoff runs the benches of a configuration side by side. At the end the script
prints its wall minutes and the core-minutes of all its children (the second
line of the shell's ``times``).

CI must finish within 120 minutes on a machine with two cores, so the whole run
is budgeted at 200 core-minutes. The allocation below is that of Rudil
architecture, Verification runs and CI. Each line is held to one timed run of
its bench, and no bench may use more than half of its time-out.

Cost of each bench
------------------

Each figure is the bench's own ``cpu_s`` summed over its runs, in core-minutes,
from ``.ci/run`` on a fresh clone with an empty HOME. Every bench simulates the
extracted divider and the other blocks as schematics. A later run adds a column.

.. list-table::
   :header-rows: 1

   * - Bench
     - Work in CI, at 3 corners unless said
     - Allocation
     - 03ab956
   * - vco
     - 16 codes at 5 control voltages
     - 9
     - 7.6
   * - ilfd
     - tracking survey, hold test at 48 points and margin test, at 3 corners and the 2 crossings
     - 65 (13 a setting)
     - 99.9
   * - ilfd drawn
     - analog configuration, DRC, LVS and extraction of both cells, hold test on the extracted divider
     - 30 (8 a corner and the checks)
     - 35.9 for the hold test
   * - pump
     - detector, pump and filter at equilibrium, 10 mismatch samples at typical
     - 8
     - 5.3
   * - dcc
     - c2c, corrector and comparator with both chopped searches, 10 samples a corner
     - 15
     - 9.5
   * - model
     - block measurements, noise estimate, model, RTL lock runs in Icarus
     - 15
     - 10.5
   * - loop
     - block runs with the servo train, settling run, ten reference cycles on transistors
     - 30
     - 24.1
   * - logic
     - cocotb bench with 17 cases and the reset test, once
     - 1
     - 0.4
   * - faults
     - cp_half_sink (model at typical), cp_slow_up_edge (pump), band_search_inverted (logic bench), vwin_swapped (window)
     - 12
     - not given (the check took 167 s)
   * - layout fault
     - LVS of the miswired copy
     - 2
     - not given
   * - flow
     - stock OpenROAD flow on the logic, once
     - 10
     - 4.3
   * - whole run, printed by ``.ci/run``
     -
     - 197 of 200
     - 203.9 (41 minutes)

The run of 03ab956
------------------

``.ci/run`` on a fresh clone of 03ab956, the first run with the configurations
side by side and with the flow bench, printed 203.9 core-minutes in 41 minutes
on a machine of 8 cores, where two full transistor loop runs (``make
loop-full``) took two more cores throughout. The drawn divider's configuration
took 21 minutes. Both configurations ended in SIGNOFF OPEN. The spec check of
``signoff/rudil.toml`` stood at 28 of 29 (margin at slow open) and its faults
check at 4 of 4, and that of ``signoff/ilfd.toml`` at 2 of 3 (divider_lock_drawn
open) with DRC, LVS, extraction and the layout fault passed. The divider bench
took 988 to 1789 CPU-seconds a setting (1789 at slow) and the drawn divider's
hold test 686 to 745 a corner. The whole run stands 3.9 core-minutes over the
budget, and on two cores it would need at least 102 minutes, so ci_cost stays an
open item.

Design notes
------------

**Divider bench over its allocation.** The former fitted bench took 136 to 208
core-minutes in the runs of 4a5a995, 35fa26a and 7d94037, and was replaced by
the bench that decides lock by holding (de71f88). Its hold test is about 560 ns
of the locked deck at 1.7 CPU-seconds a nanosecond, with the settle and window
of each point set by the watches, so the allocation of 13 core-minutes a setting
cannot be met by shorter windows (Divide-by-3 injection-locked divider, Design
notes). No divider row is thinned to fit.

**Machine load.** The same work moves with the machine's load. The runs of
4a5a995 and 35fa26a, which differ only in documents, printed 280.0 and 212.9
core-minutes, and the divider bench took 2258 to 3828 CPU-seconds a setting in
the development runs of 92ca703 against 988 to 1789 in the run of 03ab956, which
printed the same figures. ``.ci/run`` on a fresh clone of 6ee925b printed 475.1
core-minutes in 108 minutes on the CI machine for nearly the same work.

**Drawn divider judged with schematic neighbours.** The run of 6ee925b ended in
SIGNOFF FAIL on ``signoff/ilfd.toml``, whose spec check judged
divider_lock_drawn met at its three corners but not signed, because the cells
that drive and load the divider (bias, vco_core, vco_bank, c2c) are schematics.
The row is an open item with that reason until those cells are drawn.

The run of 62197d3
------------------

``.ci/run`` on a fresh clone of 62197d3 with an empty HOME printed 196.1
core-minutes in 36 minutes on 8 cores and exited 1. Both configurations'
lock checks passed, since each copy now sits beside the project. The model
and loop benches stopped at slow when the divider's free-running survey ended
on a time step too small at its last point, so their slow runs and their
cost are missing from that figure, and the rows they feed gave no value at
slow. Running the survey 50 steps past its last window completes it, but the model then takes the divider's lock range at slow as lying wholly below the free-running point and calls a held band unlocked, so neither change has landed and the six rows stand open (``signoff/pending``). ``signoff/ilfd.toml``
ended SIGNOFF OPEN with drc, lvs, pex, lock and the layout fault passing and
divider_lock_drawn open at slow.
