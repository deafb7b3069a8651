Divide-by-3 injection-locked divider
====================================

Design
------

The divider is an NMOS cross-coupled LC oscillator at 2 GHz whose tank is
a replica of the VCO tank, with a differential injection pair whose drains
sit on that tank and whose gates take the 6 GHz VCO signal. The pair is
biased near threshold and works as the harmonic mixer of the divide-by-3
described in "A 60-GHz Divide-by-3 Injection-Locked Divider" (Chan and
Long, section III). The tank's second harmonic at its drains mixes with the
6 GHz drive to give a current at 2 GHz, and the tank rejects the 10 GHz
product.

The core draws about 3.2 mA at typical (3.8 mW), the tail's 2.4 mA and
0.37 mA in each side of the injection pair. Its tail mirrors the same vdd/R
reference as the VCO's, so the two swings move together over temperature.

The parent cell ``ilfd`` holds a coil from the supply to each output, of
nine times the VCO coil's inductance at its own frequency of 2 GHz and with
the VCO's topology, the core ``ilfd_core`` and the bank ``ilfd_bank``. The
bank is an exact copy of ``vco_bank`` and takes the same band code and
control voltage.

.. list-table:: Ports of ilfd_core
   :header-rows: 1

   * - Port
     - Function
   * - vdd, vss
     - supply
   * - inp, inn
     - VCO tank, through the on-cell couplers
   * - outp, outn
     - divider tank, loaded by the CML-to-CMOS buffer
   * - nbias
     - gate of the bias block's 50 uA diode (w=2u l=0.5u)
   * - vinj
     - injection gate bias near threshold, from the bias block
   * - en
     - active-high enable

.. list-table:: Devices of ilfd_core
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - cross-coupled pair
     - sg13_lv_nmos w=32u l=0.13u
     - gm about three times the loaded tank loss at 1.2 mA a side
   * - tail
     - w=96u l=0.5u, 48 fingers
     - 2.4 mA, 48 times the bias diode, fingers of the diode's width
   * - enable switch
     - w=20u l=0.13u, in the tail's drain
     - its drop does not reach the mirror's gate-source voltage
   * - tail capacitor
     - cap_cmim 600 fF
     - the pair conducts in pulses and the swing rises by a fifth
   * - injection pair
     - w=80u l=0.13u
     - 0.37 mA a side at vinj, short channel for drain mixing
   * - couplers
     - cap_cmim 384 fF
     - about six times the injection gate
   * - gate bias
     - rppd 5 kohm to vinj
     - corner near 80 MHz
   * - Q-lowering shunt
     - rppd 1.4 kohm across the tank
     - loaded Q near 3 with the injection pair, for lock range
   * - tracking trim
     - cap_cmim 71 fF a side
     - centres the free-running error between the slow corner and slow at -40 C

Tracking
--------

The divider's free-running frequency follows a third of the VCO's at every
band code and control voltage, because both tanks hold the same bank and
varactors and the divider's coil has nine times the inductance. Its lock
range then only has to cover the residual error between the tanks, the
free-running ratio error (three times the free-running divider frequency
against the VCO frequency, positive for a fast divider). That residual has
three parts.

* Fixed capacitance that only one tank carries. The VCO tank carries the
  divider's input (66 fF a side at 6 GHz) and a dummy injection pair, and
  the divider tank carries its injection drains, its larger cross-coupled
  pair and the buffer input. The fixed trim in ``ilfd_core`` sets the
  balance, so it sits in the core next to the devices it balances. A fixed
  difference is a larger share of a smaller tank, so the error still moves
  with the band code, by about 0.5% from code 0 to code 15.
* Swing. A MOS varactor's large-signal capacitance depends on the swing, so
  the divider's tail follows I(ILFD) = I(VCO) x Q(VCO) / (3 x Q(ILFD)), and
  both tails copy the same reference. The VCO's band-weighted tail keeps its
  swing flat over the codes.
* Frequency-dependent bank branches. An off bit's plate was first held at
  the supply by a PMOS of about 4 kOhm, comparable with the plate's
  parasitic reactance, so an off bit added more capacitance at 2 GHz than at
  6 GHz and each bank step was smaller in the divider. A differential AC run
  of the bank with the weak pull-up (about 70 kOhm) now shows the same
  capacitance at 2 and 6 GHz within 0.4% of the bank.

The lock range is not centred on the free-running frequency. Under strong
injection the injection pair conducts harder and the divider's tank
frequency drops, so lock reaches further toward a fast divider. At typical
the range is about -2% to +6% of ratio error, and the nearer edge is the low
one. At slow and -40 C the drive is weakest and the range shrinks to about
-1.1% to +1%, nearly centred. The free-running error also moves with
temperature, and the divider runs up to 0.67% fast at slow and -40 C and up
to 0.26% slow at the slow corner (105 C), where the VCO swing falls to
0.51 V and the low edge comes within 0.33 to 0.67%. The trim of 71 fF places
the error between those two cases.

Bench
-----

Bench ``ilfd`` (``bench/ilfd.py``) drives the divider from the VCO with the
bias block feeding both cores and the CML-to-CMOS buffer loading the divider.
It measures the divider's settled injection phase and fits its lock
characteristic at every band code and at vtune of 0.35, 0.6 and 0.85 V.

