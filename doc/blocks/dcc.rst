Duty-cycle corrector and duty comparator
========================================

Design
------

The corrector ``dcc`` takes the 2.0 GHz CMOS clock from the CML-to-CMOS
buffer and drives clk_out, the root of the PHY's clock tree (a
``sg13g2_buf_16`` and 50 fF of wire). Its duty is set by one trim stage, an
inverter built from 63 units of binary-weighted legs and a fixed pair. Each
leg is a stacked switch and input device, and each trim bit moves its leg
from the pull-up to the pull-down side: a set bit turns on the NMOS leg and
turns off the PMOS leg of the same weight. A stronger pull-down makes the
trim node fall earlier and rise later, and three inversions later the output
is high for longer. A higher code therefore raises the duty of ``out``, and
no complement of the trim bits is needed.

The chain is an input inverter, a buffer that gives the legs sharp edges,
the trim stage, a restoring inverter, a NAND with ``en`` and the output
driver. ``out`` is the inverse of ``in``. ``outb`` comes from a small NAND
on the restoring inverter and leads ``out`` by one gate. With ``en`` low,
``out`` is parked low and ``outb`` high.

The comparator ``dcomp`` averages clk_out in two rppd and cap_cmim sections
(5 kOhm and 0.5 pF each) and compares the result with a half-supply divider
behind an identical network. A pair of transmission-gate swaps, a StrongARM
latch clocked by the 100 MHz logic clock, inverters that isolate the latch
outputs and a NOR set-reset latch follow. The output is taken from the latch
side that ``chop`` selects, so ``hi`` keeps its sense in both chop phases.
Switching ``chop`` reverses the comparator's offset in code terms, and the
logic runs a full 6-bit search in each phase and takes the mean.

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
     - clk_out, inverse of in, into sg13g2_buf_16 and 50 fF of wire and dcomp clk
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
     - high when the duty of clk is above 50%, in both chop phases, held between rising edges of ck

Sizes
-----

.. list-table:: Devices of dcc
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - input inverter
     - 1u and 2u
     - light load on the c2c output
   * - edge buffer
     - 5u and 10u
     - the trim stage's range at the slow corner grows fast with input slew
   * - legs of weight 2^k
     - NMOS 0.15u x 2^k, PMOS 0.3u x 2^k, switches four times wider
     - minimum units for the finest step, switches wide so the input device sets the leg current
   * - unit legs
     - l=0.2u
     - a minimum-width leg at l=0.13u drives more than half of the 2-unit leg
   * - fixed legs
     - NMOS 1.5u, PMOS 2.7u
     - about ten units, which sets the range against the step
   * - restoring inverter
     - NMOS 0.7u, PMOS 1u
     - weak NMOS centres the untrimmed duty near code 32
   * - output driver
     - 6u and 12u
     - fast edges, since the comparator regulates the mean level of out

.. list-table:: Devices of dcomp
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - averaging sections
     - rppd w=1u l=19u, cap_cmim 18u x 18u, twice
     - under 1 mV of 2 GHz ripple at the comparator, slow time constant near 7 ns
   * - divider
     - rppd w=1u l=38.4u over w=1u l=38u, 60 uA
     - Thevenin resistance like the clock side, top 1% long (see below)
   * - input swaps
     - NMOS 1u, PMOS 2u
     - low resistance, since their mismatch turns kickback into an offset that changes with chop
   * - kickback capacitors
     - cap_cmim 8u x 8u on each latch input
     - hold the gates while the pair kicks back
   * - input pair
     - 4u, l=0.5u
     - about 3 mV sigma and enough gain over the latch's offset
   * - latch devices
     - 1u, l=0.5u
     - long for matching, since regeneration has nanoseconds

The comparator makes the mean level of clk_out equal to the divider's.
Unequal rise and fall shapes put the duty at mid-rail 0.07% (fast) to 0.38%
(slow) above the mean level with the 6u and 12u driver, so the divider is
aimed at 49.75% of the supply.

Trim search
-----------

In each chop phase the code starts at 0 and, from bit 5 down, the bit is set
for a trial and kept when ``hi`` reads low after the average has settled. The
bench allows 40 ns (four logic clocks) a decision. Chop 0 runs first, then
chop 1, and the final code is the mean rounded up, (code0 + code1 + 1) / 2.
The search is run by the bench in simulated time, and ``bench/measure_dcc.py``
replays the logged answers through its own search and fails on any
difference.

