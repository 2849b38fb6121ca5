#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mdac.py    Layout of the multiplying DAC, arrays and switches
# ------------------------------------------------------------------------------
# Coordinates are integer nanometres on the 5 nm grid, with x = 0 on the
# centre line between the p half (west) and the n half (east).

import sys

import klayout.db as kdb

# ------------------------------------------------------------------------------
# Array plan
# ------------------------------------------------------------------------------
# p half, columns c1 to c4 from the west edge, rows from the north. The plan
# is point-symmetric about the half's centre, so Cs and Cf share one centroid
# in x and y, and every row holds two of each. The n half is its mirror image.

PLAN = ["SFSF",
        "FSFS",
        "SFFS",
        "SFSF",
        "FSFS"]

# Each column's bus pair, nearer bus first. Every column sees its own pair at
# the same distances, so the nearer bus alternates between Cs and Cf.
NEAR = "SFSF"

# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------
# Each transmission gate has NMOS fingers of 2 um under PMOS fingers of 4 um
# on one node pitch, so a single met1 strip serves a node of both.

SWITCHES = {
    # name     a         b         gate     gate_b    fingers
    "s_sp":  ("bot_sp", "vinp",   "p1d",   "p1db",   6),
    "s_fp":  ("bot_fp", "vinp",   "p1d",   "p1db",   6),
    "d_pp":  ("bot_sp", "vrefp",  "sel_p", "sel_pb", 2),
    "d_np":  ("bot_sp", "vrefn",  "sel_n", "sel_nb", 2),
    "a_fp":  ("bot_fp", "voutp",  "p2",    "p2b",    2),
    "s_sh":  ("voutp",  "voutn",  "p1",    "p1b",    2),
    "d_z":   ("bot_sp", "bot_sn", "sel_z", "sel_zb", 2),
    "s_tp":  ("top_p",  "vcmi",   "p1",    "p1b",    2),
}
MIRROR = {"vinp": "vinn", "vrefp": "vrefn", "vrefn": "vrefp",
          "voutp": "voutn", "bot_sp": "bot_sn", "bot_fp": "bot_fn", "top_p": "top_n"}

# A phase and its complement never run side by side: their coupling switches
# in antiphase and doubles as load on the clock drivers.
SOUTH_TRACKS = ["bot_sp", "bot_fp", "bot_sn", "bot_fn", "vinp", "vinn", "vrefp", "vrefn",
                "voutp", "voutn", "p1d", "sel_p", "p2", "sel_n", "sel_z", "p1", "vss",
                "p1db", "sel_pb", "p2b", "sel_nb", "sel_zb", "p1b", "vdd"]
NORTH_TRACKS = ["p1", "vdd", "vcmi", "vss", "p1b"]
SIDE_NETS = {-1: ["vss", "vdd", "p1"], 1: ["vss", "vdd", "p1b"]}    # innermost first

PORTS = ("vinp vinn vrefp vrefn vcmi top_p top_n voutp voutn p1 p1b p1d p1db p2 p2b "
         "sel_p sel_pb sel_n sel_nb sel_z sel_zb vdd vss").split()

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
TEXT = {"met2": (69, 5), "met4": (71, 5)}

UNIT      = 5000    # capm side
PLATE     = 150     # met3 beyond capm
GAP       = 1500    # capm to capm, rows and paired columns
CHANNEL   = 5000    # capm to capm across a bus channel
PITCH_Y   = UNIT + GAP
TAB       = 2300    # tab reach from the capm edge
TAB_H     = 1000
BUS_W     = 500
BUS_NEAR  = 900     # bus centres from the capm edge
BUS_FAR   = 1900
FRAME     = 1300    # dummy frame reach beyond the dummy capm
STRIP_TOP = 700     # met4 from each top-plate sheet to its strap
STRAP_Y   = 6 * PITCH_Y + UNIT + FRAME + 1400

CONTACT   = 170
END       = 145     # diffusion beyond the last contact column centre
NODE      = 640     # node pitch, both rows
N_W, N_L  = 2000, 150
P_W, P_L  = 4000, 350
BAR_GAP   = 350
BAR       = 330
ENDCAP    = 130
STRIP     = 260
STUB      = 545     # node to gate stub
DEVICE_GAP = 1700   # last node to the next device's first node
TRACK     = 300
TRACK_PITCH = 500
TRUNK     = 400
SIDE_PITCH = 1200

