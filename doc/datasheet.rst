Rudil datasheet
===============

Rudil is a 6.0 GHz integer-N clock generator on IHP SG13G2 at 1.2 V, made for
the clock and strobe tree of a DRAM controller's PHY. It multiplies a 200 MHz
reference by 30 in an NMOS LC VCO and divides the VCO by 3 in a harmonic-mixer
injection-locked divider (ILFD), whose tank is a replica of the VCO's tank on
the same band code and control voltage. A CML-to-CMOS buffer and a digitally
trimmed duty corrector deliver the 2.0 GHz clock. The feedback runs from that
clock through a TSPC divide-by-2 and a TSPC divide-by-5 to a tristate PFD, a
current-steering pump with a replica servo and a second-order filter. Control
logic clocked at 100 MHz starts the loop, searches the band, trims the duty
cycle, declares lock and watches it.

The IP has two views. ``rudil`` (``analog/rudil.spice``) holds every analog
block, and ``rudil_ctrl`` (``rtl/rudil_ctrl.sv``) is the synthesisable logic.
The integrator connects the two as the pin tables below state.

.. code-block:: text

    ref 200 MHz ──┬──────────────► PFD ──► CP ──► LPF ──vtune──┬───────────────┬──► VWIN ──► vlow, vhigh
                  │                 ▲                          ▼               ▼
                  │                 │ fb 200 MHz          VCO 6 GHz ──inj──► ILFD ÷3 ──► C2C ──┬──► DCC ──► clk_out 2.0 GHz
                  │                 └──── ÷5 ◄── ÷2 ◄── 2 GHz CMOS ◄─────────────────────────┘     ▲            │
                  ├──► ÷2 ──► clk_ref100                     band[3:0] to both banks              trim[5:0]   DCOMP ──► hi
         fb ──────┴──► ÷2 ──► clk_fb100

Pins
----

Every digital pin swings from vss to vdd. The benches drive ref with 30 ps
edges through a ``sg13g2_buf_2`` and 10 fF of wire, and load clk_out with a
``sg13g2_buf_16`` and 50 fF of wire, which stand for the reference's driver and
the root of the clock tree.

.. list-table:: Pins of rudil
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd
     - supply
     - 1.2 V ±5%
     - supply of every block
   * - vss
     - supply
     - 0 V
     - ground
   * - ref
     - in
     - CMOS
     - reference, 200 MHz, accepted from 195 to 205 MHz
   * - clk_out
     - out
     - CMOS
     - 2.0 GHz clock, ten times ref, duty trimmed to 50%
   * - clk_outb
     - out
     - CMOS
     - complement of clk_out, one gate earlier, for a light load only
   * - vtune
     - analog
     - 0.25 to 0.95 V in lock
     - control voltage of both tanks, brought out for benches, no load may be added
   * - en
     - in
     - CMOS
     - from rudil_ctrl, high enables the bias and every block
   * - preset
     - in
     - CMOS
     - from rudil_ctrl, high holds vtune at the middle tap (vdd / 2) and the detector in reset, its fall closes the loop
   * - band0 to band3
     - in
     - CMOS
     - from rudil_ctrl, band code of both banks, band0 the least significant bit, a higher code lowers the frequency
   * - icp0, icp1
     - in
     - CMOS
     - from rudil_ctrl, pump current code, code 1 in use
   * - trim0 to trim5
     - in
     - CMOS
     - from rudil_ctrl, duty trim, trim0 the least significant bit, a higher code raises the duty of clk_out
   * - chop
     - in
     - CMOS
     - from rudil_ctrl, chop phase of the duty comparator
   * - clk_ref100, clk_fb100
     - out
     - CMOS
     - to rudil_ctrl, ref and feedback divided by 2, the logic's clocks
   * - vlow, vhigh
     - out
     - CMOS
     - to rudil_ctrl, vtune below the low tap (0.35 V at 1.2 V), above the high tap (0.85 V)
   * - hi
     - out
     - CMOS
     - to rudil_ctrl, high when the duty of clk_out is above 50%, with the same sense in both chop phases, decided on the rising edge of clk_ref100 and settled within 3 ns

