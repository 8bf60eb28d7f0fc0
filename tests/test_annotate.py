import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "annotate"
sys.path.insert(0, str(ROOT / "layout"))

import annotate  # noqa: E402
from annotate import AnnotateError  # noqa: E402


def case(tmp_path, edit=lambda lines: lines):
    """The pair case, with its netlist's lines edited, written to tmp_path."""
    lines = (CASES / "pair.spice").read_text().splitlines()
    magic = tmp_path / "pair.spice"
    magic.write_text("\n".join(edit(lines)) + "\n")
    return magic, CASES / "pair.devices.json", tmp_path / "pair.pex.spice"


def run(tmp_path, edit=lambda lines: lines):
    magic, devices, out = case(tmp_path, edit)
    annotate.annotate(magic, devices, out)
    return out.read_text().splitlines()


def without_name(line):
    return line.split(" ", 1)[1]


# KNOWN ANSWER

def test_known_answer(tmp_path, capsys):
    lines = run(tmp_path)
    assert lines[0].startswith("* pair, written by layout/annotate.py from Magic's netlist")
    assert lines[1:3] == ["* pair, extracted by Magic", ".subckt pair vss a b g h top bot"]
    # the class of X0 and X1 gets (1.08, 1.87) and (1.87, 1.08), the sorted order of its fingers
    assert lines[3].endswith("w=2 l=0.5 sa=1.08 sb=1.87") and lines[3].startswith("X0 a g b")
    assert lines[4].endswith("w=2 l=0.5 sa=1.87 sb=1.08") and lines[4].startswith("X1 b g a")
    assert lines[5] == "X2 a h top vss sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15 sa=0.29 sb=0.29"
    assert lines[6] == "X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=0.5"
    # 84.31 aF/um2 * 92.35 um2 + 24.14 aF/um * 38.44 um = 8.71397 fF off 9 fF
    assert lines[8] == "Cw0 bot top 2.8603e-16"
    assert lines[9:] == ["Cw1 a b 1.2e-16", "Cw2 top vss 3.4e-16", ".ends pair"]
    printed = capsys.readouterr().out
    assert "pair: top/bot 9.00 fF -> 0.29 fF over 1 MIM unit" in printed
    assert "vss/vss" not in printed


def test_hand_out_is_the_same_in_any_order(tmp_path):
    def reordered(lines):
        return lines[:2] + lines[2:6][::-1] + lines[6:]

    (tmp_path / "first").mkdir()
    (tmp_path / "second").mkdir()
    first = run(tmp_path / "first")
    second = run(tmp_path / "second", reordered)
    assert first[5] != second[5]
    assert sorted(map(without_name, first[3:])) == sorted(map(without_name, second[3:]))


# FAILURES

def test_device_without_finger_fails(tmp_path):
    extra = "X9 b g a vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5"
    with pytest.raises(AnnotateError, match="nfet_01v8 w=2 l=0.5 gate g between a and b: Magic has 3 devices, the table 2"):
        run(tmp_path, lambda lines: lines[:5] + [extra] + lines[5:])


def test_finger_without_device_fails(tmp_path):
    with pytest.raises(AnnotateError, match="pfet_01v8 w=1 l=0.15 gate h between a and top: Magic has 0 devices, the table 1"):
        run(tmp_path, lambda lines: [line for line in lines if not line.startswith("X2 ")])


def test_garbled_mos_line_fails_with_status_1(tmp_path):
    magic, devices, out = case(tmp_path, lambda lines: [line.replace(" l=0.5", "") if line.startswith("X1 ") else line for line in lines])
    done = subprocess.run([sys.executable, ROOT / "layout" / "annotate.py", "--magic", magic, "--devices", devices, "--out", out],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "X1 has no w or l" in done.stderr
    assert not out.exists()


def test_plate_pair_without_coupling_fails(tmp_path):
    with pytest.raises(AnnotateError, match="plates top/bot need one coupling capacitor"):
        run(tmp_path, lambda lines: [line for line in lines if not line.startswith("Cw0 ")])


def test_coupling_below_the_plates_fails(tmp_path):
    with pytest.raises(AnnotateError, match="leaves less than zero"):
        run(tmp_path, lambda lines: [line.replace("9e-15", "8.4e-15") for line in lines])
    assert run(tmp_path, lambda lines: [line.replace("9e-15", "8.6e-15") for line in lines])[8] == "Cw0 bot top 0"


@pytest.mark.parametrize("edit", [
    lambda lines: [line for line in lines if not line.startswith(".subckt")],
    lambda lines: [line.replace("w=1 ", "w=one ") for line in lines],
])
def test_unreadable_netlist_fails(tmp_path, edit):
    with pytest.raises(AnnotateError):
        run(tmp_path, edit)


def test_unreadable_table_fails(tmp_path):
    magic, _, out = case(tmp_path)
    (tmp_path / "bad.json").write_text('{"cell": "pair", "fingers": [')
    with pytest.raises(AnnotateError, match="cannot read the device table"):
        annotate.annotate(magic, tmp_path / "bad.json", out)
    with pytest.raises(AnnotateError, match="cannot read Magic's netlist"):
        annotate.annotate(tmp_path / "none.spice", CASES / "pair.devices.json", out)


# KEPT PAIRS

def test_a_kept_pair_stays_as_magic_wrote_it(tmp_path, capsys):
    magic, devices, out = case(tmp_path)
    annotate.annotate(magic, devices, out, keep=[("top", "bot")])
    assert "Cw0 bot top 9e-15" in out.read_text().splitlines()
    assert "pair: top/bot keeps Magic's coupling through the top plates" in capsys.readouterr().out


def test_keeping_a_pair_with_no_plates_fails(tmp_path):
    magic, devices, out = case(tmp_path)
    with pytest.raises(AnnotateError, match="no MIM units bot/top"):
        annotate.annotate(magic, devices, out, keep=[("bot", "top")])


# SHORTED DUMMIES

def test_shorted_dummies_of_one_net_merge_with_their_sizes_summed(tmp_path, capsys):
    def more_dummies(lines):
        extra = ["X5 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=3 l=0.5",
                 "X6 b b b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.5",
                 "X7 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1"]
        return lines[:7] + extra + lines[7:]

    lines = run(tmp_path, more_dummies)
    assert "X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.87 as=0.58 ps=4.58 w=5 l=0.5" in lines
    assert not any(line.startswith("X5 ") for line in lines)
    assert "X6 b b b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.5" in lines
    assert "X7 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1" in lines
    assert "4 shorted dummies merged into 3 instances" in capsys.readouterr().out
