Held-code drift
===============

The band search picks a code at one temperature and the loop then holds it while
the die warms or cools. On that code the VCO must still reach 6.0 GHz with vtune
inside 0.25 to 0.95 V, and the divide-by-3 must keep lock over that range. The
loop's side of the run, with the model placed at both ends of the range, is in
Loop model.

VCO
---

Bench ``vco`` ran at each sign-off process corner at -40 C and at 105 C with
``VCO_LEVELS='0.25 0.35 0.45 0.55 0.65 0.75 0.85 0.95'`` (for example ``signoff
sim signoff/rudil.toml vco --corner typical --at temp=-40 -j 1``, schematic, the
present VCO of commit 0863081). At these levels the bench stops after writing its
tuning table, because its own figures need a level at 0.6 V, so only the tables
are used. ``python3 bench/vco.py drift FIRST SECOND`` takes every code that
reaches 6.0 GHz inside the window (0.35 to 0.85 V) at the first temperature and
finds, by linear interpolation, the vtune that gives 6.0 GHz on the same code at
the second.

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

Every code that holds 6.0 GHz inside the window at one end of the range keeps
its vtune inside 0.25 to 0.95 V at the other (code 6 at typical reaches 6.0 GHz
inside the window at 105 C only). At fixed vtune the VCO slows by 15 to 20 MHz
from -40 C to 105 C at typical and by 18 to 23 MHz at slow, so the loop moves
vtune up by 0.09 to 0.10 V at typical, 0.12 to 0.14 V at slow and 0.03 to
0.04 V at fast as the die warms.

A code locked at a window edge is the harder case, because the gain falls toward
both ends of the tuning curve. The same tables, read at the frequency that each
code gives at the edge, give the following.

.. list-table:: Held code locked at a window edge (same runs)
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

The requirement is not met for a code locked at a window edge. At fast every edge
case stays inside 0.25 to 0.95 V. At typical and slow a code locked at the high
edge at -40 C cannot hold 6.0 GHz at 105 C, and at slow the low edge fails the
same way in the other direction. The VCO drifts by about 0.3% over the
temperature range, against a gain of only 120 to 150 MHz/V between 0.85 and
0.95 V. The fix studied for it is in Design notes.

Divider
-------

Bench ``ilfd`` ran on the codes that hold 6.0 GHz at each corner with
``ILFD_VOLTAGES='0.25 0.95' ILFD_WATCH=0`` (for example ``ILFD_CODES='7' signoff
sim signoff/rudil.toml ilfd --corner typical --at temp=27 --at vdd=1.2 -j 1``,
schematic, on the circuits and fitted bench of commit 626f1ea, whose divider
with its 71 fF trim the present one equals). Both vtunes sit at each end of the range in turn, as they do when the
loop holds the code.

.. list-table:: Divider on the held code at 0.25 and 0.95 V (fitted margins)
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
corners, and its ratio error moves by less than 0.08% over the range, because
both tanks tune with the same bank and varactors. The margins are those of the
fitted lock characteristic and carry its uncertainty (Divide-by-3
injection-locked divider, Design notes, Lock-edge check). The holding bench
that replaced the fit steps vtune through 0.35, 0.6 and 0.85 V only and takes
no ``ILFD_VOLTAGES``, so these runs were not repeated with it. At slow the fitted low edge on codes 3 and 4 lies at
-0.40 to -0.47%, short of the 0.5% that the margin row asks.

Design notes
------------

Window-edge case
   A code locked at a window edge at one end of the temperature range needs
   vtune outside 0.25 to 0.95 V at the other end at typical and slow (VCO). The
   cause is the slow tank's drift of about two thirds of a band step over the
   temperature range at a gain near 120 MHz/V at the window's ends. The window
   taps are shares of vdd (14/48 and 34/48), so at slow (1.14 V) the window is
   0.333 to 0.807 V.

   ``python3 model/window_study.py LOW HIGH VDD COLD HOT OWN`` (commit 7f15315)
   reads the drift tables for a pair of taps. For each corner it takes every
   code and vtune inside the window that gives 5.85 to 6.15 GHz at one end of the
   temperature range, finds the vtune that holds that frequency at the other,
   and takes the overlap of adjacent bands inside the window at the corner's own
   temperature. A smaller tank drift is modelled by moving each code's curve only
   that share of the way from one end's table to the other's, and the cut needed
   is the least share, to 0.5%, that keeps both edge cases inside 0.25 to
   0.95 V.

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

   No pair of taps meets both requirements at slow, because taps that keep the
   cold end of the low edge above 0.25 V leave less than the specification's 25%
   of overlap. The proposed fix has two parts: taps at 15/48 and 33/48 of vdd,
   which meet the drift range at typical and fast with at least 29% of overlap
   at every corner, and a tank whose temperature drift at slow is at least 13.3%
   smaller. With the model bench's parameters of commit e9869dd scaled to those
   taps, the logic's lock run in Icarus locked at 195, 200 and 205 MHz at the
   three corners on the same bands and vtune as with the present taps, with 3.46
   to 5.63 MHz of bandwidth and at most 1.15 dB of peaking inside the narrower
   window (model). Neither part is made. The taps would change analog/lpf.spice
   (a divider of 15, 9, 9 and 15 parts of 48), the windows in bench/vco.py and
   bench/pump.py and, through ``make model-params``, model/typical.json. The
   tank's drift is not designed.
