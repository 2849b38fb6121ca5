#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ota_core.py    Layout of the IRFC OTA core with its CMFB
# ------------------------------------------------------------------------------
# Coordinates are integer nanometres on the 5 nm grid.

import sys

import klayout.db as kdb

# ------------------------------------------------------------------------------
# Connections
# ------------------------------------------------------------------------------
# The input pair is listed unit by unit (two fingers each), the rest device by
# device. Bodies are vdd for PMOS and vss for NMOS. Rows and wires take their
# nets from this table alone.

DEVICES = {
    # name      model       w      l    fingers  d       g            s
    "m0":     ("pfet",     5000,  500,  8,  "tail",  "vtail",     "vdd"),
    "m0b":    ("pfet",     5000,  500,  8,  "tail",  "vtail",     "vdd"),
    "m1a":    ("pfet_lvt", 8000,  500,  2,  "s1",    "inp",       "tail"),
    "m1b_1":  ("pfet_lvt", 8000,  500,  2,  "d4",    "inp",       "tail"),
    "m1b_2":  ("pfet_lvt", 8000,  500,  2,  "d4",    "inp",       "tail"),
    "m1b_3":  ("pfet_lvt", 8000,  500,  2,  "d4",    "inp",       "tail"),
    "m2a":    ("pfet_lvt", 8000,  500,  2,  "s2",    "inn",       "tail"),
    "m2b_1":  ("pfet_lvt", 8000,  500,  2,  "d3",    "inn",       "tail"),
    "m2b_2":  ("pfet_lvt", 8000,  500,  2,  "d3",    "inn",       "tail"),
    "m2b_3":  ("pfet_lvt", 8000,  500,  2,  "d3",    "inn",       "tail"),
    "m13":    ("pfet_lvt", 8000,  500,  2,  "x1",    "vss",       "s1"),
    "m14":    ("pfet_lvt", 8000,  500,  2,  "x2",    "vss",       "s2"),
    "m3b":    ("nfet",     1500,  300,  3,  "c3b",   "d3",        "vss"),
    "m3a":    ("nfet",     1500,  300, 10,  "x1",    "d3",        "vss"),
    "m4b":    ("nfet",     1500,  300,  3,  "c4b",   "d4",        "vss"),
    "m4a":    ("nfet",     1500,  300, 10,  "x2",    "d4",        "vss"),
    "m11a":   ("nfet",     3000, 1000,  3,  "d3",    "vbnc",      "c3b"),
    "m12a":   ("nfet",     3000, 1000,  3,  "d4",    "vbnc",      "c4b"),
    "m3c":    ("nfet",     4000, 2000,  2,  "c3c",   "vbdc",      "vss"),
    "m4c":    ("nfet",     4000, 2000,  2,  "c4c",   "vbdc",      "vss"),
    "m11b":   ("nfet_lvt", 4500,  500,  2,  "d3",    "vbnc",      "c3c"),
    "m12b":   ("nfet_lvt", 4500,  500,  2,  "d4",    "vbnc",      "c4c"),
    "m9":     ("nfet",     3750, 1500,  8,  "outn",  "vbnc",      "x1"),
    "m10":    ("nfet",     3750, 1500,  8,  "outp",  "vbnc",      "x2"),
    "m7":     ("pfet",    10000, 1000, 12,  "outn",  "vbpc",      "y1"),
    "m8":     ("pfet",    10000, 1000, 12,  "outp",  "vbpc",      "y2"),
    "m5":     ("pfet",     5000,  500, 10,  "y1",    "cmfb_gate", "vdd"),
    "m6":     ("pfet",     5000,  500, 10,  "y2",    "cmfb_gate", "vdd"),
    "s1n":    ("nfet_lvt",  420,  150,  1,  "rpo",   "p1",        "vcmo"),
    "s1p":    ("pfet_lvt",  840,  350,  1,  "rpo",   "p1b",       "vcmo"),
    "s2n":    ("nfet_lvt",  420,  150,  1,  "rpg",   "p1",        "vcmb"),
    "s2p":    ("pfet_lvt",  840,  350,  1,  "rpg",   "p1b",       "vcmb"),
    "s3n":    ("nfet_lvt",  420,  150,  1,  "rno",   "p1",        "vcmo"),
    "s3p":    ("pfet_lvt",  840,  350,  1,  "rno",   "p1b",       "vcmo"),
    "s4n":    ("nfet_lvt",  420,  150,  1,  "rng",   "p1",        "vcmb"),
    "s4p":    ("pfet_lvt",  840,  350,  1,  "rng",   "p1b",       "vcmb"),
    "s5n":    ("nfet_lvt",  420,  150,  1,  "rpo",   "p2",        "outp"),
    "s5p":    ("pfet_lvt",  840,  350,  1,  "rpo",   "p2b",       "outp"),
    "s6n":    ("nfet_lvt",  420,  150,  1,  "rpg",   "p2",        "cmfb"),
    "s6p":    ("pfet_lvt",  840,  350,  1,  "rpg",   "p2b",       "cmfb"),
    "s7n":    ("nfet_lvt",  420,  150,  1,  "rno",   "p2",        "outn"),
    "s7p":    ("pfet_lvt",  840,  350,  1,  "rno",   "p2b",       "outn"),
    "s8n":    ("nfet_lvt",  420,  150,  1,  "rng",   "p2",        "cmfb"),
    "s8p":    ("pfet_lvt",  840,  350,  1,  "rng",   "p2b",       "cmfb"),
}

