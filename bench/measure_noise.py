import ast
import math
import operator
import re

import numpy as np

KICK_WIDTH = 4e-12


class NoiseError(Exception):
    pass


# ngspice text output

def read_tagged(log, tag, count):
    """Values printed as 'tag index value ...' lines, one row for each index from 0 to count - 1."""
    rows = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) < 3 or words[0] != tag:
            continue
        try:
            index = int(words[1])
            values = [float(word) for word in words[2:]]
        except ValueError:
            raise NoiseError(f"garbled {tag} line: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise NoiseError(f"{tag} {index} is not finite")
        rows[index] = values
    missing = [index for index in range(count) if index not in rows]
    if missing:
        raise NoiseError(f"{tag}: {len(missing)} of {count} rows missing, the first at {missing[0]}")
    if len({len(row) for row in rows.values()}) != 1:
        raise NoiseError(f"{tag}: rows of unequal length")
    return np.array([rows[index] for index in range(count)])


# phase noise and jitter

def integrate(frequencies, density):
    """Integral of a density over frequency, trapezoidal in log frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != density.shape or len(frequencies) < 2:
        raise NoiseError("frequencies and density must be equal arrays of two points or more")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise NoiseError("frequencies must be positive and increasing")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("a noise density must be finite and not negative")
    weighted = density * frequencies
    return float(np.sum(np.diff(np.log(frequencies)) * (weighted[1:] + weighted[:-1]) / 2))


def rms_jitter(frequencies, time_density, low=1e4, high=1e8):
    """Rms time jitter from a one-sided time-error density (s^2/Hz) between low and high."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise NoiseError(f"the grid {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz does not cover the band")
    grid = np.geomspace(low, high, 2001)
    values = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(np.maximum(time_density, 1e-300))))
    return math.sqrt(integrate(grid, values))


def phase_noise_dbc(time_density, carrier):
    """Single-sideband phase noise (dBc/Hz) of a clock at carrier from its time-error density."""
    return 10 * np.log10((2 * math.pi * carrier) ** 2 * np.asarray(time_density, dtype=float) / 2)


def time_density(phase_noise, carrier):
    """Time-error density (s^2/Hz) of a clock at carrier from its phase noise in dBc/Hz."""
    return 2 * 10 ** (np.asarray(phase_noise, dtype=float) / 10) / (2 * math.pi * carrier) ** 2


def sampled_density(frequencies, variance, flicker=0.0, rate=None):
    """Time-error density of edges at rate whose white jitter has variance and whose slow part is flicker / f."""
    if rate is None or rate <= 0 or variance < 0 or flicker < 0:
        raise NoiseError("an edge density needs a positive rate and no negative variance")
    frequencies = np.asarray(frequencies, dtype=float)
    return 2 * variance / rate + flicker / frequencies


