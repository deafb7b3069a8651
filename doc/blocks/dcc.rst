Duty-cycle corrector and duty comparator
========================================

Design
------

The corrector ``dcc`` takes the 2.0 GHz CMOS clock from the CML-to-CMOS buffer
and drives clk_out, the root of the PHY's clock tree (a ``sg13g2_buf_16`` and
50 fF of wire). The chain is an input inverter, an edge buffer that gives the
trim legs sharp edges, the trim stage, a restoring inverter, a NAND with en and
the output driver, so ``out`` is the inverse of ``in``. ``outb`` comes from a
small NAND on the restoring inverter and leads ``out`` by one gate. With en low,
``out`` is parked low and ``outb`` high.

The trim stage is an inverter of a fixed pair and 63 units of binary-weighted
legs. Each leg is a switch in series with an input device, and each trim bit
moves its weight from the pull-up side to the pull-down side. A stronger
pull-down makes the trim node fall earlier and rise later, and three inversions
later the output is high for longer, so a higher code raises the duty of
``out`` and no complement of the trim bits is needed.

The comparator ``dcomp`` averages clk_out in two rppd and cap_cmim sections
(5 kOhm and 0.5 pF each) and compares the result with a half-supply divider
behind an identical network. Transmission-gate swaps, a StrongARM latch clocked
by the 100 MHz logic clock, inverters that isolate the latch outputs and a NOR
set-reset latch follow. The output is taken from the latch side that ``chop``
selects, so ``hi`` keeps its sense in both chop phases while the comparator's
offset changes sign in code terms. The comparator makes the mean level of
clk_out equal to the divider's. Unequal rise and fall shapes put the duty at
mid-rail 0.07% (fast) to 0.38% (slow) above the mean level, so the divider is
aimed at 49.75% of the supply.

Ports
-----

.. list-table::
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
     - static logic input, swaps the inputs and the output together
   * - dcomp
     - hi
     - high when the duty of clk is above 50%, in both chop phases

``hi`` holds each decision from the end of the evaluation to the next rising
edge of ck. Near the threshold both StrongARM outputs first fall together, the
set-reset latch briefly clears both sides, and ``hi`` can pulse for up to a
nanosecond after the edge. The decision is complete within 3 ns of the edge
(bench dcc, slow), so the logic samples ``hi`` on the rising edge of ck, which
takes the previous decision.

Devices
-------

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
     - the trim stage's range at slow grows fast with input slew
   * - legs of weight 2^k
     - NMOS 0.15u x 2^k, PMOS 0.3u x 2^k, switches four times wider
     - minimum units for the finest step, wide switches so that the input device sets the leg current
   * - unit legs
     - l=0.2u
     - a minimum-width leg at l=0.13u drives more than half of the 2-unit leg
   * - fixed legs
     - NMOS 1.5u, PMOS 2.7u
     - about ten units, which sets the range against the step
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
     - rppd w=1u l=38.4u over w=1u l=38u, 60 uA, then the clock side's network
     - Thevenin resistance like the clock side, top 1% long
   * - input swaps
     - NMOS 1u, PMOS 2u
     - low resistance, since their mismatch turns kickback into an offset that changes with chop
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

The logic runs a 6-bit successive approximation in each chop phase. The code
starts at 0 and, from bit 5 down, the bit is set for a trial and kept when
``hi`` reads low. Chop 0 runs first, then chop 1, and the final code is the mean
of the two rounded up, (code0 + code1 + 1) / 2. The polarities are part of the
analog-to-logic interface: ``hi`` = 1 means the duty of clk_out is above 50% in
both chop phases, and a higher trim code raises the duty.

Bench
-----

Bench ``dcc`` (bench/dcc.py) drives c2c from a 2.0 GHz sine of 0.8 V peak
differential through 50 Ohm a side. ``out`` drives a sg13g2_buf_16 with 100 fF
on its output, 50 fF of wire and the comparator, and the c2c complement drives a
sg13g2_inv_2 for the feedback divider. The logic clock reaches ``dcomp`` through
a sg13g2_inv_1, and the trim and chop inputs come from DC sources through
1 kOhm.

The averaging network settles with a time constant near 7 ns, so a search that
waits for it needs about 600 ns of simulated time. The bench instead takes each
decision from a short run in one ngspice session.

#. When the comparator has decided, the code (and chop) changes and the chain
   runs on for one to one and a half cycles.
#. The next run starts from every node of that state. The clock-side averaging
   nodes are moved to the expected mean of clk_out at the new code and keep
   their ripple, and the half-supply network is set to its operating point.
#. After two cycles the mean of clk_out over the second cycle is taken as the
   settled level at that code, and the logic clock rises.
#. ``hi`` is read once the StrongARM outputs, their buffers, the set-reset latch
   and the output swap all agree, which takes up to 3 ns.

