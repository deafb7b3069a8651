Design review
=============

The cases were found by reading and arithmetic on the plan before any circuit existed (1 to 18), the first loop on transistors (19 to 27), the logic, model and corners with direct divider runs (28 to 38), the drawn divider (39 to 48), and the held duty trim (49).

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - 9 kOhm, 23 pF and 2 pF peak 1.85 dB at typical and 2.4 dB at 111 MHz/V.
     - breaks peaking
     - 10 kOhm, 45 pF and 1.2 pF, scaled to the VCO gain.
     - Model rows bandwidth and peaking.
   * - 2
     - One count in a 128-cycle window is 0.7 of a band step, so a tie can rail vtune in lock.
     - breaks lock
     - Closed-loop band correction, at most two steps, until vtune lies in 0.35 to 0.85 V.
     - Logic cases band_edges and band_correction, lock_time at 195, 200 and 205 MHz, pump window polarity.
   * - 3
     - A binary search never measures code 0, yet 6.15 GHz at slow lies only there.
     - breaks range
     - The final code is measured, and the correction reaches codes 0 and 15.
     - Logic cases target_code0 and target_code15.
   * - 4
     - Four 128-cycle lock windows take 5.1 us, and the sequence 13.6 to 15.5 us against 15 us.
     - risks lock time
     - Windows of 64, 64, 128 and 128 cycles, two 64-cycle lock windows, duty trim in parallel.
     - Model row lock_time, met at 13.15 us (typical, 200 MHz) but over the plan's 10 us, as case 42 adds 4.9 us.
   * - 5
     - In lock the edges coincide at the dividers, so counts read 127 to 129 from window phase alone.
     - false calibration failures
     - Lock needs counts within one, and loss of lock two or more apart.
     - Logic case window_phase.
   * - 6
     - A 0.6 us transistor loop cannot show settling, and 1.3 us costs about 45 minutes a corner.
     - loop rows too slow
     - A 200 ps step in a 0.9 us run, locked within 5% for 20 cycles, or the two-run method beyond 30 minutes.
     - Loop rows lock_typical and lock, and ``make loop-full``.
   * - 7
     - CI was planned per bench, not per core, at about 280 core-minutes.
     - misses the CI aim
     - Budgets in core-minutes, the pump held at equilibrium, faults on short benches.
     - Core-minutes printed by .ci/run, each bench's timed cost.
   * - 8
     - A divider at a third of the VCO current swings 0.7 as much, erring 0.2% at the window's ends.
     - risks divider lock
     - Divider tail I(VCO) x Q(VCO) / (3 x Q(divider)), about 1.4 mA.
     - ilfd bench, printing both swings and the ratio error.
   * - 9
     - One-bit chopped decisions cancel no offset, as a tie breaks alike in both phases.
     - risks duty under mismatch
     - A full 6-bit search per chop phase, and the codes' mean.
     - dcc row duty, 10 samples at every corner.
   * - 10
     - Oscillators start after reset release, so synchronously reset feedback registers stay unknown.
     - breaks the reset test
     - A reset synchroniser per domain, asserted asynchronously.
     - Logic case reset_unknowns (row logic_unknowns).
   * - 11
     - If clk_fb100 stops, the held count goes stale and the search steers on it or hangs.
     - calibration hangs silently
     - A window-done toggle, and a time-out that reads count 0 and sets a STATUS bit.
     - Logic case fb_stopped_in_search.
   * - 12
     - Out of injection lock the divider still tunes, so the loop locks while the VCO beats.
     - false lock
     - Lock claims need three VCO cycles per divider cycle and no slip.
     - ilfd and loop benches (``measure.ratio_held``), logic case wrong_divider_ratio.
   * - 13
     - A 205 MHz reference on the fastest band at fast clocks the logic above 100 MHz.
     - risks logic timing
     - clk_ref100 is timed at 9.5 ns and clk_fb100 at 8.5 ns.
     - Flow rows logic_setup_slack and logic_hold_slack, not built yet.
   * - 14
     - A part locked cold at 0.83 V drifts past 0.85 V when warm, and a shared lock threshold then relocks it.
     - false relock in the field
     - Loss of lock judged on the count, drift only flagged, and a held code working over 0.25 to 0.95 V.
     - Logic case drift_in_lock and the drift runs (Held-code drift).
   * - 15
     - A 32-cycle first window can read a VCO 2.95% slow as on target, stranding the search.
     - calibration fails needlessly
     - A 64-cycle first window, and a count equal to the target read as not slow.
     - Logic cases window_phase and band_edges.
   * - 16
     - hi had no agreed meaning in the second chop phase, sending that search the wrong way.
     - duty trim off by a quarter
     - hi = 1 means duty above 50% in both phases, and a higher code raises duty.
     - dcc bench with known answers, and logic case duty_trim.
   * - 17
     - Three control voltages give average slopes, missing a low local gain.
     - risks bandwidth
     - A fine tuning curve for local gain, and the worst bandwidth and peaking over accepted points.
     - Model rows bandwidth and peaking, on a 25 mV tuning table.
   * - 18
     - 1.6% per band over 0.5 V is 192 MHz/V, not 150, so overlap is 14% with gaps at 25% less gain.
     - breaks band overlap
     - About 190 MHz/V, Icp scaled to the measured gain, overlap judged in 0.35 to 0.85 V.
     - vco rows range_low, range_high and band_overlap.
   * - 19
     - The 200 ps step grew to 713 ps after closing, as the pump's servo, enabled then, slewed from the rail.
     - breaks lock at slow
     - Pump and servo start with the bias, preset holds vtune and the detector, and closing releases preset alone.
     - Loop settling run, lock rows at three corners, ``make loop-full``.
   * - 20
     - Static phase error at slow was 46.6 ps against 40 ps, from unequal up and down chains.
     - breaks phase_error
     - Four equal switch drivers, a buffered feedback input, and a pump bench with the loop's drive and loads.
     - Pump rows phase_error and phase_error_mismatch at three corners, fault ``cp_slow_up_edge``.
   * - 21
     - At slow and -40 C 9 bands lost lock, and at fast, 105 C and 1.14 V the divider ran 1.34% slow.
     - lock lost at the crossings
     - Tails from vdd/R, band-weighted in the VCO, off-plate pull-ups, a 2 kOhm varactor feed, a centred trim.
     - ilfd rows divider_lock and margin, and the crossing rows (Crossed corners).
   * - 22
     - The full loop took 62 to 70 core-minutes a corner, and a fresh-clone CI about 480.
     - CI cannot land
     - The two-run method, the full run as ``make loop-full``, a 200 core-minute budget.
     - Core-minutes printed by .ci/run, not met (case 29).
   * - 23
     - A divider past its edge slips every 100 to 200 ns, so a 5 to 20 ns window passes it.
     - lock rows pass a slipping divider
     - A fit of settled phases and a 0.5 us slip watch, replaced by holding (case 28).
     - ilfd rows divider_lock, margin and the crossing rows.
   * - 24
     - CI priced each of the dcc bench's 30 runs under 50 s, not about 450 s, and omitted the layout fault.
     - CI past 120 minutes on 2 cores
     - Short dcc transients from settled averaging nodes, and the table checked against timed runs.
     - dcc bench cost and CI cost.
   * - 25
     - Counting VCO cycles per reference cycle gives 31 when two edges nearly coincide.
     - lock rows fail a sound design
     - Cycles counted by phase, mean periods compared, the sign read from pulse widths and vtune's slope.
     - Loop rows lock_typical and lock, and the count tests.
   * - 26
     - A stopped reference leaves locked at 1 and STATUS unreadable while vtune falls.
     - loss of lock never reported
     - A clk_fb100 watchdog clears locked, sets a sticky ref_absent and asserts preset, and both are outputs.
     - Logic case ref_stopped_in_lock.
   * - 27
     - A polarity typed into the logic bench goes stale when a comparator input is swapped.
     - duty trim rails with CI green
     - One polarity interface, checked by known answers and shared with the logic bench.
     - dcc, pump, vco and logic benches, fault ``vwin_swapped``.
   * - 28
     - A 6% change of detunings moved the fitted margin at slow from 0.36 to 0.59%.
     - rows rest on a moving fit
     - Lock by holding at 48 points, with margin probes toward each edge and a rule set by 1 us watches.
     - Bench ``ilfd`` divider_lock, margin and crossing rows, and ``make ilfd-check``.
   * - 29
     - The divider bench took 136 to 179 of CI's 213 to 280 core-minutes.
     - CI cannot land
     - A rebuilt bench of 13 core-minutes a setting in one transient.
     - Not met, carried by ci_cost.
   * - 30
     - With a capacitor for the divider on the VCO, the full-run comparison gave 90.5% at slow and 57.4% at fast.
     - model agreement fails
     - A step in lock is compared. Running-divider tuning was withdrawn, as the loop missed lock at fast.
     - ``make loop-full`` on ee19c97, 4.9, 11.2 and 4.9% at typical, slow and fast.
   * - 31
     - After 0.9 us the full runs stand at +44 ps at slow and +10 ps at fast, so slow is not locked.
     - lock at slow not shown
     - Find the slow path from the saved trim and rep, and mend it.
     - ``make loop-full`` on ee19c97, slow at +39.9 ps after 0.9 us, locked by the rule, tail not mended.
   * - 32
     - The injection bias falls to two thirds at -40 C and its 2 um diode tracks the 0.13 um devices poorly.
     - margin short at slow
     - A bias of the injection length from vdd/R, trim centred again.
     - ilfd rows margin and margin_cold (case 39).
   * - 33
     - A pytest test checks window polarity outside signoff, with its own corner header.
     - bypasses signoff's corners
     - A short bench run by signoff, with a row and the fault aimed at it.
     - Bench ``window``, row window_polarity.
   * - 34
     - A point entered from lock slips only after 50 to 100 ns, so a 7 ns window passes a divider past its edge.
     - lock rows count a slipping band
     - A 1 us watch just past an edge, which the rule must call slipped at CI's window.
     - ``make ilfd-check`` on 6b583ad, whose three watches agreed with the rule.
   * - 35
     - Flat varactors above about 1 V let vtune detune the divider only 0.36% toward the high edge at 0.85 V, against 0.5% recorded.
     - high-edge margins read high
     - A bench capacitor on one tank, sized from the frequency and the coil.
     - Margin test of bench ``ilfd``.
   * - 36
     - At slow the ratio errors span only -0.08 to +0.06%, so ranking by error misses points such as code 7 at 0.85 V.
     - margin at slow can pass 0.19%
     - Rank by settled phase and rate, probing points near each extreme and both ends of codes 0 and 15.
     - Probe selection of bench ``ilfd``.
   * - 37
     - A slipped probe spoils the next point in its transient, as at codes 3, 6 and 8 at slow.
     - sound points read as not held
     - All 48 hold points first, and a probe counts only after its nominal point holds again.
     - Test order and re-hold rule of bench ``ilfd``, and the hold rule's tests.
   * - 38
     - 197 of 200 core-minutes were allotted, and extraction may raise the deck from 1.3 to about 3 CPU-seconds a nanosecond.
     - ci_cost, and CI on 2 cores
     - Time the extracted deck at once, set the ilfd lines from it, and thin no divider row.
     - Merged fingers, the same hold test at 1.7 CPU-seconds a nanosecond, ci_cost open.
   * - 39
     - At slow the extracted divider held 0.1% and slipped at 0.2% toward the low edge (code 0, 0.85 V), while slow at -40 C sat near its high edge. The tanks carried unequal bias-dependent loads, and the injection pair ran 0.05 to 1.42 mA a side over the settings.
     - margin at slow short by 0.4%
     - Dummy couplers into a copy of the injection gates on the divider tank, the buffer's input copied on the VCO tank, vinj from a replica of one injection finger, the budgets set at the operating point.
     - Bench ``ilfd`` rows margin, margin_cold and margin_hot at five settings, and ``make tank-loads`` and ``make ilfd-budget`` for the budgets (Divide-by-3 injection-locked divider, Design notes, Margin at the slow corner). The margin rows hold 0.5% at all five settings on 8bd6481, and the budgets are not met together (divider_budget in ``signoff/pending``).
   * - 40
     - signoff signs a row of an analog configuration only when every cell that its bench simulates is laid out, and the drawn divider's bench simulated the VCO, bias and buffer.
     - the drawn divider's row could never be signed
     - The analog configuration's bench simulates ilfd_core and ilfd_bank alone, driven at the corner's least VCO swing behind the VCO tank's resistance.
     - ``signoff/ilfd.toml`` bench ``ilfd`` (``bench/ilfd_drawn.py``), row divider_lock_drawn at three corners (Divide-by-3 injection-locked divider, Drawn divider alone).
   * - 41
     - .ci/run ran the second configuration in a copy under the system's temporary folder, where no locked limits lie beside it, so its lock check printed N/A.
     - a changed limit would pass CI unseen
     - Each copy is made in the project's parent folder.
     - The lock check of both configurations in the CI log (CI cost).
   * - 42
     - A code locked at a window edge at -40 C needs more than 0.95 V at 105 C, because the search kept the code whose count lay just above the target.
     - loss of lock after a temperature swing
     - The search ends with a 576-cycle comparison of the result and its two neighbours and keeps the nearest.
     - Logic bench cases nearer_first and nearer_second, model row lock_time, and the drift run (Control logic; Held-code drift).
   * - 43
     - The documents were 223 kB and recorded attempts, a study on a branch and superseded figures, and the core's picture was from an earlier trim.
     - a reader cannot tell the design from its history
     - Block pages as a reference manual, each picture regenerated in the commit that changes its cell.
     - Reading, and ``make layout-plots``.
   * - 44
     - Taps moved inward to 0.45 and 0.75 V would leave gaps between bands at typical and slow, where adjacent bands overlap by only 41% inside the window.
     - calibration fails for some references
     - The taps stay. The logic keeps the nearest code instead, at a resolution of 0.52%.
     - Held-code drift, and the model row lock_time.
   * - 45
     - Injection pulls the divider down, so the lock range is lopsided, and the survey misses the VCO's shift under its running divider.
     - budgets that pass a divider missing the row
     - The budgets are set at the operating point with the VCO driving the divider, toward both edges at nine points.
     - ``make ilfd-budget`` (Divide-by-3 injection-locked divider, Results).
   * - 46
     - Dummies that draw the injection pair's current, and a pair near 1 mA a side, put the divider near 7.9 mW against its 6 mW line.
     - power budget broken
     - The gate copy is a MOS capacitor with no DC path, the VCO's dummy pair keeps its gates on vss, and the divider's line is 9 mW with every dummy and bias counted.
     - The divider's supply current in bench ``ilfd`` (divider_power_mw), 9.29 mW at typical on 8bd6481, over the line because the VCO's swing drives the injection pair well past its bias (Divide-by-3 injection-locked divider, Design notes).
   * - 47
     - A drive through a fixed 6 GHz tank changes its amplitude across the span that the drive must cover.
     - the drawn row judges the wrong drive
     - The drive is a sine behind the VCO tank's resistance at resonance, set to the corner's least VCO swing and checked at every point.
     - ``bench/ilfd_drawn.py``, row divider_lock_drawn.
   * - 48
     - Holds at two drives at 48 points take about 2.7 us a corner, 59 to 78 core-minutes against 8.
     - CI over budget
     - 16 codes at 0.6 V and codes 0, 8 and 15 at 0.35 and 0.85 V, at the detuned drives only.
     - The drawn bench's timed cost and .ci/run's core-minutes (CI cost).
   * - 49
     - At slow a duty code found at 105 C and held to -40 C leaves clk_out above 51.5%, and no page said the trim is held.
     - misleads the integrator
     - The datasheet and the corrector page say so.
     - Reading. No bench runs a held trim.
