import argparse
import json
import re
import sys
from collections import defaultdict
from pathlib import Path

# THROUGH-PLATE COUPLING
# Magic's sky130 tech file puts capm on a plane of its own, so it couples the m4 top plate of a
# MIM unit to the m3 bottom plate straight through capm, which silicon shields. Both figures were
# fitted to Magic itself: single units of 5.44, 10, 15 and 22.21 um on an m3 plate 0.2 um beyond
# capm, each extracted once with a full m4 plate inset 0.195 um and once with a single 0.34 um m4
# pad, the difference fitted by least squares over the plate's area and edge (residual under
# 0.52 %). The edge term is well under the tech file's 70.52 aF/um because the m3 plate ends
# 0.395 um beyond the m4 edge, so these hold for plates drawn in that style only. Magic counts no
# fringe at all under the kit's fill-block layers (obsm1 to obsm5), so the netlist read here must
# come from a layout without them.
AREA_AF = 84.31  # aF/um2 of m4 plate over capm
EDGE_AF = 24.14  # aF/um of m4 plate edge
TOLERANCE = 0.02  # of the coupling removed, before a negative remainder fails

MOS = re.compile(r"sky130_fd_pr__\w*fet\w*")


class AnnotateError(Exception):
    pass


# READING

def logical_lines(text):
    """SPICE lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def number(word, where):
    try:
        return float(word)
    except ValueError:
        raise AnnotateError(f"{where}: '{word}' is not a number") from None


def read_table(path):
    try:
        table = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise AnnotateError(f"cannot read the device table {path}: {error}") from None
    if not isinstance(table, dict) or not isinstance(table.get("cell"), str):
        raise AnnotateError(f"{path}: no cell name")
    fingers, plates = table.get("fingers"), table.get("plates", [])
    if not isinstance(fingers, list) or not isinstance(plates, list):
        raise AnnotateError(f"{path}: fingers and plates must be lists")
    for n, finger in enumerate(fingers):
        if not (isinstance(finger, dict) and isinstance(finger.get("model"), str) and numbers(finger, "w", "l", "sa", "sb")
                and isinstance(finger.get("nets"), list) and len(finger["nets"]) == 3):
            raise AnnotateError(f"{path}: finger {n} needs a model, numbers w, l, sa and sb, and three nets")
    for n, plate in enumerate(plates):
        if not (isinstance(plate, dict) and "top" in plate and "bottom" in plate and numbers(plate, "area_um2", "edge_um")):
            raise AnnotateError(f"{path}: plate {n} needs top, bottom and numbers area_um2 and edge_um")
    return table


def numbers(entry, *keys):
    return all(isinstance(entry.get(key), (int, float)) and not isinstance(entry.get(key), bool) for key in keys)


def subckt_name(lines, path):
    heads = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if len(heads) != 1 or len(heads[0]) < 2:
        raise AnnotateError(f"{path}: expected exactly one .subckt, found {len(heads)}")
    return heads[0][1]


def class_key(model, w, l, gate, sides):
    return model, round(float(w), 4), round(float(l), 4), gate, tuple(sorted(sides))


def class_name(key):
    model, w, l, gate, sides = key
    return f"{model} w={w:g} l={l:g} gate {gate} between {sides[0]} and {sides[1]}"


# SA AND SB

def mos_devices(lines, path):
    """{class: [(line index, words)]} of Magic's MOS, and [(line index, words)] of its shorted dummies."""
    devices, shorted = defaultdict(list), []
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0][0] not in "XxMm" or not any(MOS.fullmatch(word) for word in words):
            continue
        where = f"{path}: {words[0]}"
        if len(words) < 6 or not MOS.fullmatch(words[5]):
            raise AnnotateError(f"{where} does not have four terminals before its model")
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in values or "l" not in values:
            raise AnnotateError(f"{where} has no w or l")
        if "sa" in values or "sb" in values:
            raise AnnotateError(f"{where} already has sa or sb")
        drain, gate, source = words[1:4]
        if drain == gate == source:
            shorted.append((index, words))
            continue
        key = class_key(words[5], number(values["w"], where), number(values["l"], where), gate, (drain, source))
        devices[key].append((index, words))
    return devices, shorted


def merge_dummies(lines, shorted, path):
    """One instance for the shorted dummies of each net, bulk, model and length, with their widths
    and junctions summed. Dummies whose terminals are all one net are in parallel, so this changes
    no node, and it spares the simulator a BSIM4 instance for each finger."""
    groups = defaultdict(list)
    for index, words in shorted:
        groups[words[1], words[4], words[5], number(words_value(words, "l", path), path)].append((index, words))
    for (net, bulk, model, length), members in groups.items():
        total = defaultdict(float)
        for index, words in members:
            values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            for key in ("w", "ad", "as", "pd", "ps"):
                total[key] += number(values.get(key, "0"), f"{path}: {words[0]}")
            lines[index] = None
        name = members[0][1][0]
        sizes = " ".join(f"{key}={total[key]:.6g}" for key in ("ad", "pd", "as", "ps", "w"))
        lines[members[0][0]] = f"{name} {net} {net} {net} {bulk} {model} {sizes} l={length:.6g}"
    return len(groups)


def words_value(words, key, path):
    for word in words[6:]:
        if word.startswith(key + "="):
            return word.split("=", 1)[1]
    raise AnnotateError(f"{path}: {words[0]} has no {key}")


