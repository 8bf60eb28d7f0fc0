import json
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import make_datasheet as datasheet  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CONFIG = CASES / "datasheet_loop.toml"
REPORTS = CASES / "datasheet_reports"
RUN = "test run on commit 0123abc"


def copied_reports(tmp_path):
    target = tmp_path / "reports"
    shutil.copytree(REPORTS, target)
    return target


def edit_report(reports, change):
    path = reports / "datasheet_loop" / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


def table_line(entries, name):
    table, _ = datasheet.performance_table(entries)
    return next(line for line in table.splitlines() if line.startswith(f"| {name} |"))


# SYNTHETIC LOOP RUNS

def square_wave(path, edges, vdd):
    """A clock with a rising edge at each time and a falling edge half way between."""
    rows = [(0.0, 0.0)]
    for start, end in zip(edges[:-1], edges[1:]):
        middle = (start + end) / 2
        rows += [(start - 1e-12, 0.0), (start + 1e-12, vdd), (middle - 1e-12, vdd), (middle + 1e-12, 0.0)]
    path.write_text(" time v(clock)\n" + "".join(f" {time:.12e} {value:.4e}\n" for time, value in rows))


def write_corner(folder, runs, edges_of_run):
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(".subckt fvc vdd vss\n.ends fvc\n")
    lines = []
    for tag, vctrl in runs:
        square_wave(folder / f"wave_{tag}.txt", edges_of_run(vctrl), 1.8)
        lines.append(f"tag={tag} vctrl={vctrl} vdd=1.8 temp=27 r_ohm=200000 c_f=5e-13 enable=5e-07 wait=5e-06")
    (folder / "runs.txt").write_text("\n".join(lines) + "\n")


def law(vctrl):
    return vctrl / (200e3 * 0.5e-12)


def locked_edges(vctrl, error=0.002):
    period = 1 / (law(vctrl) * (1 + error))
    return np.arange(1e-7, 30e-6, period)


def settling_edges(vctrl):
    """Frequency rising from 80 % of the law with a 2 us time constant."""
    edges, time = [], 0.5e-6
    while time < 35e-6:
        edges.append(time)
        frequency = law(vctrl) * (1 - 0.2 * np.exp(-(time - 0.5e-6) / 2e-6))
        time += 1 / frequency
    return np.array(edges)


@pytest.fixture
def loop_run(tmp_path):
    """A run folder with the fixture report, five linearity points and two settling runs at tt."""
    reports = copied_reports(tmp_path)
    spec = reports / "datasheet_loop" / "spec"
    points = [(f"v{index}", vctrl) for index, vctrl in enumerate((0.2, 0.4, 0.6, 0.8, 1.0))]
    write_corner(spec / "linearity" / "tt", points, locked_edges)
    write_corner(spec / "settle" / "tt", [("v0p2", 0.2), ("v1p0", 1.0)], settling_edges)
    return reports


def arguments(reports, out, *more):
    return ["--run", RUN, "--config", str(CONFIG), "--reports", str(reports), "--corners", "tt",
            "--pending", str(out / "none"), "--out", str(out), *more]


# REPORTS AND ROWS

def test_missing_report_fails(tmp_path, capsys):
    code = datasheet.main(arguments(tmp_path / "empty", tmp_path))
    assert code == 1
    assert "missing report" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


def test_report_without_a_row_fails(tmp_path):
    reports = copied_reports(tmp_path)
    edit_report(reports, lambda report: report["checks"]["spec"]["items"].pop(1))
    with pytest.raises(datasheet.DatasheetError, match="no row por_delay"):
        datasheet.performance(datasheet.read_config(CONFIG), reports, "0123abc")


def test_report_without_spec_section_fails(tmp_path):
    reports = copied_reports(tmp_path)
    edit_report(reports, lambda report: report["checks"].pop("spec"))
    with pytest.raises(datasheet.DatasheetError, match="no spec section"):
        datasheet.performance(datasheet.read_config(CONFIG), reports, "0123abc")


def test_row_without_figure_and_not_open_fails(tmp_path):
    reports = copied_reports(tmp_path)
    edit_report(reports, lambda report: report["checks"]["spec"]["figures"].pop("spec.por_delay"))
    with pytest.raises(datasheet.DatasheetError, match="por_delay has no figure"):
        datasheet.performance(datasheet.read_config(CONFIG), reports, "0123abc")


