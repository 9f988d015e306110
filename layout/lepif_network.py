# ============================================================================
# lepif_network.py  layout of R1, R2 and the C1 array
# ============================================================================

import argparse
import itertools
import sys

import klayout.db as db

from lepif_trim import draw_trim
from devices import (ROOT, guard_ring, label, mim_unit, new_layout, nm,
                     read_spice, rect, res_high_po, snap, strap, um, via_stack, wire)

OUTPUT = ROOT / "build" / "gds" / "lepif_network.gds"


# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------

RES_GAP       = 0.60   # poly to poly in the resistor row
RES_RING_GAP  = 1.00   # rpm to the guard ring
RES_ABOVE     = 1.20   # array plate to the resistor ring
LINK_HIGH     = 1.75   # cross link over R2, above a head's lower edge
LINK_LOW      = 0.50   # VIN's riser and the SUM bar, above a head's lower edge

UNIT_PITCH    = 11.00  # MIM units, both ways
COLUMNS       = 16
PLATE_MARGIN  = 0.20   # met3 plate around the capm edges
NORTH_MARGIN  = 1.50   # room for OUT's via3 above the top row
EAST_MARGIN   = 2.50   # room for the OUT spine
SOUTH_TRACK   = 0.80   # met4 tracks below the array, bits 1 to 3
SOUTH_PITCH   = 1.40
EXIT_WIDTH    = 1.00   # met4 strips leaving a row to the west

CHANNEL_CLEAR = 1.80   # capm edge to the first channel track's centre
CHANNEL_PITCH = 1.20
CHANNEL_WIDTH = 0.60   # met3
TRIM_GAP      = 1.00   # last channel track to the trim cell
VSS_CLEAR     = 1.50   # VSS strap to the trim cell's west edge
VSS_WIDTH     = 1.00

# Rows of the array, bottom up: the nets of each row's units, west to east.
# Bits 1 to 3 leave row 0 to the south; every other row leaves to the west.
ROWS = (
    ("x0",) + ("x1",) * 2 + ("x2",) * 4 + ("x3",) * 8 + ("dummy",),
    ("x4",) * 16,
    ("x5",) * 16,
    ("x5",) * 16,
    ("SUM",) * 16,
    ("SUM",) * 16,
    ("SUM",) * 12 + ("dummy",) * 4,
)
WEST_EXITS = {"x0": 0, "x4": 1, "x5": 2, "SUM": 5}
SOUTH_EXITS = ("x1", "x2", "x3")

# Resistor row, west to east: each unit with its lower and upper head's net.
RES_ROW = (
    ("dummy", "VSS", "VSS"),
    ("XR1A", "SUM", "r1a"), ("XR1B", "r1b", "r1a"), ("XR1C", "r1b", "r1c"),
    ("XR1D", "r1d", "r1c"), ("XR1E", "r1d", "r1e"),
    ("XR2", "SUM", "VIN"),
    ("XR1F", "r1f", "r1e"), ("XR1G", "r1f", "r1g"), ("XR1H", "r1h", "r1g"),
    ("XR1I", "r1h", "r1i"), ("XR1J", "OUT", "r1i"),
    ("dummy", "VSS", "VSS"),
)


# ----------------------------------------------------------------------------
# Resistor row
# ----------------------------------------------------------------------------

