import re
import shutil
import subprocess

import numpy as np
import pytest

import loop_runs
import measure
from measure import MeasureError
from ngspice import BenchError


class Tuning:
    """Stand-in for the loop model: 60 MHz between bands, 200 MHz/V, code 6 at 6.0 GHz at 0.6 V."""

    def __init__(self, locked=(0.3, 0.9)):
        self.locked = locked
        self.parameters = {"vco": {"vtune_v": [0.25, 0.6, 0.95]}}

    def frequency(self, band, vtune):
        return 6.0e9 - 60e6 * (band - 6) + 200e6 * (vtune - 0.6)

    def divider_rate(self, band, vtune):
        return 1 / 3, self.locked[0] <= vtune <= self.locked[1]


def table(delay=400e-12, code=1):
    volts = [0.25, 0.6, 0.95]
    model = Tuning()
    return {
        "vco": {"vtune_v": volts, "f_hz": [[model.frequency(band, v) for v in volts] for band in range(16)]},
        "dividers": {"delay_s": delay},
        "pump": {"code": code},
    }


ENV = {"SIGNOFF_HEADER": "/h/header.spice", "SIGNOFF_NETLIST": "/h/cells.spice", "SIGNOFF_VDD": "1.2"}


# band

def test_band_nearest_the_target_at_the_preset_level():
    assert loop_runs.choose_band(Tuning(), 0.6) == 6
    assert loop_runs.choose_band(Tuning(), 0.6 + 0.2) == 7
    assert loop_runs.choose_band(Tuning(), 0.6 - 0.2) == 5


def test_band_must_have_a_measured_curve():
    model = Tuning()
    model.parameters["vco"]["ramped_codes"] = [5, 6]
    assert loop_runs.choose_band(model, 0.6) == 6
    model.parameters["vco"]["ramped_codes"] = [5, 7]
    with pytest.raises(BenchError):
        loop_runs.choose_band(model, 0.6)


def test_lock_level_on_the_fitted_curve():
    assert loop_runs.lock_level(Tuning(), 6) == pytest.approx(0.6, abs=1e-3)
    assert loop_runs.lock_level(Tuning(), 7) == pytest.approx(0.9, abs=1e-3)
    assert loop_runs.lock_level(Tuning(), 5) == pytest.approx(0.3, abs=1e-3)


# bank load on vtune

def test_bank_deck_ties_the_band_and_sweeps_the_levels(monkeypatch):
    monkeypatch.setattr(loop_runs, "kit_cells", lambda: "/kit/cells.spice")
    text = loop_runs.bank_deck(ENV, 5, [0.5, 0.55, 0.6])
    ties = dict(re.findall(r"^xtie_(\w+) \w+ vddb 0 sg13g2_tie(hi|lo)$", text, re.M))
    assert [ties[f"band{bit}"] for bit in range(4)] == ["hi", "lo", "hi", "lo"]
    assert "foreach level 0.50000 0.55000 0.60000" in text
    assert "xvcobank vdd vdd vtune band0 band1 band2 band3 vdd 0 vco_bank" in text
    assert "xilfdbank vdd vdd vtune band0 band1 band2 band3 vdd 0 ilfd_bank" in text


def test_bank_load_read_at_each_level():
    log = "x\nbank_load 0.5 4.5e-13\nbank_load 0.6 4.2E-13\ny\n"
    assert loop_runs.read_bank_load(log, [0.5, 0.6]) == pytest.approx([450e-15, 420e-15])


def test_bank_load_needs_every_level_readable_and_plausible():
    with pytest.raises(BenchError):
        loop_runs.read_bank_load("bank_load 0.5 4.5e-13\n", [0.5, 0.6])
    with pytest.raises(BenchError):
        loop_runs.read_bank_load("bank_load 0.5 4.5e-13\nbank_load 0.6 nan-ish\n", [0.5, 0.6])
    with pytest.raises(BenchError):
        loop_runs.read_bank_load("bank_load 0.6 4.5e-13\nbank_load 0.5 4.2e-13\n", [0.5, 0.6])
    with pytest.raises(BenchError):
        loop_runs.read_bank_load("bank_load 0.5 4.5e-10\nbank_load 0.6 4.2e-13\n", [0.5, 0.6])
    with pytest.raises(BenchError):
        loop_runs.read_bank_load("bank_load 0.5 0\nbank_load 0.6 4.2e-13\n", [0.5, 0.6])


