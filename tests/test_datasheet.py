import json
import math
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASE = Path(__file__).parent / "cases" / "datasheet"
RUN = "CI run of 1234567"


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def generate(case):
    configuration = datasheet.Configuration(case / "signoff" / "demo.toml")
    datasheet.write_page(case / "page.rst", [configuration], case / "reports", RUN)
    return (case / "page.rst").read_text()


def table_row(page, name):
    """The cells of one generated row, first cell included."""
    lines = page.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f"   * - ``{name}``"))
    cells = [lines[start][len("   * - "):]]
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        cells.append(line[len("     - "):])
    return cells


def source_row(page, label):
    lines = page.splitlines()
    start = lines.index(f"   * - {label}")
    return [line[len("     - "):] for line in lines[start + 1:start + 4]]


# reference profile

def test_flat_reference_through_unity_gain():
    # -150 dBc/Hz on both sidebands over 10 kHz to 100 MHz at 200 MHz
    expected = math.sqrt(2e-15 * (1e8 - 1e4)) / (2 * math.pi * 200e6)
    found = datasheet.integrated_jitter_s(lambda f: 1 + 0 * f, 200e6, corner_hz=0)
    assert found == pytest.approx(expected, rel=1e-3)
    assert found * 1e12 == pytest.approx(0.3559, abs=2e-4)


def test_one_over_f_region():
    assert datasheet.reference_phase_noise(1e4) == pytest.approx(-150 + 10 * math.log10(101))
    assert datasheet.reference_phase_noise(1e8) == pytest.approx(-149.957, abs=1e-3)

    # floor far below, so the 1/f region alone: 2e-10 / f integrates to 2e-10 ln(1e4)
    expected = math.sqrt(2e-10 * math.log(1e4)) / (2 * math.pi * 200e6)
    found = datasheet.integrated_jitter_s(lambda f: 1 + 0 * f, 200e6, floor_dbc=-200, corner_hz=1e10)
    assert found == pytest.approx(expected, rel=2e-3)


def test_reference_through_a_low_pass():
    expected = math.sqrt(2e-15 * 1e6 * (math.atan(100) - math.atan(0.01))) / (2 * math.pi * 200e6)
    found = datasheet.integrated_jitter_s(lambda f: 1 / (1 + (f / 1e6) ** 2), 200e6, corner_hz=0)
    assert found == pytest.approx(expected, rel=1e-3)


def test_reference_through_the_loop_matches_its_noise_bandwidth():
    point = datasheet.loop_point(CASE / "reports/demo/spec/model/typical/parameters.json", 8)
    assert point["vtune"] == pytest.approx(0.6, abs=1e-9)
    assert point["kvco"] == pytest.approx(200e6, rel=1e-9)

    # second-order loop of 1 MHz and damping 1, C2 negligible: noise bandwidth wn (z + 1 / 4z) / 2,
    # less the 10 kHz below the band and the 4 z^2 fn^2 / 100 MHz above it
    omega = math.sqrt(point["icp"] * point["kvco"] / (30 * point["c1"]))
    damping = point["r"] * point["c1"] * omega / 2
    assert omega / (2 * math.pi) == pytest.approx(1e6, rel=1e-6)
    assert damping == pytest.approx(1.0, rel=1e-6)
    bandwidth = omega * (damping + 1 / (4 * damping)) / 2 - 1e4 - 4 * damping ** 2 * 1e12 / 1e8
    expected = math.sqrt(2e-15 * bandwidth) / (2 * math.pi * 200e6)
    assert datasheet.reference_jitter_s(point, corner_hz=0) == pytest.approx(expected, rel=2e-3)


def test_band_outside_the_window_fails():
    with pytest.raises(DatasheetError, match="band 7"):
        datasheet.loop_point(CASE / "reports/demo/spec/model/typical/parameters.json", 7)