def draw_resistors(cell, dev, x, y):
    """R1 and R2 as one row of equal units with a dummy at each end, in a p-tap
    ring. Returns the ring and the heads by (unit index, "low" or "high")."""
    unit = dev["XR2"]
    units, heads, pitch = [], {}, nm(unit.w) + nm(RES_GAP)
    for index, (name, low, high) in enumerate(RES_ROW):
        if name != "dummy" and (dev[name].w, dev[name].l) != (unit.w, unit.l):
            raise ValueError(f"{name} differs from XR2")
        part = res_high_po(cell, (nm(x) + index * pitch) / 1000, y, unit.w, unit.l)
        units.append(part)
        heads[index, "low"], heads[index, "high"] = part.a, part.b

    # implants shared by the row
    outer = units[0].box + units[-1].box
    rect(cell, "rpm", outer)
    rect(cell, "psdm", db.DBox(units[0].body.left - 0.11, outer.bottom + 0.09,
                               units[-1].body.right + 0.11, outer.top - 0.09))
    ring = guard_ring(cell, outer, "p", gap=RES_RING_GAP)

    # dummies to the ring
    for index, side in ((0, ring.sides[2]), (len(RES_ROW) - 1, ring.sides[3])):
        for end in ("low", "high"):
            head = heads[index, end]
            rect(cell, "met1", db.DBox(min(head.left, side.left), head.bottom,
                                       max(head.right, side.right), head.top))

    # R1's links between neighbouring heads
    chain = [i for i, (name, _, _) in enumerate(RES_ROW) if name.startswith("XR1")]
    for a, b in zip(chain, chain[1:]):
        end = "low" if RES_ROW[a][1] == RES_ROW[b][1] else "high"
        if RES_ROW[a][1 if end == "low" else 2] != RES_ROW[b][1 if end == "low" else 2]:
            raise ValueError(f"{RES_ROW[a][0]} and {RES_ROW[b][0]} share no head")
        first, second = heads[a, end], heads[b, end]
        if b == a + 1:
            rect(cell, "met1", first + second)
        else:
            bar = first.bottom + LINK_HIGH
            strap(cell, [first, second], bar, width=0.5)
    return ring, heads


# ----------------------------------------------------------------------------
# MIM array
# ----------------------------------------------------------------------------

def draw_array(cell, dev, x, y):
    """C1 as one array of equal units on a shared met3 plate (OUT). Units of one
    net join on met4 across their gaps. Returns the plate, the top plates by
    (column, row) and the OUT spine on the east margin."""
    size = dev["XCF1"].w
    counts = {}
    for row in ROWS:
        for net in row:
            counts[net] = counts.get(net, 0) + 1
    for name, unit in dev.items():
        if unit.kind == "cap":
            if (unit.w, unit.l) != (size, size):
                raise ValueError(f"{name} differs from XCF1")
            counts[unit.nets[0]] = counts.get(unit.nets[0], 0) - 1
    if any(count for net, count in counts.items() if net != "dummy"):
        raise ValueError(f"array rows and netlist disagree: {counts}")

    pitch, margin = UNIT_PITCH, PLATE_MARGIN
    width = margin + (COLUMNS - 1) * pitch + size + EAST_MARGIN
    height = margin + (len(ROWS) - 1) * pitch + size + NORTH_MARGIN
    plate = rect(cell, "met3", db.DBox(x, y, x + width, y + height))

    tops = {}
    for r, row in enumerate(ROWS):
        for c, net in enumerate(row):
            unit = mim_unit(cell, x + margin + c * pitch, y + margin + r * pitch, size, size)
            tops[c, r] = (net, unit.a)

    # joins within a row, and between rows of one net at both ends
    for (c, r), (net, top) in tops.items():
        east = tops.get((c + 1, r))
        if east and east[0] == net:
            rect(cell, "met4", db.DBox(top.right, top.bottom, east[1].left, top.top))
        north = tops.get((c, r + 1))
        if north and north[0] == net and c in (0, COLUMNS - 1):
            rect(cell, "met4", db.DBox(top.left, top.top, top.right, north[1].bottom))

    # OUT spine with the dummy's top plate
    right = x + margin + (COLUMNS - 1) * pitch + size
    spine = db.DBox(right + 0.6, y + 0.3, right + 2.3, y + height - 0.3)
    via_stack(cell, "met3", "met4", spine, grow=False)
    for (c, r), (net, top) in tops.items():
        if net == "dummy":
            rect(cell, "met4", db.DBox(top.left, top.bottom, spine.right, top.top))
    return plate, tops, spine


# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------

def _crosses(first, second, space=0.4):
    return (first.left < second.right + space and second.left < first.right + space and
            first.bottom < second.top + space and second.bottom < first.top + space)


