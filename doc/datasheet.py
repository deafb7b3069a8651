import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import linear  # noqa: E402
from loop_model import Loop, ParameterError  # noqa: E402
from response import operating_points  # noqa: E402

# assumed reference: phase-noise floor with a 1/f region below its corner, single-sideband at 200 MHz
REFERENCE_FLOOR_DBC = -150.0
REFERENCE_CORNER_HZ = 1e6
BAND_HZ = (1e4, 1e8)
RATIO = 30
GRID_POINTS = 4001

JITTER_SOURCES = (
    ("vco", "VCO"),
    ("ilfd", "Divider (ILFD)"),
    ("pump", "Pump"),
    ("filter", "Filter"),
    ("detector", "Detector"),
    ("dividers", "Dividers"),
    ("output", "Output"),
)

# what a bench's figures rest on where signoff's netlist column does not say it
BENCH_SOURCES = {
    "model": "model",
    "logic": "RTL in Icarus around the model",
    "flow": "routed logic, stock OpenROAD flow",
}

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
AT_WORDS = {"temp": "{} C", "vdd": "{} V"}


class DatasheetError(Exception):
    pass


# configurations

class Configuration:
    def __init__(self, path):
        self.path = Path(path)
        tables = self._read(self.path, [])
        self.name = None
        self.corners, self.rows, self.benches, self.cells = [], [], {}, {}
        for table in tables:
            if "name" in table and self.name is None:
                self.name = table["name"]
            self.corners += table.get("corner", [])
            self.rows += table.get("spec", [])
            for bench in table.get("bench", []):
                self.benches[bench["name"]] = bench
            for cell in table.get("cell", []):
                self.cells[cell["name"]] = cell
        self.name = self.name or self.path.stem
        corners = {}
        for corner in self.corners:
            if corners.setdefault(corner["name"], corner) != corner:
                raise DatasheetError(f"{self.path}: corner {corner['name']} is defined twice, differently")
        self.corners = list(corners.values())
        if not self.corners:
            raise DatasheetError(f"{self.path}: no [[corner]] in it or its includes")
        if not self.rows:
            raise DatasheetError(f"{self.path}: no [[spec]] row in it or its includes")
        self.corner_names = [corner["name"] for corner in self.corners]

    def _read(self, path, seen):
        if path.resolve() in seen:
            raise DatasheetError(f"{path} includes itself")
        try:
            table = tomllib.loads(path.read_text())
        except OSError as problem:
            raise DatasheetError(f"cannot read configuration {path}: {problem}") from None
        except tomllib.TOMLDecodeError as problem:
            raise DatasheetError(f"{path}: not TOML ({problem})") from None
        tables = []
        included = table.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            tables += self._read(self._project_path(name), seen + [path.resolve()])
        return tables + [table]

    def _project_path(self, name):
        # includes are relative to the project's root, which holds signoff/
        root = self.path.resolve().parent.parent
        return root / name

    def bench_of(self, row):
        return row["figure"].split(".", 1)[0]

    def corners_of(self, row):
        """Corners at which signoff judges a row: its own, or the typical one alone for mismatch samples."""
        if "corners" in row:
            return row["corners"]
        if row.get("samples"):
            typical = [corner["name"] for corner in self.corners if corner.get("process") == "tt"]
            if not typical:
                raise DatasheetError(f"row {row['name']} has mismatch samples and {self.path} no tt corner")
            return typical[:1]
        return self.corner_names


# reports

def read_report(folder, configuration):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as problem:
        raise DatasheetError(f"no report at {path} ({problem.strerror}): "
                             f"run `signoff run {configuration.path}` first") from None
    except json.JSONDecodeError as problem:
        raise DatasheetError(f"{path}: not JSON ({problem})") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise DatasheetError(f"{path}: no checks in the report")
    if report.get("name") != configuration.name:
        raise DatasheetError(f"{path} is a report of {report.get('name')!r}, not of {configuration.name!r}")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DatasheetError(f"{path}: the spec check did not run (signoff run --only leaves it out)")
    items = {}
    for item in spec["items"]:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str) or "status" not in item:
            raise DatasheetError(f"{path}: a spec item is garbled: {item!r}")
        items[item["name"]] = item
    figures = report.get("figures", {})
    if not isinstance(figures, dict):
        raise DatasheetError(f"{path}: figures is not a table")
    return items, figures


