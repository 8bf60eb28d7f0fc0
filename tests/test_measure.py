import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def square(frequency, duty, stop, step=1e-10, rise=1e-9, vdd=1.8):
    """A trapezoidal clock whose rising edges cross vdd/2 at k/frequency."""
    time = np.arange(0, stop, step)
    phase = (time * frequency + rise * frequency / 2) % 1
    high = duty
    ramp = rise * frequency
    value = np.where(phase < ramp, phase / ramp,
                     np.where(phase < high, 1.0,
                              np.where(phase < high + ramp, 1 - (phase - high) / ramp, 0.0)))
    return time, value * vdd


def write_wave(path, time, value):
    with open(path, "w") as handle:
        handle.write(" time            v(clk_pad)\n")
        for t, v in zip(time, value):
            handle.write(f" {t:.9e} {v:.6e}\n")


# EDGES

def test_first_edge_after_picks_the_next_edge():
    edges = [1e-6, 2e-6, 3e-6]
    assert measure.first_edge_after(edges, 1.5e-6) == 2e-6
    assert measure.first_edge_after(edges, 0.0) == 1e-6
    assert measure.first_edge_after(list(reversed(edges)), 0.5e-6) == 1e-6


def test_first_edge_after_fails_without_an_edge():
    with pytest.raises(MeasureError):
        measure.first_edge_after([1e-6, 2e-6], 2e-6)
    with pytest.raises(MeasureError):
        measure.first_edge_after([], 0.0)

def test_rising_edges_are_the_rising_ones():
    time, value = square(5e6, 0.3, 2e-6)
    edges = measure.rising_edges(time, value, 0.9)
    # the clock starts half-way up its first edge, so that one is not counted
    assert len(edges) == 9
    assert np.allclose(edges, np.arange(1, 10) / 5e6, atol=1e-12)


def test_rising_edges_of_an_inverted_clock_move_by_the_duty():
    time, value = square(5e6, 0.3, 2e-6)
    edges = measure.rising_edges(time, 1.8 - value, 0.9)
    assert edges[0] == pytest.approx(0.3 / 5e6, abs=1e-12)
    assert edges[1] - edges[0] == pytest.approx(1 / 5e6, abs=1e-12)


# FREQUENCY

def test_window_frequency_of_a_known_clock():
    edges = np.arange(200) / 6e6
    assert measure.window_frequency(edges, 5e-6) == pytest.approx(6e6, rel=1e-9)


def test_window_frequency_needs_twenty_cycles():
    edges = np.arange(40) / 4e6
    with pytest.raises(MeasureError, match="whole cycles"):
        measure.window_frequency(edges, 40 / 4e6 - 19.5 / 4e6)


def test_window_frequency_refuses_a_drifting_window():
    periods = np.r_[np.full(20, 1 / 5e6), np.full(20, 1 / (5e6 * 1.001))]
    edges = np.r_[0, np.cumsum(periods)]
    with pytest.raises(MeasureError, match="halves"):
        measure.window_frequency(edges, 0)


def test_window_frequency_takes_a_small_drift():
    periods = np.r_[np.full(20, 1 / 5e6), np.full(20, 1 / (5e6 * 1.0004))]
    edges = np.r_[0, np.cumsum(periods)]
    assert measure.window_frequency(edges, 0) == pytest.approx(5.001e6, rel=1e-3)


def test_reference_frequency_is_the_defining_law():
    assert measure.reference_frequency(0.6, 200e3, 0.5e-12) == pytest.approx(6e6)
    assert measure.reference_frequency(0.6, 200e3, 0.5e-12, vref=2.0) == pytest.approx(3e6)
    with pytest.raises(MeasureError):
        measure.reference_frequency(0.6, -200e3, 0.5e-12)


def test_error_pct_sign():
    assert measure.error_pct(6.06e6, 6e6) == pytest.approx(1.0)
    assert measure.error_pct(5.94e6, 6e6) == pytest.approx(-1.0)


@pytest.mark.parametrize("values", [[0.3, -1.2, 0.5], [0.5, -1.2, 0.3]])
def test_worst_abs_in_both_orders(values):
    assert measure.worst_abs(values) == -1.2


def test_worst_abs_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.worst_abs([])


# LINEARITY

def test_nonlinearity_of_a_straight_line_is_zero():
    control = [0.2, 0.4, 0.6, 0.8, 1.0]
    frequency = [1e7 * v for v in control]
    assert measure.nonlinearity_pct(control, frequency, 8e6) == pytest.approx(0, abs=1e-9)