The bench runs the whole bias block. A variant that kept only the block's
output branches and held the gates of its PMOS sources with voltage sources at
the block's own operating point was tried (Cost of a shorter bench) and
dropped, because an ideal source would then stand inside the bias block.

For each code, one locked run holds the VCO's vtune at each control voltage
in turn, and the divider's own vtune at that voltage and at two known
detunings above and below it, nine settling windows in all. The injection
phase is the VCO's phase (its edge count, interpolated between its rising
zero crossings) at each rising zero crossing of the divider, less three
cycles a divider cycle. It settles to a constant in lock and moves by whole
VCO cycles in a slip. In each window the phase is fitted by an exponential
settling from 1 ns after the step, and the fitted final value is the settled
phase. Its uncertainty is the larger of the fit's rms residual and the
change in the final value when the earlier half of the window is left out.
Each window is twice the median settling time of the previous code after
the 1 ns skip, between 5 and 12 ns.

A second run at each code, of the divider alone with its inputs at the VCO
tank's DC level and its vtune stepping through the same levels, gives the
free-running frequency at every level. It runs at three times the locked
run's step, and its frequencies are carried over to that step by the
trapezoidal rule's slowing of a resonator, f_sim = atan(pi f step)/(pi step).

The fit at each code is a weighted least-squares fit of

  error = centre(vtune) + half x sin(2 pi (phase - centre phase))

over the nine windows, with the half width and the centre phase shared by
the three control voltages and a centre for each. The lock edges at a
control voltage are centre - half and centre + half, and the margin is the
distance from the nominal free-running error to the nearer edge. The
detunings are chosen to move the phase by about a twelfth of a VCO cycle,
from the previous code's fitted slope (between 0.03 and 0.3 V of the
divider's vtune). The first code runs twice, the second time with
detunings from its own first fit. A window whose phase does not settle to
within 0.03 cycle, or whose buffer output holds other than three VCO cycles
in some divider cycle, is left out of the fit.

The fit runs on simulated ratio errors. The bench steps at 50 points a cycle
of the fastest VCO cycle of the code, and the trapezoidal rule then slows
the VCO by (pi f step)^2 / 3, about 0.1%, and the divider by a ninth of
that. The nominal error of the circuit, from which the margin is taken, is
the simulated error plus that difference (``warp`` in the bench, about
-0.09%).

``margin_pct`` is the least margin over every code and control voltage.
``margin_sigma_pct`` is its standard deviation propagated from the
measurement uncertainties of the phases and frequencies, and
``margin_scatter_pct`` the same after scaling the fit's covariance by its
reduced chi-square, which carries the misfit of the sine characteristic.
A code counts in ``locked_bands`` when at all three control voltages the
buffer's output holds exactly three VCO cycles in every divider cycle of the
nominal window and the margin is positive. A point that does not settle in
lock reports minus its beat, as a share of the VCO frequency, as its margin.

One slip watch of 0.5 us then runs at the point with the least margin, with
both vtunes at the nominal voltage, and counts the whole VCO cycles by which
the injection phase at the buffer's output moves after 20 ns, together with
the divider cycles that hold other than three VCO cycles (``slips``).
``watch_wander_cycles`` is the phase's peak-to-peak over the watch.

The bench also prints the worst magnitude and the range of the circuit's
free-running ratio error, and both swings (differential peak, in the last
1.5 ns of the nominal window) at code 8 and 0.6 V and at their least. It
writes ``ilfd.csv`` (the fit at every point) and ``points.json`` (every
window) in its run folder. The measurement functions are in
``bench/measure_ilfd.py`` and tested in ``tests/test_measure_ilfd.py``.
``ILFD_CODES`` (a list of codes), ``ILFD_VOLTAGES`` and ``ILFD_WATCH=0``
narrow a run while designing.

``python3 bench/ilfd.py refit POINTS [VTUNE:SIGN ...]`` fits the windows of a
run's ``points.json`` again without simulating, and prints the margin at every
code and control voltage and the least one. With window arguments (for
example ``0.6:- 0.6:+``) it keeps every nominal window and only the named
detuned windows, and it exits non-zero when a code is left without a fit. With
none it repeats the bench's own fit.

With ``ILFD_MODE=check`` the bench finds the lock edges directly at the codes
in ``ILFD_CODES`` (0, 8 and 15 unless set) and 0.6 V, for comparison with
the fit. Each drive trial runs the VCO and the divider from start-up for
60 ns, each at its own vtune. It holds lock when the buffer's edges cover its
last 30 ns, every buffer cycle there holds three VCO cycles, and the
injection phase moves by less than 0.01 cycle over the last 15 ns. A record
whose VCO edges are too few, out of order or not finite, or stop before the
end, fails the run. For the high edge the divider's vtune is held at 0.6 V
and the VCO's vtune is set so that the free-running error lies 0.4% inside
and 0.4% outside the fitted edge, and the bracket is halved three times. The
VCO's vtune alone can't reach the low edge (Lock-edge check), so the low side
follows a path from the nominal setting along which the error falls. The
divider's vtune goes from 0.6 V down to 0 and then the VCO's from 0.6 V up
to the supply, each trial takes the divider's free-running frequency at its
own vtune from a short free run, and the path is halved four times.
``ILFD_SIDES`` (``low``, ``high`` or both) picks the edges. The check is run
outside CI.

