Control logic
=============

The control logic brings Rudil from reset release to lock and watches it afterwards. It searches the band code with the loop open and vtune preset to 0.6 V, closes the loop, corrects the code in closed loop when vtune settles outside the 0.35 to 0.85 V window, trims the duty cycle of clk_out in parallel, and declares lock from frequency counts. In lock it reports loss of lock, drift of vtune and a missing reference or feedback clock. The RTL is plain synthesisable SystemVerilog in ``rtl/``, one module a file, with no initial blocks and no delays.

.. list-table:: Modules
   :header-rows: 1

   * - Module
     - Function
   * - ``rudil_ctrl``
     - top level, reset synchronisers, input synchronisers, code multiplexers
   * - ``sequencer``
     - start-up, close, correction, relock and failure state machine
   * - ``freq_count``
     - windowed count of clk_fb100 cycles against clk_ref100 cycles
   * - ``band_search``
     - binary search of the band code, final-code window, closed-loop steps
   * - ``lock_detect``
     - lock, loss of lock and drift rules, reference watchdog
   * - ``duty_trim``
     - chopped 6-bit successive approximation of the trim code
   * - ``regs``
     - register port clocked by clk_ctl

Clocks and reset
----------------

The logic has two clock domains. clk_ref100 is the reference divided by 2 and clocks everything except the feedback side of ``freq_count`` and the watchdog, which run on clk_fb100, the feedback divided by 2. clk_ctl is clk_ref100 brought out for the register port.

``rst_n`` is asserted asynchronously in both domains and released through a two-flop synchroniser in each. The oscillators are off during reset, so the clk_fb100 domain stays in reset until the VCO runs after Start, and every register there holds its reset value meanwhile. vlow, vhigh and hi pass through two-flop synchronisers on clk_ref100 before use.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk_ref100
     - in
     - 1
     - reference divided by 2, main logic clock
   * - clk_fb100
     - in
     - 1
     - feedback divided by 2, counted against clk_ref100
   * - rst_n
     - in
     - 1
     - active-low reset, asserted asynchronously
   * - vlow
     - in
     - 1
     - vtune below the low tap (0.35 V)
   * - vhigh
     - in
     - 1
     - vtune above the high tap (0.85 V)
   * - hi
     - in
     - 1
     - duty of clk_out above 50%, in both chop phases
   * - en
     - out
     - 1
     - enables bias, oscillators, pump and servo, buffers and comparators
   * - preset
     - out
     - 1
     - holds vtune at 0.6 V and the detector in reset, released to close the loop
   * - band
     - out
     - 4
     - band code of the VCO and divider banks, a higher code lowers the frequency
   * - icp
     - out
     - 2
     - pump current code
   * - trim
     - out
     - 6
     - duty trim code, a higher code raises the duty
   * - chop
     - out
     - 1
     - chop phase of the duty comparator
   * - locked
     - out
     - 1
     - lock declared and the reference present
   * - loss_of_lock
     - out
     - 1
     - sticky loss-of-lock flag
   * - drift
     - out
     - 1
     - sticky flag, vtune left the window in lock
   * - cal_failed
     - out
     - 1
     - calibration failed, held until restart
   * - fb_absent
     - out
     - 1
     - sticky flag, a window ended with no clk_fb100 count
   * - ref_absent
     - out
     - 1
     - reference missing now, or sticky flag of an earlier absence
   * - clk_ctl
     - out
     - 1
     - clock of the register port (clk_ref100)
   * - reg_addr
     - in
     - 3
     - register address
   * - reg_write
     - in
     - 1
     - write strobe, sampled on the rising edge of clk_ctl
   * - reg_wdata
     - in
     - 16
     - write data
   * - reg_rdata
     - out
     - 16
     - read data, registered on the rising edge of clk_ctl that follows the address

locked and the flags are brought out as pins because the register port stops with the reference.

Registers
---------

