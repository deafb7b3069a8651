Held-code drift
===============

The band search picks a code at one temperature and the loop then holds it
while the die warms or cools. On that code the VCO must still reach 6.0 GHz
with vtune inside 0.25 to 0.95 V, and the divide-by-3 must keep lock over
that range. The loop's own side of the run, with the model placed at both
ends of the range, is described in Loop model, Held-code drift.

VCO
---

Bench ``vco`` was run at each sign-off process corner at -40 C and at
105 C, with ``VCO_LEVELS='0.25 0.35 0.45 0.55 0.65 0.75 0.85 0.95'`` (for
example ``signoff sim signoff/rudil.toml vco --corner typical --at temp=-40
-j 1``, schematic). ``python3 bench/vco.py drift FIRST SECOND`` reads the
two tuning tables. For every code that reaches 6.0 GHz inside the lock
window (0.35 to 0.85 V) at the first temperature, it finds by linear
interpolation the vtune that gives 6.0 GHz on the same code at the second.
The bench itself stops after writing its tuning table at these levels,
because its own figures need a level at 0.6 V, so only the tables are used.

.. list-table:: Held code at 6.0 GHz (schematic, bench ``vco`` drift runs)
   :header-rows: 1

   * - Corner
     - Code
     - vtune at -40 C
     - vtune at 105 C
   * - typical
     - 6
     - 0.292 V
     - 0.379 V
   * - typical
     - 7
     - 0.607 V
     - 0.702 V
   * - slow
     - 3
     - 0.420 V
     - 0.539 V
   * - slow
     - 4
     - 0.663 V
     - 0.804 V
   * - fast
     - 10
     - 0.331 V
     - 0.364 V
   * - fast
     - 11
     - 0.655 V
     - 0.698 V

The table lists every code that holds 6.0 GHz inside the window (0.35 to
0.85 V) at one end of the range, and its vtune stays inside 0.25 to 0.95 V
at the other end. Code 6 at typical reaches 6.0 GHz inside the window at
105 C only. At fixed vtune the VCO slows
by 15 to 20 MHz from -40 C to 105 C at typical and by 18 to 23 MHz at slow,
so the loop moves vtune up by 0.09 to 0.10 V at typical, by 0.12 to
0.14 V at slow and by 0.03 to 0.04 V at fast as the die warms.

A code locked at a window edge is the harder case, because the gain falls
toward both ends of the tuning curve. The same two tables, read at the
frequency that each code gives at the edge and interpolated linearly, give
the following.

.. list-table:: Held code locked at a window edge
   :header-rows: 1

   * - Corner
     - Locked at
     - vtune at the other end
   * - typical
     - 0.85 V at -40 C
     - above 0.95 V (codes 6 to 10)
   * - typical
     - 0.35 V at 105 C
     - 0.262 to 0.264 V
   * - slow
     - 0.85 V at -40 C
     - above 0.95 V (codes 3 to 6)
   * - slow
     - 0.35 V at 105 C
     - below 0.25 V (codes 1 to 4)
   * - fast
     - 0.85 V at -40 C
     - 0.879 to 0.894 V
   * - fast
     - 0.35 V at 105 C
     - 0.313 to 0.321 V

At fast every edge case stays inside 0.25 to 0.95 V. A code locked at the
high edge of the window at -40 C cannot hold 6.0 GHz at 105 C within 0.25
to 0.95 V at typical and slow, and at slow the
low edge fails the same way in the other direction. The requirement is not
met for the edge case. The cause is the VCO's drift of about 0.3% over the
temperature range against a gain of only 120 to 150 MHz/V between 0.85 and
0.95 V. Either a smaller temperature drift of the tank or a narrower lock
window for the band search (about 0.4 to 0.75 V at slow, read from the
same tables) would close it.

Divider
-------

Bench ``ilfd`` was run on the codes that hold 6.0 GHz at each corner with
``ILFD_VOLTAGES='0.25 0.95' ILFD_WATCH=0`` (for example ``ILFD_CODES='7'
... signoff sim signoff/rudil.toml ilfd --corner typical --at temp=27 --at
vdd=1.2 -j 1``, schematic, with the present 71 fF trim). Both vtunes sit at
each end of the range in turn, as they do when the loop holds the code.

.. list-table:: Divider on the held code at 0.25 and 0.95 V
   :header-rows: 1

   * - Corner
     - Code
     - Locked
     - Ratio error
     - Margin at 0.25 V
     - Margin at 0.95 V
     - cpu_s
   * - typical
     - 7
     - yes
     - +0.21 to +0.24%
     - 3.91 +- 0.60%
     - 4.07 +- 0.60%
     - 208
   * - slow
     - 3, 4
     - yes
     - -0.02 to +0.02%
     - 0.47, 0.43 +- 0.07%
     - 0.45, 0.41 +- 0.08%
     - 326
   * - fast
     - 11
     - yes
     - -0.18 to -0.10%
     - 2.02 +- 0.19%
     - 2.32 +- 0.19%
     - 183