The bench takes 43 CPU-minutes at slow and 48 at slow and -40 C on this
machine (2608 and 2882 cpu_s, Results), about 2 minutes a code and 12
minutes for the slip watch, and prints ``cpu_s``. Its entry in the
configuration sets a time-out of 180 minutes.

Results
-------

Schematic, bench ``ilfd``, 71 fF trim, at the sign-off corners and at the
two crossings of temperature and supply, with the circuits of commit
626f1ea, which the present ones equal, and the bench as it stood then
(whole bias block, windows of two settling times, first code run twice).
The corner runs pin their own temperature and supply (for example ``signoff
sim signoff/rudil.toml ilfd --corner slow --at temp=105 --at vdd=1.14 -j
1``), because the crossing rows of the bench would otherwise add their own
runs. Margins are in % of ratio error, with the standard deviation from the
measurement and, in brackets, the one that carries the misfit of the sine
characteristic. The runs shared the machine with other simulations, so
cpu_s can read up to a third high.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
     - slow, -40 C
     - fast, 105 C, 1.14 V
   * - locked_bands
     - 16
     - 16
     - 16
     - 16
     - 16
   * - margin_pct
     - 1.42 +- 0.11 (0.57)
     - 0.36 +- 0.07 (0.07)
     - 0.69 +- 0.10 (0.18)
     - 0.59 +- 0.03 (0.12)
     - 1.03 +- 0.04 (0.65)
   * - least margin at
     - code 14, 0.35 V
     - code 0, 0.85 V
     - code 8, 0.35 V
     - code 6, 0.35 V
     - code 0, 0.35 V
   * - nearer edge there
     - low
     - low
     - low
     - high
     - low
   * - slips in the 0.5 us watch
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ratio error, lowest to highest
     - -0.15 to +0.48%
     - -0.08 to +0.05%
     - -0.99 to +0.09%
     - -0.05 to +0.79%
     - -0.11 to +0.13%
   * - VCO swing at code 8, 0.6 V (least)
     - 0.92 V (0.89 V)
     - 0.59 V (0.51 V)
     - 1.19 V (1.11 V)
     - 0.75 V (0.72 V)
     - 0.88 V (0.86 V)
   * - divider swing at code 8, 0.6 V (least)
     - 0.73 V (0.69 V)
     - 0.62 V (0.55 V)
     - 0.85 V (0.82 V)
     - 0.59 V (0.53 V)
     - 0.70 V (0.66 V)
   * - cpu_s
     - 2710
     - 3427
     - 2974
     - 3670
     - 2818

Runs of the present bench repeat every figure of this table (Fewer detuned
windows, not adopted).

The variant with the bias cut to its output branches (circuits of commit
129ed29, bench of commit 1d31f2b) was run at slow and at slow and -40 C, as
the check of that shortcut over every code. The CI run of commit 9109468 used
that variant too. It was dropped afterwards, and the bench runs the whole bias
block again, as in the runs before.

.. list-table:: Bench as it stands against the bench before (schematic, 71 fF trim)
   :header-rows: 1

   * - Figure
     - slow, before
     - slow, now
     - slow, -40 C, before
     - slow, -40 C, now
   * - margin_pct
     - 0.36 +- 0.07 (0.07)
     - 0.36 +- 0.07 (0.07)
     - 0.59 +- 0.03 (0.12)
     - 0.60 +- 0.03 (0.14)
   * - least margin at
     - code 0, 0.85 V
     - code 0, 0.85 V
     - code 6, 0.35 V
     - code 6, 0.35 V
   * - points under 0.5%
     - 8
     - 7
     - 0
     - 0
   * - locked_bands
     - 16
     - 16
     - 16
     - 16
   * - slips in the 0.5 us watch
     - 0
     - 0
     - 0
     - 0
   * - ratio error, lowest to highest
     - -0.08 to +0.05%
     - -0.08 to +0.06%
     - -0.05 to +0.79%
     - -0.05 to +0.79%
   * - cpu_s
     - 3427
     - 2608
     - 3670
     - 2882

The least margin moved by 0.0001% at slow and by 0.006% at slow and -40 C,
against measurement deviations of 0.07 and 0.03%. Single points moved by
more where the detunings differ, because each code's detunings follow the
previous code's fit. At slow two points moved by 0.06 to 0.09%, and at slow
and -40 C fourteen points on codes 9 to 15 moved by up to 0.41%, within the
misfit deviations of those points (up to 0.51%).

Design notes
------------

Divider lost at the crossed corners
  With the constant-gm tail the VCO current fell to 2.0 mA at slow and
  -40 C and its swing to 0.39 V, and nine bands lost lock there. At fast,
  105 C and 1.14 V the divider ran up to 1.34% slow and four bands lost
  lock (Crossed corners). The oscillator tails now copy the vdd/R
  reference, the bank's off plates are held by weak pull-ups, the VCO's tail
  follows the band code and the trim moved from 72 to 74 fF. The attempts are
  recorded below.

Short windows pass a slipping divider
  The first bench judged lock from 5 ns windows. At slow and -40 C with the
  first mended design, a sweep of the divider's vtune held for 6 ns a step
  called a point locked whose phase was still running, and the same point
  held for 12 ns slipped. The bench now fits settled phases and runs a slip
  watch of 0.5 us at the least margin.

