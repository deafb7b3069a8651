import math
from pathlib import Path

import numpy as np
import pytest

import linear
import measure_noise
import noise
from measure_noise import NoiseError

CASES = Path(__file__).parent / "cases"
BOLTZMANN_T = 1.380649e-23 * 300.0
GRID = np.geomspace(1e3, 1e9, 601)
LOOP = dict(icp=300e-6, resistance=10e3, c1=45e-12, c2=1.2e-12, kvco=216e6, ratio=30)


# integration

def test_flat_phase_noise_gives_the_known_jitter():
    density = measure_noise.time_density(np.full(len(GRID), -120.0), 2e9)
    expected = math.sqrt(2e-12 * (1e8 - 1e4)) / (2 * math.pi * 2e9)
    assert measure_noise.rms_jitter(GRID, density) == pytest.approx(expected, rel=2e-3)
    assert expected == pytest.approx(1.1254e-12, rel=1e-3)


def test_the_same_phase_noise_at_6_ghz_is_a_third_of_the_time_jitter():
    at_two = measure_noise.rms_jitter(GRID, measure_noise.time_density(np.full(len(GRID), -120.0), 2e9))
    at_six = measure_noise.rms_jitter(GRID, measure_noise.time_density(np.full(len(GRID), -120.0), 6e9))
    assert at_six == pytest.approx(at_two / 3, rel=1e-6)


def test_dividing_by_three_keeps_the_time_jitter():
    six = measure_noise.time_density(np.full(len(GRID), -110.0), 6e9)
    two = measure_noise.time_density(np.full(len(GRID), -110.0 - 20 * math.log10(3)), 2e9)
    assert np.allclose(six, two, rtol=1e-9)
    assert measure_noise.phase_noise_dbc(two, 2e9)[0] == pytest.approx(-110.0 - 9.5424, abs=1e-3)


def test_band_limits_are_honoured():
    density = np.where(GRID < 1e6, 1e-30, 0.0)
    expected = math.sqrt(1e-30 * (1e6 - 1e4))
    assert measure_noise.rms_jitter(GRID, density) == pytest.approx(expected, rel=0.02)


def test_a_grid_short_of_the_band_fails():
    with pytest.raises(NoiseError):
        measure_noise.rms_jitter(np.geomspace(1e5, 1e9, 50), np.ones(50))


def test_garbled_densities_fail():
    with pytest.raises(NoiseError):
        measure_noise.integrate([1.0, 2.0], [1.0, np.nan])
    with pytest.raises(NoiseError):
        measure_noise.integrate([1.0, 2.0], [1.0, -1.0])
    with pytest.raises(NoiseError):
        measure_noise.integrate([2.0, 1.0], [1.0, 1.0])
    with pytest.raises(NoiseError):
        measure_noise.integrate([1.0], [1.0])


def test_white_edge_jitter_fills_half_the_edge_rate():
    density = measure_noise.sampled_density(GRID, (1e-12) ** 2, 0.0, 2e9)
    assert measure_noise.rms_jitter(GRID, density) == pytest.approx(1e-12 * math.sqrt(0.1), rel=1e-3)


def test_edge_flicker_integrates_as_the_log_of_the_band():
    density = measure_noise.sampled_density(GRID, 0.0, 1e-28, 2e8)
    assert measure_noise.rms_jitter(GRID, density) == pytest.approx(math.sqrt(1e-28 * math.log(1e4)), rel=1e-3)


def test_pulsed_current_keeps_duty_of_white_and_duty_squared_of_slow_noise():
    frequencies = np.geomspace(1e3, 1e9, 61)
    white = 1e-22
    spectrum = white + 1e-18 * 1e3 / frequencies
    scaled = measure_noise.pulsed_density([1e3, 1e9], frequencies, spectrum, 0.1, 1e8)
    assert scaled[0] == pytest.approx(0.01 * (1e-18 + white) + 0.09 * white, rel=1e-3)
    assert scaled[1] == pytest.approx(0.1 * white, rel=2e-3)
    with pytest.raises(NoiseError):
        measure_noise.pulsed_density([1e3], frequencies, spectrum, 1.5, 1e8)


