Duty-cycle corrector and duty comparator
========================================

Design
------

The corrector ``dcc`` takes the 2.0 GHz CMOS clock from the CML-to-CMOS buffer
and drives clk_out, the root of the PHY's clock tree. The chain is an input
inverter, an edge buffer, the trim stage, a restoring inverter, a NAND with en
and the output driver, so ``out`` is the inverse of ``in``. ``outb`` comes from
a small NAND on the restoring inverter and leads ``out`` by one gate.

The trim stage is an inverter of a fixed pair and 63 units of binary-weighted
legs, each a switch in series with an input device, and each trim bit moves its
weight from the pull-up side to the pull-down side. A stronger pull-down makes
the trim node fall earlier and rise later, which raises the duty of ``out``.

The comparator ``dcomp`` averages clk_out in two rppd and cap_cmim sections
and compares it with a half-supply divider behind an identical network through
transmission-gate swaps, a StrongARM latch clocked at 100 MHz, isolating
inverters and a NOR set-reset latch. ``chop`` swaps the inputs and the output
together, so ``hi`` keeps its sense while the offset changes sign in code terms.
Unequal rise and fall shapes put the duty at mid-rail 0.07% (fast) to 0.38%
(slow) above the mean level, so the divider is aimed at 49.75% of the supply.

.. list-table:: Ports
   :header-rows: 1

   * - Cell
     - Port
     - Function
   * - dcc
     - in
     - 2.0 GHz CMOS clock from c2c out, 5.9 fF
   * - dcc
     - out
     - clk_out, inverse of in, into sg13g2_buf_16, 50 fF of wire and dcomp clk
   * - dcc
     - outb
     - complement of out, light load only
   * - dcc
     - trim0 to trim5
     - trim code, LSB first, a higher code raises the duty of out
   * - dcc
     - en
     - active high, low parks out low and outb high
   * - dcomp
     - clk
     - clk_out
   * - dcomp
     - ck
     - 100 MHz logic clock, decides on its rising edge
   * - dcomp
     - chop
     - static input, swaps the inputs and the output together
   * - dcomp
     - hi
     - high when the duty of clk is above 50%, in both chop phases

Near the threshold ``hi`` can pulse for up to a nanosecond after the edge, while
both StrongARM outputs fall together. The decision is complete within 3 ns
(bench dcc, slow), so the logic samples ``hi`` on the next rising edge of ck.

.. list-table:: Devices of dcc
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - input inverter
     - NMOS 1u, PMOS 2u
     - light load on the c2c output
   * - edge buffer
     - NMOS 5u, PMOS 10u
     - the trim range at slow grows fast with input slew
   * - legs of weight 2^k
     - NMOS 0.15u x 2^k, PMOS 0.3u x 2^k, switches four times wider
     - minimum units for the finest step, the input device sets the current
   * - unit legs
     - l=0.2u
     - a minimum leg at l=0.13u drives more than half of the 2-unit leg
   * - fixed legs
     - NMOS 1.5u, PMOS 2.7u
     - about ten units, sets the range against the step
   * - restoring inverter
     - NMOS 0.7u, PMOS 1u
     - weak NMOS centres the untrimmed duty near code 32
   * - enable NAND
     - stacked NMOS 2u, PMOS 2u
     - drives the output stage
   * - output driver
     - NMOS 6u, PMOS 12u
     - fast edges, since the comparator regulates the mean level of out

.. list-table:: Devices of dcomp
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - averaging sections
     - rppd w=1u l=19u, cap_cmim 18u x 18u, twice
     - under 1 mV of 2 GHz ripple at the comparator
   * - half-supply divider
     - rppd w=1u l=38.4u over w=1u l=38u, 60 uA
     - source resistance like the clock side, top 1% long
   * - input swaps
     - NMOS 1u, PMOS 2u
     - low resistance, since their mismatch turns kickback into offset
   * - kickback capacitors
     - cap_cmim 8u x 8u on each latch input
     - hold the gates while the pair kicks back
   * - input pair
     - w=4u l=0.5u ng=2
     - about 3 mV sigma and gain over the latch's offset
   * - latch devices
     - w=1u l=0.5u
     - long for matching, since regeneration has nanoseconds
   * - isolating inverters
     - NMOS 0.3u, PMOS 0.6u
     - equal load on both StrongARM outputs

Trim search
-----------

The logic runs a 6-bit successive approximation in each chop phase. From bit 5
down, the bit is set for a trial and kept when ``hi`` reads low. Chop 0 runs
first, then chop 1, and the final code is (code0 + code1 + 1) / 2. ``hi`` = 1
means the duty of clk_out is above 50% in both chop phases, and a higher trim
code raises the duty.
The search runs once before lock, and the code is held in RUN, so the duty
then follows temperature and supply (Rudil datasheet, Limits of operation, Held
trim over temperature).

Bench
-----

