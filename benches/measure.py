"""Edge, frequency, linearity, settling and jitter figures from ngspice output."""

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A figure cannot be taken from what the simulation wrote."""


# WAVEFORMS

def read_wave(path):
    """Return (time, value) from a two-column wrdata file with a header line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing waveform {path}")
    rows = []
    with path.open() as handle:
        header = handle.readline().split()
        if len(header) < 2 or header[0] != "time":
            raise MeasureError(f"{path}: no 'time' header")
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: expected two columns")
            try:
                rows.append((float(fields[0]), float(fields[1])))
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
    if len(rows) < 3:
        raise MeasureError(f"{path}: too few samples")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return data[:, 0], data[:, 1]


def rising_edges(time, value, threshold):
    """Times where value crosses threshold upwards, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    below = value[:-1] < threshold
    above = value[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_edge_after(edges, start):
    """The first rising edge after start."""
    later = np.asarray(edges, dtype=float)
    later = later[later > start]
    if later.size == 0:
        raise MeasureError(f"no rising edge after {start:.3e} s")
    return float(later.min())


# FREQUENCY

def window_frequency(edges, start, min_cycles=20, halves_pct=0.05):
    """Mean frequency over the whole cycles after start.

    The window is every whole cycle after start, at least min_cycles of them.
    Its two halves must agree within halves_pct, else the loop has not settled.
    """
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= start]
    cycles = len(edges) - 1
    if cycles < min_cycles:
        raise MeasureError(f"{cycles} whole cycles after {start:g} s, need {min_cycles}")
    half = cycles // 2
    if cycles % 2:
        edges = edges[1:]
    first = half / (edges[half] - edges[0])
    second = half / (edges[-1] - edges[half])
    disagreement = abs(second / first - 1) * 100
    if disagreement > halves_pct:
        raise MeasureError(
            f"window halves differ by {disagreement:.3f} % (limit {halves_pct} %)")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def reference_frequency(vctrl, r_ohm, c_farad, vref=1.0):
    """The loop's defining law, f = Vctrl / (R C Vref)."""
    if r_ohm <= 0 or c_farad <= 0 or vref <= 0:
        raise MeasureError("R, C and Vref must be positive")
    return vctrl / (r_ohm * c_farad * vref)


def error_pct(frequency, reference):
    return (frequency / reference - 1) * 100


def worst_abs(values):
    """The entry of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick the worst from")
    return max(values, key=abs)


# LINEARITY

def nonlinearity_pct(control, frequency, span):
    """Largest deviation from the least-squares line, in % of span."""
    control = np.asarray(control, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if len(control) < 3 or len(control) != len(frequency):
        raise MeasureError("need at least three control points with one frequency each")
    if span <= 0:
        raise MeasureError("span must be positive")
    slope, offset = np.polyfit(control, frequency, 1)
    residual = frequency - (slope * control + offset)
    return float(np.max(np.abs(residual)) / span * 100)


# SETTLING

def cycle_frequencies(edges):
    """(end time, frequency) of every whole cycle."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise MeasureError("fewer than two edges")
    return edges[1:], 1 / np.diff(edges)


def settling(edges, enable, final_window, band_pct=1.0, min_cycles=10):
    """Settling time from enable, ringing and final frequency.

    The final frequency is the mean over the cycles that end in the last
    final_window seconds. The settling time runs from enable to the end of the
    last cycle outside band_pct of it. Ringing is the peak-to-peak of the
    cycle frequencies over the same window, in % of the final frequency.
    The window holds 15 cycles at the slow corner's 1.56 MHz, so at least
    min_cycles = 10 are asked for.
    """
    ends, frequency = cycle_frequencies(edges)
    window = ends >= ends[-1] - final_window
    if np.count_nonzero(window) < min_cycles:
        raise MeasureError("final window holds too few cycles")
    final = float(1 / np.mean(1 / frequency[window]))
    outside = np.abs(frequency / final - 1) * 100 > band_pct
    if outside[-1]:
        raise MeasureError("the last cycle is still outside the band")
    if np.any(outside):
        settle = ends[np.nonzero(outside)[0][-1]] - enable
    else:
        settle = ends[0] - enable
    tail = frequency[window]
    ring = (tail.max() - tail.min()) / final * 100
    return float(settle), float(ring), final


# JITTER

def period_jitter_pct(threshold_noise_v, slew_v_per_s, current_noise_a2hz,
                      capacitance, period):
    """Period jitter of a relaxation oscillator, in % of its period.

    Each period holds two threshold crossings. A crossing moves by the
    comparator's input noise over the ramp slope, and by the charge that the
    tail current noise adds over the half period ramp, seen on the timing
    capacitor. Both are independent, so variances add.
    """
    if min(slew_v_per_s, capacitance, period) <= 0:
        raise MeasureError("slew, capacitance and period must be positive")
    if threshold_noise_v < 0 or current_noise_a2hz < 0:
        raise MeasureError("noise cannot be negative")
    threshold_var = (threshold_noise_v / slew_v_per_s) ** 2
    ramp_charge_var = current_noise_a2hz / 2 * (period / 2)
    ramp_var = ramp_charge_var / (capacitance * slew_v_per_s) ** 2
    sigma = math.sqrt(2 * (threshold_var + ramp_var))
    return sigma / period * 100


