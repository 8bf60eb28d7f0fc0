#!/usr/bin/env python3

import argparse
import glob
import json
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
import post  # noqa: E402

CONFIGS = ("signoff/monoloop.toml", "signoff/core.toml")
CORNERS = ("tt", "slow", "fast")
LINEARITY_POINTS = 5
BAND_PCT = 1.0
DOC = ROOT / "doc"
TEMPLATE = DOC / "datasheet.in.md"
FV_PNG = "datasheet_fv.png"
SETTLE_PNG = "datasheet_settle.png"

# Command benches that simulate no netlist of the configuration
COMMAND_SOURCES = {
    "model": "model",
    "ctrl_bench": "schematic (RTL in Icarus)",
    "ctrl_reset": "schematic (RTL in Icarus)",
    "ctrl_flow": "extracted (routed in OpenROAD)",
}

ITEM_TEXT = re.compile(
    r"^(?P<value>\S+)(?: [^(]*)? \((?P<limits>at (?:least|most)[^)]*)\) at (?P<where>.+?)"
    r"(?:; \d+ values from .*)?$")
STRETCH_NOTE = re.compile(r"^stretch row (?P<name>[\w.+-]+), (?P<status>[^:]+): (?P<text>.*)$")


class DatasheetError(Exception):
    """A report, row or waveform that the datasheet needs is missing or cannot be read."""


# CONFIGURATIONS

def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"missing configuration {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_config(path):
    """Rows and benches of a configuration with its included files, the locked limits first."""
    path = Path(path)
    data = read_toml(path)
    includes = data.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    rows, benches, cells = [], {}, set()
    for name in sorted(includes, key=lambda name: not name.endswith(".limits.toml")):
        included = read_config(ROOT / name)
        rows += included["rows"]
        benches |= included["benches"]
        cells |= included["cells"]
    rows += data.get("spec", [])
    benches |= {entry["name"]: entry for entry in data.get("bench", [])}
    cells |= set(data.get("library", {}).get("cells", []))
    return {"name": data.get("name", path.stem), "rows": rows, "benches": benches, "cells": cells}


# REPORTS

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing report {path}; run 'signoff run' on the configuration first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    for key in ("verdict", "checks"):
        if key not in report:
            raise DatasheetError(f"{path}: no '{key}'")
    return report


def spec_section(report, path):
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not {"items", "figures", "notes"} <= spec.keys():
        raise DatasheetError(f"{path}: no spec section")
    for item in spec["items"]:
        if item.get("name") == "run":
            raise DatasheetError(f"{path}: the spec check did not run: {item.get('text')}")
    return spec


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = [f"at least {row['min']:g}{unit}" if "min" in row else "",
             f"at most {row['max']:g}{unit}" if "max" in row else ""]
    text = " and ".join(part for part in parts if part)
    if row.get("statistic"):
        text = f"{row['statistic']} {text}"
    return text


def figure_text(value, unit):
    return f"{value:.4g} {unit}".strip()


def row_result(row, spec, path):
    """Worst figure, its corner and status of one row, as the report gives them."""
    name = row["name"]
    figure = spec["figures"].get(f"spec.{name}")
    pending = None
    if row.get("stretch"):
        notes = [STRETCH_NOTE.match(note) for note in spec["notes"]]
        found = [match for match in notes if match and match["name"] == name]
        if not found:
            raise DatasheetError(f"{path}: no note for the stretch row {name}")
        status, text = found[0]["status"], found[0]["text"]
        status = "stretch, " + re.sub(r" on the schematic$", "", status)
    else:
        items = [item for item in spec["items"] if item.get("name") == name]
        if not items:
            raise DatasheetError(f"{path}: no row {name}")
        item = items[0]
        text, pending = item.get("text", ""), item.get("pending")
        status = {"pass": "met"}.get(item.get("status"), "missed")
        if pending:
            status = "open"

    if figure is None:
        if pending:
            return {"value": None, "where": None, "status": status, "pending": pending, "text": text}
        raise DatasheetError(f"{path}: row {name} has no figure and is not open ({text})")
    match = ITEM_TEXT.match(text)
    if not match:
        raise DatasheetError(f"{path}: cannot read the row {name}: '{text}'")
    try:
        value = float(figure["value"])
        printed = float(match["value"])
    except (TypeError, ValueError, KeyError):
        raise DatasheetError(f"{path}: row {name} has no number") from None
    if not np.isfinite(value) or abs(printed - value) > 1e-6 * max(abs(value), 1e-30):
        raise DatasheetError(f"{path}: row {name} prints {match['value']} against its figure {value}")
    return {"value": value, "where": match["where"], "status": status, "pending": pending, "text": text}