.. list-table:: Pins of rudil_ctrl
   :header-rows: 1

   * - Pin
     - Direction
     - Width
     - Function
   * - clk_ref100, clk_fb100
     - in
     - 1
     - logic clocks from rudil
   * - rst_n
     - in
     - 1
     - reset, active low, asserted asynchronously and released through a two-flop synchroniser in each clock domain
   * - vlow, vhigh, hi
     - in
     - 1
     - from rudil, each through a two-flop synchroniser
   * - en, preset, band, icp, trim, chop
     - out
     - 1, 1, 4, 2, 6, 1
     - to rudil
   * - locked
     - out
     - 1
     - lock declared and the reference present
   * - loss_of_lock, drift, fb_absent
     - out
     - 1
     - sticky flags, as in STATUS
   * - ref_absent
     - out
     - 1
     - sticky flag of a lost reference, also high while the reference is missing
   * - cal_failed
     - out
     - 1
     - calibration failed, held until restart
   * - clk_ctl
     - out
     - 1
     - clock of the register port, clk_ref100 itself
   * - reg_addr, reg_write, reg_wdata
     - in
     - 3, 1, 16
     - register port, sampled on the rising edge of clk_ctl
   * - reg_rdata
     - out
     - 16
     - read data of the address sampled on the previous edge

The flags are pins as well as register bits because the register port stops
with the reference. The port is timed with 2.0 ns of input and output delay
against clk_ctl, a ``sg13g2_buf_4`` driving each input and 10 fF on each
output, and the logic is timed with clk_ref100 at 9.5 ns and clk_fb100 at
8.5 ns (``flow/constraint.sdc``).

Registers
---------

A write takes effect on the rising edge of clk_ctl at which reg_write is high.
Addresses 6 and 7 read 0, as do bits that the table does not list. Access RW
reads back what was written, R1 is a write-1 action that reads 0, W1C is a
sticky bit cleared by writing 1, and R is read only. A sticky flag whose
condition is still present stays set, because setting wins over clearing.

.. list-table:: Register map (``rtl/regs.sv``)
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Field
     - Reset
     - Access
     - Function
   * - 0
     - CTRL
     - 0
     - enable
     - 1
     - RW
     - clearing it returns the sequencer to IDLE and disables every analog block
   * - 0
     - CTRL
     - 1
     - restart
     - 0
     - R1
     - restarts from START and clears the sticky flags
   * - 0
     - CTRL
     - 2
     - manual_band
     - 0
     - RW
     - the band comes from BAND, with no search or correction
   * - 0
     - CTRL
     - 3
     - manual_trim
     - 0
     - RW
     - the trim comes from TRIM, with no duty search
   * - 0
     - CTRL
     - 4
     - relock
     - 1
     - RW
     - a loss of lock or a returning reference restarts from START, otherwise the sequencer holds (HOLD, PARK)
   * - 1
     - STATUS
     - 0
     - locked
     - 0
     - R
     - the sequencer is in RUN
   * - 1
     - STATUS
     - 1
     - loss_of_lock
     - 0
     - W1C
     - a 128-cycle count in RUN was off by 2 or more
   * - 1
     - STATUS
     - 2
     - drift
     - 0
     - W1C
     - vtune left the window in RUN
   * - 1
     - STATUS
     - 3
     - cal_failed
     - 0
     - R
     - the sequencer is in FAIL
   * - 1
     - STATUS
     - 4
     - fb_absent
     - 0
     - W1C
     - a count window timed out without clk_fb100
   * - 1
     - STATUS
     - 5
     - ref_absent
     - 0
     - W1C
     - the reference watchdog fired
   * - 1
     - STATUS
     - 11:8
     - state
     - 0
     - R
     - sequencer state, coded as in the state table below
   * - 2
     - BAND
     - 3:0
     - band
     - 8
     - RW
     - reads the band in use, a write sets the manual band
   * - 3
     - TRIM
     - 5:0
     - trim
     - 32
     - RW
     - reads the trim in use, a write sets the manual trim
   * - 4
     - ICP
     - 1:0
     - icp
     - 1
     - RW
     - pump current code
   * - 5
     - COUNT
     - 8:0
     - count
     - 0
     - R
     - clk_fb100 count of the last window, or of its last part

