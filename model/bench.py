#!/usr/bin/env python3
"""Command bench of the loop model: block runs, parameter file, and the loop at the same corner."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import make_decks  # noqa: E402
import measure  # noqa: E402
import post  # noqa: E402
from model import loop  # noqa: E402

DECKS = ROOT / "model" / "decks"
KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
DRAWN = ("fvc", "opamp")
CONTROLS = (0.2, 0.6, 1.0)
VREF = 1.0
R_SOURCE = 100.0         # control source resistance of the loop benches

# ngspice reads these before the deck; ngbehavior must be set before parsing
SPICEINIT = """\
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
_POINT = re.compile(r"^point vc = (\S+) f_mhz = (\S+)\s*$")
_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
_REPLICA = re.compile(r"^replica temp_c = (\S+) r_ohm = (\S+) c_f = (\S+) c_int = (\S+)\s*$")


class BenchError(Exception):
    """A block or loop run failed or printed no usable figure."""


# DECKS

def kit_names(texts):
    """The kit cells that the decks and the files they include instantiate."""
    names, seen, queue = set(), set(), list(texts)
    while queue:
        text = queue.pop()
        names.update(re.findall(r"\bsky130_fd_sc_hd__\w+", text))
        for match in re.finditer(r"^\.include\s+(\S+)\s*$", text, re.IGNORECASE | re.MULTILINE):
            path = Path(match.group(1))
            path = path if path.is_absolute() else ROOT / path
            if path not in seen and path.is_file():
                seen.add(path)
                queue.append(path.read_text(errors="replace"))
    return sorted(names)


def kit_cells(names):
    """The kit's subcircuits that the decks instantiate, copied from its SPICE."""
    if not KIT_SPICE.is_file():
        raise BenchError(f"no kit SPICE at {KIT_SPICE}")
    text = KIT_SPICE.read_text()
    blocks = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
        if not match:
            raise BenchError(f"kit cell {name} not found in {KIT_SPICE}")
        blocks.append(match.group(0))
    return "\n\n".join(blocks) + "\n"


def compose(title, body, header, netlist, kit):
    """A deck with the corner's header and the block netlists ahead of its own lines."""
    lines = [title, f".include {header}", f".include {netlist}", f".include {kit}"]
    for line in body.splitlines():
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not Path(match.group(1)).is_absolute():
            line = f".include {ROOT / match.group(1)}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def split_deck(path):
    title, body = Path(path).read_text().split("\n", 1)
    return title, body


def loop_deck(vctrl):
    """The accuracy bench's loop run at one control voltage, as make_decks writes it."""
    spec = dict(make_decks.BENCHES["accuracy"])
    spec["runs"] = [(make_decks.tag(vctrl), vctrl, None, None, None)]
    return make_decks.deck("model", spec).split("\n", 1)


# RUNS

def run_deck(folder, title, body, environment):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    deck = compose(title, body, environment["header"], environment["netlist"], environment["kit"])
    (folder / "run.sp").write_text(deck)
    with (folder / "run.log").open("w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{folder.name}: ngspice exited {result.returncode} (see {folder / 'run.log'})")
    for marker in ("Error:", "ERROR", "no such vector", "fatal"):
        if marker in text:
            raise BenchError(f"{folder.name}: ngspice printed '{marker}' (see {folder / 'run.log'})")
    return text


def figures(text, names, where):
    """The named 'name = value' lines of a log; the last print of each counts."""
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise BenchError(f"{where}: no figure {', '.join(missing)}")
    return found


def opamp(folder, environment):
    text = run_deck(folder, *split_deck(DECKS / "opamp_dc.sp"), environment)
    values = figures(text, ("vos_mv", "a0", "gbw_mhz"), "opamp")
    return {"vos": values["vos_mv"] * 1e-3, "a0": values["a0"], "gbw_hz": values["gbw_mhz"] * 1e6}


def core_control(curve, rows, temp_c):
    """vc at which the core runs at the top locked frequency, 1.0 V/(R C_F Vref), at temp_c."""
    if not math.isfinite(temp_c):
        raise BenchError("SIGNOFF_TEMP is not set, so the charge deck has no operating point")
    r_ohm, c_f, _ = loop.replicas_at({"corner": "", "replicas": rows}, temp_c)
    return loop.vc_at(1.0 / (r_ohm * c_f * VREF), curve)


