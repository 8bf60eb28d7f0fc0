#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR", "VGND", "VPB", "VNB"}


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def kit_files():
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set")
    library = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd"
    spice = library / "spice/sky130_fd_sc_hd.spice"
    verilog = library / "verilog/sky130_fd_sc_hd.v"
    for path in (spice, verilog):
        if not path.is_file():
            fail(f"{path} is missing")
    return spice, verilog


def kit_pins(spice):
    pins = {}
    for line in spice.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def kit_outputs(verilog, masters):
    # Every cell has a model with power pins and one without, and both declare
    # the same outputs, so the first module of each name is enough.
    outputs = {}
    text = verilog.read_text()
    for match in re.finditer(r"^module (sky130_fd_sc_hd__\w+) \((.*?)^endmodule", text, re.S | re.M):
        master = match.group(1)
        if master in masters and master not in outputs:
            outputs[master] = set(re.findall(r"^\s*output\s+(\w+)\s*;", match.group(2), re.M))
    missing = masters - set(outputs)
    if missing:
        fail(f"no Verilog model for {', '.join(sorted(missing))}")
    return outputs


def main():
    if len(sys.argv) != 3:
        fail("usage: tb/spice_to_verilog.py NETLIST.spice OUT.v")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        fail(f"{source} is missing")

    ports, instances = None, []
    for line in source.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = [port for port in words[2:] if port not in ("vdd", "vss")]
        elif words[0].upper().startswith("X"):
            instances.append((words[0], words[-1], words[1:-1]))
    if ports is None or not instances:
        fail(f"{source} holds no subcircuit with cells")

    spice, verilog = kit_files()
    pins = kit_pins(spice)
    masters = {master for _, master, _ in instances}
    unknown = masters - set(pins)
    if unknown:
        fail(f"{', '.join(sorted(unknown))} not in the kit's SPICE")
    outputs = kit_outputs(verilog, masters)

    nets, driven, lines = set(), set(), []
    for name, master, connected in instances:
        if len(connected) != len(pins[master]):
            fail(f"{name} has {len(connected)} nets, {master} has {len(pins[master])} pins")
        links = []
        for pin, net in zip(pins[master], connected):
            if pin in SUPPLIES:
                continue
            links.append(f".{pin}({net})")
            nets.add(net)
            if pin in outputs[master]:
                driven.add(net)
        lines.append(f"  {master} {name} ({', '.join(links)});")

    declarations = [f"  {'output' if port in driven else 'input '} wire {port};" for port in ports]
    wires = [f"  wire {net};" for net in sorted(nets - set(ports))]
    target.write_text("\n".join([
        f"// Written by tb/spice_to_verilog.py from {source.name}.",
        "`timescale 1ns / 1ps",
        f"module monoloop_ctrl ({', '.join(ports)});",
        *declarations,
        *wires,
        "",
        *lines,
        "endmodule",
        "",
    ]))


if __name__ == "__main__":
    main()
