import sys
from pathlib import Path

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


def test_loop_decks_read_the_corner_from_its_supply_parameter():
    text = make_decks.deck("accuracy", make_decks.BENCHES["accuracy"])
    assert "Vcorner corner_supply 0 {vdd}" in text
    assert "v(corner_supply) < 1.71" in text and "set wait_text = 2e-05" in text
    settle = make_decks.deck("settle", make_decks.BENCHES["settle"])
    assert "corner_supply) <" not in settle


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
