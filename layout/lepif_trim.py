# ============================================================================
# lepif_trim.py  layout of the C1 bank switches and drivers
# ============================================================================
# The cell is drawn lying on its side and turned by 90 degrees at the end, so
# that the bank switches run along its east edge, beside the C1 array, and
# the TRIM, PD and supply pads along its west edge. Bands, channels and lanes
# below are named as drawn: bands and met2 tracks run along x, met3 lanes
# along y, and the drawing's top edge becomes the east edge.

import sys
from fnmatch import fnmatch

import klayout.db as db

from devices import (ROOT, guard_ring, label, mim, mos, new_layout, read_spice,
                     rect, snap, strap, tap, via_stack)

OUTPUT = ROOT / "build" / "gds" / "lepif_trim.gds"
BITS = range(6)
PORTS = (("VDD", "VSS", "PD", "SUM", "OUT") + tuple(f"X{bit}" for bit in BITS)
         + tuple(f"TRIM{bit}" for bit in BITS))

# ----------------------------------------------------------------------------
# Floorplan (um, as drawn)
# ----------------------------------------------------------------------------

RING       = 0.615    # cell edge to the inside of the p ring
FIRST      = 4.2      # output lane of bit 0
COLUMN     = 5.4      # pitch of the bit columns
LANE       = 0.34     # met3 lanes
SPACE      = 0.7      # least pitch of two met3 lanes
TRACK      = 0.55     # pitch of the met2 tracks
LINE       = 0.32     # met2 track width
LINK       = 0.3      # met1 gate links
PAD        = 1.0      # signal pads
SUPPLY     = 2.0      # VDD and VSS pads
DEPTH      = 1.5      # pad length into the cell
CAP_CLEAR  = 1.4      # met3 lanes to the capm edge (1.34 um rule)
WELL_GAP   = 1.4      # VDD well to VQ well (1.27 um rule)
GATE_N     = 0.42     # far edge of an nfet gate bar beyond its diffusion
GATE_P     = 0.465    # the same for a pfet
CLEAR_P    = 0.505    # pfet outer box beyond the diffusion on its gate side

# A bit column, relative to its output lane c (the gb drain). Single-finger
# drivers keep every drain on a lane, and the NOR sits so that its nb stripe
# lies under the nb lane.
DRIVE_E    = -1.435   # XE diffusions: source at c - 1.29, gb at c
DRIVE_D    = 1.145    # XD diffusions: source at c + 1.29, g at c + 2.58
NB_LANE    = 0.8
G_LANE     = 2.58
NOR_LEFT   = NB_LANE - 2.725
TRIM_LANE  = NOR_LEFT + 0.79
PD_LANE    = -2.5     # left of bit 0


def _lane(cell, x, low, high, width=LANE):
    return rect(cell, "met3", db.DBox(x - width / 2, min(low, high), x + width / 2, max(low, high)))


def _track(cell, left, right, y):
    return rect(cell, "met2", db.DBox(min(left, right) - 0.2, y - LINE / 2, max(left, right) + 0.2, y + LINE / 2))


def _link(cell, x, low, high, width=LINK):
    return rect(cell, "met1", db.DBox(x - width / 2, min(low, high), x + width / 2, max(low, high)))


def _cut(cell, name, x, y):
    size = 0.15 if name == "via" else 0.2
    rect(cell, name, db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))


def _up(cell, stripe, y, upper="met3"):
    """A via stack from a met1 stripe at height y, narrow enough for a lane."""
    via_stack(cell, "met1", upper, db.DBox(stripe.left, y - 0.2, stripe.right, y + 0.2), grow=False)


def _clear(low, high, taken, offsets=(0,), step=0.01):
    """The first x from low to high whose lanes x + offsets keep SPACE from every lane taken."""
    x = low
    while x <= high + 1e-9:
        if all(abs(x + offset - other) >= SPACE - 1e-9 for offset in offsets for other in taken):
            return round(x, 3)
        x += step
    raise ValueError(f"lepif_trim: no free lane between {low:.2f} and {high:.2f} um")


