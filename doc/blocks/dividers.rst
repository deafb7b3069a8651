Dividers and detector
=====================

The feedback path turns the differential 2.0 GHz tank voltage of the
injection-locked divider into CMOS clocks, divides it by 10 and compares it with
the 200 MHz reference. It has four cells: the CML-to-CMOS buffer (c2c), a TSPC
divide-by-2 (div2), a TSPC divide-by-5 (div5) and a tristate phase-frequency
detector (pfd). div2 also makes the two 100 MHz logic clocks from the reference
and the feedback.

CML-to-CMOS buffer
------------------

Each tank node reaches a self-biased inverter (NMOS 1.5u, PMOS 3u) through a
54 fF cap_cmim, and a 21 kOhm rppd from output to input holds the inverter at
its own trip point, so the buffer needs no bias current and no reference. The
second stage is a copy of the first, so it trips at the same level and adds no
duty offset of its own. A weak cross-coupled inverter pair at a fifth of the
second stage pulls the two phases into opposition, and output NAND gates on en
(stacked NMOS 3u, PMOS 3u) drive out and outb. out takes its phase from inn
through three inversions, so out rises when inp rises through the common mode.
outb must carry a load matched to out.

With en low, footers (NMOS 6u) under both inverter stages cut the self-bias
current, minimum PMOS devices pull the first-stage outputs to vdd, the latch
holds one side and both outputs are parked high.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - inp, inn
     - divider tank nodes, AC coupled, any common mode
   * - out, outb
     - 2.0 GHz CMOS clock and its complement
   * - en
     - enable, low parks both outputs high and stops the bias current

Divide-by-2
-----------

div2 (ports ck, q, qb) is the nine-transistor TSPC flip-flop with its inverting
output fed back as data, followed by two static inverters that give q and qb.
qb lags q by one inverter. The flip-flop devices are 1 um (0.5 um for the input
NMOS), which gives a margin of about two on the 2.05 GHz input at slow. The
stored node is dynamic for half an input period, and the cell divides down to
100 MHz of input at slow, where leakage is largest.

Divide-by-5
-----------

div5 (ports ck, q) is a three-stage shift register of TSPC flip-flops in which
the first stage samples nor(b, c), merged into its input stage as three series
PMOS of 2 um. The ring runs through five states (a, b, c = 000, 100, 110, 011,
001), and each of the three unused states enters the ring within two clocks, so
the counter cannot lock up. q is the static inverse of a, high for three input
clocks in five. Each of the eight start states was forced with .ic in a scratch
run, and every one divided by five from the first clocks.

Phase-frequency detector
------------------------

Two sg13g2_dfrbp_1 flip-flops with D tied high are set by ref and fb and cleared
together. The clear comes from a sg13g2_a21oi_1 of both outputs through an
inverter, a sg13g2_dlygate4sd1_1 and five more inverters. Each output is gated by
a sg13g2_nor2_2 of Q_N and the fifth inverter of the reset chain, which ends both
pulses together about 300 ps after the later edge at typical, while the sixth
inverter clears the flip-flops. The pump's switch charges cancel in a pulse of
that length. Each gated signal drives an inverter and an always-on pass gate of
the same delay, then a sg13g2_inv_2 and a sg13g2_inv_4, which gives up, upb, dn
and dnb with complementary edges within a few picoseconds.

hold keeps both flip-flops cleared. It acts at once through the reset input of a
third sg13g2_dfrbp_1, clocked by the inverted reference, and is released on the
next falling edge of ref, because a release between a reference edge and its
feedback edge would start the loop with a long pulse of the wrong sign.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - ref
     - 200 MHz reference, CMOS
   * - fb
     - feedback from div5, CMOS
   * - hold
     - high clears both flip-flops, released on a falling edge of ref
   * - up, upb
     - pump up drive and its complement, about 20 fF of load
   * - dn, dnb
     - pump down drive and its complement, about 20 fF of load

Bench
-----

Bench ``dividers`` (bench/dividers.sp, a deck with its measures in a control
section) drives c2c from a 0.8 V peak differential sine at 2.0 GHz through
100 Ohm a side. out is loaded by two sg13g2_inv_2 and div2, outb by the same, fb
by a second div2 and each detector output by a sg13g2_inv_8 for the pump's
switch drivers, with hold tied low. The deck adds no estimated wire load, and
junction areas come from the models. The TSPC nodes float in DC, so the transient
starts from rest (uic) as a power-up, and every block is measured after 10 ns.
Power is the average of each block's own supply from 20 to 40 ns.