# RUN MANIFEST

_FIELD = re.compile(r"^([a-z_]+)=(\S+)$")


def read_runs(path):
    """Rows of key=value words, one run a line, as written by a deck."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing run list {path}")
    runs = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        row = {}
        for word in words:
            match = _FIELD.match(word)
            if not match:
                raise MeasureError(f"{path}:{number}: cannot read '{word}'")
            key, text = match.groups()
            try:
                row[key] = float(text) if key != "tag" else text
            except ValueError:
                raise MeasureError(f"{path}:{number}: '{text}' is no number") from None
        if "tag" not in row:
            raise MeasureError(f"{path}:{number}: no tag")
        runs.append(row)
    if not runs:
        raise MeasureError(f"{path}: no runs")
    return runs


# SEQUENCES

def read_waves(path):
    """Every column of a wrdata file with one time column, by its header name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing waveform {path}")
    with path.open() as handle:
        names = handle.readline().split()
        if len(names) < 2 or names[0] != "time":
            raise MeasureError(f"{path}: no 'time' header")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 3 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: expected {len(names)} columns and three rows at least")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


def falling_edges(time, value, threshold):
    """Times where value crosses threshold downwards, linearly interpolated."""
    return rising_edges(time, -np.asarray(value, dtype=float), -threshold)


def high_pulses(rises, falls):
    """(rise, fall) of every high pulse that ends, in time order."""
    falls = np.asarray(falls, dtype=float)
    pulses = []
    for rise in np.asarray(rises, dtype=float):
        later = falls[falls > rise]
        if later.size:
            pulses.append((float(rise), float(later.min())))
    return pulses


def source_pulse(pulse, pad_rises, pad_falls, window):
    """The clk_pad high pulse that a clk_out pulse passes, found by its rise.

    The clk_pad rise must come no more than window before the clk_out rise,
    else the clk_out pulse has no source and the pair is refused.
    """
    pad_rises = np.asarray(pad_rises, dtype=float)
    pad_falls = np.asarray(pad_falls, dtype=float)
    earlier = pad_rises[pad_rises <= pulse[0]]
    if earlier.size == 0 or pulse[0] - earlier.max() > window:
        raise MeasureError(f"clk_out rose at {pulse[0]:.4e} s with no clk_pad rise before it")
    rise = float(earlier.max())
    later = pad_falls[pad_falls > rise]
    if later.size == 0:
        raise MeasureError(f"clk_pad rose at {rise:.4e} s and never fell")
    return rise, float(later.min())


def gated_pulses(waves, vdd, start):
    """clk_out high pulses that end after start, against the clk_pad pulses they pass.

    Returns the period of clk_pad, the high time of each clk_out pulse in % of
    its clk_pad pulse, and the low time between each two in % of the clk_pad low
    time before the second.
    """
    time = waves["time"]
    half = vdd / 2
    pad_rises = rising_edges(time, waves["v(xdut.clk_pad)"], half)
    pad_falls = falling_edges(time, waves["v(xdut.clk_pad)"], half)
    if len(pad_rises) < 3:
        raise MeasureError("clk_pad has fewer than three rising edges")
    period = float(np.median(np.diff(pad_rises)))
    pulses = high_pulses(rising_edges(time, waves["v(clock)"], half),
                         falling_edges(time, waves["v(clock)"], half))
    pulses = [pulse for pulse in pulses if pulse[1] > start]
    sources = [source_pulse(pulse, pad_rises, pad_falls, period / 2) for pulse in pulses]
    high_pct = [(fall - rise) / (pad_fall - pad_rise) * 100
                for (rise, fall), (pad_rise, pad_fall) in zip(pulses, sources)]
    low_pct = []
    for (_, fall), (rise, _), (pad_rise, _) in zip(pulses, pulses[1:], sources[1:]):
        pad_low = pad_rise - pad_falls[pad_falls < pad_rise].max()
        low_pct.append((rise - fall) / pad_low * 100)
    return period, high_pct, low_pct


def runt_count(time, value, vdd):
    """Rising swings that pass 10 % of vdd but not 90 %."""
    return len(rising_edges(time, value, 0.1 * vdd)) - len(rising_edges(time, value, 0.9 * vdd))


