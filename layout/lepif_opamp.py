# ============================================================================
# lepif_opamp.py  layout of the LEPIF op-amp, drawn with klayout.db
# ============================================================================
# The floorplan of the op-amp's four blocks and its top cell. Every shape is
# drawn here or by the helpers of layout/devices.py; nothing of the kit's
# PCells or generators is used.
#
# Conventions for the block functions (with those of layout/devices.py):
#  - Every block sits in a p-tap guard ring on VSS; every nwell holds an n-tap
#    on VDD (a guard_ring of kind "n" around the pfet rows). Diffusion stays
#    within 15 um of a tap of the other kind (Magic LU.2/LU.3). Rings are met1:
#    signals leave them on met2 or above. Supplies leave a block on its ring.
#  - Keep 2 um between the outer boxes of two blocks (nwell, rpm, capm spacing).
#  - Each block returns met3 pads on its top edge, net by net; the top cell
#    runs them up to its met4 tracks and labels the ports there.

import argparse
import itertools
import sys

import klayout.db as db

from devices import (ROOT, Device, GRID, IMPLANT, NWELL, Row, expand, join, nmbox,
                     round_up, guard_ring, label, mim, mos, new_layout, nm,
                     read_spice, rect, res_high_po, snap, strap, tap,
                     trunk_tap, um, via_stack, wire)

OUTPUT = ROOT / "build" / "gds" / "lepif_opamp.gds"


# ----------------------------------------------------------------------------
# lepif_bias
# ----------------------------------------------------------------------------

BIAS_BREAK = 0.34      # diffusion break between array segments
BIAS_COLUMN = 0.5      # met3 column width
BIAS_PITCH = 1.4       # port columns, so that 1 um pads keep 0.4 um apart
BIAS_PAD = 1.0
BIAS_SUPPLY = 2.0
BIAS_CLEAR = 2.0       # met4 below the top edge
BIAS_TRACKS = {"ts": 0, "sd": 1, "tail": 2, "sb1": 3, "PBIAS": 4, "sb0": 5, "IBIAS": 6, "sb2": 7, "VCP": 8,
               "nd": 9}
BIAS_RDY_TRACK = 2     # on the pfet rows


def _bias_probe(devices, pattern=None, **options):
    """The Row that mos() draws for these arguments at the origin, in a scratch layout."""
    scratch = new_layout()
    return mos(scratch.create_cell("probe"), 0, 0, devices, pattern, **options)


def _bias_segments(cell, y, sequence, centres=None, bare=()):
    """Segments of one array row, left to right, each in its own diffusion,
    BIAS_BREAK apart or centred on the given x. Devices named in bare get no
    dummies."""
    x, row = 0.0, []
    for k, (device, count) in enumerate(sequence):
        dummies = 0 if device.name in bare else 1
        if centres:
            x = snap(centres[k] - _bias_probe(device, "A" * count, dummies=dummies, whole=False).diff.width() / 2)
        segment = mos(cell, x, y, device, "A" * count, dummies=dummies, whole=False)
        row.append(segment)
        x = segment.diff.right + BIAS_BREAK
    # Cover the breaks with one nsdm box, because they are narrower than the nsdm spacing.
    rect(cell, "nsdm", um(*expand(join(*(nmbox(segment.diff) for segment in row)), IMPLANT)))
    return row


def _bias_stripes(rows, net):
    return [box for row in rows for box in row.stripes(net)]


def _bias_gates(rows, net):
    return [box for row in rows for box in row.gate(net)]


def _bias_land(cell, bars, x):
    """Run met2 bars on to the met3 column at x, with a via2 on each. Bars
    that overlap one already landed share its via2, because two cuts a few nm
    apart would merge into one too long."""
    left, right = x - BIAS_COLUMN / 2, x + BIAS_COLUMN / 2
    landed = []
    for bar in sorted(bars, key=lambda box: box.bottom):
        if left < bar.left:
            rect(cell, "met2", db.DBox(left, bar.bottom, bar.left, bar.top))
        if right > bar.right:
            rect(cell, "met2", db.DBox(bar.right, bar.bottom, right, bar.top))
        if not any(bar.bottom < top and bottom < bar.top for bottom, top in landed):
            via_stack(cell, "met2", "met3", db.DBox(left, bar.bottom, right, bar.top), grow=False)
            landed.append((bar.bottom, bar.top))