# reference of the ten cycles

def test_reference_frequency_from_its_edges():
    edges = 3e-9 + np.arange(10) * 4.99e-9 + 1e-13 * np.sin(np.arange(10))
    assert loop_runs.reference_frequency(edges) == pytest.approx(1 / 4.99e-9, rel=1e-5)
    edges = np.arange(10) * 5.02e-9
    assert loop_runs.reference_frequency(edges) == pytest.approx(1 / 5.02e-9, rel=1e-9)


def test_reference_frequency_refuses_a_deck_far_from_the_target_in_both_directions():
    with pytest.raises(MeasureError):
        loop_runs.reference_frequency(np.arange(10) * 5e-9 * 1.006)
    with pytest.raises(MeasureError):
        loop_runs.reference_frequency(np.arange(10) * 5e-9 / 1.006)


def test_reference_frequency_needs_ordered_edges():
    with pytest.raises(MeasureError):
        loop_runs.reference_frequency([5e-9, 10e-9])
    with pytest.raises(MeasureError):
        loop_runs.reference_frequency([5e-9, 15e-9, 10e-9, 20e-9])
    with pytest.raises(MeasureError):
        loop_runs.reference_frequency([5e-9, np.nan, 15e-9, 20e-9])


# divider lock along the trajectory

def test_divider_held_inside_its_range_only():
    model = Tuning(locked=(0.3, 0.9))
    assert loop_runs.divider_held(model, 6, [0.55, 0.62, 0.6])
    assert not loop_runs.divider_held(model, 6, [0.55, 0.95, 0.6])
    assert not loop_runs.divider_held(model, 6, [0.25, 0.6])


def test_divider_check_needs_a_trajectory():
    with pytest.raises(MeasureError):
        loop_runs.divider_held(Tuning(), 6, [])
    with pytest.raises(MeasureError):
        loop_runs.divider_held(Tuning(), 6, [0.6, np.nan])


# compared reference edges

def square(period=5e-9, start=1e-9, stop=60e-9, points_per_period=200):
    grid = np.linspace(0, stop, int(stop / period * points_per_period) + 1)
    phase = (grid - start) / period
    return grid, np.where((grid >= start) & (phase % 1 < 0.5), 1.2, 0.0)


def test_comparisons_start_after_the_falling_edge_that_follows_preset():
    grid, ref = square()
    preset = np.where(grid < 12e-9, 1.2, 0.0)
    rises = loop_runs.comparisons(grid, ref, preset, 1.2, 0.0)
    assert rises[0] == pytest.approx(16e-9, abs=0.1e-9)
    preset = np.where(grid < 14e-9, 1.2, 0.0)
    rises = loop_runs.comparisons(grid, ref, preset, 1.2, 0.0)
    assert rises[0] == pytest.approx(21e-9, abs=0.1e-9)


def test_comparisons_need_a_release():
    grid, ref = square()
    with pytest.raises(MeasureError):
        loop_runs.comparisons(grid, ref, np.full_like(grid, 1.2), 1.2, 0.0)
    preset = np.where(grid < 12e-9, 1.2, 0.0)
    with pytest.raises(MeasureError):
        loop_runs.comparisons(grid, ref, preset, 1.2, 20e-9)


# settling deck

def pwl_pairs(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name))
    numbers = [float(value) for value in re.search(r"pwl\(v\(vtune\), ([^)]*)\)", line).group(1).split(",")]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_oscillator_runs_at_a_thirtieth_of_the_tuning_curve(monkeypatch):
    monkeypatch.setattr(loop_runs, "kit_cells", lambda: "/kit/cells.spice")
    parameters = table()
    text, _ = loop_runs.settling_deck(ENV, parameters, 7, "settling", 450e-15)
    volts, rate = pwl_pairs(text, "bphase")
    assert np.allclose(volts, [0.25, 0.6, 0.95])
    assert np.allclose(rate, np.array(parameters["vco"]["f_hz"][7]) / 30, rtol=1e-7)
    volts, scaled = pwl_pairs(text, "brate")
    assert np.allclose(scaled * 1e9, rate, rtol=1e-7)


