"""Run each block's shortest bench at the crossings of the specification's ranges.

Run from the project root: python3 benches/crossings.py [--jobs N]
Writes build/crossings/crossings.toml (the models configuration with the crossing
corners added) and build/crossings/table.md, and prints the table.
"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "crossings"

# name: process, supply, temperature, resistors and capacitors
CROSSINGS = {
    "ss_1v98_0c": ("ss", 1.98, 0, "high"),
    "ff_1v62_85c": ("ff", 1.62, 85, "low"),
    "ss_rc_low": ("ss", 1.62, 0, "low"),
    "ff_rc_high": ("ff", 1.98, 85, "high"),
    "sf": ("sf", 1.8, 27, None),
    "fs": ("fs", 1.8, 27, None),
}

# the shortest bench of each block
BENCHES = {
    "core_range": "multivibrator, tails",
    "opamp_block": "opamp",
    "fvc_block": "fvc, fvc_phases",
    "buffer_slow": "output_buffer",
    "start": "whole loop, first microseconds",
}

ROW = re.compile(r"^row (\S+), ([^:]*): (.*)$")


def configuration():
    text = (ROOT / "signoff" / "monoloop.toml").read_text()
    corners = []
    for name, (process, vdd, temp, passives) in CROSSINGS.items():
        lines = ["[[corner]]", f'name = "{name}"', f'process = "{process}"',
                 f"vdd = {vdd}", f"temp = {temp}"]
        if passives:
            lines += [f'res = "{passives}"', f'cap = "{passives}"']
        corners.append("\n".join(lines))
    head, rest = text.split("\n", 1)
    if not head.startswith("include"):
        raise SystemExit("signoff/monoloop.toml must start with its include line")
    return head + "\n\n# CROSSINGS\n" + "\n\n".join(corners) + "\n" + rest


def rows_of(log):
    """(row, verdict, figure) for every row that a signoff sim log prints."""
    rows = []
    for line in log.read_text().splitlines():
        match = ROW.match(line.strip())
        if match:
            verdict = "met" if match.group(2).startswith("met") else match.group(2)
            rows.append((match.group(1), verdict, match.group(3)))
    if not rows:
        rows.append(("(bench)", "failed to run", f"see {log.relative_to(ROOT)}"))
    return rows


def simulate(bench, corner):
    # each job needs a run folder of its own
    command = ["signoff", "sim", "build/crossings/crossings.toml", bench, "--corner", corner,
               "--out", f"build/crossings/runs/{bench}.{corner}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = OUT / f"{bench}.{corner}.log"
    log.write_text(result.stdout + result.stderr)
    return bench, corner, rows_of(log)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--from-logs", action="store_true",
                        help="tabulate the logs of the last run without simulating")
    args = parser.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    jobs = [(bench, corner) for bench in BENCHES for corner in CROSSINGS]
    if args.from_logs:
        results = [(bench, corner, rows_of(OUT / f"{bench}.{corner}.log")) for bench, corner in jobs]
    else:
        (OUT / "crossings.toml").write_text(configuration())
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda job: simulate(*job), jobs))
    lines = ["| Bench | Crossing | Row | Verdict | Figure |", "|---|---|---|---|---|"]
    misses = 0
    for bench, corner, rows in results:
        for row, verdict, figure in rows:
            lines.append(f"| {bench} | {corner} | {row} | {verdict} | {figure} |")
            misses += verdict != "met"
    table = "\n".join(lines) + "\n"
    (OUT / "table.md").write_text(table)
    print(table)
    print(f"{misses} rows not met")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