def draw_bias(layout):
    """The cell "lepif_bias": reference diode, bias mirrors, cascode bias and
    PBIAS decoupling, with the OTA tail XM0 and its footswitch XS0 in the NBIAS
    array. Returns (cell, ports), ports being met3 pads on the top edge."""
    cell = layout.create_cell("lepif_bias")
    dev = read_spice("lepif_bias")
    ota = read_spice("lepif_ota")
    dev["XM0"], dev["XS0"] = ota["XM0"], ota["XS0"]
    # The detector's copies of lepif_pdctl are drawn among the units they copy.
    pdctl = read_spice("lepif_pdctl")
    dev["XDP"], dev["XDN"] = pdctl["XDP"], pdctl["XDN"]
    bars = []

    # NBIAS array
    # The upper row is the lower one turned by 180 degrees, so every leg and
    # the tail share one centroid. Each run of a device is its own diffusion
    # with a dummy at both ends, because neighbouring legs share no net. The
    # detector's sink XDN has an odd unit count: two units sit in the lower
    # row beside the diode and one in the upper row, centred where the pair's
    # mirror image falls.
    tail, leg1, diode, leg2, sink = dev["XM0"], dev["XMB1"], dev["XMB0"], dev["XMB2"], dev["XDN"]
    for device in (tail, leg1, diode, leg2):
        if device.units % 2:
            raise ValueError(f"{device.name}: the NBIAS array needs an even unit count")
    ends, sides = tail.units // 2, leg1.units // 2
    lower = [(tail, ends - ends // 2), (leg1, sides - sides // 2), (diode, diode.units // 2),
             (sink, sink.units - sink.units // 2), (leg2, leg2.units // 2), (leg1, sides // 2),
             (tail, ends // 2)]
    lower = [item for item in lower if item[1]]
    # XDN has no dummies of its own: one on nd or sd, nodes of the detector
    # that only its microamps define, left the filter's operating point to
    # ngspice's transient fallback (doc/notes/detector_dummy_rdy.rst). Its
    # neighbours' dummies face its ends across the breaks.
    array = [_bias_segments(cell, 0.0, lower, bare=(sink.name,))]
    width = array[0][-1].diff.right
    upper = [(device, sink.units // 2 if device is sink else count) for device, count in lower[::-1]]
    centres = [width - segment.diff.center().x for segment in array[0][::-1]]
    below = array[0][0].diff.bottom - min(row.box.bottom for row in array[0])
    strip_y = snap(max(row.box.top for row in array[0]) + 0.4)
    upper_y = snap(strip_y + 0.29 + 0.4 + below)
    array.append(_bias_segments(cell, upper_y, [item for item in upper if item[1]],
                                [x for x, item in zip(centres, upper) if item[1]], bare=(sink.name,)))
    array_right = max(row.box.right for row in array[1])

    # VCN diode with its footswitch, and the pfet rows
    # The footswitch's gate row faces down, where a PDB bar can run under the
    # pfet rows to its column.
    top_y = snap(max(row.box.top for row in array[1]) + 1.8)
    switch_n = mos(cell, 0, top_y, dev["XSN3"], gates={"XSN3": "bottom"})
    diode_n = mos(cell, snap(switch_n.box.right + 0.6), top_y, dev["XMN3"], dummies=1)
    # The detector's source XDP sits between the PBIAS leg's two halves, on
    # their centroid, and XMP3 at the end beside its clamp.
    mirror, cascode, source = dev["XMP1"], dev["XMP3"], dev["XDP"]
    x = snap(diode_n.box.right + 1.5)
    family = []
    # XDP's dummy sits on its VDD side only: a dummy tied to rdy, the latch's
    # high-impedance node, left the filter's operating point to ngspice's
    # transient fallback at ff_cold (doc/notes/detector_dummy_rdy.rst).
    for device, count in ((mirror, mirror.units - mirror.units // 2), (source, source.units),
                          (mirror, mirror.units // 2), (cascode, cascode.units)):
        sides = (1, 0) if device is source else 1
        segment = mos(cell, x, top_y, device, "A" * count, dummies=sides, whole=False)
        if device is source and segment.sd[0].net != "VDD":
            raise ValueError("XDP's dummy must sit on its VDD side")
        family.append(segment)
        x = segment.diff.right + BIAS_BREAK
    clamp_vcn = mos(cell, snap(x + 0.3), top_y, dev["XCN3"])
    clamps_p = mos(cell, snap(clamp_vcn.diff.right + 0.6), top_y, [dev["XCP1"], dev["XCP2"]], "AB")
    diode_p = mos(cell, snap(clamps_p.diff.right + 0.6), top_y, dev["XMP2"], dummies=1)
    pfets = family + [clamp_vcn, clamps_p, diode_p]
    # one psdm box over the pfet rows, as for the nsdm of the array
    rect(cell, "psdm", um(*expand(join(*(nmbox(row.diff) for row in pfets)), IMPLANT)))
    nring = guard_ring(cell, um(*join(*(nmbox(row.box) for row in pfets))), "n")

    # footswitches under their own columns, tops aligned
    columns = {"VCN": diode_n.stripes("VCN")[0].center().x, "rdy": family[1].diff.center().x,
               "PBIAS": family[2].diff.center().x,
               "PDB": clamps_p.diff.center().x, "VCP": diode_p.diff.center().x}
    columns["IBIAS"] = snap(nring.box.right + 1.0)
    columns["tail"] = columns["IBIAS"] + BIAS_PITCH
    switch_top = snap(array[0][0].diff.bottom - 1.4)
    x = snap(columns["tail"] + 1.2)
    switches = []
    for devices, pattern in (([dev["XS0"]], None), ([dev["XSB1"], dev["XSB2"]], "AAB"),
                             ([dev["XSB0"]], None)):
        height = _bias_probe(devices, pattern).diff.height()
        switch = mos(cell, x, switch_top - height, devices, pattern)
        switches.append(switch)
        x = snap(switch.diff.right + 0.8)
    columns["ts"] = switches[0].diff.center().x
    columns["sb1"], columns["sb2"] = (switches[1].stripes(net)[0].center().x for net in ("sb1", "sb2"))
    columns["sb0"] = switches[2].stripes("sb0")[0].center().x
    columns["nd"] = snap(switches[-1].box.right + 1.0)
    columns["sd"] = columns["nd"] + BIAS_PITCH

    # decoupling MIM right of the transistors
    cap = dev["XCPB"]
    bottom = min(row.box.bottom for row in switches)
    plate = mim(cell, snap(array_right + 1.5), bottom, cap.w, cap.l)
    ring_width = 0.2 + 0.29 + IMPLANT / 1000
    inner_top = max(nring.box.top + 1.0, plate.box.top + BIAS_CLEAR - ring_width)
    extent = cell.dbbox()
    ring = guard_ring(cell, db.DBox(extent.left, extent.bottom, extent.right, inner_top), "p")
    top = ring.box.top

    # NBIAS straps
    for row in array:
        tracks = row[0].tracks()
        for net, index in BIAS_TRACKS.items():
            stripes = _bias_stripes(row, net)
            if stripes:
                bars.append((net, strap(cell, stripes, tracks[index])))
        gates = _bias_gates(row, diode.g)
        bars.append((diode.g, strap(cell, gates, gates[0].center().y)))

    # tap strip between the array rows, tied to the ring
    left_side = ring.sides[2]
    strip = tap(cell, db.DBox(left_side.right + 0.4, strip_y, array_right, strip_y + 0.29))
    rect(cell, "met1", db.DBox(left_side.left, strip.bottom, strip.left, strip.top))
    rect(cell, "psdm", um(*expand(nmbox(db.DBox(left_side.right, strip.bottom, strip.left, strip.top)),
                                  0, IMPLANT)))

    # footswitch straps and VSS drops
    for switch in switches:
        tracks = switch.tracks()
        nets = [net for net in ("ts", "sb1", "sb2", "sb0") if switch.stripes(net)]
        for index, net in enumerate(nets):
            bars.append((net, strap(cell, switch.stripes(net), tracks[2 * index + 1])))
        for stripe in switch.stripes("VSS"):
            rect(cell, "met1", db.DBox(stripe.left, ring.sides[0].top, stripe.right, stripe.bottom))
    gates = _bias_gates(switches, "PDB")
    bars.append(("PDB", strap(cell, gates, gates[0].center().y)))

    # top band straps
    tracks = family[0].tracks()
    # The VCN diode's drain meets its gate bar on met1, since its diffusion is
    # too short for a strap beside the sn3 one. The PDB bar sits 20 nm low to
    # keep met2 spacing to the straps on the lowest track.
    gate = diode_n.gate("VCN")[0]
    drain = min(diode_n.stripes("VCN"), key=lambda box: abs(box.center().x - gate.center().x))
    rect(cell, "met1", db.DBox(gate.right, drain.top - 0.2, drain.right, gate.top))
    strap(cell, switch_n.stripes("sn3") + diode_n.stripes("sn3"), tracks[0] + 0.05)
    strap(cell, switch_n.stripes("VSS") + [left_side], tracks[1])
    bars.append(("VCN", strap(cell, [gate], gate.center().y)))
    bars.append(("PDB", strap(cell, switch_n.gate("PDB"), switch_n.gate("PDB")[0].center().y - 0.02)))
    bars.append(("PBIAS", strap(cell, _bias_stripes(family, "PBIAS") + clamps_p.stripes("PBIAS"), tracks[0])))
    bars.append(("rdy", strap(cell, family[1].stripes("rdy"), tracks[BIAS_RDY_TRACK])))
    bars.append(("VCN", strap(cell, _bias_stripes(family, "VCN") + clamp_vcn.stripes("VCN"), tracks[1])))
    bars.append(("VCP", strap(cell, clamps_p.stripes("VCP") + diode_p.stripes("VCP"), tracks[1])))
    strap(cell, _bias_stripes(family, "VDD") + diode_p.stripes("VDD") + nring.sides[2:], tracks[4])
    for stripe in clamp_vcn.stripes("VDD") + clamps_p.stripes("VDD"):
        rect(cell, "met1", db.DBox(stripe.left, nring.sides[0].top, stripe.right, stripe.bottom))
    for rows, net in ((family, "PBIAS"), ([clamp_vcn, clamps_p], "PDB"), ([diode_p], "VCP")):
        gates = _bias_gates(rows, net)
        bars.append((net, strap(cell, gates, max(gate.center().y for gate in gates))))

    # met3 columns and top-edge pads
    ports = {}
    for net, x in columns.items():
        landing = [bar for name, bar in bars if name == net]
        _bias_land(cell, landing, x)
        low = min(bar.bottom for bar in landing) - 0.1
        high = max(bar.top for bar in landing) + 0.1
        if net in ("ts", "sb0", "sb1", "sb2"):
            rect(cell, "met3", db.DBox(x - BIAS_COLUMN / 2, low, x + BIAS_COLUMN / 2, high))
            continue
        rect(cell, "met3", db.DBox(x - BIAS_COLUMN / 2, low, x + BIAS_COLUMN / 2, top))
        ports[net] = [rect(cell, "met3", db.DBox(x - BIAS_PAD / 2, top - BIAS_PAD, x + BIAS_PAD / 2, top))]

    # PBIAS to the MIM top plate
    level = plate.a.top - 1.0
    x = columns["PBIAS"]
    rect(cell, "met4", db.DBox(x - 0.5, level - 0.5, plate.a.left + 0.5, level + 0.5))
    via_stack(cell, "met3", "met4", db.DBox(x - BIAS_COLUMN / 2, level - 0.5, x + BIAS_COLUMN / 2, level + 0.5),
              grow=False)

    # VDD pads on the n ring and the MIM bottom plate
    side = nring.sides[1]
    x = snap(side.left + 0.3)
    ring_pad = db.DBox(x, side.bottom, x + BIAS_SUPPLY, top)
    via_stack(cell, "met1", "met3", db.DBox(x, side.bottom, x + BIAS_SUPPLY, side.top))
    rect(cell, "met3", ring_pad)
    x = snap(plate.box.left + 0.5)
    plate_pad = rect(cell, "met3", db.DBox(x, plate.box.top - 0.5, x + BIAS_SUPPLY, top))
    level = top - 1.5
    rect(cell, "met2", db.DBox(ring_pad.left, level - 0.25, plate_pad.right, level + 0.25))
    for pad in (ring_pad, plate_pad):
        via_stack(cell, "met2", "met3", db.DBox(pad.left, level - 0.25, pad.right, level + 0.25), grow=False)
    ports["VDD"] = [db.DBox(pad.left, top - BIAS_PAD, pad.right, top) for pad in (ring_pad, plate_pad)]

    # VSS pads on the ring
    side = ring.sides[1]
    ports["VSS"] = []
    for x in (snap(columns["tail"] + 1.2), snap(array_right - BIAS_SUPPLY - 0.5)):
        via_stack(cell, "met1", "met3", db.DBox(x, side.bottom, x + BIAS_SUPPLY, side.top))
        ports["VSS"].append(rect(cell, "met3", db.DBox(x, top - BIAS_PAD, x + BIAS_SUPPLY, top)))

    # origin on the outer box
    shift = db.DVector(-ring.box.left, -ring.box.bottom)
    cell.transform(db.DTrans(shift))
    ports = {net: [box.moved(shift) for box in boxes] for net, boxes in ports.items()}
    return cell, ports


# ----------------------------------------------------------------------------
# lepif_ota
# ----------------------------------------------------------------------------

OTA_LINE       = 0.5    # met3 line width
OTA_PAD        = 1.0    # signal pad width
OTA_SUPPLY     = 2.0    # supply pad width
OTA_PAD_HEIGHT = 1.2
OTA_PITCH      = 1.0    # lines that end inside the block
OTA_PORT_PITCH = 1.4    # lines that end on a pad
OTA_GROUP      = 1.0    # space between device groups
OTA_RING_GAP   = 0.3
OTA_OUTER_GAP  = 0.6    # keeps the pair ring's and the outer ring's psdm 0.38 apart
OTA_RING_WIDTH = 0.29
OTA_PORTS      = ("INN", "tail", "INP", "VCP", "OUT1", "VCN", "PDI")


def _ota_box(layout, *args, **kwargs):
    """The outer box of a mos() row drawn at the origin, drawn and dropped."""
    probe = layout.create_cell("ota_probe")
    box = mos(probe, 0, 0, *args, **kwargs).box
    layout.delete_cell(probe.cell_index())
    return box


def _ota_mos(cell, x, y, *args, **kwargs):
    """mos() placed by the lower-left corner of its outer box, on 10 nm."""
    box = _ota_box(cell.layout(), *args, **kwargs)
    return mos(cell, round_up(nm(x - box.left), 2 * GRID) / 1000, round_up(nm(y - box.bottom), 2 * GRID) / 1000,
               *args, **kwargs)


def _ota_islands(cell, x, y, islands, gap):
    """Separate diffusions left to right, each with a dummy at both ends.
    islands: (Device, fingers) pairs. Returns the rows."""
    rows = []
    for device, fingers in islands:
        rows.append(_ota_mos(cell, x, y, device, "A" * fingers, dummies=1, whole=False))
        x = rows[-1].box.right + gap
    return rows


def _ota_spread(row, count):
    """count track heights spread over a row, clear of its outermost tracks."""
    usable = row.tracks()[1:-1]
    step = len(usable) // count
    if step < 1:
        raise ValueError(f"lepif_ota: {count} straps do not fit on a row of {len(usable)} tracks")
    return [usable[k * step + step // 2] for k in range(count)]


def _ota_bar(cell, boxes, y, reach):
    """A met2 bar at y over met1 boxes, with vias onto each, drawn out to every x in reach."""
    bar = strap(cell, boxes, y)
    left = min([bar.left] + [x - OTA_LINE / 2 for x in reach])
    right = max([bar.right] + [x + OTA_LINE / 2 for x in reach])
    return rect(cell, "met2", db.DBox(left, bar.bottom, right, bar.top))


def _ota_outside(box, margin):
    """box grown outward so that box grown by margin has its corners on 10 nm."""
    step, edge = 2 * GRID, nm(margin)
    return um((nm(box.left) - edge) // step * step + edge, (nm(box.bottom) - edge) // step * step + edge,
              round_up(nm(box.right) + edge, step) - edge, round_up(nm(box.top) + edge, step) - edge)


def _ota_mirrored(slots):
    """Letters A to D, slots places each, in a row whose mirror image swaps A
    with B and C with D. Of all such rows the one whose centroids lie nearest
    the middle, then whose A-B and C-D spreads agree best, is returned."""
    places = 2 * slots
    best = None
    for right in itertools.product("ABCD", repeat=places):
        if right.count("A") + right.count("B") != slots:
            continue
        centre = {letter: sum(k + 0.5 for k, c in enumerate(right) if c == letter) for letter in "ABCD"}
        spread = {group: sum((k + 0.5) ** 2 for k, c in enumerate(right) if c in group) for group in ("AB", "CD")}
        cost = (abs(centre["A"] - centre["B"]) + abs(centre["C"] - centre["D"]),
                abs(spread["AB"] - spread["CD"]), right)
        if best is None or cost < best:
            best = cost
    right = "".join(best[2])
    return right.translate(str.maketrans("ABCD", "BADC"))[::-1] + right


def draw_ota(layout):
    """Cell "lepif_ota": the OTA of lepif_ota.spice less its tail (XM0, XS0),
    whose drain is the port tail. Returns the cell and its met3 port pads."""
    cell = layout.create_cell("lepif_ota")
    dev = read_spice("lepif_ota")
    margin = OTA_RING_GAP + OTA_RING_WIDTH + IMPLANT / 1000
    well = OTA_RING_GAP + OTA_RING_WIDTH + NWELL / 1000

    # ------------------------------------------------------------------------
    # NMOS mirror
    # ------------------------------------------------------------------------

    # ABBA runs with two dummies a side. Both row ends fall on y7, which is
    # the cascode's source, never on n6 or OUT1.
    m7, m8 = dev["XM7"], dev["XM8"]
    if m7.units != m8.units or m7.units % 2:
        raise ValueError("lepif_ota: XM7 and XM8 need one even unit count")
    nmirror = _ota_mos(cell, 0, 0, [m7, m8], "ABBA" * (m7.units // 2), dummies=2)

    # ------------------------------------------------------------------------
    # Input pair
    # ------------------------------------------------------------------------

    # The second row mirrors the first and its gate sides, so the two INN
    # bars face each other between the rows and join on met1. Fingers come in
    # pairs around a drain, in ABBA order, so the row ends and their dummies
    # sit on tail, never on d1 or d2.
    pair = [dev["XM1"], dev["XM2"]]
    if dev["XM1"].units != dev["XM2"].units or dev["XM1"].units % 8:
        raise ValueError("lepif_ota: the cross-quad needs XM1 and XM2 at one unit count, a multiple of 8")
    lower = "".join(2 * letter for letter in "ABBA" * (dev["XM1"].units // 8))
    upper = lower.translate(str.maketrans("AB", "BA"))
    y = nmirror.box.top + OTA_GROUP + margin
    low = _ota_mos(cell, margin, y, pair, lower, {"XM1": "top", "XM2": "bottom"}, dummies=1, whole=False)
    high = _ota_mos(cell, margin, low.box.top + 0.6, pair, upper, {"XM1": "bottom", "XM2": "top"},
                    dummies=1, whole=False)
    for bar in high.gate("INN"):
        rect(cell, "met1", db.DBox(bar.left, low.gate("INN")[0].bottom, bar.right, bar.top))
    pair_ring = guard_ring(cell, low.box + high.box, "p", OTA_RING_WIDTH, OTA_RING_GAP)

    # ------------------------------------------------------------------------
    # Park switch and NMOS cascodes
    # ------------------------------------------------------------------------

    # The park sits on the pair ring, which takes its source.
    width = _ota_box(layout, dev["XPK"]).width()
    park = _ota_mos(cell, pair_ring.box.right - width, pair_ring.box.top + 0.6, dev["XPK"])

    # Cascode islands of two fingers share their drain, so their dummies sit
    # on y7 and y8 rather than on n6 and OUT1.
    islands = [(dev[name], 2) for name in ("XM7C", "XM8C", "XM8C", "XM7C") * (dev["XM7C"].units // 4)]
    if len(islands) * 2 != dev["XM7C"].units + dev["XM8C"].units:
        raise ValueError("lepif_ota: XM7C and XM8C need one unit count, a multiple of 4")
    width = _ota_box(layout, dev["XM7C"], "AA", dummies=1, whole=False).width()
    x = pair_ring.box.right - len(islands) * width - (len(islands) - 1) * 0.4
    ncascode = _ota_islands(cell, x, park.box.top + OTA_GROUP, islands, 0.4)
    left_edge = max(pair_ring.box.right, park.box.right, ncascode[-1].box.right)

    # ------------------------------------------------------------------------
    # PMOS cascodes and mirror
    # ------------------------------------------------------------------------

    # XM3 with XM5 and XM4 with XM6 take mirrored places, so the two halves
    # see the same row ends and neighbours. Mirror fingers come in pairs around
    # a drain, so the mirror's row ends are VDD.
    names = ("XM3", "XM4", "XM5", "XM6")
    if len({dev[name].units for name in names}) > 1 or dev["XM3"].units % 2:
        raise ValueError("lepif_ota: XM3 to XM6 need one even unit count")
    cascodes = tuple(name + "C" for name in names)
    if len({dev[name].units for name in cascodes}) > 1 or dev["XM3C"].units % 2:
        raise ValueError("lepif_ota: XM3C to XM6C need one even unit count")
    # lines in the gap between the columns
    x = {"d1": left_edge + 0.3 + OTA_LINE / 2}
    x["d2"] = x["d1"] + OTA_PITCH
    x["n6"] = x["d2"] + OTA_PITCH
    x["OUT1"] = x["n6"] + 1.2
    px = x["OUT1"] + OTA_PAD / 2 + 0.3 + well
    py = nmirror.box.top + OTA_GROUP + well
    letters = dict(zip("ABCD", cascodes))
    order = [(dev[letters[c]], 2) for c in _ota_mirrored(dev["XM3C"].units // 2)]
    pcascode = _ota_islands(cell, px, py, order, 0.3)

    devices = [dev[name] for name in names]
    pattern = "".join(2 * c for c in _ota_mirrored(dev["XM3"].units // 2))
    sides = {"XM3": "top", "XM5": "top", "XM4": "bottom", "XM6": "bottom"}
    left, right = pcascode[0].box.left, pcascode[-1].box.right
    width = _ota_box(layout, devices, pattern, sides, dummies=1).width()
    pmirror = _ota_mos(cell, (left + right - width) / 2, pcascode[0].box.top + OTA_GROUP,
                       devices, pattern, sides, dummies=1)
    n_ring = guard_ring(cell, db.DBox(min(left, pmirror.box.left), py, max(right, pmirror.box.right),
                                      pmirror.box.top), "n", OTA_RING_WIDTH, OTA_RING_GAP)

    # ------------------------------------------------------------------------
    # Line plan
    # ------------------------------------------------------------------------

    # Lines of the pair and the NMOS cascodes run over the left column, those
    # between the two columns in the gap, and those of the PMOS rows over the
    # n ring, so that no met2 bar crosses a row of another group.
    inside = db.DBox(min(pair_ring.box.left, nmirror.box.left), nmirror.box.bottom,
                     max(nmirror.box.right, n_ring.box.right), max(n_ring.box.top, ncascode[0].box.top))
    inside = _ota_outside(inside, OTA_OUTER_GAP + OTA_RING_WIDTH + IMPLANT / 1000)
    outer_left = inside.left - OTA_OUTER_GAP - OTA_RING_WIDTH - IMPLANT / 1000

    x["INN"] = outer_left + OTA_SUPPLY + 0.3 + OTA_PAD / 2
    x["tail"] = x["INN"] + OTA_PORT_PITCH
    x["INP"] = x["tail"] + OTA_PORT_PITCH
    x["y7"] = x["INP"] + 1.2
    x["y8"] = x["y7"] + OTA_PITCH
    x["VCN"] = x["y8"] + 1.2
    x["PDI"] = x["VCN"] + OTA_PORT_PITCH
    vdd = [n_ring.box.left + 0.3]
    x["d1 up"] = vdd[0] + OTA_SUPPLY + 0.3 + OTA_LINE / 2
    for net, before in (("x3", "d1 up"), ("x5", "x3"), ("d2 up", "x5"), ("x6", "d2 up"), ("x4", "x6")):
        x[net] = x[before] + OTA_PITCH
    x["VCP"] = x["x4"] + 1.2
    vdd.append(x["VCP"] + OTA_PAD / 2 + 0.3)
    if x["PDI"] + OTA_PAD / 2 + 0.3 > x["d1"] - OTA_LINE / 2:
        raise ValueError("lepif_ota: the left column is too narrow for its lines")

    # The ring widens where the pads need more room than the devices.
    short = vdd[-1] + OTA_SUPPLY + 0.3 - (inside.right + OTA_OUTER_GAP + OTA_RING_WIDTH
                                          + IMPLANT / 1000 - OTA_SUPPLY)
    if short > 0:
        inside = _ota_outside(db.DBox(inside.left, inside.bottom, inside.right + short, inside.top), 0)
    ring = guard_ring(cell, inside, "p", OTA_RING_WIDTH, OTA_OUTER_GAP)
    outer = ring.box

    landings, crossing = {}, []

    def land(bar, *lines):
        for line in lines:
            via_stack(cell, "met2", "met3", db.DBox(x[line] - OTA_LINE / 2, bar.bottom,
                                                      x[line] + OTA_LINE / 2, bar.top))
            landings.setdefault(line, []).append(bar.center().y)
            if line in ("d1", "d2", "n6", "OUT1"):
                crossing.append((bar.bottom, bar.top))

    def join(rows, net, y, lines=None):
        lines = lines or [net]
        stripes = [box for row in rows for box in row.stripes(net)]
        land(_ota_bar(cell, stripes, y, [x[line] for line in lines]), *lines)

    def gates(bars, net):
        land(_ota_bar(cell, bars, bars[0].center().y, [x[net]]), net)

    # ------------------------------------------------------------------------
    # Pair straps
    # ------------------------------------------------------------------------

    for row, nets in ((low, ("d1", "tail", "d2")), (high, ("d2", "tail", "d1"))):
        for net, y in zip(nets, _ota_spread(row, len(nets))):
            join([row], net, y)
    gates(low.gate("INN"), "INN")
    gates(low.gate("INP"), "INP")
    gates(high.gate("INP"), "INP")

    # ------------------------------------------------------------------------
    # NMOS straps
    # ------------------------------------------------------------------------

    for net, y in zip(("y7", "y8"), _ota_spread(nmirror, 2)):
        join([nmirror], net, y)
    gates(nmirror.gate("n6"), "n6")
    nets = ("y7", "y8", "n6", "OUT1")
    for net, y in zip(nets, _ota_spread(ncascode[0], len(nets))):
        join(ncascode, net, y)
    gates([row.gate("VCN")[0] for row in ncascode], "VCN")
    join([park], "OUT1", park.tracks()[0])
    gates(park.gate("PDI"), "PDI")
    for stripe in park.stripes("VSS"):
        rect(cell, "met1", db.DBox(stripe.left, pair_ring.sides[1].bottom, stripe.right, stripe.bottom))
    for stripe in nmirror.stripes("VSS"):
        rect(cell, "met1", db.DBox(stripe.left, ring.sides[0].bottom, stripe.right, stripe.bottom))

    # ------------------------------------------------------------------------
    # PMOS straps
    # ------------------------------------------------------------------------

    # Bars of both columns meet on the gap lines, so those of the PMOS
    # cascodes take tracks clear of the bars that came from the left.
    usable = pcascode[0].tracks()[1:-1]
    clear = [y for y in usable if all(y + 0.3 <= low or high <= y - 0.3 for low, high in crossing)]
    gap_nets, own_nets = ("d1", "n6", "d2", "OUT1"), ("x3", "x5", "x6", "x4")
    if len(clear) < len(gap_nets):
        raise ValueError("lepif_ota: too few clear tracks on the PMOS cascodes")
    step = len(clear) / len(gap_nets)
    taken = {net: clear[int(k * step + step / 2)] for k, net in enumerate(gap_nets)}
    rest = [y for y in usable if all(abs(y - t) > 0.4 for t in taken.values())]
    step = len(rest) / len(own_nets)
    taken.update({net: rest[int(k * step + step / 2)] for k, net in enumerate(own_nets)})
    for net, y in taken.items():
        join(pcascode, net, y, [net, net + " up"] if net in ("d1", "d2") else None)
    gates([row.gate("VCP")[0] for row in pcascode], "VCP")

    nets = ("VDD", "x3", "x5", "x6", "x4", "VDD")
    for net, y in zip(nets, _ota_spread(pmirror, len(nets))):
        if net == "VDD":
            strap(cell, pmirror.stripes(net) + n_ring.sides[2:], y)
        else:
            join([pmirror], net, y)
    gates(pmirror.gate("d1"), "d1 up")
    gates(pmirror.gate("d2"), "d2 up")

    # ------------------------------------------------------------------------
    # Pair ring to the outer ring
    # ------------------------------------------------------------------------

    inner, outer_side = pair_ring.sides[2], ring.sides[2]
    rect(cell, "met1", db.DBox(outer_side.left, inner.bottom, inner.right, inner.top))

    # ------------------------------------------------------------------------
    # Lines and pads
    # ------------------------------------------------------------------------

    top = outer.top
    ports = {}
    for line, heights in landings.items():
        if line in OTA_PORTS:
            wire(cell, "met3", [(x[line], min(heights)), (x[line], top - OTA_LINE / 2)], OTA_LINE)
            ports[line] = [rect(cell, "met3", db.DBox(x[line] - OTA_PAD / 2, top - OTA_PAD_HEIGHT,
                                                       x[line] + OTA_PAD / 2, top))]
        elif len(heights) < 2:
            raise ValueError(f"lepif_ota: line {line} lands once")
        else:
            wire(cell, "met3", [(x[line], min(heights)), (x[line], max(heights))], OTA_LINE)

    ports["VDD"] = []
    side = n_ring.sides[1]
    for left in vdd:
        via_stack(cell, "met1", "met3", db.DBox(left, side.bottom, left + OTA_SUPPLY, side.top))
        ports["VDD"].append(rect(cell, "met3", db.DBox(left, side.bottom - 0.1, left + OTA_SUPPLY, top)))
    ports["VSS"] = []
    side = ring.sides[1]
    for left in (outer.left, outer.right - OTA_SUPPLY):
        via_stack(cell, "met1", "met3", db.DBox(left + 0.1, side.bottom, left + OTA_SUPPLY - 0.1, side.top))
        ports["VSS"].append(rect(cell, "met3", db.DBox(left, top - OTA_PAD_HEIGHT, left + OTA_SUPPLY, top)))

    # ------------------------------------------------------------------------
    # Outer box to the origin
    # ------------------------------------------------------------------------

    shift = db.DTrans(-outer.left, -outer.bottom)
    cell.transform(shift)
    return cell, {net: [shift * box for box in boxes] for net, boxes in ports.items()}


# ----------------------------------------------------------------------------
# lepif_stage2
# ----------------------------------------------------------------------------

STAGE2_RING = 0.615       # block edge to the inside of its p ring
STAGE2_PAD = 2.0          # port pad height below the top edge
STAGE2_STRAP = 1.0        # met2 straps on OUT, VDD and VSS
STAGE2_SINK = 1.5         # met2 from the XM9 drains to OUT (full 1.5 mA)
STAGE2_SUPPLY = 2.0       # met3 supply and OUT trunks
STAGE2_SIGNAL = 1.0       # met3 OUT1 and PBIAS trunks
STAGE2_CLEAR = 1.4        # met3 above capm (1.34 um rule)


def draw_stage2(layout):
    """The output stage "lepif_stage2": XM9, XM10, Rz and Cc. Returns (cell, ports),
    ports being met3 pads on the top edge by net."""
    cell = layout.create_cell("lepif_stage2")
    dev = read_spice("lepif_stage2")
    m9, m10, rz, cc = dev["XM9"], dev["XM10"], dev["XRZ"], dev["XCC"]
    Box = db.DBox

    # Miller capacitor
    cap = mim(cell, 1.0, 1.0, cc.w, cc.l)
    base = snap(cap.body.top + STAGE2_CLEAR)

    # common source and Rz
    nrow = mos(cell, 1.5, base, m9)
    res = res_high_po(cell, snap(nrow.box.right + 1.5), base, rz.w, rz.l)
    n_vss = strap(cell, nrow.stripes("VSS"), nrow.diff.bottom + 0.1 + STAGE2_STRAP / 2,
                  width=STAGE2_STRAP)
    n_out = strap(cell, nrow.stripes("OUT"), nrow.diff.top - 0.2 - STAGE2_SINK / 2,
                  width=STAGE2_SINK)

    # z from the lower head of Rz to the top plate
    # Rz is drawn with its OUT1 head on top. LVS does not order resistor ends.
    head = res.a.center()
    z_pad = via_stack(cell, "met1", "met4", Box(head.x - 0.5, head.y - 0.5, head.x + 0.5, head.y + 0.5))
    wire(cell, "met4", Box(z_pad.left, cap.a.top - 1.0, z_pad.right, z_pad.top))

    # load rows and n ring
    # XM10 is split over two rows. Its finger stays at w/units, as in the bias block.
    lower = (m10.units + 1) // 2
    well = NWELL / 1000
    y = snap(max(nrow.box.top, res.box.top) + 1.0 + 0.77 + well)
    prows = [mos(cell, 2.15, y, m10, "A" * lower, whole=False)]
    y = snap(prows[0].box.top + 0.3 + well)
    prows.append(mos(cell, 2.15, y, m10, "A" * (m10.units - lower), whole=False))
    p_vdd = [strap(cell, row.stripes("VDD"), row.diff.bottom + 0.1 + STAGE2_STRAP / 2,
                   width=STAGE2_STRAP) for row in prows]
    p_out = [strap(cell, row.stripes("OUT"), row.diff.top - 0.1 - STAGE2_STRAP / 2,
                   width=STAGE2_STRAP) for row in prows]
    nring = guard_ring(cell, prows[0].box + prows[1].box, "n", gap=0.3)

    # p ring
    width = snap(max(nring.box.right, cap.box.right) + 0.6 + STAGE2_RING)
    height = snap(nring.box.top + 0.6 + STAGE2_RING)
    pring = guard_ring(cell, Box(STAGE2_RING, STAGE2_RING, width - STAGE2_RING,
                                 height - STAGE2_RING), "p")
    top = pring.box.top

    # met3 trunks down from the top edge
    def trunk(left, wide, bottom):
        left = snap(left)
        return rect(cell, "met3", Box(left, min(bottom, top - STAGE2_PAD), left + wide, top))

    gate = nrow.gate("OUT1")[0]
    vss_left = nrow.diff.left + 0.2
    vss_right = nrow.diff.right - 0.2 - STAGE2_SUPPLY
    feed_left = res.b.center().x - STAGE2_SIGNAL / 2
    out_left = cap.b.left - STAGE2_SUPPLY / 2
    feed_right = feed_left + STAGE2_SIGNAL
    vdd_gap = (out_left - feed_right - 2 * STAGE2_SUPPLY) / 3
    trunks = {
        "VSS":   [trunk(vss_left, STAGE2_SUPPLY, n_vss.bottom),
                  trunk(vss_right, STAGE2_SUPPLY, n_vss.bottom)],
        "PBIAS": [trunk((vss_left + vss_right + STAGE2_SUPPLY - STAGE2_SIGNAL) / 2, STAGE2_SIGNAL,
                        prows[0].gate("PBIAS")[0].bottom)],
        "OUT1":  [trunk(feed_left, STAGE2_SIGNAL, gate.bottom)],
        "VDD":   [trunk(feed_right + k * vdd_gap + (k - 1) * STAGE2_SUPPLY, STAGE2_SUPPLY,
                        p_vdd[0].bottom) for k in (1, 2)],
        "OUT":   [trunk(out_left, STAGE2_SUPPLY, cap.body.top + STAGE2_CLEAR)],
    }

    # supplies
    for bar in trunks["VSS"]:
        trunk_tap(cell, "met2", bar, n_vss)
        trunk_tap(cell, "met1", bar, pring.sides[1])
    for bar in trunks["VDD"]:
        for strip in p_vdd:
            trunk_tap(cell, "met2", bar, strip)
        trunk_tap(cell, "met1", bar, nring.sides[1])

    # PBIAS
    for row in prows:
        trunk_tap(cell, "met1", trunks["PBIAS"][0], row.gate("PBIAS")[0])

    # OUT
    out = trunks["OUT"][0]
    for strip in p_out:
        trunk_tap(cell, "met2", out, strip)
    reach = wire(cell, "met2", Box(n_out.left, n_out.bottom, out.right, n_out.top))[0]
    trunk_tap(cell, "met2", out, reach)
    drop = Box(cap.b.left, out.bottom, cap.b.right, out.bottom + 1.0)
    via_stack(cell, "met3", "met4", drop, grow=False)
    wire(cell, "met4", Box(cap.b.left, cap.b.top - 1.0, cap.b.right, drop.top))

    # OUT1
    feed = trunks["OUT1"][0]
    trunk_tap(cell, "met1", feed, res.b)
    stub = via_stack(cell, "met1", "met2", Box(gate.right - 0.4, gate.bottom, gate.right, gate.top))
    link = wire(cell, "met2", Box(stub.left, stub.center().y - 0.25, feed.right,
                                  stub.center().y + 0.25))[0]
    trunk_tap(cell, "met2", feed, link)

    ports = {net: [Box(bar.left, top - STAGE2_PAD, bar.right, top) for bar in bars]
             for net, bars in trunks.items()}
    return cell, ports


# ----------------------------------------------------------------------------
# lepif_pdctl
# ----------------------------------------------------------------------------

PDCTL_RING = 0.615        # block edge to the inside of its p ring
PDCTL_PAD = 2.0           # port pad height below the top edge
PDCTL_SUPPLY = 2.0        # met3 supply trunks
PDCTL_SIGNAL = 1.0        # met3 trunks of the other ports
PDCTL_NODE = 0.5          # met3 risers of the inner nodes
PDCTL_GAP = 1.0           # between columns
PDCTL_TRACK = 0.9         # pitch of the two met2 channel tracks
PDCTL_CLEAR = 1.6         # VSS rail above capm (1.34 um rule for its met3)
PDCTL_START = 2.6         # left edge of the first column
PDCTL_OUTPUTS = ("PDB", "PDI")
PDCTL_COLUMNS = (("XIN1", "XIP1"), ("XIN2", "XIP2"), ("XRD", "XMD"),
                 ("XIN3", "XIP3"), ("XIN4", "XIP4"), ("XIN5", "XIP5"))

# bias-ready detector, right of the C1 switch
DETECTOR_GAP = 1.2        # C1 switch to the detector
DETECTOR_ROW_GAP = 0.6    # between the level bands of two rows
DETECTOR_LEVEL = 0.46     # pitch of the met2 levels (0.32 bar, 0.14 space)
DETECTOR_REACH = 0.4      # row edge to the centre of its first level
DETECTOR_BUS = 0.5        # met3 buses of the inner nets
DETECTOR_BUS_GAP = 0.5
DETECTOR_RAIL_CLEAR = 1.0  # least rise of the pfet rows' floor over the VSS rail
DETECTOR_PORTS = ("VDD", "PDI", "PDB", "rdy", "nd", "sd")
# Each row: devices, pattern, S/D nets on met2 levels below it, S/D nets on
# straps inside its diffusion, and gate nets on levels above it.
# The copies XDN and XDP are drawn in the bias block, among the units they
# copy, and reach these rows through nd, sd and rdy.
DETECTOR_NROWS = (
    (("XFN", "XFM"), "BA", ("nd", "sd"), (), ("fb",)),
    (("XRH",), None, ("VSS",), (), ("hold",)),
    (("XIN6", "XDS", "XDR", "XDA"), "ABBBBCD", ("nd", "rdy", "sd", "VSS", "hold"), (),
     ("hold", "PDI", "PDB", "rdy")),
)
DETECTOR_PROWS = (
    (("XIP6",), None, ("hold", "VDD"), (), ("rdy",)),
    (("XFP",), None, ("VDD", "fb"), (), ("PDI",)),
)
DETECTOR_BUSES = ("VSS", "nd", "sd", "fb", "hold", "rdy", "PDB", "PDI", "VDD")


def _detector_rows(cell, dev, x, y, specs, levels):
    """Rows of the detector stacked up from y, left edge x. Their S/D and gate
    nets land on met2 bars, gathered in levels by net. Returns the rows and
    the top of the last level band."""
    Box = db.DBox
    rows = {}
    for names, pattern, below, inside, above in specs:
        devices = [dev[name] for name in names]
        diff_y = snap(y + 0.16 + DETECTOR_REACH + max(0, len(below) - 1) * DETECTOR_LEVEL)
        row = mos(cell, x, diff_y, devices, pattern, gates={name: "top" for name in names})
        rows[names[0]] = row

        # S/D nets below: each stripe drops on met1 to its net's level
        for k, net in enumerate(below):
            at = snap(row.diff.bottom - DETECTOR_REACH - k * DETECTOR_LEVEL)
            drops = [rect(cell, "met1", Box(stripe.left, at - 0.16, stripe.right, stripe.bottom))
                     for stripe in row.stripes(net)]
            levels.setdefault(net, []).append(strap(cell, drops, at))

        # S/D nets on straps over the diffusion
        for track, net in zip(row.tracks()[1::2], inside):
            levels.setdefault(net, []).append(strap(cell, row.stripes(net), track))

        # a diode's drain up to its gate bar, which is widened over the stripe
        for device in devices:
            if device.d == device.g:
                bar = row.gate(device.g)[0]
                for stripe in row.stripes(device.d):
                    rect(cell, "met1", Box(stripe.left, stripe.top, stripe.right, bar.bottom + 0.1))
                    rect(cell, "met1", Box(min(bar.left, stripe.left), bar.bottom,
                                           max(bar.right, stripe.right), bar.top))

        # gate nets above: each bar rises on met1 to its net's level
        top = row.box.top
        for k, net in enumerate(above):
            at = snap(row.box.top + DETECTOR_REACH + k * DETECTOR_LEVEL)
            rises = []
            for bar in row.gate(net):
                middle = bar.center().x
                rises.append(rect(cell, "met1", Box(snap(middle - 0.13), bar.top - 0.1,
                                                     snap(middle + 0.13), at + 0.16)))
            levels.setdefault(net, []).append(strap(cell, rises, at))
            top = at + 0.16
        y = top + DETECTOR_ROW_GAP
    return rows, y - DETECTOR_ROW_GAP


def draw_pdctl(layout):
    """The power-down control "lepif_pdctl": PD buffer, release timer and delay
    capacitor, RELB chain, the C1 switch XSW and the bias-ready detector less
    its copies XDP and XDN, which draw_bias places.
    Returns (cell, ports), ports being met3 pads on the top edge by net."""
    cell = layout.create_cell("lepif_pdctl")
    dev = read_spice("lepif_pdctl")
    Box = db.DBox
    scratch = new_layout()
    probe = scratch.create_cell("probe")

    def extent(name, side):
        return mos(probe, 0, 0, dev[name], gates={name: side}).box

    # delay capacitor
    xcd = dev["XCD"]
    cap = mim(cell, 1.0, 1.0, xcd.w, xcd.l)

    # row heights and channel tracks
    rail_y = snap(cap.body.top + PDCTL_CLEAR)
    ny = snap(rail_y + 0.29 + 0.7)
    n_top = max(extent(n, "top").top for n, _ in PDCTL_COLUMNS)
    tracks = [snap(ny + n_top + 0.5)]
    tracks.append(snap(tracks[0] + PDCTL_TRACK))
    p_low = min(extent(p, "bottom").bottom for _, p in PDCTL_COLUMNS)
    py = snap(tracks[1] + 0.65 + 0.77 - p_low)

    # inverter columns
    # Each nfet sits under its pfet with both drains on one x, where one met3
    # riser joins them. The gates face each other across the channel.
    columns = []
    right = PDCTL_START - PDCTL_GAP
    for n_name, p_name in PDCTL_COLUMNS:
        nfet, pfet = dev[n_name], dev[p_name]
        shift = nfet.l - pfet.l
        n_box, p_box = extent(n_name, "top"), extent(p_name, "bottom")
        x = snap(max(right + PDCTL_GAP - p_box.left,
                            right + PDCTL_GAP - n_box.left + shift))
        nrow = mos(cell, snap(x - shift), ny, nfet, gates={n_name: "top"})
        prow = mos(cell, x, py, pfet, gates={p_name: "bottom"})
        if abs(nrow.stripes(nfet.d)[0].center().x - prow.stripes(pfet.d)[0].center().x) > 1e-6:
            raise ValueError(f"{n_name} and {p_name} drains are not on one x")
        columns.append((nfet, pfet, nrow, prow))
        right = max(nrow.box.right, prow.box.right)

    # n ring
    # The ring is li1 only, because the met1 gate links cross its lower side.
    # Its upper side gets met1 for the pfet sources and the VDD trunks.
    around = columns[0][3].box
    for column in columns[1:]:
        around = around + column[3].box
    nring = guard_ring(cell, around, "n", gap=0.3, metal=False)
    vdd_rail = via_stack(cell, "li1", "met1", nring.sides[1], grow=False)

    # C1 switch, gate bar on the lower track
    xsw = dev["XSW"]
    switch = mos(cell, snap(max(nring.box.right, right) + 1.2),
                 snap(tracks[0] + 0.29), xsw, gates={xsw.name: "bottom"})
    sw_source = strap(cell, switch.stripes(xsw.s), switch.diff.top - 0.7, width=1.0)
    sw_drain = strap(cell, switch.stripes(xsw.d), switch.diff.top - 2.2, width=1.0)

    # bias-ready detector
    # The nfet rows stand on the ring's floor and the pfet rows in their own n
    # ring above them. Every row reaches the met3 buses over it on met2 levels.
    levels = {}
    left = snap(switch.box.right + DETECTOR_GAP)
    nrows, floor = _detector_rows(cell, dev, left + 0.2, PDCTL_RING + 0.29 + 0.8,
                                  DETECTOR_NROWS, levels)
    # The n ring of the pfet rows keeps clear of the VSS rail, which runs up
    # to the detector's left edge.
    floor = max(floor, rail_y + DETECTOR_RAIL_CLEAR)
    prows, ceiling = _detector_rows(cell, dev, left + 0.2, floor + 2.0, DETECTOR_PROWS, levels)
    # The buses start clear of XRH's met3 pad on its way to met4.
    buses = {}
    x = left + 1.8
    for net in DETECTOR_BUSES:
        wide = PDCTL_SIGNAL if net in DETECTOR_PORTS else DETECTOR_BUS
        buses[net] = snap(x)
        x += wide + DETECTOR_BUS_GAP
    extent = max(x, *(row.box.right for row in prows.values()))
    well = guard_ring(cell, Box(left, floor + 1.8, extent, ceiling + 0.2), "n", gap=0.3)
    detector_right = max(well.box.right, *(row.box.right for row in nrows.values()))

    # p ring
    width = snap(max(switch.box.right, cap.box.right, detector_right) + 0.6 + PDCTL_RING)
    height = snap(max(nring.box.top, switch.box.top, well.box.top) + 0.6 + PDCTL_RING)
    pring = guard_ring(cell, Box(PDCTL_RING, PDCTL_RING, width - PDCTL_RING,
                                 height - PDCTL_RING), "p")
    top = pring.box.top

    # VSS rail, tied to the ring sides and the bottom plate
    inner = pring.inner
    rail = tap(cell, Box(inner.left + 0.7, rail_y, left - 0.6, rail_y + 0.29), "p")
    wire(cell, "met1", Box(pring.sides[2].left, rail.bottom, rail.right, rail.top))
    plate = via_stack(cell, "met1", "met4", Box(cap.b.left, rail.bottom, cap.b.right, rail.top),
                      grow=False)
    wire(cell, "met4", Box(cap.b.left, cap.b.top - 1.0, cap.b.right, plate.top))

    # sources to the rails
    for nfet, pfet, nrow, prow in columns:
        for stripe in nrow.stripes(nfet.s):
            rect(cell, "met1", Box(stripe.left, rail.top - 0.1, stripe.right, stripe.bottom))
        for stripe in prow.stripes(pfet.s):
            rect(cell, "met1", Box(stripe.left, stripe.top, stripe.right, vdd_rail.bottom + 0.1))

    # gate links and drain stacks
    dly = xcd.nets[0]
    links, drains = {}, {}
    for nfet, pfet, nrow, prow in columns:
        n_bar, p_bar = nrow.gate(nfet.g)[0], prow.gate(pfet.g)[0]
        left = max(n_bar.left, p_bar.left)
        reach = max(min(n_bar.right, p_bar.right), left + 0.26)
        links[nfet.g] = rect(cell, "met1", Box(left, n_bar.bottom, reach, p_bar.top))
        pads = []
        for row, net in ((nrow, nfet.d), (prow, pfet.d)):
            stripe = row.stripes(net)[0]
            middle = stripe.center().y
            upper = "met4" if row is nrow and net == dly else "met3"
            pads.append(via_stack(cell, "met1", upper,
                                  Box(stripe.left, middle - 0.2, stripe.right, middle + 0.2)))
        drains[nfet.d] = pads

    # dly to the top plate
    low = drains[dly][0]
    wire(cell, "met4", Box(low.left, cap.a.top - 1.0, low.right, low.top))

    # met3 trunks and risers
    def riser(x, wide, bottom, upto=None):
        if upto is None:
            bottom, upto = min(bottom, top - PDCTL_PAD), top
        return rect(cell, "met3", Box(snap(x - wide / 2), bottom,
                                      snap(x + wide / 2), upto))

    first = columns[0][0]
    ports = {first.g: [riser(PDCTL_RING + 0.9, PDCTL_SIGNAL, tracks[0] - 0.4)]}
    feeds = {first.g: ports[first.g][0]}
    for nfet, pfet, nrow, prow in columns:
        x = nrow.stripes(nfet.d)[0].center().x
        low, high = drains[nfet.d]
        if nfet.d in PDCTL_OUTPUTS:
            feeds[nfet.d] = riser(x, PDCTL_SIGNAL, low.bottom)
            ports[nfet.d] = [feeds[nfet.d]]
        else:
            feeds[nfet.d] = riser(x, PDCTL_NODE, low.bottom, high.top)
    ports[xsw.s] = [riser(switch.diff.left + 0.9, PDCTL_SIGNAL, sw_source.bottom)]
    ports[xsw.d] = [riser(switch.diff.left + 2.9, PDCTL_SIGNAL, sw_drain.bottom)]
    trunk_tap(cell, "met2", ports[xsw.s][0], sw_source)
    trunk_tap(cell, "met2", ports[xsw.d][0], sw_drain)

    # supply trunks between PDI and the switch
    start = ports[PDCTL_OUTPUTS[-1]][0].right + 0.8 + PDCTL_SUPPLY / 2
    pitch = (ports[xsw.s][0].left - 0.8 - PDCTL_SUPPLY / 2 - start) / 3
    for k, net in enumerate(("VSS", "VDD", "VDD", "VSS")):
        side = vdd_rail if net == "VDD" else pring.sides[1]
        bar = riser(start + k * pitch, PDCTL_SUPPLY, side.bottom)
        trunk_tap(cell, "met1", bar, side)
        ports.setdefault(net, []).append(bar)

    # channel hops, each output to the next gate on alternating tracks
    gate_bar = switch.gate(xsw.g)[0]
    targets = [(nfet.g, links[nfet.g]) for nfet, _, _, _ in columns]
    targets.append((xsw.g, Box(gate_bar.left, gate_bar.bottom, gate_bar.left + 0.4, gate_bar.top)))
    for k, (net, target) in enumerate(targets):
        y = tracks[k % 2]
        source = feeds[net]
        x = source.center().x
        via_stack(cell, "met1", "met2", Box(target.left, max(target.bottom, y - 0.15),
                                            target.right, min(target.top, y + 0.15)))
        wire(cell, "met2", [(x, y), (target.center().x, y)], 0.3)
        trunk_tap(cell, "met2", source, Box(x - 0.25, y - 0.15, x + 0.25, y + 0.15))

    # detector buses
    for net, x in buses.items():
        wide = PDCTL_SIGNAL if net in DETECTOR_PORTS else DETECTOR_BUS
        bars = levels[net]
        low = min(bar.bottom for bar in bars) - 0.1
        high = max(bar.top for bar in bars) + 0.1
        if net == "VSS":
            low = pring.sides[0].bottom
        if net in DETECTOR_PORTS:
            high = top
        bus = rect(cell, "met3", Box(x, low, x + wide, high))
        for bar in bars:
            reach = wire(cell, "met2", Box(min(bar.left, bus.left), bar.bottom,
                                           max(bar.right, bus.right), bar.top))[0]
            trunk_tap(cell, "met2", bus, reach)
        if net == "VSS":
            trunk_tap(cell, "met1", bus, pring.sides[0])
        if net == "VDD":
            trunk_tap(cell, "met1", bus, well.sides[1])
        if net in DETECTOR_PORTS:
            ports.setdefault(net, []).append(bus)

    # XRH's drain to the delay capacitor, on met4 over the switch
    hold_row = nrows["XRH"]
    stripe = hold_row.stripes(dly)[0]
    middle = stripe.center().y
    pad = via_stack(cell, "met1", "met4", Box(stripe.left, middle - 0.2, stripe.right, middle + 0.2))
    target = drains[dly][0]
    wire(cell, "met4", [(pad.center().x, pad.center().y), (pad.center().x, target.center().y),
                        (target.center().x, target.center().y)], 0.4)

    ports = {net: [Box(bar.left, top - PDCTL_PAD, bar.right, top) for bar in bars]
             for net, bars in ports.items()}
    return cell, ports


# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------

BLOCK_GAP = 3.0       # um between the outer boxes of two blocks
CHANNEL_GAP = 3.0     # um from the highest block to the first met4 track
TRACK_SPACE = 0.6
TRACK_SIGNAL = 1.0
# The detector's nodes carry a few uA, so their tracks are narrow.
TRACK_WIDTH = {"VDD": 3.0, "VSS": 3.0, "OUT": 2.0, "nd": 0.5, "rdy": 0.5, "sd": 0.5}
PORTS = ("VDD", "VSS", "INN", "INP", "OUT", "IBIAS", "PD")


def draw_opamp(layout):
    """The top cell: the blocks side by side, bottoms aligned, and a channel of
    met4 tracks above them, one a net, reached from each block's met3 pads by a
    met3 riser. Every port of the op-amp is labelled on its track."""
    top = layout.create_cell("lepif_opamp")
    blocks = [draw_bias(layout), draw_ota(layout), draw_stage2(layout), draw_pdctl(layout)]

    # placement
    pads, x = {}, 0.0
    for cell, ports in blocks:
        box = cell.dbbox()
        shift = db.DVector(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(shift)))
        for net, boxes in ports.items():
            pads.setdefault(net, []).extend(pad.moved(shift) for pad in boxes)
        x = nm(x + box.width() + BLOCK_GAP) / 1000

    # channel
    lonely = [net for net, boxes in pads.items() if len(boxes) < 2 and net not in PORTS]
    if lonely:
        raise ValueError(f"nets with one pad and no port: {', '.join(lonely)}")
    missing = [net for net in PORTS if net not in pads]
    if missing:
        raise ValueError(f"ports without a pad: {', '.join(missing)}")
    y = nm(max(pad.top for boxes in pads.values() for pad in boxes) + CHANNEL_GAP) / 1000
    for net in sorted(pads, key=lambda name: (TRACK_WIDTH.get(name, TRACK_SIGNAL) <= TRACK_SIGNAL, name)):
        width = TRACK_WIDTH.get(net, TRACK_SIGNAL)
        boxes = pads[net]
        track = db.DBox(min(pad.left for pad in boxes), y, max(pad.right for pad in boxes), y + width)
        rect(top, "met4", track)
        for pad in boxes:
            rect(top, "met3", db.DBox(pad.left, pad.bottom, pad.right, y + width))
            via_stack(top, "met3", "met4", db.DBox(pad.left, y, pad.right, y + width), grow=False)
        if net in PORTS:
            label(top, net, "met4", track)
        y = nm(y + width + TRACK_SPACE) / 1000
    return top


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the LEPIF op-amp layout.")
    parser.parse_args(argv)
    layout = new_layout()
    draw_opamp(layout)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    return 0


if __name__ == "__main__":
    sys.exit(main())
