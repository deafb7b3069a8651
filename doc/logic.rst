Control logic
=============

The control logic brings Rudil from reset release to lock and watches it afterwards. With the loop open and vtune preset to the middle tap it searches the band and keeps the code nearest the target, then closes the loop, corrects the code if vtune settles outside the window, trims the duty cycle of clk_out and declares lock from frequency counts. In lock it reports loss of lock, drift of vtune and a missing clock. The RTL in ``rtl/`` is synthesisable SystemVerilog, one module a file.

=============== ===========================================================
Module          Function
=============== ===========================================================
``rudil_ctrl``  top level, reset and input synchronisers, code multiplexers
``sequencer``   start-up, close, correction, relock and failure states
``freq_count``  count of clk_fb100 in a window of clk_ref100, in one or three parts
``band_search`` binary search, nearest-code comparison, closed-loop steps
``lock_detect`` lock, loss-of-lock and drift rules, reference watchdog
``duty_trim``   chopped 6-bit successive approximation of the trim
``regs``        register port on clk_ctl
=============== ===========================================================

clk_ref100 (the reference divided by 2) clocks everything except the feedback side of ``freq_count`` and the watchdog, which run on clk_fb100 (the feedback divided by 2). ``rst_n`` is asserted asynchronously and released through a two-flop synchroniser in each domain, and the clk_fb100 domain stays in reset until the VCO runs. vlow, vhigh and hi pass through two-flop synchronisers.

Ports and registers
-------------------

============================== === == ====================================================
Port                           Dir W  Function
============================== === == ====================================================
clk_ref100, clk_fb100          in  1  reference and feedback divided by 2
rst_n                          in  1  active-low reset, asserted asynchronously
vlow, vhigh                    in  1  vtune below the low tap, above the high tap
hi                             in  1  duty of clk_out above 50%, in both chop phases
en                             out 1  enables the analog blocks
preset                         out 1  holds vtune at the middle tap and the detector in reset
band                           out 4  band code of both banks, a higher code is slower
icp                            out 2  pump current code
trim, chop                     out 6  duty trim (a higher code raises the duty), chop phase
locked                         out 1  lock declared and the reference present
loss_of_lock, drift            out 1  sticky flags
cal_failed                     out 1  calibration failed, held until restart
fb_absent, ref_absent          out 1  sticky flags of a missing clock (ref_absent also now)
clk_ctl                        out 1  clock of the register port (clk_ref100)
reg_addr, reg_write, reg_wdata in     register port, sampled on the rising edge of clk_ctl
reg_rdata                      out 16 read data, registered on the edge after the address
============================== === == ====================================================

The flags are pins too because the register port stops with the reference.

==== ====== ===== ===== =============================================================
Addr Name   Bits  Reset Function
==== ====== ===== ===== =============================================================
0    CTRL   0     1     enable, IDLE when cleared
0    CTRL   1     0     restart from START, clears the sticky flags, reads 0
0    CTRL   2, 3  0     manual band (no search or correction), manual trim
0    CTRL   4     1     relock after a loss of lock or of the reference
1    STATUS 5:0   0     locked, loss of lock, drift, calibration failed, feedback
                        absent, reference absent; a sticky bit clears on writing 1
1    STATUS 11:8  0     sequencer state
2, 3 BAND,  3:0,  8, 32 band and trim in use, a write sets the manual code
     TRIM   5:0
4    ICP    1:0   1     pump current code
5    COUNT  8:0   0     count of the last window, or of its last part
==== ====== ===== ===== =============================================================

States
------

==== ======= == ====== ===========================================================
Code State   en preset Leaves when
==== ======= == ====== ===========================================================
0    IDLE    0  1      enable is set
1    START   1  1      after 50 cycles, to SEARCH, or CLOSE with a manual band
2    SEARCH  1  1      the comparison ends (CLOSE), or a window times out (FAIL)
3    CLOSE   1  0      after 100 cycles the window is checked
4    CORRECT 1  0      120 cycles after a code step the window is checked again
5    ACQUIRE 1  0      lock and trim done (RUN), 8 windows or a time-out (FAIL)
6    RUN     1  0      loss of lock, to START with relock, to HOLD without
7    HOLD    1  0      restart
8    PARK    1  1      restart
9    FAIL    1  1      restart
==== ======= == ====== ===========================================================

