import math

from harness import (CAL_FAILED, DRIFT, ENABLE, FB_ABSENT, LOCKED, LOSS_OF_LOCK, MANUAL_BAND, MANUAL_TRIM,
                     REF_ABSENT, RELOCK, RESTART, STATE, Bench, logic_case, project_parameters)
from tables import DutyModel, accepted_codes, best_code, between, frequency, reshaped, scaled, target_hz

F_REF = 200e6
HOLD_US = 3.0
FAIL_LIMIT_US = 30.0

CASES = ("reset_unknowns", "lock_200", "lock_195", "lock_205", "target_code0", "target_code15", "band_edges",
         "band_correction", "nearer_second", "nearer_first", "window_phase", "fb_stopped_in_search", "ref_stopped_in_lock", "calibration_impossible",
         "wrong_divider_ratio", "drift_in_lock", "relock_after_loss", "manual_band_trim", "duty_trim")


def status_state(status):
    return (status >> 8) & 0xF


async def locked_run(dut, record, parameters, label, f_ref_hz=F_REF, codes=None, hold_us=HOLD_US, **options):
    """Reset release to lock, then a hold in lock; returns the bench and the lock time."""
    release_offset_ps = options.pop("release_offset_ps", 0)
    bench = Bench(dut, record, parameters, f_ref_hz, **options)
    await bench.begin(release_offset_ps=release_offset_ps)
    lock_us = await bench.lock()
    if not record.check(lock_us is not None,
                        f"{label}: no lock within 15 us (state {bench.state()}, band {bench.value('band')})"):
        return bench, None

    band = bench.value("band")
    vtune = bench.loop.vtune
    accepted = codes if codes is not None else accepted_codes(parameters, f_ref_hz)
    record.check(band in accepted, f"{label}: locked on band {band}, accepted {accepted}")
    record.check(bench.low_tap <= vtune <= bench.high_tap, f"{label}: vtune {vtune:.3f} V outside the window")
    for flag in ("cal_failed", "fb_absent", "ref_absent", "loss_of_lock", "drift"):
        record.check(bench.value(flag) == 0, f"{label}: {flag} set at lock")
    trim = bench.value("trim")
    ideal = bench.duty.ideal_code()
    record.check(abs(trim - ideal) <= 1.0, f"{label}: trim {trim} against {ideal:.1f}")

    first = len(bench.windows)
    dropped = await bench.hold(hold_us, lambda: bench.value("locked") == 1 and bench.value("loss_of_lock") == 0)
    record.check(dropped is None, f"{label}: lock dropped {dropped} us after it was declared")
    counts = [count for _, length, count, state in bench.windows[first:] if length == 128 and state == STATE["RUN"]]
    record.check(len(counts) >= 2 and all(127 <= count <= 129 for count in counts),
                 f"{label}: counts in lock {sorted(set(counts))} over {len(counts)} windows")
    status = await bench.read("STATUS")
    record.check(status & LOCKED and status_state(status) == STATE["RUN"], f"{label}: STATUS {status:#06x} in lock")
    record.note(f"{label}: locked at {lock_us:.2f} us, band {band}, vtune {vtune:.3f} V, trim {trim}, "
                f"counts {min(counts, default=0)} to {max(counts, default=0)}")
    return bench, lock_us


@logic_case
async def reset_unknowns(dut, record):
    bench = Bench(dut, record, project_parameters())
    await bench.begin(hold_ns=100, clocks_in_reset=False)
    lock_us = await bench.lock()
    record.check(lock_us is not None, "no lock after a reset released with both clocks stopped")
    await bench.hold(0.5)

    # asynchronous assertion between clock edges
    await bench.sleep_until(bench.now_ps() + 1234)
    dut.rst_n.value = 0
    await bench.sleep_until(bench.now_ps() + 1)
    expected = {"en": 0, "preset": 1, "locked": 0, "band": 8, "trim": 32, "chop": 0, "icp": 1,
                "cal_failed": 0, "fb_absent": 0, "ref_absent": 0, "loss_of_lock": 0, "drift": 0}
    for name, value in expected.items():
        record.check(bench.value(name) == value, f"{name} = {bench.value(name)} in reset, {value} expected")
    await bench.hold(0.2)
    dut.rst_n.value = 1
    bench.release_ps = bench.now_ps()
    lock_us = await bench.lock()
    record.check(lock_us is not None, "no lock after a reset applied in lock")
    record.note(f"{record.unknown} unknown output bits at clock edges")