CAPACITORS = {
    # name      w      l      top     bottom
    "xcl_p":  (15000, 15000, "outp", "vss"),
    "xcl_n":  (15000, 15000, "outn", "vss"),
    "xcsp":   (7000,  7000,  "outp", "cmfb"),
    "xcsn":   (7000,  7000,  "outn", "cmfb"),
    "xcrp":   (5000,  5000,  "rpo",  "rpg"),
    "xcrn":   (5000,  5000,  "rno",  "rng"),
}

PORTS = ("inp inn outp outn vcmo vcmb p1 p1b p2 p2b vtail vbpc vbnc vbdc "
         "cmfb cmfb_gate vdd vss").split()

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
TEXT = (69, 5)          # port labels, on met2

CONTACT   = 170     # licon and mcon
SD_MIN    = 290     # contacted source or drain between gates
END       = 145     # diffusion beyond the last contact column centre
BAR_GAP   = 350     # diffusion edge to gate bar
BAR       = 330     # gate bar height
ENDCAP    = 130     # poly past diffusion
STRIP     = 260     # met1 on a source or drain
TRACK     = 300     # met2 track height
PITCH     = 500     # track pitch
TRUNK     = 400     # met3 trunk width
STUB_GAP  = 400     # diffusion edge to gate stub centre
STUB_STEP = 600     # stub pitch where a row has a second bar
DUMMY_GAP = 1000    # diffusion gap around the end dummies
BREAK     = 1000    # node pitch across a diffusion break
RING      = 410     # guard ring width
STRAP_Y   = 22000   # met4 from the output caps to the output trunks

# matched nets of the two halves
MIRROR = {"y1": "y2", "s1": "s2", "x1": "x2", "d3": "d4", "c3b": "c4b",
          "c3c": "c4c", "outn": "outp", "inp": "inn", "rno": "rpo", "rng": "rpg"}
MIRROR.update({b: a for a, b in MIRROR.items()})

layout = kdb.Layout()
layout.dbu = 0.001
top = layout.create_cell("ota_core")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    assert all(v % 5 == 0 for v in (x0, y0, x1, y1)), (layer, x0, y0, x1, y1)
    top.shapes(index[layer]).insert(kdb.Box(x0, y0, x1, y1))