The window check uses the synchronised vlow and vhigh. Inside the window it moves to ACQUIRE, outside it at code 15 with vlow or code 0 with vhigh it fails, and otherwise it steps the band one code (vlow raises it), at most twice. A returning reference restarts from START with relock and parks without it.

Rules
-----

A window of N clk_ref100 cycles has a count target of N. A count can differ by one from the window phase alone, and no rule acts on such a difference.

Band search
   Bits 3 to 0 are tried with windows of 64, 64, 128 and 128 cycles, each opened 4 cycles after the code changes. A trial code that counts below the target is slow and its bit is dropped, and a count equal to the target reads as not slow. The result c is the slowest code that did not read slow. Code c + 1 is slow, while c can be slow by up to one count of its window (1.6 or 0.8%), so the nearest code is c - 1, c or c + 1.

Nearest code
   A window of 576 cycles runs c - 1, c and c + 1 for 192 cycles each (c held between 1 and 14), the band stepping on the window's split edges. The parts are counted back to back, so parts one and two, and parts two and three, are each one stretch of counting with a phase error below one count, and two codes equally far from the target read exactly 384. The logic keeps c - 1 when parts one and two read below 384, c + 1 when parts two and three read above 384, and c otherwise. A pair is decided correctly whenever the two codes' offsets from the target, added with their signs, exceed 1/192 (0.52%), so the kept code lies within half a band step plus 0.26% of the target at the preset voltage.

Lock, loss of lock and drift
   ACQUIRE declares lock after two successive 64-cycle windows that count 63 to 65 with vtune inside the window, once the trim is done. In RUN a 128-cycle count off by 2 or more sets loss of lock and, with relock, restarts the search. vtune outside the window in RUN sets the drift flag only.

Missing clocks
   A window waits 24 cycles after it closes for its count, and without one reads 0 and sets fb_absent. clk_ref100 toggles a heartbeat every 16 cycles, and a counter on clk_fb100 raises ``ref_missing`` after 64 cycles without one, which forces preset high and locked low on the pins until the clk_ref100 side acknowledges it.

Duty trim
   A 6-bit successive approximation runs in each chop phase, each trial standing 8 cycles before hi is read (a high answer drops the bit), and the trim is (code0 + code1 + 1) / 2, which cancels the comparator's offset.

================================== ========= ==============================================
Crossing                           Direction Method
================================== ========= ==============================================
``phase_gray`` (3 bits)            ref to fb Gray code, two-flop synchroniser
``split``                          ref to fb toggle, two-flop synchroniser
``echo_fb`` (2 bits)               fb to ref Gray code of the stop number, two-flop synchroniser
``held_count``, ``_one``, ``_two`` fb to ref held still from the echo to the next open
heartbeat, acknowledge             ref to fb two-flop synchroniser
``ref_missing``                    fb to ref level, two-flop synchroniser, acknowledged
================================== ========= ==============================================

The split toggle has the phase's synchroniser depth, so each part starts on the feedback edge at which the last stops. The feedback side counts only from an open it saw and echoes only the close one step after it, so a clk_fb100 that stops and starts never yields a stale count.

Testbench
---------

``bench/logic_tb/`` closes the logic's loops around the loop model (``model/loop_model.py``). ``logic_bench.sv`` counts unknown output bits at every edge of either clock, ``harness.py`` hands band, icp, preset and en to the model every 10 ns and toggles the clocks at the edges it returns, and ``tables.py`` holds the polarities and table edits. hi comes from a comparator model whose offset changes sign with chop. ``python3 bench/logic.py lock --params P.json --fref F --out DIR`` prints ``lock_us`` for the model bench.

Every case starts at reset release with ``model/typical.json`` or an edited copy, at 200 MHz unless stated, and fails on any unknown output bit. A lock check asks for lock within 15 us on a code that reaches the target inside the window, vtune inside it, no flag, the trim within one code of the ideal, and 3 us of 128-cycle counts within one of 128.

====================== ===================================================================
Case                   Set-up, and what must hold
====================== ===================================================================
reset_unknowns         reset released with both clocks stopped, and again in lock
lock_195, _200, _205   lock check at each reference
target_code0, _15      only code 0, or only code 15, reaches the target: lock check on it
band_edges             code 8 reads 126.5 to 129.5 counts: lock check
band_correction        steps doubled, target a quarter step below code 8, which reaches
                       0.15 of a step below the preset, code 9 0.9 or 0.6 above it: one
                       correction to code 9 and lock, or two and failure