# SOURCES

def held_cells(run, bench):
    """Subcircuits that the bench's runs were given, from their cells.spice."""
    files = sorted(glob.glob(str(Path(run) / "spec" / glob.escape(bench) / "*" / "cells.spice")))
    if not files:
        raise DatasheetError(f"{run}: no runs of bench {bench} (spec/{bench}/*/cells.spice)")
    cells = set()
    for file in files:
        cells |= set(re.findall(r"(?im)^\.subckt\s+(\S+)", Path(file).read_text()))
    return cells


def extracted_cells(run):
    """Cells whose netlist in the run was extracted from a layout."""
    found = set()
    for file in Path(run, "netlists").glob("*.spice"):
        if file.name.endswith(".schematic.spice"):
            continue
        with file.open() as handle:
            if "extracted" in handle.readline().lower():
                found.add(file.name.removesuffix(".spice"))
    return found


def bench_source(run, bench, own_cells):
    """extracted, naming the drawn cells, when the bench's runs held any of them."""
    drawn = sorted(held_cells(run, bench) & extracted_cells(run) & set(own_cells))
    return f"extracted ({', '.join(drawn)})" if drawn else "schematic"


def row_source(row, config, run):
    bench = row["figure"].rpartition(".")[0]
    entry = config["benches"].get(bench)
    if entry is None:
        raise DatasheetError(f"row {row['name']}: no bench {bench} in configuration {config['name']}")
    if entry.get("deck"):
        return bench_source(run, bench, config["cells"])
    if bench not in COMMAND_SOURCES:
        raise DatasheetError(f"row {row['name']}: bench {bench} is a command of unknown source")
    return COMMAND_SOURCES[bench]


# PERFORMANCE TABLE

def performance(config, report_folder, run_id):
    """One entry a row of the configuration, from its report and run folder."""
    run = Path(report_folder) / config["name"]
    path = run / "report.json"
    report = read_report(path)
    spec = spec_section(report, path)
    entries = []
    for row in config["rows"]:
        result = row_result(row, spec, path)
        result |= {"name": row["name"], "limit": limit_text(row), "unit": row.get("unit", ""),
                   "source": row_source(row, config, run),
                   "run": f"{run_id}, {config['name']}"}
        entries.append(result)
    return report, entries


def performance_table(entries):
    lines = ["| Row | Limit | Worst | Corner | Source | Status | Run |", "|---|---|---|---|---|---|---|"]
    notes = []
    for entry in entries:
        status = entry["status"]
        if entry["pending"]:
            notes.append(f"{entry['name']}: {entry['pending']}")
            status += f" ({len(notes)})"
        if entry["value"] is None:
            worst, where = "not measured", "none"
        else:
            worst, where = figure_text(entry["value"], entry["unit"]), entry["where"]
        lines.append(f"| {entry['name']} | {entry['limit']} | {worst} | {where} | {entry['source']} "
                     f"| {status} | {entry['run']} |")
    return "\n".join(lines), notes