# loop shaping

def test_input_noise_passes_in_band_and_vco_noise_above_it():
    shaping = measure_noise.transfers(np.array([1e3, 1e9]), **LOOP, lock_corner=1e15)
    assert shaping["input"][0] == pytest.approx(1.0, abs=1e-3)
    assert shaping["vco"][0] < 1e-6
    assert shaping["vco"][1] == pytest.approx(1.0, abs=1e-3)
    assert shaping["input"][1] < 1e-3


def test_input_shaping_falls_3_db_at_the_linear_model_bandwidth():
    found = linear.response(LOOP["icp"], LOOP["resistance"], LOOP["c1"], LOOP["c2"], LOOP["kvco"], LOOP["ratio"])
    shaping = measure_noise.transfers(np.array([found["bandwidth_hz"]]), **LOOP, lock_corner=1e15)
    assert shaping["input"][0] == pytest.approx(0.5, rel=1e-3)


def test_divider_lock_splits_at_its_corner():
    shaping = measure_noise.transfers(np.array([1e9]), **LOOP, lock_corner=1e9)
    assert shaping["ilfd"][0] == pytest.approx(0.5, rel=1e-3)
    assert shaping["vco"][0] == pytest.approx(0.5, rel=1e-3)


def test_lock_corner_of_a_centred_divider_is_half_its_range():
    assert measure_noise.lock_corner(2e9, 3.5, 0.5, -1.5) == pytest.approx(40e6)
    assert measure_noise.lock_corner(2e9, 3.5, 0.5, 0.5 - 1e-6) < 1e6
    assert measure_noise.lock_corner(2e9, 3.5, 0.5, -0.5) == pytest.approx(40e6 * math.sqrt(0.75))
    with pytest.raises(NoiseError):
        measure_noise.lock_corner(2e9, 3.5, 0.5, 0.6)


# impulse sensitivity

def synthetic_kicks(coefficients, charge=5e-15, kicks=24, conversion=-0.02):
    """An oscillator whose phase jumps by charge times a known sensitivity at each kick, and whose
    amplitude jump decays while a share of it turns into phase."""
    frequency = 6e9
    period = 1 / frequency
    times = 2e-9 + np.arange(kicks) * (3 + 1 / kicks) * period
    time = np.arange(0, times[-1] + 4 * period, period / 200)
    decay = 2.8 * period
    phase = np.zeros_like(time)
    amplitude = np.full_like(time, 0.8)
    for moment in times:
        centre = moment + measure_noise.KICK_WIDTH / 2
        x = np.mod(2 * math.pi * frequency * centre + np.interp(centre, time, phase), 2 * math.pi)
        jump = 0.01 * math.cos(x)
        after = time >= centre
        settle = 1 - np.exp(-(time[after] - centre) / decay)
        phase[after] += charge * measure_noise.evaluate_fourier(coefficients, [x])[0] + conversion * jump * settle
        amplitude[after] += jump * np.exp(-(time[after] - centre) / decay)
    return time, amplitude * np.sin(2 * math.pi * frequency * time + phase), times


def test_kicks_recover_a_known_sensitivity():
    coefficients = 1e12 * np.array([0.2, math.cos(0.7), -math.sin(0.7), 0.0, 0.1, 0.0, 0.0])
    time, signal, times = synthetic_kicks(coefficients, conversion=0.0)
    found = measure_noise.kick_sensitivity(time, signal, times, 5e-15)
    assert np.allclose(found["coefficients"], coefficients, atol=0.01e12)
    assert found["period_s"] == pytest.approx(1 / 6e9, rel=1e-5)
    assert found["misfit"] < 0.02


def test_kicks_keep_the_phase_that_amplitude_turns_into():
    coefficients = 1e12 * np.array([0.0, 1.0, 0.0, 0.0, 0.0, 0.0, 0.0])
    time, signal, times = synthetic_kicks(coefficients, conversion=-0.02)
    found = measure_noise.kick_sensitivity(time, signal, times, 5e-15)
    # the converted phase is -0.02 * 0.01 cos(x) per kick, -0.04e12 rad/C on cos(x)
    assert found["coefficients"][1] == pytest.approx(0.96e12, rel=0.01)