def test_garbled_parameters_fail(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"corner": "typical", "f_ref_hz": ')
    with pytest.raises(DatasheetError, match="not JSON"):
        datasheet.loop_point(path, 8)
    parameters = json.loads((CASE / "reports/demo/spec/model/typical/parameters.json").read_text())
    del parameters["filter"]
    path.write_text(json.dumps(parameters))
    with pytest.raises(DatasheetError, match="filter"):
        datasheet.loop_point(path, 8)


# generated tables

def test_known_table(case):
    page = generate(case)
    assert page.startswith("Demo datasheet\n")
    assert "Hand-written text above the tables." in page
    assert "Text between the blocks." in page
    assert page.endswith("Hand-written text below the tables.\n")
    assert "The tables are generated from the reports." not in page

    assert table_row(page, "range_low") == [
        "``range_low``: lowest VCO frequency over all band codes (transistors)", "at most 5.85 GHz",
        "5.537", "5.358", "5.703", "each corner", "schematic, ilfd_core extracted",
        "CI run of 1234567, bench ``vco`` (demo)", "met"]
    assert table_row(page, "margin")[1:6] == ["at least 0.5%", "0.5", "0.1", "0.5", "each corner"]
    assert table_row(page, "margin")[-1] == "not met, open item"
    assert table_row(page, "margin_cold")[2:6] == ["-", "0.5", "-", "slow at -40 C"]
    assert table_row(page, "phase_error_mismatch")[2:6] == ["0.07 to 23.5", "-", "-", "typical only, 3 mismatch samples"]
    assert table_row(page, "duty")[1:5] == ["48.5 to 51.5%", "49.5 to 50.13", "49.81 to 50.02", "49.93"]
    assert table_row(page, "jitter")[6] == "model"
    assert table_row(page, "jitter_stretch")[-1] == "stretch, gates nothing"
    assert table_row(page, "logic_failures")[5:7] == ["no corner", "RTL in Icarus around the model"]

    # locked rows come before the project's own
    assert page.index("``range_low``") < page.index("``margin``")


def test_known_jitter_table(case):
    page = generate(case)
    assert source_row(page, "VCO") == ["0.324", "0.200", "0.390"]
    assert source_row(page, "Total, reference noiseless (row jitter)") == ["0.502", "0.488", "0.591"]
    assert source_row(page, "Band") == ["8", "8", "8"]
    assert source_row(page, "Kvco at 6.0 GHz (MHz/V)") == ["200", "200", "200"]
    reference = datasheet.reference_jitter_s(
        datasheet.loop_point(CASE / "reports/demo/spec/model/typical/parameters.json", 8)) * 1e12
    assert source_row(page, "Reference with the assumed profile")[0] == f"{reference:.3f}"
    assert source_row(page, "Total with the reference")[2] == f"{math.hypot(0.590713, reference):.3f}"


def test_sample_range_in_both_orders(case):
    values = case / "reports/demo/spec/values.csv"
    text = values.read_text()
    swapped = text.replace("typical sample 1,23.5", "typical sample 1,0.07").replace(
        "typical sample 2,0.07", "typical sample 2,23.5")
    assert swapped != text
    first = table_row(generate(case), "phase_error_mismatch")[2]
    values.write_text(swapped)
    second = table_row(generate(case), "phase_error_mismatch")[2]
    assert first == second == "0.07 to 23.5"


def unchanged_after(case, error):
    before = (case / "page.rst").read_text()
    with pytest.raises(DatasheetError, match=error):
        generate(case)
    assert (case / "page.rst").read_text() == before
    assert not (case / "page.rst.new").exists()


def test_missing_report_fails(case):
    (case / "reports/demo/report.json").unlink()
    unchanged_after(case, "no report at")


def test_missing_row_fails(case):
    values = case / "reports/demo/spec/values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if not line.startswith("range_low")))
    unchanged_after(case, "row range_low has no figure")


def test_missing_corner_fails(case):
    values = case / "reports/demo/spec/values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True)
                              if not line.startswith("range_low,typical")))
    unchanged_after(case, "row range_low has no figure at typical")


def test_missing_sample_fails(case):
    values = case / "reports/demo/spec/values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True)
                              if not line.startswith("duty,fast sample 2")))
    unchanged_after(case, "duty at fast: 1 of 2 samples")


def test_unjudged_row_fails(case):
    report = case / "reports/demo/report.json"
    data = json.loads(report.read_text())
    data["checks"]["spec"]["items"] = [item for item in data["checks"]["spec"]["items"] if item["name"] != "duty"]
    report.write_text(json.dumps(data))
    unchanged_after(case, "judges no row duty")


def test_garbled_report_fails(case):
    report = case / "reports/demo/report.json"
    report.write_text(report.read_text()[:200])
    unchanged_after(case, "not JSON")


def test_report_without_spec_fails(case):
    report = case / "reports/demo/report.json"
    data = json.loads(report.read_text())
    del data["checks"]["spec"]
    report.write_text(json.dumps(data))
    unchanged_after(case, "spec check did not run")


def test_report_of_another_configuration_fails(case):
    report = case / "reports/demo/report.json"
    report.write_text(report.read_text().replace('"name": "demo"', '"name": "other"'))
    unchanged_after(case, "report of 'other'")


def test_garbled_values_fail(case):
    values = case / "reports/demo/spec/values.csv"
    values.write_text(values.read_text().replace("5.35773", "5.35x73"))
    unchanged_after(case, "is not a number")


def test_values_of_another_run_fail(case):
    values = case / "reports/demo/spec/values.csv"
    values.write_text(values.read_text().replace("5.70301", "5.71301"))
    unchanged_after(case, "different runs")


def test_unknown_place_fails(case):
    values = case / "reports/demo/spec/values.csv"
    values.write_text(values.read_text().replace("margin_cold,slow temp=-40", "margin_cold,cold"))
    unchanged_after(case, "unknown place 'cold'")


def test_missing_bench_log_fails(case):
    (case / "reports/demo/spec/model/slow/command.log").unlink()
    unchanged_after(case, "no bench log")


def test_bench_log_of_another_run_fails(case):
    log = case / "reports/demo/spec/model/fast/command.log"
    log.write_text(log.read_text().replace("jitter_ps = 0.590713", "jitter_ps = 0.61"))
    unchanged_after(case, "different runs")


def test_missing_markers_fail(case):
    page = case / "page.rst"
    page.write_text(page.read_text().replace(".. end jitter\n", ""))
    unchanged_after(case, "end jitter")


def test_empty_run_fails(case):
    configuration = datasheet.Configuration(case / "signoff" / "demo.toml")
    with pytest.raises(DatasheetError, match="--run"):
        datasheet.write_page(case / "page.rst", [configuration], case / "reports", " ")


def test_command_line_reports_failure(case, capsys):
    (case / "reports/demo/report.json").unlink()
    status = datasheet.main(["table", "--run", RUN, "--reports", str(case / "reports"), "--page",
                             str(case / "page.rst"), str(case / "signoff/demo.toml")])
    assert status == 1
    assert "no report at" in capsys.readouterr().err
