import argparse
import json
import os
from pathlib import Path

import klayout.db as db

# LAYERS AND RULES
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "capm": (89, 44), "rpm": (86, 20), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44),
    "fillobs_m1": (62, 24), "fillobs_m2": (105, 52),
    "fillobs_m3": (107, 24), "fillobs_m4": (112, 4), "fillobs_m5": (117, 4),
}
METALS = ["li", "m1", "m2", "m3", "m4"]
CUTS = {"m1": ("mcon", 0.17, 0.19), "m2": ("via1", 0.15, 0.17), "m3": ("via2", 0.2, 0.2), "m4": ("via3", 0.2, 0.2)}
PAD = {"li": 0.33, "m1": 0.32, "m2": 0.38, "m3": 0.5, "m4": 0.5}  # stacked-via landing, square
SD = 0.29  # source/drain strip: gate to contact 0.06, contact 0.17, contact to edge 0.06
RAIL = 0.32  # m2 rail width


# DRAWING

def nm(value):  # um to integer nm, on the 5 nm grid
    return 5 * round(value * 200)


def spots(low, high, size, space):
    """Lower edges of a centred row of cuts between low and high, at least one."""
    low, high, pitch = nm(low), nm(high), nm(size) + nm(space)
    count = max(1, (high - low + nm(space)) // pitch)
    start = low + (high - low - count * pitch + nm(space)) // 10 * 5
    return [(start + k * pitch) / 1000 for k in range(count)]


MODELS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8", "plvt": "sky130_fd_pr__pfet_01v8_lvt"}


class Sheet:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.fingers = []  # every gate finger with its nets and its distances to the diffusion edges
        self.units = []  # every MIM unit: capm box, top and bottom net

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((nm(x1), nm(x2)))
        y1, y2 = sorted((nm(y1), nm(y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Box(x1, y1, x2, y2))

    def wire(self, layer, x1, y1, x2, y2, width):
        half = width / 2
        self.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """A centred array of square cuts inside the box, at least one."""
        for x in spots(x1, x2, size, space):
            for y in spots(y1, y2, size, space):
                self.rect(layer, x, y, x + size, y + size)

    def via(self, x, y, lower, upper):
        """Stacked contacts at one point from metal lower up to metal upper."""
        levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
        for metal in levels:
            self.rect(metal, x - PAD[metal] / 2, y - PAD[metal] / 2, x + PAD[metal] / 2, y + PAD[metal] / 2)
        for metal in levels[1:]:
            cut, size, _ = CUTS[metal]
            self.rect(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        number, _ = LAYERS[layer]
        self.cell.shapes(self.layout.layer(number, 5)).insert(db.Text(text, nm(x), nm(y)))
        self.cell.shapes(self.layout.layer(number, 16)).insert(db.Box(nm(x) - 50, nm(y) - 50, nm(x) + 50, nm(y) + 50))


# DEVICES

def fets(sheet, kind, x, y, islands, below=None, above=None, gap=0.6):
    """Diffusion islands along x, bottoms at y. An island is (w, l, nets), nets running
    sd, gate, sd, ..., gate, sd, or ("tap", w, net) for a well or substrate tap. S/D strips and
    taps drop on m1 to the m2 rail of their net in below, gate heads rise to the rail in above.
    Returns {net: [x of each strip or head]} and the right edge."""
    below, above = below or {}, above or {}
    places, gates = {}, []
    implant = {False: "nsdm" if kind == "n" else "psdm", True: "psdm" if kind == "n" else "nsdm"}
    top = y + max(island[1] if island[0] == "tap" else island[0] for island in islands)

    # a tap sits 0.3 um from diffusion, the two implants meeting halfway
    spans = []
    for k, island in enumerate(islands):
        if k:
            x += 0.3 if (island[0] == "tap") != (islands[k - 1][0] == "tap") else gap
        width = 0.41 if island[0] == "tap" else (len(island[2]) + 1) // 2 * SD + len(island[2]) // 2 * island[1]
        spans.append((x, x + width))
        x += width
    for k, (island, (x1, x2)) in enumerate(zip(islands, spans)):
        grow_left = (x1 - spans[k - 1][1]) / 2 if k else 0.125
        grow_right = (spans[k + 1][0] - x2) / 2 if k + 1 < len(spans) else 0.125
        sheet.rect(implant[island[0] == "tap"], x1 - grow_left, y - 0.125, x2 + grow_right, top + 0.125)

    for island, (x1, x2) in zip(islands, spans):
        if island[0] == "tap":
            _, w, net = island
            sheet.rect("tap", x1, y, x2, y + w)
            strips, nets, margin = [x1 + 0.205], [net], 0.12
        else:
            w, l, nets = island
            sheet.rect("diff", x1, y, x2, y + w)
            strips, nets, margin = [x1 + SD / 2 + k * (SD + l) for k in range(len(nets) // 2 + 1)], nets[0::2], 0.06
        for net, cx in zip(nets, strips):
            rows = spots(y + margin, y + w - margin, 0.17, 0.17)
            for row in rows:
                sheet.rect("licon", cx - 0.085, row, cx + 0.085, row + 0.17)
            li_low, li_high = rows[0] - 0.08, rows[-1] + 0.25
            sheet.rect("li", cx - 0.085, li_low, cx + 0.085, li_high)
            contacts = spots(li_low, li_high, 0.17, 0.19)
            for row in contacts:
                sheet.rect("mcon", cx - 0.085, row, cx + 0.085, row + 0.17)
            bottom = below[net] - 0.16 if net in below else contacts[0] - 0.03
            sheet.rect("m1", cx - 0.145, bottom, cx + 0.145, max(y + w, contacts[-1] + 0.2))
            if net in below:
                sheet.rect("via1", cx - 0.075, below[net] - 0.075, cx + 0.075, below[net] + 0.075)
            places.setdefault(net, []).append(cx)
        if island[0] == "tap":
            continue

        # gates, with one head for each run of neighbours on the same net
        lefts = [x1 + SD + k * (SD + l) for k in range(len(island[2]) // 2)]
        for k, gate in enumerate(lefts):
            sheet.rect("poly", gate, y - 0.13, gate + l, y + w + 0.11)
            gates.append((gate, gate + l))
            sheet.fingers.append({"model": MODELS[kind], "w": w, "l": l, "nets": island[2][2 * k:2 * k + 3],
                                  "sa": round(gate - x1, 4), "sb": round(x2 - gate - l, 4)})
        runs = []
        for k, net in enumerate(island[2][1::2]):
            if runs and runs[-1][0] == net:
                runs[-1][2], runs[-1][4] = lefts[k] + l, k
            else:
                runs.append([net, lefts[k], lefts[k] + l, k, k])
        npc = None
        for net, h1, h2, first, last in runs:
            if h2 - h1 < 0.33:
                h1, h2 = (h1 + h2) / 2 - 0.165, (h1 + h2) / 2 + 0.165
            cx, hy = (h1 + h2) / 2, y + w
            sheet.rect("poly", h1, hy + 0.11, h2, hy + 0.485)
            cols = spots(h1 + 0.08, h2 - 0.08, 0.17, 0.17)
            for col in cols:
                sheet.rect("licon", col, hy + 0.235, col + 0.17, hy + 0.405)
            c1, c2 = cols[0], cols[-1] + 0.17
            npc = [min(npc[0], c1 - 0.1), max(npc[1], c2 + 0.1)] if npc else [c1 - 0.1, c2 + 0.1]
            sheet.rect("li", c1 - 0.08, hy + 0.235, c2 + 0.08, hy + 0.405)
            cols = spots(c1 - 0.08, c2 + 0.08, 0.17, 0.19)
            for col in cols:
                sheet.rect("mcon", col, hy + 0.235, col + 0.17, hy + 0.405)
            sheet.rect("m1", cols[0] - 0.06, hy + 0.205, cols[-1] + 0.23, hy + 0.435)
            # a diode or a dummy: its strips on the gate's net climb to the head on m1, except a strip
            # shared with a gate of another net, whose own head would sit too close
            climbing = [k for k in range(first, last + 2) if nets[k] == net]
            inner = [k for k in climbing if not (k == first > 0 or k == last + 1 < len(lefts))]
            for k in inner or climbing:
                sheet.rect("m1", strips[k] - 0.145, hy - 0.1, strips[k] + 0.145, hy + 0.435)
                sheet.rect("m1", min(strips[k], cx) - 0.145, hy + 0.205, max(strips[k], cx) + 0.145, hy + 0.435)
            if net in above:
                sheet.rect("m1", cx - 0.145, hy + 0.205, cx + 0.145, above[net] + 0.16)
                sheet.rect("via1", cx - 0.075, above[net] - 0.075, cx + 0.075, above[net] + 0.075)
            places.setdefault(net, []).append(cx)
        sheet.rect("npc", npc[0], y + w + 0.135, npc[1], y + w + 0.505)

    if kind != "n":
        sheet.rect("nwell", spans[0][0] - 0.18, y - 0.18, spans[-1][1] + 0.18, top + 0.18)
    if kind == "plvt":
        sheet.rect("lvtn", min(g[0] for g in gates) - 0.18, y - 0.18, max(g[1] for g in gates) + 0.18, top + 0.18)
    for net, rail in [*below.items(), *above.items()]:
        if net in places:
            rail_wire(sheet, rail, *places[net])
    return places, spans[-1][1]


def rail_wire(sheet, y, *xs):
    sheet.rect("m2", min(xs) - 0.16, y - RAIL / 2, max(xs) + 0.16, y + RAIL / 2)


def resistor(sheet, x, y, w, l):
    """One straight res_high_po body from y to y + l, with the kit's 2 um contact heads."""
    sheet.rect("poly", x, y - 2.08, x + w, y + l + 2.08)
    sheet.rect("polyres", x, y, x + w, y + l)
    for base, sign in ((y, -1), (y + l, 1)):
        far = base + sign * 2.0
        for slot in (w / 2 - 0.45, w / 2 + 0.26) if w > 1 else (w / 2 - 0.095,):
            sheet.rect("licon", x + slot, base, x + slot + 0.19, far)
        sheet.rect("li", x, base - sign * 0.08, x + w, base + sign * 2.08)
        sheet.cuts("mcon", x + 0.05, min(base, far), x + w - 0.05, max(base, far), 0.17, 0.19)
        sheet.rect("m1", x + 0.05, base - sign * 0.055, x + w - 0.05, base + sign * 2.05)


def resistor_marks(sheet, x1, y1, x2, y2):
    """Implants over a whole block of res_high_po bodies, given the poly bounding box."""
    grow = max(0.2, (1.27 - x2 + x1) / 2)
    sheet.rect("rpm", x1 - grow, y1 - 0.2, x2 + grow, y2 + 0.2)
    sheet.rect("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    sheet.rect("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)


def mim(sheet, x, y, size, top, bottom):
    """One MIM unit: capm square with its m4 top plate and via3 array. The m3 bottom plate is drawn by the array."""
    sheet.rect("capm", x, y, x + size, y + size)
    sheet.units.append((x, y, size, top, bottom))
    sheet.rect("m4", x + 0.195, y + 0.195, x + size - 0.195, y + size - 0.195)
    sheet.cuts("via3", x + 0.42, y + 0.42, x + size - 0.42, y + size - 0.42, 0.2, 0.2)


def fill_block(sheet, x1, y1, x2, y2):
    """The kit's fill obstruction on every metal, so chip-level metal fill stays out."""
    for layer in ("fillobs_m1", "fillobs_m2", "fillobs_m3", "fillobs_m4", "fillobs_m5"):
        sheet.rect(layer, x1, y1, x2, y2)


# FVC

def fvc(layout):
    sheet = Sheet(layout, "fvc")

    # INPUT RESISTOR
    # Eight straight segments side by side, joined at alternate ends, so no body is bent.
    pitch, length, body = 2.29, 107.35, 3.0
    for k in range(8):
        resistor(sheet, k * pitch, body, 1.41, length)
    for k in range(7):
        base = body - 2.0 if k % 2 == 0 else body + length + 0.5
        sheet.rect("m1", k * pitch + 1.3, base, (k + 1) * pitch + 0.11, base + 1.5)
    resistor_marks(sheet, 0, body - 2.08, 7 * pitch + 1.41, body + length + 2.08)
    sheet.label("m1", "vctrl", 0.7, body + length + 1.0)
    resistor_top = (7 * pitch + 0.705, body + length + 1.0)

    # INTEGRATING CAPACITOR
    # Twelve units on one m3 bottom plate (vc), their m4 top plates (sum) strapped together.
    # Magic reads the full m4 plates as about 4% more C_int, which only scales the integrator's gain.
    unit, gap, x0 = 22.21, 1.2, 20.0
    cells = [(x0 + c * (unit + gap), r * (unit + gap)) for r in range(4) for c in range(3)]
    for x, y in cells:
        mim(sheet, x, y, unit, "sum", "vc")
    sheet.rect("m3", x0 - 0.2, -0.2, x0 + 3 * unit + 2 * gap + 0.2, 4 * unit + 3 * gap + 0.2)
    for c in range(2):
        for r in range(4):
            x = x0 + c * (unit + gap) + unit
            sheet.rect("m4", x - 0.5, r * (unit + gap) + 9, x + gap + 0.5, r * (unit + gap) + 13)
    for r in range(3):
        y = r * (unit + gap) + unit
        sheet.rect("m4", x0 + 9, y - 0.5, x0 + 13, y + gap + 0.5)

    # SWITCHES
    # One row: S/D strips drop to the m2 rails below, gate heads rise to pads above.
    # Plate A wires never run beside or across plate B or sum, whose charge they would disturb.
    rails = dict(zip(["plate_b", "vss", "vc_init", "vc", "vref", "plate_a", "vdd", "sum"], [96.5 + 0.6 * k for k in range(8)]))
    row, pads = 101.4, 104.3
    gates = dict.fromkeys(["phb1", "phb2", "hold", "soft", "fin", "pha1", "hold_b"], pads)
    nmos, right = fets(sheet, "n", x0, row, [
        ("tap", 2, "vss"),
        (2, 0.15, ["vss", "phb1", "plate_b"]),  # XSB1
        (2, 0.15, ["plate_b", "phb2", "sum"]),  # XSB2
        (0.42, 0.15, ["sum", "hold", "vss"]),  # XRS
        (1, 0.15, ["vc_init", "hold", "vc"]),  # XRVN
        (0.42, 1, ["vss", "soft", "plate_a"]),  # XSA2
        (0.42, 0.3, ["plate_a", "fin", "vss"]),  # XSA2F
        (1, 0.15, ["vref", "pha1", "plate_a"]),  # XSA1N
        ("tap", 2, "vss")], below=rails, above=gates)
    lvt, right = fets(sheet, "plvt", right + 1.0, row, [(4, 0.35, ["plate_a", "pha1_b", "vref"]), ("tap", 4, "vref")],  # XSA1P
                      below=rails, above={"pha1_b": pads + 2})
    pmos, right = fets(sheet, "p", right + 1.8, row, [(2, 0.15, ["vc", "hold_b", "vc_init"]), ("tap", 2, "vdd")],  # XRVP
                       below=rails, above=gates)
    for name in gates:
        sheet.label("m2", name, (nmos.get(name) or pmos.get(name))[0], pads)
    sheet.label("m2", "pha1_b", lvt["pha1_b"][0], pads + 2)

    # FEEDBACK CAPACITOR
    # Eight units (2 x 4) in a ring of dummies whose plates both go to vss. Every unit has its full m4
    # top plate and via3 array. m4 never crosses a gap between units, where it would couple plate A to
    # the shared m3 bottom plate: each active unit reaches the plate A trunk in the middle gap, which
    # has no m3, because the two rows have bottom plates of their own, joined on m2 round the trunk's end.
    size, pitch, split, xf, yf = 5.44, 7.44, 5.0, right + 5.5, 96.0
    spacing = pitch - size
    xs = [xf + c * pitch for c in range(6)]
    ys = [yf, yf + pitch, yf + 2 * pitch + split, yf + 3 * pitch + split]
    middle = (ys[1] + size + ys[2]) / 2
    right_edge, top_edge = xs[5] + size, ys[3] + size
    for r, y in enumerate(ys):
        for c, x in enumerate(xs):
            active = 1 <= r <= 2 and 1 <= c <= 4
            mim(sheet, x, y, size, *(("plate_a", "plate_b") if active else ("vss", "vss")))
            if active:
                edge = y + size - 0.195 if r == 1 else y + 0.195
                sheet.rect("m4", x + size / 2 - 0.25, edge, x + size / 2 + 0.25, middle)
            elif r in (0, 3):
                # a dummy reaches its via3 row on the outer edge of the ring
                edge = yf - 0.6 if r == 0 else top_edge + 0.6
                sheet.rect("m4", x + 0.195, edge - 0.2 * (1 if r == 0 else -1), x + size - 0.195, y + size / 2)
                sheet.cuts("via3", x + 0.5, edge - 0.1, x + size - 0.5, edge + 0.1, 0.2, 0.2)
            else:
                edge = xf - 0.6 if c == 0 else right_edge + 0.6
                sheet.rect("m4", edge - 0.2 * (1 if c == 0 else -1), y + 0.195, x + size / 2, y + size - 0.195)
                sheet.cuts("via3", edge - 0.1, y + 0.5, edge + 0.1, y + size - 0.5, 0.2, 0.2)
    outer = (xf - 1.0, yf - 1.0, right_edge + 1.0, top_edge + 1.0)

    # Fill would couple the plates, and the switches' charge, so none goes over the array or the switch row.
    fill_block(sheet, x0 - 0.5, yf - 1.5, outer[2], outer[3])
    hole = (xs[0] + size + 0.2, ys[0] + size + 0.2, xs[5] - 0.2, ys[3] - 0.2)
    sheet.rect("m3", outer[0], outer[1], outer[2], hole[1])
    sheet.rect("m3", outer[0], hole[3], outer[2], outer[3])
    sheet.rect("m3", outer[0], hole[1], hole[0], hole[3])
    sheet.rect("m3", hole[2], hole[1], outer[2], hole[3])
    # Each active unit has a bottom plate of its own, 0.2 um round its capm, so the edges of the m4 plates
    # find little m3 beside them. Straps across the gaps join a row where its plate B vias land.
    low, high = ys[1] + 0.5, ys[2] + size - 0.5
    for y, strap in ((ys[1], low), (ys[2], high)):
        for x in xs[1:5]:
            sheet.rect("m3", x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)
        sheet.rect("m3", xs[1] + size, strap - 0.4, xs[4], strap + 0.4)

    # PLATE AND SUPPLY COLUMNS
    # m3 columns between the switches and C_F, each with a via2 onto its own rail; vss sits
    # between the two plates, and neither plate wire crosses the other.
    columns = {"plate_b": xf - 2.5, "vss": xf - 3.5, "plate_a": xf - 4.5}
    far = xs[5] - spacing / 2
    starts = {"plate_b": low, "vss": yf - 0.6, "plate_a": middle}
    sheet.wire("m4", columns["plate_a"], middle, xs[4] + size / 2, middle, 0.4)
    for x in xs[1:4]:
        for y in (low, high):
            sheet.via(x + size + spacing / 2, y, "m2", "m3")
    sheet.wire("m2", columns["plate_b"], low, far, low, 0.4)
    sheet.wire("m2", xs[1] + size + spacing / 2, high, far, high, 0.4)
    sheet.wire("m2", far, low, far, high, 0.4)
    sheet.via(xf - 0.6, yf - 0.6, "m2", "m3")
    sheet.wire("m2", columns["vss"], yf - 0.6, xf - 0.6, yf - 0.6, 0.38)
    for net, x in columns.items():
        sheet.via(x, starts[net], *(("m3", "m4") if net == "plate_a" else ("m2", "m3")))
        sheet.wire("m3", x, starts[net], x, rails[net], 0.4)
        sheet.via(x, rails[net], "m2", "m3")

    # SUM AND VC
    # sum reaches the resistor on m2 and the C_int top plate through an m3 stub that keeps
    # 1.2 um from the bottom plate; vc is a tab of the bottom plate itself.
    top = 4 * unit + 3 * gap
    sheet.via(*resistor_top, "m1", "m2")
    sheet.wire("m2", resistor_top[0], resistor_top[1], resistor_top[0], rails["sum"], 0.38)
    sheet.wire("m4", x0 + 1.5, top - 1.0, x0 + 1.5, 95.0, 1.0)
    sheet.via(x0 + 1.5, 95.0, "m3", "m4")
    sheet.wire("m3", x0 + 1.5, 95.0, x0 + 1.5, rails["sum"], 0.4)
    sheet.via(x0 + 1.5, rails["sum"], "m2", "m3")
    sheet.rect("m3", x0 + 6.0, top, x0 + 6.6, rails["vc"] + 0.25)
    sheet.via(x0 + 6.3, rails["vc"], "m2", "m3")

    # RAILS AND PINS
    ends = {"sum": [resistor_top[0], x0 + 1.5], "vc": [x0 + 6.3], **{net: [x] for net, x in columns.items()}}
    for net, y in rails.items():
        xs = nmos.get(net, []) + lvt.get(net, []) + pmos.get(net, []) + ends.get(net, [])
        rail_wire(sheet, y, *xs)
    for net in ["vdd", "vss", "vref", "vc_init", "vc", "sum"]:
        sheet.label("m2", net, (nmos.get(net) or lvt.get(net) or pmos.get(net))[0], rails[net])
    return sheet


# OPAMP

def stack(sheet, x, y, rows, columns):
    """fets() rows from y upwards, each between its own rails. A rail whose net has an m3
    column runs on to it and drops a via2 there. Returns {net: [(rail y, first x)]} and the top."""
    found = {}
    for kind, islands, below, above, *gap in rows:
        below = {net: y + 0.6 * k for k, net in enumerate(below)}
        row = y + 0.6 * len(below) + 0.1
        tallest = max(island[1] if island[0] == "tap" else island[0] for island in islands)
        above = {net: row + tallest + 0.9 + 0.6 * k for k, net in enumerate(above)}
        places, right = fets(sheet, kind, x, row, islands, below, above, *gap)
        assert right < min(columns.values()) - 1.0
        for net, rail in [*below.items(), *above.items()]:
            found.setdefault(net, []).append((rail, places[net][0]))
            if net in columns:
                rail_wire(sheet, rail, *places[net], columns[net])
                sheet.via(columns[net], rail, "m2", "m3")
        y = max(above.values()) + 1.0
    return found, y


def bridge(sheet, x1, x2, y):
    """A resistor head or plate reaches a column over the others on m4."""
    sheet.via(x1, y, "m1", "m4")
    sheet.wire("m4", x1, y, x2, y, 0.5)
    sheet.via(x2, y, "m3", "m4")


def opamp(layout):
    sheet = Sheet(layout, "opamp")
    # Pairs of fingers share a drain. The order is mirror-antisymmetric, so every finger of A has a finger of B
    # at the mirrored place with sa and sb swapped, and both sides see the same diffusion-edge stress; its
    # centroids also coincide. Two dummies tied to tail close each end of the same diffusion.
    ends = ["tail", "tail", "tail", "tail"]
    pair = ["tail"] + ends
    for side in "baababba":
        gate, drain = ("inn", "fold_a") if side == "a" else ("inp", "fold_b")
        pair += [gate, drain, gate, "tail"]
    pair += ends
    # Eight sinks a side, in pairs sharing a drain, four islands of A B or B A between dummies tied to vss,
    # so that each island's edge stress falls equally on both sides and the islands stay within reach of
    # their taps. The islands sit A B, B A over B A, A B, a common centroid. One dummy of 4 um already
    # puts the first active gate 4.58 um from the edge of its diffusion.
    def sinks(order):
        fingers = ["vss", "vss", "vss"]
        for side in order:
            fingers += ["nsink", "fold_" + side, "nsink", "vss"]
        return (7.5, 4, fingers + ["vss", "vss"])
    # Every current mirror's fingers, its reference diode's included, sit two to an island between dummies
    # tied to the outer strips, so each finger sees the same diffusion edges and the mirror ratios hold.
    def unit(w, l, left, right, gates, source):
        """Two fingers on one diffusion between dummies: left and right are their outer strips' nets."""
        return (w, l, [left, left, left, gates[0], source, gates[1], right, right, right])
    tail_unit = (4, 2, ["vdd", "vdd", "vdd", "pbias", "tail", "pbias", "vdd", "vdd", "vdd"])
    load_unit = (2, 1, ["vss", "vss", "vss", "nbias", "out", "nbias", "vss", "vss", "vss"])
    drivers = ["out"] + ["n1", "vdd", "n1", "out"] * 2

    # Rows run from the tail up to the second stage, so that the fold, mirror and n1 wires stay short.
    # Quiet rails keep the sensitive ones (fold_a, fold_b, md, n1) apart wherever a row has enough.
    # Taps stand between every two islands of a long row.
    rows = [
        # TAIL AND PMOS MIRRORS
        ("p", [("tap", 4, "vdd"), tail_unit, tail_unit, ("tap", 4, "vdd"), tail_unit, tail_unit, ("tap", 4, "vdd"),
               unit(4, 2, "pbias", "nsink", ["pbias", "pbias"], "vdd"), unit(4, 2, "ncas", "vdd", ["pbias", "vdd"], "vdd"),
               ("tap", 4, "vdd")],
         ["ncas", "nsink", "tail", "vdd"], ["pbias"]),
        # INPUT PAIR
        ("plvt", [("tap", 20, "vdd"), (20, 1, pair), ("tap", 20, "vdd")],
         ["fold_b", "tail", "fold_a", "vdd"], ["inn", "inp"], 0.3),
        # FOLDED SINKS
        ("n", [("tap", 7.5, "vss"), sinks("ab"), ("tap", 7.5, "vss"), sinks("ba"), ("tap", 7.5, "vss")],
         ["fold_b", "vss", "fold_a"], ["nsink"]),
        ("n", [("tap", 7.5, "vss"), sinks("ba"), ("tap", 7.5, "vss"), sinks("ab"), ("tap", 7.5, "vss")],
         ["fold_b", "vss", "fold_a"], ["nsink"]),
        # NMOS CASCODES, THEIR BIAS AND THE SINKS' DIODE
        # The diode's two fingers take the places of a sink pair in an island of the sinks' length.
        ("n", [("tap", 5, "vss"), (5, 0.5, ["md", "ncas", "fold_a", "ncas", "md"]), (5, 0.5, ["n1", "ncas", "fold_b", "ncas", "n1"]),
               (5, 0.5, ["ncas_r", "ncas", "ncas"]), ("tap", 6, "vss"),
               (6, 4, ["vss", "vss", "vss", "nsink", "nsink", "nsink"] + ["vss"] * 7), ("tap", 6, "vss")],
         ["md", "fold_a", "vss", "fold_b", "ncas_r", "n1"], ["ncas", "nsink"]),
        # CASCODED MIRROR, DRIVER AND ENABLE SWITCHES
        ("p", [("tap", 10, "vdd"), (10, 0.25, drivers), (6, 1, ["ma", "md", "vdd", "md", "mb"]), (5, 0.5, ["md", "pcas", "ma"]),
               (5, 0.5, ["mb", "pcas", "n1"]), (2.5, 0.5, ["pcas_r", "pcas", "pcas"]), (1, 0.15, ["pbias", "run", "vdd", "run", "pcas"]),
               (1, 0.15, ["md", "run", "vdd", "run", "n1"]), (1, 0.15, ["run_b", "run", "vdd"]), ("tap", 10, "vdd")],
         ["pbias", "run_b", "pcas", "md", "ma", "mb", "pcas_r", "vdd", "n1", "out"], ["n1", "pcas", "md", "run"]),
        # SECOND-STAGE LOAD
        ("n", [("tap", 2, "vss"), load_unit, load_unit, ("tap", 2, "vss"), load_unit, load_unit, ("tap", 2, "vss"),
               load_unit, load_unit, ("tap", 2, "vss"), load_unit, ("tap", 2, "vss")],
         ["out", "vss"], ["nbias"]),
        # BIAS MASTER, ITS COPIES, ENABLE AND WAKE SWITCHES
        ("n", [("tap", 2, "vss"), unit(2, 1, "ibias", "pbias", ["ibias", "nbias"], "vss"), unit(2, 1, "pcas", "vss", ["nbias", "vss"], "vss"),
               ("tap", 2, "vss"),
               (1, 0.15, ["ibias", "run_b", "vss", "run_b", "nbias"]), (1, 0.15, ["nsink", "run_b", "vss", "run_b", "ncas"]),
               (1, 0.15, ["ibias", "run", "nbias"]), (0.5, 0.15, ["run_b", "run", "vss"]), (2, 0.15, ["n1", "wake", "out"]),
               ("tap", 2, "vss")],
         ["out", "vss", "ibias", "nbias", "pbias", "pcas", "nsink", "ncas", "run_b", "n1"], ["nbias", "run_b", "run", "wake"]),
    ]
    # m3 columns right of the rows; quiet nets sit between the sensitive ones
    order = ["tail", "fold_a", "vss", "fold_b", "nsink", "md", "pbias", "n1", "vdd", "out", "ncas", "pcas", "run",
             "run_b", "nbias", "ncas_r", "pcas_r"]
    channel = 66.0
    columns = {net: channel + k for k, net in enumerate(order)}
    found, top = stack(sheet, 0, 0, rows, columns)

    # BIAS RESISTORS
    # Straight 0.35 um bodies beside the channel, each end bridged to its column on m4.
    ends = {}
    right = channel + len(order) + 1.0
    for k, (low, high, length) in enumerate([("vss", "ncas_r", 40), ("pcas_r", "vdd", 85)]):
        x = right + 2.2 * k
        resistor(sheet, x, 4.0, 0.35, length)
        resistor_marks(sheet, x, 4.0 - 2.08, x + 0.35, 4.0 + length + 2.08)
        for net, y in ((low, 3.5 - k), (high, 4.5 + length)):
            bridge(sheet, x + 0.175, columns[net], y)
            ends[net] = [y]

    # MILLER COMPENSATION
    # Cc sits above the rows with its top plate (n1) on m4; Rz joins its bottom plate (cc_r) to out.
    # Magic reads the full m4 plate as about 4% more Cc, which the phase margin allows for.
    size, yc = 22.0, top + 2.0
    sheet.rect("m3", -0.2, yc - 0.2, size + 0.2, yc + size + 0.2)
    mim(sheet, 0, yc, size, "n1", "cc_r")
    sheet.wire("m4", size - 1.0, yc + size / 2, columns["n1"], yc + size / 2, 1.0)
    sheet.via(columns["n1"], yc + size / 2, "m3", "m4")
    ends["n1"] = [yc + size / 2]
    xz, rz = size + 3.0, 4.5
    resistor(sheet, xz, yc + 4.0, 0.35, rz)
    resistor_marks(sheet, xz, yc + 4.0 - 2.08, xz + 0.35, yc + 4.0 + rz + 2.08)
    sheet.via(xz + 0.175, yc + 5.0 + rz, "m1", "m3")
    sheet.wire("m3", size, yc + 5.0 + rz, xz + 0.175, yc + 5.0 + rz, 0.5)
    bridge(sheet, xz + 0.175, columns["out"], yc + 3.0)
    ends["out"] = [yc + 3.0]

    # COLUMNS AND PINS
    for net, x in columns.items():
        ys = [rail for rail, _ in found.get(net, [])] + ends.get(net, [])
        if ys:
            sheet.wire("m3", x, min(ys), x, max(ys), 0.4)
    for net in ["vdd", "vss", "run", "wake", "ibias", "nbias", "inp", "inn", "out"]:
        rail, x = found[net][-1]
        sheet.label("m2", net, x, rail)
    return sheet


# OUTPUT

def table(sheet):
    """The device table that layout/annotate.py reads: every finger with its sa and sb, and for every
    MIM unit the m4 over its capm (area, and the m4 edges inside it), which Magic couples to the m3 plate."""
    m4 = db.Region(sheet.cell.begin_shapes_rec(sheet.layout.layer(*LAYERS["m4"]))).merged()
    plates = []
    for x, y, size, top, bottom in sheet.units:
        box = db.Region(db.Box(nm(x), nm(y), nm(x + size), nm(y + size)))
        over = m4 & box
        inside = over.edges() - box.edges()
        plates.append({"top": top, "bottom": bottom, "area_um2": round(over.area() * 1e-6, 4),
                       "edge_um": round(inside.length() * 1e-3, 4)})
    return {"cell": sheet.cell.name, "fingers": sheet.fingers, "plates": plates}


def picture(path, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(path), True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 800, 800)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=Path("build/layout"))
    parser.add_argument("--png", type=Path, help="also render each cell into this folder")
    args = parser.parse_args()
    (args.out / "bare").mkdir(parents=True, exist_ok=True)
    for draw in (fvc, opamp):
        layout = db.Layout()
        layout.dbu = 0.001
        sheet = draw(layout)
        gds = args.out / f"{sheet.cell.name}.gds"
        layout.write(str(gds))
        (args.out / f"{sheet.cell.name}.devices.json").write_text(json.dumps(table(sheet), indent=1) + "\n")
        if args.png:
            picture(gds, args.png / f"layout_{sheet.cell.name}.png")

        # Magic drops every fringe and sidewall capacitance under the fill obstruction layers, so the
        # project's own netlist is extracted from a copy without them.
        for name, spec in LAYERS.items():
            if name.startswith("fillobs"):
                layout.clear_layer(layout.layer(*spec))
        layout.write(str(args.out / "bare" / gds.name))


if __name__ == "__main__":
    main()