The duty measurement takes the interpolated mid-rail crossings of a window,
starts and ends on rising crossings so that only whole cycles count, and
requires exactly one falling crossing in each cycle.

Measured figures
----------------

Schematic, bench ``dcc`` through ``signoff sim`` with two mismatch samples at
each corner (seeds 1 and 2). Ranges give both samples.

.. list-table:: Bench dcc, schematic, two mismatch samples a corner
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - duty_pct
     - 50.03 to 50.15
     - 49.89 to 50.04
     - 49.79 to 49.81
   * - duty_tree_pct (buf_16 output)
     - 50.89 to 51.40
     - 51.30 to 51.68
     - 50.21 to 50.55
   * - trim_code
     - 25 to 32
     - 31 to 40
     - 23 to 31
   * - chop 0 and chop 1 codes, widest pair
     - 28 and 21
     - 33 and 29
     - 27 and 19
   * - duty_untrimmed_pct
     - 50.03 to 51.46
     - 47.21 to 50.36
     - 50.06 to 50.98
   * - duty_step_pct
     - 0.17 to 0.28
     - 0.37 to 0.38
     - 0.14 to 0.19
   * - power_mw (dcc and dcomp)
     - 0.88
     - 0.73
     - 1.04
   * - power of dcomp alone
     - 0.08 mW
     - 0.07 mW
     - 0.10 mW
   * - CPU time a sample
     - 159 to 167 s
     - 169 to 171 s
     - 195 to 222 s

The trim range comes from short transients of the same chain at fixed codes,
run outside bench ``dcc`` (schematic, no mismatch, c2c driven by 0.8 V peak
differential): code 0 gives 41.2% (typical), 25.9% (slow) and 43.6% (fast),
and code 63 gives 60.8% (typical), 71.7% (slow) and 57.0% (fast). Near code
32 the step is 0.16% to 0.24% at typical, 0.29% to 0.52% at slow (the largest
at the change of the top bit) and 0.11% to 0.16% at fast.

The step at the slow corner is above the 0.3% that was aimed for. The search
still lands within half a step of the target there, so the duty row holds,
but a finer step at slow would need a trim stage whose range depends less on
the corner. The range below 50% at the fast corner is the tighter end
(43.6% at code 0), so the step cannot be cut by adding fixed legs alone.

The input capacitance of ``dcc`` is 5.9 fF at typical (schematic), from the
charge drawn by one rising input edge in a transient outside the bench. The
same run showed ``out`` below 1 mV and ``outb`` above 1.15 V with ``en``
low.

The typical corner was also run with the row's ten mismatch samples
(schematic, seeds 1 to 10): duty_pct ranged from 49.84% to 50.32% with a
sigma of 0.13%, the final codes from 23 to 39, and the untrimmed duty from
48.67% to 52.06%. The ten samples took 27.9 CPU-minutes.

Bench ``dcc`` was also run at the crossings of the ranges, two mismatch
samples each (schematic): the slow corner at -40 C gave 49.90% to 49.99%,
and the fast corner at 105 C and 1.14 V gave 49.77% to 49.88%.

Design failures
---------------

Slow trim stage
   The first trim stage had minimum-width legs and a small input inverter.
   Its range at the slow corner was four to five times that at fast, so a
   step small enough at slow left no range at fast. Sharper input edges,
   switches four times the leg width and a balanced pair of fixed legs
   brought the ratio near 2.5.

Comparator memory
   The StrongARM outputs drove the set-reset NAND gates directly, and the
   gate load that depends on the latch state biased the next decision by
   more than 6 mV, so the comparator kept its first answer. Inverters now
   isolate the latch from the StrongARM.

Offset that changes with chop
   With 0.5u switches, no capacitance at the latch inputs and a short latch,
   the offset was about 12 mV in one chop phase and -3 mV in the other, so
   the mean of the codes kept 0.6% of error. Wider switches, 0.1 pF at each
   latch input and longer input and latch devices brought both phases within
   about 1 mV of each other.

Mean level against mid-rail duty
   With a 3u and 6u driver the duty at mid-rail was 0.6% above the duty that
   the average sees. The driver was doubled, which halved the difference,
   and the divider was aimed 0.25% low for the rest.
