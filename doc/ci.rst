CI cost
=======

``.ci/run`` installs what it uses, runs ``make test`` and then ``signoff run`` on
every configuration in ``signoff/``. Each ngspice run uses one thread, and signoff
runs the benches of a configuration side by side. At the end the script prints
its wall minutes and the core-minutes of all its children (the second line of the
shell's ``times``). CI must finish within 120 minutes on a machine with two
cores, so the whole run is budgeted at 200 core-minutes. The allocation below is
the architecture's, and each line is held to one timed run of its bench. No bench
may use more than half of its time-out.

Cost of each bench
------------------

Each figure is the bench's own ``cpu_s`` summed over its runs, in core-minutes,
from ``.ci/run`` on a fresh clone with an empty HOME, on the schematic netlists,
on a machine of 8 cores shared by the benches. Commit 35fa26a differs from
4a5a995 only in the README, documents and open items, so the two runs show how
far the machine's load moves the same work. The run of 7d94037 is the first
with the drawn divider's configuration and the window bench.

.. list-table::
   :header-rows: 1

   * - Bench
     - Work in CI, at 3 corners unless said
     - 4a5a995
     - 35fa26a
     - 7d94037
     - Allocation
   * - vco
     - 16 codes at 5 control voltages
     - 10.8
     - 8.5
     - 10.2
     - 9
   * - ilfd
     - at 3 corners and the 2 crossings; in these runs the fitted bench (16 codes at 3 control voltages, two detunings each, a 0.5 us slip watch); allocated to the rebuilt bench (tracking survey, hold test at 48 points, margin test)
     - 178.9
     - 135.9
     - 208.0
     - 65 (13 a setting)
   * - pump
     - detector, pump and filter at equilibrium, 10 mismatch samples at typical
     - 8.5
     - 7.3
     - 11.5
     - 8
   * - dcc
     - c2c, corrector and comparator with both chopped searches, 10 samples a corner
     - 17.5
     - 12.9
     - 22.3
     - 15
   * - model
     - block measurements, noise estimate, model, RTL lock runs in Icarus
     - 14.6
     - 11.5
     - 17.1
     - 15
   * - loop
     - block runs with the servo train, settling run, ten reference cycles on transistors
     - 39.1
     - 27.9
     - 38.7
     - 30
   * - logic
     - cocotb bench with 17 cases and the reset test, once
     - 0.4
     - 0.4
     - 0.5
     - 1
   * - faults
     - cp_half_sink (model at typical), cp_slow_up_edge (pump at 3 corners), band_search_inverted (logic bench), vwin_swapped
     - about 10 (261 s of wall time)
     - not given
     - not given
     - 12
   * - ilfd drawn
     - analog configuration, DRC, LVS and extraction of both cells, then the hold test on the extracted divider
     - not built
     - not built
     - under 1 (DRC, LVS and extraction only, no bench yet)
     - 30 (8 a corner and the checks)
   * - layout fault
     - LVS of the miswired copy
     - not built
     - not built
     - under 1
     - 2
   * - flow
     - stock OpenROAD flow on the logic, once
     - not built
     - not built
     - not built
     - 10
   * - tests
     - ``make test``
     - 0.2
     - not given
     - not given
     -
   * - whole run, printed by ``.ci/run``
     -
     - 280.0 (54 minutes)
     - 212.9 (43 minutes)
     - 321.8 (69 minutes)
     - 197 of 200

Both runs ended in SIGNOFF OPEN, with the spec check at 24 of 28 (the three flow
rows and the margin row, all open items) and the faults check at 4 of 4. Neither
meets the budget of 200 core-minutes, and the divider bench alone takes 136 to
179 of it. The runs end within 120 minutes on 8 cores because the longest single
run (the divider at slow, about 40 minutes) sets their length. On two cores the
lower figure would need at least 107 minutes. The allocation sums to 197, while
the same work cost about a quarter less in one run than in the other.

The run of 7d94037 printed 321.8 core-minutes in 69 minutes. It ended in
SIGNOFF FAIL on the spec check alone, because the cold crossing's fitted margin
fell to 0.49% after the trim was set again for the drawn pair and the slow
corner's rose to 0.60%, so the open items named the wrong row. The open items
were corrected after that run, and nothing else changed. Its faults check passed
4 of 4 in 337 seconds, and the drawn divider's configuration passed DRC, LVS,
extraction and its layout fault in under a minute. The divider bench took 208
of its core-minutes, 2142 to 3063 CPU-seconds a setting.

Divider bench
-------------

The three runs above used the fitted bench. The bench that decides lock by
holding (Divide-by-3 injection-locked divider, Bench) replaced it in de71f88,
and its development runs took 1832 to 2030 CPU-seconds a setting, 157
core-minutes over the five settings against 65. The fitted bench took 208 in
the run of 7d94037. About 560 ns of the locked deck go to the hold test at 1.7
CPU-seconds a nanosecond, and its settle and window for each of the 48 points
are set by the watches, so the allocation of 13 core-minutes a setting cannot
be met by shorter windows. Looser tolerances leave the Newton iterations near
three a point, and a leaner deck was tried and not adopted (Divide-by-3
injection-locked divider, Cost of a shorter bench).

The run of 301dcf5, the first with the holding bench, printed 252.7
core-minutes in 47 minutes and ended in SIGNOFF OPEN on both configurations
(spec 25 of 29 in rudil.toml, the three flow rows and margin_cold open;
faults 4 of 4). By the benches' own ``cpu_s`` the divider took 140.1
(1552 to 1808 CPU-seconds a setting), loop 41.5, model 17.7, dcc 17.2, vco
13.3, pump 9.5 and logic 0.7.

On the extracted divider
------------------------

Since 92ca703 every bench of ``signoff/rudil.toml`` simulates the extracted
divider, and ``signoff/ilfd.toml`` runs the survey and hold test
(``python3 bench/ilfd.py hold``) on it at its three corners for
divider_lock_drawn. Magic's netlist writes one device a gate finger, which cost
3.8 CPU-seconds a simulated nanosecond; ``layout/netlist/merge_fingers.py``
merges the parallel fingers (138 transistors of the core become 6) and brings
the locked deck back to the schematic's 1.7 (Divide-by-3 injection-locked
divider, Extracted netlist). In the development runs of 92ca703 the divider
bench took 2258 CPU-seconds at typical, 3828 at slow (five probe rounds, as its
probes slip), 2516 at fast, 2257 at slow and -40 C and 2588 at fast, 105 C and
1.14 V, and the hold bench about 1400 a corner.