def square(layer, x, y, size):
    rect(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def label(text, x, y):
    top.shapes(layout.layer(*TEXT)).insert(kdb.Text(text, x, y))


def snap(value):
    return int(round(value / 5.0)) * 5


def column(length, size, space):
    """Offsets of as many cuts as fit in length, centred."""
    count = max(1, (length - size) // (size + space) + 1)
    used = count * size + (count - 1) * space
    start = (length - used) // 2 + size // 2
    return [snap(start + i * (size + space)) for i in range(count)]


# ------------------------------------------------------------------------------
# Netlist of drawn wires
# ------------------------------------------------------------------------------
# Vertical met1 (strips) meet horizontal met2 (tracks), which meet vertical
# met3 (trunks). A via is dropped wherever two of them carry the same net.

strips = []     # net, x, y0, y1
tracks = []     # dict: net, y, x0, x1, fixed, side
trunks = []     # dict: net, x, y0, y1 window, extra points
lines = []      # lowest and highest track of each band


def strip(net, x, y0, y1, width=STRIP):
    rect("met1", x - width // 2, y0, x + width // 2, y1)
    strips.append((net, x, y0, y1))


# ------------------------------------------------------------------------------
# Device row
# ------------------------------------------------------------------------------

def is_pmos(model):
    return model.startswith("pfet")


def finger_nets(entry, model):
    if entry == "dummy":
        supply = "vdd" if is_pmos(model) else "vss"
        return supply, supply, supply
    name = entry.lstrip("~")
    _, _, _, _, d, g, s = DEVICES[name]
    return d, g, s


def orient(entries, model):
    """Split a finger sequence into diffusion segments of (left, gate, right)."""
    segments, right = [], None
    for i, entry in enumerate(entries):
        d, g, s = finger_nets(entry, model)
        dummy = entry == "dummy"
        if not dummy and right == s and segments and not segments[-1][0][3]:
            segments[-1].append((s, g, d, False))
        elif not dummy and right == d and segments and not segments[-1][0][3]:
            segments[-1].append((d, g, s, False))
        else:
            after = entries[i + 1] if i + 1 < len(entries) else None
            share = set(finger_nets(after, model)) if after and after != "dummy" else set()
            if dummy:
                left = s
            elif s in share and d not in share:
                left = d
            elif d in share and s not in share:
                left = s
            else:
                left = d if entry.startswith("~") else s
            other = d if left == s else s
            segments.append([(left, g, other, dummy)])
        right = segments[-1][-1][2]
    return segments


def bar_net(net, side):
    """A bar given as (left, right) is split at the row axis."""
    return net[side] if isinstance(net, tuple) else net


def device_row(entries, x_centre, y, band, top_net=None, bottom_net=None,
               pitch=None, top_stub=STUB_GAP, bottom_stub=None):
    """Draws one row of fingers with its diffusion bottom at y."""
    first = next(e for e in entries if e != "dummy").lstrip("~")
    model, w, l = DEVICES[first][:3]
    for entry in entries:
        if entry != "dummy":
            assert DEVICES[entry.lstrip("~")][:3] == (model, w, l), entry
    pitch = pitch or l + SD_MIN
    segments = orient(entries, model)
    if bottom_stub is None:
        bottom_stub = top_stub + STUB_STEP if top_net else top_stub
    outer = max(top_stub if top_net else 0, bottom_stub if bottom_net else 0)
    dummy_gap = max(DUMMY_GAP + 2 * END, outer + 550)

    # node positions
    placed, x = [], 0
    for k, segment in enumerate(segments):
        if k:
            gap = dummy_gap if segment[0][3] or segments[k - 1][0][3] else BREAK
            x += gap
        nodes = [x + i * pitch for i in range(len(segment) + 1)]
        placed.append((segment, nodes))
        x = nodes[-1]
    real = [n for segment, nodes in placed if not segment[0][3] for n in nodes]
    shift = snap(x_centre - (real[0] + real[-1]) / 2.0)
    real_left, real_right = real[0] + shift - END, real[-1] + shift + END

    band_y0, band_y1 = band
    groups = {}
    ext = [None, None]
    for segment, nodes in placed:
        nodes = [n + shift for n in nodes]
        dummy = segment[0][3]
        x0, x1 = nodes[0] - END, nodes[-1] + END
        ext[0] = x0 if ext[0] is None else min(ext[0], x0)
        ext[1] = x1 if ext[1] is None else max(ext[1], x1)
        rect("diff", x0, y, x1, y + w)

        # source and drain contacts
        nets = [segment[0][0]] + [f[2] for f in segment]
        for node, net in zip(nodes, nets):
            for offset in column(w - 160, CONTACT, CONTACT):
                square("licon", node, y + 80 + offset, CONTACT)
            for offset in column(w, CONTACT, 190):
                square("mcon", node, y + offset, CONTACT)
            if dummy:
                rect("li", node - 85, y - BAR_GAP - 250, node + 85, y + w + BAR_GAP + 250)
            else:
                rect("li", node - 85, y, node + 85, y + w)
            strip(net, node, band_y0, band_y1)

        # gates
        for i, (left, gate, right, _) in enumerate(segment):
            gx = snap((nodes[i] + nodes[i + 1]) / 2.0)
            side = 0 if gx < x_centre else 1
            if dummy:
                # tied at both ends, so the row looks the same from above and below
                rect("poly", gx - l // 2, y - BAR_GAP - BAR, gx + l // 2, y + w + BAR_GAP + BAR)
                half = max(l, 330) // 2
                for bar_y in (y + w + BAR_GAP, y - BAR_GAP - BAR):
                    rect("poly", gx - half, bar_y, gx + half, bar_y + BAR)
                    square("licon", gx, bar_y + 165, CONTACT)
                    rect("npc", gx - half - 100, bar_y - 20, gx + half + 100, bar_y + BAR + 20)
                    rect("li", nodes[0] - 85, bar_y + 80, nodes[1] + 85, bar_y + 250)
            elif top_net and gate == bar_net(top_net, side):
                rect("poly", gx - l // 2, y - ENDCAP, gx + l // 2, y + w + BAR_GAP + BAR)
                key = ("top", side if isinstance(top_net, tuple) else None)
                groups.setdefault(key, []).append(gx)
            elif bottom_net and gate == bar_net(bottom_net, side):
                rect("poly", gx - l // 2, y - BAR_GAP - BAR, gx + l // 2, y + w + ENDCAP)
                key = ("bottom", side if isinstance(bottom_net, tuple) else None)
                groups.setdefault(key, []).append(gx)
            else:
                raise SystemExit(f"gate net {gate} has no bar in its row")

    # gate bars, with a stub at each end of the row or of each half
    for (where, side), gates in groups.items():
        if where == "top":
            net, bar_y, distance = bar_net(top_net, side), y + w + BAR_GAP, top_stub
        else:
            net, bar_y, distance = bar_net(bottom_net, side), y - BAR_GAP - BAR, bottom_stub
        stubs = []
        if side in (None, 0):
            stubs.append(real_left - distance)
        if side in (None, 1):
            stubs.append(real_right + distance)
        half = max(l // 2, 135)
        rect("poly", gates[0] - half, bar_y, gates[-1] + half, bar_y + BAR)

        # one npc over both halves of a split bar, whose gap is below npc.2
        both = [gx for (other, _), xs in groups.items() if other == where for gx in xs]
        rect("npc", min(both) - half - 100, bar_y - 20, max(both) + half + 100, bar_y + BAR + 20)
        for gx in gates:
            square("licon", gx, bar_y + 165, CONTACT)
        li_x0 = min([gates[0] - 165] + [x - 100 for x in stubs])
        li_x1 = max([gates[-1] + 165] + [x + 100 for x in stubs])
        rect("li", li_x0, bar_y + 80, li_x1, bar_y + 250)
        for stub_x in stubs:
            square("mcon", stub_x, bar_y + 165, CONTACT)
            strip(net, stub_x, band_y0, band_y1)

    # implants
    implant = "psdm" if is_pmos(model) else "nsdm"
    rect(implant, ext[0] - 125, y - 125, ext[1] + 125, y + w + 125)
    if model.endswith("lvt"):
        rect("lvtn", ext[0] - 180, y - BAR_GAP - BAR, ext[1] + 180, y + w + BAR_GAP + BAR)
    return ext[0], y, ext[1], y + w


def row_width(name):
    """Diffusion width of one device drawn as a single segment."""
    _, _, l, fingers = DEVICES[name][:4]
    return fingers * (l + SD_MIN) + 2 * END


def row_height(entries):
    first = next(e for e in entries if e != "dummy").lstrip("~")
    return DEVICES[first][1]


# ------------------------------------------------------------------------------
# Bands, taps and rings
# ------------------------------------------------------------------------------

def band(y0, nets, rows, height=None):
    """A horizontal band: track lines (top first) over rows of devices.

    A line written "a|b" carries a on the left half and b on the right.
    rows: (entries, x_centre, diffusion offset or None, options)."""
    need = max(row_height(entries) + 2 * (BAR_GAP + BAR) + 400 for entries, *_ in rows)
    height = max(height or 0, len(nets) * PITCH, need)
    height = snap(height)
    y1 = y0 + height

    # lines spread over a tall band, to keep their side coupling down
    pitch = min(2 * PITCH, max(PITCH, 10 * ((height - PITCH) // (10 * len(nets)))))
    first = snap((y0 + y1) / 2.0 + (len(nets) - 1) * pitch / 2.0)
    for i, line in enumerate(nets):
        halves = line.split("|")
        for k, net in enumerate(halves):
            side = None if len(halves) == 1 else k
            tracks.append({"net": net, "y": first - i * pitch, "fixed": False, "side": side})
    lines.append((first - (len(nets) - 1) * pitch, first))
    boxes = []
    for entries, x_centre, offset, options in rows:
        w = row_height(entries)
        dy = snap((height - w) / 2.0) if offset is None else offset
        boxes.append(device_row(entries, x_centre, y0 + dy, (y0, y1), **options))
    return y0, y1, boxes


def ring(x0, y0, x1, y1, net):
    """Tap ring: met1 on every side, met2 on the horizontal sides."""
    ntap = net == "vdd"
    implant = "nsdm" if ntap else "psdm"
    sides = ((x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
             (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1))
    for sx0, sy0, sx1, sy1 in sides:
        rect("tap", sx0, sy0, sx1, sy1)
        rect(implant, sx0 - 125, sy0 - 125, sx1 + 125, sy1 + 125)
        rect("li", sx0, sy0, sx1, sy1)
    for sx0, sy0, sx1, sy1 in sides[:2]:
        rect("met1", sx0, sy0, sx1, sy1)
        rect("met2", sx0, sy0 + 55, sx1, sy1 - 55)
        yc = (sy0 + sy1) // 2
        for x in range(sx0 + 300, sx1 - 250, 500):
            square("licon", x, yc, CONTACT)
            square("mcon", x, yc, CONTACT)
            square("via1", x, yc, 150)
        tracks.append({"net": net, "y": yc, "x0": sx0, "x1": sx1, "fixed": True})
    for sx0, sy0, sx1, sy1 in sides[2:]:
        xc = (sx0 + sx1) // 2
        strip(net, xc, sy0, sy1, RING)
        for y in range(sy0 + 800, sy1 - 750, 500):
            square("licon", xc, y, CONTACT)
            square("mcon", xc, y, CONTACT)
    if ntap:
        rect("nwell", x0 - 180, y0 - 180, x1 + 180, y1 + 180)


def tap_bar(x0, x1, y, net):
    """Horizontal tie across a ring, joined to its sides, for latch-up spacing."""
    implant = "nsdm" if net == "vdd" else "psdm"
    rect("tap", x0, y - RING // 2, x1, y + RING // 2)
    rect(implant, x0 - 125, y - RING // 2 - 125, x1 + 125, y + RING // 2 + 125)
    rect("li", x0, y - RING // 2, x1, y + RING // 2)
    for x in range(x0 + 800, x1 - 750, 500):
        square("licon", x, y, CONTACT)


def tap_strip(net, x, y0, y1):
    """Vertical well or substrate tie beside a row."""
    implant = "nsdm" if net == "vdd" else "psdm"
    rect("tap", x - 205, y0, x + 205, y1)
    rect(implant, x - 330, y0 - 125, x + 330, y1 + 125)
    rect("li", x - 205, y0, x + 205, y1)
    for offset in column(y1 - y0, CONTACT, 330):
        square("licon", x, y0 + offset, CONTACT)
        square("mcon", x, y0 + offset, CONTACT)


# ------------------------------------------------------------------------------
# MIM capacitor
# ------------------------------------------------------------------------------

def mim(name, x0, y0):
    """cap_mim_m3_1 with capm from (x0, y0); returns the capm box."""
    w, l, _, _ = CAPACITORS[name]
    x1, y1 = x0 + w, y0 + l
    rect("capm", x0, y0, x1, y1)
    rect("met3", x0 - 200, y0 - 200, x1 + 200, y1 + 200)
    rect("met4", x0 + 100, y0 + 100, x1 - 100, y1 - 100)
    for vx in column(w - 400, 200, 200):
        for vy in column(l - 400, 200, 200):
            square("via3", x0 + 200 + vx, y0 + 200 + vy, 200)
    return x0, y0, x1, y1


# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

def trunk(net, x, window=(-10 ** 9, 10 ** 9), extra=(), extend=True):
    trunks.append({"net": net, "x": x, "window": window, "extra": list(extra),
                   "extend": extend})


def wire():
    """Drops vias and sizes tracks and trunks to what they connect."""
    for track in tracks:
        points = []
        for net, x, y0, y1 in strips:
            if net == track["net"] and y0 + 250 <= track["y"] <= y1 - 250:
                if not track["fixed"] or track["x0"] + 200 <= x <= track["x1"] - 200:
                    points.append(x)
                    square("via1", x, track["y"], 150)
        track["points"] = points
    for tr in trunks:
        hits = []
        for track in tracks:
            if track["net"] != tr["net"]:
                continue
            if not tr["window"][0] <= track["y"] <= tr["window"][1]:
                continue
            if track["fixed"] and not track["x0"] + 250 <= tr["x"] <= track["x1"] - 250:
                continue
            hits.append(track["y"])
            track["points"].append(tr["x"])
            square("via2", tr["x"], track["y"], 200)
        ys = hits + tr["extra"]
        if len(ys) < 2:
            raise SystemExit(f"trunk {tr['net']} at {tr['x']} reaches {len(ys)} points")
        low, high = min(ys), max(ys)
        if tr["extend"]:
            for first, last in lines:
                if first <= low <= last:
                    low = first
                if first <= high <= last:
                    high = last
        tr["y0"], tr["y1"] = low - 300, high + 300

    # A trunk that ends inside a band would cross only one line of a matched
    # pair there, so every trunk takes the span of its mirror partner as well.
    for tr in trunks:
        partner = [t for t in trunks if t["x"] == -tr["x"]
                   and t["net"] == MIRROR.get(tr["net"], tr["net"])]
        if len(partner) != 1:
            raise SystemExit(f"trunk {tr['net']} at {tr['x']} has no mirror partner")
        tr["span"] = (min(tr["y0"], partner[0]["y0"]), max(tr["y1"], partner[0]["y1"]))
    for tr in trunks:
        tr["y0"], tr["y1"] = tr["span"]
        rect("met3", tr["x"] - TRUNK // 2, tr["y0"], tr["x"] + TRUNK // 2, tr["y1"])
    for track in tracks:
        if track["fixed"]:
            continue
        if not track["points"]:
            raise SystemExit(f"track {track['net']} at {track['y']} reaches nothing")
        track["x0"] = min(track["points"]) - 250
        track["x1"] = max(track["points"]) + 250
        rect("met2", track["x0"], track["y"] - TRACK // 2, track["x1"], track["y"] + TRACK // 2)

    # half lines stay on their own side of the axis
    for track in tracks:
        side = track.get("side")
        if side == 0 and track["x1"] >= 0 or side == 1 and track["x0"] <= 0:
            raise SystemExit(f"track {track['net']} at {track['y']} crosses the axis")

    # every strip must land on a track of its own net
    for net, x, y0, y1 in strips:
        if not any(t["net"] == net and y0 < t["y"] < y1 and t["x0"] <= x <= t["x1"]
                   for t in tracks):
            raise SystemExit(f"{net} strip at {x} is not connected")

    # no two nets on one track line or trunk line
    for a in range(len(tracks)):
        for b in range(a + 1, len(tracks)):
            ta, tb = tracks[a], tracks[b]
            if ta["net"] != tb["net"] and abs(ta["y"] - tb["y"]) < TRACK + 140 \
                    and ta["x0"] < tb["x1"] + 140 and tb["x0"] < ta["x1"] + 140:
                raise SystemExit(f"tracks {ta['net']} and {tb['net']} overlap at {ta['y']}")
    for a in range(len(trunks)):
        for b in range(a + 1, len(trunks)):
            ta, tb = trunks[a], trunks[b]
            if ta["net"] != tb["net"] and abs(ta["x"] - tb["x"]) < TRUNK + 300 \
                    and ta["y0"] < tb["y1"] + 300 and tb["y0"] < ta["y1"] + 300:
                raise SystemExit(f"trunks {ta['net']} and {tb['net']} overlap at {ta['x']}")


def port_labels():
    for net in PORTS:
        track = next((t for t in tracks if t["net"] == net), None)
        if track is None:
            raise SystemExit(f"port {net} has no track")
        label(net, track["x0"] + 150, track["y"])


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def units(*names):
    """Expands device names into one entry per finger.

    A leading ~ puts the drain of a new segment's first finger on the left,
    which keeps the two halves of a row mirror images."""
    out = []
    for name in names:
        base = name.lstrip("~")
        out += [name] + [base] * (DEVICES[base][3] - 1)
    return out


def build():
    # CMFB switches, NMOS below PMOS on one node grid. The row and its tracks are
    # mirror images, with cmfb in the middle and its track between the outn and
    # outp tracks, because 0.4 fF more from cmfb to one output moved the output
    # common mode by about 1 mV per volt of differential output.
    switch_n = units("s7n", "s3n", "s4n", "s8n", "s6n", "s2n", "s1n", "s5n")
    switch_p = [e[:-1] + "p" for e in switch_n]
    # The lines are mirrored about the cmfb line too. A refresh node takes the
    # line above it on one side and the line below it on the other, so that
    # each sees the same output line from the same distance.
    sw = band(1000, ["p2b", "p1b", "vcmo", "rng|rpo", "vss", "vdd", "outn", "cmfb",
                     "outp", "vdd", "vss", "rno|rpg", "vcmb", "p1", "p2"],
              [(switch_n, 0, 1500, {"top_net": "p1", "bottom_net": "p2", "pitch": 640,
                                    "top_stub": 400, "bottom_stub": 1000}),
               (switch_p, 0, 4400, {"top_net": "p1b", "bottom_net": "p2b", "pitch": 640,
                                    "top_stub": 1600, "bottom_stub": 2200})])
    sw_x1 = max(max(-b[0], b[2]) for b in sw[2])
    nwell_y0 = sw[0] + 4400 - 1200
    rect("nwell", -sw_x1 - 4000, nwell_y0, sw_x1 + 4000, sw[1] + 400)
    for side in (-1, 1):
        tap_strip("vss", side * (sw_x1 + 2900), sw[0] + 200, nwell_y0 - 600)
        strip("vss", side * (sw_x1 + 2900), sw[0], sw[1], 410)
        tap_strip("vdd", side * (sw_x1 + 3600), nwell_y0 + 600, sw[1] - 200)
        strip("vdd", side * (sw_x1 + 3600), sw[0], sw[1], 410)

    # NMOS region, the mirror row in common centroid and its own mirror image
    # with M3 and M4 exchanged
    mirror_row = ["dummy",
                  "m3a", "m4b", "m4a", "m3a", "m4a", "m3b", "m4a", "m3a", "m4a", "m3b",
                  "m3a", "m4a", "m3a", "m4a", "m3a", "m4a", "m4b", "m3a", "m4a", "m3a",
                  "m4b", "m3a", "m4a", "m3a", "m3b", "m4a",
                  "dummy"]
    n_bottom = sw[1] + 2000
    n3 = band(n_bottom, ["vbdc", "d3|d4", "c3c|c4c", "vss", "vbnc"],
              [(units("~m11b"), -9000, None, {"top_net": "vbnc"}),
               (units("m3c", "m4c"), 0, None, {"top_net": "vbdc"}),
               (units("~m12b"), 9000, None, {"top_net": "vbnc"})])
    # Gate bars are split at the axis, so d3 and d4 take mirrored halves. The
    # outer vss lines keep the bands above and below, which differ, off d3 and d4.
    n2 = band(n3[1] + 500, ["vss", "d3", "c3b", "x1", "vss", "x2", "c4b", "d4", "vss"],
              [(mirror_row, 0, None, {"top_net": ("d3", "d4"), "bottom_net": ("d4", "d3")})])
    # M9 and M10 stand in a row of their own, so their length can change
    # alone. The vbnc stubs of neighbouring rows fall on one line.
    side_x = row_width("m9") + (BREAK - 2 * END) // 2 + 2 * STUB_GAP + row_width("m11a") // 2
    n1 = band(n2[1] + 500, ["vbnc", "outn|outp", "x1|x2", "d3|d4", "c3b|c4b", "vss"],
              [(units("m11a"), -side_x, None, {"top_net": "vbnc"}),
               (units("m9", "m10"), 0, None, {"top_net": "vbnc"}),
               (units("~m12a"), side_x, None, {"top_net": "vbnc"})])
    n_top = n1[1]
    n_boxes = n1[2] + n2[2] + n3[2]
    nx1 = max(max(-b[0], b[2]) for b in n_boxes) + 2500
    nx0 = -nx1
    ring(nx0, n_bottom - 1200, nx1, n_top + 1200, "vss")

    # PMOS region, with ties between the bands
    pair_row = ["dummy"] + units("m1b_1", "m2b_1", "m2b_2", "m1a", "m2a", "m1b_2",
                                 "m1b_3", "m2b_3") + ["dummy"]
    # split cascodes under the pair, gates on vss
    cascode_row = ["dummy"] + units("m13", "m14") + ["dummy"]
    p_bottom = n_top + 1200 + 2000
    p4 = band(p_bottom, ["vss", "x1|x2", "s1|s2", "vdd"],
              [(cascode_row, 0, None, {"top_net": "vss"})])
    p3 = band(p4[1] + 2000, ["vdd", "inp", "d4", "tail", "s1|s2", "tail", "d3", "inn", "vdd"],
              [(pair_row, 0, None, {"top_net": ("inp", "inn"), "bottom_net": ("inn", "inp")})])
    p1 = band(p3[1] + 2000, ["cmfb_gate", "y1|y2", "vdd", "tail", "vtail"],
              [(units("m5", "m0", "m0b", "m6"), 0, None,
                {"top_net": "cmfb_gate", "bottom_net": "vtail"})])
    p2 = band(p1[1] + 2000, ["vbpc", "y1|y2", "outn|outp"],
              [(units("m7", "m8"), 0, None, {"top_net": "vbpc"})])
    p_top = p2[1]
    p_boxes = p1[2] + p2[2] + p3[2] + p4[2]
    px1 = max(max(-b[0], b[2]) for b in p_boxes) + 2500
    px0 = -px1
    ring(px0, p_bottom - 1200, px1, p_top + 1200, "vdd")
    for y in (p4[1] + 1000, p3[1] + 1000, p1[1] + 1000):
        tap_bar(px0, px1, y, "vdd")

    # trunks inside the core
    for net, x in (("tail", 3000), ("y1", 8000), ("x1", 6000), ("d3", 4000),
                   ("s1", 5000), ("c3b", 10000), ("outn", 12000), ("vbnc", 13000)):
        extra = [STRAP_Y] if net == "outn" else []
        trunk(net, -x, extra=extra)
        trunk(MIRROR.get(net, net), x, extra=extra)
    trunk("vdd", 0, window=(sw[0], p_bottom))
    for x in (-1000, 1000):
        trunk("vss", x, window=(sw[0], p4[1]))     # up to the cascode gates

    # capacitor columns, outn side on the left
    edge = nx1 + 2000
    for side, (large, sense, refresh) in ((-1, ("xcl_n", "xcsn", "xcrn")),
                                          (1, ("xcl_p", "xcsp", "xcrp"))):
        def place(name, y0):
            w = CAPACITORS[name][0]
            x0 = edge if side > 0 else -edge - w
            return mim(name, x0, y0)

        inner = edge if side > 0 else -edge
        refresh_box = place(refresh, 1200)
        sense_box = place(sense, refresh_box[3] + 1600)
        large_box = place(large, sense_box[3] + 1600)
        out = CAPACITORS[large][2]

        # top plates of the output caps, joined and taken to the output trunk
        rect("met4", inner + side * 1100, sense_box[3] - 200, inner + side * 2100,
             large_box[1] + 200)
        rect("met4", inner + side * 300, STRAP_Y - 300, side * 11700, STRAP_Y + 300)
        square("via3", side * 12000, STRAP_Y, 200)

        # bottom plates to the substrate ring, along its vss tracks
        ring_x = nx1 - RING // 2 if side > 0 else nx0 + RING // 2
        for track in tracks:
            if track["net"] == "vss" and not track["fixed"] \
                    and large_box[1] + 500 < track["y"] < large_box[3] - 500:
                y = track["y"]
                rect("met2", ring_x, y - TRACK // 2, inner - side * 300, y + TRACK // 2)
                rect("met3", ring_x - side * 300, y - 300, inner + side * 300, y + 300)
                for k in range(0, abs(inner - ring_x) - 300, 400):
                    square("via2", ring_x + side * k, y, 200)

        # refresh cap and sense cap to the switch tracks
        top_x, bottom_x, sense_x = (side * (edge - 3600), side * (edge - 2700),
                                    side * (edge - 1800))
        rect("met4", inner + side * 300, refresh_box[1] + 2000, top_x - side * 300,
             refresh_box[1] + 2600)
        square("via3", top_x, refresh_box[1] + 2300, 200)
        trunk(CAPACITORS[refresh][2], top_x, window=(sw[0], sw[1]),
              extra=[refresh_box[1] + 2300], extend=False)
        rect("met3", inner + side * 300, refresh_box[1] + 700, bottom_x,
             refresh_box[1] + 1300)
        trunk(CAPACITORS[refresh][3], bottom_x, window=(sw[0], sw[1]),
              extra=[refresh_box[1] + 1000], extend=False)
        rect("met3", inner + side * 300, sense_box[1] + 1000, sense_x, sense_box[1] + 1600)
        trunk("cmfb", sense_x, window=(sw[0], sw[1]), extra=[sense_box[1] + 1300],
              extend=False)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ota_core.gds"
    build()
    wire()
    port_labels()
    box = top.bbox()
    print(f"ota_core: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")
    layout.write(out)


if __name__ == "__main__":
    main()