def draw_channel(cell, starts, ends, east, west):
    """Join each net's pad on the trim cell (starts, at x = west) to its end on
    the array side (ends, reaching x = east) through a met3 track of its own
    between the two, with met4 on either side. The track order is the
    shortest that keeps every met4 piece off the others."""
    nets = sorted(ends)
    slots = [snap(east + PLATE_MARGIN - CHANNEL_CLEAR - k * CHANNEL_PITCH) for k in range(len(nets))]
    if slots[-1] - CHANNEL_WIDTH / 2 < west + TRIM_GAP - 0.001:
        raise ValueError("the channel is too narrow for its tracks")
    half = CHANNEL_WIDTH / 2

    def pieces(order):
        found = []
        for net, x in zip(order, slots):
            pad, end = starts[net], ends[net]
            found.append((net, db.DBox(west - 0.5, pad.bottom, x + half, pad.top)))
            found.append((net, db.DBox(x - half, end.bottom, east + 0.5, end.top)))
        return found

    best = None
    for order in itertools.permutations(nets):
        drawn = pieces(order)
        if any(a != b and _crosses(p, q) for (a, p), (b, q) in itertools.combinations(drawn, 2)):
            continue
        cost = sum(abs(starts[n].center().y - ends[n].center().y) + (east - x)
                   for n, x in zip(order, slots))
        if best is None or cost < best[0]:
            best = (cost, order)
    if best is None:
        raise ValueError("no track order keeps the channel's met4 apart")

    for net, x in zip(best[1], slots):
        pad, end = starts[net], ends[net]
        low, high = min(pad.bottom, end.bottom), max(pad.top, end.top)
        rect(cell, "met3", db.DBox(x - half, low, x + half, high))
        for box in (db.DBox(pad.right, pad.bottom, x + half, pad.top),
                    db.DBox(x - half, end.bottom, end.left, end.top)):
            rect(cell, "met4", box)
        for y1, y2 in ((pad.bottom, pad.top), (end.bottom, end.top)):
            via_stack(cell, "met3", "met4", db.DBox(x - half, y1, x + half, y2), grow=False)
    return dict(zip(best[1], slots))


# ----------------------------------------------------------------------------
# Network
# ----------------------------------------------------------------------------