def open_section(notes, pending_path, rows):
    """Reasons of the open rows, then the project's own open items."""
    lines = []
    if notes:
        lines += ["Open rows, with the reason recorded in signoff/pending:", ""]
        lines += [f"{number}. {text}" for number, text in enumerate(notes, start=1)]
        lines.append("")
    own = []
    if Path(pending_path).is_file():
        for line in Path(pending_path).read_text().splitlines():
            words = line.split(None, 1)
            if len(words) == 2 and not line.lstrip().startswith("#") and ":" not in words[0]:
                own.append((words[0], words[1].strip()))
    if own:
        lines += ["Other open items in signoff/pending at the time of generation:", "",
                  "| Item | Reason |", "|---|---|"]
        lines += ["| " + key + " | " + reason.replace("|", r"\|") + " |" for key, reason in own]
    return "\n".join(lines).rstrip()


def checks_table(reports):
    names = list(dict.fromkeys(name for report in reports.values() for name in report["checks"]))
    lines = ["| Check | " + " | ".join(reports) + " |", "|---" * (len(reports) + 1) + "|"]
    lines.append("| verdict | " + " | ".join(report["verdict"] for report in reports.values()) + " |")
    for name in names:
        cells = []
        for report in reports.values():
            check = report["checks"].get(name)
            if check:
                cells.append(check["status"])
            else:
                cells.append("not run" if name in report.get("not_run", []) else "not in this configuration")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


# LOOP RUNS

def corner_runs(folder, count=None):
    folder = Path(folder)
    try:
        runs = measure.read_runs(folder / "runs.txt")
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None
    if count is not None and len(runs) != count:
        raise DatasheetError(f"{folder}: {len(runs)} runs, expected {count}")
    for run in runs:
        for key in ("vctrl", "vdd", "r_ohm", "c_f", "enable", "wait"):
            if key not in run:
                raise DatasheetError(f"{folder}/runs.txt: run {run['tag']} has no {key}")
    return runs


def fv_points(waves, bench, corners):
    """Locked frequency of each run, with the law at its own R and C_F, per corner."""
    count = LINEARITY_POINTS if bench == "linearity" else None
    points = {}
    for corner in corners:
        folder = Path(waves) / bench / corner
        rows = []
        for run in corner_runs(folder, count):
            try:
                frequency = post.locked_frequency(folder, run)
            except measure.MeasureError as error:
                raise DatasheetError(f"{folder}: run {run['tag']}: {error}") from None
            rows.append((run["vctrl"], frequency, post.reference(run), run["r_ohm"], run["c_f"]))
        points[corner] = np.array(sorted(rows))
    return points


def settling_curves(waves, corners):
    curves = {}
    for corner in corners:
        folder = Path(waves) / "settle" / corner
        for run in corner_runs(folder):
            try:
                edges = post.edges_of(folder, run)
                settle, ring, final = measure.settling(edges, run["enable"], post.SETTLE_WINDOW, BAND_PCT)
                ends, frequency = measure.cycle_frequencies(edges)
            except measure.MeasureError as error:
                raise DatasheetError(f"{folder}: run {run['tag']}: {error}") from None
            curves[(corner, run["vctrl"])] = {
                "time_us": (ends - run["enable"]) * 1e6, "f_mhz": frequency / 1e6,
                "final_mhz": final / 1e6, "settle_us": settle * 1e6}
    return curves


def model_sweeps(folder, corners):
    from model import loop, sweep

    found = {}
    for corner in corners:
        try:
            parameters, path = sweep.find_parameters(folder, corner)
        except loop.ParameterError as error:
            raise DatasheetError(str(error)) from None
        found[corner] = (sweep.CONTROLS, sweep.linearity(parameters)["f_hz"], parameters["r_ohm"],
                         parameters["c_f"], parameters["vref"])
    return found