def disable_run(waves, vdd):
    """What clk_out and run did after the one fall of en in a run."""
    time = waves["time"]
    half = vdd / 2
    en_falls = falling_edges(time, waves["v(en)"], half)
    if len(en_falls) != 1:
        raise MeasureError(f"en fell {len(en_falls)} times, expected once")
    en_fall = float(en_falls[0])

    out_rises = rising_edges(time, waves["v(clock)"], half)
    if not np.any(out_rises < en_fall):
        raise MeasureError("clk_out had not opened when en fell")
    _, high_pct, low_pct = gated_pulses(waves, vdd, en_fall)
    if not high_pct:
        raise MeasureError("no clk_out pulse at or after the fall of en")

    pad_rises = rising_edges(time, waves["v(xdut.clk_pad)"], half)
    phase = cycle_phase(pad_rises, en_fall)

    run_falls = falling_edges(time, waves["v(xdut.run)"], half)
    run_falls = run_falls[run_falls > en_fall]
    out_falls = falling_edges(time, waves["v(clock)"], half)
    last_out_fall = float(out_falls.max()) if out_falls.size else -1.0
    run_fell = (len(run_falls) == 1 and waves["v(xdut.run)"][-1] < 0.1 * vdd
                and run_falls[0] > last_out_fall)
    ended_low = (waves["v(clock)"][-1] < 0.1 * vdd and out_rises.max() < last_out_fall
                 and runt_count(time, waves["v(clock)"], vdd) == 0)
    return {"en_fall": en_fall,
            "phase": float(phase),
            "pulses": int(np.count_nonzero(out_rises > en_fall)),
            "high_pct": high_pct,
            "low_pct": low_pct,
            "run_fall": float(run_falls[0]) if len(run_falls) else None,
            "stopped": bool(run_fell and ended_low)}


def cycle_phase(pad_rises, at):
    """Phase of a time within the clk_pad cycle that holds it, which is still speeding up."""
    pad_rises = np.asarray(pad_rises, dtype=float)
    before, after = pad_rises[pad_rises <= at], pad_rises[pad_rises > at]
    if before.size == 0 or after.size == 0:
        raise MeasureError(f"{at:.5e} s is outside the clk_pad cycles")
    return float((at - before.max()) / (after.min() - before.max()))


def planned_phases(waves, vdd, planned, own, en_fall, slack=2e-9):
    """Phases of every planned fall of en, on the clk_pad of the run that fell at own.

    The runs are the same circuit up to their own fall, so one run's clk_pad shows
    where each planned fall lands. Each planned time is moved by the delay from
    the run's own planned fall to its measured en_fall, which must be within slack.
    """
    delay = en_fall - own
    if abs(delay) >= slack:
        raise MeasureError(f"en fell {delay * 1e9:.3f} ns after its planned time")
    pad_rises = rising_edges(waves["time"], waves["v(xdut.clk_pad)"], vdd / 2)
    return [cycle_phase(pad_rises, at + delay) for at in planned]


def largest_phase_gap(phases):
    """Largest step between sampled phases around the cycle, in cycles."""
    phases = np.sort(np.mod(np.asarray(phases, dtype=float), 1.0))
    if phases.size == 0:
        raise MeasureError("no phases")
    steps = np.diff(np.concatenate([phases, phases[:1] + 1]))
    return float(steps.max())


def powerup_run(waves, vdd, ramp_end):
    """Start-up sequence from a supply ramp with en tied high."""
    time = waves["time"]
    half = vdd / 2
    por_rises = rising_edges(time, waves["v(xdut.por_n)"], half)
    if por_rises.size == 0:
        raise MeasureError("por_n never rose")
    por_rise = float(por_rises[0])
    run_rises = rising_edges(time, waves["v(xdut.run)"], half)
    if run_rises.size == 0:
        raise MeasureError("run never rose")
    run_rise = float(run_rises[0])
    out_rises = rising_edges(time, waves["v(clock)"], half)
    if out_rises.size == 0:
        raise MeasureError("clk_out never opened")
    first_out = float(out_rises[0])

    pad_rises = rising_edges(time, waves["v(xdut.clk_pad)"], half)
    passed = pad_rises[(pad_rises > run_rise) & (pad_rises <= first_out)]
    period, high_pct, _ = gated_pulses(waves, vdd, first_out)
    if len(high_pct) < 3:
        raise MeasureError(f"{len(high_pct)} whole clk_out pulses, need 3")

    # Below about 0.7 V of supply no cell holds a level, so run is also read
    # alone where the supply has passed half its final value.
    before_por = time < por_rise
    powered = before_por & (waves["v(vdd)"] >= half)
    if not np.any(powered):
        raise MeasureError("por_n rose before the supply reached half its final value")
    before_run = time < run_rise
    return {"run_early_pct": float(waves["v(xdut.run)"][before_por].max() / vdd * 100),
            "run_powered_pct": float(waves["v(xdut.run)"][powered].max() / vdd * 100),
            "run_delay_ns": (run_rise - por_rise) * 1e9,
            "first_edge_us": (first_out - ramp_end) * 1e6,
            "open_edges": int(passed.size),
            "ready_pct": float(waves["v(ready)"].max() / vdd * 100),
            "clk_out_early_pct": float(waves["v(clock)"][before_run].max() / vdd * 100),
            "min_pulse_pct": float(min(high_pct))}