def test_a_kick_that_advances_the_phase_reads_positive():
    time, signal, times = synthetic_kicks(1e12 * np.array([1.0, 0, 0, 0, 0, 0, 0]), conversion=0.0)
    found = measure_noise.kick_sensitivity(time, signal, times, 5e-15)
    assert np.all(found["sensitivity"] > 0.9e12)


def test_kicks_on_a_dead_or_garbled_signal_fail():
    time, signal, times = synthetic_kicks(1e12 * np.array([1.0, 0, 0, 0, 0, 0, 0]))
    with pytest.raises(NoiseError):
        measure_noise.kick_sensitivity(time, np.zeros_like(signal), times, 5e-15)
    bad = signal.copy()
    bad[100] = np.nan
    with pytest.raises(NoiseError):
        measure_noise.kick_sensitivity(time, bad, times, 5e-15)
    with pytest.raises(NoiseError):
        measure_noise.kick_sensitivity(time, signal, times[:5], 5e-15)


# oscillator phase noise

def lc_tank_density(offsets, resistance=300.0, capacitance=1e-12, amplitude=0.5, routing=None, slow=None,
                    harmonic=1):
    phases = 2 * math.pi * np.arange(12) / 12
    white = 4 * BOLTZMANN_T / resistance
    coefficients = np.zeros(7)
    coefficients[harmonic] = 1 / (capacitance * amplitude)
    low = np.full((12, 3), white) if slow is None else slow
    return measure_noise.oscillator_density(offsets, coefficients, phases, [1e3, 1e6, 1e9], low,
                                            np.full((12, 3), white), routing)


def test_an_lc_tank_with_its_own_loss_matches_leeson():
    resistance, capacitance, amplitude, offset = 300.0, 1e-12, 0.5, 1e6
    density = lc_tank_density(np.array([offset]), resistance, capacitance, amplitude)[0]
    single_sideband = BOLTZMANN_T / (resistance * capacitance ** 2 * amplitude ** 2 * (2 * math.pi * offset) ** 2)
    assert density / 2 == pytest.approx(single_sideband, rel=1e-6)


def test_a_source_that_changes_sides_reaches_slow_phase_only_with_its_sign():
    phases = 2 * math.pi * np.arange(12) / 12
    slow = np.full((12, 3), 1e-16)
    routing = np.column_stack([np.sign(np.sin(phases)), np.ones((12, 3))])
    signed = lc_tank_density(np.array([1e3]), routing=routing, slow=slow, harmonic=2)[0]
    same_sign = lc_tank_density(np.array([1e3]), slow=slow, harmonic=2)[0]
    white_only = lc_tank_density(np.array([1e3]), harmonic=2)[0]
    mean = np.mean(np.abs(np.sin(phases))) / (1e-12 * 0.5)
    assert same_sign == pytest.approx(white_only, rel=1e-6)
    assert signed - white_only == pytest.approx(mean ** 2 * 1e-16 / (2 * math.pi * 1e3) ** 2, rel=1e-3)


def test_slow_noise_reaches_phase_through_the_sensitivity_mean():
    phases = 2 * math.pi * np.arange(12) / 12
    coefficients = np.array([1e11, 0, 0, 0, 0, 0, 0])
    density = measure_noise.oscillator_density(np.array([1e3]), coefficients, phases, [1e2, 1e4],
                                               np.full((12, 2), 1e-16), np.full((12, 3), 1e-30))[0]
    assert density == pytest.approx((1e11) ** 2 * 1e-16 / (2 * math.pi * 1e3) ** 2, rel=1e-3)


def test_uneven_bias_phases_fail():
    with pytest.raises(NoiseError):
        measure_noise.oscillator_density([1e6], [0, 1, 0], np.array([0, 0.1, 0.2, 0.3]), [1e3, 1e9],
                                         np.ones((4, 2)), np.ones((4, 1)))


# edges