layout = kdb.Layout()
layout.dbu = 0.001
top = layout.create_cell("mdac")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    assert all(v % 5 == 0 for v in (x0, y0, x1, y1)), (layer, x0, y0, x1, y1)
    top.shapes(index[layer]).insert(kdb.Box(x0, y0, x1, y1))


def square(layer, x, y, size):
    rect(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def label(layer, text, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(kdb.Text(text, x, y))


def snap(value):
    return int(round(value / 5.0)) * 5


def column(length, size, space):
    """Offsets of as many cuts as fit in length, centred."""
    count = max(1, (length - size) // (size + space) + 1)
    used = count * size + (count - 1) * space
    start = (length - used) // 2 + size // 2
    return [snap(start + i * (size + space)) for i in range(count)]


def mirror_net(net):
    if net in MIRROR:
        return MIRROR[net]
    return net


# ------------------------------------------------------------------------------
# Wires
# ------------------------------------------------------------------------------
# Vertical met1 strips meet horizontal met2 tracks, which meet vertical met3
# trunks. A via is dropped wherever a strip or trunk crosses its own track.

strips = []     # net, x, y0, y1
tracks = []     # dict: net, y, points
trunks = []     # dict: net, x, y0, y1


def strip(net, x, y0, y1, width=STRIP):
    rect("met1", x - width // 2, y0, x + width // 2, y1)
    strips.append((net, x, min(y0, y1), max(y0, y1)))


def trunk(net, x, y0, y1):
    rect("met3", x - TRUNK // 2, y0, x + TRUNK // 2, y1)
    trunks.append({"net": net, "x": x, "y0": min(y0, y1), "y1": max(y0, y1)})


def track_band(nets, y_top):
    """Track centres downward from y_top; returns the band's lower edge."""
    for i, net in enumerate(nets):
        tracks.append({"net": net, "y": y_top - TRACK_PITCH // 2 - i * TRACK_PITCH,
                       "points": []})
    return y_top - len(nets) * TRACK_PITCH


def wire():
    for track in tracks:
        for net, x, y0, y1 in strips:
            if net == track["net"] and y0 + 200 <= track["y"] <= y1 - 200:
                square("via1", x, track["y"], 150)
                track["points"].append(x)
        for tr in trunks:
            if tr["net"] == track["net"] and tr["y0"] + 200 <= track["y"] <= tr["y1"] - 200:
                square("via2", tr["x"], track["y"], 200)
                track["points"].append(tr["x"])
        if len(track["points"]) < 2 and track["net"] not in PORTS:
            raise SystemExit(f"track {track['net']} reaches {len(track['points'])} points")
        if not track["points"]:
            raise SystemExit(f"track {track['net']} reaches nothing")
        track["x0"] = min(track["points"]) - 250
        track["x1"] = max(track["points"]) + 250
        rect("met2", track["x0"], track["y"] - TRACK // 2, track["x1"],
             track["y"] + TRACK // 2)

    # every strip and trunk lands on a track of its own net
    for net, x, y0, y1 in strips:
        if net in ("top_p", "top_n", "tap"):
            continue
        if not any(t["net"] == net and y0 < t["y"] < y1 for t in tracks):
            raise SystemExit(f"{net} strip at {x} is not connected")
    for tr in trunks:
        if not any(t["net"] == tr["net"] and tr["y0"] < t["y"] < tr["y1"] for t in tracks):
            raise SystemExit(f"{tr['net']} trunk at {tr['x']} is not connected")


# ------------------------------------------------------------------------------
# Capacitor units
# ------------------------------------------------------------------------------

def unit(x0, y0):
    """capm, its met3 plate and its via3 field from (x0, y0)."""
    rect("capm", x0, y0, x0 + UNIT, y0 + UNIT)
    rect("met3", x0 - PLATE, y0 - PLATE, x0 + UNIT + PLATE, y0 + UNIT + PLATE)
    for vx in column(UNIT - 400, 200, 200):
        for vy in column(UNIT - 400, 200, 200):
            square("via3", x0 + 200 + vx, y0 + 200 + vy, 200)


def dummy(x0, y0, dx, dy):
    """Dummy unit with its top plate strapped to its plate's outward side."""
    unit(x0, y0)
    rect("met4", x0 + 100, y0 + 100, x0 + UNIT - 100, y0 + UNIT - 100)
    cx, cy = x0 + UNIT // 2, y0 + UNIT // 2
    reach = UNIT // 2 + 600
    tx, ty = cx + dx * reach, cy + dy * reach
    if dx:
        rect("met4", cx, y0 + 100, tx + dx * 200, y0 + UNIT - 100)
        for y in column(UNIT - 400, 200, 300):
            square("via3", tx, y0 + 200 + y, 200)
    else:
        rect("met4", x0 + 100, cy, x0 + UNIT - 100, ty + dy * 200)
        for x in column(UNIT - 400, 200, 300):
            square("via3", x0 + 200 + x, ty, 200)


def array():
    """Draws the units, sheets, tabs and buses; returns the frame and buses."""
    # column capm left edges, p half
    c4 = -CHANNEL // 2 - UNIT
    c3 = c4 - GAP - UNIT
    c2 = c3 - CHANNEL - UNIT
    c1 = c2 - GAP - UNIT
    west = c1 - CHANNEL - UNIT
    columns = [c1, c2, c3, c4]
    tab_side = [-1, 1, -1, 1]      # channel side of each column
    rows = [PITCH_Y * (5 - r) for r in range(5)]     # row 1 is the north row

    buses = []
    for side in (1, -1):           # p half drawn at +1, n half mirrored
        flip = (lambda x: x) if side == 1 else (lambda x: -x)
        tag = "p" if side == 1 else "n"
        for k, x in enumerate(columns):
            x0 = x if side == 1 else -x - UNIT
            outward = tab_side[k] * side
            edge = x0 if outward < 0 else x0 + UNIT
            near = edge + outward * BUS_NEAR
            far = edge + outward * BUS_FAR
            near_kind = NEAR[k]
            far_kind = "F" if near_kind == "S" else "S"
            bus_x = {near_kind: near, far_kind: far}
            for r, y in enumerate(rows):
                kind = PLAN[r][k]
                unit(x0, y)
                mid = y + UNIT // 2
                rect("met3", edge, mid - TAB_H // 2, edge + outward * TAB, mid + TAB_H // 2)
                square("via2", bus_x[kind], mid, 200)
            for kind in "SF":
                net = f"bot_{kind.lower()}{tag}"
                buses.append((net, bus_x[kind]))
                rect("met2", bus_x[kind] - BUS_W // 2, -2300, bus_x[kind] + BUS_W // 2,
                     rows[0] + UNIT // 2 + 250)

        # top-plate sheets over each column pair, with their strips north
        for a, b in ((c1, c2), (c3, c4)):
            x0, x1 = sorted((flip(a), flip(b + UNIT)))
            rect("met4", x0 + 100, rows[-1] + 100, x1 - 100, rows[0] + UNIT - 100)
            middle = flip(a + UNIT + GAP // 2)
            rect("met4", middle - STRIP_TOP // 2, rows[0] + UNIT - 200,
                 middle + STRIP_TOP // 2, STRAP_Y + STRIP_TOP // 2)

    # dummy ring, plates tied outward into the vss frame
    ring_x = [west] + columns + [-x - UNIT for x in reversed(columns)] + [-west - UNIT]
    north_y, south_y = PITCH_Y * 6, 0
    for x in ring_x:
        dummy(x, north_y, 0, 1)
        dummy(x, south_y, 0, -1)
    for y in rows:
        dummy(west, y, -1, 0)
        dummy(-west - UNIT, y, 1, 0)
    x0, x1 = west - FRAME, -west + FRAME
    y0, y1 = south_y - FRAME, north_y + UNIT + FRAME
    rect("met3", x0, y1 - FRAME, x1, y1)
    rect("met3", x0, y0, x1, y0 + FRAME)
    rect("met3", x0, y0, x0 + FRAME, y1)
    rect("met3", x1 - FRAME, y0, x1, y1)

    return (x0, y0, x1, y1), buses


# ------------------------------------------------------------------------------
# Switch rows
# ------------------------------------------------------------------------------

def gate_fingers(nodes, y, w, l, bar_above):
    gates = [snap((nodes[i] + nodes[i + 1]) / 2.0) for i in range(len(nodes) - 1)]
    if bar_above:
        bar_y = y + w + BAR_GAP
        for gx in gates:
            rect("poly", gx - l // 2, y - ENDCAP, gx + l // 2, bar_y + BAR)
    else:
        bar_y = y - BAR_GAP - BAR
        for gx in gates:
            rect("poly", gx - l // 2, bar_y, gx + l // 2, y + w + ENDCAP)
    half = max(l // 2, 135)
    rect("poly", gates[0] - half, bar_y, gates[-1] + half, bar_y + BAR)
    rect("npc", gates[0] - half - 100, bar_y - 20, gates[-1] + half + 100, bar_y + BAR + 20)
    for gx in gates:
        square("licon", gx, bar_y + 165, CONTACT)
    return gates, bar_y


def diffusion(nodes, y, w):
    rect("diff", nodes[0] - END, y, nodes[-1] + END, y + w)
    for node in nodes:
        for offset in column(w - 160, CONTACT, CONTACT):
            square("licon", node, y + 80 + offset, CONTACT)
        for offset in column(w, CONTACT, 190):
            square("mcon", node, y + offset, CONTACT)
        rect("li", node - 85, y, node + 85, y + w)


def gate_stub(net, gates, bar_y, stub_x, y_end):
    rect("li", min(gates[0] - 165, stub_x - 100), bar_y + 80,
         max(gates[-1] + 165, stub_x + 100), bar_y + 250)
    square("mcon", stub_x, bar_y + 165, CONTACT)
    strip(net, stub_x, bar_y, y_end)


def tgate(name, x_centre, rows, flip, extend=None):
    """One transmission gate; flip mirrors it and its nets."""
    a, b, gate, gate_b, fingers = SWITCHES[name]
    if flip:
        a, b = mirror_net(a), mirror_net(b)
    nets = [b if i % 2 == 0 else a for i in range(fingers + 1)]
    if fingers == 2 and a.startswith("top"):
        nets = [b, a, b]
    nodes = [snap(x_centre + (i - fingers / 2.0) * NODE) for i in range(fingers + 1)]
    n_y, p_y, strip_top = rows
    diffusion(nodes, n_y, N_W)
    diffusion(nodes, p_y, P_W)
    n_gates, n_bar = gate_fingers(nodes, n_y, N_W, N_L, False)
    p_gates, p_bar = gate_fingers(nodes, p_y, P_W, P_L, True)
    for node, net in zip(nodes, nets):
        if net.startswith("top"):
            strip(net, node, extend, p_y + P_W)
        else:
            strip(net, node, n_y - 150, strip_top)
    left, right = nodes[0] - STUB, nodes[-1] + STUB
    n_stub, p_stub = (left, right) if flip else (right, left)
    gate_stub(gate, n_gates, n_bar, n_stub, strip_top)
    gate_stub(gate_b, p_gates, p_bar, p_stub, strip_top)
    return nodes[0] - STUB - STRIP, nodes[-1] + STUB + STRIP


def switch_rows(y_top, band_top, placements, extend=None):
    """Tap, NMOS, PMOS and tap rows under a band of tracks ending at y_top."""
    n_tap_y = y_top - 600 - 410
    p_y = n_tap_y - 450 - BAR - BAR_GAP - P_W
    n_y = p_y - 1500 - N_W
    p_tap_y = n_y - BAR_GAP - BAR - 600 - 410
    rows = (n_y, p_y, band_top)
    x_min, x_max = 0, 0
    for name, x, flip in placements:
        x0, x1 = tgate(name, x, rows, flip, extend)
        x_min, x_max = min(x_min, x0), max(x_max, x1)

    # implants and wells
    rect("nsdm", x_min, n_y - 125, x_max, n_y + N_W + 125)
    rect("psdm", x_min, p_y - 125, x_max, p_y + P_W + 125)
    rect("lvtn", x_min, n_y - BAR_GAP - BAR, x_max, p_y + P_W + BAR_GAP + BAR)
    well_y0 = n_y + N_W + 500
    rect("nwell", x_min - 1400, well_y0, x_max + 1400, n_tap_y + 410 + 400)

    # taps, li along the row and met1 only at the ends
    for y, net, implant in ((n_tap_y, "vdd", "nsdm"), (p_tap_y, "vss", "psdm")):
        reach = 700 if net == "vdd" else 1500
        x0, x1 = x_min - reach - 200, x_max + reach + 200
        rect("tap", x0, y, x1, y + 410)
        rect(implant, x0 - 125, y - 125, x1 + 125, y + 535)
        rect("li", x0, y, x1, y + 410)
        for offset in column(x1 - x0, CONTACT, 330):
            square("licon", x0 + offset, y + 205, CONTACT)
        for x in (x_min - reach, x_max + reach):
            square("mcon", x, y + 205, CONTACT)
            strip(net, x, y, band_top)


def block_placements(order, centre):
    """p-side switches from the centre outward, mirrored for the n side."""
    placements = []
    x = -centre
    for name in order:
        fingers = SWITCHES[name][4]
        x -= fingers * NODE // 2
        placements.append((name, x, False))
        placements.append((name, -x, True))
        x -= fingers * NODE // 2 + DEVICE_GAP
    return placements


# ------------------------------------------------------------------------------
# Top level
# ------------------------------------------------------------------------------

def build():
    (x0, y0, x1, y1), buses = array()

    # south switches under their tracks
    south_top = y0 - 1500
    south_bottom = track_band(SOUTH_TRACKS, south_top)
    south = block_placements(["a_fp", "d_np", "d_pp", "s_fp", "s_sp"], 4100)
    south += [("s_sh", -1700, False), ("d_z", 1700, False)]
    switch_rows(south_bottom, south_top, south)

    # buses change to met3 below the frame and drop to their tracks
    for net, x in buses:
        square("via2", x, -2000, 200)
        track = next(t for t in tracks if t["net"] == net)
        trunk(net, x, -1700, track["y"] - 300)

    # north: top-plate straps, top-plate switches, then their tracks
    strap_y = STRAP_Y
    for side in (1, -1):
        net = "top_p" if side == 1 else "top_n"
        xa = side * -(CHANNEL // 2 + UNIT + GAP // 2)
        xb = side * -(CHANNEL // 2 + 2 * UNIT + GAP + CHANNEL + UNIT + GAP // 2)
        left, right = sorted((xa, xb))
        rect("met4", left - STRIP_TOP // 2, strap_y - STRIP_TOP // 2,
             right + STRIP_TOP // 2, strap_y + STRIP_TOP // 2)
        label("met4", net, (left + right) // 2, strap_y)
    # The top-plate switches stand over the middle channel of each half, with
    # their substrate tap 1 um above the strap.
    switch_x = CHANNEL // 2 + 2 * UNIT + GAP + CHANNEL // 2
    north_top = strap_y + 14730
    north_rows_top = track_band(NORTH_TRACKS, north_top)
    switch_rows(north_rows_top, north_top,
                [("s_tp", -switch_x, False), ("s_tp", switch_x, True)],
                extend=strap_y - 300)
    for side in (1, -1):
        x = side * switch_x
        square("via1", x, strap_y, 150)
        rect("met2", x - 300, strap_y - 300, x + 300, strap_y + 300)
        square("via2", x, strap_y, 200)
        rect("met3", x - 300, strap_y - 300, x + 300, strap_y + 300)
        square("via3", x, strap_y, 200)

    # side trunks from the south tracks to the north ones
    for side in (-1, 1):
        for i, net in enumerate(SIDE_NETS[side]):
            x = side * (x1 + 1700 + i * SIDE_PITCH)
            south_track = next(t for t in tracks if t["net"] == net)
            north_track = [t for t in tracks if t["net"] == net][-1]
            trunk(net, x, south_track["y"] - 300, north_track["y"] + 300)
        # frame to the vss trunk
        rect("met3", side * x1, y0 + 2000, side * (x1 + 1700), y0 + 3000)


def port_labels():
    for net in PORTS:
        if net.startswith("top"):
            continue
        track = next(t for t in tracks if t["net"] == net)
        label("met2", net, track["x0"] + 150, track["y"])


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/mdac.gds"
    build()
    wire()
    port_labels()
    box = top.bbox()
    print(f"mdac: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")
    layout.write(out)


if __name__ == "__main__":
    main()
