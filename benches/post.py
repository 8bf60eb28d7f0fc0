"""Figures of the loop benches, from the runs that their decks wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

SPAN_HZ = 8e6            # 2 to 10 MHz
SETTLE_WINDOW = 10e-6
FLOOR_WINDOW = 5e-6       # clk_pad edges counted before en falls with the control at 0 V


def edges_of(folder, run):
    time, value = measure.read_wave(Path(folder) / f"wave_{run['tag']}.txt")
    return measure.rising_edges(time, value, run["vdd"] / 2)


def window_start(run):
    """Enable plus the wait that the deck gave this run before its window."""
    if run.get("wait", 0) <= 0:
        raise MeasureError(f"run {run['tag']} has no wait before its window")
    return run["enable"] + run["wait"]


def locked_frequency(folder, run):
    return measure.window_frequency(edges_of(folder, run), window_start(run))


def reference(run):
    return measure.reference_frequency(run["vctrl"], run["r_ohm"], run["c_f"])


def need(runs, count, what):
    if len(runs) != count:
        raise MeasureError(f"expected {count} runs for {what}, found {len(runs)}")


# FIGURES

def accuracy(folder, runs):
    errors = {}
    for run in runs:
        errors[run["tag"]] = measure.error_pct(locked_frequency(folder, run), reference(run))
    figures = {f"error_{tag}_pct": value for tag, value in errors.items()}
    figures["error_pct"] = abs(measure.worst_abs(errors.values()))
    return figures


def function(folder, runs):
    """Locked frequency on clk_out, and the time from enable to its first edge."""
    need(runs, 1, "function")
    run = runs[0]
    frequency = locked_frequency(folder, run)
    first = measure.first_edge_after(edges_of(folder, run), run["enable"])
    return {"f_mhz": frequency / 1e6,
            "error_pct": abs(measure.error_pct(frequency, reference(run))),
            "first_edge_us": (first - run["enable"]) * 1e6}


def linearity(folder, runs):
    need(runs, 5, "linearity")
    control = [run["vctrl"] for run in runs]
    frequency = [locked_frequency(folder, run) for run in runs]
    figures = {f"f_{run['tag']}_mhz": f / 1e6 for run, f in zip(runs, frequency)}
    figures["nonlinearity_pct"] = measure.nonlinearity_pct(control, frequency, SPAN_HZ)
    return figures


def mismatch(folder, runs):
    need(runs, 1, "mismatch")
    return {"f_mhz": locked_frequency(folder, runs[0]) / 1e6}


def tempco(folder, runs):
    """Largest change of f*R*C from its 27 C value, at each control voltage."""
    product = {}
    for run in runs:
        f = locked_frequency(folder, run)
        # the deck's probe reads the simulated temperature back as a float
        product[(run["vctrl"], round(run["temp"], 1))] = f * run["r_ohm"] * run["c_f"]
    drifts = {}
    for (vctrl, temp), value in product.items():
        if temp == 27:
            continue
        if (vctrl, 27.0) not in product:
            raise MeasureError(f"no 27 C run at Vctrl = {vctrl}")
        drifts[(vctrl, temp)] = (value / product[(vctrl, 27.0)] - 1) * 100
    if not drifts:
        raise MeasureError("no runs away from 27 C")
    figures = {f"drift_{vctrl:g}v_{temp:g}c_pct".replace(".", "p"): value
               for (vctrl, temp), value in drifts.items()}
    figures["drift_pct"] = abs(measure.worst_abs(drifts.values()))
    return figures


def supply(folder, runs):
    """Frequency change between the lowest and highest supply, at each control voltage."""
    frequency = {}
    for run in runs:
        frequency.setdefault(run["vctrl"], {})[run["vdd"]] = locked_frequency(folder, run)
    shifts = {}
    for vctrl, by_supply in frequency.items():
        if len(by_supply) != 2:
            raise MeasureError(f"Vctrl = {vctrl} needs two supplies, has {len(by_supply)}")
        low, high = sorted(by_supply)
        shifts[vctrl] = (by_supply[high] / by_supply[low] - 1) * 100
    figures = {f"shift_{vctrl:g}v_pct".replace(".", "p"): value for vctrl, value in shifts.items()}
    figures["shift_pct"] = abs(measure.worst_abs(shifts.values()))
    return figures


def settle(folder, runs):
    times, rings = [], []
    figures = {}
    for run in runs:
        result = measure.settling(edges_of(folder, run), run["enable"], SETTLE_WINDOW)
        settle_time, ring, final = result
        times.append(settle_time)
        rings.append(ring)
        figures[f"settle_{run['tag']}_us"] = settle_time * 1e6
    figures["settle_us"] = max(times) * 1e6
    figures["ring_pct"] = max(rings)
    return figures


def startup(folder, runs):
    """1 when every start locks within 1 % of the others and of the defining law."""
    need(runs, 2, "startup")
    locked = 1
    frequencies = []
    for run in runs:
        try:
            edges = edges_of(folder, run)
            settle_time, ring, final = measure.settling(
                edges, run["enable"], SETTLE_WINDOW)
            frequency = measure.window_frequency(edges, window_start(run))
        except MeasureError as error:
            print(f"# start {run['tag']} did not lock: {error}")
            locked = 0
            continue
        frequencies.append(frequency)
        if abs(measure.error_pct(frequency, reference(run))) > 1.5:
            print(f"# start {run['tag']} locked away from the defining law")
            locked = 0
    if len(frequencies) == 2 and abs(frequencies[0] / frequencies[1] - 1) * 100 > 1.0:
        print("# the two starts locked more than 1 % apart")
        locked = 0
    return {"locked": locked}


def disable(folder, runs):
    """clk_out pulses after en falls at one of eight phases of clk_pad, and the phases of all eight."""
    need(runs, 1, "disable")
    run = runs[0]
    waves = measure.read_waves(Path(folder) / f"wave_{run['tag']}.txt")
    result = measure.disable_run(waves, run["vdd"])
    if len(result["low_pct"]) == 0:
        raise MeasureError("no clk_out low gap after the fall of en")
    planned = [run["first_fall"] + k * run["fall_step"] for k in range(round(run["phases"]))]
    phases = measure.planned_phases(waves, run["vdd"], planned, run["en_fall"], result["en_fall"])
    print(f"# {run['tag']}: phase {result['phase']:.3f}, {result['pulses']} pulses, "
          f"high {min(result['high_pct']):.1f} %, low {min(result['low_pct']):.1f} %, "
          f"stopped {int(result['stopped'])}")
    print("# planned phases " + " ".join(f"{phase:.3f}" for phase in phases))
    return {"min_pulse_pct": min(result["high_pct"]),
            "min_gap_pct": min(result["low_pct"]),
            "pulses_min": result["pulses"],
            "pulses_max": result["pulses"],
            "stopped": int(result["stopped"]),
            "phase_gap_pct": measure.largest_phase_gap(phases) * 100}


def vctrl_zero(folder, runs):
    """Disable with the control input at 0 V: the core still running at its floor, then the way down."""
    need(runs, 1, "vctrl_zero")
    run = runs[0]
    waves = measure.read_waves(Path(folder) / f"wave_{run['tag']}.txt")
    result = measure.disable_run(waves, run["vdd"])
    pad_rises = measure.rising_edges(waves["time"], waves["v(xdut.clk_pad)"], run["vdd"] / 2)
    before = pad_rises[(pad_rises > result["en_fall"] - FLOOR_WINDOW) & (pad_rises <= result["en_fall"])]
    if result["run_fall"] is None:
        raise MeasureError("run did not fall once after en fell")
    print(f"# {len(before)} clk_pad edges in the {FLOOR_WINDOW * 1e6:g} us before en fell, "
          f"{result['pulses']} clk_out pulses after it, run fell "
          f"{(result['run_fall'] - result['en_fall']) * 1e6:.3f} us after it")
    return {"pad_edges_before": len(before),
            "pulses": result["pulses"],
            "min_pulse_pct": min(result["high_pct"]),
            "stopped": int(result["stopped"]),
            "run_fall_us": (result["run_fall"] - result["en_fall"]) * 1e6}


def powerup(folder, runs):
    """Reset, release and clock opening from a supply ramp with en high."""
    need(runs, 1, "powerup")
    run = runs[0]
    waves = measure.read_waves(Path(folder) / f"wave_{run['tag']}.txt")
    return measure.powerup_run(waves, run["vdd"], run["ramp_end"])


FIGURES = {
    "accuracy": accuracy,
    "function": function,
    "linearity": linearity,
    "mismatch": mismatch,
    "tempco": tempco,
    "supply": supply,
    "settle": settle,
    "startup": startup,
    "disable": disable,
    "powerup": powerup,
    "vctrl_zero": vctrl_zero,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in FIGURES:
        print(f"usage: post.py {{{','.join(FIGURES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        runs = measure.read_runs(folder / "runs.txt")
        figures = FIGURES[argv[1]](folder, runs)
    except MeasureError as error:
        print(f"post.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