def test_a_resistor_fed_node_gives_kt_over_c_over_slew():
    capacitance, conductance, slew = 10e-15, 1e-4, 1e10
    times = np.linspace(0, 20e-12, 5)
    variance, flicker = measure_noise.edge_noise(times, np.full(5, conductance), np.full(5, capacitance),
                                                 np.full(5, 4 * BOLTZMANN_T * conductance), np.zeros(5), slew)
    assert math.sqrt(variance) == pytest.approx(math.sqrt(BOLTZMANN_T / capacitance) / slew, rel=0.01)
    assert flicker == 0


def test_slow_current_noise_moves_the_edge_by_its_static_offset():
    capacitance, conductance, slew = 10e-15, 1e-4, 1e10
    times = np.linspace(0, 20e-12, 5)
    _, flicker = measure_noise.edge_noise(times, np.full(5, conductance), np.full(5, capacitance),
                                          np.zeros(5), np.full(5, 1e-20), slew)
    assert flicker == pytest.approx(1e-20 / (conductance * slew) ** 2, rel=0.01)


def test_garbled_edges_fail():
    with pytest.raises(NoiseError):
        measure_noise.edge_noise([1, 0], [1, 1], [1, 1], [1, 1], [0, 0], 1.0)
    with pytest.raises(NoiseError):
        measure_noise.edge_noise([0, 1], [1, 1], [1, 1], [1, -1], [0, 0], 1.0)
    with pytest.raises(NoiseError):
        measure_noise.edge_noise([0, 1], [1, 1], [1, 0], [1, 1], [0, 0], 1.0)


def test_white_and_flicker_parts_of_a_spectrum():
    frequencies = np.array([1e5, 1e6, 1e7, 1e8, 1e9])
    spectrum = 1e-22 * (1 + 1e6 / frequencies)
    white, flicker = measure_noise.white_and_flicker(frequencies, spectrum, 1e8, 1e5)
    assert white == pytest.approx(1e-22 * 1.001, rel=1e-6)
    assert flicker == pytest.approx(1e-22 * 1e6, rel=2e-3)


# netlists and tracing

def chain_elements():
    definitions = measure_noise.parse_subcircuits((CASES / "noise_chain.spice").read_text())
    return measure_noise.flatten(["xdut out in enable vdd 0 chain"], definitions)


def test_flattening_names_nodes_as_ngspice_does():
    elements = chain_elements()
    names = {name: (kind, nodes, params) for name, kind, nodes, params in elements}
    assert names["xdut.xgate.xn1"] == ("sg13_lv_nmos", ["xdut.two", "xdut.one", "xdut.xgate.mid", "0"],
                                       {"w": "2u", "l": "0.13u"})
    assert names["xdut.xside.rbias"][0] == "r"
    assert float(names["xdut.xside.rbias"][2]["value"]) == pytest.approx(10e3)
    assert len(elements) == 12


def test_the_cone_follows_gates_and_passes_stacks():
    elements = chain_elements()
    edges = {"out": [1.0e-9], "xdut.two": [0.95e-9], "xdut.one": [0.90e-9], "in": [0.85e-9],
             "enable": [0.93e-9], "xdut.xgate.mid": [0.94e-9], "xdut.side": [0.80e-9]}
    cone = dict(measure_noise.edge_cone("out", 1.0e-9, edges, elements, ("xdut.",), 100e-12, fixed={"vdd"}))
    assert set(cone) == {"out", "xdut.two", "xdut.one"}
    assert cone["xdut.one"] == pytest.approx(0.90e-9)


def test_the_cone_stops_at_an_edge_older_than_a_hop():
    elements = chain_elements()
    edges = {"out": [1.0e-9], "xdut.two": [0.95e-9], "xdut.one": [0.70e-9]}
    cone = dict(measure_noise.edge_cone("out", 1.0e-9, edges, elements, ("xdut.",), 100e-12))
    assert set(cone) == {"out", "xdut.two"}


def test_a_stack_node_is_held_inside_its_stack():
    elements = chain_elements()
    touching = measure_noise.connections(elements)
    indices, inner = measure_noise.stack("xdut.two", elements, touching)
    assert inner == {"xdut.xgate.mid"}
    assert {elements[index][0] for index in indices} >= {"xdut.xgate.xn1", "xdut.xgate.xn2", "xdut.xlast.xn"}