The divider keeps lock on the held code over 0.25 to 0.95 V at the three
corners. Its ratio error moves by less than 0.08% over the range, because
both tanks tune with the same bank and varactors. At slow the fitted low
edge on codes 3 and 4 lies at -0.40 to -0.47%, nearer than the fits of the
full slow run placed it on those codes, so the slow margins carry the same
uncertainty as the fit itself (Divide-by-3 injection-locked divider, Design
notes).

Mend for a code locked at a window edge
---------------------------------------

The window comparators' taps are shares of vdd (7/24 and 17/24, that is 14/48
and 34/48), so at slow (1.14 V) the window is 0.333 to 0.807 V and the cold end
of a code locked at its low edge falls to 0.216 V. Narrowing the window moves
both edge cases inward, but it also shrinks the overlap of adjacent bands inside
the window, which the specification requires to be at least 25% of a step.

The study below reads the same drift tables with ``python3
model/window_study.py LOW HIGH VDD COLD HOT OWN``, where LOW and HIGH are the
taps as shares of vdd and COLD, HOT and OWN are tuning tables at -40 C, 105 C
and the corner's own temperature (typical from the ``vco`` bench at typical,
levels 0.35 to 0.85 V, schematic). For each corner it takes every code and
vtune inside the window that gives 5.85 to 6.15 GHz at one end of the
temperature range, and finds the vtune that holds that frequency on the same
code at the other end. The overlap is taken inside the window at the corner's
own temperature. Every frequency from 5.85 to 6.15 GHz was reached by some code
inside the window at both ends of the temperature range in every case listed.
A smaller tank drift is modelled by moving each code's curve only that share of
the way from its table at one end to its table at the other, and the cut is the
least share, found to 0.5%, that keeps both edge cases inside 0.25 to 0.95 V.

.. list-table:: Held code at a window edge against the taps (vco drift tables, schematic)
   :header-rows: 1

   * - Taps (share of vdd)
     - Corner
     - Window
     - vtune at the other end
     - Least overlap
     - Drift cut needed
   * - 14/48, 34/48 (present)
     - typical
     - 0.350 to 0.850 V
     - 0.262 to 0.959 V
     - 50%
     - 9.0%
   * - 14/48, 34/48 (present)
     - slow
     - 0.333 to 0.807 V
     - 0.216 to 0.978 V
     - 41%
     - 34.4%
   * - 14/48, 34/48 (present)
     - fast
     - 0.368 to 0.893 V
     - 0.329 to 0.934 V
     - 59%
     - none
   * - 15/48, 33/48
     - typical
     - 0.375 to 0.825 V
     - 0.285 to 0.934 V
     - 36%
     - none
   * - 15/48, 33/48
     - slow
     - 0.356 to 0.784 V
     - 0.237 to 0.951 V
     - 29%
     - 13.3%
   * - 15/48, 33/48
     - fast
     - 0.394 to 0.866 V
     - 0.353 to 0.909 V
     - 45%
     - none
   * - 16/48, 33/48
     - slow
     - 0.380 to 0.784 V
     - 0.260 to 0.949 V
     - 23%
     - 0.4%

No pair of taps meets both requirements at slow. Taps that keep the cold end of
the low edge above 0.25 V leave less than 25% of overlap (16/48 and 33/48 give
23%), because the slow tank drifts by about two thirds of a band step over the
temperature range at a gain near 120 MHz/V at the window's ends. The mend
therefore has two parts: taps at 15/48 and 33/48 of vdd (0.375 and 0.825 V at
1.2 V), which meet the drift range at typical and fast and keep at least 29% of
overlap at every corner, and a tank whose temperature drift at slow is at least
13.3% smaller. With the present taps the drift would have to fall by 34.4%.

The model was run with the window of the proposed taps, scaled from the taps
that the model bench measured at each corner (parameters of the model bench at
commit e9869dd, schematic). The logic's lock run in Icarus (``bench/logic.py
lock``) declared lock at 195, 200 and 205 MHz at the three corners on the same
bands and at the same vtune as with the present taps, so every target still
finds a code inside the narrower window. The bandwidth over the operating points
inside the narrower window is 4.01 to 5.33 MHz at typical, 4.62 to 5.63 MHz at
slow and 3.46 to 4.42 MHz at fast, with peaking of at most 1.15 dB (model).

.. list-table:: Changes for the mend
   :header-rows: 1

   * - File
     - Change
   * - ``analog/lpf.spice``
     - reference divider as 15, 9, 9 and 15 parts of 48 (xdiv1 and xdiv4 l=112.5u, xdiv2 and xdiv3 l=67.5u), the same 360 um and 6 uA
   * - ``bench/vco.py``
     - the window for fmin, fmax and the overlap taken as 15/48 and 33/48 of the corner's vdd
   * - ``bench/pump.py``
     - ``TAPS`` at 15/48 and 33/48 and the lock points at the new window edges
   * - VCO tank
     - temperature drift at slow cut by at least 13.3% (not designed)
   * - ``model/typical.json``
     - regenerated by ``make model-params`` once the taps change, since the model reads the measured taps

The logic reads the window only through vlow and vhigh, and the model and the
logic bench take the taps from the model bench's measurement, so neither needs
a constant changed. None of these changes is made yet.
