"""The drawn core's matched devices, read from the device table that layout/core.py writes beside
the GDS: equal diffusion-edge stress on both sides of the input pair and the sinks, and every
mirror's reference finger at the stress of its copies."""
import json
import os
import subprocess
from pathlib import Path
from statistics import mean

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def stress(finger):
    """The kit's length-of-diffusion term, 1/(sa + l/2) + 1/(sb + l/2), in 1/um."""
    half = finger["l"] / 2
    return 1 / (finger["sa"] + half) + 1 / (finger["sb"] + half)


def fingers(table, gate, *nets):
    """The fingers with this gate whose source or drain is one of nets."""
    found = [f for f in table["fingers"] if f["nets"][1] == gate and {f["nets"][0], f["nets"][2]} & set(nets)]
    assert found, f"no finger with gate {gate} on {nets}"
    return found


@pytest.fixture(scope="module")
def opamp(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout")
    subprocess.run([PYTHON_EXE, str(ROOT / "layout" / "core.py"), "--out", str(out)], check=True, cwd=ROOT)
    return json.loads((out / "opamp.devices.json").read_text())


def test_stress_known_answer():
    edge = {"sa": 0.29, "sb": 0.29, "l": 1.0}
    assert stress(edge) == pytest.approx(2 / 0.79)
    assert stress({"sa": 2.87, "sb": 22.22, "l": 1.0}) == pytest.approx(1 / 3.37 + 1 / 22.72)
    assert stress({"sa": 22.22, "sb": 2.87, "l": 1.0}) == stress({"sa": 2.87, "sb": 22.22, "l": 1.0})


def test_pair_sides_see_the_same_edges(opamp):
    a = sorted(stress(f) for f in fingers(opamp, "inn", "fold_a"))
    b = sorted(stress(f) for f in fingers(opamp, "inp", "fold_b"))
    assert len(a) == len(b) == 8
    assert a == pytest.approx(b, rel=1e-9)
    assert min(min(f["sa"], f["sb"]) for f in fingers(opamp, "inn", "fold_a") + fingers(opamp, "inp", "fold_b")) >= 2.87


def test_sink_sides_see_the_same_edges(opamp):
    a = sorted(stress(f) for f in fingers(opamp, "nsink", "fold_a"))
    b = sorted(stress(f) for f in fingers(opamp, "nsink", "fold_b"))
    assert len(a) == len(b) == 8
    assert a == pytest.approx(b, rel=1e-9)


@pytest.mark.parametrize("reference, copies", [
    (("pbias", "pbias"), [("pbias", "tail"), ("pbias", "nsink"), ("pbias", "ncas")]),
    (("ibias", "ibias"), [("nbias", "out"), ("nbias", "pbias"), ("nbias", "pcas")]),
    (("nsink", "nsink"), [("nsink", "fold_a"), ("nsink", "fold_b")]),
])
def test_mirror_references_see_their_copies_edges(opamp, reference, copies):
    diode = [f for f in fingers(opamp, *reference) if len(set(f["nets"])) == 2]
    assert diode, f"no diode on {reference}"
    expected = mean(stress(f) for f in diode)
    for gate, net in copies:
        assert mean(stress(f) for f in fingers(opamp, gate, net)) == pytest.approx(expected, rel=1e-9), (gate, net)


def test_an_edge_finger_is_seen():
    near = [{"sa": 2.87, "sb": 22.22, "l": 1.0}, {"sa": 4.16, "sb": 20.93, "l": 1.0}]
    far = [{"sa": 0.29, "sb": 24.8, "l": 1.0}, {"sa": 4.16, "sb": 20.93, "l": 1.0}]
    assert sorted(map(stress, near)) != pytest.approx(sorted(map(stress, far)), rel=1e-3)
    assert sorted(map(stress, far)) != pytest.approx(sorted(map(stress, near)), rel=1e-3)