def hand_out(lines, devices, fingers):
    """Give each device one finger of its class, both in sorted order so that the result repeats."""
    wanted = defaultdict(list)
    for finger in fingers:
        left, gate, right = finger["nets"]
        if not left == gate == right:
            wanted[class_key(finger["model"], finger["w"], finger["l"], gate, (left, right))].append((finger["sa"], finger["sb"]))

    problems = []
    for key in sorted(set(devices) | set(wanted)):
        found, drawn = len(devices.get(key, [])), len(wanted.get(key, []))
        if found != drawn:
            problems.append(f"{class_name(key)}: Magic has {found} devices, the table {drawn} fingers")
    if problems:
        raise AnnotateError("devices and fingers disagree:\n  " + "\n  ".join(problems))

    # the kit's stress model takes sa and sb symmetrically, so they need not follow Magic's drain and source
    for key, members in devices.items():
        ordered = sorted(members, key=lambda member: member[1][1:])
        for (index, words), (sa, sb) in zip(ordered, sorted(wanted[key])):
            lines[index] += f" sa={sa:.6g} sb={sb:.6g}"
    return {key: len(members) for key, members in devices.items()}


# COUPLING

def remove_plates(lines, plates, path, keep=()):
    """Subtract each plate pair's through-plate coupling from Magic's capacitor between the two nets,
    except for the pairs in keep."""
    pairs = defaultdict(lambda: [0, 0.0])
    for plate in plates:
        if plate["top"] != plate["bottom"]:
            pair = pairs[plate["top"], plate["bottom"]]
            pair[0] += 1
            pair[1] += (AREA_AF * plate["area_um2"] + EDGE_AF * plate["edge_um"]) * 1e-18
    for top, bottom in keep:
        if (top, bottom) not in pairs:
            raise AnnotateError(f"{path}: no MIM units {top}/{bottom} to keep")

    capacitors = defaultdict(list)
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc":
            capacitors[frozenset(words[1:3])].append(index)

    removed = []
    for (top, bottom), (count, farads) in pairs.items():
        if (top, bottom) in keep:
            continue
        found = capacitors.get(frozenset((top, bottom)), [])
        if len(found) != 1:
            raise AnnotateError(f"{path}: plates {top}/{bottom} need one coupling capacitor between the nets, found {len(found)}")
        words = lines[found[0]].split()
        before = number(words[3], f"{path}: {words[0]}")
        after = before - farads
        if after < -TOLERANCE * farads:
            raise AnnotateError(f"{path}: removing {farads * 1e15:.4g} fF for the {count} MIM units {top}/{bottom} "
                                f"from {words[0]} ({before * 1e15:.4g} fF) leaves less than zero")
        words[3] = f"{max(after, 0.0):.6g}"
        lines[found[0]] = " ".join(words)
        removed.append((top, bottom, count, before, max(after, 0.0)))
    return removed


# MAIN

def annotate(magic, table_path, out, verbose=False, keep=()):
    if Path(out).resolve() == Path(magic).resolve():
        raise AnnotateError(f"{out} would overwrite Magic's netlist")
    try:
        Path(out).unlink(missing_ok=True)  # a failed run must not leave the last good netlist in place
    except OSError as error:
        raise AnnotateError(f"cannot replace {out}: {error}") from None
    try:
        text = Path(magic).read_text()
    except OSError as error:
        raise AnnotateError(f"cannot read Magic's netlist {magic}: {error}") from None
    table = read_table(table_path)
    lines = logical_lines(text)
    cell = subckt_name(lines, magic)
    if cell != table["cell"]:
        raise AnnotateError(f"{magic} holds {cell}, but {table_path} describes {table['cell']}")

    devices, shorted = mos_devices(lines, magic)
    counts = hand_out(lines, devices, table["fingers"])
    removed = remove_plates(lines, table["plates"], magic, keep)
    merged = merge_dummies(lines, shorted, magic)
    lines = [line for line in lines if line is not None]

    header = f"* {cell}, written by layout/annotate.py from Magic's netlist {magic}"
    try:
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        Path(out).write_text("\n".join([header, *lines]) + "\n")
    except OSError as error:
        raise AnnotateError(f"cannot write {out}: {error}") from None

    print(f"{cell}: sa/sb on {sum(counts.values())} devices in {len(counts)} classes, "
          f"{len(shorted)} shorted dummies merged into {merged} instances")
    if verbose:
        for key in sorted(counts):
            print(f"  {counts[key]:3d} x {class_name(key)}")
    for top, bottom, count, before, after in removed:
        units = "unit" if count == 1 else "units"
        print(f"{cell}: {top}/{bottom} {before * 1e15:.2f} fF -> {after * 1e15:.2f} fF over {count} MIM {units}")
    for top, bottom in keep:
        print(f"{cell}: {top}/{bottom} keeps Magic's coupling through the top plates")


def main():
    parser = argparse.ArgumentParser(description="Magic's netlist with sa/sb on each finger and no coupling through MIM top plates")
    parser.add_argument("--magic", required=True, help="build/extracted/CELL.spice")
    parser.add_argument("--devices", required=True, help="build/layout/CELL.devices.json")
    parser.add_argument("--out", required=True, help="build/layout/CELL.pex.spice")
    parser.add_argument("--keep", action="append", default=[], metavar="TOP/BOTTOM",
                        help="leave Magic's coupling through these MIM units' top plates")
    parser.add_argument("-v", "--verbose", action="store_true", help="list the classes of fingers")
    args = parser.parse_args()
    keep = []
    for pair in args.keep:
        if pair.count("/") != 1:
            parser.error(f"--keep takes TOP/BOTTOM, not {pair}")
        keep.append(tuple(pair.split("/")))
    try:
        annotate(args.magic, args.devices, args.out, args.verbose, keep)
    except AnnotateError as error:
        print(f"annotate: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