async def lock_at(dut, record, f_ref_hz):
    parameters = project_parameters()
    bench, lock_us = await locked_run(dut, record, parameters, f"{f_ref_hz / 1e6:.0f} MHz", f_ref_hz)
    if lock_us is not None:
        steps = ", ".join(f"{name} {moment:.2f}" for moment, name in bench.timeline() if moment <= lock_us + 0.05)
        record.note(f"states (us after release): {steps}")


@logic_case
async def lock_200(dut, record):
    await lock_at(dut, record, 200e6)


@logic_case
async def lock_195(dut, record):
    await lock_at(dut, record, 195e6)


@logic_case
async def lock_205(dut, record):
    await lock_at(dut, record, 205e6)


@logic_case
async def target_code0(dut, record):
    # the target sits half a step above code 1's reach, so only code 0 holds it inside the window
    base = project_parameters()
    high = base["window_v"][1]
    reach = 0.5 * (frequency(base, 0, high) + frequency(base, 1, high))
    parameters = scaled(base, target_hz(base, F_REF) / reach)
    await locked_run(dut, record, parameters, "code 0 only", codes=[0])


@logic_case
async def target_code15(dut, record):
    base = project_parameters()
    low = base["window_v"][0]
    reach = 0.5 * (frequency(base, 15, low) + frequency(base, 14, low))
    parameters = scaled(base, target_hz(base, F_REF) / reach)
    await locked_run(dut, record, parameters, "code 15 only", codes=[15])


@logic_case
async def band_edges(dut, record):
    # code 8 at the preset voltage reads 128 + offset in a 128-cycle window
    base = project_parameters()
    middle = base["preset_v"]
    for offset in (-1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5):
        factor = target_hz(base, F_REF) * (1 + offset / 128) / frequency(base, 8, middle)
        await locked_run(dut, record, scaled(base, factor), f"code 8 at {offset:+.1f} counts")


@logic_case
async def band_correction(dut, record):
    # band steps doubled, the target a quarter of a step below code 8, which code 8 cannot reach below the preset
    # voltage; code 9 reaches it above the preset voltage with the first reach and not with the second
    base = project_parameters()
    middle = base["preset_v"]
    low, high = base["window_v"]
    target = target_hz(base, F_REF)
    wide = reshaped(base, 2.0, 1.0)
    step = frequency(wide, 8, middle) - frequency(wide, 9, middle)
    below = frequency(wide, 8, middle) - frequency(wide, 8, low)
    above = frequency(wide, 9, high) - frequency(wide, 9, middle)
    for label, reach, corrections in (("one correction", 0.9, 1), ("corrections exhausted", 0.6, 2)):
        shaped = reshaped(base, 2.0, 0.15 * step / below, reach_above=reach * step / above)
        parameters = scaled(shaped, target / (frequency(shaped, 8, middle) - 0.25 * step))
        bench = Bench(dut, record, parameters)
        await bench.begin()
        ended = await bench.wait_for(lambda: bench.value("cal_failed") == 1 or bench.value("locked") == 1, FAIL_LIMIT_US)
        record.check(ended is not None, f"{label}: neither lock nor failure within {FAIL_LIMIT_US} us")
        made = int(dut.ctrl.control.corrections.value)
        record.check(made == corrections, f"{label}: {made} corrections, {corrections} expected")
        if corrections == 1:
            record.check(bench.value("locked") == 1 and bench.value("band") == 9,
                         f"{label}: locked {bench.value('locked')} on band {bench.value('band')}")
        else:
            record.check(bench.value("cal_failed") == 1 and bench.state() == STATE["FAIL"],
                         f"{label}: state {bench.state()} after the corrections ran out")
        steps = ", ".join(f"{name} {moment:.2f}" for moment, name in bench.timeline())
        record.note(f"{label}: band {bench.value('band')} at {bench.since_release_us():.2f} us, states (us after release): {steps}")


