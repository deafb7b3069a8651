import json
import math
import sys
from pathlib import Path

CODES = list(range(16))


class ParameterError(ValueError):
    pass


def _number(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{name} must be a finite number, not {value!r}")
    if positive and value <= 0:
        raise ParameterError(f"{name} must be positive, not {value!r}")
    return float(value)


def _vector(value, name, length=None, positive=False, increasing=False):
    if not isinstance(value, (list, tuple)) or not value:
        raise ParameterError(f"{name} must be a non-empty list")
    numbers = [_number(item, f"{name}[{index}]", positive) for index, item in enumerate(value)]
    if length is not None and len(numbers) != length:
        raise ParameterError(f"{name} has {len(numbers)} values, {length} expected")
    if increasing and any(b <= a for a, b in zip(numbers, numbers[1:])):
        raise ParameterError(f"{name} must increase")
    return numbers


def _section(parameters, name):
    section = parameters.get(name)
    if not isinstance(section, dict):
        raise ParameterError(f"section {name} is missing")
    return section


def _key(section, key, where):
    if key not in section:
        raise ParameterError(f"{where}.{key} is missing")
    return section[key]


def check(parameters):
    """Checks a parameter dict and returns a copy with every number as float."""
    if not isinstance(parameters, dict):
        raise ParameterError("parameters must be a JSON object")
    checked = json.loads(json.dumps(parameters))
    if not isinstance(checked.get("corner"), str) or not checked["corner"]:
        raise ParameterError("corner must be a name")
    checked["f_ref_hz"] = _number(_key(checked, "f_ref_hz", "parameters"), "f_ref_hz", positive=True)

    vco = _section(checked, "vco")
    codes = _key(vco, "codes", "vco")
    if codes != CODES:
        raise ParameterError("vco.codes must be 0 to 15 in order")
    vco["vtune_v"] = _vector(_key(vco, "vtune_v", "vco"), "vco.vtune_v", increasing=True)
    if len(vco["vtune_v"]) < 3:
        raise ParameterError("vco.vtune_v needs at least three points")
    rows = _key(vco, "f_hz", "vco")
    if not isinstance(rows, list) or len(rows) != len(CODES):
        raise ParameterError("vco.f_hz needs one row for each of the 16 codes")
    vco["f_hz"] = [_vector(row, f"vco.f_hz[{code}]", len(vco["vtune_v"]), positive=True)
                   for code, row in enumerate(rows)]
    for code, row in enumerate(vco["f_hz"]):
        if any(b <= a for a, b in zip(row, row[1:])):
            raise ParameterError(f"vco.f_hz[{code}] must rise with vtune")

    ilfd = _section(checked, "ilfd")
    ilfd["ratio"] = _number(_key(ilfd, "ratio", "ilfd"), "ilfd.ratio", positive=True)
    ilfd["lock_below_pct"] = _number(_key(ilfd, "lock_below_pct", "ilfd"), "ilfd.lock_below_pct")
    ilfd["lock_above_pct"] = _number(_key(ilfd, "lock_above_pct", "ilfd"), "ilfd.lock_above_pct")
    if ilfd["lock_below_pct"] + ilfd["lock_above_pct"] <= 0:
        raise ParameterError("ilfd lock range is empty")
    grid = ilfd.get("vtune_v", vco["vtune_v"])
    ilfd["vtune_v"] = _vector(grid, "ilfd.vtune_v", increasing=True)
    rows = _key(ilfd, "ratio_error_pct", "ilfd")
    if not isinstance(rows, list) or len(rows) != len(CODES):
        raise ParameterError("ilfd.ratio_error_pct needs one row for each of the 16 codes")
    ilfd["ratio_error_pct"] = [_vector(row, f"ilfd.ratio_error_pct[{code}]", len(ilfd["vtune_v"]))
                               for code, row in enumerate(rows)]

    pump = _section(checked, "pump")
    code = _key(pump, "code", "pump")
    if isinstance(code, bool) or code not in range(4):
        raise ParameterError("pump.code must be 0 to 3")
    pump["vctrl_v"] = _vector(_key(pump, "vctrl_v", "pump"), "pump.vctrl_v", increasing=True)
    points = len(pump["vctrl_v"])
    pump["up_a"] = _vector(_key(pump, "up_a", "pump"), "pump.up_a", points, positive=True)
    pump["down_a"] = _vector(_key(pump, "down_a", "pump"), "pump.down_a", points, positive=True)
    pump["offset_c"] = _vector(pump.get("offset_c", [0.0] * points), "pump.offset_c", points)
    pump["code_scale"] = _vector(_key(pump, "code_scale", "pump"), "pump.code_scale", 4, positive=True)
    if abs(pump["code_scale"][code] - 1) > 1e-6:
        raise ParameterError("pump.code_scale must be 1 at the measured code")
    if "servo" in pump:
        servo = pump["servo"]
        if not isinstance(servo, dict):
            raise ParameterError("pump.servo must be an object")
        for key in ("rep_f", "share_f", "gain_a_per_v_s", "up_scale", "down_scale"):
            servo[key] = _number(_key(servo, key, "pump.servo"), f"pump.servo.{key}", positive=True)

    lpf = _section(checked, "filter")
    for key in ("r_ohm", "c1_f", "c2_f"):
        lpf[key] = _number(_key(lpf, key, "filter"), f"filter.{key}", positive=True)
    lpf["preset_tau_s"] = _number(lpf.get("preset_tau_s", 20e-9), "filter.preset_tau_s", positive=True)

    pfd = _section(checked, "pfd")
    pfd["on_time_s"] = _number(_key(pfd, "on_time_s", "pfd"), "pfd.on_time_s", positive=True)
    dividers = _section(checked, "dividers")
    dividers["delay_s"] = _number(_key(dividers, "delay_s", "dividers"), "dividers.delay_s")
    if dividers["delay_s"] < 0:
        raise ParameterError("dividers.delay_s must not be negative")
    dividers["ratio"] = _number(dividers.get("ratio", 10), "dividers.ratio", positive=True)

    window = _vector(_key(checked, "window_v", "parameters"), "window_v", 2, increasing=True)
    checked["window_v"] = window
    checked["preset_v"] = _number(_key(checked, "preset_v", "parameters"), "preset_v")
    if not window[0] < checked["preset_v"] < window[1]:
        raise ParameterError("preset_v must lie inside the window")
    return checked


def load_parameters(source):
    """Parameters from a dict, a JSON text file or its path, checked."""
    if isinstance(source, dict):
        return check(source)
    try:
        text = Path(source).read_text()
    except (OSError, TypeError) as problem:
        raise ParameterError(f"cannot read parameters from {source!r}: {problem}") from None
    try:
        parameters = json.loads(text)
    except json.JSONDecodeError as problem:
        raise ParameterError(f"{source}: not JSON ({problem})") from None
    return check(parameters)


def save_parameters(parameters, path):
    checked = check(parameters)
    Path(path).write_text(json.dumps(checked, indent=1) + "\n")
    return checked


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: params.py SOURCE.json TARGET.json", file=sys.stderr)
        sys.exit(2)
    try:
        save_parameters(load_parameters(sys.argv[1]), sys.argv[2])
    except ParameterError as problem:
        print(f"params: {problem}", file=sys.stderr)
        sys.exit(1)