def test_settling_deck_ties_band_and_pump_code_and_offsets_the_divider_delay(monkeypatch):
    monkeypatch.setattr(loop_runs, "kit_cells", lambda: "/kit/cells.spice")
    text, _ = loop_runs.settling_deck(ENV, table(delay=400e-12, code=2), 5, "settling", 450e-15)
    ties = dict(re.findall(r"^xtie_(\w+) \w+ vddb 0 sg13g2_tie(hi|lo)$", text, re.M))
    assert [ties[f"band{bit}"] for bit in range(4)] == ["hi", "lo", "hi", "lo"]
    assert (ties["icp0"], ties["icp1"]) == ("lo", "hi")
    assert "v(phase)[last] - 0.080000" in text
    assert re.search(r"^cbanks vtune 0 4.50000e-13$", text, re.M)
    assert "vco_bank" not in text and "ilfd_bank" not in text


def instance_cells(text):
    return {words[1]: words[-1] for words in (line.split() for line in text.splitlines())
            if len(words) > 2 and words[0].startswith("x") and words[1] in ("ref", "fb")}


def wires(text):
    return {words[1]: words[3] for words in (line.split() for line in text.splitlines())
            if len(words) == 4 and words[0].startswith("cwire_") and words[1] in ("ref", "fb")}


def test_settling_deck_drives_and_loads_ref_and_fb_as_rudil(monkeypatch):
    monkeypatch.setattr(loop_runs, "kit_cells", lambda: "/kit/cells.spice")
    text, _ = loop_runs.settling_deck(ENV, table(), 6, "settling", 450e-15)
    rudil = "\n".join(line.split(";")[0] for line in (loop_runs.ROOT / "analog/rudil.spice").read_text().splitlines())
    assert instance_cells(text)["fb"] == instance_cells(rudil)["fb"] == "sg13g2_buf_2"
    assert instance_cells(text)["ref"] == "sg13g2_buf_2"
    assert wires(text) == wires(rudil) == {"ref": "10f", "fb": "10f"}


def test_both_loop_decks_skip_gmin_stepping_and_the_whole_deck_holds_the_reference_high(monkeypatch):
    monkeypatch.setattr(loop_runs, "kit_cells", lambda: "/kit/cells.spice")
    settling, _ = loop_runs.settling_deck(ENV, table(), 6, "settling", 450e-15)
    whole = loop_runs.cycles_deck(ENV, 6, 1, 0.6, 0.02, [], 60e-9, loop_runs.CYCLES_PROBES)
    for text in (settling, whole):
        assert re.search(r"^\.option gminsteps=0$", text, re.M)
    source = next(line for line in whole.splitlines() if line.startswith("vref "))
    assert re.search(r"pulse\(1\.2 1\.2 ", source)


# ngspice log

def test_logged_value_is_read_once():
    assert loop_runs.logged("x\nbuffer_delay 4.5e-11\ny", "buffer_delay") == pytest.approx(45e-12)
    with pytest.raises(BenchError):
        loop_runs.logged("x\ny", "buffer_delay")
    with pytest.raises(BenchError):
        loop_runs.logged("buffer_delay 1e-11\nbuffer_delay 2e-11", "buffer_delay")


# model agreement

class Responder:
    def __init__(self, response):
        self.response = np.asarray(response)
        self.calls = []

    def step_response(self, step_s, cycles, start="lock", vtune_start=None):
        self.calls.append((step_s, cycles, start, vtune_start))
        return np.arange(cycles) * 5e-9, self.response[:cycles]


def settled_run(errors):
    return {"errors": np.asarray(errors), "vtune_start": 0.583}


def test_model_error_is_the_largest_difference_over_the_step():
    run = 200e-12 * np.exp(-np.arange(60) / 15)
    model = run.copy()
    model[3] += 24e-12
    responder = Responder(model)
    assert loop_runs.model_error(responder, 6, 1, settled_run(run)) == pytest.approx(0.12)
    assert responder.calls == [(200e-12, 60, "preset", 0.583)]
    assert (responder.band, responder.icp) == (6, 1)


def test_model_error_picks_the_worst_in_both_orders():
    run = 200e-12 * np.exp(-np.arange(60) / 15)
    early = run.copy()
    early[1] -= 30e-12
    early[-1] += 10e-12
    assert loop_runs.model_error(Responder(early), 6, 1, settled_run(run)) == pytest.approx(0.15)
    assert loop_runs.model_error(Responder(run), 6, 1, settled_run(early)) == pytest.approx(0.15)