Start-up and calibration
------------------------

From reset release the logic runs the steps below with the loop open until
CLOSE. Each step's time is counted in clk_ref100 cycles (10 ns at a 200 MHz
reference), and a count window of N cycles has a target of N feedback counts.
The times are those of the logic bench's lock_200 case (RTL of 70fdc8c around
the model fitted at typical, ``signoff sim signoff/rudil.toml logic``). The
lock-time row of the electrical characteristics is the worst of 195, 200 and
205 MHz at each corner.

.. list-table:: Start-up sequence
   :header-rows: 1

   * - Code
     - State
     - en, preset
     - What happens
     - Time at 200 MHz
   * - 0
     - IDLE
     - 0, 1
     - held in reset, or enable cleared
     - \-
   * - 1
     - START
     - 1, 1
     - the bias, pump, servo and oscillators start, vtune is held at the middle tap
     - 50 cycles
   * - 2
     - SEARCH
     - 1, 1
     - binary search of bits 3 to 0 in windows of 64, 64, 128 and 128 cycles, each opened 4 cycles after the code steps, then one 576-cycle window that counts codes c - 1, c and c + 1 for 192 cycles each and keeps the code nearest the target
     - ends 10.71 us after reset release
   * - 3
     - CLOSE
     - 1, 0
     - preset falls and the loop pulls in, the duty search starts
     - 100 cycles, 1.00 us
   * - 4
     - CORRECT
     - 1, 0
     - only when vtune settles outside 0.35 to 0.85 V: one band step toward the window, at most twice
     - 120 cycles a step, 1.23 us with its window check
   * - 5
     - ACQUIRE
     - 1, 0
     - lock is declared after two successive 64-cycle windows that count 63 to 65 with vtune inside the window, once the trim is done
     - 1.44 us
   * - 6
     - RUN
     - 1, 0
     - locked is high, and a 128-cycle count is checked continuously
     - \-

In lock_200 lock is declared 13.15 us after reset release, and at 195 and
205 MHz after 13.49 and 12.83 us. One correction keeps a 195 MHz start inside
the specification's 15 us, and two would not. The duty search runs a 6-bit
successive approximation in each chop phase, 8 cycles a trial, and sets the
trim to the mean of the two codes, which cancels the comparator's offset.

Calibration fails (FAIL, cal_failed) when vtune lies outside the window toward
a rail at code 0 or 15, when ACQUIRE has not declared lock within 8 windows,
or when a window closes without clk_fb100 (fb_absent too). In RUN a 128-cycle
count off by 2 or more sets loss_of_lock and restarts from START with relock
set, or moves to HOLD without it. vtune outside the window in RUN sets drift
only. A count that differs by one is never acted on, because the window's
phase alone can move it by one.

A stopped reference stops clk_ref100 and the register port with it. A
watchdog on clk_fb100 expects a heartbeat from the clk_ref100 domain every 16
cycles and fires after 64 cycles of clk_fb100 without one. It then drives
preset high, which parks vtune at the middle tap, drives locked low and
ref_absent high on the pins, and the sequencer restarts from START when the
reference returns (with relock) or parks in PARK (without it).

States 7 (HOLD), 8 (PARK) and 9 (FAIL) are left only by a restart or by
clearing enable. HOLD keeps the loop closed on its code, and PARK and FAIL
keep preset high.

Electrical characteristics
--------------------------

The table holds every row of the specification and of the project, with its
limit and its figure at each corner in the limit's unit. A row measured under
mismatch gives the least and the greatest of its samples. The corners come
from the locked limits, and the crossed corners (slow at -40 C, fast at 105 C
and 1.14 V) are rows of their own. The source column says what a figure rests
on: the loop model fitted to block runs at the same corner, the schematic (in
the configuration ``signoff/rudil.toml`` with the drawn divider's cells
``ilfd_core`` and ``ilfd_bank`` as their extracted layout), or the extracted
layout alone (``signoff/ilfd.toml``). The lock rows on transistors use the
specification's two-run method, a settling run with a behavioural oscillator
and dividers fitted at that corner followed by ten reference cycles of the
whole transistor deck (Closed loop, Lock on transistors). A stretch row is
printed and gates nothing, and an open item stands in ``signoff/pending`` with
its reason.

