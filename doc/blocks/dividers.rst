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
gates on en (nmos 3 um stacked, pmos 3 um), so en low parks out and outb high. The input inverters keep
their bias current while parked.

out takes its phase from inn through three inversions, so out rises when inp rises through the common
mode. outb is the complementary phase and must carry a load matched to out.

============== =========================================== =====================
Port           Function                                    Level
============== =========================================== =====================
inp, inn       tank nodes, AC coupled                      any common mode
out, outb      2.0 GHz CMOS clock and its complement       0 to vdd
en             enable, low parks both outputs high         CMOS
============== =========================================== =====================

The input capacitance seen by the tank is the coupling capacitor in series with the inverter gate and
its Miller part. It was taken from the first harmonic of the input current in a scratch transient at
2 GHz (50 Ohm source), and is about 7 fF per side.

======================= ============= ============= =============
Input capacitance       slow          typical       fast
======================= ============= ============= =============
0.3 V peak differential 6.1 fF        6.3 fF        8.7 fF
1.0 V peak differential 6.8 fF        7.9 fF        9.2 fF
======================= ============= ============= =============

The buffer toggles from 0.3 V to at least 1.0 V of peak differential input at all three corners. At
0.2 V it stops at the slow corner.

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

Two sg13g2_dfrbp_1 flip-flops with D tied high are set by ref and fb and cleared together through a
NAND, a sg13g2_dlygate4sd1_1 and six inverters. The outputs are gated by a NOR of Q_N and the fifth
inverter of the reset chain, which ends both pulses together about 300 ps after the later edge at
typical, while the sixth inverter clears the flip-flops. The pump's switch charges cancel in a pulse of
that length (``doc/blocks/pump.rst``). Each gated signal drives an inverter and an always-on pass gate
of the same delay, then two inverters (sg13g2_inv_2 and sg13g2_inv_4), which gives up, upb, dn and dnb
with complementary edges within a few picoseconds.

Measured figures
----------------

All rows are from bench dividers (signoff sim, schematic) at the named corner, before the delay gate
went into the reset chain. With it, the run at typical gives an in-phase up width of 298 ps, an up width
of 400 ps and a down width of 299 ps with fb 100 ps late (101 ps apart), and a detector power of
0.13 mW. Slow and fast have not been run again with it. The bench drives c2c from
a 0.8 V peak differential sine at 2.0 GHz through 100 Ohm a side, loads out with two sg13g2_inv_2 and
div2, loads outb with the same, loads fb with a second div2, and loads each detector output with a
sg13g2_inv_8 for the pump's switch drivers. Power is the average of each block's own supply from 20 to
40 ns.

==================================== ======== ======== ======== ========
Figure                               Unit     Slow     Typical  Fast    
==================================== ======== ======== ======== ========
c2c duty cycle of out                %        47.8     49.0     49.7    
c2c delay, input crossing to out     ps       192      140      101     
c2c outb fall minus out rise         ps       -11.3    -5.8     -1.1    
c2c power                            mW       0.34     0.40     0.48    
div2 output frequency                MHz      1000.0   1000.0   1000.0  
div2 power at 2 GHz                  mW       0.061    0.070    0.081   
div5 output frequency                MHz      200.0    200.0    200.0   
div5 duty cycle                      %        61.2     60.9     60.6    
div5 power                           mW       0.030    0.034    0.039   
div2 on fb, output frequency         MHz      100.0    100.0    100.0   
pfd up width, in phase               ps       260      185      137     
pfd dn width, in phase               ps       259      185      137     
pfd up width, fb 100 ps late         ps       364      290      241     
pfd dn width, fb 100 ps late         ps       260      186      139     
pfd up minus dn, fb 100 ps late      ps       104.0    103.6    102.1   
pfd upb fall minus up rise           ps       -2.5     -2.2     -0.1    
pfd power at 200 MHz                 mW       0.109    0.125    0.144   
==================================== ======== ======== ======== ========

The 100 ps offset is read back within 4.0 ps at every corner, and the in-phase widths show the
overlap that keeps the pump out of its dead zone. A
tap one stage earlier gave 121 ps at typical in a scratch run but read 110.6 ps for the 100 ps offset, because the NOR
output no longer reached full swing within the pulse. One bench run takes 80 to 100 s of CPU time.

Design failures
---------------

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
