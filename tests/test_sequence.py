import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import post  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
PERIOD = 100e-9
EDGE = 1e-9
STEP = 0.5e-9


def levels(time, changes, start=0.0):
    """A logic wave that starts at start and moves to each (time, level) in a 1 ns ramp."""
    points_t, points_v = [0.0], [start * VDD]
    for at, level in changes:
        points_t += [at - EDGE / 2, at + EDGE / 2]
        points_v += [points_v[-1], level * VDD]
    return np.interp(time, points_t, points_v)


def clock_changes(begin, end, delay=0.0):
    """Rising edges at begin + k PERIOD until end, 50 % duty."""
    changes = []
    for rise in np.arange(begin, end, PERIOD):
        changes += [(rise + delay, 1), (rise + PERIOD / 2 + delay, 0)]
    return changes


def disable_waves(en_fall=3.03e-6, last_pulses=3, cut=None, run_falls=True, end_high=False):
    """A run that opens clk_out at 2.9 us and passes last_pulses edges after en falls."""
    time = np.arange(0, en_fall + 0.7e-6, STEP)
    pad_start, open_at = 2.1e-6, 2.9e-6
    last_rise = pad_start + PERIOD * np.ceil((en_fall - pad_start) / PERIOD) \
        + (last_pulses - 1) * PERIOD
    stop_at = last_rise + 0.75 * PERIOD
    pad = clock_changes(pad_start, stop_at)
    out = clock_changes(open_at, last_rise + PERIOD / 4, delay=0.4e-9)
    if cut is not None:
        out[-1] = (out[-1][0] - cut * PERIOD / 2, 0)
    if end_high:
        out = out[:-1]
    run = [(0.5e-6, 1)] + ([(stop_at, 0)] if run_falls else [])
    return {"time": time,
            "v(clock)": levels(time, out),
            "v(xdut.clk_pad)": levels(time, pad),
            "v(xdut.run)": levels(time, run),
            "v(en)": levels(time, [(0.5e-6, 1), (en_fall, 0)])}


# DISABLE

def test_disable_known_answer():
    result = measure.disable_run(disable_waves(), VDD)
    assert result["pulses"] == 3
    assert result["stopped"]
    assert result["phase"] == pytest.approx(0.3, abs=0.01)
    assert min(result["high_pct"]) == pytest.approx(100, abs=0.5)
    assert min(result["low_pct"]) == pytest.approx(100, abs=0.5)


def test_disable_reads_a_cut_pulse():
    result = measure.disable_run(disable_waves(cut=0.5), VDD)
    assert min(result["high_pct"]) == pytest.approx(50, abs=1)


def test_disable_counts_pulses():
    assert measure.disable_run(disable_waves(last_pulses=4), VDD)["pulses"] == 4


def test_disable_fails_a_run_that_stays_up():
    assert not measure.disable_run(disable_waves(run_falls=False), VDD)["stopped"]
    assert not measure.disable_run(disable_waves(end_high=True), VDD)["stopped"]


def test_disable_refuses_a_rising_en():
    waves = disable_waves()
    waves["v(en)"] = VDD - waves["v(en)"]
    with pytest.raises(MeasureError):
        measure.disable_run(waves, VDD)