Fields not listed read as 0. A write to CTRL writes every field, so software writes the whole value it wants.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Reset
     - Function
   * - 0
     - CTRL
     - 0 enable
     - 1
     - starts the sequence when set, parks the loop in IDLE when cleared
   * - 0
     - CTRL
     - 1 restart
     - 0
     - writing 1 restarts from Start and clears the sticky flags, reads as 0
   * - 0
     - CTRL
     - 2 manual band
     - 0
     - band comes from BAND, and the search and corrections are skipped
   * - 0
     - CTRL
     - 3 manual trim
     - 0
     - trim comes from TRIM, and the duty search is skipped
   * - 0
     - CTRL
     - 4 relock
     - 1
     - restarts the search after a loss of lock or an absent reference
   * - 1
     - STATUS
     - 0 locked
     - 0
     - lock declared (state RUN)
   * - 1
     - STATUS
     - 1 loss of lock
     - 0
     - sticky, write 1 to clear
   * - 1
     - STATUS
     - 2 drift
     - 0
     - sticky, write 1 to clear
   * - 1
     - STATUS
     - 3 calibration failed
     - 0
     - state FAIL
   * - 1
     - STATUS
     - 4 feedback clock absent
     - 0
     - sticky, write 1 to clear
   * - 1
     - STATUS
     - 5 reference absent
     - 0
     - sticky, write 1 to clear
   * - 1
     - STATUS
     - 11:8 state
     - 0
     - sequencer state code
   * - 2
     - BAND
     - 3:0
     - 8
     - reads the band in use, a write sets the manual band
   * - 3
     - TRIM
     - 5:0
     - 32
     - reads the trim in use, a write sets the manual trim
   * - 4
     - ICP
     - 1:0
     - 1
     - pump current code
   * - 5
     - COUNT
     - 8:0
     - 0
     - count of the last window

States
------

.. list-table::
   :header-rows: 1

   * - Code
     - State
     - en
     - preset
     - Leaves when
   * - 0
     - IDLE
     - 0
     - 1
     - enable is set
   * - 1
     - START
     - 1
     - 1
     - 50 cycles have passed, to SEARCH, or to CLOSE with a manual band
   * - 2
     - SEARCH
     - 1
     - 1
     - the final window ends (CLOSE), or a window times out (FAIL)
   * - 3
     - CLOSE
     - 1
     - 0
     - 100 cycles have passed and the window is checked
   * - 4
     - CORRECT
     - 1
     - 0
     - 120 cycles after a code step, the window is checked again
   * - 5
     - ACQUIRE
     - 1
     - 0
     - lock and trim are done (RUN), or 8 windows pass without lock or a window times out (FAIL)
   * - 6
     - RUN
     - 1
     - 0
     - loss of lock, to START with relock set and to HOLD without
   * - 7
     - HOLD
     - 1
     - 0
     - restart
   * - 8
     - PARK
     - 1
     - 1
     - restart
   * - 9
     - FAIL
     - 1
     - 1
     - restart

The window check at the end of CLOSE and CORRECT works on the synchronised vlow and vhigh. Inside the window it moves to ACQUIRE. Outside the window at code 15 with vlow, or at code 0 with vhigh, it fails. Otherwise it steps the band one code (vlow raises the code, vhigh lowers it) and enters CORRECT, at most twice, after which it goes to ACQUIRE and lets the lock rule decide. With a manual band it goes straight to ACQUIRE.

A returning reference (see the watchdog below) restarts the sequence from START with relock set and sends it to PARK without. Clearing enable sends every state to IDLE.

Rules
-----

The count target of a window of N clk_ref100 cycles is N, because both clocks are divided by 2 and the feedback runs at the reference frequency in lock.

Band search
   The search tries bits 3 to 0 in turn with windows of 64, 64, 128 and 128 cycles. A trial code whose count is below the target is slow and its bit is dropped. A count equal to the target reads as not slow, so the trial code stays in the answer. The final code is then measured in a 64-cycle window, which also covers code 0, the one code no trial visits. Every window starts at least 4 cycles after the code changes.