Three-point fits near the centre of the range
  Near the centre of the lock range the characteristic is nearly straight,
  and a fit of three points on each control voltage alone gave edges that
  moved by 0.5% between runs at slow and -40 C, against edges found by a
  wide sweep of the divider's vtune at code 0 and 0.6 V (lock from -1.0% to
  +0.63%, beating at -1.29% and +0.83%, with the 72 fF trim). The fit now
  shares the half width and the centre phase over the three control voltages
  of a code, and the detunings are chosen from the previous code's slope to
  move the phase by a twelfth of a cycle. Its edges at that point, -1.02%
  and +1.26% with the 74 fF trim (ratio error 0.16% lower), still place the
  high edge outside the sweep's bracket, so the sine characteristic misfits
  on the fast side. The misfit is carried in ``margin_scatter_pct``.

6 GHz on the divider output
  At fast, 105 C and 1.14 V, code 0 and 0.6 V, with the first mended design
  (VCO swing 0.94 V), the injection pair's 6 GHz current put a third harmonic
  of a third of the divider's swing on its tank. Each output then crossed its
  mean up to three times a cycle, and the buffer would have counted them. The
  band-weighted tail lowered the VCO's swing at code 0 to 0.87 V there, and
  the buffer output now holds three VCO cycles in every divider cycle, which
  the bench checks in every window.

Cost of a shorter bench
  A run within 8 CPU-minutes a corner was sought and not reached. A 10 ns
  run of the locked deck at slow and -40 C (code 5, ngspice ``rusage``)
  needs 3.8 Newton iterations a time point at 1.15 ms each, nearly all of it
  spent loading the 131 PSP transistors of the bias block, both oscillators
  and the buffer. It costs 1.3 CPU-seconds a simulated nanosecond at a
  3.3 ps step and 0.9 at 6.6 ps. Limits of 10 and 13.3 ps gave steps near
  7.3 ps, set by the truncation error, and no further saving. The 0.5 us
  slip watch alone then takes 7.5 to 11 CPU-minutes, and each of the 144
  settling windows needs about 5 ns at least.

  A second round aimed at 9 CPU-minutes a run. Each shortcut was checked on
  code 0 at the slow corner and at slow and -40 C (schematic, 71 fF trim,
  ``ILFD_CODES=0 ILFD_WATCH=0``, the same detunings and windows in each
  pair of runs), against the same run with the whole bias block and buffer.

  .. list-table:: Checks of the shortcuts at code 0
     :header-rows: 1

     * - Shortcut
       - Ratio error moved by
       - Margin moved by
       - cpu_s at slow
       - Kept
     * - bias outputs held at their .op levels
       - +0.035% at slow (free-running run)
       - not run
       - not run
       - no
     * - bias cut to its output branches, their gates held
       - under 0.001% at slow
       - under 0.001% at slow
       - 152 against 170
       - no, the held gates are ideal sources inside the bias block
     * - as above, and the buffer cut to its two input stages
       - +0.022 to +0.025% at slow, +0.01% at slow and -40 C
       - +0.05 to +0.14% at slow (sigma 0.03 to 0.06%), -0.01 to -0.02% at
         slow and -40 C
       - 130
       - no

  Ngspice needs three Newton iterations a time point whatever the
  tolerance (reltol of 1e-3, 3e-3 and 1e-2 gave 3.07, 3.06 and 3.03 on a
  6 ns run), so the cost follows the number of transistors and the
  simulated time. Shorter windows were tried and dropped. At 1.5 settling
  times after the skip and at least 3.5 ns, a window kept fewer than six
  divider edges after the skip and stopped the runs at code 1. At 1.5
  settling times and at least 5 ns, with the first code run once from a
  0.2 V detuning, code 0 at slow gave 0.27 to 0.37% against 0.36 to 0.46%
  from the bench before (the detunings differ, and the sine's misfit moves
  the edge with them), and code 1 at 0.85 V did not settle, which stopped
  the run. The windows and the first code are therefore as before.

  The target of 9 CPU-minutes is out of reach with this measurement. The
  0.5 us slip watch alone needs about 500 ns of the locked deck at 1.3 to
  1.9 CPU-seconds a nanosecond on this machine (631 to 972 cpu_s in the
  runs here), more than 9 minutes, before any of the 144 windows.

