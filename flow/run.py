#!/usr/bin/env python3
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "monoloop_ctrl" / "base"
REPORTS = WORK / "reports" / "sky130hd" / "monoloop_ctrl" / "base"
NETLIST = ROOT / "circuits" / "monoloop_ctrl.spice"

PORTS = ["clk", "en", "en_late", "por_n", "run", "ready", "clk_out"]
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
PHYSICAL = re.compile(r"sky130_fd_sc_hd__(fill|tapvpwrvgnd|decap)")


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    env = dict(os.environ, TMPDIR="/tmp", WORK_HOME=str(WORK))
    lib = Path(env["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    env["SLOW_LIB"] = str(lib / "sky130_fd_sc_hd__ss_n40C_1v60.lib")
    env["FAST_LIB"] = str(lib / "sky130_fd_sc_hd__ff_n40C_1v95.lib")
    return env


def run_flow(env):
    if not (ROOT / "rtl" / "monoloop_ctrl.sv").is_file():
        fail("rtl/monoloop_ctrl.sv is missing")
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    command = ["make", "-f", f"{env['FLOW_HOME']}/Makefile",
               "DESIGN_CONFIG=flow/config.mk", "finish", "drc"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(WORK / "make.log", "w") as log:
        code = subprocess.call(command, cwd=ROOT, env=env, stdout=log,
                               stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if code != 0:
        fail(f"flow failed with code {code}, see {WORK / 'make.log'}")
    return wall, cpu


def violations():
    route = REPORTS / "5_route_drc.rpt"
    count = REPORTS / "6_drc_count.rpt"
    for path in (route, count):
        if not path.is_file():
            fail(f"{path.name} is missing")

    # The detailed router leaves an empty report when it ends clean.
    routed = sum(1 for line in route.read_text().splitlines()
                 if line.startswith("violation type"))
    text = count.read_text().strip()
    if not text.isdigit():
        fail(f"6_drc_count.rpt holds {text!r}")
    return routed, int(text)


def timing(env):
    env = dict(env, RESULTS=str(RESULTS), SDC=str(FLOW / "constraint.sdc"))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit",
                             str(FLOW / "slack.tcl")],
                            cwd=WORK, env=env, capture_output=True, text=True)
    (WORK / "slack.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"timing failed, see {WORK / 'slack.log'}")

    slack, cells = {}, {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "slack":
            slack[words[1], words[2]] = float(words[3])
        elif len(words) == 3 and words[0] == "cells":
            cells[words[1]] = int(words[2])

    # An unconstrained corner reports a huge slack, never a real one.
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            value = slack.get((corner, check))
            if value is None or abs(value) > 1e3:
                fail(f"no {check} slack at {corner}, see {WORK / 'slack.log'}")
    if "logic" not in cells:
        fail("no cell count")
    return slack, cells


def verilog_instances(text):
    text = re.sub(r"//.*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    body = text[text.index(";", text.index("module")) + 1:text.rindex("endmodule")]
    aliases = {}
    for target, source in re.findall(r"assign\s+(\S+)\s*=\s*(\S+)\s*;", body):
        aliases[target] = source
    pattern = re.compile(r"(sky130_fd_sc_hd__\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", re.S)
    for master, name, pins in pattern.findall(body):
        connections = dict(re.findall(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]*)\s*\)", pins))
        yield master, name.lstrip("\\"), {pin: net.strip() for pin, net in connections.items()}, aliases


def spice_name(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net.lstrip("\\").strip())


def netlist_text():
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    order = {}
    for line in kit.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            words = line.split()
            order[words[1]] = words[2:]

    source = RESULTS / "6_final.v"
    if not source.is_file():
        fail("6_final.v is missing")
    lines, dropped, spare = [], 0, 0
    for master, name, connections, aliases in verilog_instances(source.read_text()):
        if PHYSICAL.match(master):
            dropped += 1
            continue
        if master not in order:
            fail(f"{master} is not in the kit's SPICE")
        nets = []
        for pin in order[master]:
            if pin in SUPPLIES:
                nets.append(SUPPLIES[pin])
                continue
            net = connections.get(pin, "")
            while net in aliases:
                net = aliases[net]
            if not net:
                spare += 1
                net = f"open_{spare}"
            nets.append(spice_name(net))
        lines.append(f"X{spice_name(name)} {' '.join(nets)} {master}")
    if not lines:
        fail("no cells in 6_final.v")

    text = "\n".join([
        "* Generated by flow/run.py from the routed netlist (6_final.v) of monoloop_ctrl",
        "* Kit cells only, supplies on vdd and vss. Fill, tap and decap cells are dropped.",
        f".subckt monoloop_ctrl {' '.join(PORTS)} vdd vss",
        *lines,
        ".ends monoloop_ctrl",
        "",
    ])
    return text, len(lines), dropped


def main():
    # The analog benches simulate the committed netlist, so a bench run only checks
    # that it still matches the flow's result. make flow writes it.
    write = sys.argv[1:] == ["--write"]
    if sys.argv[1:] and not write:
        fail("usage: flow/run.py [--write]")
    env = environment()
    wall, cpu = run_flow(env)
    routed, drc = violations()
    slack, cells = timing(env)
    text, written, dropped = netlist_text()
    if write:
        NETLIST.write_text(text)
    elif not NETLIST.is_file() or NETLIST.read_text() != text:
        (RESULTS / NETLIST.name).write_text(text)
        fail(f"{NETLIST.relative_to(ROOT)} differs from the flow's netlist "
             f"({(RESULTS / NETLIST.name).relative_to(ROOT)}); run make flow")

    slow = min(slack["slow", "setup"], slack["slow", "hold"])
    fast = min(slack["fast", "setup"], slack["fast", "hold"])
    print(f"Flow took {wall:.0f} s wall and {cpu:.0f} s CPU.")
    print(f"{cells['logic']} logic cells and {cells['physical']} physical cells are placed, "
          f"{written} cells are in {NETLIST.relative_to(ROOT)}.")
    print(f"route_violations = {routed}")
    print(f"drc_violations = {drc}")
    print(f"violations = {routed + drc}")
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            print(f"{check}_slack_{corner}_ns = {slack[corner, check]:.3f}")
    print(f"slack_slow_ns = {slow:.3f}")
    print(f"slack_fast_ns = {fast:.3f}")
    print(f"cells = {cells['logic']}")


if __name__ == "__main__":
    main()