def test_disable_refuses_a_clock_that_never_opened():
    waves = disable_waves()
    waves["v(clock)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        measure.disable_run(waves, VDD)


def test_disable_refuses_a_missing_column():
    waves = disable_waves()
    del waves["v(xdut.run)"]
    with pytest.raises(KeyError):
        measure.disable_run(waves, VDD)


def test_phase_gap():
    assert measure.largest_phase_gap(np.arange(8) / 8) == pytest.approx(0.125)
    assert measure.largest_phase_gap([0.1, 0.2]) == pytest.approx(0.9)
    with pytest.raises(MeasureError):
        measure.largest_phase_gap([])


def test_planned_phases_on_one_clock():
    waves = disable_waves()
    planned = [3.03e-6 + k * PERIOD / 8 for k in range(8)]
    phases = measure.planned_phases(waves, VDD, planned, planned[0], 3.03e-6)
    assert phases == pytest.approx([(0.3 + k / 8) % 1 for k in range(8)], abs=0.01)
    assert measure.largest_phase_gap(phases) == pytest.approx(0.125, abs=0.01)


def test_planned_phases_follow_the_delay_of_en():
    waves = disable_waves()
    phases = measure.planned_phases(waves, VDD, [3.029e-6, 3.079e-6], 3.029e-6, 3.03e-6)
    assert phases == pytest.approx([0.3, 0.8], abs=0.01)


def test_planned_phases_refuse_a_fall_off_the_clock():
    waves = disable_waves()
    with pytest.raises(MeasureError):
        measure.planned_phases(waves, VDD, [3.03e-6, 3.5e-6], 3.03e-6, 3.03e-6)
    with pytest.raises(MeasureError):
        measure.planned_phases(waves, VDD, [3.0e-6], 3.0e-6, 3.03e-6)


# FILES

def write_waves(path, waves):
    names = list(waves)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(waves[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def disable_folder(folder, k, first_fall=3.03e-6):
    """A run folder as the deck writes it, en falling at the k-th of eight planned times."""
    folder.mkdir()
    fall = first_fall + k * PERIOD / 8
    write_waves(folder / f"wave_p{k}.txt", disable_waves(en_fall=fall))
    (folder / "runs.txt").write_text(
        f"tag=p{k} vdd={VDD} enable=5e-07 en_fall={fall} "
        f"first_fall={first_fall} fall_step={PERIOD / 8} phases=8\n")
    return measure.read_runs(folder / "runs.txt")


def test_disable_figures_from_files(tmp_path):
    for k in range(8):
        folder = tmp_path / f"p{k}"
        figures = post.disable(folder, disable_folder(folder, k))
        assert figures["pulses_min"] == figures["pulses_max"] == 3
        assert figures["stopped"] == 1
        assert figures["min_pulse_pct"] == pytest.approx(100, abs=1)
        assert figures["min_gap_pct"] == pytest.approx(100, abs=1)
        assert figures["phase_gap_pct"] == pytest.approx(12.5, abs=1)


def test_disable_takes_one_run_a_folder(tmp_path):
    runs = disable_folder(tmp_path / "p0", 0)
    with pytest.raises(MeasureError):
        post.disable(tmp_path / "p0", runs + runs)


# CONTROL AT 0 V

def vctrl_zero_folder(folder, waves, en_fall=3.03e-6):
    folder.mkdir()
    write_waves(folder / "wave_v0.txt", waves)
    (folder / "runs.txt").write_text(f"tag=v0 vdd={VDD} enable=5e-07 en_fall={en_fall}\n")
    return measure.read_runs(folder / "runs.txt")


def test_vctrl_zero_known_answer(tmp_path):
    figures = post.vctrl_zero(tmp_path / "v0", vctrl_zero_folder(tmp_path / "v0", disable_waves()))
    # clk_pad runs from 2.1 us, so 10 rising edges fall in the 3 us before en at 3.03 us
    assert figures["pad_edges_before"] == 10
    assert figures["pulses"] == 3
    assert figures["stopped"] == 1
    assert figures["run_fall_us"] == pytest.approx(0.345, abs=0.002)


def test_vctrl_zero_fails_a_stopped_core(tmp_path):
    # the core stopped high at 2.45 us with the gate open: clk_out stays high, run stays up
    waves = disable_waves(run_falls=False)
    stopped = waves["time"] > 2.45e-6
    waves["v(xdut.clk_pad)"][stopped] = VDD
    waves["v(clock)"][stopped] = VDD
    with pytest.raises(MeasureError):
        post.vctrl_zero(tmp_path / "v0", vctrl_zero_folder(tmp_path / "v0", waves))


def test_vctrl_zero_fails_a_run_that_stays_up(tmp_path):
    runs = vctrl_zero_folder(tmp_path / "v0", disable_waves(run_falls=False))
    with pytest.raises(MeasureError):
        post.vctrl_zero(tmp_path / "v0", runs)


def test_missing_wave_fails(tmp_path):
    (tmp_path / "runs.txt").write_text("tag=powerup vdd=1.8 ramp_start=1e-6 ramp_end=1.1e-5\n")
    with pytest.raises(MeasureError):
        post.powerup(tmp_path, measure.read_runs(tmp_path / "runs.txt"))


# POWER-UP

def powerup_waves(run_early=0.0, ready_high=False):
    time = np.arange(0, 20e-6, STEP)
    vdd = np.interp(time, [0, 1e-6, 11e-6], [0, 0, VDD])
    por, run_at, pad_start = 15.8e-6, 15.801e-6, 17.4e-6
    open_at = pad_start + 8 * PERIOD
    run = levels(time, [(run_at, 1)])
    run[(time > 5e-6) & (time < 6e-6)] = run_early * VDD
    return {"time": time,
            "v(vdd)": vdd,
            "v(clock)": levels(time, clock_changes(open_at, 19.85e-6, delay=0.4e-9)),
            "v(ready)": levels(time, [(18e-6, 1)] if ready_high else []),
            "v(xdut.clk_pad)": levels(time, clock_changes(pad_start, 19.9e-6)),
            "v(xdut.run)": run,
            "v(xdut.por_n)": levels(time, [(por, 1)])}


def test_powerup_known_answer():
    figures = measure.powerup_run(powerup_waves(), VDD, 11e-6)
    assert figures["run_early_pct"] < 1
    assert figures["run_delay_ns"] == pytest.approx(1, abs=0.01)
    assert figures["first_edge_us"] == pytest.approx(7.2, abs=0.01)
    assert figures["open_edges"] == 9
    assert figures["ready_pct"] < 1
    assert figures["min_pulse_pct"] == pytest.approx(100, abs=0.5)


def test_powerup_reads_early_run_and_ready():
    figures = measure.powerup_run(powerup_waves(run_early=0.3, ready_high=True), VDD, 11e-6)
    assert figures["run_early_pct"] == pytest.approx(30)
    assert figures["run_powered_pct"] < 1
    assert figures["ready_pct"] == pytest.approx(100)


def test_powerup_reads_run_on_a_powered_supply():
    waves = powerup_waves()
    waves["v(xdut.run)"][(waves["time"] > 12e-6) & (waves["time"] < 13e-6)] = 0.5 * VDD
    assert measure.powerup_run(waves, VDD, 11e-6)["run_powered_pct"] == pytest.approx(50)


def test_powerup_refuses_a_por_that_never_rose():
    waves = powerup_waves()
    waves["v(xdut.por_n)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        measure.powerup_run(waves, VDD, 11e-6)