def read_values(folder):
    path = Path(folder) / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as problem:
        raise DatasheetError(f"no figures at {path} ({problem.strerror})") from None
    except csv.Error as problem:
        raise DatasheetError(f"{path}: not CSV ({problem})") from None
    if not lines or lines[0] != VALUE_COLUMNS:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUE_COLUMNS)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{path}, line {number}: {len(line)} fields, {len(VALUE_COLUMNS)} expected")
        record = dict(zip(VALUE_COLUMNS, line))
        try:
            record["value"] = float(record["value"])
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: {record['value']!r} is not a number") from None
        if not math.isfinite(record["value"]):
            raise DatasheetError(f"{path}, line {number}: {record['row']} is {record['value']}")
        values.append(record)
    if not values:
        raise DatasheetError(f"{path} holds no figure")
    return values


def parse_where(where, corners):
    """(corner, sample number or None, {at key: value}, statistic or None) of a values.csv place."""
    place, _, statistic = where.partition(", ")
    words = place.split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"unknown place {where!r}: it names no corner of {', '.join(corners)}")
    sample, at = None, {}
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest and rest[0].isdigit():
            sample = int(rest.pop(0))
        elif "=" in word:
            key, value = word.split("=", 1)
            at[key] = value
        else:
            raise DatasheetError(f"unknown place {where!r}: cannot read {word!r}")
    return words[0], sample, at, statistic or None


# electrical characteristics

def format_number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def limit_text(row):
    unit = row.get("unit", "")
    unit = unit if unit in ("", "%") else f" {unit}"
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{format_number(low)} to {format_number(high)}{unit}"
    if high is not None:
        return f"at most {format_number(high)}{unit}"
    if low is not None:
        return f"at least {format_number(low)}{unit}"
    raise DatasheetError(f"row {row['name']} has no limit")


def at_text(at):
    return ", ".join(AT_WORDS.get(key, key + " {}").format(value) for key, value in at.items())


def condition_text(row, configuration, bench):
    if "no_corners" in bench:
        return "no corner"
    corners = configuration.corners_of(row)
    at = row.get("at")
    text = "each corner" if corners == configuration.corner_names else " and ".join(corners)
    if at:
        text += f" at {at_text(at)}"
    elif corners != configuration.corner_names:
        text += " only"
    samples = row.get("samples")
    if samples and row.get("statistic"):
        text += f", {row['statistic']} of {samples} mismatch samples"
    elif samples:
        text += f", {samples} mismatch samples" + (" a corner" if len(corners) > 1 else "")
    return text


def source_text(row, configuration, netlists):
    bench_name = configuration.bench_of(row)
    if bench_name in BENCH_SOURCES:
        return BENCH_SOURCES[bench_name]
    if netlists == {"layout"}:
        return "extracted layout"
    if netlists == {"schematic"}:
        bench = configuration.benches[bench_name]
        cells = bench.get("cell", [])
        cells = [cells] if isinstance(cells, str) else cells
        extracted = [name for name in cells if configuration.cells.get(name, {}).get("extracted")]
        if extracted:
            return "schematic, " + " and ".join(extracted) + " extracted"
        return "schematic"
    raise DatasheetError(f"row {row['name']}: no source known for netlist {', '.join(sorted(netlists))}")


def corner_figures(row, records, configuration):
    """Text of the row's figure at each corner, from its values.csv records."""
    by_corner = {}
    for record in records:
        corner, sample, at, statistic = parse_where(record["where"], configuration.corner_names)
        if not matches_at(at, row.get("at", {})):
            raise DatasheetError(f"row {row['name']}: figure at {record['where']!r} is not the row's condition")
        by_corner.setdefault(corner, []).append((sample, statistic, record["value"]))
    expected = configuration.corners_of(row)
    missing = [corner for corner in expected if corner not in by_corner]
    if missing:
        raise DatasheetError(f"row {row['name']} has no figure at {', '.join(missing)}")
    extra = [corner for corner in by_corner if corner not in expected]
    if extra:
        raise DatasheetError(f"row {row['name']} has figures at {', '.join(extra)}, which it does not judge")
    texts = {}
    samples = row.get("samples")
    for corner, found in by_corner.items():
        if samples and not row.get("statistic"):
            numbers = sorted({sample for sample, _, _ in found if sample is not None})
            if numbers != list(range(1, samples + 1)) or len(found) != samples:
                raise DatasheetError(f"row {row['name']} at {corner}: {len(found)} of {samples} samples")
            texts[corner] = value_range([value for _, _, value in found])
        else:
            if len(found) != 1:
                raise DatasheetError(f"row {row['name']} at {corner}: {len(found)} figures, one expected")
            texts[corner] = format_number(found[0][2])
    return texts