def test_garbled_row_text_fails(tmp_path):
    def garble(report):
        report["checks"]["spec"]["items"][0]["text"] = "-62.18629 mV at fast"
    reports = copied_reports(tmp_path)
    edit_report(reports, garble)
    with pytest.raises(datasheet.DatasheetError, match="cannot read the row fvc_sum_low"):
        datasheet.performance(datasheet.read_config(CONFIG), reports, "0123abc")


def test_figure_that_disagrees_with_its_text_fails(tmp_path):
    def swap(report):
        report["checks"]["spec"]["figures"]["spec.fvc_sum_low"]["value"] = -41.99
    reports = copied_reports(tmp_path)
    edit_report(reports, swap)
    with pytest.raises(datasheet.DatasheetError, match="against its figure"):
        datasheet.performance(datasheet.read_config(CONFIG), reports, "0123abc")


def test_rows_rendered_with_corner_source_and_run():
    _, entries = datasheet.performance(datasheet.read_config(CONFIG), REPORTS, "0123abc")
    assert table_line(entries, "fvc_sum_low") == (
        "| fvc_sum_low | at least -100 mV | -62.19 mV | fast | extracted (fvc, opamp) | met "
        "| 0123abc, datasheet_loop |")
    assert "| 2.086 us | slow | schematic | met |" in table_line(entries, "por_delay")
    assert "| 0.1791 % | fast | schematic | stretch, missed |" in table_line(entries, "jitter")


def test_open_row_shows_its_reason_not_a_number():
    _, entries = datasheet.performance(datasheet.read_config(CONFIG), REPORTS, "0123abc")
    line = table_line(entries, "model")
    assert "| not measured | none | model | open (1) |" in line
    _, notes = datasheet.performance_table(entries)
    assert notes == ["model: the loop model is not written yet; it lands with its block parameter runs"]


# LOOP RUNS AND THE WHOLE DOCUMENT

def test_frequency_points_have_the_known_answer(loop_run):
    points = datasheet.fv_points(loop_run / "datasheet_loop" / "spec", "linearity", ["tt"])["tt"]
    assert points[:, 0] == pytest.approx([0.2, 0.4, 0.6, 0.8, 1.0])
    assert points[:, 2] == pytest.approx([2e6, 4e6, 6e6, 8e6, 10e6])
    assert points[:, 1] / points[:, 2] - 1 == pytest.approx([0.002] * 5, abs=2e-5)


def test_linearity_needs_five_points(loop_run):
    runs = loop_run / "datasheet_loop" / "spec" / "linearity" / "tt" / "runs.txt"
    runs.write_text("\n".join(runs.read_text().splitlines()[:4]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="4 runs, expected 5"):
        datasheet.fv_points(loop_run / "datasheet_loop" / "spec", "linearity", ["tt"])


def test_missing_wave_file_fails(loop_run, tmp_path, capsys):
    (loop_run / "datasheet_loop" / "spec" / "settle" / "tt" / "wave_v1p0.txt").unlink()
    assert datasheet.main(arguments(loop_run, tmp_path)) == 1
    assert "missing waveform" in capsys.readouterr().err


def test_settling_curve_reaches_the_band(loop_run):
    curves = datasheet.settling_curves(loop_run / "datasheet_loop" / "spec", ["tt"])
    curve = curves[("tt", 1.0)]
    # 20 % decaying with 2 us falls inside 1 % after 2 us * ln(20), 6.0 us
    assert curve["settle_us"] == pytest.approx(6.0, abs=0.2)
    assert curve["final_mhz"] == pytest.approx(10.0, rel=1e-3)


def test_whole_datasheet_names_its_run(loop_run, tmp_path):
    assert datasheet.main(arguments(loop_run, tmp_path)) == 0
    text = (tmp_path / "datasheet.md").read_text()
    head = "\n".join(text.splitlines()[:4])
    assert "doc/make_datasheet.py" in head and RUN in head
    assert "| fvc_sum_low | at least -100 mV | -62.19 mV | fast | extracted (fvc, opamp) |" in text
    assert "{{" not in text
    assert (tmp_path / datasheet.FV_PNG).stat().st_size > 0
    assert (tmp_path / datasheet.SETTLE_PNG).stat().st_size > 0


def test_datasheet_lists_the_locked_rows_before_the_included_sequence_rows():
    config = datasheet.read_config(ROOT / "signoff" / "monoloop.toml")
    names = [row["name"] for row in config["rows"]]
    assert names[0] == "function_tt"
    assert names.index("disable_pulse") > names.index("model")
    assert "disable" in config["benches"] and "powerup" in config["benches"]