def charge(folder, environment, vc_core):
    title, body = split_deck(DECKS / "fvc_charge.sp")
    body, count = re.subn(r"^(\.param fclk=\S+) vc_core=\S+$", rf"\1 vc_core={vc_core:.6f}", body,
                          flags=re.MULTILINE)
    if count != 1:
        raise BenchError("fvc_charge.sp has no '.param fclk=... vc_core=...' line")
    text = run_deck(folder, title, body, environment)
    names = ("r_kohm", "cf_pf", "cint_pf", "q_cycle_fc", "vc_mid", "ctrl_avg", "vref_avg",
             "vc_drift_mv")
    values = figures(text, names, "fvc charge")
    return {"r_ohm": values["r_kohm"] * 1e3, "c_f": values["cf_pf"] * 1e-12,
            "c_int": values["cint_pf"] * 1e-12, "q_cycle": values["q_cycle_fc"] * 1e-15,
            "vc": values["vc_mid"], "vctrl": values["ctrl_avg"], "vref": values["vref_avg"],
            "vc_drift": values["vc_drift_mv"] * 1e-3}


def tuning(folder, environment):
    text = run_deck(folder, *split_deck(ROOT / "benches" / "core_range.sp"), environment)
    points = [(float(match.group(1)), float(match.group(2)) * 1e6)
              for match in map(_POINT.match, text.splitlines()) if match]
    if len(points) < 3:
        raise BenchError(f"core tuning: {len(points)} points printed, need at least 3")
    figures(text, ("kv_mhz_per_v",), "core tuning")
    return {"vc": [vc for vc, _ in points], "f_hz": [f for _, f in points]}


def replicas(folder, environment):
    text = run_deck(folder, *split_deck(DECKS / "replicas.sp"), environment)
    rows = [dict(zip(("temp_c", "r_ohm", "c_f", "c_int"), map(float, match.groups())))
            for match in map(_REPLICA.match, text.splitlines()) if match]
    if len(rows) != 18 + 1:
        raise BenchError(f"replicas: {len(rows)} temperatures printed, expected 19")
    return rows


def transistor_frequency(folder, environment, vctrl):
    run_deck(folder, *loop_deck(vctrl), environment)
    runs = measure.read_runs(folder / "runs.txt")
    if len(runs) != 1:
        raise BenchError(f"{folder.name}: {len(runs)} runs in runs.txt, expected 1")
    try:
        return post.locked_frequency(folder, runs[0]), runs[0]
    except measure.MeasureError as error:
        raise BenchError(f"{folder.name}: {error}") from None


# PARAMETERS

def netlist_source(netlist):
    """'extracted' when every drawn block in the netlist came from its layout."""
    text = Path(netlist).read_text()
    drawn = [name for name in DRAWN if re.search(rf"^\* {name}, extracted", text, re.MULTILINE)]
    return "extracted" if len(drawn) == len(DRAWN) else "schematic"


def spice_value(text):
    """A SPICE number with an optional scale suffix (1.5f, 2p, 3meg)."""
    match = _VALUE.match(text.strip())
    if not match:
        raise BenchError(f"'{text}' is not a SPICE value")
    scale = _SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def plate_coupling(text, cell="fvc", plates=("plate_a", "plate_b")):
    """Sum of the capacitors between the C_F plates inside .subckt cell, and their count."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside, total, count = False, 0.0, 0
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c") and len(fields) >= 4 \
                and set(fields[1:3]) == set(plates):
            value = fields[3].split("=", 1)[-1]
            total += spice_value(value)
            count += 1
    return total, count


def fvc_plate_coupling(netlist):
    """C_F plate coupling of the netlist's fvc and its source, zero for a schematic fvc."""
    text = Path(netlist).read_text(errors="replace")
    if not re.search(r"^\.subckt fvc\s", text, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"{netlist}: no .subckt fvc")
    if not re.search(r"^\* fvc, extracted", text, re.MULTILINE):
        return 0.0, "schematic"
    return plate_coupling(text)[0], "extracted"


def parameters_from(blocks, corner, run, source, plate, vdd, temp_c):
    amp, fvc, curve = blocks["opamp"], blocks["charge"], blocks["tuning"]
    c_f_plate, plate_source = plate

    # The fvc run with no packet sets Q_inj, as what its dumps took beyond C_F (Vref + Vs + Ve),
    # with C_F the replica and the plate coupling, and Vref and Ve near zero.
    vs = loop.summing_error(amp["vos"], fvc["vc"], amp["a0"])
    ve = loop.gbw_error(fvc["vctrl"], fvc["r_ohm"], fvc["c_int"], amp["gbw_hz"])
    q_inj = loop.injected_charge(fvc["q_cycle"], fvc["c_f"] + c_f_plate, fvc["vref"], vs, ve)

    try:
        run = Path(run).resolve().relative_to(ROOT)
    except ValueError:
        pass
    return {
        "corner": corner,
        "run": str(run),
        "source": source,
        "vdd": vdd,
        "temp_c": temp_c,
        "vref": VREF,
        "r_ohm": fvc["r_ohm"],
        "r_source_ohm": R_SOURCE,
        "c_f": fvc["c_f"],
        "c_f_plate": c_f_plate,
        "c_f_plate_source": plate_source,
        "c_int": fvc["c_int"],
        "vos": amp["vos"],
        "a0": amp["a0"],
        "gbw_hz": amp["gbw_hz"],
        "q_inj": q_inj,
        "q_inj_run": {"vref": fvc["vref"], "vctrl": fvc["vctrl"], "q_cycle": fvc["q_cycle"],
                      "vc": fvc["vc"], "vc_drift": fvc["vc_drift"]},
        "tuning": curve,
        "replicas": blocks["replicas"],
    }