Fewer detuned windows, not adopted
  A setting of the bench took 2007 to 2523 CPU-seconds in the CI run of
  commit 9109468 (CI cost). Each code takes 75 to 110 CPU-seconds in the runs
  below, about 15 of them for its free-running run, the first code runs
  twice, and the slip watch takes the rest. A 6 ns locked run (code 3 at
  slow, ngspice ``rusage``) needs 3.06 Newton iterations a time point at
  1.0 ms an iteration, and loading the devices takes 85% of it, so the cost
  follows the simulated time. Halving it was sought by dropping detuned
  windows, since the half width and the centre phase are already shared by
  the three control voltages of a code.

  Five schemes were judged by refitting the windows of nine-window runs, so
  that every scheme sees the same settled phases. The runs are schematic,
  bench ``ilfd`` at commit 95a1003, codes 0, 3, 6, 8, 11, 14 and 15 with
  ``ILFD_WATCH=0``, one for each setting, refitted with ``python3
  bench/ilfd.py refit``. Five windows keep the nominal windows and both
  detunings at 0.6 V only. Seven windows add one detuning at each outer
  control voltage, on the side named. Each cell gives the least margin over
  the points that have a fit, and in brackets the largest move of any point
  from the nine-window fit, both in %.

  .. list-table:: Least margin from fewer windows (schematic, commit 95a1003)
     :header-rows: 1

     * - Windows a code
       - typical
       - slow
       - fast
       - slow, -40 C
       - fast, 105 C, 1.14 V
     * - nine, as the bench
       - 1.92 +- 0.15 (0.61)
       - 0.36 +- 0.07 (0.07)
       - 1.97 +- 0.41 (0.88)
       - 0.61 +- 0.02 (0.12)
       - 1.03 +- 0.04 (0.65)
     * - five
       - 0.90 (1.63)
       - 0.60 (0.22), no fit at code 0 and at 0.85 V of codes 3, 6 and 8
       - 1.97 (7.3)
       - 0.47 (0.42)
       - 0.84 (1.23)
     * - seven, both outer detunings low
       - 1.58 (1.40)
       - 0.41 (0.18), no fit at 0.85 V of codes 3, 6 and 8
       - 1.70 (8.5)
       - 0.48 (0.27)
       - 0.91 (1.53)
     * - seven, both high
       - 1.69 (0.56)
       - 0.60 (0.49)
       - 1.10 (5.4)
       - 0.75 (0.31)
       - 1.37 (1.06)
     * - seven, low at 0.35 V and high at 0.85 V
       - 1.25 (1.18)
       - 0.38 (0.04)
       - 1.05 (8.5)
       - 0.49 (0.30)
       - 0.92 (1.27)
     * - seven, high at 0.35 V and low at 0.85 V
       - 2.17 (0.59)
       - 0.51 (0.24), no fit at 0.85 V of codes 3, 6 and 8
       - 1.98 (8.4)
       - 0.65 (0.21)
       - 1.53 (1.07)

  No scheme keeps the figures. Every one moves some point by 12 to 21 times
  its measurement deviation in the nine-window fit, and the five-window
  scheme and two of the seven-window schemes take the least margin at slow
  and -40 C below 0.5%. The sine characteristic with a shared half width and
  centre phase does not describe the three control voltages of a code to
  within the measurement (reduced chi-square up to 47 at typical), so the fit
  follows whichever windows it is given. At slow the detuned window below
  0.85 V lies beyond the low edge and does not settle at any code, and at
  codes 3, 6 and 8 the nominal window after it does not settle either, so
  fewer windows leave no fit there, and the bench would stop.

  The first code's first pass was also cut to its three nominal windows and
  the two detunings at 0.6 V, keeping the second pass as it is (schematic,
  bench ``ilfd`` at commit 95a1003 with that change, ``ILFD_CODES=0
  ILFD_WATCH=0``). At slow the
  second pass's detunings moved from 0.256, 0.180 and 0.254 V to 0.271,
  0.191 and 0.266 V, and the margins of code 0 from 0.46, 0.40 and 0.36% to
  0.77, 0.59 and 0.60%, with the misfit deviation up from 0.07 to 0.61%. At
  slow and -40 C the nominal window at 0.35 V, now the run's first, did not
  settle, and the run stopped. The first code therefore still runs twice.

  The fit at code 0 at slow rests on the windows nearest the low edge, whose
  phases settle least (0.015 to 0.02 cycle). A change of about 6% in the
  detunings moved its least margin from 0.36 to 0.59%, so the present fit
  does not resolve the margin row at slow (0.5%) to better than about 0.2%.
  At typical and fast the detunings reach their limit of 0.3 V and move the
  phase by only 0.01 to 0.04 cycle, so the fit barely sees the curvature of
  the characteristic. At fast, code 8 and 0.35 V, the run of all 16 codes
  (``ILFD_WATCH=0``, commit 95a1003, 1125 cpu_s) repeats the Results exactly,
  0.69 +- 0.10 (0.18)% with a fitted range of -1.04 to +128.8%. The run of
  seven codes above, whose windows at that code agree with it within 0.007%
  in error and 0.001 cycle in phase but carry other phase deviations, gives
  a range of -6.05 to +20.8% and a margin of 5.70 +- 0.74 (1.29)%. The fast
  margin is therefore not resolved either. The typical run of all 16 codes
  also repeats the Results (1.42 +- 0.11 (0.57)% at code 14 and 0.35 V,
  1039 cpu_s).

  The bench at commit 3ed3e68, which differs from 95a1003 only by the refit
  mode, was run in full at slow, at slow and -40 C and at fast, 105 C and
  1.14 V, on a machine with fewer runs beside it than in Results. It repeats
  every figure of the first table in Results at those settings, with no slip
  in the watch, and the runs of all 16 codes above repeat those at typical
  and fast.

  .. list-table:: CPU of the present bench (schematic)
     :header-rows: 1

     * - Setting
       - Run
       - cpu_s
       - Slip watch
     * - typical
       - commit 95a1003, ``ILFD_WATCH=0``
       - 1039
       - not run
     * - slow
       - commit 3ed3e68
       - 1588
       - 576
     * - fast
       - commit 95a1003, ``ILFD_WATCH=0``
       - 1125
       - not run
     * - slow, -40 C
       - commit 3ed3e68
       - 1752
       - 515
     * - fast, 105 C, 1.14 V
       - commit 3ed3e68
       - 1222
       - 540

  The slip watch is 29 to 44% of a setting, so no choice of windows halves
  the cost. The bench keeps nine windows a code and both passes of the first
  code.