A decision stands when the mean of the averaging node over the cycle before the
edge lies within 0.5 mV of the settled level, or when the node was off the level
in the direction that works against the answer. Otherwise the run is repeated,
pre-charged to the measured level. Every run starts at the trough of the tank
drive, where a restart disturbs the chain least, and the first cycle after a
restart is never used. A sample keeps its mismatch across the restarts, which
the bench checks by comparing the operating points of its two ngspice sessions.

Known answers check both polarities in every run. In each chop phase ``hi`` must
give the right side of 50% for every decision whose duty lies more than 2% from
50% (about eight times the comparator's offset sigma), with at least one such
decision on each side, and codes 0 and 63 are run after the searches for any
side still missing. A higher code must give a higher duty for every pair of
decisions 16 codes or more apart. A wrong sign ends the bench with a non-zero
exit.

.. list-table:: Figures printed by bench dcc
   :header-rows: 1

   * - Figure
     - Meaning
   * - duty_pct
     - duty of clk_out at the final code, mid-supply crossings over two cycles
   * - duty_tree_pct
     - duty at the sg13g2_buf_16 output
   * - trim_code, trim_code_chop0, trim_code_chop1
     - final code and the code of each chop phase
   * - duty_untrimmed_pct
     - duty at code 32 in chop 0
   * - duty_step_pct
     - step of the mean of clk_out between the last two trials, in % of vdd a code
   * - power_mw, power_dcc_mw, power_dcomp_mw, power_c2c_mw
     - supply power at the final code, without logic clock edges
   * - decisions, reruns, evaluation_ns
     - decisions taken, runs repeated, longest wait for ``hi`` after the edge
   * - cpu_s
     - CPU time of the bench and its ngspice sessions

``python3 bench/dcc.py reference`` runs the same two searches in one continuous
transient, each code held for four logic clock edges, for comparison with the
bench. It runs outside CI.

Results
-------

Schematic, bench ``dcc`` (``signoff sim signoff/rudil.toml dcc``) with the row's
ten mismatch samples at each corner (seeds 1 to 10), on the circuits and bench
of commit 043f4f6, which the present ones equal. Ranges cover the ten samples.
Every sample meets the specification's 50 ± 1.5% after trim, and the CI run of
4a5a995 gave the same range over the three corners (49.50 to 50.13%). The crossed corners
are in Crossed corners.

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

The continuous run was made on the first three samples of each corner with the
header and netlist that signoff wrote for them. The final codes agree in six of
the nine samples and differ by one code in the other three, all at fast, where a
code is 0.13% of duty, and the duty after trim differs by at most 0.14%. The
bench's cost in CI is in CI cost.

Limits
------

The comparator regulates clk_out, the input of the tree's sg13g2_buf_16, so the
duty at the buffer's output (duty_tree_pct) is not corrected and lies at 50.28
to 52.11% over the corners. The bench leaves out the comparator's kickback from the edges before
each decision, which the continuous run carries. In a scratch run held at code 30
(typical, one mismatch sample, first-cut c2c) ten edges raised the averaging
node by 2.9 mV and the half-supply node by 3.6 mV, and the difference is about a
third of a code.

Design notes
------------

Bench cost
   The first bench ran both searches in one transient of 605 ns and took 2.3
   to 3.7 CPU-minutes a sample in CI (128 core-minutes for the row's 30 runs).
   Each decision now comes from a short restarted run with the averaging nodes
   pre-charged.

Early read of the comparator
   A read that checked only the StrongARM buffers and the latch could take the
   moment when one buffer had risen and the other not yet for a decision. The
   bench now also requires the StrongARM outputs to be fully apart and each
   stage to agree with the one before it.

Slow trim stage
   With minimum-width legs and a small input inverter the trim range at slow
   was four to five times that at fast, so a step small enough at slow left no
   range at fast. Sharper input edges, switches four times the leg width and a
   balanced pair of fixed legs brought the ratio near 2.5.

Comparator memory
   The StrongARM outputs drove the set-reset NAND gates directly, and the gate
   load that depends on the latch state biased the next decision by more than
   6 mV. Inverters now isolate the latch from the StrongARM.

Offset that changes with chop
   With 0.5u switches, no capacitance at the latch inputs and a short latch,
   the offset was about 12 mV in one chop phase and -3 mV in the other, so the
   mean of the codes kept 0.6% of error. Wider switches, 0.1 pF at each latch
   input and longer input and latch devices brought both phases within about
   1 mV of each other.

Mean level against mid-rail duty
   With a 3u and 6u driver the duty at mid-rail was 0.6% above the duty that
   the average sees. The driver was doubled, which halved the difference, and
   the divider was aimed 0.25% low for the rest.
