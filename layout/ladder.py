#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ladder.py    Layout of the reference ladder and its decoupling
# ------------------------------------------------------------------------------
# Coordinates are integer nanometres on the 5 nm grid, with x = 0 on the
# centre line of the resistor array.

import sys

import klayout.db as kdb

# ------------------------------------------------------------------------------
# Resistor units
# ------------------------------------------------------------------------------
# One straight res_high_po unit a column, west to east. The ends of each unit
# give the net of its south and north contact, and adjacent ends on one net
# are joined by a met1 strap. Both dummies are shorted to vss.

UNITS = {
    # name      column  w      l       south           north
    "xrd_w":  (0,     1410,  11500,  "vss",          "vss"),
    "xr1":    (1,     1410,  11500,  "upper_1",      "ladder_top"),
    "xr2":    (2,     1410,  11500,  "upper_1",      "upper_2"),
    "xr3":    (3,     1410,  11500,  "tap_hi",       "upper_2"),
    "xr4":    (4,     1410,  11500,  "tap_hi",       "vcmo"),
    "xr5":    (5,     1410,  11500,  "tap_lo",       "vcmo"),
    "xr6":    (6,     1410,  11500,  "tap_lo",       "lower_2"),
    "xr7":    (7,     1410,  11500,  "lower_1",      "lower_2"),
    "xr8":    (8,     1410,  11500,  "lower_1",      "vrefn_ladder"),
    "xrd_e":  (9,     1410,  11500,  "vss",          "vss"),
}

# decoupling capacitor of each tap, west to east
CAPACITORS = ["tap_hi", "vcmo", "tap_lo"]

SWITCH_FINGERS = 36

PORTS = "vrefp_ladder vrefn_ladder pd tap_hi vcmo tap_lo vss".split()

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "poly_res": (66, 13), "licon": (66, 44), "npc": (95, 20), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# resistor unit, after the kit's Magic generator
HEAD      = 2080    # contacted poly beyond the body at each end
SLOT_W    = 190     # licon slot, 0.19 x 2.0 um
SLOT_L    = 2000
SLOTS     = (255, 965)          # slot left edges from the poly edge
GAP       = 1000    # poly to poly between units
PITCH     = 1410 + GAP
RING_GAP  = 600     # poly to substrate ring
RING      = 410

# switch
CONTACT   = 170
SW_W, SW_L = 10000, 350
NODE      = SW_L + 290
END       = 145
BAR_GAP   = 350
BAR       = 330
STRIP     = 290
TRACK_W   = 1500    # the string current runs along the switch tracks

# capacitors
CAP       = 25000
CAP_GAP   = 2000
PLATE     = 150
CAP_Y     = 0
ISLAND_Y  = CAP + 2600          # centre of each top-plate via island

layout = kdb.Layout()
layout.dbu = 0.001
top = layout.create_cell("ladder")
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


def via_stack(x, y, lower, upper):
    """2 x 2 cuts from metal level lower to upper at (x, y), with pads."""
    cuts = {1: ("via1", 150, 170), 2: ("via2", 200, 200), 3: ("via3", 200, 200)}
    for level in range(lower, upper):
        name, size, space = cuts[level]
        half = (size + space) // 2
        for dx in (-half, half):
            for dy in (-half, half):
                square(name, x + dx, y + dy, size)
        reach = size + space // 2 + 100
        for metal in (f"met{level}", f"met{level + 1}"):
            rect(metal, x - reach, y - reach, x + reach, y + reach)


def pad_vias(pad):
    """via1 over a whole end pad, for the string's ends that carry its current."""
    x0, x1, y0, y1 = pad
    for dx in column(x1 - x0 - 240, 150, 170):
        for dy in column(y1 - y0 - 240, 150, 170):
            square("via1", x0 + 120 + dx, y0 + 120 + dy, 150)
    rect("met2", x0, y0, x1, y1)


# ------------------------------------------------------------------------------
# Resistor array
# ------------------------------------------------------------------------------

def unit_x(col):
    count = len(UNITS)
    return snap((col - count / 2.0) * PITCH + GAP / 2.0)


