#!/usr/bin/env python3
"""Linearity and temperature sweeps of the loop model from the parameter files of a model run."""

import argparse
import shlex
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import loop  # noqa: E402

CORNERS = ("tt", "slow", "fast")
CONTROLS = np.linspace(0.2, 1.0, 41)
TEMPERATURES = np.arange(0, 86, 5)
TEMPERATURE_CONTROLS = (0.2, 0.6, 1.0)
SPAN_HZ = 8e6


def find_parameters(folder, corner):
    """The one model_CORNER.json under folder."""
    found = sorted(Path(folder).rglob(f"model_{corner}.json"))
    if not found:
        raise loop.ParameterError(f"missing parameter file model_{corner}.json under {folder}")
    if len(found) > 1:
        listed = ", ".join(str(path) for path in found)
        raise loop.ParameterError(f"more than one model_{corner}.json under {folder}: {listed}")
    return loop.read_parameters(found[0], corner), found[0]


# SWEEPS

def linearity(parameters):
    """Model frequency over 41 control points, its error against the law and its line residual."""
    f = np.array([loop.predict(parameters, vctrl)["f_hz"] for vctrl in CONTROLS])
    ideal = CONTROLS / (parameters["r_ohm"] * parameters["c_f"] * parameters["vref"])
    slope, offset = np.polyfit(CONTROLS, f, 1)
    residual_pct = (f - (slope * CONTROLS + offset)) / SPAN_HZ * 100
    return {"f_hz": f, "error_pct": (f / ideal - 1) * 100, "residual_pct": residual_pct}


def temperature(parameters):
    """Drift of f R C from its 27 C value, with R and C from the replicas at each temperature."""
    reference = {}
    for vctrl in TEMPERATURE_CONTROLS:
        r, c_f, c_int = loop.replicas_at(parameters, 27.0)
        reference[vctrl] = loop.predict(parameters, vctrl, r, c_f, c_int)["f_hz"] * r * c_f
    drift = {vctrl: [] for vctrl in TEMPERATURE_CONTROLS}
    for temp_c in TEMPERATURES:
        r, c_f, c_int = loop.replicas_at(parameters, float(temp_c))
        for vctrl in TEMPERATURE_CONTROLS:
            product = loop.predict(parameters, vctrl, r, c_f, c_int)["f_hz"] * r * c_f
            drift[vctrl].append((product / reference[vctrl] - 1) * 100)
    return {vctrl: np.array(values) for vctrl, values in drift.items()}


# OUTPUTS

def plot(results, doc):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 3), dpi=90)
    for corner, result in results.items():
        axes[0].plot(CONTROLS, result["linearity"]["error_pct"], label=corner)
        axes[1].plot(CONTROLS, result["linearity"]["residual_pct"], label=corner)
    axes[0].set(xlabel="Vctrl (V)", ylabel="f / (Vctrl/(R C Vref)) - 1 (%)")
    axes[1].set(xlabel="Vctrl (V)", ylabel="residual from line (% of 8 MHz)")
    for axis in axes:
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(doc / "model_linearity.png")
    plt.close(figure)

    figure, axes = plt.subplots(1, len(results), figsize=(8, 2.8), dpi=90, sharey=True)
    for axis, (corner, result) in zip(np.atleast_1d(axes), results.items()):
        for vctrl, values in result["temperature"].items():
            axis.plot(TEMPERATURES, values, label=f"{vctrl:.1f} V")
        axis.set(title=corner, xlabel="temperature (C)")
        axis.grid(alpha=0.3)
    np.atleast_1d(axes)[0].set_ylabel("f R C drift from 27 C (%)")
    np.atleast_1d(axes)[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(doc / "model_temperature.png")
    plt.close(figure)


def report(results, sources, command):
    lines = [
        "# Model sweeps",
        "",
        "The loop model was swept over the full control range (41 points from 0.2 to 1.0 V) and over "
        "temperature (0 to 85 C in 5 C steps) at each process corner. The op-amp, charge and tuning "
        "parameters stay at the values of the corner's own block runs, and R, C_F and C_int follow "
        "their replicas, which the model bench runs at every temperature of the sweep. The figures "
        "come from the model, not from the transistors.",
        "",
        "Only R, C_F and C_int follow temperature here, so the drift figures hold the ratio terms "
        "(source resistance, injected charge and GBW term against R and C) and say nothing about the "
        "op-amp or the switches over temperature. The tempco bench covers those on transistors.",
        "",
        "Made by:",
        "",
        f"    {command}",
        "",
        "| Corner | Parameters | Source |",
        "|---|---|---|",
    ]
    for corner, (path, source) in sources.items():
        lines.append(f"| {corner} | {path} | {source} |")

    lines += ["", "## Linearity", "",
              "| Corner | Error against the law, least (%) | greatest (%) | Nonlinearity (% of 8 MHz) |",
              "|---|---|---|---|"]
    for corner, result in results.items():
        error = result["linearity"]["error_pct"]
        residual = result["linearity"]["residual_pct"]
        lines.append(f"| {corner} | {error.min():.3f} | {error.max():.3f} | {np.abs(residual).max():.4f} |")

    lines += ["", "## Temperature", "",
              "| Corner | Vctrl (V) | Drift at 0 C (%) | Drift at 85 C (%) | Worst over 0 to 85 C (%) |",
              "|---|---|---|---|---|"]
    for corner, result in results.items():
        for vctrl, values in result["temperature"].items():
            worst = values[np.argmax(np.abs(values))]
            lines.append(f"| {corner} | {vctrl:.1f} | {values[0]:.4f} | {values[-1]:.4f} | {worst:.4f} |")

    lines += ["", "Plots: doc/model_linearity.png and doc/model_temperature.png.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder that holds one model_CORNER.json for each corner")
    parser.add_argument("--doc", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    doc = Path(args.doc)

    results, sources = {}, {}
    try:
        for corner in CORNERS:
            parameters, path = find_parameters(args.folder, corner)
            results[corner] = {"linearity": linearity(parameters),
                               "temperature": temperature(parameters)}
            try:
                shown = path.resolve().relative_to(ROOT)
            except ValueError:
                shown = path
            sources[corner] = (shown, parameters["source"])
    except loop.ParameterError as error:
        print(f"model sweep: {error}", file=sys.stderr)
        return 1

    plot(results, doc)
    command = "python3 model/sweep.py " + " ".join(shlex.quote(word) for word in (argv or sys.argv[1:]))
    (doc / "notes").mkdir(parents=True, exist_ok=True)
    (doc / "notes" / "model-sweep.md").write_text(report(results, sources, command))
    for corner, result in results.items():
        print(f"{corner}: nonlinearity {np.abs(result['linearity']['residual_pct']).max():.4f} % of span, "
              f"worst drift {max(np.abs(v).max() for v in result['temperature'].values()):.4f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