def draw_trim(layout, labels=False):
    """The cell "lepif_trim". Returns (cell, pads), pads being the met4 pad
    boxes on the cell's edges by port, in the cell's own um. With labels, every
    port is labelled on its pad."""
    cell = layout.create_cell("lepif_trim")
    dev = read_spice("lepif_trim")
    Box = db.DBox
    pads = {}
    columns = [snap(FIRST + COLUMN * bit) for bit in BITS]

    def tallest(pattern):
        return max(device.w for name, device in dev.items() if fnmatch(name, pattern))

    # ------------------------------------------------------------------------
    # Bands and tracks, bottom up
    # ------------------------------------------------------------------------

    nor_n = snap(RING + 0.6)
    trim_track = snap(nor_n + max(tallest("XI?[ND]"), tallest("XQN")) + GATE_N + 0.45)
    pd_track = snap(trim_track + TRACK)
    nor_p = snap(pd_track + LINE / 2 + 0.3 + GATE_P)
    vdd_rail = snap(nor_p + max(tallest("XI?[PQ]"), tallest("XQ[PB]")) + 0.5)
    vq_rail = snap(vdd_rail + 0.29 + 0.18 + WELL_GAP + 0.18)
    drive_p = snap(vq_rail + 0.29 + 0.5)
    g_track = snap(drive_p + tallest("X[DE]?P") + GATE_P + 0.45)
    nb_track = snap(g_track + TRACK)
    drive_n = snap(nb_track + LINE / 2 + 0.3 + GATE_N)
    vss_rail = snap(drive_n + tallest("X[DE]?N") + 0.5)

    # ties and their channels, above the lowest gb track
    gb_tracks = [snap(TRACK * bit) for bit in BITS]
    tie_n = snap(gb_tracks[-1] + LINE / 2 + 0.3 + GATE_N)
    out_track = snap(tie_n + tallest("XT?N") + 0.5)
    g_tracks = [snap(out_track + TRACK * (bit + 1)) for bit in BITS]
    tie_p = snap(g_tracks[-1] + LINE / 2 + 0.3 + GATE_P)
    tie_rail = snap(tie_p + tallest("XT?P") + 0.5)
    under = tie_rail + 0.29 + 0.18 + 0.6        # up to the switches' outer box

    # ------------------------------------------------------------------------
    # Quiet-rail capacitor and outline
    # ------------------------------------------------------------------------

    scratch = new_layout()
    switch_devices = [dev[f"XS{bit}"] for bit in BITS]
    switch_gates = {f"XS{bit}": "bottom" for bit in BITS}
    pattern = "".join("ABCDEF"[bit] * dev[f"XS{bit}"].units for bit in BITS)
    probe = mos(scratch.create_cell("probe"), 0, 0, switch_devices, pattern, gates=switch_gates)
    switch_x = snap(columns[0] + 3.0)
    sum_x = snap(switch_x + probe.diff.width() + 0.8)
    out_x = snap(sum_x + PAD + 0.6)
    vq_x = snap(out_x + SPACE + 0.1)

    right = columns[-1] + G_LANE
    cap = dev["XCQ"]
    plate = mim(cell, snap(max(right, vq_x) + LANE / 2 + CAP_CLEAR - 0.2), snap(RING + 0.4), cap.w, cap.l)
    width = snap(plate.box.right + 0.4 + RING)
    lowest = snap(vss_rail + 0.29 + 0.5)
    height = snap(max(plate.box.top + 0.4, lowest + under + probe.box.height() + 0.4) + RING)
    ring = guard_ring(cell, Box(RING, RING, width - RING, height - RING), "p")
    switch_y = snap(height - RING - 0.4 - probe.box.top)

    # The ties sit right under the switches, so that the X lanes stay short.
    lift = snap(switch_y + probe.box.bottom - under)
    gb_tracks = [snap(y + lift) for y in gb_tracks]
    g_tracks = [snap(y + lift) for y in g_tracks]
    tie_n, out_track, tie_p, tie_rail = (snap(y + lift) for y in (tie_n, out_track, tie_p, tie_rail))

    # ------------------------------------------------------------------------
    # Bit columns
    # ------------------------------------------------------------------------

    for bit, c in zip(BITS, columns):
        nb, g, gb = f"nb{bit}", f"g{bit}", f"gb{bit}"

        # NOR with PD on VDD
        low = mos(cell, c + NOR_LEFT, nor_n, [dev[f"XI{bit}D"], dev[f"XI{bit}N"]], "AB",
                  gates={f"XI{bit}D": "top", f"XI{bit}N": "top"})
        high = mos(cell, c + NOR_LEFT, nor_p, [dev[f"XI{bit}Q"], dev[f"XI{bit}P"]], "AB",
                   gates={f"XI{bit}Q": "bottom", f"XI{bit}P": "bottom"})
        for stripe in low.stripes("VSS"):
            rect(cell, "met1", Box(stripe.left, ring.sides[0].top - 0.1, stripe.right, stripe.bottom))
        for stripe in high.stripes("VDD"):
            rect(cell, "met1", Box(stripe.left, stripe.top, stripe.right, vdd_rail + 0.1))
        for net in ("PD", f"TRIM{bit}"):
            bottom, top = low.gate(net)[0], high.gate(net)[0]
            _link(cell, bottom.center().x, bottom.bottom, top.top)
        pd_link = low.gate("PD")[0].center().x
        trim_link = low.gate(f"TRIM{bit}")[0].center().x
        _cut(cell, "via", pd_link, pd_track)

        # TRIM pad and lane
        lane = c + TRIM_LANE
        _lane(cell, lane, 0.2, trim_track + 0.2)
        _track(cell, lane, trim_link, trim_track)
        _cut(cell, "via2", lane, trim_track)
        _cut(cell, "via", trim_link, trim_track)
        via_stack(cell, "met3", "met4", Box(lane - LANE / 2, 0.4, lane + LANE / 2, DEPTH - 0.1), grow=False)
        pads[f"TRIM{bit}"] = [rect(cell, "met4", Box(lane - PAD / 2, 0, lane + PAD / 2, DEPTH))]

        # nb up its lane, the nfets' stripe hopping over to it
        lane = c + NB_LANE
        middle = low.stripes(nb)[0]
        hop = nor_n + 0.21
        _up(cell, middle, hop, "met2")
        rect(cell, "met2", Box(middle.left, hop - LINE / 2, lane + 0.2, hop + LINE / 2))
        _cut(cell, "via2", lane, hop)
        _up(cell, high.stripes(nb)[0], nor_p + 0.21)
        _lane(cell, lane, hop - 0.2, nb_track + 0.2)

        # drivers, pfets below nfets
        xe_p = mos(cell, c + DRIVE_E, drive_p, dev[f"XE{bit}P"], gates={f"XE{bit}P": "top"})
        xd_p = mos(cell, c + DRIVE_D, drive_p, dev[f"XD{bit}P"], gates={f"XD{bit}P": "top"})
        xe_n = mos(cell, c + DRIVE_E, drive_n, dev[f"XE{bit}N"], gates={f"XE{bit}N": "bottom"})
        xd_n = mos(cell, c + DRIVE_D, drive_n, dev[f"XD{bit}N"], gates={f"XD{bit}N": "bottom"})
        for row in (xe_p, xd_p):
            for stripe in row.stripes("VQ"):
                rect(cell, "met1", Box(stripe.left, vq_rail + 0.2, stripe.right, stripe.bottom))
        for row in (xe_n, xd_n):
            for stripe in row.stripes("VSS"):
                rect(cell, "met1", Box(stripe.left, stripe.top, stripe.right, vss_rail + 0.1))
        for p_row, n_row, net in ((xe_p, xe_n, g), (xd_p, xd_n, nb)):
            _link(cell, p_row.gate(net)[0].center().x, p_row.gate(net)[0].bottom, n_row.gate(net)[0].top)
        xe_link = xe_p.gate(g)[0].center().x
        xd_link = xd_p.gate(nb)[0].center().x
        drains = [row.stripes(net)[0].center().x - c for row, net in ((xe_n, gb), (xd_n, g), (high, nb))]
        if any(abs(x - lane) > 1e-6 for x, lane in zip(drains, (0, G_LANE, NB_LANE))):
            raise ValueError(f"lepif_trim: bit {bit} drains miss their lanes")

        # nb on to the XD gates, g back to the XE gates
        _track(cell, c + NB_LANE, xd_link, nb_track)
        _cut(cell, "via2", c + NB_LANE, nb_track)
        _cut(cell, "via", xd_link, nb_track)
        _track(cell, c + G_LANE, xe_link, g_track)
        _cut(cell, "via2", c + G_LANE, g_track)
        _cut(cell, "via", xe_link, g_track)

        # g and gb up their lanes to the ties' channels
        for row, net in ((xe_p, gb), (xe_n, gb), (xd_p, g), (xd_n, g)):
            _up(cell, row.stripes(net)[0], row.diff.bottom + 0.21)
        _lane(cell, c + G_LANE, drive_p + 0.01, g_tracks[bit] + 0.2)
        _lane(cell, c, drive_p + 0.01, gb_tracks[bit] + 0.2)
        _cut(cell, "via2", c + G_LANE, g_tracks[bit])
        _cut(cell, "via2", c, gb_tracks[bit])

    # ------------------------------------------------------------------------
    # Rails and wells of the columns
    # ------------------------------------------------------------------------

    left = columns[0] + NOR_LEFT - 0.8
    tap(cell, Box(left, vdd_rail, plate.box.right - 0.4, vdd_rail + 0.29), "n")
    rect(cell, "nwell", Box(left - 0.18, nor_p - CLEAR_P, plate.box.right - 0.22, vdd_rail + 0.47))
    vq_strip = tap(cell, Box(left, vq_rail, vq_x + 0.4, vq_rail + 0.29), "n")
    rect(cell, "nwell", Box(left - 0.18, vq_rail - 0.18, vq_x + 0.58, drive_p + tallest("X[DE]?P") + CLEAR_P))
    side = ring.sides[2]
    vss_strip = tap(cell, Box(side.right + 0.4, vss_rail, right + 1.0, vss_rail + 0.29), "p")
    rect(cell, "met1", Box(side.left, vss_strip.bottom, vss_strip.left, vss_strip.top))
    rect(cell, "psdm", Box(side.right, vss_rail - 0.125, vss_strip.left, vss_rail + 0.415))

    # ------------------------------------------------------------------------
    # Bank switches, SUM on the tracks furthest from the gates
    # ------------------------------------------------------------------------

    switches = mos(cell, switch_x, switch_y, switch_devices, pattern, gates=switch_gates)
    tracks = switches.tracks()
    sum_bar = strap(cell, switches.stripes("SUM"), (tracks[-2] + tracks[-3]) / 2, width=0.8)
    rect(cell, "met2", Box(sum_bar.left, sum_bar.bottom, sum_x + 0.4, sum_bar.top))
    via_stack(cell, "met2", "met4", Box(sum_x - 0.4, sum_bar.bottom, sum_x + 0.4, sum_bar.top))
    pads["SUM"] = [rect(cell, "met4", Box(sum_x - PAD / 2, sum_bar.bottom, sum_x + PAD / 2, height))]

    # ------------------------------------------------------------------------
    # Ties
    # ------------------------------------------------------------------------

    # Each tie's OUT and X lanes, then each switch gate's lane, keep clear
    # of the g lanes that rise past the ties.
    taken = [c + G_LANE for c in columns]
    ties, stubs = {}, {}
    for bit in BITS:
        ties[bit] = _clear(columns[bit] + 0.3, columns[bit] + 4.0, taken, (0, 1.29))
        taken += [ties[bit], ties[bit] + 1.29]
    for bit in BITS:
        bar = switches.gate(f"g{bit}")[0]
        margin = min(0.17, bar.width() / 2)
        stubs[bit] = _clear(bar.left + margin, bar.right - margin, taken)
        taken.append(stubs[bit])

    for bit, x in ties.items():
        x_net, g, gb = f"X{bit}", f"g{bit}", f"gb{bit}"
        tie_pfet = mos(cell, x - 0.145, tie_p, dev[f"XT{bit}P"], gates={f"XT{bit}P": "bottom"})
        tie_nfet = mos(cell, x + 0.705, tie_n, dev[f"XT{bit}N"], gates={f"XT{bit}N": "bottom"})

        # X up to its switch bar and pad
        lane, level = x + 1.29, tracks[1 + bit]
        _up(cell, tie_nfet.stripes(x_net)[0], tie_n + 0.21)
        _up(cell, tie_pfet.stripes(x_net)[0], tie_p + 0.21)
        _lane(cell, lane, tie_n + 0.01, level + 0.5)
        bar = strap(cell, switches.stripes(x_net), level)
        rect(cell, "met2", Box(min(bar.left, lane - 0.2), bar.bottom, max(bar.right, lane + 0.2), bar.top))
        _cut(cell, "via2", lane, level)
        via_stack(cell, "met3", "met4", Box(lane - LANE / 2, level, lane + LANE / 2, level + 0.5), grow=False)
        pads[x_net] = [rect(cell, "met4", Box(lane - PAD / 2, level - 0.4, lane + PAD / 2, height))]

        # OUT: the nfet's stripe rises on met1, the pfet's drops on its lane
        stripe = tie_nfet.stripes("OUT")[0]
        rect(cell, "met1", Box(stripe.left, stripe.top, stripe.right, out_track + 0.2))
        _cut(cell, "via", stripe.center().x, out_track)
        _up(cell, tie_pfet.stripes("OUT")[0], tie_p + 0.21)
        _lane(cell, x, out_track - 0.2, tie_p + 0.41)
        _cut(cell, "via2", x, out_track)

        # gb to the nfet gate
        head = tie_nfet.gate(gb)[0]
        _link(cell, head.center().x, gb_tracks[bit] - 0.2, head.top, head.width())
        _track(cell, columns[bit], head.center().x, gb_tracks[bit])
        _cut(cell, "via", head.center().x, gb_tracks[bit])

        # g to the pfet gate and up to the switch gate
        gate, stub, level = tie_pfet.gate(g)[0].center().x, stubs[bit], g_tracks[bit]
        _link(cell, gate, level - 0.2, tie_pfet.gate(g)[0].top)
        _cut(cell, "via", gate, level)
        reach = (columns[bit] + G_LANE, gate, stub)
        _track(cell, min(reach), max(reach), level)
        _cut(cell, "via2", stub, level)
        bar = switches.gate(g)[0]
        _lane(cell, stub, level - 0.2, bar.top)
        via_stack(cell, "met1", "met3", Box(stub - 0.165, bar.bottom, stub + 0.165, bar.top), grow=False)

    first = ties[0] - 0.6
    tie_strip = tap(cell, Box(first, tie_rail, vq_x + 0.4, tie_rail + 0.29), "n")
    rect(cell, "nwell", Box(first - 0.18, tie_p - CLEAR_P, vq_x + 0.58, tie_rail + 0.47))

    # OUT pad
    _track(cell, ties[0], out_x, out_track)
    _cut(cell, "via2", out_x, out_track)
    top = height - DEPTH
    _lane(cell, out_x, out_track - 0.2, top + 0.6)
    via_stack(cell, "met3", "met4", Box(out_x - LANE / 2, top, out_x + LANE / 2, top + 0.6), grow=False)
    pads["OUT"] = [rect(cell, "met4", Box(out_x - PAD / 2, top, out_x + PAD / 2, height))]

    # ------------------------------------------------------------------------
    # Quiet rail under the capacitor
    # ------------------------------------------------------------------------

    # Only met1 and met2 run under the capm, because via2 must keep 0.1 um off it.
    x = snap(plate.box.left + 1.0)
    inverter_n = mos(cell, x, nor_n, dev["XQN"], gates={"XQN": "top"})
    inverter_p = mos(cell, x, nor_p, dev["XQP"], gates={"XQP": "bottom"})
    bypass = mos(cell, snap(x + 2.8), nor_p, dev["XQB"], gates={"XQB": "bottom"})
    for stripe in inverter_n.stripes("VSS"):
        rect(cell, "met1", Box(stripe.left, ring.sides[0].top - 0.1, stripe.right, stripe.bottom))
    for stripe in inverter_p.stripes("VDD") + bypass.stripes("VDD"):
        rect(cell, "met1", Box(stripe.left, stripe.top, stripe.right, vdd_rail + 0.1))
    bottom, top = inverter_n.gate("PD")[0], inverter_p.gate("PD")[0]
    _link(cell, bottom.center().x, bottom.bottom, top.top)
    _cut(cell, "via", bottom.center().x, pd_track)
    _track(cell, columns[0] + PD_LANE, bottom.center().x, pd_track)

    # pdq round the inverter's right to the bypass gate
    low, high = inverter_n.stripes("pdq")[0], inverter_p.stripes("pdq")[0]
    bend = snap(low.right + 0.5)
    gate = bypass.gate("pdq")[0]
    rect(cell, "met1", Box(low.left, nor_n + 0.05, bend + LINK, nor_n + 0.37))
    rect(cell, "met1", Box(high.left, nor_p + 0.05, bend + LINK, nor_p + 0.37))
    rect(cell, "met1", Box(bend, nor_n + 0.05, bend + LINK, nor_p + 0.37))
    rect(cell, "met1", Box(bend, gate.bottom, gate.right, gate.top))

    # XRQ1 to XRQ4 in two rows, their VSS gate bars facing
    x = snap(plate.box.left + 0.8)
    y = snap(vdd_rail + 0.29 + 0.5)
    upper = snap(y + dev["XRQ1"].w + GATE_P + 0.4 + GATE_P)
    row_a = mos(cell, x, y, [dev["XRQ1"], dev["XRQ2"]], "AB", gates={"XRQ1": "top", "XRQ2": "top"})
    row_b = mos(cell, x, upper, [dev["XRQ4"], dev["XRQ3"]], "AB", gates={"XRQ4": "bottom", "XRQ3": "bottom"})
    low, high = row_a.gate("VSS")[0], row_b.gate("VSS")[0]
    rect(cell, "met1", Box(low.left, low.bottom, ring.sides[3].right, high.top))
    for stripe in row_a.stripes("VDD"):
        rect(cell, "met1", Box(stripe.left, vdd_rail + 0.2, stripe.right, stripe.bottom))
    low, high = row_a.stripes("vq2")[0], row_b.stripes("vq2")[0]
    for stripe in (low, high):
        _up(cell, stripe, stripe.center().y, "met2")
    rect(cell, "met2", Box(low.left, low.center().y, low.right, high.center().y))
    rect(cell, "nwell", Box(row_a.box.left, vdd_rail, row_b.box.right, row_b.box.top))

    # VQ lane: both feeds, the two n-tap strips and the top plate
    feeds = []
    for stripe in (row_b.stripes("VQ")[0], bypass.stripes("VQ")[0]):
        y = stripe.center().y
        _up(cell, stripe, y, "met2")
        rect(cell, "met2", Box(vq_x - 0.2, y - LINE / 2, stripe.right, y + LINE / 2))
        _cut(cell, "via2", vq_x, y)
        feeds.append(y)
    for strip in (vq_strip, tie_strip):
        via_stack(cell, "met1", "met3", Box(vq_x - 0.2, strip.bottom, vq_x + 0.2, strip.top), grow=False)
    _lane(cell, vq_x, min(feeds) - 0.2, tie_strip.top + 0.6)
    level = snap((vq_strip.top + tie_strip.bottom) / 2)
    via_stack(cell, "met3", "met4", Box(vq_x - LANE / 2, level - 0.3, vq_x + LANE / 2, level + 0.3), grow=False)
    rect(cell, "met4", Box(vq_x - 0.3, level - 0.3, plate.a.left + 1.0, level + 0.3))

    # VSS onto the bottom plate at the ring
    side = ring.sides[3]
    rect(cell, "met3", Box(plate.box.right - 0.5, plate.box.bottom, side.right, plate.box.top))
    via_stack(cell, "met1", "met3", Box(side.left, plate.box.bottom + 0.5, side.right, plate.box.top - 0.5),
              grow=False)

    # ------------------------------------------------------------------------
    # PD, VDD and VSS pads
    # ------------------------------------------------------------------------

    x = columns[0] + PD_LANE
    _lane(cell, x, 0.2, pd_track + 0.2)
    _cut(cell, "via2", x, pd_track)
    via_stack(cell, "met3", "met4", Box(x - LANE / 2, 0.4, x + LANE / 2, DEPTH - 0.1), grow=False)
    pads["PD"] = [rect(cell, "met4", Box(x - PAD / 2, 0, x + PAD / 2, DEPTH))]

    # VDD between bits 1 and 2, VSS between bits 3 and 4
    x = snap(columns[1] + NB_LANE + LANE / 2 + 0.4)
    _lane(cell, x + SUPPLY / 2, 0.2, vdd_rail + 0.29, SUPPLY)
    via_stack(cell, "met1", "met3", Box(x, vdd_rail, x + SUPPLY, vdd_rail + 0.29), grow=False)
    via_stack(cell, "met3", "met4", Box(x, 0.4, x + SUPPLY, DEPTH - 0.1), grow=False)
    pads["VDD"] = [rect(cell, "met4", Box(x, 0, x + SUPPLY, DEPTH))]
    x = snap(columns[3] + NB_LANE + LANE / 2 + 0.4)
    side = ring.sides[0]
    via_stack(cell, "met1", "met4", Box(x, side.bottom, x + SUPPLY, side.top))
    pads["VSS"] = [rect(cell, "met4", Box(x, 0, x + SUPPLY, DEPTH))]

    # ------------------------------------------------------------------------
    # Upright, the drawing's top edge east
    # ------------------------------------------------------------------------

    turn = db.DTrans(db.DTrans.R270, db.DVector(0, width))
    cell.transform(turn)
    pads = {net: [turn * box for box in boxes] for net, boxes in pads.items()}
    missing = [net for net in PORTS if net not in pads]
    if missing:
        raise ValueError(f"lepif_trim: ports without a pad: {', '.join(missing)}")
    if labels:
        for net in PORTS:
            for box in pads[net]:
                label(cell, net, "met4", box)
    return cell, pads


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

def main():
    layout = new_layout()
    draw_trim(layout, labels=True)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    return 0


if __name__ == "__main__":
    sys.exit(main())