def matches_at(found, wanted):
    if set(found) != set(wanted):
        return False
    for key, allowed in wanted.items():
        allowed = allowed if isinstance(allowed, list) else [allowed]
        try:
            value = float(found[key])
        except ValueError:
            return False
        if not any(math.isclose(value, float(item)) for item in allowed):
            return False
    return True


def value_range(values):
    low, high = min(values), max(values)
    if low == high:
        return format_number(low)
    return f"{format_number(low)} to {format_number(high)}"


def status_text(row, items):
    if row.get("stretch"):
        return "stretch, gates nothing"
    item = items.get(row["name"])
    if item is None:
        raise DatasheetError(f"the report judges no row {row['name']}")
    if item["status"] == "pass":
        return "met"
    if item["status"] == "fail":
        return "not met, open item" if item.get("pending") else "not met"
    raise DatasheetError(f"row {row['name']}: unknown status {item['status']!r}")


def characteristics(configuration, folder, run):
    items, figures = read_report(folder, configuration)
    values = read_values(folder)
    names = {row["name"] for row in configuration.rows}
    strays = sorted({record["row"] for record in values} - names)
    if strays:
        raise DatasheetError(f"{folder}: figures of rows that {configuration.path} does not hold: {', '.join(strays)}")
    lines = []
    for row in configuration.rows:
        records = [record for record in values if record["row"] == row["name"]]
        if not records:
            raise DatasheetError(f"row {row['name']} has no figure in {Path(folder) / 'spec' / 'values.csv'}")
        units = {record["unit"] for record in records}
        if units != {row.get("unit", "")}:
            raise DatasheetError(f"row {row['name']}: unit {', '.join(sorted(units))} against {row.get('unit', '')!r}")
        worst = figures.get(f"spec.{row['name']}")
        if worst is not None and not any(math.isclose(worst, record["value"], rel_tol=1e-6, abs_tol=1e-12)
                                         for record in records):
            raise DatasheetError(f"row {row['name']}: report.json and values.csv come from different runs")
        bench_name = configuration.bench_of(row)
        if bench_name not in configuration.benches:
            raise DatasheetError(f"row {row['name']}: no bench {bench_name} in {configuration.path}")
        bench = configuration.benches[bench_name]
        texts = corner_figures(row, records, configuration)
        lines.append({
            "name": row["name"],
            "about": row.get("about", ""),
            "limit": limit_text(row),
            "figures": texts,
            "condition": condition_text(row, configuration, bench),
            "source": source_text(row, configuration, {record["netlist"] for record in records}),
            "run": f"{run}, bench ``{bench_name}`` ({configuration.name})",
            "status": status_text(row, items),
        })
    return lines


def corner_table(configurations):
    corners = {}
    for configuration in configurations:
        for corner in configuration.corners:
            known = corners.setdefault(corner["name"], corner)
            if known != corner:
                raise DatasheetError(f"corner {corner['name']} differs between the configurations")
    lines = [".. list-table:: Corners", "   :header-rows: 1", "",
             "   * - Corner", "     - Transistors", "     - Supply", "     - Temperature", "     - rppd, cap_cmim, HBT"]
    for name, corner in corners.items():
        passives = [corner.get(key, "typical") for key in ("res", "cap", "hbt")]
        passives = passives[0] if len(set(passives)) == 1 else ", ".join(passives)
        lines += [f"   * - {name}", f"     - {corner['process']}", f"     - {format_number(corner['vdd'])} V",
                  f"     - {format_number(corner['temp'])} C", f"     - {passives}"]
    return lines, list(corners)


def characteristics_block(configurations, folders, run):
    if not run.strip():
        raise DatasheetError("--run must name the run that made the reports")
    lines, corners = corner_table(configurations)
    lines += ["", f".. list-table:: Electrical characteristics, {run}", "   :header-rows: 1", "",
              "   * - Row", "     - Limit", *[f"     - {corner}" for corner in corners],
              "     - Condition", "     - Source", "     - Run", "     - Status"]
    for configuration, folder in zip(configurations, folders):
        for line in characteristics(configuration, folder, run):
            lines.append(f"   * - ``{line['name']}``: {line['about']}")
            lines.append(f"     - {line['limit']}")
            lines += [f"     - {line['figures'].get(corner, '-')}" for corner in corners]
            lines += [f"     - {line['condition']}", f"     - {line['source']}", f"     - {line['run']}",
                      f"     - {line['status']}"]
    return lines


