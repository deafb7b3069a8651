Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the specification and the plan. They worked concrete cases by reading and arithmetic and reported faults that they could show. A second reading of the plan added cases 14 to 18. The first loop on transistors was then read with its netlists, lock transient, tuning curves and open items, the plan was revised, and one reviewer who had only the specification, the revised plan and the locked limits worked the revision by reading and arithmetic. That review added cases 19 to 27. The work on logic, model and corners was then read with its netlists, the full runs' lock transients, the divider bench's log of every code from a fresh-clone CI run, the model's fitted parameters, the open items, .ci/run and the signoff configuration, and direct runs of the VCO driving the divider at the points of least fitted margin were made beside it. That reading added cases 28 to 33. One reviewer who had only the specification, the plan and the record of these findings then worked the revised divider measurement by reading and arithmetic, which added cases 34 to 38. Each row gives the failing case, its severity, the fix, and the test or run that covers it. Where that test belongs to a part that is not built yet, the row says so and the part stands in ``signoff/pending``.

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
     - Loop bench settling run with peak_error_ps and the lock rows at three corners (Closed loop). ``make loop-full`` on the circuits of 95a1003 (the 14-unit pump) locked at typical and fast (Closed loop, Full transistor runs). At slow it was not locked by the rule within 0.9 us (case 31).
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
     - The core-minutes that .ci/run prints, and each bench's timed cost (CI cost). The CI runs of 4a5a995 and 35fa26a used 280.0 and 212.9 core-minutes, so the budget is not met yet (case 29).
   * - 23
     - A divider just past its lock edge slips once every 100 to 200 ns, so a window of 5 to 20 ns passes it.
     - divider_lock and the crossing rows can pass a slipping divider
     - Lock is judged from the settled injection phase at two known detunings, fitted for the free-running error and both edges, with margin_pct over all 16 codes and one slip watch of 0.5 us at the least margin. The fit is replaced by holding (case 28).
     - ilfd bench rows divider_lock and margin, and the crossing rows.
   * - 24
     - The CI table priced the dcc bench's 30 runs at under 50 s each against about 450 s, and the layout fault had no line.
     - CI past 120 minutes on 2 cores
     - Each search decision of the dcc bench comes from a short transient at the visited code with the averaging nodes started settled, and the table is checked against one timed run of each bench.
     - dcc bench cost (Duty-cycle corrector and duty comparator, Design notes) and CI cost.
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
   * - 28
     - The sine fit of settled injection phases is not physical. Its ranges jump between neighbouring codes, stepped edges lie 0.5 to 0.8% inside the fitted ones at slow and -40 C, and a 6% change of the detunings moves the margin at slow from 0.36 to 0.59%. At slow, code 0 and 0.85 V a directly detuned divider held at 0.30% and slipped at 0.45%.
     - the rows rest on a fit whose answer moves with its windows
     - Lock is decided by holding: a tracking survey of each tank alone, a hold test at 48 points and a margin test that detunes the divider toward each edge, with the hold rule set from 1 us watches.
     - Bench ``ilfd`` decides lock by holding (tracking survey, hold test at 48 points, margin test by a bench capacitor, hold rule with its tests), with rows divider_lock, margin and the crossing rows, and ``make ilfd-check`` runs the 1 us watches (Divide-by-3 injection-locked divider, Bench). No fit enters a row.
   * - 29
     - The divider bench took 136 to 179 of CI's 213 to 280 core-minutes, and the drawn divider adds three settings on a larger netlist.
     - CI cannot land
     - The rebuilt bench fits 13 core-minutes a setting, one transient stepping codes and voltages.
     - Not met. The holding bench takes 30.5 to 33.8 CPU-minutes a setting against 13, because the settle and window of each of the 48 hold points follow from the watches (Divide-by-3 injection-locked divider, Cost). The open item ci_cost carries the printed core-minutes (CI cost).
   * - 30
     - The vco bench loads the VCO with a capacitor in place of the running divider. In the whole deck the VCO ran 0.24% faster at slow than the curves that placed the model's band, and the comparison with the full run gave 90.5% at slow and 57.4% at fast.
     - model agreement against the transistors fails
     - The model's tuning comes from the VCO driving its running divider, and the full run is also compared on a reference phase step after lock.
     - ``make loop-full`` compares the model on a reference step in lock (9.7% at slow on da40c89 with the model of e762314). The tuning from the VCO driving its running divider was built (e762314) and withdrawn (fc13698), because the loop bench then missed lock at fast by its mean feedback period and cost 57.8 core-minutes (Closed loop). On the extracted divider the VCO is loaded by the disabled divider core, and ``make loop-full`` on ee19c97 gave 4.9, 11.2 and 4.9% on the step in lock at typical, slow and fast, while from preset the model's band lies 4.5 to 9.9 MHz from the whole deck's (Closed loop, Full transistor runs).
   * - 31
     - The full runs at slow and fast settle with a tail of about 0.4 us and stand at +44 and +10 ps after 0.9 us, so slow is not locked by the rule.
     - lock from preset at slow not shown
     - Find the slow path with the pump's trim and rep saved, the replica servo first, and mend it.
     - ``make loop-full`` saves the pump's trim and rep. At slow on da40c89 rep stays within about 4 mV of vtune while C1 lags vtune by 74 to 89 mV, so the tail is the filter's own slow pole and not the servo. A C1 of 36 pF was studied in the model only. Not mended. On the extracted divider (ee19c97) band 3 at slow starts 24.7 MHz low and the run stands at +39.9 ps after 0.9 us, locked by the rule, with typical +14.6 and fast +1.9 ps (Closed loop, Full transistor runs). The tail still follows the starting error, so slow's lock by 0.1 ps rests on where the band search leaves the VCO.
   * - 32
     - The injection bias is a 2 uA copy of the constant-gm core, which falls to two thirds at -40 C, through a 2 um long diode that tracks the 0.13 um injection devices poorly, so one fixed trim cannot centre both slow corners.
     - margin short at slow
     - A bias of the injection devices' own length from the vdd/R reference, then the trim centred again.
     - Three attempts on the holding measurement, none meeting 0.5% at slow without losing lock elsewhere (Divide-by-3 injection-locked divider, Design notes). With the pair's drawn fingers and 66 fF the bench holds 0.5% at slow and 0.40% at slow and -40 C, so margin is met and margin_cold stays open.
   * - 33
     - The window-polarity fault is caught by a pytest test that writes its own copy of the kit's corner header and simulates outside signoff.
     - the check bypasses the corner set-up that signoff gives every bench
     - A short bench that signoff runs, with a row on wrong readings, and the fault aimed at it.
     - Bench ``window``, row window_polarity, at which the fault ``vwin_swapped`` is aimed.
   * - 34
     - A point entered from lock at the one before first slips after about half a slip period (50 to 100 ns), so a window of about 7 ns passes a divider just past its edge, and watches only at points that hold cannot show it.
     - divider_lock and the crossing rows can count a slipping band
     - ``make ilfd-check`` also watches one point detuned just past its edge, which must slip, and the rule must call it so at CI's window.
     - Watches of 1 us at slow and at slow and -40 C, at the least-margin points and detuned past their edges, agreed with the rule at CI's window (Divide-by-3 injection-locked divider, Watches). ``make ilfd-check`` ran as a whole on 6b583ad and its three watches agreed with the rule.
   * - 35
     - Above about 1 V the varactors flatten, so an offset of the divider's own vtune moves it at most about 0.36% toward the high edge at 0.85 V while the bench records 0.5% as held.
     - margin_cold and every 0.85 V point with the high edge nearer read high
     - Detune by a bench capacitor on one tank, sized from the measured frequency and the coil's inductance.
     - The margin test of bench ``ilfd`` detunes by a bench capacitor, rows margin, margin_cold and margin_hot.
   * - 36
     - At slow the 48 ratio errors span only -0.08 to +0.06% while the fitted low edge moves from -0.33 to -0.67%, so a ranking by error misses a mid-range point such as code 7 at 0.85 V.
     - margin at slow can pass a divider with 0.19% margin
     - Rank by the hold test's settled phase and settling rate, probe every point near the extreme on each side, and both ends at codes 0 and 15.
     - The probe selection of bench ``ilfd`` by settled phase, with both ends of codes 0 and 15, rows margin, margin_cold and margin_hot.
   * - 37
     - A probe that slips spoils the next point in the same transient, as at codes 3, 6 and 8 at slow in the old bench.
     - sound points read as not held
     - All 48 hold points before any probe, and after a slipped probe the nominal point must hold again before the next probe counts.
     - The order of tests of bench ``ilfd`` and its re-hold rule, with the hold rule's tests. At slow and -40 C a nominal point that did not hold again after a slipped probe sent that probe to the next round (bench of de71f88).
   * - 38
     - The allocation sums to 197 of 200 before the extracted deck is timed. Extraction may write one device a gate finger and raise the locked deck from 1.3 to about 3 CPU-seconds a nanosecond, and the same benches printed 213 and 280 core-minutes on one machine.
     - ci_cost, and CI on 2 cores within 120 minutes
     - Time the extracted deck at once and set the ilfd lines from it, with fewer and wider fingers where matching allows. Where it cannot fit, ci_cost stays open and no divider row is thinned.
     - Magic's netlist of ilfd_core held 138 transistors, one a finger, and its deck cost 2.6 to 3.8 CPU-seconds a nanosecond against 1.7. Both configurations now simulate it with its parallel fingers merged (138 to 6 transistors in the core), which gave the same hold test to the printed digits at 1.7 CPU-seconds a nanosecond (Divide-by-3 injection-locked divider, Extracted netlist). ``signoff/ilfd.toml`` runs the hold test at its three corners and rudil.toml's divider rows run on the extracted cells. The whole run still exceeds 200 core-minutes, so ci_cost stays open with its figures; no divider row was thinned.
