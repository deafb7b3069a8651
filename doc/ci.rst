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

Each line below is one timed run of the bench (``cpu_s`` as the bench prints it,
schematic, one thread), taken on this project's build machine while other
simulations shared it, so the figures can read up to a third high. The allocation
is the architecture's.

.. list-table::
   :header-rows: 1

   * - Bench
     - Work in CI
     - Timed run
     - CI core-minutes
     - Allocation
   * - vco
     - 16 codes at 5 control voltages, 3 corners
     - 242 s at typical (commit 626f1ea)
     - about 12
     - 9
   * - ilfd
     - 16 codes at 3 control voltages, each at two known detunings, and a 0.5 us
       slip watch, at 3 corners and the 2 crossings
     - 2710, 3427 and 2974 s at typical, slow and fast, 3670 and 2818 s at
       slow and -40 C and at fast, 105 C and 1.14 V (commit 626f1ea)
     - 260
     - 24 and 16
   * - pump
     - equilibrium at 3 control voltages, 3 corners, 10 mismatch samples at typical
     - 105 s at typical, 354 s for the samples (commit 9304716)
     - 11.3
     - 12
   * - dcc
     - both chopped searches, 10 samples at each of 3 corners
     - 8.8 CPU-minutes for the ten typical samples
     - 21.1
     - 24
   * - model
     - block runs, noise estimate, model, RTL lock runs in Icarus, 3 corners
     - 450, 438 and 500 s at typical, slow and fast (commit 94e5546)
     - 23.1
     - 18
   * - loop
     - block runs, settling run, ten transistor cycles, 3 corners
     - 1028, 1771 and 1037 s at typical, slow and fast (commit da330b9)
     - 63.9
     - 33
   * - logic
     - cocotb bench with 17 cases, once
     - 34.7 s (commit 7ab99cd)
     - 0.6
     - 3
   * - faults
     - cp_half_sink (model at typical), cp_slow_up_edge (pump at 3 corners),
       band_search_inverted (logic bench), vwin_swapped (polarity test)
     - sums of the benches above
     - about 14
     - 18
   * - tests
     - ``make test``
     - 10 s
     - 0.2
     - 

The timed runs add up to about 405 core-minutes, about twice the budget, and the
divider bench alone takes 260 of them. On this build machine (8 cores) CI
still ends within its 120 minutes, because the longest single run (the divider at
slow and -40 C, about an hour) sets its length. On a machine with two cores it would
not. The loop bench is over its allocation too. At slow its settling run needs 363
comparisons, because the band chosen there sits 0.4% from 6.0 GHz at the preset
level, and its block measurements repeat those of the model bench (about 5
CPU-minutes a corner).

Divider bench
-------------

The divider bench is over its allocation by the largest factor. Its cost is set by
the settling of the divider's injection phase. The phase settles with a time
constant of about 1 / (2 pi f_L), where f_L is half the lock range at 2 GHz, so
5 to 8 ns at the corners where the range is narrowest, and each of the 144 windows
needs more than that. The whole locked deck (bias, both oscillators and the buffer,
131 PSP transistors) costs 1.3 CPU-seconds a simulated nanosecond at the 3.3 ps
step that keeps the trapezoidal rule's frequency error of the 6 GHz VCO near 0.13%,
so 144 windows and the 0.5 us watch cannot fall below about 25 CPU-minutes a run.
A phase-rate fit that needs no settled window was tried and gave margins that
depend on the direction of the disturbance (Injection-locked divider, Phase-rate
fit, not adopted).
