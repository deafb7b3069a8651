Dividers and detector
=====================

The feedback path turns the differential 2.0 GHz tank voltage of the injection-locked divider into CMOS
clocks, divides it by 10 and compares it with the 200 MHz reference. It has four cells: the CML-to-CMOS
buffer (c2c), a TSPC divide-by-2 (div2), a TSPC divide-by-5 (div5) and a tristate phase-frequency
detector (pfd). Figures below are from the schematic, with junction areas from the models and no wire
load, unless a line says otherwise.

CML-to-CMOS buffer
------------------

Each tank node reaches a self-biased inverter through a 54 fF cap_cmim (6 um x 6 um). A 21 kOhm rppd
from output to input holds the inverter at its own trip point, so the buffer needs no bias current and no
reference. The first stage (nmos 1.5 um, pmos 3 um) is copied as the second stage, which then also trips
at the self-biased level and adds no duty offset of its own. A weak cross-coupled inverter pair between
the two second-stage outputs pulls the phases into opposition. It is kept at a fifth of the second stage,
because a stronger latch has hysteresis that small inputs cannot overcome. The output stages are NAND
gates on en (nmos 3 um stacked, pmos 3 um), so en low parks out and outb high.

en also drives a footer (nmos 6 um) under the nmos of each inverter of the first two stages, and a
minimum pmos on each first-stage output. With en low the self-bias current stops, the first-stage outputs
are pulled to vdd, the second stage turns off and the latch holds one side, so the parked buffer draws
only leakage. The second stage carries the same footers as the first, so the two stages still trip at
the same level.

================================ ======== ======== ========
c2c supply current               Slow     Typical  Fast
================================ ======== ======== ========
enabled, 2 GHz                   238 uA   268 uA   307 uA
en low, 25 to 30 ns after it     30 nA    23 nA    18 nA
================================ ======== ======== ========