nearer_second, _first  target 0.85 or 0.15 of the way from code 6 to 7 at the preset
                       (distances 0.71% apart), clk_fb100 0 to 7500 ps late: lock check
                       on code 7, or 6, at each phase
window_phase           code 8 on the target, clk_fb100 0 to 7500 ps late: lock check
fb_stopped_in_search   oscillator off, or stopped in the search: cal_failed, fb_absent
ref_stopped_in_lock    reference stopped and restored: ref_absent, vtune parked, relock
calibration_impossible target 2% beyond code 0 or 15: cal_failed, never locked
wrong_divider_ratio    model divider at 2 and at 4: cal_failed, never locked
drift_in_lock          table drifts slow past the high tap: drift set, lock and band held
relock_after_loss      divider at 4 in lock: relock, or HOLD without relock
manual_band_trim       manual BAND, TRIM and ICP: no search, lock, codes read back
duty_trim              comparator offset of +0.35% and -0.35%: trim the mean of the two
====================== ===================================================================

In nearer_second the window phase moves the search's result among codes 6, 7 and 8, and code 7 is kept each time.

Results
-------

The bench runs once around the model fitted at typical.

============================================= ======== ===== ======= ========================= =====
Run                                           failures cases unknown Lock at 195, 200, 205 MHz CPU
============================================= ======== ===== ======= ========================= =====
``signoff sim signoff/rudil.toml logic``,     0        19    0       13.49, 13.15, 12.83 us    28 s
70fdc8c                                                              on bands 9, 6 and 4
============================================= ======== ===== ======= ========================= =====

In lock_200 the search ends 10.71 us after reset release (five windows in 1017 cycles with their settling and echo), CLOSE takes 1.00 us and ACQUIRE 1.44 us. A closed-loop correction adds 1.23 us, so at 195 MHz one stays inside the specification's 15 us and two would not. Around the model fitted at each corner (``signoff sim signoff/rudil.toml model --corner typical,slow,fast``, 2449862) lock took 13.49, 13.49 and 13.48 us at 195 MHz at typical, slow and fast. The planted fault ``band_search_inverted`` (``tests/faults/band_search_inverted.patch``) inverts the slow test of the search, and on a patched copy of 70fdc8c the bench failed 17 of 19 cases (wrong_divider_ratio fails either way and manual_band_trim skips the search).

Design notes
------------

Nearest code by count
   The search alone keeps the slowest code that did not read slow, up to a whole step from the target, and such a code locked at a window edge can leave 0.25 to 0.95 V over temperature (Held-code drift). Pairs counted in one stretch carry a single phase error, so parts of 192 cycles resolve 0.52% for 3.5 us of lock time, where separate windows of 64 or 128 cycles would resolve 1.6 or 0.8%. The whole reference range asks for about 0.24%, which a count of clk_fb100 cannot give within 15 us.

Physical flow
-------------

``flow/run.py`` takes the RTL through the kit's stock OpenROAD-flow-scripts for ihp-sg13g2 outside the repository, prints the flow's figures and exits with 1 on a failed step or an unread report. It times clk_ref100 at 9.5 ns and clk_fb100 at 8.5 ns at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a derate of 0.95 and 1.05, and bounds each crossing to one period of the capturing clock (``flow/constraint.sdc``). ``flow/make_tracks.tcl`` replaces the platform's tracks, which miss the cells' grid, and ``flow/post_cts.tcl`` repairs timing after the tree with propagated clocks. The flow's ``make lvs`` checks nothing on ihp-sg13g2, so LVS of the logic is not claimed.

================================== ======== ======== ========== ===== ========= ===== =====
Run                                Setup    Hold     Violations Cells Area      Wall  CPU
================================== ======== ======== ========== ===== ========= ===== =====
flow bench (``signoff sim``),      4.641 ns 0.189 ns 0          1595  26944 um2 265 s 353 s
4bbecd5
================================== ======== ======== ========== ===== ========= ===== =====

The comparison adds 277 cells, and the logic fills 40.4% of its core.