``.ci/run`` on a fresh clone of 6ee925b printed 475.1 core-minutes in 108
minutes on the CI machine. It ended in SIGNOFF FAIL on ``signoff/ilfd.toml``,
whose spec check judged divider_lock_drawn met at its three corners but not
signed, because the cells that drive and load the divider (bias, vco_core,
vco_bank, c2c) are schematics; that row is now an open item with this reason.
``signoff/rudil.toml`` ended in SIGNOFF OPEN, with the spec check at 24 of 29
(margin and model_agreement at slow and the three flow rows, all open items; model_agreement has since been met, Loop model, Design notes, Servo train on both sides).
The per-bench split of that run was not kept. ci_cost stays an open item with
these figures, and no divider row is thinned to fit.

The run of 03ab956
------------------

``.ci/run`` on a fresh clone of 03ab956, the first run with the configurations
side by side and with the flow bench, printed 203.9 core-minutes in 41 minutes
on a machine of 8 cores, where two full transistor loop runs (``make
loop-full``) took two more cores throughout. It ended in SIGNOFF OPEN on both
configurations: the spec check of ``signoff/rudil.toml`` at 28 of 29 (margin at
slow open) with the faults check at 4 of 4 in 167 s, and that of
``signoff/ilfd.toml`` at 2 of 3 (divider_lock_drawn open) with DRC, LVS,
extraction and the layout fault passed. The benches' own ``cpu_s`` were:

.. list-table::
   :header-rows: 1

   * - Bench
     - Core-minutes
     - Allocation
   * - ilfd, five settings
     - 99.9 (988 to 1789 CPU-seconds a setting, 1789 at slow)
     - 65
   * - ilfd drawn, hold test at three corners
     - 35.9 (686 to 745 CPU-seconds a corner)
     - 30 with the checks
   * - loop
     - 24.1
     - 30
   * - model
     - 10.5
     - 15
   * - dcc
     - 9.5
     - 15
   * - vco
     - 7.6
     - 9
   * - pump
     - 5.3
     - 8
   * - flow
     - 4.3 (257 CPU-seconds)
     - 10
   * - logic
     - 0.4
     - 1

The divider bench cost less than half of what its development runs of 92ca703
took (2258 to 3828 CPU-seconds a setting), although it printed the same
figures, so the same work moves with the machine's load by more than the
quarter seen between 4a5a995 and 35fa26a. The whole run stands 3.9
core-minutes over the budget, and on two cores it would need at least 102
minutes, so ci_cost stays an open item.

Configurations side by side
---------------------------

The two configurations ran one after the other until 6ee925b, so the drawn
divider's three hold benches (about 26 minutes of wall time) stood before the
whole of ``signoff/rudil.toml``, whose length is set by the divider bench at
slow. ``.ci/run`` now starts them together: the first configuration runs in the
project, and each other in its own copy outside it (made before any run
starts, without ``build/signoff``), because a fault run copies the project and
its build while another run may be writing there. When a copy's run ends, its
reports come back to ``build/signoff/`` and its output is printed. The
core-minutes are the same work; on a machine with more cores than the benches
of one configuration keep busy, the wall time falls by up to the drawn
divider's part. The layout checks and the fault of ``signoff/ilfd.toml``
(``--only drc,lvs,pex,faults``) passed in a copy while a run of
``signoff/rudil.toml`` worked in the project, and the run of 03ab956 ran both
whole side by side, the drawn divider's configuration in 21 minutes and the whole run in 41.
