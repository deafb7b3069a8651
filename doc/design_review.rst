Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the specification and the plan. They worked concrete cases by reading and arithmetic and reported faults that they could show. A second reading of the plan added cases 14 to 18. Each row gives the failing case, its severity, the fix, and the test or run that covers it. Where that test belongs to a part that is not built yet, the row says so and the part stands in ``signoff/pending``.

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
     - 10 kOhm, 45 pF and 1.2 pF, then rescaled from the measured VCO gain (see the filter section of ``doc/loop.rst``).
     - Model bench rows bandwidth and peaking at every corner. The model is not built yet.
   * - 2
     - One count in a 128-cycle window is 0.7 of a band step, so a tie between two bands can rail vtune while the count still reads 128 and lock is declared.
     - breaks lock
     - The final band is chosen in closed loop. vwin compares vtune with 0.35 V and 0.85 V, and an out-of-window vtune steps the code toward the rail, at most twice. Lock needs vtune inside the window.
     - vwin is built (``analog/vwin.spice``). The cocotb cases with band edges at the count's resolution and the model's lock run at 195 and 205 MHz belong to the logic and model, which are not built yet.
   * - 3
     - A binary search never measures code 0, yet 6.15 GHz at the slow corner lies on code 0 only.
     - breaks range at a reference limit
     - The final code is measured too, and the closed-loop correction reaches codes 0 and 15.
     - cocotb cases with the target only in code 0 and only in code 15. Not built yet.
   * - 4
     - Four 128-cycle lock windows take 5.1 us, and the sequence totals 13.6 to 15.5 us against 15 us.
     - risks lock time
     - Search windows of 64, 64, 128 and 128 cycles (see case 15), two 64-cycle lock windows, and the duty trim in parallel.
     - Model row lock_time at every corner from the RTL in Icarus. Not built yet.
   * - 5
     - In lock the reference and feedback edges coincide at the dividers, so counts read 127 to 129 from the window phase alone.
     - false calibration failures and relocks
     - No rule acts on a difference of one. Lock needs counts within one, and loss of lock a difference of two or more.
     - cocotb case sweeping the window phase. Not built yet.
   * - 6
     - A 0.6 us transistor loop cannot show settling, and 1.3 us would take about 45 minutes a corner.
     - loop rows cannot be judged in time
     - One 200 ps reference phase step at the start, locked when the error stays within 5% of the step for 20 cycles, 0.9 us at 50 steps a VCO cycle. The two-run method stands in if a corner takes over 30 minutes.
     - Loop bench rows lock_typical and lock. Its CPU time is recorded in ``doc/loop.rst``.
   * - 7
     - The CI plan counted minutes per bench and ignored cores, about 280 core-minutes or 35 to 44 minutes on 8 cores.
     - misses the CI aim
     - Budgets in core-minutes, the pump held at equilibrium, faults aimed at short benches.
     - The CI time of each bench, recorded in ``doc/loop.rst``.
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
     - Icarus reset test (row logic_unknowns). Not built yet.
   * - 11
     - If clk_fb100 stops, the held count is never renewed and the search steers on a stale count or hangs.
     - calibration hangs silently
     - Window-done toggle back to the reference domain, and a time-out that reads the count as 0 and sets a STATUS bit.
     - cocotb case with clk_fb100 stopped mid-search. Not built yet.
   * - 12
     - A divider out of injection lock still tunes with vtune, so the loop locks its free-running frequency while the VCO beats.
     - false lock
     - Every bench that claims lock requires exactly three VCO cycles per divider cycle with no slip.
     - ilfd and loop benches (``measure.ratio_held``, tested with a slipped and a divide-by-2 edge train). The cocotb case with a wrong ratio from the model is not built yet.
   * - 13
     - A 205 MHz reference and the fastest band at the fast corner clock the logic above 100 MHz.
     - risks logic timing
     - The flow times clk_ref100 at 9.5 ns and clk_fb100 at 8.5 ns.
     - Flow rows logic_setup_slack and logic_hold_slack. Not built yet.
   * - 14
     - A part locked cold at vtune 0.83 V drifts past 0.85 V as it warms, and two window checks would declare loss of lock and restart the search on a running clock, since acceptance and loss share one threshold.
     - false relock in the field
     - Loss of lock is judged on the 128-cycle count alone. vwin at 0.35 V and 0.85 V gates acceptance and the band correction only, and out of window in lock sets a drift flag in STATUS. The loop and divider must then work with a held code over 0.25 to 0.95 V.
     - A held-code drift run of the model and the divider over that range. Not built yet.
   * - 15
     - A 32-cycle first window can read a VCO 2.95% slow as on target, and the search then ends where two corrections cannot reach a good code.
     - calibration fails with a good code available
     - First window of 64 cycles. A count equal to the target reads as not slow, so the search keeps the faster half.
     - Logic bench sweeping the starting phase. Not built yet.
   * - 16
     - The meaning of hi in the second chop phase was open between the comparator and the trim logic, and a mismatch sends the second search to the wrong end.
     - duty off by a quarter of the trim range
     - hi = 1 means duty above 50% in both chop phases (the comparator swaps its output back), and a higher trim code raises duty.
     - dcc bench, whose search reads the transistor comparator. The logic bench's use of the measured polarities is not built yet.
   * - 17
     - Three control voltages give only average slopes, so a part locked where the varactor's gain has fallen can have too little bandwidth while the row passes.
     - risks bandwidth
     - The tuning curve is measured finely enough for local gain, and the model prints the worst bandwidth and peaking over every band and voltage that the logic accepts.
     - Model bench. Not built yet.
   * - 18
     - 1.6% of tuning per band over 0.5 V is 192 MHz/V, while the loop assumed 150 MHz/V, which gives a 14% overlap and, at 25% less gain, gaps between bands.
     - breaks band overlap
     - The VCO is designed for about 190 MHz/V and Icp is scaled from the measured gain. Range and overlap are judged inside 0.35 to 0.85 V only.
     - vco bench rows range_low, range_high and band_overlap.
