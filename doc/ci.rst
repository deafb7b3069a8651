CI cost
=======

``.ci/run`` installs what it uses, runs ``make test`` and then ``signoff run`` on
every configuration in ``signoff/``. Each ngspice run uses one thread, and signoff
runs the benches of a configuration side by side. The script prints the wall
minutes and the core-minutes of all its children (the second line of the shell's
``times``), and the specification's budget is 200 core-minutes, so that CI lands
within 120 minutes on a machine with two cores.

Cost of each bench
------------------

Each line below is the bench's own ``cpu_s`` summed over its runs in the CI run of
commit 4a5a995 (``.ci/run`` on a fresh clone, empty HOME, schematic, one thread a
ngspice run, 8 cores shared by the benches). The allocation is the architecture's.

.. list-table::
   :header-rows: 1

   * - Bench
     - Work in CI
     - CPU in the CI run
     - Core-minutes
     - Allocation
   * - vco
     - 16 codes at 5 control voltages, 3 corners
     - 217, 191 and 240 s at typical, slow and fast
     - 10.8
     - 9
   * - ilfd
     - 16 codes at 3 control voltages, each at two known detunings, and a 0.5 us
       slip watch, at 3 corners and the 2 crossings
     - 1977, 2387 and 2147 s at typical, slow and fast, 2364 and 1861 s at slow
       and -40 C and at fast, 105 C and 1.14 V
     - 178.9
     - 24 and 16
   * - pump
     - equilibrium at 3 control voltages, 3 corners, 10 mismatch samples at typical
     - 92, 86 and 79 s, and 18 to 31 s a sample
     - 8.5
     - 12
   * - dcc
     - both chopped searches, 10 samples at each of 3 corners
     - 31 to 42 s a sample
     - 17.5
     - 24
   * - model
     - block runs, noise estimate, model, RTL lock runs in Icarus, 3 corners
     - 297, 282 and 299 s
     - 14.6
     - 18
   * - loop
     - block runs with the servo train, settling run, ten transistor cycles, 3 corners
     - 731, 878 and 736 s (blocks 208, 167 and 208 s, settling run 161, 376 and
       127 s, ten cycles 360, 333 and 399 s)
     - 39.1
     - 33
   * - logic
     - cocotb bench with 17 cases, once
     - 27 s
     - 0.4
     - 3
   * - faults
     - cp_half_sink (model at typical), cp_slow_up_edge (pump at 3 corners),
       band_search_inverted (logic bench), vwin_swapped (polarity test)
     - the faults check took 261 s of wall time
     - about 10
     - 18
   * - tests
     - ``make test``
     - 12 s
     - 0.2
     -

The benches add up to 269.9 core-minutes, and ``.ci/run`` printed 280.0
core-minutes and 54 minutes for the whole run, which ended in SIGNOFF OPEN with the
spec check at 24 of 28 (the three flow rows and the margin row, all open items) and
the faults check at 4 of 4. The budget of 200 is not met, and the divider bench
alone takes 179 of the total. The run ends within its 120 minutes on this build
machine (8 cores), because the longest single run (the divider at slow, about 40
minutes) sets its length. On a machine with two cores it would not.

The CI run of commit 9109468 had printed 313.1 core-minutes and 61 minutes, with
the divider bench at 189.0 and the loop bench at 45.0.

``.ci/run`` on a fresh clone of commit 35fa26a, which differs from 4a5a995 only in
the README, documents and open items, printed 212.9 core-minutes and 43 minutes with
the same figures and verdicts (divider bench 135.9, loop 27.9, dcc 12.9, model 11.5,
vco 8.5, pump 7.3, logic 0.4). The same benches thus cost about a quarter less in
one run than in the other, so the machine's load moves these figures by that much.
At 212.9 a machine with two cores would need at least 107 minutes.

Since the CI run of commit eec2127 (478.6 core-minutes) three benches were made
cheaper. In the run of 9109468 the divider bench kept only the bias block's output
branches and held their gates with voltage sources at the block's own operating
point, which moved the margin by under 0.01% (Divide-by-3 injection-locked divider,
Cost of a shorter bench). That variant was dropped after the run, because an ideal
source then stands inside the bias block. With the whole bias block again the
divider bench took 178.9 core-minutes in the run of 4a5a995, against 189.0 with the
cut in that of 9109468, so the saving of about a quarter that single runs had shown
did not appear in CI. A 20 ns run of the locked deck at slow (code 0, commit 95a1003,
ngspice ``rusage``, three runs side by side) took 21.6 CPU-seconds, 20.5 with ideal
sources in place of the bias block and 19.7 without the buffer load, so the bias
block costs about 5% of a step and the buffer 9%. The loop bench's settling deck drives the detector as rudil does, so the settling
run at slow stops after 142 comparisons in place of 363, and the ten transistor
cycles run from one start (Closed loop, Bench cost). The model bench surveys seven
codes and fits the rest by bit, and the loop bench ramps only the band that it uses
(Loop model, Cost).

After commit 95a1003 two more attempts were made. The loop bench's ten transistor
cycles now release the detector on the reference's first fall and stop just after
the tenth comparison, and both loop decks go straight to source stepping for their
operating point, which cut the ten-cycle run by 13% in side-by-side runs (Closed
loop, Bench cost). The loop bench then took 520, 592 and 466 CPU-seconds at typical,
slow and fast (commit d2c9fad, run with one other bench beside it), about 26
core-minutes against the 33 allotted. The divider bench was refitted with five and
with seven windows a code in place of nine, and with a shorter first pass, and every
scheme moved some margin by 12 to 21 times its deviation, so none was adopted
(Divide-by-3 injection-locked divider, Fewer detuned windows, not adopted). The same
bench at the five settings took 1039 to 1752 CPU-seconds with fewer runs beside it
than in CI, of which the slip watch took 515 to 576.

Divider bench
-------------

The divider bench is over its allocation by the largest factor. Its cost is set by
the settling of the divider's injection phase and by the slip watch. The phase
settles with a time constant of about 1 / (2 pi f_L), where f_L is half the lock
range at 2 GHz, so 5 to 8 ns at the corners where the range is narrowest, and each
of the 144 windows needs two such times and at least six divider edges after its
skip. The locked deck costs about 1.2 CPU-seconds a simulated nanosecond at the
3.3 ps step that keeps the trapezoidal rule's frequency error of the 6 GHz VCO near
0.13%, so the 0.5 us watch alone takes 10 to 16 CPU-minutes. Looser tolerances
leave the Newton iterations near three a point and save nothing, a buffer cut to its
input stage moved the margin by up to 0.14%, and a phase-rate fit that needs no
settled window gave margins that depend on the direction of the disturbance
(Divide-by-3 injection-locked divider, Phase-rate fit, not adopted). Within the
budget the divider's five settings can hold about 8 CPU-minutes each, which needs a
different measurement of the lock range and not a leaner deck.