async def nearer_code(dut, record, share, expected):
    # the target lies share of a step from code 6 toward code 7 at the preset voltage, so the two distances
    # differ by 0.7 of a step (0.71% of the target), beyond the comparison's 0.52%; the window phase moves
    # the search's own reading of code 7 across its target, so both centres of the comparison are run
    parameters = between(project_parameters(), 6, share, F_REF)
    for fb_shift_ps in (0, 2500, 5000, 7500):
        bench, lock_us = await locked_run(dut, record, parameters, f"clk_fb100 {fb_shift_ps} ps late",
                                          codes=[expected], fb_shift_ps=fb_shift_ps)
        if lock_us is not None:
            centre = int(dut.ctrl.search.code.value)
            record.note(f"clk_fb100 {fb_shift_ps} ps late: comparison about code {centre}, kept {bench.value('band')}")


@logic_case
async def nearer_second(dut, record):
    await nearer_code(dut, record, 0.85, 7)


@logic_case
async def nearer_first(dut, record):
    await nearer_code(dut, record, 0.15, 6)


@logic_case
async def window_phase(dut, record):
    # code 8 meets the target at the preset voltage, so the search's readings of it are ties
    base = project_parameters()
    parameters = scaled(base, target_hz(base, F_REF) / frequency(base, 8, base["preset_v"]))
    for fb_shift_ps, release_offset_ps in ((0, 0), (1, 3000), (2500, 0), (4999, 7000), (5000, 0), (7500, 1250)):
        await locked_run(dut, record, parameters, f"clk_fb100 {fb_shift_ps} ps late, release +{release_offset_ps} ps",
                         hold_us=6.0, fb_shift_ps=fb_shift_ps, release_offset_ps=release_offset_ps)


@logic_case
async def fb_stopped_in_search(dut, record):
    bench = Bench(dut, record, project_parameters())
    bench.loop.oscillator_running = False
    await bench.begin()
    failed = await bench.wait_for(lambda: bench.value("cal_failed") == 1, 3.0)
    record.check(failed is not None and bench.value("fb_absent") == 1,
                 f"oscillator never started: cal_failed {bench.value('cal_failed')}, fb_absent {bench.value('fb_absent')}")
    if failed is not None:
        record.note(f"oscillator never started: failed {bench.since_release_us():.2f} us after release")

    bench = Bench(dut, record, project_parameters())
    await bench.begin()
    await bench.wait_for(lambda: bench.state() == STATE["SEARCH"], 2.0)
    await bench.hold(1.5)
    record.check(bench.state() == STATE["SEARCH"], f"state {bench.state()} when the oscillator stops")
    bench.loop.oscillator_running = False

    failed = await bench.wait_for(lambda: bench.value("cal_failed") == 1, 3.0)
    if record.check(failed is not None, "calibration did not fail with clk_fb100 stopped"):
        record.note(f"calibration failed {failed:.2f} us after clk_fb100 stopped")
    record.check(bench.value("fb_absent") == 1, "fb_absent output not set")
    record.check(bench.value("locked") == 0 and bench.value("preset") == 1, "not parked after the failure")
    status = await bench.read("STATUS")
    record.check(status & CAL_FAILED and status & FB_ABSENT and status_state(status) == STATE["FAIL"],
                 f"STATUS {status:#06x} after clk_fb100 stopped")
    control = await bench.read("CTRL")
    record.check(control == ENABLE | RELOCK, f"CTRL reads {control:#06x}")

    bench.loop.oscillator_running = True
    await bench.write("CTRL", ENABLE | RESTART | RELOCK)
    bench.release_ps = bench.now_ps()
    lock_us = await bench.lock()
    record.check(lock_us is not None, "no lock after restart with clk_fb100 running again")
    status = await bench.read("STATUS")
    record.check(status & (FB_ABSENT | CAL_FAILED) == 0, f"STATUS {status:#06x} after restart")


@logic_case
async def ref_stopped_in_lock(dut, record):
    parameters = project_parameters()
    bench, lock_us = await locked_run(dut, record, parameters, "before the reference stops")
    if lock_us is None:
        return
    bench.loop.reference_running = False
    dropped = await bench.wait_for(lambda: bench.value("locked") == 0, 2.0)
    if record.check(dropped is not None, "locked stayed high with the reference stopped"):
        record.note(f"locked fell {dropped:.2f} us after the reference stopped")
    record.check(bench.value("ref_absent") == 1, "ref_absent output not set")
    record.check(bench.value("preset") == 1, "preset not asserted")
    await bench.hold(1.0)
    vtune = bench.loop.vtune
    record.check(abs(vtune - parameters["preset_v"]) < 0.02, f"vtune {vtune:.3f} V while parked")
    record.note(f"vtune parked at {vtune:.3f} V")

    bench.loop.reference_running = True
    bench.release_ps = bench.now_ps()
    lock_us = await bench.lock()
    record.check(lock_us is not None, "no relock after the reference returned")
    status = await bench.read("STATUS")
    record.check(status & REF_ABSENT and status & LOCKED, f"STATUS {status:#06x} after the reference returned")


