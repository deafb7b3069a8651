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
