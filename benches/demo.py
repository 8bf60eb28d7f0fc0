"""Simulate the whole loop at the typical corner from enable and plot its frequency.

Usage: python3 benches/demo.py [VCTRL]
"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import make_decks  # noqa: E402
import measure  # noqa: E402
import post  # noqa: E402

CELLS = ["multivibrator", "tails", "fvc_phases", "fvc", "opamp", "output_buffer"]
SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""


def deck(vctrl):
    spec = dict(make_decks.BENCHES["function"])
    spec["runs"] = [("demo", vctrl, None, None, None)]
    body = make_decks.deck("demo", spec)
    title, rest = body.split("\n", 1)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    header = [
        f".lib {kit}/libs.tech/combined/sky130.lib.spice tt",
        f".include {kit}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        *[f".include {ROOT}/circuits/{cell}.spice" for cell in CELLS],
        ".param vdd=1.8",
        ".temp 27",
    ]
    rest = rest.replace(".include benches/", f".include {ROOT}/benches/")
    rest = rest.replace(".include circuits/", f".include {ROOT}/circuits/")
    return "\n".join([title, *header, rest])


def plot(edges, enable, reference, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ends, frequency = measure.cycle_frequencies(edges)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=110)
    axes.plot((ends - enable) * 1e6, frequency / 1e6, lw=1)
    axes.axhline(reference / 1e6, color="k", lw=0.6, ls="--", label="Vctrl/(R C Vref)")
    axes.set_xlabel("time from enable (us)")
    axes.set_ylabel("cycle frequency (MHz)")
    axes.legend(loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main(argv):
    try:
        vctrl = float(argv[1]) if len(argv) > 1 else 0.6
    except ValueError:
        print(f"demo: '{argv[1]}' is not a control voltage in volts", file=sys.stderr)
        return 2
    if not 0.2 <= vctrl <= 1.0:
        print(f"demo: the control input works from 0.2 to 1.0 V, not {vctrl} V",
              file=sys.stderr)
        return 2
    folder = ROOT / "build" / "demo"
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("runs.txt", "wave_demo.txt"):
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "demo.sp").write_text(deck(vctrl))
    print(f"demo: simulating the loop at tt, 1.8 V, 27 C, Vctrl = {vctrl} V (about a minute)")
    result = subprocess.run(["ngspice", "-b", "demo.sp"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "demo.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(f"demo: ngspice failed, see {folder / 'demo.log'}", file=sys.stderr)
        return 1
    try:
        run = measure.read_runs(folder / "runs.txt")[0]
        edges = post.edges_of(folder, run)
        frequency = post.locked_frequency(folder, run)
    except measure.MeasureError as error:
        print(f"demo: {error}", file=sys.stderr)
        return 1
    reference = post.reference(run)
    plot(edges, run["enable"], reference, folder / "frequency.png")
    print(f"frequency {frequency / 1e6:.4f} MHz, Vctrl/(R C Vref) {reference / 1e6:.4f} MHz, "
          f"error {measure.error_pct(frequency, reference):+.3f} %")
    print(f"plot: {folder / 'frequency.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
