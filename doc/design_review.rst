Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the specification and the plan. They worked concrete cases by reading and arithmetic and reported faults that they could show. A second reading of the plan added cases 14 to 18. The first loop on transistors was then read with its netlists, lock transient, tuning curves and open items, the plan was revised, and one reviewer who had only the specification, the revised plan and the locked limits worked the revision by reading and arithmetic. That review added cases 19 to 27. Each row gives the failing case, its severity, the fix, and the test or run that covers it. Where that test belongs to a part that is not built yet, the row says so and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Filter of 9 kOhm, 23 pF and 2 pF with 400 uA and 150 MHz/V peaks 1.85 dB at typical and 2.4 dB at 111 MHz/V, since a zero at a quarter of the crossover always peaks near 1.8 dB.
     - breaks peaking
     - 10 kOhm, 45 pF and 1.2 pF, then rescaled from the measured VCO gain (Bias, charge pump, loop filter and window comparators, Loop filter).
     - Model bench rows bandwidth and peaking at every corner (Loop model, Results).
   * - 2
     - One count in a 128-cycle window is 0.7 of a band step, so a tie between two bands can rail vtune while the count still reads 128 and lock is declared.
     - breaks lock
     - The final band is chosen in closed loop. vwin compares vtune with 0.35 V and 0.85 V, and an out-of-window vtune steps the code toward the rail, at most twice. Lock needs vtune inside the window.
     - Logic bench cases band_edges and band_correction, and the model bench's lock run at 195, 200 and 205 MHz (row lock_time). The pump bench checks the window comparators' polarity.
   * - 3
     - A binary search never measures code 0, yet 6.15 GHz at the slow corner lies on code 0 only.
     - breaks range at a reference limit
     - The final code is measured too, and the closed-loop correction reaches codes 0 and 15.
     - Logic bench cases target_code0 and target_code15.
   * - 4
     - Four 128-cycle lock windows take 5.1 us, and the sequence totals 13.6 to 15.5 us against 15 us.
     - risks lock time
     - Search windows of 64, 64, 128 and 128 cycles (see case 15), two 64-cycle lock windows, and the duty trim in parallel.
     - Model bench row lock_time at every corner, from the RTL in Icarus around the model (8.24 us at typical). The search takes 5.05 us of it, against 4.2 us in the plan, because each window has its own overhead (Control logic, Start-up timing).
   * - 5
     - In lock the reference and feedback edges coincide at the dividers, so counts read 127 to 129 from the window phase alone.
     - false calibration failures and relocks
     - No rule acts on a difference of one. Lock needs counts within one, and loss of lock a difference of two or more.
     - Logic bench case window_phase.
   * - 6
     - A 0.6 us transistor loop cannot show settling, and 1.3 us would take about 45 minutes a corner.
     - loop rows cannot be judged in time
     - One 200 ps reference phase step at the start, locked when the error stays within 5% of the step for 20 cycles, 0.9 us at 50 steps a VCO cycle. The two-run method stands in if a corner takes over 30 minutes.
     - Loop bench rows lock_typical and lock, by the two-run method (Closed loop). The full transistor run is ``make loop-full``.
   * - 7
     - The CI plan counted minutes per bench and ignored cores, about 280 core-minutes or 35 to 44 minutes on 8 cores.
     - misses the CI aim
     - Budgets in core-minutes, the pump held at equilibrium, faults aimed at short benches.
     - The core-minutes that .ci/run prints, and each bench's timed cost (CI cost).
   * - 8
     - With the divider at a third of the VCO current its swing is about 0.7 of the VCO's, which gives its varactor 25% more tuning span and a ratio error of 0.2% at the window's ends.
     - risks divider lock
     - Divider tail current by I(VCO) x Q(VCO) / (3 x Q(divider)), about 1.4 mA.
     - ilfd bench, which prints both swings and the free-running ratio error.
   * - 9
     - Chopping with one-bit decisions cancels no offset, because the search breaks a tie the same way in both phases.
     - risks duty under mismatch
     - A full 6-bit search in each chop phase and the mean of the two codes.
     - dcc bench row duty with 10 samples at every corner.
   * - 10
     - The oscillators start after reset release, so a feedback-domain register with a synchronous reset stays unknown.
     - breaks the reset test
     - A reset synchroniser for each clock domain with asynchronous assertion.
     - Logic bench case reset_unknowns (row logic_unknowns).
   * - 11
     - If clk_fb100 stops, the held count is never renewed and the search steers on a stale count or hangs.
     - calibration hangs silently
     - Window-done toggle back to the reference domain, and a time-out that reads the count as 0 and sets a STATUS bit.
     - Logic bench case fb_stopped_in_search.
   * - 12
     - A divider out of injection lock still tunes with vtune, so the loop locks its free-running frequency while the VCO beats.
     - false lock
     - Every bench that claims lock requires exactly three VCO cycles per divider cycle with no slip.
     - ilfd and loop benches (``measure.ratio_held``, tested with a slipped and a divide-by-2 edge train), and the logic bench case wrong_divider_ratio.
   * - 13
     - A 205 MHz reference and the fastest band at the fast corner clock the logic above 100 MHz.
     - risks logic timing
     - The flow times clk_ref100 at 9.5 ns and clk_fb100 at 8.5 ns.
     - Flow rows logic_setup_slack and logic_hold_slack. Not built yet.
   * - 14
     - A part locked cold at vtune 0.83 V drifts past 0.85 V as it warms, and two window checks would declare loss of lock and restart the search on a running clock, since acceptance and loss share one threshold.
     - false relock in the field
     - Loss of lock is judged on the 128-cycle count alone. vwin at 0.35 V and 0.85 V gates acceptance and the band correction only, and out of window in lock sets a drift flag in STATUS. The loop and divider must then work with a held code over 0.25 to 0.95 V.
     - Logic bench case drift_in_lock, and the held-code drift run of the model (Loop model, Held-code drift) and of the divider (Held-code drift, Divider).
   * - 15
     - A 32-cycle first window can read a VCO 2.95% slow as on target, and the search then ends where two corrections cannot reach a good code.
     - calibration fails with a good code available
     - First window of 64 cycles. A count equal to the target reads as not slow, so the search keeps the faster half.
     - Logic bench cases window_phase and band_edges.
   * - 16
     - The meaning of hi in the second chop phase was open between the comparator and the trim logic, and a mismatch sends the second search to the wrong end.
     - duty off by a quarter of the trim range
     - hi = 1 means duty above 50% in both chop phases (the comparator swaps its output back), and a higher trim code raises duty.
     - dcc bench, whose search reads the transistor comparator and checks the polarity with known-answer settings, and the logic bench case duty_trim, whose comparator model types the same constants.
   * - 17
     - Three control voltages give only average slopes, so a part locked where the varactor's gain has fallen can have too little bandwidth while the row passes.
     - risks bandwidth
     - The tuning curve is measured finely enough for local gain, and the model prints the worst bandwidth and peaking over every band and voltage that the logic accepts.
     - Model bench rows bandwidth and peaking, from a tuning table on a 25 mV grid over 0.25 to 0.95 V (Loop model, Block measurements).
   * - 18
     - 1.6% of tuning per band over 0.5 V is 192 MHz/V, while the loop assumed 150 MHz/V, which gives a 14% overlap and, at 25% less gain, gaps between bands.
     - breaks band overlap
     - The VCO is designed for about 190 MHz/V and Icp is scaled from the measured gain. Range and overlap are judged inside 0.35 to 0.85 V only.
     - vco bench rows range_low, range_high and band_overlap.
   * - 19
     - The 200 ps step grew to 713 ps and stayed there for 150 ns after closing. The pump was enabled at the closing edge, and its servo slewed 1 pF from the rail on 2 uA, so the switch nodes shared charge with vctrl at every pulse.
     - breaks lock at slow, and the step response
     - The pump and its servo start with the bias. Preset holds vtune at the middle tap and the detector in reset (the hold input of pfd), and closing the loop is the release of preset alone.
     - Loop bench settling run with peak_error_ps and the lock rows at three corners (Closed loop). ``make loop-full`` ran at three corners on the circuits of e9869dd (the 15-unit pump) and locked at typical and fast, with no plateau at typical (Closed loop, Full transistor runs). At slow it was not locked by the rule within 0.9 us, and the 14-unit pump came after, so the three corners must run again.
   * - 20
     - Static phase error at slow was 46.6 ps against 40 ps, and the loop's settled error at typical had the opposite sign to the pump bench's, because the up and down drives had unequal chains and the bench did not drive and load the pump as the loop does.
     - breaks phase_error, and the bench does not represent the loop
     - Four equal three-stage switch drivers, a buffered feedback input with the reference's wire, and a pump bench with the loop's code, drive and loads.
     - Pump bench rows phase_error and phase_error_mismatch at three corners (Bias, charge pump, loop filter and window comparators, Results). The planted fault ``cp_slow_up_edge`` weakens one chain.
   * - 21
     - At slow and -40 C the VCO tail fell to 2.0 mA and 9 of 16 bands lost lock, and at fast, 105 C and 1.14 V the divider ran 1.34% slow and 4 bands lost lock.
     - breaks divider lock at the crossings
     - Oscillator tails from the vdd/R reference with a band-weighted VCO tail, weak pull-ups on the off bank plates, a 2 kOhm varactor feed and a centred trim.
     - ilfd bench rows divider_lock and margin at every corner, and the crossing rows divider_lock_cold, margin_cold, divider_lock_hot and margin_hot (Divide-by-3 injection-locked divider, Results; Crossed corners).
   * - 22
     - The full transistor loop took 62 to 70 core-minutes a corner, and a fresh-clone CI took about 480 core-minutes and failed on its time-outs.
     - CI cannot land
     - The two-run method for the loop rows, the full run as ``make loop-full``, and a budget of 200 core-minutes that .ci/run prints.
     - The core-minutes that .ci/run prints, and each bench's timed cost (CI cost). The CI run of 4a5a995 used 280.0 core-minutes, so the budget is not met yet.
   * - 23
     - A divider just past its lock edge slips once every 100 to 200 ns, so a window of 5 to 20 ns passes it.
     - divider_lock and the crossing rows can pass a slipping divider
     - Lock is judged from the settled injection phase at two known detunings, fitted for the free-running error and both edges, with margin_pct over all 16 codes and one slip watch of 0.5 us at the least margin.
     - ilfd bench rows divider_lock and margin, and the crossing rows.
   * - 24
     - The CI table priced the dcc bench's 30 runs at under 50 s each against about 450 s, and the layout fault had no line.
     - CI past 120 minutes on 2 cores
     - Each search decision of the dcc bench comes from a short transient at the visited code with the averaging nodes started settled, and the table is checked against one timed run of each bench.
     - dcc bench cost (Duty-cycle corrector and duty comparator, Measured figures) and CI cost.
   * - 25
     - Counting thirty VCO cycles inside each reference cycle gives 31 whenever a VCO edge sits within the added offset of a reference edge.
     - lock rows fail on a sound design
     - The ten transistor cycles count 30 VCO cycles per feedback cycle and 3 per divider cycle by phase, compare the mean feedback period with the reference's, and read the correction's sign from the pulse widths and the slope of vtune.
     - Loop bench rows lock_typical and lock, and the tests of the cycle counts with an edge beside a reference edge.
   * - 26
     - When the reference stops, clk_ref100 stops with it, locked stays 1 and STATUS can't be read, while vtune runs to the floor.
     - a loss of lock is never reported
     - A watchdog in the clk_fb100 domain clears locked, sets a sticky ref_absent flag and asserts preset, and locked and the flags are outputs.
     - Logic bench case ref_stopped_in_lock.
   * - 27
     - A polarity typed into the logic bench, or read from another bench's output, goes stale when a comparator input is swapped.
     - duty trim runs to a rail code with CI green
     - The analog-to-logic polarities are one interface (Rudil architecture, Start-up and calibration), checked by the dcc, pump and vco benches with known-answer settings, and typed as the same constants in the logic bench.
     - dcc, pump and vco benches (each exits non-zero on a wrong sign) and the logic bench. The planted fault ``vwin_swapped`` swaps a window comparator's inputs.