Lock
   In ACQUIRE the logic runs 64-cycle windows. A window is good when its count is 63, 64 or 65 and vtune is inside the window at its end. Lock is declared after two successive good windows, once the duty trim is done.

Loss of lock and drift
   In RUN the logic runs 128-cycle windows. A count off the target by 2 or more sets the sticky loss-of-lock flag and, with relock set, restarts the search. A count off by one is never acted on, since the window phase alone gives that. vtune outside the window in RUN sets the sticky drift flag and nothing else, because a held code must keep working over 0.25 to 0.95 V.

Feedback clock absent
   A window waits up to 24 cycles after it closes for the count from the clk_fb100 side. With no count it reads 0 and sets the feedback-clock-absent flag. In SEARCH or ACQUIRE that fails calibration, and in RUN the zero count is a loss of lock.

Reference watchdog
   clk_ref100 toggles a heartbeat every 16 cycles. A counter on clk_fb100 restarts at each heartbeat edge and, after 64 clk_fb100 cycles without one, raises ``ref_missing``. That signal forces preset high and locked low at once, on the pins, and shows on ref_absent. It is held until the clk_ref100 side has seen it and acknowledged it, which is when the sequencer sets the sticky reference-absent flag and restarts or parks.

Duty trim
   The search starts when the loop closes and runs a 6-bit successive approximation in chop phase 0 and again in phase 1. Each trial code stands 8 cycles before hi is read. A high answer drops the trial bit. The final code is the mean of the two, rounded up, (code0 + code1 + 1) / 2, which cancels the comparator's offset.

Clock-domain crossings
----------------------

.. list-table::
   :header-rows: 1

   * - Signal
     - From
     - To
     - Method
   * - ``freq_count.phase_gray`` (3 bits)
     - clk_ref100
     - clk_fb100
     - Gray code, one bit changes per open or close, two-flop synchroniser
   * - ``freq_count.echo_fb`` (2 bits)
     - clk_fb100
     - clk_ref100
     - Gray code of the stop number, two-flop synchroniser
   * - ``freq_count.held_count`` (9 bits)
     - clk_fb100
     - clk_ref100
     - held still from the echo until the next window opens, sampled after the echo arrives
   * - ``lock_detect.heartbeat``
     - clk_ref100
     - clk_fb100
     - toggle, two-flop synchroniser
   * - ``lock_detect.ref_missing``
     - clk_fb100
     - clk_ref100
     - level, two-flop synchroniser, acknowledged by a level back
   * - ``lock_detect.acknowledge``
     - clk_ref100
     - clk_fb100
     - level, two-flop synchroniser
   * - vlow, vhigh, hi
     - analog
     - clk_ref100
     - two-flop synchroniser

The count bus needs a false path (or a maximum delay of one clk_ref100 period) in the flow. The pins preset, locked and ref_absent combine a clk_ref100 register with ``ref_missing`` from the clk_fb100 side.

A window's protocol tolerates a clk_fb100 that stops and starts again. The clk_fb100 side counts only from an open that it saw and echoes only a close that follows it by one step, and the clk_ref100 side accepts an echo only after it has seen the echo differ from the expected value. A stale count is never taken as a new one.

Start-up timing
---------------

The times below are the state changes in case ``lock_200`` of the logic bench
with a 200 MHz reference, from ``python3 bench/logic.py`` on a clean clone of
commit 566e8a3, whose RTL the present one equals, with the ``model/typical.json``
committed then. The later run in Results gives 8.03 us to lock at 200 MHz with
the present parameters.

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles of clk_ref100
     - Time after reset release
   * - reset synchroniser
     - 2 to 3
     - 0.03 us
   * - START
     - 50
     - 0.54 us
   * - SEARCH, five windows of 448 cycles and their overhead
     - 505
     - 5.59 us
   * - CLOSE
     - 100
     - 6.59 us
   * - ACQUIRE, two 64-cycle windows
     - 145
     - 8.04 us