def replica_table(points):
    lines = ["| Corner | R (kΩ) | C_F (pF) | R·C_F (ns) | law at 0.2 V (MHz) | law at 1.0 V (MHz) |",
             "|---|---|---|---|---|---|"]
    for corner, rows in points.items():
        r_ohm, c_f = np.median(rows[:, 3]), np.median(rows[:, 4])
        lines.append(f"| {corner} | {r_ohm / 1e3:.1f} | {c_f * 1e12:.4f} | {r_ohm * c_f * 1e9:.2f} "
                     f"| {0.2 / (r_ohm * c_f) / 1e6:.3f} | {1.0 / (r_ohm * c_f) / 1e6:.3f} |")
    return "\n".join(lines)


# PLOTS

COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}


def plot_fv(points, models, source, run_id, bench, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), dpi=90, sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    grid = np.linspace(0.2, 1.0, 41)
    for corner, rows in points.items():
        colour = COLOURS.get(corner)
        r_ohm, c_f = np.median(rows[:, 3]), np.median(rows[:, 4])
        upper.plot(grid, grid / (r_ohm * c_f) / 1e6, color=colour, lw=0.8, label=f"{corner} law")
        upper.plot(rows[:, 0], rows[:, 1] / 1e6, "o", color=colour, label=f"{corner} {source}")
        lower.plot(rows[:, 0], (rows[:, 1] / rows[:, 2] - 1) * 100, "o-", color=colour, lw=0.8)
        if corner in models:
            controls, f_hz, r_model, c_model, vref = models[corner]
            upper.plot(controls, f_hz / 1e6, "--", color=colour, lw=0.8, label=f"{corner} model")
            law = controls / (r_model * c_model * vref)
            lower.plot(controls, (f_hz / law - 1) * 100, "--", color=colour, lw=0.8)
    upper.set(ylabel="frequency (MHz)", title=f"{bench} bench, {run_id}")
    lower.set(xlabel="Vctrl (V)", ylabel="error against law (%)")
    lower.ticklabel_format(axis="y", useOffset=False)
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    upper.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_settle(curves, run_id, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)
    styles = {}
    for (corner, vctrl), curve in curves.items():
        style = styles.setdefault(vctrl, ["-", "--", ":", "-."][len(styles) % 4])
        label = f"{corner}, {vctrl:.1f} V ({curve['settle_us']:.1f} us)"
        final = curve["final_mhz"]
        left.plot(curve["time_us"], curve["f_mhz"], style, color=COLOURS.get(corner), lw=0.9, label=label)
        left.axhspan(final * (1 - BAND_PCT / 100), final * (1 + BAND_PCT / 100), color=COLOURS.get(corner),
                     alpha=0.15)
        right.plot(curve["time_us"], (curve["f_mhz"] / final - 1) * 100, style, color=COLOURS.get(corner), lw=0.9)
    right.axhspan(-BAND_PCT, BAND_PCT, color="grey", alpha=0.2, label=f"±{BAND_PCT:g} % band")
    right.set_ylim(-5 * BAND_PCT, 5 * BAND_PCT)
    left.set(xlabel="time from enable (us)", ylabel="cycle frequency (MHz)", title=f"settle bench, {run_id}")
    right.set(xlabel="time from enable (us)", ylabel="against final frequency (%)")
    for axis in (left, right):
        axis.grid(alpha=0.3)
        axis.axvline(20, color="black", lw=0.6)
    left.legend(fontsize=7)
    right.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# DOCUMENT

def fill(template, values):
    wanted = set(re.findall(r"\{\{(\w+)\}\}", template))
    if wanted != set(values):
        raise DatasheetError(f"the template asks for {sorted(wanted)}, the script gives {sorted(values)}")
    for key, text in values.items():
        template = template.replace("{{" + key + "}}", text)
    return template


def fv_text(points, models, source, bench, run_id):
    controls = ", ".join(f"{value:g}" for value in next(iter(points.values()))[:, 0])
    text = (f"![frequency against control voltage]({FV_PNG})\n\n"
            f"Points are the locked frequencies of the {bench} bench ({controls} V) at "
            f"{', '.join(points)} in {run_id} (source {source}). The lines are "
            "Vctrl/(R·C_F·Vref) with each corner's own R and C_F.")
    if models:
        text += (f" The dashed lines are the loop model swept over 41 points, from the model bench's "
                 f"parameter files of {run_id}, and are marked model.")
    return text