Lock-edge check
  The check mode of ``make ilfd-check`` was run at slow and -40 C on the
  present circuits, one code a run (for example ``ILFD_MODE=check
  ILFD_CODES=8 signoff sim signoff/rudil.toml ilfd --corner slow --at
  temp=-40 --at vdd=1.14 -j 1``). Code 0 ran with the bench's short-window
  variant, which the check uses only for its first fit.

  .. list-table:: Lock edges at slow and -40 C, 0.6 V (schematic)
     :header-rows: 1

     * - Code
       - Edge
       - Fitted
       - Stepped drive
       - cpu_s of the run
     * - 0
       - low
       - -0.81 +- 0.06%
       - not bracketed
       - 1017
     * - 0
       - high
       - +1.55 +- 0.06%
       - between +0.678 and +0.838%
       - 1017
     * - 8
       - low
       - -1.15 +- 0.02%
       - not bracketed
       - 921
     * - 8
       - high
       - +1.22 +- 0.02%
       - between +1.172 and +1.315%
       - 921
     * - 15
       - low
       - -1.16 +- 0.02%
       - not bracketed
       - 806
     * - 15
       - high
       - +1.43 +- 0.02%
       - between +1.268 and +1.389%
       - 806

  At codes 8 and 15 the stepped high edge lies within 0.16% of the fit. At
  code 0 it lies 0.8% inside the fitted one, which is the misfit of the sine
  characteristic on the fast side (Three-point fits near the centre of the
  range), so a fitted margin at slow and -40 C, where the high edge is the
  nearer, can be too large by that much.

  No low edge was bracketed in those runs. The low side of code 8 was run
  again at commit c08e22e, and there the trial at the nominal setting never
  ran. With the divider's vtune held at 0.6 V the check set the VCO's vtune
  from its gain between 0.35 and 0.85 V, which put both trials above 1 V
  (1.043 V inside and 1.2 V outside, clipped), and both held, so the edge was
  reported as not bracketed. The VCO tunes far less above 0.6 V than that
  gain says. Single trials at code 8, built by the bench's own deck at commit
  c08e22e, show both this and where the edge lies. Each ratio error is
  simulated, from the divider's free-running frequency at its vtune (free
  runs at 0, 0.3 and 0.6 V, linear between them).

  .. list-table:: Drive trials at code 8, slow and -40 C, 1.14 V (schematic, commit c08e22e)
     :header-rows: 1

     * - VCO vtune
       - Divider vtune
       - Ratio error
       - Trial
     * - 0.6 V
       - 0.6 V
       - +0.67%
       - held
     * - 0.994 V
       - 0.6 V
       - -0.21%
       - held
     * - 1.2 V
       - 0.6 V
       - -0.30%
       - held
     * - 0.6 V
       - 0.2 V
       - -0.47%
       - held
     * - 0.675 V
       - 0.3 V
       - -0.51%
       - held
     * - 0.6 V
       - 0.1 V
       - -0.69%
       - slips
     * - 0.75 V
       - 0.3 V
       - -0.73%
       - slips
     * - 0.9 V
       - 0.3 V
       - -1.05%
       - slips
     * - 1.14 V
       - 0.1 V
       - -1.67%
       - slips

  From 0.6 to 1.2 V the VCO's vtune moves the error by 0.97% only, while the
  fitted low edge lies 1.8% below the nominal error, so no VCO setting with
  the divider at 0.6 V reaches it. Every held trial settled to within 0.004
  cycle over its last 30 ns, and every slipping one moved by 0.9 cycle or
  more there, so the lock rule itself separates the two cleanly. Two runs
  that first held the nominal setting for 20 ns and then stepped to 0.6 and
  0.1 V (-0.69%) or to 0.75 and 0.3 V (-0.74%) slipped as well, so the edge
  does not depend on whether lock is captured or held. It lies near -0.6%
  whichever vtune is stepped, about 0.5% inside the fitted -1.15%.

  The check now reaches the low edge along a path from the nominal setting
  (Bench), and the trial's decision is tested on synthetic records (a settled
  lock, a phase across a whole cycle, a slip, a beat, slow drifts both ways, a
  stopped divider, and missing or garbled edges).

  .. list-table:: Low lock edges at slow and -40 C, 1.14 V, 0.6 V (schematic, commit 1538531)
     :header-rows: 1

     * - Code
       - Fitted
       - Stepped drive
       - cpu_s of the run
     * - 0
       - -1.43 +- 0.02%
       - between -0.643 and -0.909%
       - 661
     * - 8
       - -1.15 +- 0.02%
       - between -0.458 and -0.623%
       - 674
     * - 15
       - -1.15 +- 0.02%
       - between -0.437 and -0.532%
       - 662

  The runs were ``ILFD_MODE=check ILFD_SIDES=low`` with one code each
  (``signoff sim signoff/rudil.toml ilfd --corner slow --at temp=-40 --at
  vdd=1.14 -j 1``). At every code the trial at the nominal setting held and
  the one at the far end of the path (VCO 1.14 V, divider 0) slipped. The
  stepped low edge lies 0.5 to 0.8% inside the fitted one at all three codes,
  so the sine characteristic misfits on the slow side as well, at every
  code and not only at code 0. At codes 8 and 15 the high edge stays the nearer
  even against the stepped low edge, so their least margins are unchanged.
  Where the low edge is the nearer, as at the slow corner at 105 C
  (Tracking), a fitted margin can be too large by as much.

  The same check was then run at the slow corner (ss, 105 C, 1.14 V) on the
  codes with the least margins there, one code a run (``ILFD_MODE=check
  ILFD_SIDES=low ILFD_CODES=0 signoff sim signoff/rudil.toml ilfd --corner
  slow --at temp=105 --at vdd=1.14 -j 1``, schematic, commit ae74226, 590 to
  608 cpu_s a run).

  .. list-table:: Low edges at the slow corner, 0.6 V (schematic)
     :header-rows: 1

     * - Code
       - Fitted
       - Stepped drive
     * - 0
       - -0.48 +- 0.07%
       - between -0.239 and -0.508%
     * - 1
       - -0.44 +- 0.04%
       - between -0.212 and -0.475%
     * - 6
       - -0.67 +- 0.03%
       - between -0.360 and -0.580%

  Four halvings leave the stepped edge uncertain by 0.11 to 0.13%. At this
  corner the fitted low edges lie inside the stepped brackets or at their
  outer end, so the fit's error is smaller here than at slow and -40 C, but
  the stepped edges allow the low edge to sit up to 0.27% nearer than
  fitted. With the nominal error of code 0 near -0.06%, the margin at code 0
  and 0.6 V lies between about 0.18 and 0.45% by the stepped edge, under the
  0.5% of the margin row either way.