def test_nonlinearity_of_a_bump_at_the_middle():
    # A bump d at the middle of five equal steps lifts the fitted line by d/5,
    # which leaves 0.8 d at the middle: 64 kHz, or 0.8 % of 8 MHz.
    control = np.array([0.2, 0.4, 0.6, 0.8, 1.0])
    frequency = 1e7 * control + np.array([0, 0, 80e3, 0, 0])
    assert measure.nonlinearity_pct(control, frequency, 8e6) == pytest.approx(0.8)


def test_nonlinearity_needs_matching_points():
    with pytest.raises(MeasureError):
        measure.nonlinearity_pct([0.2, 0.6, 1.0], [2e6, 6e6], 8e6)


# SETTLING

def exponential_edges(final, start_error, tau, stop):
    edges, time = [0.0], 0.0
    while time < stop:
        frequency = final * (1 + start_error * math.exp(-time / tau))
        time += 1 / frequency
        edges.append(time)
    return np.array(edges)


def test_settling_of_an_exponential_approach():
    edges = exponential_edges(5e6, 0.2, 2e-6, 40e-6)
    settle, ring, final = measure.settling(edges, 0.0, 10e-6)
    assert final == pytest.approx(5e6, rel=1e-4)
    assert settle == pytest.approx(2e-6 * math.log(20), abs=2 / 5e6)
    assert ring < 0.01


def test_settling_from_below_is_the_same():
    edges = exponential_edges(5e6, -0.2, 2e-6, 40e-6)
    settle, _, _ = measure.settling(edges, 0.0, 10e-6)
    assert settle == pytest.approx(2e-6 * math.log(20), abs=2 / 5e6)


def test_settling_counts_from_enable():
    edges = exponential_edges(5e6, 0.2, 2e-6, 40e-6) + 1e-6
    settle, _, _ = measure.settling(edges, 1e-6, 10e-6)
    assert settle == pytest.approx(2e-6 * math.log(20), abs=2 / 5e6)


def test_ringing_of_an_alternating_period():
    periods = np.where(np.arange(200) % 2, 1 / 5.01e6, 1 / 4.99e6)
    edges = np.r_[0, np.cumsum(periods)]
    _, ring, _ = measure.settling(edges, 0.0, 10e-6)
    assert ring == pytest.approx(0.4, rel=0.01)


def test_settling_fails_when_still_moving():
    edges = exponential_edges(5e6, 0.5, 20e-6, 40e-6)
    with pytest.raises(MeasureError):
        measure.settling(edges, 0.0, 10e-6)


# JITTER

def test_period_jitter_of_threshold_noise_alone():
    # 1 mV at a 1 V/us ramp moves a crossing by 1 ns; two crossings a period
    # of 100 ns give sqrt(2) ns, 1.414 %.
    jitter = measure.period_jitter_pct(1e-3, 1e6, 0.0, 1e-12, 100e-9)
    assert jitter == pytest.approx(math.sqrt(2), rel=1e-9)


def test_period_jitter_of_current_noise_alone():
    # S_i = 2e-22 A^2/Hz over a 50 ns ramp gives a charge variance of 5e-30 C^2,
    # 2.24 uV rms on 1 pF, 2.24 ps at 1 V/us, and sqrt(2) of that a period.
    jitter = measure.period_jitter_pct(0.0, 1e6, 2e-22, 1e-12, 100e-9)
    assert jitter == pytest.approx(math.sqrt(2 * 5e-30) / 1e-12 / 1e6 / 100e-9 * 100)


def test_period_jitter_refuses_bad_inputs():
    with pytest.raises(MeasureError):
        measure.period_jitter_pct(1e-3, 0.0, 0.0, 1e-12, 100e-9)
    with pytest.raises(MeasureError):
        measure.period_jitter_pct(-1e-3, 1e6, 0.0, 1e-12, 100e-9)


# FILES

def test_read_wave_round_trip(tmp_path):
    time, value = square(5e6, 0.5, 1e-6, step=1e-9)
    write_wave(tmp_path / "w.txt", time, value)
    read_time, read_value = measure.read_wave(tmp_path / "w.txt")
    assert np.allclose(read_time, time) and np.allclose(read_value, value)