def test_garbled_netlists_fail():
    with pytest.raises(NoiseError):
        measure_noise.parse_subcircuits(".subckt open a b\nxn a b 0 0 sg13_lv_nmos\n")
    definitions = measure_noise.parse_subcircuits((CASES / "noise_chain.spice").read_text())
    with pytest.raises(NoiseError):
        measure_noise.flatten(["xdut out in vdd 0 chain"], definitions)
    with pytest.raises(NoiseError):
        measure_noise.flatten(["q1 c b e npn"], definitions)
    with pytest.raises(NoiseError):
        measure_noise.flatten(["xside out in vdd 0 coupled r={missing}"], definitions)


# ngspice output

def test_tagged_values_are_read_in_order():
    log = (CASES / "noise_log.txt").read_text()
    spectra = measure_noise.read_tagged(log, "spectrum", 2)
    assert spectra.shape == (2, 3)
    assert spectra[1, 2] == pytest.approx(6e-11)
    admittance = measure_noise.read_tagged(log, "admittance", 2)
    assert admittance[0, 1] == pytest.approx(0.000628319)


def test_missing_or_garbled_output_fails():
    log = (CASES / "noise_log.txt").read_text()
    with pytest.raises(NoiseError):
        measure_noise.read_tagged(log, "spectrum", 3)
    with pytest.raises(NoiseError):
        measure_noise.read_tagged(log.replace("5E-11", "nan"), "spectrum", 2)
    with pytest.raises(NoiseError):
        measure_noise.read_tagged(log.replace("5E-11", "x"), "spectrum", 2)
    with pytest.raises(NoiseError):
        measure_noise.read_tagged("", "spectrum", 1)


# loop parameters and the worst band

def loop_parameters():
    grid = [0.25, 0.6, 0.95]
    return {"f_ref_hz": 200e6, "window_v": [0.35, 0.85], "preset_v": 0.6,
            "vco": {"codes": list(range(4)), "vtune_v": grid,
                    "f_hz": [[6.1e9 - 60e6 * code + 200e6 * (v - 0.6) for v in grid] for code in range(4)]},
            "pump": {"code": 1, "vctrl_v": grid, "up_a": [300e-6] * 3, "down_a": [-310e-6] * 3,
                     "code_scale": [0.5, 1.0, 1.5, 2.0]},
            "ilfd": {"lock_below_pct": 3.5, "lock_above_pct": 0.5, "ratio_error_pct": [[1.5] * 3] * 4},
            "filter": {"r_ohm": 10e3, "c1_f": 45e-12, "c2_f": 1.2e-12}, "pfd": {"on_time_s": 300e-12}}


def test_bands_that_reach_6_ghz_in_the_window_are_found_nearest_the_preset_first():
    target, points = noise.loop_points(loop_parameters())
    assert target == pytest.approx(6e9)
    assert [point["code"] for point in points] == [2, 1]
    assert points[0]["vtune"] == pytest.approx(0.7)
    assert points[0]["kvco"] == pytest.approx(200e6)
    assert points[0]["icp"] == pytest.approx(305e-6)
    assert points[0]["lock_corner"] == pytest.approx(measure_noise.lock_corner(2e9, 3.5, 0.5, 100 * (1 / 1.015 - 1)))


def test_garbled_or_unreachable_parameters_fail():
    parameters = loop_parameters()
    del parameters["filter"]
    with pytest.raises(NoiseError):
        noise.loop_points(parameters)
    parameters = loop_parameters()
    parameters["f_ref_hz"] = 150e6
    with pytest.raises(NoiseError):
        noise.loop_points(parameters)


def test_the_worst_band_is_picked_in_either_order():
    results = [{"jitter_ps": 0.4}, {"jitter_ps": 0.7}]
    assert noise.worst_band(results)[0] == 1
    assert noise.worst_band(results[::-1])[0] == 0
    with pytest.raises(NoiseError):
        noise.worst_band([])