def settle_text(curves, source, run_id):
    corners = ", ".join(dict.fromkeys(corner for corner, _ in curves))
    return (f"![settling from enable]({SETTLE_PNG})\n\n"
            f"Cycle frequency on clk_pad from enable at {corners}, from the settle bench's waveforms in {run_id} "
            f"(source {source}). "
            f"The shaded bands are ±{BAND_PCT:g} % of each run's final frequency, and the legend gives the time "
            "after which every cycle stays inside. The vertical line is the 20 µs limit.")


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def build(args):
    configs = [read_config(ROOT / path if not Path(path).is_absolute() else path) for path in args.config]
    reports, entries = {}, []
    for config in configs:
        report, rows = performance(config, args.reports, args.run_id)
        reports[config["name"]] = report
        entries += rows
    table, notes = performance_table(entries)

    waves = Path(args.waves) if args.waves else Path(args.reports) / configs[0]["name"] / "spec"
    points = fv_points(waves, args.fv_bench, args.corners)
    curves = settling_curves(waves, args.corners)
    model_folder = args.model
    if model_folder is None and (waves / "model").is_dir():
        model_folder = waves / "model"
    models = model_sweeps(model_folder, args.corners) if model_folder else {}

    loop_run, own_cells = waves.parent, configs[0]["cells"]
    fv_source = bench_source(loop_run, args.fv_bench, own_cells)
    settle_source = bench_source(loop_run, "settle", own_cells)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plot_fv(points, models, fv_source, args.run_id, args.fv_bench, out / FV_PNG)
    plot_settle(curves, args.run_id, out / SETTLE_PNG)

    reports_named = " and ".join(shown(Path(args.reports) / name / "report.json") for name in reports)
    generated = (f"Generated by doc/make_datasheet.py from the sign-off reports of the {args.run} "
                 f"({reports_named}). Do not edit by hand: run the script again after the next run.")
    values = {
        "generated": generated,
        "replicas": replica_table(points),
        "performance": table,
        "open": open_section(notes, args.pending, entries),
        "checks": checks_table(reports),
        "fv_plot": fv_text(points, models, fv_source, args.fv_bench, args.run_id),
        "settle_plot": settle_text(curves, settle_source, args.run_id),
    }
    text = fill(Path(args.template).read_text(), values)
    (out / "datasheet.md").write_text(text)
    return out / "datasheet.md"


def parse(argv):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md and its plots from a whole signoff run.")
    parser.add_argument("--run", required=True,
                        help='the run that made the reports, e.g. "clean-clone CI run of 2026-12-24 on commit abc1234"')
    parser.add_argument("--run-id", help="short name of the run for table cells and plots (default: the commit in --run)")
    parser.add_argument("--config", action="append", help="configuration, once for each report (default: monoloop and core)")
    parser.add_argument("--reports", default=str(ROOT / "build" / "signoff"), help="folder that holds NAME/report.json")
    parser.add_argument("--waves", help="spec folder of the loop benches' runs (default: that of the first report)")
    parser.add_argument("--fv-bench", default="linearity", help="bench whose runs give the frequency points")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners of the plots")
    parser.add_argument("--model", help="folder with model_CORNER.json files (default: the run's spec/model if any)")
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    parser.add_argument("--template", default=str(TEMPLATE))
    parser.add_argument("--out", default=str(DOC))
    args = parser.parse_args(argv)
    args.config = args.config or list(CONFIGS)
    args.corners = [corner for corner in args.corners.split(",") if corner]
    if args.run_id is None:
        commit = re.search(r"\b[0-9a-f]{7,40}\b", args.run)
        args.run_id = commit[0] if commit else args.run
    return args


def main(argv=None):
    args = parse(argv)
    try:
        path = build(args)
    except DatasheetError as error:
        print(f"make_datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