.. begin characteristics

This table is generated by ``make datasheet`` from the reports of the CI run.

.. end characteristics

Random jitter
-------------

ngspice has no periodic noise analysis and its devices are silent in
transient, so the jitter is an estimate, never a simulated random jitter. The
model bench finds each block's noise with ``.noise`` at bias points taken from
its own cycle or edge, weights it by an impulse sensitivity from 20 small
charge kicks (oscillators) or by the slope and time constant of each edge
(detector, dividers, buffer and corrector), and shapes it by the fitted loop
(Random jitter estimate). The row takes the reference as noiseless and reports
the band, among those that reach 6.0 GHz inside the window, with the largest
total.

A reference with the profile below is added for this datasheet. Its phase
noise, single-sideband at 200 MHz, is a floor of -150 dBc/Hz with a 1/f region
below 1 MHz,

.. math::

   L(f) = -150\ \mathrm{dBc/Hz} + 10 \log_{10}\left(1 + \frac{1\ \mathrm{MHz}}{f}\right)

which is -130 dBc/Hz at 10 kHz, -140 dBc/Hz at 100 kHz and -147 dBc/Hz at
1 MHz. It is an assumption, not the data of a part. The reference's time error
reaches the 2.0 GHz clock through the closed loop, and the added jitter is

.. math::

   \sigma^2 = \int_{10\ \mathrm{kHz}}^{100\ \mathrm{MHz}}
   \frac{2 \cdot 10^{L(f)/10}}{(2 \pi f_{ref})^2}
   \left|\frac{G(f)}{1 + G(f)}\right|^2 \mathrm{d}f

with G the open-loop gain of ``model/linear.py``. The multiplication to
2.0 GHz adds no factor of its own, since the clock's time error follows the
reference's. G takes the model bench's fitted filter at the corner, the mean
of its up and down currents and the slope of its tuning table at 6.0 GHz, on
the band of the row's worst total. The reference is uncorrelated with the
other sources, so the totals add in quadrature. The divider's injection lock,
whose corner lies near 15 to 21 MHz, is not part of ``model/linear.py`` and is
left out of this transfer. The computation is ``reference_jitter_s`` in
``doc/datasheet.py``, and ``python3 doc/datasheet.py reference
PARAMETERS.json`` prints it for every band that reaches 6.0 GHz. On the committed ``model/typical.json`` (model
bench at typical on d2c9fad, schematic blocks) the reference adds an estimated
0.125 ps rms on band 6 at 205 MHz/V and 308 uA, with 4.65 MHz of linear
bandwidth. The table gives the same estimate at each corner of the CI run.

.. begin jitter

This table is generated by ``make datasheet`` from the reports of the CI run.

.. end jitter

Divider lock margin
-------------------

The divider holds lock only while the VCO's frequency lies within its lock
range about three times the divider's free-running frequency. Both tanks
follow one band code and one vtune, so only the residual tracking error has to
fit in that range. The lock
is decided by holding (Divide-by-3 injection-locked divider, Bench). A point
holds when each of its last eight divider cycles carries exactly three VCO
cycles and the injection phase moves by less than 0.0025 VCO cycle over them.

margin_pct is the largest detuning toward the nearer lock edge that the
divider holds, least over the probed points. The bench probes the points whose
settled injection phase lies nearest either extreme, and both ends of the
control range at codes 0 and 15, by switching a bench capacitor of 2 C m onto
one tank, with C the tank's capacitance at its measured frequency and m the
detuning (the divider's tank toward the low edge, the VCO's toward the high
edge).
Every probe starts at 0.5%, and a probe that slips is tried again at 0.4, 0.3,
0.2 and 0.1%. A figure of 0.5 therefore means that every probe held the row's
0.5% and no larger detuning was tried. The figure is given at five settings,
each on the VCO driving the extracted divider through 16 codes at 0.35, 0.6 and
0.85 V:

.. list-table:: Settings of the margin
   :header-rows: 1

   * - Setting
     - Row
   * - typical, slow and fast
     - ``margin``
   * - slow at -40 C
     - ``margin_cold``
   * - fast at 105 C and 1.14 V
     - ``margin_hot``

The figures stand in the electrical characteristics with the divider_lock
rows of the same runs.

Limits of operation
-------------------

Divider out of lock
   A divider that has lost injection lock still tunes with vtune through its
   replica tank, so the loop can lock the divider's free-running frequency to
   the reference while the VCO beats against it. The counts then read on
   target and locked is high, and no rule of the logic can tell this state
   from lock. The design margin carries this case. The divider must hold 0.5%
   of detuning toward the nearer edge at every setting (the margin rows), and
   every bench that claims lock requires exactly three VCO cycles in each
   divider cycle. Where a margin row is an open item, this case is not
   covered at that setting. Operation outside 1.14 to 1.26 V and -40 to
   105 C is not covered either. At slow's least-margin point (code 0,
   0.85 V) the divider holds through a 50 mV step of vdd down and up, and its
   injection phase returns within 0.0031 cycle 100 ns after the step
   (``make ilfd-step``, development runs on 7d67fbe, extracted divider).

Held code over temperature
   The code found at calibration is held while the die warms or cools, and
   the loop must then keep 6.0 GHz with vtune between 0.25 and 0.95 V. Over
   -40 to 105 C the codes that the search keeps for 6.0 GHz hold it between
   0.289 and 0.763 V at the three corners (Held-code drift, schematic VCO
   loaded by the extracted divider core, circuits of 8625850, drift mode of
   70fdc8c), and the loop moves vtune up by 0.07 to 0.16 V as the die warms.
   Over the reference range the comparison's 0.52% resolution leaves some
   near-ties outside 0.25 to 0.95 V after a full swing of temperature (4 and
   1 of 61 reference frequencies at typical, 10 and 8 at slow, for a lock at
   -40 and at 105 C). Such a part can lose lock at the other end of the
   range, and with relock set it then searches again. A code locked at a
   window edge, which the search no longer keeps, would need vtune outside
   0.25 to 0.95 V at typical and slow (Held-code drift). The divider bench
   holds the divider at 0.35, 0.6 and 0.85 V, so its lock at 0.25 and 0.95 V
   has not been run.

Held trim over temperature
   The duty search runs once, before lock is declared, and RUN holds the
   code, so the duty of clk_out then follows temperature and supply. At slow,
   a code found at 105 C and held at -40 C leaves the duty above 51.5%,
   outside the specification's 50 ± 1.5%. The duty row is met by a trim at
   each corner, not by a held trim, and no bench in CI runs a held trim. A
   restart, or a relock, trims again.

Plots
-----

.. figure:: plots/tuning.png

   Tuning curves of the 16 bands at typical, slow and fast (bench ``vco``,
   schematic, circuits of 0863081 with 555 fF fixed capacitors, before the
   drawn divider), drawn by ``doc/plots/plot_tuning.py``. The present range
   and overlap are the rows range_low, range_high and band_overlap.

.. figure:: plots/lock.png

   Phase error of the full transistor runs after the release of preset and a
   reference step in lock (bench ``loop_full``, ``make loop-full``, typical,
   slow and fast, extracted divider, commit ee19c97), drawn by
   ``doc/plots/plot_lock.py``.

.. figure:: plots/noise.png

   Estimated phase noise of the 2.0 GHz clock by source at typical (bench
   ``model`` at typical on 101eb0f, schematic), drawn by
   ``doc/plots/plot_noise.py`` from its ``phase_noise.csv``.

.. figure:: plots/ilfd_core.png
   :width: 50%

   ilfd_core as drawn by ``layout/ilfd_core.py`` at commit 5788e96
   (``make layout-plots``).

.. figure:: plots/ilfd_bank.png

   ilfd_bank as drawn by ``layout/ilfd_bank.py`` at commit 5788e96
   (``make layout-plots``).