The duty trim takes 96 cycles from CLOSE and ends before ACQUIRE does. Each
closed-loop correction adds 120 cycles (1.2 us), so two corrections give about
10.4 us. The search takes 5.0 us against the plan's 4.2 us, because of the
64-cycle final window and about 11 cycles of settling, hand-over and echo around
each window. Start-up stays inside the 10 us budget without corrections and
inside the specification's 15 us with two.

Testbench
---------

``bench/logic_tb/`` closes the logic's loops around the edge-by-edge loop model
(``model/loop_model.py``). ``logic_bench.sv`` wraps ``rudil_ctrl`` and counts
unknown output bits, ``harness.py`` drives it from cocotb, ``tables.py`` holds
the polarity constants and the tuning-table edits, ``cases.py`` holds the cases
and ``lock_run.py`` the lock-time run.

Every 10 ns of simulated time the harness hands the logic's band, icp, preset and
en to the model, advances it, and toggles clk_ref100 and clk_fb100 at each
reference and feedback edge that the model returns. vlow and vhigh follow the
model's vtune against the taps in ``window_v``. hi comes from a duty comparator
model that averages the corrector's duty with a 14 ns time constant, decides at
each rising edge of clk_ref100 and answers 200 ps later. Its offset changes sign
with chop while its output keeps its sense, so each chop phase ends on a
different code. The polarities are typed as constants in ``tables.py``, and a
tuning table whose codes do not fall in frequency fails the case.

``logic_bench.sv`` checks every output bit at every rising edge of either clock
once reset has first been applied, and a case fails on any unknown (x or z) bit.

``python3 bench/logic.py lock --params P.json --fref F --out DIR`` runs one lock
case with those parameters and that reference, prints ``lock_us``, the time from
reset release to locked, and exits with 1 when lock is not declared within 30 us.
The model bench uses it for its lock_time row, at about 4 CPU-seconds a run.

Cases
-----

Every case runs from reset release with ``model/typical.json`` or a copy with an
edited tuning table, at 200 MHz unless stated, and fails on any unknown output
bit. A lock check means lock within 15 us on a code that holds the target inside
the window, vtune inside the window, no flag set, the trim within one code of
the ideal, then 3 us in lock with every 128-cycle count within one of 128.

.. list-table::
   :header-rows: 1

   * - Case
     - Set-up
     - Passes when
   * - reset_unknowns
     - reset released with both clocks stopped, reset again between clock edges in lock
     - no unknown bit, reset values on the outputs, lock both times
   * - lock_200, lock_195, lock_205
     - reference at 200, 195 and 205 MHz
     - lock check
   * - target_code0
     - table scaled so that code 1 falls half a step short of the target at 0.85 V
     - lock check on code 0
   * - target_code15
     - table scaled so that code 14 lies half a step above the target at 0.35 V
     - lock check on code 15
   * - band_edges
     - code 8 reads 128 - 1.5 to 128 + 1.5 counts at 0.6 V, in half-count steps
     - lock check in all seven
   * - band_correction
     - band steps doubled, and band 8's reach below the preset voltage cut to 0.55 or 0.3 of a step (every band alike), target 0.6 of a step below code 8 at the preset voltage
     - one correction to code 9 and lock, or two corrections and failure
   * - window_phase
     - code 8 on the target at 0.6 V, clk_fb100 delayed by 0, 1, 2500, 4999, 5000 and 7500 ps, reset release moved by up to 7 ns
     - lock check with 6 us in lock
   * - fb_stopped_in_search
     - oscillator never started, then an oscillator stopped 1.5 us into the search and a restart with it running
     - cal_failed and fb_absent set, STATUS shows FAIL, the port answers, lock after restart
   * - ref_stopped_in_lock
     - reference stopped in lock, then restored
     - locked falls, ref_absent and preset set, vtune parked within 20 mV of 0.6 V, relock, STATUS keeps the flag
   * - calibration_impossible
     - target 2% above code 0 at 0.85 V, or 2% below code 15 at 0.35 V
     - cal_failed on the rail code, STATUS shows FAIL, never locked
   * - wrong_divider_ratio
     - model divider at 2 and at 4 instead of 3
     - cal_failed, never locked
   * - drift_in_lock
     - the model's whole tuning table drifts slow in steps of 0.05% every 0.3 us until vtune passes the high tap, then returns
     - drift set, lock held, no loss of lock, band unchanged, drift cleared by a STATUS write
   * - relock_after_loss
     - model divider at 4 in lock, with relock set and then cleared
     - loss of lock, relock within 15 us, then HOLD with the band kept, lock after restart
   * - manual_band_trim
     - BAND, TRIM 21 and ICP 2 written in START with both manual bits, at a reference whose best code is not the reset band 8
     - no search, lock on the written band, trim 21, icp 2 on the pins and in the model, registers read back
   * - duty_trim
     - comparator offset of +0.35% and -0.35% of duty, 0.1% of duty a code
     - each chop code is the highest the comparator reads as not above 50%, the trim is their rounded mean

