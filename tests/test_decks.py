import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import make_decks  # noqa: E402


def test_committed_decks_are_current():
    for name, spec in make_decks.BENCHES.items():
        title, rest = make_decks.deck(name, spec).split("\n", 1)
        expected = f"{title}\n* Written by benches/make_decks.py, do not edit.\n{rest}"
        assert (ROOT / "benches" / f"{name}.sp").read_text() == expected, name


def test_every_loop_deck_writes_one_line_a_run():
    for name, spec in make_decks.BENCHES.items():
        text = make_decks.deck(name, spec)
        assert f"while k < {len(spec['runs'])}" in text
        tags = [run[0] for run in spec["runs"]]
        assert len(set(tags)) == len(tags), name


def test_supply_and_tempco_cover_both_ends_of_the_control_range():
    for name in ("supply", "tempco"):
        controls = {run[1] for run in make_decks.BENCHES[name]["runs"]}
        assert controls == {0.2, 1.0}


def wait_at(supply):
    for below, wait in make_decks.WAIT_BY_CORNER:
        if below is None or supply < below:
            return wait
    raise AssertionError("no wait for the last band")


def test_each_locked_corner_gets_its_own_wait_and_slow_the_longest():
    import tomllib
    lock = tomllib.loads((ROOT / "signoff" / "monoloop.limits.toml").read_text())
    waits = {corner["process"]: wait_at(corner["vdd"]) for corner in lock["corner"]}
    assert waits == {"ss": 20e-6, "tt": 15e-6, "ff": 12e-6}
    assert wait_at(1.62) > wait_at(1.8) > wait_at(1.98)


def test_runs_from_enable_read_the_corner_from_its_supply_parameter():
    text = make_decks.deck("function", make_decks.BENCHES["function"])
    assert "Vcorner corner_supply 0 {vdd}" in text
    assert "v(corner_supply) < 1.71" in text and "set wait_text = 2e-05" in text
    # the wait is chosen in the operating point's plot, where the supply is a DC value
    assert text.index("v(corner_supply) < 1.71") < text.index("ac lin")
    settle = make_decks.deck("settle", make_decks.BENCHES["settle"])
    assert "corner_supply) <" not in settle


def test_only_steady_state_runs_start_near_lock():
    preset = {name for name, spec in make_decks.BENCHES.items() if spec.get("preset")}
    assert preset == {"accuracy", "linearity", "mismatch", "tempco", "supply", "current"}
    for name, spec in make_decks.BENCHES.items():
        text = make_decks.deck(name, spec)
        assert (".param run_start=1" in text) == (name in preset), name
        assert ("alter iinj" in text) == (name in preset), name
        assert ("corner_supply) <" in text) == (name == "function"), name


def test_preset_reaches_the_nets_of_the_analog_top():
    nets = set()
    for line in (ROOT / "circuits" / "monoloop_analog.spice").read_text().splitlines():
        if line.startswith("X"):
            nets.update(line.split()[1:-1])
    text = make_decks.deck("accuracy", make_decks.BENCHES["accuracy"])
    ic = next(line for line in text.splitlines() if line.startswith(".ic "))
    named = [word.split("(")[1].split(")")[0] for word in ic.split()[1:]]
    assert named == ["xdut.vc", "xdut.sum", "xdut.src_a", "xdut.src_b"]
    assert {name.split(".", 1)[1] for name in named} <= nets
    assert "Iinj 0 xdut.sum dc 0" in text


def test_window_holds_the_counted_cycles_and_the_preset_leaves_little():
    import measure
    # a window of N reference cycles holds at least N - 1 whole cycles
    assert make_decks.WINDOW_CYCLES - 1 > 20
    halves = measure.window_frequency.__defaults__[1] / 100
    assert make_decks.PRESET_LEFT <= halves / 10
    assert make_decks.PRESET_DONE < 0.01
    assert make_decks.PRESET_POINTS * 40 < make_decks.PRESET_EDGES


def test_pad_load_holds_the_roots_of_the_routed_clock_tree():
    def cells_on(text, net, first_pin):
        found = []
        for line in text.splitlines():
            words = line.split()
            if words and words[0].startswith("X") and words[first_pin] == net:
                found.append(words[-1])
        return sorted(found)

    ctrl = (ROOT / "circuits" / "monoloop_ctrl.spice").read_text()
    load = (ROOT / "benches" / "pad_load.inc").read_text()
    assert cells_on(ctrl, "clk", 1)
    assert cells_on(load, "clk_pad", 1) == cells_on(ctrl, "clk", 1)


def test_current_deck_runs_the_logic_and_the_por_from_the_ip_supply():
    ports = make_decks.ctrl_ports()
    assert ports[0] == "clk" and len(ports) == len(set(ports))
    text = make_decks.deck("current", make_decks.BENCHES["current"])
    lines = text.splitlines()
    xctrl = next(line for line in lines if line.startswith("Xctrl "))
    nets = dict(zip(ports, xctrl.split()[1:-1]))
    assert nets["en_late"] == "en_late" and nets["por_n"] == "por_n"
    assert nets["vdd"] == "vdd" and nets["vss"] == "0"
    assert nets["clk"] == "clock" and nets["clk_out"] == "clk_out"
    assert "Xpor vdd 0 por_n por" in lines
    # the customer load and the bench's enable buffer stay on the bench supply
    assert "Xload clk_out 0 0 vddb vddb customer sky130_fd_sc_hd__clkbuf_4" in lines
    assert "Xload vddb 0 clock pad_load" not in lines
    assert ".option reltol=1e-4 trtol=7" in lines
    assert text.index("clk_out missed clock edges") < text.index("meas tran i_vdd")


def test_only_the_current_deck_adds_the_logic_to_the_analog_top():
    for name, spec in make_decks.BENCHES.items():
        text = make_decks.deck(name, spec)
        assert ("Xctrl " in text) == (name == "current"), name
        assert ("v(clk_out)" in text) == (name == "current"), name


def test_current_deck_refuses_a_logic_port_with_no_net(monkeypatch):
    monkeypatch.setattr(make_decks, "ctrl_ports", lambda: ("clk", "en", "scan_in", "vdd", "vss"))
    with pytest.raises(SystemExit):
        make_decks.deck("current", make_decks.BENCHES["current"])