def pulsed_density(frequencies, spectrum_frequencies, spectrum, duty, white_from):
    """Mean density of a noise current that flows only a share duty of each cycle.

    Slow noise is scaled by duty squared, and the white part, which aliases down from
    every harmonic of the reference, by duty."""
    if not 0 < duty <= 1:
        raise NoiseError(f"duty {duty} lies outside (0, 1]")
    spectrum_frequencies = np.asarray(spectrum_frequencies, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    high = spectrum_frequencies >= white_from
    if not np.any(high) or np.any(spectrum <= 0):
        raise NoiseError("the current spectrum has no white part or a non-positive value")
    white = float(np.min(spectrum[high]))
    slow = np.exp(np.interp(np.log(frequencies), np.log(spectrum_frequencies), np.log(spectrum)))
    return duty ** 2 * slow + (duty - duty ** 2) * white


# loop shaping

def open_loop(frequencies, icp, resistance, c1, c2, kvco, ratio, lock_corner=None):
    """Loop gain of pump, second-order filter and VCO over ratio, with the divider's
    injection lock as a pole at lock_corner (Hz) when given."""
    if min(icp, resistance, c1, c2, kvco, ratio) <= 0:
        raise NoiseError("loop parameters must be positive")
    s = 2j * math.pi * np.asarray(frequencies, dtype=float)
    impedance = (1 + s * resistance * c1) / (s * (c1 + c2) * (1 + s * resistance * c1 * c2 / (c1 + c2)))
    gain = icp * impedance * kvco / (s * ratio)
    if lock_corner is not None:
        gain = gain * lock_lowpass(frequencies, lock_corner)
    return gain


def lock_lowpass(frequencies, corner):
    if corner <= 0:
        raise NoiseError("the injection lock corner must be positive")
    return 1 / (1 + 1j * np.asarray(frequencies, dtype=float) / corner)


def transfers(frequencies, icp, resistance, c1, c2, kvco, ratio, lock_corner):
    """Time-error transfers to the divided clock: the VCO's own noise, the divider's own noise,
    and noise referred to the detector input."""
    gain = open_loop(frequencies, icp, resistance, c1, c2, kvco, ratio, lock_corner)
    lowpass = lock_lowpass(frequencies, lock_corner)
    return {
        "vco": np.abs(lowpass / (1 + gain)) ** 2,
        "ilfd": np.abs((1 - lowpass) / (1 + gain)) ** 2,
        "input": np.abs(gain / (1 + gain)) ** 2,
    }


def lock_corner(output_frequency, below_pct, above_pct, detuning_pct):
    """Corner (Hz) of an injection-locked divider's phase tracking from its lock range.

    detuning_pct is where the injected frequency sits against the free-running one, positive when
    the injection is faster. The lopsided range is taken as an Adler range about its own centre."""
    if below_pct <= 0 or above_pct <= 0:
        raise NoiseError("the lock range must reach both sides of the free-running frequency")
    centre = (above_pct - below_pct) / 2
    half = (above_pct + below_pct) / 2
    share = (detuning_pct - centre) / half
    if abs(share) >= 1:
        raise NoiseError(f"a detuning of {detuning_pct:.3f}% lies outside the lock range")
    return output_frequency * half / 100 * math.sqrt(1 - share ** 2)


# oscillator sensitivity

def crossings(time, signal, level=0.0):
    """Crossing times of level in both directions, with +1 for rising and -1 for falling."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 3:
        raise NoiseError("time and signal must be equal arrays of three points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise NoiseError("waveform holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise NoiseError("time must increase")
    above = signal >= level
    index = np.flatnonzero(above[:-1] != above[1:])
    v0, v1 = signal[index], signal[index + 1]
    when = time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])
    return when, np.where(above[index + 1], 1, -1)


def fourier_design(phases, harmonics):
    phases = np.asarray(phases, dtype=float)
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    return np.column_stack(columns)


def evaluate_fourier(coefficients, phases):
    coefficients = np.asarray(coefficients, dtype=float)
    return fourier_design(phases, (len(coefficients) - 1) // 2) @ coefficients


def kick_sensitivity(time, signal, kick_times, charge, harmonics=3, width=KICK_WIDTH):
    """Impulse sensitivity (rad/C) of an oscillator from small charge kicks in one transient.

    Every zero crossing of the differential signal is fitted at once with a smooth background, a
    step at each kick and the amplitude-to-phase drift that follows it. The amplitude after each
    kick is fitted first as a jump that decays by a common factor, at most 0.9, every half cycle;
    slower drift is left to the background. The phase x of a kick is counted from the last rising
    crossing before it."""
    kick_times = np.sort(np.asarray(kick_times, dtype=float))
    if charge == 0 or len(kick_times) < 2 * harmonics + 3:
        raise NoiseError(f"{len(kick_times)} kicks are too few for {harmonics} harmonics")
    when, direction = crossings(time, signal)
    rising = when[direction > 0]
    if len(rising) < 4:
        raise NoiseError("the signal does not oscillate")
    period = float(np.median(np.diff(rising[rising < kick_times[0]]))) if np.sum(rising < kick_times[0]) > 2 else 0.0
    if period <= 0:
        raise NoiseError("fewer than three cycles before the first kick")
    keep = (when > kick_times[0] - 3 * period) & (when < time[-1])
    when, direction = when[keep], direction[keep]
    count = len(when)
    first = np.searchsorted(when, kick_times + width / 2)
    if np.any(np.diff(first) < 3) or first[0] < 4 or first[-1] > count - 3:
        raise NoiseError("kicks must lie three half cycles apart, with crossings before and after")

    # amplitude of each half cycle
    time = np.asarray(time, dtype=float)
    magnitude = np.abs(np.asarray(signal, dtype=float))
    bounds = np.searchsorted(time, when)
    peaks = np.maximum.reduceat(magnitude, bounds)[:-1]
    rows = np.arange(count - 1)
    usable = ~np.isin(rows, first - 1)
    scale = rows / count

    def decays(factor, index):
        offset = index[:, None] - first[None, :]
        return np.where(offset >= 0, factor ** np.maximum(offset, 0), 0.0)

    best = None
    for factor in np.linspace(0.05, 0.9, 86):
        design = np.column_stack([np.ones_like(scale), scale, scale ** 2, decays(factor, rows)])[usable]
        solution, residual, *_ = np.linalg.lstsq(design, peaks[usable], rcond=None)
        error = float(np.sum((design @ solution - peaks[usable]) ** 2))
        if best is None or error < best[0]:
            best = (error, factor, solution[3:])
    _, factor, jumps = best

    # crossing times
    index = np.arange(count)
    u = index / count
    after = (index[:, None] >= first[None, :]).astype(float)
    drift = (after - decays(factor, index)) @ jumps
    design = np.column_stack([np.ones(count), u, u ** 2, u ** 3, (direction < 0).astype(float), after, drift])
    # a crossing during a kick moves by only part of the kick, so it is left out
    during = np.any(np.abs(when[:, None] - kick_times[None, :] - width / 2) < width, axis=1)
    solution, *_ = np.linalg.lstsq(design[~during], when[~during], rcond=None)
    steps = solution[5:5 + len(kick_times)]
    coupling = solution[-1]
    fitted = design @ solution
    scatter = float(np.std((when - fitted)[~during]))

    slope = (solution[1] + 2 * solution[2] * first / count + 3 * solution[3] * (first / count) ** 2) / count
    periods = 2 * slope
    shifts = steps + coupling * jumps
    sensitivity = -2 * math.pi * shifts / periods / charge

    centre = kick_times + width / 2
    previous = np.searchsorted(rising, centre) - 1
    if np.any(previous < 0):
        raise NoiseError("a kick comes before the first rising crossing")
    phases = np.mod(2 * math.pi * (centre - rising[previous]) / periods, 2 * math.pi)

    design = fourier_design(phases, harmonics)
    coefficients, *_ = np.linalg.lstsq(design, sensitivity, rcond=None)
    misfit = float(np.sqrt(np.mean((design @ coefficients - sensitivity) ** 2)))
    return {
        "period_s": float(np.mean(periods)),
        "phases": phases,
        "sensitivity": sensitivity,
        "coefficients": coefficients,
        "misfit": misfit / float(np.sqrt(np.mean(sensitivity ** 2))),
        "scatter_s": scatter,
        "amplitude_decay": float(factor),
    }


def oscillator_density(offsets, coefficients, bias_phases, low_frequencies, low_spectra, harmonic_spectra,
                       routing=None):
    """Phase-error density (rad^2/Hz, one-sided) of a free-running oscillator.

    The noise current into the tank at each bias phase (equally spaced over a cycle) is weighted
    by the impulse sensitivity there: its slow part through the sensitivity's mean, and its part
    near each harmonic of the carrier through that harmonic of the sensitivity. A source whose
    current reaches the tank with a sign that changes over the cycle, such as the tail, gives that
    signed share as routing, one column for its slow part and one for each harmonic."""
    offsets = np.asarray(offsets, dtype=float)
    bias_phases = np.asarray(bias_phases, dtype=float)
    low_spectra = np.asarray(low_spectra, dtype=float)
    harmonic_spectra = np.asarray(harmonic_spectra, dtype=float)
    points = len(bias_phases)
    expected = bias_phases[0] + 2 * math.pi * np.arange(points) / max(points, 1)
    if points < 4 or np.max(np.abs(bias_phases - expected)) > 1e-6:
        raise NoiseError("bias phases must be four or more, equally spaced over a cycle")
    harmonics = harmonic_spectra.shape[1] if harmonic_spectra.ndim == 2 else 0
    if low_spectra.shape != (points, len(low_frequencies)) or harmonic_spectra.shape != (points, harmonics):
        raise NoiseError("one spectrum is needed at every bias phase")
    if np.any(low_spectra <= 0) or np.any(harmonic_spectra <= 0):
        raise NoiseError("noise spectra must be positive")
    if routing is None:
        routing = np.ones((points, harmonics + 1))
    routing = np.asarray(routing)
    if routing.shape != (points, harmonics + 1):
        raise NoiseError("routing needs a slow column and one for each harmonic at every bias phase")
    weights = evaluate_fourier(coefficients, bias_phases)
    slow = np.exp(np.array([np.interp(np.log(offsets), np.log(low_frequencies), np.log(spectrum))
                            for spectrum in low_spectra]))
    total = np.abs(np.mean((weights * routing[:, 0])[:, None] * np.sqrt(slow), axis=0)) ** 2
    for n in range(1, harmonics + 1):
        rotated = weights * routing[:, n] * np.sqrt(harmonic_spectra[:, n - 1]) * np.exp(-1j * n * bias_phases)
        total = total + 2 * abs(np.mean(rotated)) ** 2
    return total / (2 * math.pi * offsets) ** 2


# edges

def edge_noise(times, conductance, capacitance, white, flicker, slew):
    """Timing noise of one edge from the node's noise current along it.

    times run up to the crossing; at each the node's conductance and capacitance to its held
    neighbours and its white current density (A^2/Hz) and flicker coefficient (A^2) are given. A
    charge q at time t moves the crossing by q exp(-integral of G/C from t to the crossing) / (C slew).
    Returns the white variance (s^2) and the flicker coefficient (s^2) of the crossing time."""
    arrays = [np.asarray(value, dtype=float) for value in (times, conductance, capacitance, white, flicker)]
    times, conductance, capacitance, white, flicker = arrays
    if len({len(value) for value in arrays}) != 1 or len(times) < 2:
        raise NoiseError("edge data must be equal arrays of two points or more")
    if np.any(np.diff(times) <= 0) or np.any(capacitance <= 0) or slew <= 0:
        raise NoiseError("edge times must increase, with positive capacitance and slew")
    if np.any(white < 0) or np.any(flicker < 0) or not all(np.all(np.isfinite(value)) for value in arrays):
        raise NoiseError("edge noise must be finite and not negative")
    grid = np.linspace(times[0], times[-1], 400)
    rate = np.interp(grid, times, conductance / capacitance)
    spacing = grid[1] - grid[0]
    remaining = np.concatenate([np.cumsum(((rate[1:] + rate[:-1]) / 2 * spacing)[::-1])[::-1], [0.0]])
    weight = np.exp(-np.clip(remaining, -10, 700)) / (capacitance[-1] * slew)
    white_grid = np.interp(grid, times, white)
    flicker_grid = np.sqrt(np.interp(grid, times, flicker))
    variance = np.trapezoid(weight ** 2 * white_grid / 2, grid)
    amplitude = np.trapezoid(weight * flicker_grid, grid)
    memory = capacitance[0] / conductance[0] if conductance[0] > 0 else times[-1] - times[0]
    memory = min(memory, 10 * (times[-1] - times[0]) + 1e-9)
    variance += weight[0] ** 2 * white[0] / 2 * memory / 2
    amplitude += weight[0] * math.sqrt(flicker[0]) * memory
    return float(variance), float(amplitude ** 2)


def white_and_flicker(frequencies, spectrum, white_from, flicker_at):
    """White level (the least value at or above white_from) and flicker coefficient (A^2) of a
    current spectrum, the latter from the excess over white at flicker_at."""
    frequencies = np.asarray(frequencies, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    high = frequencies >= white_from
    if not np.any(high) or np.any(spectrum < 0) or not np.all(np.isfinite(spectrum)):
        raise NoiseError("the spectrum has no white part or holds a bad value")
    white = float(np.min(spectrum[high]))
    level = float(np.exp(np.interp(math.log(flicker_at), np.log(frequencies), np.log(np.maximum(spectrum, 1e-300)))))
    return white, max(level - white, 0.0) * flicker_at


# netlists

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


def spice_number(text):
    found = NUMBER.match(text.strip().lower())
    if not found:
        raise NoiseError(f"not a number: {text}")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def evaluate_expression(text, values):
    """Arithmetic of numbers and known names, as in a braced SPICE parameter."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in values:
            return values[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise NoiseError(f"cannot evaluate {text}")
    try:
        return walk(ast.parse(text, mode="eval"))
    except SyntaxError:
        raise NoiseError(f"cannot evaluate {text}") from None


def logical_lines(text):
    lines = []
    for raw in text.lower().splitlines():
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NoiseError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parse_subcircuits(text):
    """Subcircuit bodies of a netlist by name: (ports, defaults, lines)."""
    definitions = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NoiseError(f"subcircuit {words[1]} opens inside {current}")
            ports = [word for word in words[2:] if "=" not in word]
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            current = words[1]
            definitions[current] = (ports, defaults, [])
        elif words[0] == ".ends":
            if current is None:
                raise NoiseError(".ends without .subckt")
            current = None
        elif current is not None:
            if words[0].startswith("."):
                raise NoiseError(f"{current}: control line {words[0]} inside a subcircuit")
            definitions[current][2].append(line)
    if current is not None:
        raise NoiseError(f"subcircuit {current} is not closed")
    return definitions


def flatten(lines, definitions, prefix="", mapping=None, values=None):
    """Leaf elements of a netlist as (name, kind, nodes, params), kind being a kit device name for
    subcircuits not defined here, or the SPICE letter for r, c, l, v and i."""
    mapping = mapping or {}
    values = values or {}
    elements = []

    def node(name):
        if name in ("0", "gnd"):
            return "0"
        if name in mapping:
            return mapping[name]
        return prefix + name

    for line in lines:
        words = line.split()
        letter = words[0][0]
        name = prefix + words[0]
        if letter == "x":
            positional = [word for word in words[1:] if "=" not in word]
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key] = value
            if len(positional) < 2:
                raise NoiseError(f"instance {words[0]} has no nodes")
            cell = positional[-1]
            nodes = [node(word) for word in positional[:-1]]
            resolved = {}
            for key, value in params.items():
                if value.startswith("{") and value.endswith("}"):
                    resolved[key] = repr(evaluate_expression(value[1:-1], values))
                else:
                    resolved[key] = value
            if cell in definitions:
                ports, defaults, body = definitions[cell]
                if len(ports) != len(nodes):
                    raise NoiseError(f"{words[0]} gives {len(nodes)} nodes to {cell}, which has {len(ports)}")
                inner = {key: spice_number(value) for key, value in defaults.items()}
                inner.update({key: spice_number(value) for key, value in resolved.items()})
                elements += flatten(body, definitions, name + ".", dict(zip(ports, nodes)), inner)
            else:
                elements.append((name, cell, nodes, resolved))
        elif letter in "rclvi":
            if len(words) < 4:
                raise NoiseError(f"element {words[0]} is incomplete")
            value = words[3]
            if value.startswith("{") and value.endswith("}"):
                value = repr(evaluate_expression(value[1:-1], values))
            elements.append((name, letter, [node(words[1]), node(words[2])], {"value": " ".join([value] + words[4:])}))
        elif letter in "efgh":
            count = 4 if letter in "eg" else 2
            if len(words) < count + 2:
                raise NoiseError(f"element {words[0]} is incomplete")
            elements.append((name, letter, [node(word) for word in words[1:1 + count]],
                             {"value": " ".join(words[1 + count:])}))
        else:
            raise NoiseError(f"element {words[0]} is of a kind this reader does not know")
    return elements


MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rppd", "rhigh", "rsil", "r")
SUPPLIES = {"0"}


def connections(elements):
    """For each node, the elements that touch it, by index."""
    touching = {}
    for index, (_, _, nodes, _) in enumerate(elements):
        for node in set(nodes):
            touching.setdefault(node, []).append(index)
    return touching


def stack_node(node, elements, touching):
    """True for a node inside a transistor stack, which only MOS channel ends touch."""
    if node in SUPPLIES or len(touching.get(node, [])) < 2:
        return False
    for index in touching[node]:
        _, kind, nodes, _ = elements[index]
        if kind not in MOS or node not in (nodes[0], nodes[2]) or node in (nodes[1], nodes[3]):
            return False
    return True


def stack(node, elements, touching):
    """Elements that touch node, and those that reach it along transistor channels through stack
    nodes, with the stack nodes passed."""
    found, inner, queue = set(), set(), [node]
    while queue:
        current = queue.pop()
        for index in touching.get(current, []):
            found.add(index)
            _, kind, nodes, _ = elements[index]
            if kind not in MOS or current not in (nodes[0], nodes[2]):
                continue
            for other in (nodes[0], nodes[2]):
                if other != node and other not in inner and stack_node(other, elements, touching):
                    inner.add(other)
                    queue.append(other)
    return sorted(found), inner


def fan_in(node, elements, touching, scope):
    """Nodes that can move node through elements in scope: the gates along any transistor stack that
    reaches it, a logic node at a pass device's far end, a resistor's or a capacitor's far end."""
    found = set()
    indices, inner = stack(node, elements, touching)
    for index in indices:
        name, kind, nodes, _ = elements[index]
        if not any(name.startswith(prefix) for prefix in scope):
            continue
        if kind in MOS:
            drain, gate, source, _ = nodes
            if not {drain, source} & (inner | {node}):
                continue
            found.add(gate)
            found.update(end for end in (drain, source) if end != node and end not in inner)
        elif kind in RESISTORS or kind in ("cap_cmim", "c"):
            found.update(other for other in nodes[:2] if other != node and other not in inner)
    found.discard(node)
    return found


def driven(node, elements, touching, scope):
    """True when a MOS channel or a resistor inside scope touches node."""
    for index in touching.get(node, []):
        name, kind, nodes, _ = elements[index]
        if not any(name.startswith(prefix) for prefix in scope):
            continue
        if kind in MOS and node in (nodes[0], nodes[2]):
            return True
        if kind in RESISTORS and node in nodes[:2]:
            return True
    return False


def edge_cone(output, crossing, edges, elements, scope, hop, fixed=()):
    """Nodes whose edges lead to the edge of output at crossing, traced back through elements in
    scope. edges maps a node to its crossing times; a fan-in node joins when it crossed at most hop
    before the node it drives. Returns (node, crossing time) pairs, output first."""
    touching = connections(elements)
    found = {output: crossing}
    queue = [output]
    while queue:
        node = queue.pop(0)
        for source in sorted(fan_in(node, elements, touching, scope)):
            if source in found or source in SUPPLIES or source in fixed or source not in edges:
                continue
            if not driven(source, elements, touching, scope):
                continue
            times = np.asarray(edges[source])
            earlier = times[(times < found[node]) & (times >= found[node] - hop)]
            if len(earlier) == 0:
                continue
            found[source] = float(earlier[-1])
            queue.append(source)
    return list(found.items())