Results
-------

The bench runs once, at no corner, around the model fitted at typical.

.. list-table::
   :header-rows: 1

   * - Run
     - failures
     - cases
     - unknown_outputs
     - Lock at 195, 200 and 205 MHz
     - CPU
   * - CI run of 4a5a995 (``signoff run``)
     - 0
     - 17
     - 0
     - not recorded
     - 27 s
   * - ``signoff sim signoff/rudil.toml logic`` at a8d8da0, ``model/typical.json`` from the model bench of d2c9fad
     - 0
     - 17
     - 0
     - 8.24, 8.03 and 7.83 us on bands 9, 6 and 4
     - not recorded

The planted fault ``band_search_inverted`` (tests/faults/band_search_inverted.patch)
inverts the slow test of the band search, so that a count at or above the target
reads as slow. On a patched clone of commit 566e8a3 the bench printed 15 failures
of 17 cases. wrong_divider_ratio and manual_band_trim still pass, since the first
fails either way and the second skips the search. The CI run of 4a5a995 caught
all four planted faults.

Design notes
------------

Two clock drivers
   The first full run shared one simulation between the sub-runs of a case and
   left each sub-run's clock driver running, so two drivers toggled the clocks
   together. Each sub-run now cancels the previous driver before it applies
   reset.

Duty check on a code boundary
   The first duty-trim check allowed one code of error around a decision
   boundary that fell exactly on a code, and floating-point rounding failed it.
   The duty models now place each boundary between codes and the check asks for
   the exact code.

Manual band written too early
   The manual band case first wrote BAND right after reset release, before the
   clk_ref100 reset synchroniser had let go, and the write was lost. It passed
   anyway, because the hand-made tuning table used then put the best code at 8,
   the reset band. The case now waits for START and picks a reference whose best
   code is not 8.

Physical flow
-------------