These currents come from a scratch transient of c2c alone (schematic, no mismatch, the corners of the
specification's limits) driving dcc at code 32, with the 0.8 V peak differential drive still running
after en falls. The first-cut buffer drew 157 uA (slow), 178 uA (typical) and 209 uA (fast) in the same
run. The parked dcc holds out below 1 uV and outb at vdd at every corner.

out takes its phase from inn through three inversions, so out rises when inp rises through the common
mode. outb is the complementary phase and must carry a load matched to out.

============== =========================================== =====================
Port           Function                                    Level
============== =========================================== =====================
inp, inn       tank nodes, AC coupled                      any common mode
out, outb      2.0 GHz CMOS clock and its complement       0 to vdd
en             enable, low parks both outputs high and     CMOS
               stops the bias current
============== =========================================== =====================

The input capacitance seen by the tank is the coupling capacitor in series with the inverter gate and
its Miller part. It was taken from the first harmonic of the input current in a scratch transient at
2 GHz (50 Ohm source, schematic, no mismatch, the corners of the specification's limits), and is about
7 fF per side. The footers lowered it by 0.1 to 0.5 fF.

======================= ============= ============= =============
Input capacitance       slow          typical       fast
======================= ============= ============= =============
0.3 V peak differential 6.0 fF        6.4 fF        8.4 fF
1.0 V peak differential 6.7 fF        7.8 fF        9.1 fF
======================= ============= ============= =============

In the same runs the buffer toggles from 0.2 V to at least 1.0 V of peak differential input at all three
corners. The first-cut buffer stopped at 0.2 V at the slow corner.

Divide-by-2
-----------

div2 is the nine-transistor TSPC flip-flop with its inverting output fed back as data, followed by two
static inverters that give q and qb. The flip-flop devices are 1 um (0.5 um for the input nmos), which
gives a margin of about two to the 2.05 GHz slow-corner requirement. The stored node is dynamic for
half an input period, and the cell was checked down to 100 MHz input at the slow corner, where leakage
is largest. qb lags q by one inverter.

Divide-by-5
-----------

div5 is a three-stage shift register of TSPC flip-flops in which the first stage samples nor(b, c).
The ring runs through five states (a, b, c = 000, 100, 110, 011, 001), and each of the three unused
states (010, 101, 111) enters the ring within two clocks, so the counter cannot lock up. The NOR is
merged into the first flip-flop's input stage (three series pmos of 2 um). The TSPC flip-flop inverts,
so static inverters after a and b restore the polarities, and q is the inverse of a, high for three input
clocks in five. Each of the eight start states was forced with .ic in a scratch run, and all divided by
five from the first clocks.

Phase-frequency detector
------------------------

Two sg13g2_dfrbp_1 flip-flops with D tied high are set by ref and fb and cleared together. The clear
comes from a sg13g2_a21oi_1 of both outputs and held, through an inverter, a sg13g2_dlygate4sd1_1 and
five more inverters. The outputs are gated by a NOR of Q_N and the fifth inverter of the reset chain,
which ends both pulses together about 300 ps after the later edge at typical, while the sixth inverter
clears the flip-flops. The pump's switch charges cancel in a pulse of that length (Bias, charge pump,
loop filter and window comparators, section Charge pump). Each gated signal drives an inverter and an
always-on pass gate of the same delay, then a sg13g2_inv_2 and a sg13g2_inv_4, which gives up, upb, dn and
dnb with complementary edges within a few picoseconds.

hold keeps both flip-flops cleared. It acts at once through the reset input of a third sg13g2_dfrbp_1,
clocked by the inverted reference, and is released on the next falling edge of ref. A release between a
reference edge and its feedback edge would otherwise start the loop with a long pulse of the wrong sign.

============== ======================================================= ===========================
Port           Function                                                Level
============== ======================================================= ===========================
ref            200 MHz reference                                        CMOS
fb             feedback from div5                                       CMOS
hold           high clears both flip-flops, released on a falling ref   CMOS
up, upb        pump up drive and its complement                         0 to vdd, about 20 fF load
dn, dnb        pump down drive and its complement                       0 to vdd, about 20 fF load
============== ======================================================= ===========================

Measured figures
----------------

All rows are from bench dividers (signoff sim, schematic, hold tied low) at the named corner, with the
c2c footers and the detector's hold input in place. The bench drives c2c from a 0.8 V peak differential
sine at 2.0 GHz through 100 Ohm a side, loads out with two sg13g2_inv_2 and div2, loads outb with the
same, loads fb with a second div2, and loads each detector output with a sg13g2_inv_8 for the pump's
switch drivers. Power is the average of each block's own supply from 20 to 40 ns.

==================================== ======== ======== ======== ========
Figure                               Unit     Slow     Typical  Fast
==================================== ======== ======== ======== ========
c2c duty cycle of out                %        47.3     48.6     49.4
c2c delay, input crossing to out     ps       201      148      107
c2c outb fall minus out rise         ps       -14.0    -7.7     -2.7
c2c power                            mW       0.34     0.40     0.48
div2 output frequency                MHz      1000.0   1000.0   1000.0
div2 power at 2 GHz                  mW       0.061    0.070    0.081
div5 output frequency                MHz      200.0    200.0    200.0
div5 duty cycle                      %        61.2     60.8     60.6
div5 power                           mW       0.031    0.035    0.040
div2 on fb, output frequency         MHz      100.0    100.0    100.0
pfd up width, in phase               ps       438      311      229
pfd dn width, in phase               ps       438      311      228
pfd up width, fb 100 ps late         ps       538      412      329
pfd dn width, fb 100 ps late         ps       436      310      228
pfd up minus dn, fb 100 ps late      ps       101.9    101.7    101.1
pfd upb fall minus up rise           ps       -2.5     -2.2     -0.1
pfd power at 200 MHz                 mW       0.120    0.138    0.158
==================================== ======== ======== ======== ========

The 100 ps offset is read back within 2 ps at every corner, and the in-phase widths show the overlap that
keeps the pump out of its dead zone. The corners are those of the specification's limits (slow at 1.14 V
and 105 C, fast at 1.26 V and -40 C). Against the first-cut buffer, the footers add about 7 ps of delay and
lower the duty of out by about 0.4% at typical, which the duty corrector takes up.

Design failures
---------------

The c2c input inverters are self-biased and drew their bias current (about 0.18 mA at typical) while en
was low. Footers on both inverter stages and pull-ups on the first-stage outputs now cut it to leakage.
Footers on the first stage alone were not enough, because the cut stage leaves its outputs about 70 mV
below vdd, which keeps the second-stage pmos on enough to hold the latch near its trip point.

The first c2c had a NAND second stage with a full-size latch. The latch held its state against
0.2 V inputs at the slow corner, and the NAND's trip point differed from the self-biased level, which
moved the duty cycle by 3% with amplitude. The second stage was made a copy of the first, the latch was
cut to a fifth, and parking moved to the output stage.

The first div5 took its next states from NAND gates in every flip-flop. It ran through five states but
its outputs had two rising edges in each cycle, so it divided by 2.5. It was replaced by the shift
register with one NOR, which a search over all single-gate next-state functions had shown to be the
smallest form with one contiguous output pulse.

The first pfd took up and dn straight from the flip-flops. Its overlap was 370 ps at typical and
510 ps at slow, set by the flip-flop's reset-to-Q time. Gating the outputs with the reset signal from
Q through NAND gates shortened the pulse but made the width difference 118 ps for a 100 ps offset,
because the reset NAND also loads Q and its Miller charge moves the Q edge with the phase. With a
lightly loaded NOR2 on Q_N, fed from a later tap of the reset chain, the difference is within 5% of the
offset.

The first bench ran its .meas lines in the netlist, where td cannot refer to another measure. The
measures moved into a control section with a half-supply node as threshold. Its operating point then
failed at the fast corner on the floating TSPC nodes, even with a shunt on every node, so the transient
starts from rest (uic) as a power-up, and every block is measured after 10 ns.