@logic_case
async def calibration_impossible(dut, record):
    base = project_parameters()
    low, high = base["window_v"]
    target = target_hz(base, F_REF)
    for label, factor, rail in (("target above code 0", 0.98 * target / frequency(base, 0, high), 0),
                                ("target below code 15", 1.02 * target / frequency(base, 15, low), 15)):
        bench = Bench(dut, record, scaled(base, factor))
        await bench.begin()
        ended = await bench.wait_for(lambda: bench.value("cal_failed") == 1 or bench.value("locked") == 1,
                                     FAIL_LIMIT_US)
        if not record.check(ended is not None and bench.value("cal_failed") == 1,
                            f"{label}: no failure within {FAIL_LIMIT_US} us (state {bench.state()})"):
            continue
        record.check(bench.value("band") == rail, f"{label}: failed on band {bench.value('band')}")
        status = await bench.read("STATUS")
        record.check(status & CAL_FAILED and not status & LOCKED and status_state(status) == STATE["FAIL"],
                     f"{label}: STATUS {status:#06x}")
        record.note(f"{label}: failed {bench.since_release_us():.2f} us after release on band {bench.value('band')}")


@logic_case
async def wrong_divider_ratio(dut, record):
    base = project_parameters()
    for ratio in (2, 4):
        bench = Bench(dut, record, base)
        bench.loop.divider_ratio = ratio
        await bench.begin()
        ended = await bench.wait_for(lambda: bench.value("cal_failed") == 1 or bench.value("locked") == 1,
                                     FAIL_LIMIT_US)
        record.check(ended is not None and bench.value("cal_failed") == 1 and bench.value("locked") == 0,
                     f"divide by {ratio}: locked {bench.value('locked')}, state {bench.state()}")
        status = await bench.read("STATUS")
        record.check(status & CAL_FAILED, f"divide by {ratio}: STATUS {status:#06x}")
        record.note(f"divide by {ratio}: state {bench.state()} on band {bench.value('band')} "
                    f"{bench.since_release_us():.2f} us after release")


@logic_case
async def drift_in_lock(dut, record):
    # the tank drifts slow in steps of 0.05%, so the loop walks vtune up past the high tap on its held code
    parameters = project_parameters()
    bench, lock_us = await locked_run(dut, record, parameters, "before drift")
    if lock_us is None:
        return
    band = bench.value("band")
    broke = None
    while broke is None and bench.loop.vtune < bench.high_tap + 0.03 and bench.loop.drift > -0.03:
        bench.loop.drift -= 0.0005
        broke = await bench.hold(0.3, lambda: bench.value("locked") == 1)
    if broke is None:
        broke = await bench.hold(HOLD_US, lambda: bench.value("locked") == 1)
    record.note(f"tank drift {100 * bench.loop.drift:.2f}% moved vtune to {bench.loop.vtune:.3f} V")
    record.check(bench.loop.vtune > bench.high_tap, f"vtune {bench.loop.vtune:.3f} V never passed the high tap")
    record.check(broke is None, "lock dropped on drift")
    record.check(bench.value("drift") == 1, "drift output not set")
    record.check(bench.value("loss_of_lock") == 0, "drift read as loss of lock")
    record.check(bench.value("band") == band and bench.state() == STATE["RUN"],
                 f"band {bench.value('band')}, state {bench.state()} after drift")
    status = await bench.read("STATUS")
    record.check(status & DRIFT and status & LOCKED, f"STATUS {status:#06x} with drift")

    while bench.loop.drift < 0:
        bench.loop.drift = min(0.0, bench.loop.drift + 0.0005)
        await bench.hold(0.3)
    await bench.hold(1.0)
    record.check(bench.value("loss_of_lock") == 0, "return from drift read as loss of lock")
    await bench.write("STATUS", DRIFT)
    status = await bench.read("STATUS")
    record.check(not status & DRIFT, f"STATUS {status:#06x} after clearing drift")