``flow/run.py`` takes the RTL through the kit's stock OpenROAD-flow-scripts in
``$FLOW_HOME`` for the platform ihp-sg13g2, with ``rudil_ctrl`` as the top. It
copies ``flow/`` and ``rtl/*.sv`` into a working folder outside the repository,
which is ``$SIGNOFF_DIR/flow`` under signoff and ``/tmp/flow-work`` for ``make
flow``, and runs ``make finish`` there with two threads. It then reads the
flow's own reports and prints its figures as ``name = number`` lines. The bench
``flow`` in ``signoff/rudil.toml`` runs it once, at no corner, since the flow
times the logic at the slow and fast Liberty corners itself. Neither the
database nor the GDS is kept in the repository.

.. list-table:: Flow settings (``flow/config.mk``, ``flow/constraint.sdc``)
   :header-rows: 1

   * - Setting
     - Value
   * - Synthesis front end
     - slang (``SYNTH_HDL_FRONTEND``)
   * - Corners
     - slow (``sg13g2_stdcell_slow_1p08V_125C``) and fast (``sg13g2_stdcell_fast_1p32V_m40C``)
   * - Clock periods
     - clk_ref100 9.5 ns, clk_fb100 8.5 ns
   * - Derate
     - 0.95 early and 1.05 late, on cells and nets
   * - Port delays
     - inputs 2.0 ns maximum and 0.1 ns minimum, outputs 2.0 ns and 0 ns, against clk_ref100
   * - Port drive and load
     - sg13g2_buf_4, 10 fF
   * - Crossings
     - at most one period of the capturing clock without clock latency, no hold check
   * - Floorplan
     - 35% core utilisation, placement density 0.6
   * - Routing tracks
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5, layer adjustment 0.3
   * - Clock tree
     - clusters of 8 sinks at most, buffers 100 um apart, sg13g2_buf_8 and sg13g2_buf_16
   * - Timing repair
     - after the tree, on the SDC read again with propagated clocks, hold margin 0.2 ns
   * - Fill
     - sg13g2_fill_1, 2, 4 and 8, without decap cells

The Liberty fanout limit of 8 holds on the clock tree too, which sets the
cluster size. The platform's own tracks miss the cells' grid, so
``flow/make_tracks.tcl`` replaces them. The flow's repair after the tree is
skipped, and ``flow/post_cts.tcl`` runs it instead once the SDC has been read
again with ``::clock_tree_built`` set, because ``create_clock`` would otherwise
leave the clocks ideal for the repair. The SDC path reaches that step as
``RUDIL_SDC``, since the flow has unset ``SDC_FILE`` by then.

The tree's buffer list is named in the configuration. With the flow's own
list, the tree builder took the port buffer of clk_ctl, a sg13g2_buf_1 on
clk_ref100, for an existing tree (CTS-0105) and left clk_ref100 without a tree, driving
its registers straight from the port.

.. list-table:: Figures of the flow bench
   :header-rows: 1

   * - Figure
     - Source
   * - setup_slack_ns, hold_slack_ns
     - the lesser of the slow and fast worst slacks that ``flow/final_report.tcl`` writes after extraction in the final stage, checked against the flow's metrics
   * - violations
     - the sum of route_violations and antenna_violations
   * - route_violations
     - the detailed router's last violation count in ``5_2_route.log``
   * - antenna_violations
     - nets that ``check_antennas`` finds in the final database
   * - cells, area_um2, utilisation_pct
     - the flow's final instance count, area and utilisation, fill cells left out
   * - flow_s, flow_cpu_s
     - wall and CPU time of ``make finish``

A failed flow step, a missing report or log, or a line that does not read as
expected where a figure belongs makes the script exit with 1 and print no
figure. ``tests/test_flow.py`` holds the parser to hand-written excerpts in
``tests/cases/flow/``.

The flow's own ``make lvs`` does not check the layout on ihp-sg13g2 as
installed. The platform names no LVS deck, and the target only writes "LVS not
supported on this platform" into ``6_lvs.lvsdb``. LVS of the logic is therefore
not claimed.

.. list-table:: Results of the stock flow on the RTL
   :header-rows: 1

   * - Run
     - Setup slack
     - Hold slack
     - Violations
     - Cells
     - Area
     - Utilisation
     - Wall
     - CPU
   * - ``signoff sim signoff/rudil.toml flow`` at ee2afb7
     - 4.536 ns (slow)
     - 0.189 ns (fast)
     - 0
     - 1318
     - 22025 um²
     - 41.1%
     - 234 s
     - 356 s

The run built 54 clock buffers and left no slew, capacitance or fanout
violation.