def resistor(x0, y0, w, l):
    """One unit with its poly's lower left at (x0, y0); returns its end pads."""
    length = l + 2 * HEAD
    rect("poly", x0, y0, x0 + w, y0 + length)
    rect("poly_res", x0, y0 + HEAD, x0 + w, y0 + HEAD + l)
    pads = []
    for end_y, sign in ((y0, 1), (y0 + length, -1)):
        for slot in SLOTS:
            rect("licon", x0 + slot, end_y + sign * 80, x0 + slot + SLOT_W,
                 end_y + sign * (80 + SLOT_L))
        rect("li", x0, end_y, x0 + w, end_y + sign * (HEAD + 80))
        for dx in column(w - 160, CONTACT, 190):
            for j in range(6):
                cy = end_y + sign * (95 + CONTACT // 2 + j * 360)
                square("mcon", x0 + 80 + dx, cy, CONTACT)
        pad = (x0 + 50, end_y + sign * 30, x0 + w - 50, end_y + sign * (HEAD + 55))
        rect("met1", *pad)
        pads.append(tuple(sorted(pad[0::2]) + sorted(pad[1::2])))
    return pads      # (x0, x1, y0, y1) of south and north


def array(y0):
    """Units, straps and substrate ring; returns net points, end pads and ring."""
    pads = {}
    for name, (col, w, l, south, north) in UNITS.items():
        x0 = unit_x(col)
        pads[name] = dict(zip(("south", "north"), resistor(x0, y0, w, l)))
        pads[name]["nets"] = {"south": south, "north": north}
    names = sorted(UNITS, key=lambda n: UNITS[n][0])
    length = UNITS[names[0]][2] + 2 * HEAD
    x_west = unit_x(0)
    x_east = unit_x(len(names) - 1) + UNITS[names[-1]][1]
    y1 = y0 + length

    # implants and markers over the whole array
    rect("rpm", x_west - 200, y0 - 200, x_east + 200, y1 + 200)
    rect("npc", x_west - 95, y0 - 95, x_east + 95, y1 + 95)

    # straps between neighbours and the points where a net leaves them
    points, end_pads = {}, {}
    for a, b in zip(names, names[1:]):
        for end in ("south", "north"):
            net = pads[a]["nets"][end]
            if net != pads[b]["nets"][end] or net == "vss":
                continue
            ax0, ax1, ay0, ay1 = pads[a][end]
            bx0, bx1, _, _ = pads[b][end]
            rect("met1", ax1, ay0, bx0, ay1)
            points[net] = (snap((ax1 + bx0) / 2), snap((ay0 + ay1) / 2), end)
    for name in names:
        for end in ("south", "north"):
            net = pads[name]["nets"][end]
            if net not in points and net != "vss":
                x0, x1, ya, yb = pads[name][end]
                points[net] = (snap((x0 + x1) / 2), snap((ya + yb) / 2), end)
                end_pads[net] = pads[name][end]

    # substrate ring on vss, met1 on its west and east sides
    rx0, ry0 = x_west - RING_GAP - RING, y0 - RING_GAP - RING
    rx1, ry1 = x_east + RING_GAP + RING, y1 + RING_GAP + RING
    sides = ((rx0, ry0, rx1, ry0 + RING), (rx0, ry1 - RING, rx1, ry1),
             (rx0, ry0, rx0 + RING, ry1), (rx1 - RING, ry0, rx1, ry1))
    for sx0, sy0, sx1, sy1 in sides:
        rect("tap", sx0, sy0, sx1, sy1)
        rect("li", sx0, sy0, sx1, sy1)
    rect("psdm", rx0 - 125, ry0 - 125, rx1 + 125, ry1 + 125)
    for sx0, sy0, sx1, sy1 in sides[:2]:
        for x in range(sx0 + 300, sx1 - 250, 500):
            square("licon", x, (sy0 + sy1) // 2, CONTACT)
    for sx0, sy0, sx1, sy1 in sides[2:]:
        xc = (sx0 + sx1) // 2
        rect("met1", sx0, sy0, sx1, sy1)
        for y in range(sy0 + 800, sy1 - 750, 500):
            square("licon", xc, y, CONTACT)
            square("mcon", xc, y, CONTACT)

    # dummies tied outward to the ring
    for name in names:
        if pads[name]["nets"]["south"] != "vss":
            continue
        for end in ("south", "north"):
            x0, x1, ya, yb = pads[name][end]
            if x0 < 0:
                rect("met1", rx0 + RING // 2, ya, x0 + 10, yb)
            else:
                rect("met1", x1 - 10, ya, rx1 - RING // 2, yb)
    return points, end_pads, (rx0, ry0, rx1, ry1)


# ------------------------------------------------------------------------------
# Power-down switch
# ------------------------------------------------------------------------------
# LVT pfet fingers in one row, gate bar below, drains (ladder_top) stopping on
# the nearer track and sources (vrefp_ladder) reaching the farther one.

def switch(x_east, diff_top, near_y, far_y):
    """Draws the switch with its n-well's east edge at x_east; returns its nodes."""
    count = SWITCH_FINGERS + 1
    width = (count - 1) * NODE + 2 * END
    tap_reach = 400 + RING + 1000
    x0 = x_east - 1000 - tap_reach - width
    nodes = [x0 + END + i * NODE for i in range(count)]
    y0 = diff_top - SW_W
    rect("diff", nodes[0] - END, y0, nodes[-1] + END, diff_top)
    rect("psdm", nodes[0] - END - 125, y0 - 125, nodes[-1] + END + 125, diff_top + 125)

    # gates and their bar
    gates = [(a + b) // 2 for a, b in zip(nodes, nodes[1:])]
    bar_y = y0 - BAR_GAP - BAR
    for gx in gates:
        rect("poly", gx - SW_L // 2, bar_y, gx + SW_L // 2, diff_top + 130)
    rect("poly", gates[0] - SW_L // 2, bar_y, gates[-1] + SW_L // 2, bar_y + BAR)
    rect("npc", gates[0] - SW_L // 2 - 100, bar_y - 20, gates[-1] + SW_L // 2 + 100,
         bar_y + BAR + 20)
    rect("li", gates[0] - 165, bar_y + 80, gates[-1] + 165, bar_y + 250)
    rect("met1", gates[0] - 165, bar_y + 30, gates[-1] + 165, bar_y + 300)
    for gx in gates:
        square("licon", gx, bar_y + 165, CONTACT)
        square("mcon", gx, bar_y + 165, CONTACT)
    label("met1", "pd", gates[0], bar_y + 165)

    # sources and drains
    for i, node in enumerate(nodes):
        for offset in column(SW_W - 160, CONTACT, CONTACT):
            square("licon", node, y0 + 80 + offset, CONTACT)
        for offset in column(SW_W, CONTACT, 190):
            square("mcon", node, y0 + offset, CONTACT)
        rect("li", node - 85, y0, node + 85, diff_top)
        track_y = far_y if i % 2 == 0 else near_y
        rect("met1", node - STRIP // 2, y0, node + STRIP // 2, track_y + TRACK_W // 2)
        for dy in (-170, 170):
            square("via1", node, track_y + dy, 150)

    # n-well ties at both ends, on the source track
    for tap_x in (nodes[0] - END - 400 - RING, nodes[-1] + END + 400):
        rect("tap", tap_x, y0, tap_x + RING, diff_top)
        rect("nsdm", tap_x - 125, y0 - 125, tap_x + RING + 125, diff_top + 125)
        rect("li", tap_x, y0, tap_x + RING, diff_top)
        xc = tap_x + RING // 2
        rect("met1", xc - STRIP // 2, y0, xc + STRIP // 2, far_y + TRACK_W // 2)
        for y in range(y0 + 300, diff_top - 250, 500):
            square("licon", xc, y, CONTACT)
            square("mcon", xc, y, CONTACT)
        for dy in (-170, 170):
            square("via1", xc, far_y + dy, 150)
    left = nodes[0] - END - tap_reach
    right = nodes[-1] + END + tap_reach
    rect("nwell", left, bar_y - 1000, right, diff_top + 1000)
    rect("lvtn", nodes[0] - END - 300, bar_y - 200, nodes[-1] + END + 300, diff_top + 400)
    return nodes


# ------------------------------------------------------------------------------
# Decoupling capacitors
# ------------------------------------------------------------------------------

def capacitors():
    """Three MIMs on one vss plate; returns the top-plate island of each tap."""
    count = len(CAPACITORS)
    span = count * CAP + (count - 1) * CAP_GAP
    x_start = -span // 2
    rect("met3", x_start - PLATE, CAP_Y - PLATE, x_start + span + PLATE, CAP_Y + CAP + PLATE)
    islands = {}
    for k, net in enumerate(CAPACITORS):
        x0 = x_start + k * (CAP + CAP_GAP)
        rect("capm", x0, CAP_Y, x0 + CAP, CAP_Y + CAP)
        rect("met4", x0 + 100, CAP_Y + 100, x0 + CAP - 100, CAP_Y + CAP - 100)
        for dx in column(CAP - 400, 200, 800):
            for dy in column(CAP - 400, 200, 800):
                square("via3", x0 + 200 + dx, CAP_Y + 200 + dy, 200)

        # top plate out to an island clear of the plate
        xc = x0 + CAP // 2
        rect("met4", xc - 1000, CAP_Y + CAP - 1000, xc + 1000, ISLAND_Y + 600)
        via_stack(xc, ISLAND_Y, 2, 4)
        islands[net] = (xc, ISLAND_Y)
    return islands


# ------------------------------------------------------------------------------
# Top level
# ------------------------------------------------------------------------------

def build():
    islands = capacitors()

    # array above the capacitors, its taps routed down on met2
    array_y = ISLAND_Y + 4800
    points, end_pads, (rx0, ry0, rx1, ry1) = array(array_y)
    fan_y = ISLAND_Y + 2000
    for net in CAPACITORS:
        x, y, _ = points[net]
        ix, iy = islands[net]
        via_stack(x, y, 1, 2)
        rect("met2", x - 200, y, x + 200, fan_y - 200)
        rect("met2", min(x, ix) - 200, fan_y - 200, max(x, ix) + 200, fan_y + 200)
        rect("met2", ix - 200, fan_y + 200, ix + 200, iy)
        label("met2", net, ix, fan_y)

    # switch west of the ring, its drain track to the top of the string
    top_x, top_y, _ = points["ladder_top"]
    near_y = top_y
    far_y = near_y + TRACK_W + 600
    nodes = switch(rx0 - 2000, near_y - 1500, near_y, far_y)
    pad_vias(end_pads["ladder_top"])
    rect("met2", nodes[1] - 300, near_y - TRACK_W // 2, top_x + 300, near_y + TRACK_W // 2)
    rect("met2", nodes[0] - 1500, far_y - TRACK_W // 2, nodes[-1] + 1500, far_y + TRACK_W // 2)
    label("met2", "vrefp_ladder", nodes[0] - 1000, far_y)

    # bottom of the string out to the north edge
    bottom_x, bottom_y, _ = points["vrefn_ladder"]
    pad_vias(end_pads["vrefn_ladder"])
    rect("met2", bottom_x - 500, bottom_y, bottom_x + 500, ry1 + 3000)
    label("met2", "vrefn_ladder", bottom_x, ry1 + 2500)

    # ring to the capacitor plate on the east side
    vss_x = rx1 - RING // 2
    vss_y = ry0 + 1500
    via_stack(vss_x, vss_y, 1, 3)
    rect("met3", vss_x - 500, CAP_Y + CAP, vss_x + 500, vss_y + 500)
    label("met3", "vss", vss_x, vss_y - 2000)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ladder.gds"
    build()
    labelled = {shape.text.string for layer in TEXT.values()
                for shape in top.shapes(layout.layer(*layer)).each() if shape.is_text()}
    if set(PORTS) - labelled:
        raise SystemExit(f"ports without a label: {sorted(set(PORTS) - labelled)}")
    box = top.bbox()
    print(f"ladder: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")
    layout.write(out)


if __name__ == "__main__":
    main()