def test_read_wave_missing(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_wave(tmp_path / "none.txt")


def test_read_wave_garbled(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(clk_pad)\n 0 0\n 1e-9 0.5\n 2e-9 oops\n")
    with pytest.raises(MeasureError, match=":4:"):
        measure.read_wave(path)


def test_read_runs_garbled(tmp_path):
    path = tmp_path / "runs.txt"
    path.write_text("tag=a vctrl=0.6 r_ohm=abc\n")
    with pytest.raises(MeasureError, match="no number"):
        measure.read_runs(path)


def test_read_runs_empty(tmp_path):
    path = tmp_path / "runs.txt"
    path.write_text("\n")
    with pytest.raises(MeasureError, match="no runs"):
        measure.read_runs(path)


# POST

def run_post(folder, bench):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), bench],
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


RUN_V0P6 = "tag=v0p6 vctrl=0.6 vdd=1.8 r_ohm=200e3 c_f=0.5e-12 enable=1e-6"


def post_function(folder, run_line, wave=None):
    """post.py function on one run line, with its clock written first when given."""
    if wave is not None:
        write_wave(folder / "wave_v0p6.txt", *wave)
    (folder / "runs.txt").write_text(run_line + "\n")
    return run_post(folder, "function")


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return dict(line.split(" = ") for line in result.stdout.splitlines())


def test_post_function_on_a_known_clock(tmp_path):
    wave = square(6.06e6, 0.5, 32e-6, step=2e-10)
    figures = figures_of(post_function(tmp_path, RUN_V0P6 + " wait=25e-6", wave))
    assert float(figures["error_pct"]) == pytest.approx(1.0, rel=1e-3)
    assert float(figures["f_mhz"]) == pytest.approx(6.06, rel=1e-5)


def test_post_fails_on_a_missing_wave(tmp_path):
    result = post_function(tmp_path, RUN_V0P6 + " wait=25e-6")
    assert result.returncode == 1
    assert "missing waveform" in result.stderr


def test_post_refuses_a_run_without_its_wait(tmp_path):
    result = post_function(tmp_path, RUN_V0P6, square(6.06e6, 0.5, 32e-6, step=2e-10))
    assert result.returncode == 1
    assert "no wait" in result.stderr


def test_post_counts_from_enable_plus_the_runs_wait(tmp_path):
    # 6.3 MHz until 8 us, then 6.06 MHz: a window from 9 us sees only the second
    early, early_value = square(6.3e6, 0.5, 8e-6, step=2e-10)
    late, late_value = square(6.06e6, 0.5, 8e-6, step=2e-10)
    wave = (list(early) + list(late[1:] + early[-1]), list(early_value) + list(late_value[1:]))
    figures = figures_of(post_function(tmp_path, RUN_V0P6 + " wait=8e-6", wave))
    assert float(figures["f_mhz"]) == pytest.approx(6.06, rel=1e-4)


def test_post_supply_picks_the_worst_control_voltage(tmp_path):
    rows = []
    for tag, vctrl, vdd, frequency in [("a", 0.2, 1.62, 2.0e6), ("b", 0.2, 1.98, 2.01e6),
                                        ("c", 1.0, 1.62, 10.0e6), ("d", 1.0, 1.98, 9.98e6)]:
        time, value = square(frequency, 0.5, 40e-6, step=2e-10)
        write_wave(tmp_path / f"wave_{tag}.txt", time, value * vdd / 1.8)
        rows.append(f"tag={tag} vctrl={vctrl} vdd={vdd} r_ohm=200e3 c_f=0.5e-12 enable=1e-6 wait=25e-6")
    (tmp_path / "runs.txt").write_text("\n".join(rows) + "\n")
    result = run_post(tmp_path, "supply")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["shift_pct"]) == pytest.approx(0.5, rel=1e-3)
    assert float(figures["shift_1v_pct"]) == pytest.approx(-0.2, rel=1e-3)


def test_settling_takes_a_slow_clock_in_ten_us():
    edges = exponential_edges(1.5e6, 0.2, 2e-6, 40e-6)
    settle, _, final = measure.settling(edges, 0.0, 10e-6)
    assert final == pytest.approx(1.5e6, rel=1e-4)
    assert settle == pytest.approx(2e-6 * math.log(20), abs=2 / 1.5e6)


def test_settling_refuses_a_window_of_few_cycles():
    edges = exponential_edges(0.8e6, 0.2, 2e-6, 40e-6)
    with pytest.raises(MeasureError, match="too few cycles"):
        measure.settling(edges, 0.0, 10e-6)
