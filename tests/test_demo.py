import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import demo  # noqa: E402

FAULTS = ("unknown subckt", "unknown model", "Error")


def problems(folder, text):
    """What ngspice says against the demo's netlist, read with an operating point only."""
    text, count = re.subn(r"(?ms)^\.control\b.*?^\.endc\b", ".control\nop\nquit\n.endc", text)
    assert count == 1
    demo.write(folder, text)
    # A missing ngspice raises here, so the test fails rather than skips.
    result = subprocess.run(["ngspice", "-b", "demo.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=50)
    log = result.stdout + result.stderr
    found = [line for line in log.splitlines() if any(fault in line for fault in FAULTS)]
    if result.returncode != 0:
        found.append(f"ngspice exited with {result.returncode}")
    return found


def test_demo_netlist_resolves(tmp_path):
    assert problems(tmp_path, demo.deck(0.6)) == []


def test_a_missing_block_is_caught(tmp_path):
    text = re.sub(r"(?m)^\.include \S+/multivibrator\.spice\n", "", demo.deck(0.6))
    assert any("unknown subckt" in line for line in problems(tmp_path, text))


def test_demo_runs_the_analog_loop_once():
    text = demo.deck(0.6)
    assert re.search(r"(?m)^Xdut .* monoloop_analog$", text)
    assert not re.search(r"(?im)^\.include \S+/(por|monoloop_ctrl|monoloop)\.spice$", text)
    assert "while k < 1\n" in text
    assert not re.search(r"(?m)^\.ic ", text)