Phase-rate fit, not adopted
  In place of settled windows, a trial bench threw the injection phase off
  its lock point with a 0.5 V pulse of 2.5 ns on the divider's vtune at each
  code and control voltage, and took the ratio error of every following
  divider cycle from the phase it advanced (dphi / (3 + dphi), dphi in VCO
  cycles). In the first-order injection model that error is the lock
  characteristic at the cycle's phase less the free-running error, so the
  fit needs neither a settled phase nor the free-running run. At slow and
  -40 C (schematic, trial bench at a 4 ps step) it took about 1 CPU-minute a
  code. Its margins at code 3 were 0.48, 0.50 and 0.51% at 0.35, 0.6 and
  0.85 V in one run and 0.33, 0.39 and 0.34% when the pulses went the other
  way, against 0.73, 0.74 and 0.82% from the settled fit. The cycle's error
  therefore depends on the path as well as on the phase. At code 0 and
  0.6 V with the 72 fF trim it gave -1.16% to +0.46%, where a sweep of the
  divider's vtune had held lock from -1.0% to +0.63%. With shorter pulses
  and a shorter first settling its margin at code 3 and 0.35 V also grew
  with the step, 0.47, 0.51 and 0.64% at 3, 4 and 6 ps. The bench keeps the
  settled fit.