# reference profile through the closed loop

def reference_phase_noise(frequency, floor_dbc=REFERENCE_FLOOR_DBC, corner_hz=REFERENCE_CORNER_HZ):
    """Single-sideband phase noise (dBc/Hz) of the assumed reference."""
    frequency = np.asarray(frequency, dtype=float)
    return floor_dbc + 10 * np.log10(1 + corner_hz / frequency)


def integrated_jitter_s(transfer, reference_hz, floor_dbc=REFERENCE_FLOOR_DBC, corner_hz=REFERENCE_CORNER_HZ,
                        band=BAND_HZ, points=GRID_POINTS):
    """Rms time jitter over band of a clock that follows the reference through |transfer|^2.

    The time error of the divided output equals the reference's times the closed loop's
    gain, so the multiplication to 2.0 GHz adds no factor of its own."""
    frequency = np.geomspace(band[0], band[1], points)
    phase = 2 * 10 ** (reference_phase_noise(frequency, floor_dbc, corner_hz) / 10)
    gain = np.asarray(transfer(frequency), dtype=float)
    if gain.shape != frequency.shape or np.any(~np.isfinite(gain)) or np.any(gain < 0):
        raise DatasheetError("the transfer must give a finite, non-negative power gain at every frequency")
    time = phase * gain / (2 * math.pi * reference_hz) ** 2
    return math.sqrt(float(np.trapezoid(time, frequency)))


def loop_point(parameters, band):
    """Pump current, VCO gain, vtune and filter of the loop locked at 30 times the reference on band."""
    try:
        loop = Loop(parameters)
    except ParameterError as problem:
        raise DatasheetError(f"loop parameters: {problem}") from None
    checked = loop.parameters
    target = RATIO * checked["f_ref_hz"]
    points = {found_band: vtune for _, found_band, vtune in operating_points(checked, targets=(target,))}
    if band not in points:
        raise DatasheetError(f"band {band} does not reach {target / 1e9:.3f} GHz inside the window")
    vtune = points[band]
    up, down = loop.pump_currents(vtune)
    filtering = checked["filter"]
    return {"band": band, "vtune": vtune, "icp": (up + down) / 2, "kvco": loop.gain(band, vtune),
            "r": filtering["r_ohm"], "c1": filtering["c1_f"], "c2": filtering["c2_f"],
            "f_ref_hz": checked["f_ref_hz"]}


def bands_at_target(parameters):
    try:
        checked = Loop(parameters).parameters
    except ParameterError as problem:
        raise DatasheetError(f"loop parameters: {problem}") from None
    return [band for _, band, _ in operating_points(checked, targets=(RATIO * checked["f_ref_hz"],))]


def reference_jitter_s(point, floor_dbc=REFERENCE_FLOOR_DBC, corner_hz=REFERENCE_CORNER_HZ):
    loop = (point["icp"], point["r"], point["c1"], point["c2"], point["kvco"], RATIO)

    def transfer(frequency):
        return np.abs(linear.closed_loop(frequency, *loop)) ** 2

    return integrated_jitter_s(transfer, point["f_ref_hz"], floor_dbc, corner_hz)


# jitter by source

def bench_figures(path):
    """Figures that a bench printed as 'name = number' in its log."""
    try:
        text = Path(path).read_text()
    except OSError as problem:
        raise DatasheetError(f"no bench log at {path} ({problem.strerror})") from None
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: {match.group(1)} is {match.group(2)!r}") from None
    return figures


