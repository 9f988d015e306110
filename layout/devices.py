# ============================================================================
# devices.py  device, tap, via and wire helpers of the LEPIF layout scripts
# ============================================================================
# Every shape is drawn here or by a cell's own script; nothing of the kit's
# PCells or generators is used. The helpers take and return um (db.DBox) and
# snap to the 5 nm grid. Each one draws a shape that is clean in the kit's
# KLayout deck and in Magic's full DRC on its own; what lies between shapes
# is the caller's. A cell's script (layout/<cell>.py) holds its floorplan.
#
# Conventions:
#  - Sizes come from cells/<block>.spice through read_spice(); a re-size is a
#    re-run. A MOS line's comment may hold `units N`: N fingers of w/N.
#  - Grid 5 nm; place rows and blocks on 10 nm.
#  - met1 runs vertical (S/D stripes, gate bars are short horizontal pieces),
#    met2 horizontal (strap() bars over the rows), met3 vertical, met4
#    horizontal and MIM top plates. li1 only inside devices and taps.
#
# `python layout/devices.py --self-test DIR` writes a test cell of every
# helper (DIR/build/gds/prim.gds) and its netlist (DIR/cells/prim.spice).

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"


# ----------------------------------------------------------------------------
# Layers (sky130A.lyp)
# ----------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
    "capm": (89, 44),
}
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}


# ----------------------------------------------------------------------------
# Rules in nm (SKY130 rule names in the comments)
# ----------------------------------------------------------------------------

GRID = 5
METALS = ["poly", "li1", "met1", "met2", "met3", "met4"]
WIDTH = {"li1": 170, "met1": 140, "met2": 140, "met3": 300, "met4": 300}
AREA = {"li1": 56_100, "met1": 83_000, "met2": 67_600, "met3": 240_000, "met4": 240_000}  # nm^2
# Cut from METALS[i] up to METALS[i+1]: layer, size, space, then the enclosure
# by the lower and by the upper metal, each on all sides and on two opposite sides.
CUTS = {
    "poly": ("licon", 170, 170, (50, 80), (0, 80)),     # licon.8/8a, li.5
    "li1": ("mcon", 170, 190, (0, 0), (30, 60)),        # met1.4/5
    "met1": ("via", 150, 170, (55, 85), (55, 85)),      # via.4a/5a, met2.4/5
    "met2": ("via2", 200, 200, (40, 85), (65, 65)),     # via2.4/4a, met3.4
    "met3": ("via3", 200, 200, (60, 90), (65, 65)),     # via3.4/5, met4.3
}

SD = 290              # source/drain stripe: licon 170 + 2 x 55 to the gate (licon.11)
ENDCAP = 130          # poly.8
HEAD = 330            # poly head around a gate licon
POLY_SPACE = 210      # poly.2
GATE_CONTACT = {"n": 190, "p": 235}   # gate licon to n or p diffusion (licon.14)
IMPLANT = 125         # nsdm/psdm enclosure of diff and tap
NWELL = 180           # nwell enclosure of p-diff and n-tap
LVTN = 180            # lvtn enclosure of the gates
TAP_CONTACT = 120     # tap enclosure of licon, one direction (licon.7)
RES_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
RES_HEAD = 2160       # poly head: licon 2.0 um + 2 x 80
RPM_WIDTH = 1270      # rpm.1a
MIM_PLATE = 200       # met3 enclosure of capm; capm.3 asks 140
MIM_VIA = 300         # capm enclosure of via3; capm.4 asks 140
MIM_STRIP = 1160      # bottom-plate via3 strip, from the capm edge


# ----------------------------------------------------------------------------
# Geometry basics
# ----------------------------------------------------------------------------

def nm(value):
    """um to nm on the 5 nm grid."""
    return GRID * round(value * 1000 / GRID)


def um(x1, y1, x2, y2):
    """A DBox in um from nm corners."""
    return db.DBox(x1 / 1000, y1 / 1000, x2 / 1000, y2 / 1000)


def nmbox(box):
    return nm(box.left), nm(box.bottom), nm(box.right), nm(box.top)


def _down(value):
    return value - value % GRID