Margin at the slow corner
  With the 74 fF trim the slow corner (ss, 105 C, 1.14 V) gave a margin of
  0.19 +- 0.25% at code 7 and 0.85 V, and seven points fell short of 0.5%,
  all on the low edge. The VCO swing there is only 0.51 to 0.63 V, so the
  injection is weak and the low edge sits at -0.33 to -0.67%, while the
  divider runs 0.09 to 0.26% slow. At slow and -40 C the divider runs fast
  instead and the high edge is the nearer one, so the trim must split the
  difference between the two. Attempts, all schematic, bench ``ilfd``:

  #. 74 fF (full runs). Slow 0.19% at code 7 and 0.85 V,
     slow and -40 C 0.73% at code 3 and 0.35 V.
  #. 71 fF, codes 6 and 7 at the slow corner (``ILFD_CODES='6 7'
     ILFD_WATCH=0``, 3 code runs). Ratio error +0.005 to +0.030%, margins
     0.57 to 0.68%, least 0.567 +- 0.036% at code 7 and 0.85 V. Codes 3 and
     4 at slow and -40 C (``ILFD_CODES='3 4'``). Ratio error +0.16 to
     +0.43%, margins 0.61 to 0.73%, least 0.610 +- 0.017% at code 3 and
     0.6 V. The trim moves the ratio error by about 0.054% a femtofarad.
     This is the present design. The full runs at every corner have not
     been repeated with it. At typical, fast and fast, 105 C and 1.14 V the
     nearer edge is the low one, so the higher error widens their margins.
     The drift run on codes 3 and 4 at the slow corner, at 0.25 and 0.95 V,
     gives 0.41 to 0.47% to a low edge fitted at -0.40 to -0.47% (Held-code
     drift), so the slow corner is not yet shown to reach 0.5% on every code
     with this trim. The fitted low edge of those codes moved by up to 0.8%
     between runs, which is the misfit of the sine characteristic.

  Full runs with the 71 fF trim (Results) keep eight points under 0.5% at
  slow, on codes 0 to 2 at the low edge and code 6 at 0.85 V (0.4998%), so
  attempt 2 moved the least margin from code 7 to code 0 without meeting the
  row.

  The trim moves the error toward the high edge by 0.054% a femtofarad, so
  the margin gained at slow is lost at slow and -40 C, where the high edge is
  the nearer one. Their least margins add to 0.95%, so no trim gives both
  0.5%. The mend needs a wider lock range at slow, where the VCO swing of
  0.51 to 0.63 V gives the weakest injection.

  3. Stronger injection, the third attempt, on the lock range itself. With
     the long vinj diode (w=0.55u l=2u) on the constant-gm current, the
     injection pair carries 0.36 mA a side at typical, 0.66 mA at slow,
     0.04 mA at slow and -40 C, 0.20 mA at fast and 1.40 mA at fast, 105 C
     and 1.14 V (operating point with the inputs at the supply). All runs
     below are schematic, bench ``ilfd`` with the bias cut to its output
     branches and the short windows tried then (commits e1ca248 and
     2e90050, and in a the buffer cut to its input stages as well), with
     ``ILFD_WATCH=0`` on the single-code runs.

     a. Twice the diode current (xsrcinj w=1.6u) and a 62 fF trim. Code 0
        at slow gave 0.81 to 0.93% and code 6 at slow and -40 C 1.75 to
        1.80%. The pair then carried 2.0 mA a side at slow and 3.7 mA at
        fast, 105 C and 1.14 V, where code 0 lost lock at every control
        voltage (divider swing 0.55 V).
     b. A short diode like the pair (w=0.3u l=0.13u) fed from the vdd/R
        branch (xsrcinj w=0.8u l=2u on amp), 71 fF trim. The pair carries
        1.47, 1.36, 1.33, 1.54 and 1.42 mA a side at typical, slow, slow
        and -40 C, fast and fast, 105 C and 1.14 V. Code 0 at slow gave
        0.23 to 0.37% (error 0.1% lower, low edge about where it was), code
        6 at slow and -40 C 2.5% and code 0 at fast, 105 C and 1.14 V 0.60
        to 0.72%.
     c. As b with a 64 fF trim (commit 719fd49), full runs. The slow corner
        gave 1.06 +- 0.10% (code 1, 0.85 V, low edge, 1912 cpu_s), slow and
        -40 C 2.50 +- 0.12% (code 6, 0.85 V, high edge, 1964 cpu_s) and
        fast, 105 C and 1.14 V 0.89 +- 0.04% (code 12, 0.35 V, low edge,
        1942 cpu_s), each with 16 locked bands and no slip in the watch.
        At typical codes 0 to 3 were out of lock at 0.85 V (ratio error
        +1.14 to +1.19%), and at fast codes 0 and 1 at every control
        voltage (ratio error +1.27 to +1.52%, VCO swing 1.04 to 1.07 V).
        Both runs were stopped there.

  The design is back at the long diode and the 71 fF trim, which locks
  every band at every setting and misses 0.5% at the slow corner only.

  The stronger injection widens the range where it was narrowest, but it
  also moves the free-running error by an amount that depends on the
  corner. Against the 71 fF design the error in c rose by about 0.25% at
  slow, 0.7% at slow and -40 C, 1.2% at typical and 2.3% at fast (at the
  codes run), of which about 0.38% is the trim. The spread of the error over
  the settings stayed near 1.4%, and fast moved past its high edge. Part of the rise is the VCO itself. The higher vinj
  adds gate capacitance at the injection pair, which loads the VCO tank
  through the couplers, and the VCO in the divider bench runs up to 0.54%
  lower at slow and -40 C (0.15 to 0.22% at slow). The VCO's dummy pair
  carries the divider's drain capacitance but not this gate load. A fourth
  attempt would give the dummy pair gates on vinj behind matching couplers,
  so that the bias moves both tanks alike, and then raise the injection.
  The three attempts do not show the row out of reach.

Attempts at the crossed corners
  All runs are schematic, bench ``ilfd`` or a sweep of the same circuit, at
  slow and -40 C unless said.

  #. Oscillator tails from the vdd/R reference, weak pull-ups, 2 kOhm
     varactor feed, 72 fF trim. Codes 8 and 15 out of lock, VCO swing
     0.54 V at code 15 against 0.86 V at code 0, ratio error +0.15% at
     code 0 and +0.89% at code 15.
  #. As 1 with a flat VCO tail of 4.5 mA. Swing 0.82 V at code 15 and locked,
     but at typical code 0 the divider lost lock under a 1.35 V drive.
  #. As 1 with a 500 Ohm shunt across the VCO tank and 6 mA. The swing still
     fell by a quarter from code 0 to code 15, and at code 15 it was 0.49 V.
  #. As 1 with the band-weighted VCO tail. Swing 0.78 V at code 0 and
     0.74 V at code 15, ratio error +0.09% and +0.80%, lock from -1.0% to
     +0.63% at code 0 and from -0.29% or lower to +1.29% at code 15, both at
     0.6 V (divider vtune sweeps held 12 ns a step).
  #. As 4 with a 77 fF trim. Margin 0.30% at code 0 and 0.35 V, the lower
     edge now the nearer one.
  #. As 4 with a 74 fF trim. The full runs gave 0.19% at slow and 0.73% at
     slow and -40 C (Margin at the slow corner, attempt 1).