Results
-------

Schematic, bench ``dividers`` (``signoff sim signoff/rudil.toml dividers``), on
the circuits and bench of commit 043f4f6, which the present ones equal. Slow is
1.14 V and 105 C, fast 1.26 V and -40 C.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - typical
     - fast
   * - c2c duty cycle of out (%)
     - 47.3
     - 48.6
     - 49.4
   * - c2c delay, input crossing to out (ps)
     - 201
     - 148
     - 107
   * - c2c outb fall minus out rise (ps)
     - -14.0
     - -7.7
     - -2.7
   * - c2c power (mW)
     - 0.34
     - 0.40
     - 0.48
   * - div2, div5 and the div2 on fb (MHz)
     - 1000, 200, 100
     - 1000, 200, 100
     - 1000, 200, 100
   * - div2 and div5 power (mW)
     - 0.061, 0.031
     - 0.070, 0.035
     - 0.081, 0.040
   * - div5 duty cycle (%)
     - 61.2
     - 60.8
     - 60.6
   * - pfd up and dn width in phase (ps)
     - 438, 438
     - 311, 311
     - 229, 228
   * - pfd up and dn width, fb 100 ps late (ps)
     - 538, 436
     - 412, 310
     - 329, 228
   * - pfd up minus dn, fb 100 ps late (ps)
     - 101.9
     - 101.7
     - 101.1
   * - pfd upb fall minus up rise (ps)
     - -2.5
     - -2.2
     - -0.1
   * - pfd power at 200 MHz (mW)
     - 0.120
     - 0.138
     - 0.158

The 100 ps offset is read back within 2 ps at every corner, and the in-phase
widths are the overlap that keeps the pump out of its dead zone. The duty of out
is taken up by the duty corrector.

Scratch transients of c2c alone (schematic, no mismatch, at the same corners)
give the following. The supply current was taken driving dcc at code 32, with
the 0.8 V drive still running after en falls, and the input capacitance from
the first harmonic of the input current from a 50 Ohm source. In the same runs
the buffer toggles from 0.2 V to at least 1.0 V of peak differential input at
all three corners.

.. list-table::
   :header-rows: 1

   * - c2c figure
     - slow
     - typical
     - fast
   * - supply current, enabled at 2 GHz
     - 238 uA
     - 268 uA
     - 307 uA
   * - supply current 25 to 30 ns after en falls
     - 30 nA
     - 23 nA
     - 18 nA
   * - input capacitance a side, 0.3 V peak differential
     - 6.0 fF
     - 6.4 fF
     - 8.4 fF
   * - input capacitance a side, 1.0 V peak differential
     - 6.7 fF
     - 7.8 fF
     - 9.1 fF

Design notes
------------

Detector on-time
   The first detector held up and down on together for about 80 ps, short of
   full swing, and the pump bench found a dead zone. A second version held them
   for 185 ps at typical, and the pump bench gave 25.5 ps of static phase error,
   because the pump's switch charges do not cancel in so short a pulse. The
   sg13g2_dlygate4sd1_1 in the reset chain sets the on-time, 311 ps at typical
   (Results).

Detector width difference
   up and dn taken straight from the flip-flops overlapped 370 ps at typical and
   510 ps at slow, set by the flip-flop's reset-to-Q time. Gating with the reset
   signal through NAND gates on Q shortened the pulse but read a 100 ps offset as
   118 ps, because the NAND also loaded Q and its Miller charge moved the Q edge
   with the phase. With a lightly loaded NOR2 on Q_N, fed from a later tap of
   the reset chain, a 100 ps offset reads as 101 to 102 ps (Results).

Buffer latch and trip point
   The first c2c had a NAND second stage with a full-size latch. The latch held
   its state against 0.2 V inputs at slow, and the NAND's trip point differed
   from the self-biased level, which moved the duty by 3% with amplitude. The
   second stage is now a copy of the first, the latch is a fifth of it, and
   parking moved to the output stage.

Buffer current when disabled
   The self-biased inverters drew about 0.18 mA at typical with en low. Footers
   on the first stage alone left its outputs about 70 mV below vdd, which kept
   the second-stage PMOS on enough to hold the latch near its trip point, so
   both stages have footers and the first-stage outputs have pull-ups.

Divide-by-5 with two output pulses
   The first div5 took its next states from NAND gates in every flip-flop. It ran
   through five states, but its output had two rising edges in each cycle, so it
   divided by 2.5. The shift register with one NOR was the smallest form with
   one contiguous output pulse in a search over all single-gate next-state
   functions.