def draw_network(layout):
    cell = layout.create_cell("lepif_network")
    dev = read_spice("lepif_network")
    plate, tops, spine = draw_array(cell, dev, 0.0, 0.0)
    size = dev["XCF1"].w

    # resistor row above the array, R2 over its middle
    unit = dev["XR2"]
    pitch = unit.w + RES_GAP
    middle = [i for i, (name, _, _) in enumerate(RES_ROW) if name == "XR2"][0]
    last = len(RES_ROW) - 2
    x = snap(plate.center().x - middle * pitch - unit.w / 2)
    y = snap(plate.top + RES_ABOVE + 0.125 + 0.29 + RES_RING_GAP + 0.2)
    ring, heads = draw_resistors(cell, dev, x, y)

    # SUM: R1's first head to R2, then down onto the top row
    head = heads[middle, "low"]
    strap(cell, [heads[1, "low"], head], head.bottom + LINK_LOW, width=0.5)
    riser = via_stack(cell, "met1", "met4", db.DBox(head.left + 0.3, head.bottom + 1.1,
                                                     head.right - 0.3, head.bottom + 1.8))
    row = len(ROWS) - 1
    column = min(tops, key=lambda key: abs(tops[key][1].center().x - riser.center().x)
                 if key[1] == row else 1e9)
    drop = wire(cell, "met4", db.DBox(riser.left, tops[column][1].top - 0.5, riser.right, riser.top))[0]
    label(cell, "SUM", "met4", drop)

    # OUT: R1's last head onto the plate's north margin
    head = heads[last, "low"]
    riser = via_stack(cell, "met1", "met4", db.DBox(head.left + 0.3, head.bottom + 0.3,
                                                     head.right - 0.3, head.bottom + 1.8))
    landing = db.DBox(riser.left, plate.top - NORTH_MARGIN + 0.45, riser.right, plate.top - 0.15)
    via_stack(cell, "met3", "met4", landing, grow=False)
    rect(cell, "met4", db.DBox(riser.left, landing.bottom, riser.right, riser.top))
    label(cell, "OUT", "met4", spine)

    # VIN: R2's upper head to a pad above the ring
    head = heads[middle, "high"]
    riser = via_stack(cell, "met1", "met3", db.DBox(head.left + 0.3, head.bottom + LINK_LOW - 0.25,
                                                     head.right - 0.3, head.bottom + LINK_LOW + 0.25))
    top = ring.box.top + 1.0
    rect(cell, "met3", db.DBox(riser.left, riser.bottom, riser.right, top + 2.0))
    pad = via_stack(cell, "met3", "met4", db.DBox(riser.left, top, riser.right, top + 2.0), grow=False)
    label(cell, "VIN", "met4", pad)

    # array ends of the bank and SUM nets
    ends = {}
    for net, r in WEST_EXITS.items():
        top = tops[0, r][1]
        ends[net] = db.DBox(-0.5, top.center().y - EXIT_WIDTH / 2, top.left + 0.5,
                            top.center().y + EXIT_WIDTH / 2)
    for k, net in enumerate(SOUTH_EXITS):
        c = ROWS[0].index(net)
        top = tops[c, 0][1]
        y = -0.8 - k * SOUTH_PITCH
        rect(cell, "met4", db.DBox(top.center().x - 0.5, y - SOUTH_TRACK / 2,
                                   top.center().x + 0.5, top.bottom + 0.5))
        ends[net] = db.DBox(-0.5, y - SOUTH_TRACK / 2, top.center().x + 0.5, y + SOUTH_TRACK / 2)
    for net, end in ends.items():
        rect(cell, "met4", end)
    gap = (tops[0, 0][1].top + tops[0, 1][1].bottom) / 2
    ends["OUT"] = rect(cell, "met4", db.DBox(-0.5, gap - 0.2, 1.8, gap + 0.2))
    via_stack(cell, "met3", "met4", db.DBox(0.3, gap - 0.2, 1.8, gap + 0.2), grow=False)

    # trim cell west of the channel, mirrored so that its switches face the bank rows
    trim, pads = draw_trim(layout)
    names = {"X%d" % i: "x%d" % i for i in range(6)}
    names.update(SUM="SUM", OUT="OUT")
    width = CHANNEL_CLEAR - PLATE_MARGIN + (len(ends) - 1) * CHANNEL_PITCH + CHANNEL_WIDTH / 2 + TRIM_GAP
    box = trim.dbbox().transformed(db.DTrans(db.DTrans.M0))
    bottom = -0.8 - (len(SOUTH_EXITS) - 1) * SOUTH_PITCH - SOUTH_TRACK / 2
    place = db.DTrans(db.DTrans.M0, db.DVector(snap(-width - box.right), snap(bottom - box.bottom)))
    cell.insert(db.DCellInstArray(trim.cell_index(), place))
    starts = {names[port]: place * boxes[0] for port, boxes in pads.items() if port in names}
    draw_channel(cell, starts, ends, 0.0, -width)
    for port, boxes in pads.items():
        if port not in names:
            label(cell, port, "met4", place * boxes[0])

    # resistor ring to the trim cell's VSS pad, round the trim cell's west side
    side = ring.sides[2]
    middle = snap(side.center().y)
    riser = via_stack(cell, "met1", "met4", db.DBox(side.left, middle - 0.5, side.right, middle + 0.5))
    pad = place * pads["VSS"][0]
    west = snap((place * trim.dbbox()).left - VSS_CLEAR)
    wire(cell, "met4", [(riser.center().x, middle), (west, middle), (west, pad.center().y),
                        (pad.center().x, pad.center().y)], VSS_WIDTH)
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the LEPIF network layout.")
    parser.parse_args(argv)
    layout = new_layout()
    draw_network(layout)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    return 0


if __name__ == "__main__":
    sys.exit(main())