# BENCH

def environment_from(args):
    header = args.header or os.environ.get("SIGNOFF_HEADER")
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    corner = args.corner or os.environ.get("SIGNOFF_CORNER")
    missing = [name for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist),
                                        ("SIGNOFF_DIR", folder), ("SIGNOFF_CORNER", corner))
               if not value]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"missing {path}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    kit = folder / "kit.spice"
    decks = [Path(netlist).read_text(errors="replace"), "\n".join(loop_deck(CONTROLS[0]))]
    decks += [path.read_text() for path in (DECKS / "fvc_charge.sp", DECKS / "opamp_dc.sp",
                                            DECKS / "replicas.sp", ROOT / "benches" / "core_range.sp")]
    kit.write_text(kit_cells(kit_names(decks)))
    return {"header": Path(header).resolve(), "netlist": Path(netlist).resolve(), "kit": kit,
            "folder": folder, "corner": corner,
            "vdd": float(os.environ.get("SIGNOFF_VDD", "nan")),
            "temp_c": float(os.environ.get("SIGNOFF_TEMP", "nan"))}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--dir")
    parser.add_argument("--corner")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("MODEL_JOBS", "3")))
    parser.add_argument("--blocks-only", action="store_true",
                        help="write the parameter file and skip the loop runs")
    args = parser.parse_args(argv)

    try:
        environment = environment_from(args)
        folder, corner = environment["folder"], environment["corner"]
        blocks = {"opamp": opamp, "tuning": tuning, "replicas": replicas}
        controls = () if args.blocks_only else CONTROLS

        # The loop transients start with the block runs, which they do not need. The
        # block runs take about 5 minutes and the loop runs about as long, and the bench
        # is the last long job when signoff plants a fault in the model row.
        with ThreadPoolExecutor(max_workers=max(1, args.jobs) + len(controls)) as pool:
            loops = {vctrl: pool.submit(transistor_frequency, folder / f"loop_{make_decks.tag(vctrl)}",
                                        environment, vctrl) for vctrl in controls}
            jobs = {name: pool.submit(step, folder / name, environment)
                    for name, step in blocks.items()}
            vc_core = core_control(jobs["tuning"].result(), jobs["replicas"].result(),
                                   environment["temp_c"])
            jobs["charge"] = pool.submit(charge, folder / "charge", environment, vc_core)
            results = {name: job.result() for name, job in jobs.items()}

            source = netlist_source(environment["netlist"])
            plate = fvc_plate_coupling(environment["netlist"])
            parameters = parameters_from(results, corner, folder, source, plate,
                                         environment["vdd"], environment["temp_c"])
            path = loop.parameter_path(folder, corner)
            loop.write_parameters(path, parameters)
            print(f"# parameters of {corner} ({source}, plate coupling {plate[1]}) in {path}")

            transistors = {vctrl: job.result() for vctrl, job in loops.items()}

        # read back, so that the comparison uses exactly what the file holds
        parameters = loop.read_parameters(path, corner)
        print(f"q_inj_fc = {parameters['q_inj'] * 1e15:.6g}")
        print(f"c_f_replica_ff = {parameters['c_f'] * 1e15:.6g}")
        print(f"c_f_plate_ff = {parameters['c_f_plate'] * 1e15:.6g}")
        print(f"vos_mv = {parameters['vos'] * 1e3:.6g}")
        print(f"gbw_mhz = {parameters['gbw_hz'] / 1e6:.6g}")
        if args.blocks_only:
            return 0

        errors = {}
        rows = []
        for vctrl, (f_transistors, run) in transistors.items():
            # the model takes R and C_F from the loop run's own replicas, as accuracy does
            prediction = loop.predict(parameters, vctrl, r_ohm=run["r_ohm"], c_f=run["c_f"])
            error = (prediction["f_hz"] / f_transistors - 1) * 100
            tag = make_decks.tag(vctrl)
            errors[tag] = error
            print(f"f_model_{tag}_mhz = {prediction['f_hz'] / 1e6:.6g}")
            print(f"f_transistors_{tag}_mhz = {f_transistors / 1e6:.6g}")
            print(f"error_{tag}_pct = {error:.6g}")
            rows.append({"vctrl": vctrl, "f_transistors_hz": f_transistors, **prediction})
        (folder / "comparison.json").write_text(json.dumps(rows, indent=2) + "\n")
        print(f"error_pct = {abs(measure.worst_abs(errors.values())):.6g}")
    except (BenchError, loop.ParameterError, measure.MeasureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