@logic_case
async def relock_after_loss(dut, record):
    parameters = project_parameters()
    bench, lock_us = await locked_run(dut, record, parameters, "first lock")
    if lock_us is None:
        return

    # loss with relock enabled
    bench.loop.divider_ratio = 4
    lost = await bench.wait_for(lambda: bench.value("loss_of_lock") == 1, 3.0)
    record.check(lost is not None, "no loss of lock with the divider at 4")
    await bench.hold(1.5)
    bench.loop.divider_ratio = 3
    bench.release_ps = bench.now_ps()
    relock_us = await bench.lock()
    if record.check(relock_us is not None, "no relock after loss of lock"):
        record.note(f"relocked {relock_us:.2f} us after the divider recovered")
    status = await bench.read("STATUS")
    record.check(status & LOSS_OF_LOCK and status & LOCKED, f"STATUS {status:#06x} after relock")

    # loss with relock disabled
    await bench.write("CTRL", ENABLE)
    await bench.write("STATUS", LOSS_OF_LOCK)
    band = bench.value("band")
    bench.loop.divider_ratio = 4
    held = await bench.wait_for(lambda: bench.state() == STATE["HOLD"], 3.0)
    record.check(held is not None, f"state {bench.state()} after loss with relock disabled")
    bench.loop.divider_ratio = 3
    await bench.hold(2.0)
    record.check(bench.state() == STATE["HOLD"] and bench.value("band") == band and bench.value("locked") == 0,
                 f"state {bench.state()}, band {bench.value('band')} while held")
    await bench.write("CTRL", ENABLE | RESTART | RELOCK)
    bench.release_ps = bench.now_ps()
    record.check(await bench.lock() is not None, "no lock after restart from hold")


@logic_case
async def manual_band_trim(dut, record):
    # a reference whose best code differs from the reset band, so the write shows on the pins
    parameters = project_parameters()
    f_ref_hz = next(f_ref for f_ref in (200e6, 195e6, 205e6) if best_code(parameters, f_ref) != 8)
    code = best_code(parameters, f_ref_hz)
    bench = Bench(dut, record, parameters, f_ref_hz)
    await bench.begin()
    await bench.wait_for(lambda: bench.state() == STATE["START"], 1.0)
    await bench.write("BAND", code)
    await bench.write("TRIM", 21)
    await bench.write("ICP", 2)
    await bench.write("CTRL", ENABLE | MANUAL_BAND | MANUAL_TRIM | RELOCK)
    steady = await bench.wait_for(lambda: bench.value("band") != code or bench.value("locked") == 1, 15.0)
    record.check(steady is not None and bench.value("locked") == 1,
                 f"no lock on manual band {code} (band {bench.value('band')}, state {bench.state()})")
    record.check(not any(state == STATE["SEARCH"] for _, _, _, state in bench.windows), "search ran in manual mode")
    record.check(bench.value("trim") == 21 and bench.value("chop") == 0, f"trim {bench.value('trim')}")
    record.check(bench.value("icp") == 2 and bench.loop.icp == 2, f"icp {bench.value('icp')}")
    readback = [await bench.read(name) for name in ("BAND", "TRIM", "ICP")]
    record.check(readback == [code, 21, 2], f"BAND, TRIM, ICP read {readback}")
    record.note(f"manual band {code} at {f_ref_hz / 1e6:.0f} MHz locked {bench.since_release_us():.2f} us after release")


@logic_case
async def duty_trim(dut, record):
    # each search ends on the highest code the comparator reads as not above 50%
    parameters = project_parameters()
    for duty_at_zero, offset in ((0.4693, 0.0035), (0.4787, -0.0035)):
        duty = DutyModel(duty_at_zero=duty_at_zero, step=0.001, offset=offset)
        label = f"offset {offset * 100:+.2f}%"
        bench, lock_us = await locked_run(dut, record, parameters, label, duty=duty)
        if lock_us is None:
            continue
        first = int(dut.ctrl.duty.code_chop0.value)
        second = int(dut.ctrl.duty.code_chop1.value)
        trim = bench.value("trim")
        expected = [math.floor((0.5 - offset - duty_at_zero) / 0.001), math.floor((0.5 + offset - duty_at_zero) / 0.001)]
        record.check([first, second] == expected, f"{label}: chop codes {first}, {second} against {expected}")
        record.check(trim == (first + second + 1) // 2, f"{label}: trim {trim} is not the mean of {first} and {second}")
        record.note(f"{label}: chop codes {first} and {second}, trim {trim}, ideal {duty.ideal_code():.1f}")
