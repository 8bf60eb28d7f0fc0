"""Simulate the analog loop at the typical corner from enable and plot its frequency.

Usage: python3 benches/demo.py [VCTRL]
"""

import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import make_decks  # noqa: E402
import measure  # noqa: E402
import post  # noqa: E402

CONFIG = ROOT / "signoff" / "monoloop.toml"
SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""


def cell_files(text):
    """Schematics of the library blocks that text instantiates, directly or through its includes.

    The library is the monoloop configuration's, so the demo follows its blocks. A
    block that nothing instantiates (the logic and the POR for the analog loop) is
    left out.
    """
    library = tomllib.loads(CONFIG.read_text())["library"]
    files = {cell: ROOT / library["schematic"].format(cell=cell) for cell in library["cells"]}
    texts = [text] + [(ROOT / name).read_text()
                      for name in re.findall(r"(?im)^\.include\s+(circuits/\S+)", text)]
    used = []
    while texts:
        text = texts.pop()
        for cell, path in files.items():
            if cell not in used and re.search(rf"(?im)^x\S*\s.*\s{re.escape(cell)}(?=\s|$)", text):
                used.append(cell)
                texts.append(path.read_text())
    return [files[cell] for cell in files if cell in used]


def deck(vctrl):
    """One run of the accuracy deck at vctrl, with the kit and the schematic blocks."""
    spec = dict(make_decks.BENCHES["accuracy"])
    # The accuracy runs may start near lock. The demo shows the start from enable.
    spec.pop("preset", None)
    spec["title"] = f"monoloop analog loop from enable at {vctrl:g} V control"
    spec["runs"] = [("demo", vctrl, None, None, None)]
    title, rest = make_decks.deck("demo", spec).split("\n", 1)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    header = [
        f".lib {kit}/libs.tech/combined/sky130.lib.spice tt",
        f".include {kit}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        *[f".include {path}" for path in cell_files(rest)],
        ".param vdd=1.8",
        ".temp 27",
    ]
    rest = rest.replace(".include benches/", f".include {ROOT}/benches/")
    rest = rest.replace(".include circuits/", f".include {ROOT}/circuits/")
    return "\n".join([title, *header, rest])


def write(folder, text):
    """The deck and its .spiceinit in folder, ready for ngspice -b demo.sp."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("runs.txt", "wave_demo.txt"):
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "demo.sp").write_text(text)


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
    write(folder, deck(vctrl))
    print(f"demo: the analog loop (monoloop_analog with the clk_pad load) on transistors, "
          f"schematic blocks, without the control logic and the POR, from enable at tt, "
          f"1.8 V, 27 C, Vctrl = {vctrl} V (under two minutes of one core)")
    start = time.monotonic()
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
    print(f"plot: {folder / 'frequency.png'} ({time.monotonic() - start:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