def jitter_block(configuration, folder, run):
    rows = [row for row in configuration.rows if row["figure"] == "model.jitter_ps" and not row.get("stretch")]
    if len(rows) != 1:
        raise DatasheetError(f"{configuration.path} needs one binding row on model.jitter_ps, not {len(rows)}")
    values = read_values(folder)
    totals = {parse_where(record["where"], configuration.corner_names)[0]: record["value"]
              for record in values if record["row"] == rows[0]["name"]}
    corners = configuration.corners_of(rows[0])
    columns = {}
    for corner in corners:
        run_folder = Path(folder) / "spec" / "model" / corner
        figures = bench_figures(run_folder / "command.log")
        wanted = [f"jitter_{key}_ps" for key, _ in JITTER_SOURCES] + ["jitter_ps", "jitter_band_code"]
        missing = [name for name in wanted if name not in figures]
        if missing:
            raise DatasheetError(f"{run_folder / 'command.log'} lacks {', '.join(missing)}")
        if corner not in totals:
            raise DatasheetError(f"row {rows[0]['name']} has no figure at {corner}")
        if not math.isclose(figures["jitter_ps"], totals[corner], rel_tol=1e-4):
            raise DatasheetError(f"{run_folder / 'command.log'} and values.csv come from different runs")
        band = int(figures["jitter_band_code"])
        point = loop_point(run_folder / "parameters.json", band)
        reference = reference_jitter_s(point) * 1e12
        columns[corner] = [*(f"{figures[f'jitter_{key}_ps']:.3f}" for key, _ in JITTER_SOURCES),
                           f"{figures['jitter_ps']:.3f}", str(band), f"{point['kvco'] / 1e6:.0f}",
                           f"{point['icp'] * 1e6:.0f}", f"{reference:.3f}",
                           f"{math.hypot(figures['jitter_ps'], reference):.3f}"]
    names = [label for _, label in JITTER_SOURCES] + [
        "Total, reference noiseless (row jitter)", "Band", "Kvco at 6.0 GHz (MHz/V)", "Pump current (uA)",
        "Reference with the assumed profile", "Total with the reference"]
    lines = [f".. list-table:: Estimated jitter of the 2.0 GHz clock, 10 kHz to 100 MHz, rms (ps unless stated), "
             f"bench ``model``, {run}", "   :header-rows: 1", "", "   * - Source",
             *[f"     - {corner}" for corner in corners]]
    for index, name in enumerate(names):
        lines.append(f"   * - {name}")
        lines += [f"     - {columns[corner][index]}" for corner in corners]
    return lines


# page

def replace_block(text, name, lines):
    begin, end = f".. begin {name}", f".. end {name}"
    page = text.split("\n")
    starts = [index for index, line in enumerate(page) if line.strip() == begin]
    ends = [index for index, line in enumerate(page) if line.strip() == end]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise DatasheetError(f"the page needs exactly one '{begin}' before one '{end}'")
    return "\n".join(page[:starts[0] + 1] + [""] + lines + [""] + page[ends[0]:])


def write_page(page, configurations, reports, run):
    folders = [Path(reports) / configuration.name for configuration in configurations]
    table = characteristics_block(configurations, folders, run)
    models = [(configuration, folder) for configuration, folder in zip(configurations, folders)
              if "model" in configuration.benches]
    if len(models) != 1:
        raise DatasheetError(f"one configuration must hold the model bench, not {len(models)}")
    jitter = jitter_block(*models[0], run)
    try:
        text = Path(page).read_text()
    except OSError as problem:
        raise DatasheetError(f"cannot read {page}: {problem.strerror}") from None
    text = replace_block(replace_block(text, "characteristics", table), "jitter", jitter)

    # write beside the page and rename, so that a failure never leaves half a page
    temporary = Path(str(page) + ".new")
    temporary.write_text(text)
    os.replace(temporary, page)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet.py")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("table", help="write the generated tables of the datasheet")
    table.add_argument("configs", nargs="+")
    table.add_argument("--run", required=True, help='the run that left the reports, e.g. "CI run of 1a2b3c4"')
    table.add_argument("--reports", default="build/signoff")
    table.add_argument("--page", default="doc/datasheet.rst")
    reference = commands.add_parser("reference", help="jitter that the assumed reference adds, per band")
    reference.add_argument("parameters", nargs="+")
    reference.add_argument("--floor", type=float, default=REFERENCE_FLOOR_DBC)
    reference.add_argument("--corner", type=float, default=REFERENCE_CORNER_HZ)
    args = parser.parse_args(argv)
    try:
        if args.command == "table":
            configurations = [Configuration(path) for path in args.configs]
            write_page(args.page, configurations, args.reports, args.run)
            print(f"datasheet: wrote {args.page} from {args.run}")
        else:
            for path in args.parameters:
                for band in bands_at_target(path):
                    point = loop_point(path, band)
                    found = linear.response(point["icp"], point["r"], point["c1"], point["c2"], point["kvco"], RATIO)
                    jitter = reference_jitter_s(point, args.floor, args.corner) * 1e12
                    print(f"{path}: band {band}, vtune {point['vtune']:.3f} V, kvco {point['kvco'] / 1e6:.1f} MHz/V, "
                          f"icp {point['icp'] * 1e6:.1f} uA, bandwidth {found['bandwidth_hz'] / 1e6:.2f} MHz, "
                          f"peaking {found['peaking_db']:.2f} dB, reference jitter {jitter:.4f} ps")
    except DatasheetError as problem:
        print(f"datasheet: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