def test_model_error_needs_enough_cycles():
    run = 200e-12 * np.exp(-np.arange(60) / 15)
    with pytest.raises(MeasureError):
        loop_runs.model_error(Responder(run[:10]), 6, 1, settled_run(run[:10]))


# control loop of the settling run, on a small deck with a fixed oscillator

PROBES = ["v(ref)", "v(fb)", "v(preset)", "v(fb_src)"]


def control_run(tmp_path, rate, delay=0.05, stop="100n"):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    lines = [
        "settling control loop with a fixed oscillator",
        "vref ref_src 0 pulse(0 1.2 1n 30p 30p 2.47n 5n)",
        "rref ref_src ref 2k",
        "cref ref 0 20f",
        "vpreset preset 0 pulse(1.2 0 26n 30p 30p 1 2)",
        f"bphase 0 phase i = {rate:.6e}",
        "cphase phase 0 1",
        f"brate rate 0 v = {rate * 1e-9:.9f}",
        "vfb fb_src 0 pulse(0 0 1.5n 30p 30p 2.47n 1)",
        "rfb fb_src fb 3k",
        "cfb fb 0 20f",
        ".ic v(phase)=0",
        f".tran 1p {stop} 0 1n",
        ".save " + " ".join(PROBES) + " v(ref_src) v(phase) v(rate)",
        *loop_runs.settling_control(1.2, delay, 3, "check", PROBES),
        ".end",
    ]
    (tmp_path / "check.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0 and "rror" not in output and "failed" not in output, output
    return measure.read_raw(tmp_path / "check.raw", PROBES)


def compared_errors(wave):
    grid = wave["time"]
    compared = loop_runs.comparisons(grid, wave["v(ref)"], wave["v(preset)"], 1.2, 16e-9)
    return measure.phase_errors(compared, measure.crossings(grid, wave["v(fb)"], 0.6), 5e-9)[1]


def test_control_loop_places_feedback_on_whole_cycles_and_the_step(tmp_path, monkeypatch):
    monkeypatch.setattr(loop_runs, "SETTLING_CYCLES", 12)
    rate = 6.006e9 / 30
    delay = 0.05
    wave = control_run(tmp_path, rate, delay)

    placed = measure.crossings(wave["time"], wave["v(fb_src)"], 0.6) - 15e-12
    expected = (np.arange(1, len(placed) + 1) + delay) / rate
    assert len(placed) >= 12
    assert np.allclose(placed, expected, atol=0.2e-12)

    errors = compared_errors(wave)
    assert errors[0] == pytest.approx(200e-12, abs=1e-12)
    assert np.all(np.diff(errors) < 0)


def test_control_loop_stops_two_cycles_after_the_lock_rule_holds(tmp_path, monkeypatch):
    monkeypatch.setattr(loop_runs, "SETTLING_CYCLES", 70)
    monkeypatch.setattr(loop_runs, "STEP", 20e-12)
    errors = compared_errors(control_run(tmp_path, 6.0e9 / 30, stop="500n"))
    assert np.allclose(errors, 20e-12, atol=1e-12)
    assert 40 <= len(errors) <= 45


def test_control_loop_runs_on_while_the_error_moves_or_stays_large(tmp_path, monkeypatch):
    monkeypatch.setattr(loop_runs, "SETTLING_CYCLES", 70)
    monkeypatch.setattr(loop_runs, "STEP", 20e-12)
    errors = compared_errors(control_run(tmp_path, 6.002e9 / 30, stop="500n"))
    assert errors[-1] < -80e-12
    assert len(errors) >= 70
    monkeypatch.setattr(loop_runs, "STEP", 45e-12)
    errors = compared_errors(control_run(tmp_path, 6.0e9 / 30, stop="500n"))
    assert np.allclose(errors, 45e-12, atol=1e-12)
    assert len(errors) >= 70


# control of the ten cycles, on a small deck with a fixed oscillator

CYCLES_PROBES = ["v(ref)", "v(xdut.fb)"]


def cycles_control_run(tmp_path, frequency, target, buffer_delay):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    fb_period = 30 / frequency
    lines = [
        "ten cycles control with a fixed oscillator",
        "xdut vdd fake",
        ".subckt fake vdd",
        f"vp vco_p 0 sin(0.9 0.3 {frequency:.6e})",
        f"vn vco_n 0 sin(0.9 -0.3 {frequency:.6e})",
        f"vfb fb 0 pulse(0 1.2 1.3n 30p 30p {fb_period / 2:.6e} {fb_period:.6e})",
        ".ends fake",
        "vsupply vdd 0 1.2",
        "vref ref 0 pulse(1.2 1.2 7.6n 30p 30p 1n 5n)",
        ".tran 1p 66n 0 4p",
        ".save " + " ".join(CYCLES_PROBES) + " v(xdut.vco_p) v(xdut.vco_n)",
        *loop_runs.cycles_control(1.2, target, buffer_delay, "check", CYCLES_PROBES),
        ".end",
    ]
    (tmp_path / "check.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0 and "rror" not in output and "failed" not in output, output
    wave = measure.read_raw(tmp_path / "check.raw", CYCLES_PROBES)
    ref = measure.crossings(wave["time"], wave["v(ref)"], 0.6)
    falls = measure.crossings(wave["time"], wave["v(ref)"], 0.6, rising=False)
    fb = measure.crossings(wave["time"], wave["v(xdut.fb)"], 0.6)
    return ref[ref > loop_runs.STARTUP], falls[falls > loop_runs.STARTUP], fb, wave["time"][-1]


def test_cycles_reference_runs_at_the_oscillator_thirtieth_and_leads_by_the_target(tmp_path):
    # the reference here has no buffer, so a stated buffer delay makes the feedback that much later
    for frequency, target, buffer_delay in ((6.012e9, 25e-12, 0.0), (5.985e9, -40e-12, 0.0), (6.0e9, 60e-12, 40e-12)):
        ref, falls, fb, end = cycles_control_run(tmp_path, frequency, target, buffer_delay)
        assert len(ref) == 10
        assert 1 / measure.mean_period(ref) == pytest.approx(frequency / 30, rel=2e-5)
        # the fall that releases the detector comes half a period before the first comparison
        assert falls[0] == pytest.approx(ref[0] - 15 / frequency, abs=1e-12)
        assert falls[0] > loop_runs.STARTUP + 0.3e-9
        _, errors = measure.phase_errors(ref, fb, 5e-9)
        assert len(errors) == 10
        assert np.allclose(errors, target + buffer_delay, atol=1.5e-12)
        # the run ends just after the last compared edge
        assert ref[-1] + 1e-9 < end < ref[-1] + 1.5e-9


# failed starts of the whole deck

def test_only_an_early_failure_is_a_failed_start(tmp_path):
    log = tmp_path / "cycles.log"
    log.write_text('doAnalyses: TRAN:  Timestep too small; time = 1e-14, timestep = 4e-24: trouble with node "x"\n')
    assert loop_runs.failed_start(log, BenchError("ngspice failed"))
    log.write_text('doAnalyses: TRAN:  Timestep too small; time = 3.1e-08, timestep = 4e-24: trouble with node "x"\n')
    assert not loop_runs.failed_start(log, BenchError("ngspice failed"))
    log.write_text("Error: unknown subckt: xdut\n")
    assert not loop_runs.failed_start(log, BenchError("ngspice failed"))
    assert not loop_runs.failed_start(tmp_path / "none.log", BenchError("ngspice failed"))
    assert loop_runs.failed_start(tmp_path / "none.log", loop_runs.OperatingPointError("no operating point"))


def test_lock_balance_is_the_mean_error_of_the_model_in_lock():
    responder = Responder(np.full(20, 4.98e-12) + np.linspace(-1e-13, 1e-13, 20))
    assert loop_runs.lock_balance(responder, 4, 1) == pytest.approx(4.98e-12)
    assert responder.calls == [(0.0, 20, "lock", None)]
    assert (responder.band, responder.icp) == (4, 1)


def test_lock_balance_needs_every_cycle_and_finite_errors():
    with pytest.raises(MeasureError):
        loop_runs.lock_balance(Responder(np.full(12, 1e-12)), 4, 1)
    broken = np.full(20, 1e-12)
    broken[5] = np.nan
    with pytest.raises(MeasureError):
        loop_runs.lock_balance(Responder(broken), 4, 1)