def round_up(value, step=GRID):
    return -(-value // step) * step


def snap(value):
    """um up to the 10 nm placement grid."""
    return round_up(nm(value), 2 * GRID) / 1000


def layer(cell, name):
    """The layout's index of a named layer, label ("met1.label") or pin ("met1.pin")."""
    base, _, kind = name.partition(".")
    spec = {"": LAYERS, "label": LABELS, "pin": PINS}[kind][base]
    return cell.layout().layer(*spec)


def _rect(cell, name, x1, y1, x2, y2):
    if x2 <= x1 or y2 <= y1:
        raise ValueError(f"empty {name} box {x1} {y1} {x2} {y2} nm")
    if any(v % GRID for v in (x1, y1, x2, y2)):
        raise ValueError(f"{name} box {x1} {y1} {x2} {y2} nm is off the 5 nm grid")
    cell.shapes(layer(cell, name)).insert(db.Box(x1, y1, x2, y2))
    return (x1, y1, x2, y2)


def rect(cell, name, box):
    """Draw one box (um) on a named layer; returns it snapped to the grid."""
    return um(*_rect(cell, name, *nmbox(box)))


def expand(box, dx, dy=None):
    dy = dx if dy is None else dy
    return box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy


def join(*boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def new_layout():
    """An empty layout in nm database units."""
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


# ----------------------------------------------------------------------------
# SPICE reader
# ----------------------------------------------------------------------------

@dataclass
class Device:
    """One device line of a block's netlist. Sizes in um."""
    name: str
    nets: tuple
    model: str
    w: float
    l: float
    units: int = 1
    comment: str = ""

    @property
    def kind(self):
        """One of n, p (MOS), res, cap."""
        if "res_" in self.model:
            return "res"
        if "cap_" in self.model:
            return "cap"
        return "p" if "pfet" in self.model else "n"

    d = property(lambda self: self.nets[0])
    g = property(lambda self: self.nets[1])
    s = property(lambda self: self.nets[2])
    b = property(lambda self: self.nets[3])


def read_spice(block, folder=CELLS):
    """Devices of cells/<block>.spice, or of a path or netlist text, by name in file order.

    MOS lines give nets (d, g, s, b); res_high_po lines (a, b, body); cap_mim
    lines (top, bottom). `units N` in a comment sets the finger count."""
    if "\n" in str(block):
        text = str(block)
    else:
        path = Path(block)
        path = path if path.suffix == ".spice" else Path(folder) / f"{block}.spice"
        text = path.read_text()
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    devices = {}
    for line in lines:
        code, _, comment = line.partition("$")
        words = code.split()
        if not words or not words[0][0] in "Xx":
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        model = plain[-1]
        if not model.startswith("sky130_fd_pr__"):
            continue
        units = re.search(r"\bunits\s+(\d+)", comment)
        devices[plain[0]] = Device(plain[0], tuple(plain[1:-1]), model, float(values["w"]),
                                   float(values["l"]), int(units.group(1)) if units else 1,
                                   comment.strip())
    return devices


# ----------------------------------------------------------------------------
# Cuts, via stacks, wires, labels
# ----------------------------------------------------------------------------

def _count(length, size, space):
    return max(0, (length + space) // (size + space))


def _array(cell, name, box, size, space, mx, my):
    """As many cuts as fit in box less margins mx, my, centred. Returns their
    bounding box, or None when none fits."""
    x1, y1, x2, y2 = box[0] + mx, box[1] + my, box[2] - mx, box[3] - my
    nx, ny = _count(x2 - x1, size, space), _count(y2 - y1, size, space)
    if nx < 1 or ny < 1:
        return None
    ox = x1 + _down((x2 - x1 - nx * size - (nx - 1) * space) // 2)
    oy = y1 + _down((y2 - y1 - ny * size - (ny - 1) * space) // 2)
    for i in range(nx):
        for j in range(ny):
            x, y = ox + i * (size + space), oy + j * (size + space)
            _rect(cell, name, x, y, x + size, y + size)
    return ox, oy, ox + nx * (size + space) - space, oy + ny * (size + space) - space


def _cuts(cell, lower, box):
    """The cuts from metal lower up, inside box with the lower metal's enclosure.
    Returns the upper metal's box: box joined with the cuts and its enclosure."""
    name, size, space, (edge, side), (up_edge, up_side) = CUTS[lower]
    margins = max(((edge, side), (side, edge)), key=lambda m: (
        _count(box[2] - box[0] - 2 * m[0], size, space) * _count(box[3] - box[1] - 2 * m[1], size, space)))
    cuts = _array(cell, name, box, size, space, *margins)
    if cuts is None:
        raise ValueError(f"no {name} fits in {um(*box)}")
    pads = [join(box, expand(cuts, up_edge, up_side)), join(box, expand(cuts, up_side, up_edge))]
    return min(pads, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))


def _pad(cell, metal, box, grow=True):
    """A metal box widened to the layer's minimum width and area."""
    x1, y1, x2, y2 = box
    if grow and metal in AREA:
        need = WIDTH[metal]
        if x2 - x1 < need:
            x1, x2 = x1 - round_up((need - x2 + x1) // 2), x2 + round_up((need - x2 + x1) // 2)
        if y2 - y1 < need:
            y1, y2 = y1 - round_up((need - y2 + y1) // 2), y2 + round_up((need - y2 + y1) // 2)
        if (x2 - x1) * (y2 - y1) < AREA[metal]:
            if x2 - x1 <= y2 - y1:
                add = round_up(-(-AREA[metal] // (y2 - y1)) - (x2 - x1), 2 * GRID) // 2
                x1, x2 = x1 - add, x2 + add
            else:
                add = round_up(-(-AREA[metal] // (x2 - x1)) - (y2 - y1), 2 * GRID) // 2
                y1, y2 = y1 - add, y2 + add
    return _rect(cell, metal, x1, y1, x2, y2)


def _hold(metal, box):
    """box widened, symmetrically and as little as may be, to hold one cut up from metal."""
    _, size, _, (edge, side), _ = CUTS[metal]
    options = []
    for nx, ny in ((size + 2 * edge, size + 2 * side), (size + 2 * side, size + 2 * edge)):
        dx = round_up(max(0, nx - box[2] + box[0]), 2 * GRID) // 2
        dy = round_up(max(0, ny - box[3] + box[1]), 2 * GRID) // 2
        options.append(expand(box, dx, dy))
    return min(options, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))


def _via_stack(cell, lower, upper, box, grow=True):
    first, last = METALS.index(lower), METALS.index(upper)
    if first >= last:
        raise ValueError(f"via_stack goes up: {lower} to {upper}")
    for level in range(first, last):
        metal = METALS[level]
        if grow or level > first:
            box = _hold(metal, box)
        if metal == "poly":
            _rect(cell, "poly", *box)
        else:
            box = _pad(cell, metal, box, grow or level > first)
        upper_box = _cuts(cell, metal, box)
        if metal == "poly":
            _rect(cell, "npc", *expand(upper_box, 100))
        box = upper_box
    return _pad(cell, upper, box, grow)


def via_stack(cell, lower, upper, box, grow=True):
    """Cut arrays from lower up to upper (poly, li1, met1..met4), starting on a
    lower-metal box: each level's cuts fill the box less that metal's enclosure,
    and the next metal covers the box and its cuts' enclosure (a met2 bar of 0.32
    um takes a via2; its met3 pad is wider). Pads grow to the minimum width and
    area (met3/met4: 0.49 um square) except the lower and upper ones when grow is
    False. Returns the upper pad (um). From poly it adds npc; keep such a licon
    0.19 um off diff."""
    return um(*_via_stack(cell, lower, upper, nmbox(box), grow))


def trunk_tap(cell, lower, trunk, box):
    """Vias from a lower-metal box up to a met3 trunk where the two overlap."""
    cross = trunk & box
    if cross.empty() or cross.width() <= 0 or cross.height() <= 0:
        raise ValueError(f"trunk {trunk} misses {box}")
    via_stack(cell, lower, "met3", cross, grow=False)


def wire(cell, metal, path, width=None):
    """A box, or a Manhattan path of (x, y) points (um) of the given width, drawn
    as boxes whose ends reach width/2 past each point. Returns the boxes (um)."""
    if isinstance(path, db.DBox):
        return [rect(cell, metal, path)]
    half = round_up(nm(width or WIDTH[metal] / 1000) // 2)
    points = [(nm(x), nm(y)) for x, y in path]
    boxes = []
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise ValueError(f"wire segment {xa, ya} to {xb, yb} nm is not Manhattan")
        boxes.append(um(*_rect(cell, metal, min(xa, xb) - half, min(ya, yb) - half,
                               max(xa, xb) + half, max(ya, yb) + half)))
    return boxes


def strap(cell, boxes, at, lower="met1", upper="met2", width=None, vertical=False):
    """A bar on upper across the given lower-metal boxes, with a via stack onto
    each one where the bar crosses it. Horizontal at y = at (um), or vertical at
    x = at. Default width: one cut with its enclosure (met2 0.32 um). Returns the bar."""
    name, size, _, _, (_, side) = CUTS[METALS[METALS.index(upper) - 1]]
    wide = round_up(nm(width) if width else max(size + 2 * side, WIDTH[upper]), 2 * GRID)
    centre = nm(at)
    spans = [nmbox(box) for box in boxes]
    if vertical:
        bar = (centre - wide // 2, min(b[1] for b in spans), centre + wide // 2, max(b[3] for b in spans))
    else:
        bar = (min(b[0] for b in spans), centre - wide // 2, max(b[2] for b in spans), centre + wide // 2)
    for span in spans:
        cross = (max(span[0], bar[0]), max(span[1], bar[1]), min(span[2], bar[2]), min(span[3], bar[3]))
        _via_stack(cell, lower, upper, cross, grow=False)
    return um(*_rect(cell, upper, *bar))


def label(cell, net, metal, box):
    """Mark a port: the net's text on the metal's label layer and a pin box on
    its pin layer, over the drawn metal box (um)."""
    x1, y1, x2, y2 = nmbox(box)
    _rect(cell, f"{metal}.pin", x1, y1, x2, y2)
    cell.shapes(layer(cell, f"{metal}.label")).insert(
        db.Text(net, db.Trans(db.Point((x1 + x2) // 2, (y1 + y2) // 2))))


# ----------------------------------------------------------------------------
# MOS rows
# ----------------------------------------------------------------------------

@dataclass
class Terminal:
    """A net's met1 box on a row."""
    net: str
    box: db.DBox


@dataclass
class Row:
    """A drawn MOS row: S/D stripes left to right, gate bars, its diffusion and
    outer box (implants, wells and poly included), all in um."""
    sd: list
    gates: list
    diff: db.DBox
    box: db.DBox
    fingers: str = ""

    def stripes(self, net):
        """The met1 boxes of the S/D stripes on net."""
        return [t.box for t in self.sd if t.net == net]

    def gate(self, net):
        """The met1 boxes of the gate bars on net."""
        return [t.box for t in self.gates if t.net == net]

    def tracks(self):
        """The y (um) of every met2 strap() bar that fits over the stripes, bottom up,
        0.46 um apart (0.32 um bar, 0.14 um space)."""
        low, high = nm(self.diff.bottom) + 160, nm(self.diff.top) - 160
        return [(low + 460 * k) / 1000 for k in range((high - low) // 460 + 1)]


@dataclass
class _Finger:
    gate: str
    left: str
    right: str
    side: str
    dummy: str = ""
    letter: str = "-"


def _orient(order):
    """S/D nets left to right for fingers of (device) in order, adjacent fingers
    sharing a stripe; None if they cannot."""
    for first in ("s", "d"):
        nets, ok = [], True
        for i, dev in enumerate(order):
            left = getattr(dev, first) if i == 0 else nets[-1]
            if left == dev.s:
                right = dev.d
            elif left == dev.d:
                right = dev.s
            else:
                ok = False
                break
            nets += [left, right] if i == 0 else [right]
        if ok:
            return nets
    return None


def mos(cell, x, y, devices, pattern=None, gates=None, dummies=0, whole=True):
    """A row of gate fingers in one diffusion, lower-left diffusion corner at (x, y) um.

    devices: Device or list of them (letters A, B, ... in order), all of one model,
    l, bulk and finger width w/units. pattern: one letter a finger, e.g. "ABBA"
    (default "A" * units); each device's letter count must equal its units unless
    whole is False (a device split over rows). Adjacent fingers share their S/D
    stripe, so neighbours must share a net; orientation is chosen here.
    gates: {device name or letter: "top" or "bottom"} for the gate contact row;
    by default the first gate net goes on top, the second at the bottom.
    dummies: fingers added at each end, or a (left, right) pair of counts, gate
    and S/D tied to the end stripe's net,
    so LVS drops them (their gate row is the side the neighbour leaves free).
    Every S/D stripe gets licon, li1, mcon and a 0.26 um met1 stripe as tall as
    the diffusion; gates on one side with one net are joined by poly, li1 and a
    0.26 um met1 bar. Returns a Row."""
    devices = [devices] if isinstance(devices, Device) else list(devices)
    letters = {chr(65 + i): dev for i, dev in enumerate(devices)}
    first = devices[0]
    pattern = pattern or "A" * first.units
    if len(devices) > 1 and pattern == "A" * first.units:
        raise ValueError("give a pattern for a row of several devices")
    for letter, dev in letters.items():
        if dev.kind not in "np":
            raise ValueError(f"{dev.name} is not a MOS")
        if (dev.model, dev.l, dev.b) != (first.model, first.l, first.b):
            raise ValueError(f"{dev.name} differs from {first.name} in model, l or bulk")
        if whole and pattern.count(letter) != dev.units:
            raise ValueError(f"{dev.name} has units {dev.units} but "
                             f"{pattern.count(letter)} fingers in {pattern!r}")
    finger = {round(dev.w * 1000 / dev.units / (2 * GRID)) * 2 * GRID for dev in devices}
    if len(finger) > 1:
        raise ValueError(f"finger widths differ: {sorted(finger)} nm")
    W, L, kind = finger.pop(), nm(first.l), first.kind
    if W < 360 or (first.model.endswith("_lvt") and W < 420):
        raise ValueError(f"finger width {W} nm is too narrow for {first.model}")
    if L % (2 * GRID):
        raise ValueError(f"l = {first.l} um: use a multiple of 10 nm")

    order = [letters[c] for c in pattern]
    nets = _orient(order)
    if nets is None:
        raise ValueError(f"pattern {pattern!r}: neighbouring fingers share no S/D net")
    sides = dict(gates or {})
    if not sides:
        for net, side in zip(dict.fromkeys(dev.g for dev in order), ("top", "bottom")):
            sides.update({dev.name: side for dev in devices if dev.g == net})
    side_of = {dev.name: sides.get(dev.name, sides.get(letter)) for letter, dev in letters.items()}
    if None in side_of.values():
        raise ValueError(f"give the gate side of each device: {side_of}")
    flip = {"top": "bottom", "bottom": "top"}
    fingers = [_Finger(dev.g, nets[i], nets[i + 1], side_of[dev.name], letter=c)
               for i, (c, dev) in enumerate(zip(pattern, order))]
    before, after = (dummies, dummies) if isinstance(dummies, int) else dummies
    left = [_Finger(nets[0], nets[0], nets[0], flip[fingers[0].side], "left") for _ in range(before)]
    right = [_Finger(nets[-1], nets[-1], nets[-1], flip[fingers[-1].side], "right") for _ in range(after)]
    fingers = left + fingers + right
    n = len(fingers)

    # Stripe widths: wider where a gate head faces a neighbour's poly.
    over = max(0, round_up((HEAD - L + 1) // 2))
    gaps = [SD]
    for a, b in zip(fingers, fingers[1:]):
        need = SD
        for side in ("top", "bottom"):
            if a.side == side and b.side == side and a.gate != b.gate:
                need = max(need, POLY_SPACE + 2 * over)
            elif (a.side == side) != (b.side == side):
                need = max(need, POLY_SPACE + over)
        gaps.append(round_up(need, 2 * GRID))
    gaps.append(SD)
    x0, y0 = nm(x), nm(y)
    starts, polys, pos = [], [], x0
    for i in range(n + 1):
        starts.append(pos)
        pos += gaps[i]
        if i < n:
            polys.append(pos)
            pos += L
    diff = (x0, y0, pos, y0 + W)
    stripe_nets = [f.left for f in fingers] + [fingers[-1].right]

    # S/D stripes.
    sd = []
    for i, start in enumerate(starts):
        cx = start + gaps[i] // 2
        column = (cx - 85, y0 + 60, cx + 85, y0 + W - 60)
        count = (column[3] - column[1] + 170) // 340
        span = count * 170 + (count - 1) * 170
        low = column[1] + _down((column[3] - column[1] - span) // 2)
        for j in range(count):
            _rect(cell, "licon", cx - 85, low + 340 * j, cx + 85, low + 340 * j + 170)
        li = (cx - 85, min(low - 80, y0 + 60), cx + 85, max(low + span + 80, y0 + W - 60))
        _rect(cell, "li1", *li)
        _array(cell, "mcon", (cx - 85, y0, cx + 85, y0 + W), 170, 190, 0, 60)
        sd.append(_rect(cell, "met1", cx - 130, y0, cx + 130, y0 + W))

    # Gates, heads and gate rows.
    c = GATE_CONTACT[kind]
    top, bottom = y0 + W, y0

    def band(side, a, b):
        return (top + a, top + b) if side == "top" else (bottom - b, bottom - a)

    shapes = []
    heads = {"top": [], "bottom": []}
    for i, f in enumerate(fingers):
        pl = polys[i]
        far = band(f.side, -W - ENDCAP, c + 250)
        _rect(cell, "poly", pl, far[0], pl + L, far[1])
        shapes.append((pl, far[0], pl + L, far[1]))
        hy = band(f.side, c - 80, c + 250)
        head = (pl - over, hy[0], pl + L + over, hy[1])
        if over:
            _rect(cell, "poly", *head)
        lx = pl + (L - 170) // 2
        cy = band(f.side, c, c + 170)
        _rect(cell, "licon", lx, cy[0], lx + 170, cy[1])
        _rect(cell, "mcon", lx, cy[0], lx + 170, cy[1])
        heads[f.side].append((i, f, head, (lx, cy[0], lx + 170, cy[1])))
    gate_terms = []
    for side, found in heads.items():
        if not found:
            continue
        cuts = [h[3] for h in found]
        npc = band(side, c - 100, c + 270)
        _rect(cell, "npc", min(b[0] for b in cuts) - 100, npc[0], max(b[2] for b in cuts) + 100, npc[1])
        shapes.append((min(b[0] for b in cuts) - 100, npc[0], max(b[2] for b in cuts) + 100, npc[1]))
        runs = [[found[0]]]
        for item in found[1:]:
            last = runs[-1][-1][1]
            if (item[1].gate, item[1].dummy) == (last.gate, last.dummy):
                runs[-1].append(item)
            else:
                runs.append([item])
        for run in runs:
            for (i, _, head, _), (k, _, nxt, _) in zip(run, run[1:]):
                if k == i + 1 and nxt[0] > head[2]:
                    _rect(cell, "poly", head[2], head[1], nxt[0], head[3])
            ly = band(side, c, c + 170)
            _rect(cell, "li1", min(run[0][2][0], run[0][3][0] - 85), ly[0],
                  max(run[-1][2][2], run[-1][3][2] + 85), ly[1])
            my = band(side, c - 30, c + 230)
            bar = [run[0][2][0], my[0], run[-1][2][2], my[1]]
            members = [item[0] for item in run]
            if run[0][1].dummy:
                # tie the dummies' stripes, both sides of each dummy, to their gate bar
                for j in range(min(members), max(members) + 2):
                    m = sd[j]
                    _rect(cell, "met1", m[0], m[3] if side == "top" else my[0],
                          m[2], my[1] if side == "top" else m[1])
                    bar[0], bar[2] = min(bar[0], m[0]), max(bar[2], m[2])
            _rect(cell, "met1", *bar)
            if not run[0][1].dummy:
                gate_terms.append(Terminal(run[0][1].gate, um(*bar)))
            shapes.append(tuple(bar))

    # Implants, wells.
    _rect(cell, "diff", *diff)
    implant = expand(diff, IMPLANT)
    _rect(cell, "psdm" if kind == "p" else "nsdm", *implant)
    outer = join(implant, *shapes)
    if first.model.endswith("_lvt"):
        lvtn = expand((polys[0], y0, polys[-1] + L, y0 + W), LVTN)
        _rect(cell, "lvtn", *lvtn)
        outer = join(outer, lvtn)
    if kind == "p":
        well = join(expand(diff, NWELL), *shapes)
        _rect(cell, "nwell", *well)
        outer = join(outer, well)
    terms = [Terminal(net, um(*box)) for net, box in zip(stripe_nets, sd)]
    return Row(terms, gate_terms, um(*diff), um(*outer), "".join(f.letter for f in fingers))


# ----------------------------------------------------------------------------
# Taps and guard rings
# ----------------------------------------------------------------------------

def _tap(cell, box, kind, metal=True, ends=(TAP_CONTACT, 60)):
    """Tap diffusion with licon, li1, mcon and met1; ends are the licon and mcon
    margins along the long side."""
    x1, y1, x2, y2 = box
    wide = x2 - x1 >= y2 - y1
    short = min(x2 - x1, y2 - y1)
    if short < 170:
        raise ValueError(f"tap {um(*box)} is narrower than 0.17 um")
    across = 0 if short < 290 else 60
    mx, my = (ends[0], across) if wide else (across, ends[0])
    if _array(cell, "licon", box, 170, 170, mx, my) is None:
        raise ValueError(f"no licon fits in tap {um(*box)}")
    _rect(cell, "tap", *box)
    _rect(cell, "li1", *box)
    _rect(cell, "psdm" if kind == "p" else "nsdm", *expand(box, IMPLANT))
    if kind == "n":
        _rect(cell, "nwell", *expand(box, NWELL))
    if not metal:
        return box
    pad = box if short >= 230 else (expand(box, 0, (230 - short + 10) // 10 * 5) if wide
                                    else expand(box, (230 - short + 10) // 10 * 5, 0))
    mx, my = (ends[1], 0) if wide else (0, ends[1])
    if _array(cell, "mcon", box, 170, 190, mx, my) is None:
        raise ValueError(f"no mcon fits in tap {um(*box)}")
    return _rect(cell, "met1", *pad)


def tap(cell, box, kind="p", metal=True):
    """A p-tap (psdm, to substrate) or n-tap (nsdm, in its own nwell grown 0.18 um)
    over box (um, at least 0.29 x 0.41 for met1), contacted on li1, mcon and met1.
    Returns the met1 box (the li1 box if metal is False)."""
    return um(*_tap(cell, nmbox(box), kind, metal))


@dataclass
class Ring:
    """A guard ring: met1 sides (bottom, top, left, right), inner edge and outer box."""
    sides: list
    inner: db.DBox
    box: db.DBox


def guard_ring(cell, around, kind="p", width=0.29, gap=0.2, metal=True):
    """A tap ring of the given width, gap um outside the box around (a Row.box or
    the extent of what it guards). An n ring fills its whole inside with nwell,
    so that pfet rows inside share it. Returns a Ring."""
    w, g = nm(width), nm(gap)
    ax1, ay1, ax2, ay2 = expand(nmbox(around), g)
    x1, y1, x2, y2 = ax1 - w, ay1 - w, ax2 + w, ay2 + w
    parts = [(x1, y1, x2, ay1), (x1, ay2, x2, y2), (x1, ay1, ax1, ay2), (ax2, ay1, x2, ay2)]
    sides = [_tap(cell, parts[0], kind, metal), _tap(cell, parts[1], kind, metal),
             _tap(cell, parts[2], kind, metal, (TAP_CONTACT + 60, 130 + max(0, 290 - w))),
             _tap(cell, parts[3], kind, metal, (TAP_CONTACT + 60, 130 + max(0, 290 - w)))]
    outer = expand((x1, y1, x2, y2), IMPLANT)
    if kind == "n":
        outer = expand((x1, y1, x2, y2), NWELL)
        _rect(cell, "nwell", *outer)
    return Ring([um(*s) for s in sides], um(ax1, ay1, ax2, ay2), um(*outer))


# ----------------------------------------------------------------------------
# Poly resistor and MIM capacitor
# ----------------------------------------------------------------------------

@dataclass
class Passive:
    """A drawn resistor or capacitor: its two terminals in SPICE order and outer box (um)."""
    a: db.DBox
    b: db.DBox
    box: db.DBox
    body: db.DBox = None


def res_high_po(cell, x, y, w, l):
    """sky130_fd_pr__res_high_po of width w (0.35, 0.69, 1.41, 2.85 or 5.73 um)
    and schematic length l, vertical, poly lower-left at (x, y) um. Heads of
    2.16 um with 0.19 x 2.0 um licons, li1, mcon and met1; poly.res over the
    body; psdm 0.11, npc 0.095 and rpm 0.2 um around the poly (rpm at least
    1.27 um wide). Magic extracts l as the poly.res length, which is drawn equal
    to l: no offset (the inner licon edges lie l + 0.16 um apart). Keep other poly
    and diffusion 0.48 um off the poly (Magic poly.9). Returns a Passive whose
    a is the bottom head's met1 (first SPICE terminal), b the top head's."""
    if min(abs(w - r) for r in RES_WIDTHS) > 1e-6:
        raise ValueError(f"res_high_po w = {w} um does not extract; use one of {RES_WIDTHS}")
    W, body = nm(w), nm(l)
    x0, y0 = nm(x), nm(y)
    poly = (x0, y0, x0 + W, y0 + 2 * RES_HEAD + body)
    _rect(cell, "poly", *poly)
    _rect(cell, "polyres", x0, y0 + RES_HEAD, x0 + W, y0 + RES_HEAD + body)
    _rect(cell, "psdm", *expand(poly, 110))
    _rect(cell, "npc", *expand(poly, 95))
    rpm = expand(poly, 200)
    rpm = expand(rpm, round_up(max(0, RPM_WIDTH - rpm[2] + rpm[0]), 2 * GRID) // 2, 0)
    _rect(cell, "rpm", *rpm)
    count = max(1, (W - 160 + 520) // 710)
    span = count * 190 + (count - 1) * 520
    lx = x0 + _down((W - span) // 2)
    heads = []
    for hy in (y0, y0 + RES_HEAD + body):
        for i in range(count):
            _rect(cell, "licon", lx + 710 * i, hy + 80, lx + 710 * i + 190, hy + 2080)
        head = (x0, hy, x0 + W, hy + RES_HEAD)
        _rect(cell, "li1", *head)
        cuts = _array(cell, "mcon", head, 170, 190, 80, 80)
        heads.append(_rect(cell, "met1", *expand(cuts, 60)))
    return Passive(um(*heads[0]), um(*heads[1]), um(*rpm),
                   um(x0, y0 + RES_HEAD, x0 + W, y0 + RES_HEAD + body))


def mim(cell, x, y, w, l):
    """sky130_fd_pr__cap_mim_m3_1 of w x l um: capm on a met3 bottom plate whose
    lower-left is (x, y) um, met3 0.2 um around capm and 1.66 um more on the
    right, where a via3 column lifts the bottom plate to a met4 strip. The top
    plate is met4 over capm, reached by via3. Keep unrelated met3 1.34 um off
    the capm, other bottom plates 1.2 um off, and any met3 or met4 0.4 um off
    the plates (wide-metal spacing). Returns a Passive with a = top plate (met4,
    the first SPICE terminal), b = bottom strip (met4), box = met3 plate."""
    W, L = nm(w), nm(l)
    x0, y0 = nm(x), nm(y)
    cap = (x0 + MIM_PLATE, y0 + MIM_PLATE, x0 + MIM_PLATE + W, y0 + MIM_PLATE + L)
    plate = (x0, y0, cap[2] + MIM_STRIP + 500, cap[3] + MIM_PLATE)
    _rect(cell, "met3", *plate)
    _rect(cell, "capm", *cap)
    cuts = _array(cell, "via3", cap, 200, 200, MIM_VIA, MIM_VIA)
    if cuts is None:
        raise ValueError(f"MIM {w} x {l} um is too small for a via3")
    top = _rect(cell, "met4", *expand(cuts, 105))
    strip = (cap[2] + MIM_STRIP, y0 + 60, cap[2] + MIM_STRIP + 480, plate[3] - 60)
    _rect(cell, "met4", *strip)
    _array(cell, "via3", (strip[0], y0, strip[2], plate[3]), 200, 200, 140, 300)
    return Passive(um(*top), um(*strip), um(*plate), um(*cap))


def mim_unit(cell, x, y, w, l):
    """sky130_fd_pr__cap_mim_m3_1 of w x l um on a met3 bottom plate that the
    caller draws and shares between units: capm with its lower-left at (x, y)
    um, via3 0.3 um inside it and a met4 top plate over the cuts. Keep the
    plate 0.14 um around every capm, capm 0.84 um apart and unrelated met3
    1.34 um off. Returns a Passive with a = top plate (met4), box = capm."""
    W, L = nm(w), nm(l)
    x0, y0 = nm(x), nm(y)
    cap = _rect(cell, "capm", x0, y0, x0 + W, y0 + L)
    cuts = _array(cell, "via3", cap, 200, 200, MIM_VIA, MIM_VIA)
    if cuts is None:
        raise ValueError(f"MIM {w} x {l} um is too small for a via3")
    top = _rect(cell, "met4", *expand(cuts, 105))
    return Passive(um(*top), None, um(*cap), um(*cap))


# ----------------------------------------------------------------------------
# Self-test cell
# ----------------------------------------------------------------------------

PRIM_SPICE = """\
* prim.spice  self-test cell of the layout/devices.py drawing helpers
.subckt prim VSS VDD INA INB DA DB T GP DP RA RB CB
XA  DA  INA T   VSS sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15  $ units 2
XB  DB  INB T   VSS sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15  $ units 2
XP  DP  GP  VDD VDD sky130_fd_pr__pfet_01v8     w=2.00 l=0.15  $ units 2
XR  RA  RB  VSS     sky130_fd_pr__res_high_po   w=2.85 l=3.50
XC  RB  CB          sky130_fd_pr__cap_mim_m3_1  w=10 l=10
.ends prim
"""


def draw_prim(layout, spice=PRIM_SPICE):
    """The test cell "prim": an ABBA nfet_01v8_lvt pair with dummies in a p-tap
    ring, a 2-finger pfet_01v8 with an n-tap, a res_high_po, a MIM, a li1-to-met4
    stack and labelled ports. Returns the cell."""
    cell = layout.create_cell("prim")
    dev = read_spice(spice)

    # interdigitated pair: INA gates on top, INB at the bottom
    pair = mos(cell, 0, 0, [dev["XA"], dev["XB"]], "ABBA", dummies=1)
    for net, y in zip(("DA", "T", "DB"), pair.tracks()):
        bar = strap(cell, pair.stripes(net), y)
        label(cell, net, "met2", bar)
    label(cell, "INA", "met1", pair.gate("INA")[0])
    label(cell, "INB", "met1", pair.gate("INB")[0])
    ring = guard_ring(cell, pair.box, "p")
    label(cell, "VSS", "met1", ring.sides[0])

    # pfet pair of fingers with its n-tap, right of the ring
    px = nm(ring.box.right + 1.0) / 1000
    pf = mos(cell, px, 0, dev["XP"])
    ntap = tap(cell, db.DBox(pf.diff.right + 0.5, 0, pf.diff.right + 0.79, pf.diff.top), "n")
    rect(cell, "nwell", db.DBox(pf.box.left, pf.box.bottom, ntap.right + 0.18, pf.box.top))
    low, high = pf.tracks()[0], pf.tracks()[-1]
    vdd = strap(cell, pf.stripes("VDD") + [ntap], low)
    label(cell, "VDD", "met2", vdd)
    dp = strap(cell, pf.stripes("DP"), high)
    label(cell, "DP", "met2", dp)
    label(cell, "GP", "met1", pf.gate("GP")[0])

    # resistor, then the MIM; RB climbs from li1 to met4 onto the top plate
    rx = nm(ntap.right + 3.0) / 1000
    res = res_high_po(cell, rx, 0, dev["XR"].w, dev["XR"].l)
    label(cell, "RA", "met1", res.a)
    stack_x = res.box.right + 1.0
    head = res.b
    wire(cell, "li1", [(head.right - 0.3, head.center().y), (stack_x + 0.25, head.center().y)], 0.5)
    pad = via_stack(cell, "li1", "met4", db.DBox(stack_x, head.center().y - 0.25,
                                                   stack_x + 0.5, head.center().y + 0.25))
    cap = mim(cell, stack_x + 2.0, 0, dev["XC"].w, dev["XC"].l)
    wire(cell, "met4", db.DBox(pad.left, pad.bottom, cap.a.left + 1.0, pad.top))
    label(cell, "RB", "met4", pad)
    label(cell, "CB", "met4", cap.b)
    return cell


def self_test(folder):
    """Write folder/cells/prim.spice and folder/build/gds/prim.gds."""
    folder = Path(folder)
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    (folder / "build" / "gds").mkdir(parents=True, exist_ok=True)
    (folder / "cells" / "prim.spice").write_text(PRIM_SPICE)
    layout = new_layout()
    draw_prim(layout)
    layout.write(str(folder / "build" / "gds" / "prim.gds"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the helpers' self-test cell.")
    parser.add_argument("--self-test", metavar="DIR", required=True,
                        help="write the primitive test cell and its netlist under DIR")
    args = parser.parse_args(argv)
    self_test(args.self_test)
    return 0


if __name__ == "__main__":
    sys.exit(main())