Bench ``dcc`` (``bench/dcc.py``) drives c2c from a 2.0 GHz sine of 0.8 V peak
differential through 50 Ohm a side. ``out`` drives a sg13g2_buf_16 with 100 fF,
50 fF of wire and the comparator, and the c2c complement a sg13g2_inv_2 for the
feedback divider.

The averaging network settles with a time constant near 7 ns, so each decision
comes from a short run that starts from the last state, with the clock-side
averaging nodes moved to the expected mean of clk_out at the new code. After two
cycles the mean of clk_out over the second is taken as the settled level, the
logic clock rises, and ``hi`` is read once every stage from the StrongARM to the
output swap agrees. A decision stands when the averaging node lay within 0.5 mV
of the settled level before the edge, or off it against the answer, and is
otherwise repeated from the measured level (``reruns``). A sample keeps its
mismatch across the restarts.

Known answers check both polarities in every run: ``hi`` must give the right
side of 50% for every decision more than 2% from it, on both sides (codes 0 and
63 are run for a missing side), and a higher code a higher duty for decisions 16
codes or more apart. A wrong sign ends the bench with a non-zero exit.
``duty_pct`` is the duty of clk_out at the final code from mid-supply crossings
over two cycles, ``duty_tree_pct`` the duty at the sg13g2_buf_16 output,
``duty_untrimmed_pct`` the duty at code 32 in chop 0, and ``duty_step_pct`` the
step of the mean of clk_out a code between the last two trials, in % of vdd.
``python3 bench/dcc.py reference`` runs both searches in one continuous
transient outside CI.

Results
-------

Schematic, ``signoff sim signoff/rudil.toml dcc`` with ten mismatch samples a
corner (seeds 1 to 10), on the circuits and bench of commit 043f4f6, which the
present ones equal. Every sample meets the specification's 50 ± 1.5% after trim.

.. list-table:: Bench dcc, schematic, ten mismatch samples a corner
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - duty_pct
     - 49.84 to 50.13
     - 49.50 to 50.12
     - 49.68 to 50.00
   * - duty_tree_pct
     - 50.79 to 51.47
     - 50.72 to 52.11
     - 50.28 to 50.83
   * - trim_code
     - 26 to 50
     - 35 to 55
     - 25 to 50
   * - widest difference of the chop codes
     - 10
     - 6
     - 15
   * - duty_untrimmed_pct
     - 46.81 to 51.16
     - 41.10 to 49.15
     - 47.64 to 50.73
   * - duty_step_pct
     - 0.14 to 0.19
     - 0.29 to 0.44
     - 0.11 to 0.16
   * - power_mw (dcc and dcomp)
     - 0.88
     - 0.73
     - 1.03
   * - power_dcomp_mw
     - 0.073
     - 0.059
     - 0.090
   * - power_c2c_mw
     - 0.34
     - 0.28
     - 0.40
   * - decisions
     - 14 to 15
     - 12 to 14
     - 14 to 16
   * - reruns
     - 2 to 6
     - 1 to 8
     - 2 to 5
   * - evaluation_ns, longest
     - 1.25 to 1.75
     - 1.75 to 3.00
     - 1.00 to 1.25
   * - cpu_s a sample
     - 35 to 68
     - 31 to 54
     - 28 to 41

The continuous run on the first three samples of each corner agreed on the final
code in six of nine samples and differed by one code in the other three, all at
fast, and on the duty after trim within 0.14%. The duty at the tree buffer's
output (duty_tree_pct) is not corrected. The bench leaves out the kickback of
the edges before each decision, which in a scratch run at code 30 (typical, one
sample, first-cut c2c) raised the two averaging nodes by 2.9 and 3.6 mV, about a
third of a code apart. The crossed corners are in Crossed corners and the cost
in CI cost.

Design notes
------------

Bench cost
   The first bench ran both searches in one 605 ns transient and took 2.3 to 3.7
   CPU-minutes a sample in CI (128 core-minutes for the row's 30 runs), hence the
   restarted runs.

Slow trim stage
   With minimum-width legs and a small input inverter the trim range at slow was
   four to five times that at fast. Sharper edges, wider switches and a balanced
   fixed pair brought the ratio near 2.5.

Comparator memory
   The StrongARM outputs drove the set-reset NANDs directly, and their
   state-dependent gate load biased the next decision by more than 6 mV.
   Inverters now isolate the latch.

Offset that changes with chop
   With 0.5u switches, no capacitance at the latch inputs and a short latch, the
   offset was about 12 mV in one chop phase and -3 mV in the other, which left
   0.6% of error in the mean code. Wider switches, 0.1 pF at each latch input and
   longer devices brought both phases within about 1 mV.

Mean level against mid-rail duty
   With a 3u and 6u driver the duty at mid-rail was 0.6% above the duty that the
   average sees. Doubling the driver halved it, and the divider is aimed 0.25%
   low for the rest.
