Dividers and detector
=====================

The feedback path turns the divider's 2.0 GHz tank voltage into CMOS clocks
(c2c), divides them by 2 and 5 in TSPC dividers (div2, div5) and compares the
result with the 200 MHz reference in a tristate phase-frequency detector (pfd).
div2 also makes the two 100 MHz logic clocks.

CML-to-CMOS buffer
------------------

Each tank node reaches a self-biased inverter (NMOS 1.5u, PMOS 3u) through a
54 fF cap_cmim, and a 21 kOhm rppd from output to input holds the inverter at
its trip point, so the buffer needs no bias current. The second stage is a copy
of the first, so it adds no duty offset. A weak cross-coupled pair at a fifth of
the second stage pulls the phases into opposition, and NAND gates on en (stacked
NMOS 3u, PMOS 3u) drive out and outb. out rises when inp rises through the
common mode, and outb must carry a load matched to out. With en low, footers
(NMOS 6u) under both stages cut the self-bias current, small PMOS devices pull
the first-stage outputs to vdd, and both outputs are parked high.

Divide-by-2
-----------

div2 is the nine-transistor TSPC flip-flop with its inverting output fed back,
followed by two static inverters that give q and qb (qb lags by one inverter).
The 1 um devices (0.5 um for the input NMOS) give a margin of about two on the
2.05 GHz input at slow, and the cell divides down to 100 MHz at slow, where
leakage is largest.

Divide-by-5
-----------

div5 is a three-stage shift register of TSPC flip-flops whose first stage
samples nor(b, c), merged into its input stage as three series PMOS of 2 um. The
ring runs through five states (a, b, c = 000, 100, 110, 011, 001), and each
unused state enters the ring within two clocks, so the counter cannot lock up
(a scratch run from each of the eight states divided by five from the first
clocks). q is the inverse of a, high for three input clocks in five.

Phase-frequency detector
------------------------

Two sg13g2_dfrbp_1 flip-flops with D tied high are set by ref and fb and cleared
together by a sg13g2_a21oi_1 of both outputs through an inverter, a
sg13g2_dlygate4sd1_1 and five more inverters. Each output is gated by a
sg13g2_nor2_2 of Q_N and the fifth inverter of the chain, which ends both pulses
together about 300 ps after the later edge at typical, long enough for the
pump's switch charges to cancel, while the sixth inverter clears the flip-flops.
An inverter and an always-on pass gate of equal delay, then a sg13g2_inv_2 and a
sg13g2_inv_4, give up, upb, dn and dnb with complementary edges within a few
picoseconds.

hold clears both flip-flops at once through the reset of a third
sg13g2_dfrbp_1, clocked by the inverted reference, and is released on the next
falling edge of ref, because a release between a reference edge and its feedback
edge would start the loop with a long pulse of the wrong sign.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Function
   * - c2c
     - inp, inn
     - divider tank nodes, AC coupled, any common mode
   * - c2c
     - out, outb
     - 2.0 GHz CMOS clock and its complement
   * - c2c
     - en
     - enable, low parks both outputs high and stops the bias current
   * - div2
     - ck, q, qb
     - input, half-rate output and its complement
   * - div5
     - ck, q
     - input, fifth-rate output
   * - pfd
     - ref, fb
     - 200 MHz reference, feedback from div5, CMOS
   * - pfd
     - hold
     - high clears both flip-flops, released on a falling edge of ref
   * - pfd
     - up, upb, dn, dnb
     - pump drives and their complements, about 20 fF of load each

Bench
-----

Bench ``dividers`` (``bench/dividers.sp``) drives c2c from a 0.8 V peak
differential 2.0 GHz sine through 100 Ohm a side. out is loaded by two
sg13g2_inv_2 and div2, outb by the same, fb by a second div2 and each detector
output by a sg13g2_inv_8, with hold low. The deck adds no estimated wire load.
The TSPC nodes float in DC, so the transient starts from rest (uic), every block
is measured after 10 ns, and power is each block's supply from 20 to 40 ns.

Results
-------

Schematic, ``signoff sim signoff/rudil.toml dividers``, on the circuits and
bench of commit 043f4f6, which the present ones equal.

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
widths keep the pump out of its dead zone.

.. list-table:: c2c alone (scratch transients, schematic, no mismatch)
   :header-rows: 1

   * - Figure
     - slow
     - typical
     - fast
   * - supply current, enabled at 2 GHz, driving dcc at code 32
     - 238 uA
     - 268 uA
     - 307 uA
   * - supply current 25 to 30 ns after en falls, drive running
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

The input capacitance comes from the first harmonic of the input current from a
50 Ohm source. The buffer toggles from 0.2 V to at least 1.0 V of peak
differential input at each corner.

Design notes
------------

Detector on-time
   An on-time of about 80 ps left a dead zone in the pump bench, and 185 ps gave
   25.5 ps of static phase error, because the switch charges do not cancel in so
   short a pulse. The sg13g2_dlygate4sd1_1 sets 311 ps at typical.

Detector width difference
   Gating the outputs with NAND gates on Q read a 100 ps offset as 118 ps,
   because the NAND's Miller charge moved the Q edge with the phase. A lightly
   loaded NOR2 on Q_N, fed from a later tap of the chain, reads it as 101 to
   102 ps.

Buffer latch and trip point
   A NAND second stage with a full-size latch held its state against 0.2 V
   inputs at slow, and the NAND's trip point moved the duty by 3% with
   amplitude. The second stage is now a copy of the first and the latch a fifth
   of it.

Buffer current when disabled
   The self-biased inverters drew about 0.18 mA at typical with en low, and
   footers on the first stage alone left the latch near its trip point, so both
   stages have footers and the first has pull-ups.

Divide-by-5 with two output pulses
   The first div5's output rose twice in each five-state cycle, so it divided by
   2.5.
   The shift register with one NOR was the smallest form with one contiguous
   output pulse among all single-gate next-state functions.
