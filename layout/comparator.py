#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# comparator.py    Layout of the StrongARM comparator and its SR latch
# ------------------------------------------------------------------------------
# Coordinates are integer nanometres on the 5 nm grid, with x = 0 on the axis
# between the p half (west) and the n half (east).

import sys

import klayout.db as kdb

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

DEVICES = {
    # name        model    w     l     d          g          s
    "tail_sig":  ("nfet", 4000, 150, "source_sig", "ck",     "vss"),
    "tail_ref":  ("nfet", 4000, 150, "source_ref", "ck",     "vss"),
    "in_p_1":    ("nfet", 2000, 500, "drain_p",  "inp",     "source_sig"),
    "in_n_1":    ("nfet", 2000, 500, "drain_n",  "inn",     "source_sig"),
    "in_n_2":    ("nfet", 2000, 500, "drain_n",  "inn",     "source_sig"),
    "in_p_2":    ("nfet", 2000, 500, "drain_p",  "inp",     "source_sig"),
    "ref_p_1":   ("nfet", 2000, 500, "drain_n",  "refp",    "source_ref"),
    "ref_n_1":   ("nfet", 2000, 500, "drain_p",  "refn",    "source_ref"),
    "ref_n_2":   ("nfet", 2000, 500, "drain_p",  "refn",    "source_ref"),
    "ref_p_2":   ("nfet", 2000, 500, "drain_n",  "refp",    "source_ref"),
    "latch_np":  ("nfet", 2000, 150, "latch_p",  "latch_n", "drain_p"),
    "latch_nn":  ("nfet", 2000, 150, "latch_n",  "latch_p", "drain_n"),
    "latch_pp":  ("pfet", 2000, 150, "latch_p",  "latch_n", "vdd"),
    "latch_pn":  ("pfet", 2000, 150, "latch_n",  "latch_p", "vdd"),
    "pre_lp":    ("pfet", 1000, 150, "latch_p",  "ck",      "vdd"),
    "pre_ln":    ("pfet", 1000, 150, "latch_n",  "ck",      "vdd"),
    "pre_dp":    ("pfet", 1000, 150, "drain_p",  "ck",      "vdd"),
    "pre_dn":    ("pfet", 1000, 150, "drain_n",  "ck",      "vdd"),
    "set_n":     ("nfet",  500, 150, "set",      "latch_p", "vss"),
    "set_p":     ("pfet", 1000, 150, "set",      "latch_p", "vdd"),
    "reset_n":   ("nfet",  500, 150, "reset",    "latch_n", "vss"),
    "reset_p":   ("pfet", 1000, 150, "reset",    "latch_n", "vdd"),
    "nor_p_a":   ("nfet", 1000, 150, "outp",     "reset",   "vss"),
    "nor_p_b":   ("nfet", 1000, 150, "outp",     "outn",    "vss"),
    "nor_p_c":   ("pfet", 2000, 150, "stack_p",  "reset",   "vdd"),
    "nor_p_d":   ("pfet", 2000, 150, "outp",     "outn",    "stack_p"),
    "nor_n_a":   ("nfet", 1000, 150, "outn",     "set",     "vss"),
    "nor_n_b":   ("nfet", 1000, 150, "outn",     "outp",    "vss"),
    "nor_n_c":   ("pfet", 2000, 150, "stack_n",  "set",     "vdd"),
    "nor_n_d":   ("pfet", 2000, 150, "outn",     "outp",    "stack_n"),
}

# series nodes inside one diffusion, drawn without metal
LOCAL = {"stack_p", "stack_n"}

PORTS = "inp inn refp refn ck outp outn vdd vss".split()

# west trunks and their distance from the axis; ck runs on the axis
TRUNKS = (("latch_p", 1050), ("drain_p", 2100), ("source_sig", 2800), ("set", 3500))

# nets of the two halves, for the spans of mirrored trunks
MIRROR = {"source_sig": "source_ref", "drain_p": "drain_n", "latch_p": "latch_n",
          "set": "reset", "outn": "outp"}
MIRROR.update({b: a for a, b in list(MIRROR.items())})

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20),
}
TEXT = (69, 5)          # port labels, on met2

CONTACT   = 170     # licon and mcon
SD        = 290     # contacted source or drain between gates
END       = 145     # diffusion beyond the last contact column centre
BAR_GAP   = 350     # diffusion edge to gate bar
BAR       = 330     # gate bar height
ENDCAP    = 130     # poly past diffusion
STRIP     = 260     # met1 on a source or drain
TRACK     = 300     # met2 track height
PITCH     = 500     # least track pitch
TRUNK     = 400     # met3 trunk width
STUB      = 400     # diffusion edge to the first gate stub
STUB_STEP = 600     # second stub beyond the first
BREAK     = 1000    # node pitch across a diffusion break
DUMMY_GAP = 1700    # diffusion gap to an end dummy, past both stubs
BAND_GAP  = 400
RING      = 410     # tap ring width
RING_GAP  = 400     # band edge to the ring's inner edge
REGION    = 800     # ring to ring, across a well edge
RAIL_STEP = 700     # supply trunk pitch

layout = kdb.Layout()
layout.dbu = 0.001
top = layout.create_cell("comparator")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    assert all(v % 5 == 0 for v in (x0, y0, x1, y1)), (layer, x0, y0, x1, y1)
    top.shapes(index[layer]).insert(kdb.Box(x0, y0, x1, y1))


def square(layer, x, y, size):
    rect(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def snap(value):
    return int(round(value / 5.0)) * 5


def column(length, size, space):
    """Offsets of as many cuts as fit in length, centred."""
    count = max(1, (length - size) // (size + space) + 1)
    used = count * size + (count - 1) * space
    start = (length - used) // 2 + size // 2
    return [snap(start + i * (size + space)) for i in range(count)]


# ------------------------------------------------------------------------------
# Wires
# ------------------------------------------------------------------------------
# Vertical met1 strips meet horizontal met2 tracks of their band, which meet
# vertical met3 trunks. A via is dropped wherever two of them carry the same
# net. A line written "a|b" carries a west of the axis and b east of it. Each
# strip is drawn only from its contacts to its farthest via, which keeps the
# latch and drain nodes light and their gates' lines off them.

strips = []     # net, x, band (y0, y1), contacts (y0, y1), width
rows = {}       # row geometry by its first device
tracks = []     # dict: net, y, side
trunks = []     # dict: net, x


def strip(net, x, band, anchor, width=STRIP):
    strips.append((net, x, band, anchor, width))


def trunk(net, x, above=None):
    trunks.append({"net": net, "x": x, "above": above})


def on_side(side, x):
    return side is None or (x < 0 if side == 0 else x > 0)


def wire():
    vias = {}
    for track in tracks:
        track["points"] = []
        for k, (net, x, (y0, y1), _, _) in enumerate(strips):
            if net == track["net"] and y0 + 250 <= track["y"] <= y1 - 250 \
                    and on_side(track["side"], x):
                square("via1", x, track["y"], 150)
                track["points"].append(x)
                vias.setdefault(k, []).append(track["y"])
    drawn = []
    for k, (net, x, _, (a0, a1), width) in enumerate(strips):
        if k not in vias:
            raise SystemExit(f"{net} strip at {x} is not connected")
        y0, y1 = min([a0] + [y - 200 for y in vias[k]]), max([a1] + [y + 200 for y in vias[k]])
        rect("met1", x - width // 2, y0, x + width // 2, y1)
        drawn.append((net, x, y0, y1, width))

    for tr in trunks:
        hits = [t for t in tracks if t["net"] == tr["net"] and on_side(t["side"], tr["x"])
                and (tr["above"] is None or t["y"] > tr["above"])]
        if len(hits) < 2:
            raise SystemExit(f"trunk {tr['net']} at {tr['x']} reaches {len(hits)} tracks")
        for track in hits:
            square("via2", tr["x"], track["y"], 200)
            track["points"].append(tr["x"])
        tr["y0"] = min(t["y"] for t in hits) - 300
        tr["y1"] = max(t["y"] for t in hits) + 300

    # Each trunk takes its mirror partner's span as well, so both see the
    # same lines.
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
        if not track["points"]:
            raise SystemExit(f"track {track['net']} at {track['y']} reaches nothing")
        track["x0"] = min(track["points"]) - 250
        track["x1"] = max(track["points"]) + 250
        rect("met2", track["x0"], track["y"] - TRACK // 2, track["x1"], track["y"] + TRACK // 2)
        if track["side"] == 0 and track["x1"] >= 0 or track["side"] == 1 and track["x0"] <= 0:
            raise SystemExit(f"track {track['net']} at {track['y']} crosses the axis")

    # checks
    for a, sa in enumerate(drawn):
        for sb in drawn[a + 1:]:
            if sa[0] != sb[0] and abs(sa[1] - sb[1]) < (sa[4] + sb[4]) // 2 + 140 \
                    and sa[2] < sb[3] and sb[2] < sa[3]:
                raise SystemExit(f"strips {sa[0]} and {sb[0]} touch at {sa[1]}")
    for a, ta in enumerate(tracks):
        for tb in tracks[a + 1:]:
            if ta["net"] != tb["net"] and abs(ta["y"] - tb["y"]) < TRACK + 140 \
                    and ta["x0"] < tb["x1"] + 140 and tb["x0"] < ta["x1"] + 140:
                raise SystemExit(f"tracks {ta['net']} and {tb['net']} touch at {ta['y']}")
    for a, ta in enumerate(trunks):
        for tb in trunks[a + 1:]:
            if ta["net"] != tb["net"] and abs(ta["x"] - tb["x"]) < TRUNK + 300 \
                    and ta["y0"] < tb["y1"] + 300 and tb["y0"] < ta["y1"] + 300:
                raise SystemExit(f"trunks {ta['net']} and {tb['net']} touch at {ta['x']}")


# ------------------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------------------
# A row is centred on the axis and given as diffusion segments, each a list
# of node nets and the devices between them. Every gate runs up to the top
# bar or down to the bottom bar of its net. A bar given as (west, east) is
# split at the axis, and each half has its stub at its own end of the row.

def bar_net(net, side):
    return net[side] if isinstance(net, tuple) else net


def contacts(node, y, w, net):
    for offset in column(w - 160, CONTACT, CONTACT):
        square("licon", node, y + 80 + offset, CONTACT)
    rect("li", node - 85, y, node + 85, y + w)
    if net not in LOCAL:
        for offset in column(w, CONTACT, 190):
            square("mcon", node, y + offset, CONTACT)


def dummy(x0, y, w, l, band):
    """One gate on its own diffusion from x0, every terminal on vss."""
    pitch = l + SD
    nodes = [x0 + END, x0 + END + pitch]
    gx = x0 + END + pitch // 2
    pad_y = y - BAR_GAP - BAR
    rect("diff", x0, y, nodes[1] + END, y + w)
    rect("poly", gx - l // 2, pad_y, gx + l // 2, y + w + ENDCAP)
    rect("poly", gx - 165, pad_y, gx + 165, pad_y + BAR)
    square("licon", gx, pad_y + 165, CONTACT)
    rect("npc", gx - 265, pad_y - 20, gx + 265, pad_y + BAR + 20)
    rect("li", nodes[0] - 85, pad_y + 80, nodes[1] + 85, pad_y + 250)
    for node in nodes:
        contacts(node, y, w, "vss")
        rect("li", node - 85, pad_y + 80, node + 85, y)
        strip("vss", node, band, (y - 100, y + w + 100))
    return nodes[1] + END


def device_row(segments, y, band, top_net=None, bottom_net=None, dummies=False, bare=(),
               near="top"):
    first = segments[0][1][0]
    model, w, l = DEVICES[first][:3]
    pitch = l + SD

    # node positions, centred on the axis
    placed, x = [], 0
    for k, (nets, names) in enumerate(segments):
        assert len(nets) == len(names) + 1, names
        if k:
            x += BREAK
        placed.append([x + i * pitch for i in range(len(nets))])
        x = placed[-1][-1]
    shift = -x // 2
    placed = [[n + shift for n in nodes] for nodes in placed]
    left, right = placed[0][0] - END, placed[-1][-1] + END

    groups = {}
    for (nets, names), nodes in zip(segments, placed):
        rect("diff", nodes[0] - END, y, nodes[-1] + END, y + w)
        for node, net in zip(nodes, nets):
            contacts(node, y, w, net)
            if net not in LOCAL and node not in bare:
                strip(net, node, band, (y - 100, y + w + 100))
        for i, name in enumerate(names):
            d_model, d_w, d_l, d, g, s = DEVICES[name]
            assert (d_model, d_w, d_l) == (model, w, l), name
            assert {d, s} == {nets[i], nets[i + 1]}, name
            gx = (nodes[i] + nodes[i + 1]) // 2
            side = 0 if gx < 0 else 1
            if top_net and g == bar_net(top_net, side):
                rect("poly", gx - l // 2, y - ENDCAP, gx + l // 2, y + w + BAR_GAP + BAR)
                groups.setdefault(("top", side if isinstance(top_net, tuple) else None),
                                  []).append(gx)
            elif bottom_net and g == bar_net(bottom_net, side):
                rect("poly", gx - l // 2, y - BAR_GAP - BAR, gx + l // 2, y + w + ENDCAP)
                groups.setdefault(("bottom", side if isinstance(bottom_net, tuple) else None),
                                  []).append(gx)
            else:
                raise SystemExit(f"gate of {name} ({g}) has no bar in its row")

    # gate bars and their stubs
    for (where, side), gates in groups.items():
        if where == "top":
            net, bar_y = bar_net(top_net, side), y + w + BAR_GAP
        else:
            net, bar_y = bar_net(bottom_net, side), y - BAR_GAP - BAR
        both = top_net and bottom_net
        reach = STUB + STUB_STEP if both and where != near else STUB
        stubs = []
        if side in (None, 0):
            stubs.append(left - reach)
        if side in (None, 1):
            stubs.append(right + reach)
        half = max(l // 2, 135)
        rect("poly", gates[0] - half, bar_y, gates[-1] + half, bar_y + BAR)
        rect("npc", gates[0] - half - 100, bar_y - 20, gates[-1] + half + 100, bar_y + BAR + 20)
        for gx in gates:
            square("licon", gx, bar_y + 165, CONTACT)
        rect("li", min([gates[0] - 165] + [s - 100 for s in stubs]), bar_y + 80,
             max([gates[-1] + 165] + [s + 100 for s in stubs]), bar_y + 250)
        for stub_x in stubs:
            square("mcon", stub_x, bar_y + 165, CONTACT)
            if stub_x not in bare:
                strip(net, stub_x, band, (bar_y, bar_y + BAR))

    # end dummies
    x0, x1 = left, right
    if dummies:
        x1 = dummy(right + DUMMY_GAP, y, w, l, band)
        x0 = -x1
        dummy(x0, y, w, l, band)

    implant = "psdm" if model == "pfet" else "nsdm"
    rect(implant, x0 - 125, y - 125, x1 + 125, y + w + 125)
    rows[first] = {"y": y, "w": w, "right": right}
    return max(x1, right + STUB + STUB_STEP + STRIP // 2)


def band(y0, lines, segments, **options):
    """Track lines (top first) over one row; returns the band's top and half width."""
    w = DEVICES[segments[0][1][0]][1]
    height = snap(max(len(lines) * PITCH, w + 2 * (BAR_GAP + BAR) + 400))
    y1 = y0 + height
    pitch = min(2 * PITCH, max(PITCH, 10 * ((height - PITCH) // (10 * len(lines)))))
    first = snap((y0 + y1) / 2.0 + (len(lines) - 1) * pitch / 2.0)
    for i, line in enumerate(lines):
        halves = line.split("|")
        for k, net in enumerate(halves):
            tracks.append({"net": net, "y": first - i * pitch,
                           "side": None if len(halves) == 1 else k})
    reach = device_row(segments, snap(y0 + (height - w) / 2.0), (y0, y1), **options)
    return y1, reach


# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------

def ring(x1, y0, y1, net):
    """Tap ring from -x1 to x1, with met1 on its west and east sides only.

    The north and south sides stay on li, so that the straps can cross them
    in met1."""
    implant = "nsdm" if net == "vdd" else "psdm"
    x0 = -x1
    for sx0, sy0, sx1, sy1 in ((x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1)):
        rect("tap", sx0, sy0, sx1, sy1)
        rect(implant, sx0 - 125, sy0 - 125, sx1 + 125, sy1 + 125)
        rect("li", sx0, sy0, sx1, sy1)
        for x in range(sx0 + 500, sx1 - 450, 500):
            square("licon", x, (sy0 + sy1) // 2, CONTACT)
    for xc in (x0 + RING // 2, x1 - RING // 2):
        rect("tap", xc - RING // 2, y0, xc + RING // 2, y1)
        rect(implant, xc - RING // 2 - 125, y0 - 125, xc + RING // 2 + 125, y1 + 125)
        rect("li", xc - RING // 2, y0, xc + RING // 2, y1)
        strip(net, xc, (y0, y1), (y0, y1), RING)
        for y in range(y0 + 800, y1 - 750, 500):
            square("licon", xc, y, CONTACT)
            square("mcon", xc, y, CONTACT)


def region(y0, bands, net):
    """Bands in one tap ring; returns the ring's bounds and the bands' reach."""
    y, reach = y0 + RING + RING_GAP, 0
    for lines, segments, options in bands:
        y, row_reach = band(y, lines, segments, **options)
        y += BAND_GAP
        reach = max(reach, row_reach)
    return (y0, y - BAND_GAP + RING_GAP + RING), reach


# ------------------------------------------------------------------------------
# Straps
# ------------------------------------------------------------------------------
# A cross-coupled pair is drawn as two rows of two mirrored segments that
# face each other across a well edge, the lower row with its gate bar on top
# and the upper one with its bar below. Its inner nodes and its near gate
# stubs line up, so met1 straps join them straight across, and two lines in
# the gap cross each gate over to the other side's node.

def strapped(nodes, l):
    """Inner node and near stub of a row of two mirrored segments."""
    inner = BREAK // 2
    return inner, inner + (nodes - 1) * (l + SD) + END + STUB


def straps(lower, upper, node_top, west, east, node_x, stub_x):
    low, high = lower["y"] + lower["w"] + BAR_GAP, upper["y"] - BAR_GAP
    for side, own, other in ((-1, west, east), (1, east, west)):
        strip(own, side * node_x, (lower["y"], node_top + BAR_GAP),
              (lower["y"] - 100, node_top + 100))
        strip(other, side * stub_x, (low, high), (low, high))
    middle = (low + high) // 2
    tracks.append({"net": east, "y": snap(middle + PITCH // 2), "side": None})
    tracks.append({"net": west, "y": snap(middle - PITCH // 2), "side": None})


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def build():
    latch_x = strapped(2, 150)
    nor_x = strapped(3, 150)

    # StrongARM core, NMOS
    # Each pair is ABBA. drain_p takes the outer nodes of the signal row and
    # the middle node of the reference row, and drain_n the reverse, so the
    # two carry the same diffusion.
    core_n, reach_a = region(0, [
        (["ck", "source_sig|source_ref", "vss"],
         [(["source_sig", "vss", "source_ref"], ["tail_sig", "tail_ref"])],
         {"top_net": "ck"}),
        (["inp", "vss", "drain_p", "source_sig", "drain_n", "vss", "inn"],
         [(["drain_p", "source_sig", "drain_n", "source_sig", "drain_p"],
           ["in_p_1", "in_n_1", "in_n_2", "in_p_2"])],
         {"top_net": "inp", "bottom_net": "inn", "dummies": True}),
        (["refp", "vss", "drain_n", "source_ref", "drain_p", "vss", "refn"],
         [(["drain_n", "source_ref", "drain_p", "source_ref", "drain_n"],
           ["ref_p_1", "ref_n_1", "ref_n_2", "ref_p_2"])],
         {"top_net": "refp", "bottom_net": "refn", "dummies": True}),
        (["drain_p|drain_n"],
         [(["drain_p", "latch_p"], ["latch_np"]), (["latch_n", "drain_n"], ["latch_nn"])],
         {"top_net": ("latch_n", "latch_p"), "bare": mirrored(latch_x)}),
    ], "vss")

    # StrongARM core, PMOS
    core_p, reach_b = region(core_n[1] + REGION, [
        (["vdd"],
         [(["vdd", "latch_p"], ["latch_pp"]), (["latch_n", "vdd"], ["latch_pn"])],
         {"bottom_net": ("latch_n", "latch_p"), "bare": mirrored(latch_x)}),
        (["ck", "latch_p|latch_n", "vdd", "drain_p|drain_n"],
         [(["drain_p", "vdd", "latch_p"], ["pre_dp", "pre_lp"]),
          (["latch_n", "vdd", "drain_n"], ["pre_ln", "pre_dn"])],
         {"top_net": "ck", "bare": mirrored(latch_x[:1])}),
    ], "vdd")
    precharge = rows["pre_dp"]
    straps(rows["latch_np"], rows["latch_pp"], precharge["y"] + precharge["w"],
           "latch_p", "latch_n", *latch_x)

    # set and reset drivers, in their own ring against the core's PMOS
    drivers_p, reach_c = region(core_p[1], [
        (["latch_p|latch_n", "vdd", "set|reset"],
         [(["vdd", "set"], ["set_p"]), (["reset", "vdd"], ["reset_p"])],
         {"top_net": ("latch_p", "latch_n")}),
    ], "vdd")

    # SR latch, NMOS with the drivers' NMOS, then PMOS
    sr_n, reach_d = region(drivers_p[1] + REGION, [
        (["latch_p|latch_n", "set|reset", "vss"],
         [(["vss", "set"], ["set_n"]), (["reset", "vss"], ["reset_n"])],
         {"top_net": ("latch_p", "latch_n")}),
        (["outn|outp", "vss", "set|reset"],
         [(["outn", "vss", "outn"], ["nor_n_a", "nor_n_b"]),
          (["outp", "vss", "outp"], ["nor_p_b", "nor_p_a"])],
         {"top_net": ("outp", "outn"), "bottom_net": ("set", "reset"),
          "bare": mirrored(nor_x)}),
    ], "vss")
    sr_p, reach_e = region(sr_n[1] + REGION, [
        (["set|reset", "vdd"],
         [(["vdd", "stack_n", "outn"], ["nor_n_c", "nor_n_d"]),
          (["outp", "stack_p", "vdd"], ["nor_p_d", "nor_p_c"])],
         {"top_net": ("set", "reset"), "bottom_net": ("outp", "outn"), "near": "bottom",
          "bare": mirrored(nor_x)}),
    ], "vdd")
    nor_p = rows["nor_n_c"]
    straps(rows["nor_n_a"], nor_p, nor_p["y"] + nor_p["w"], "outn", "outp", *nor_x)

    # rings of one width, wells, and the supply trunks outside them
    ring_x = max(reach_a, reach_b, reach_c, reach_d, reach_e) + RING_GAP + RING
    for (y0, y1), net in ((core_n, "vss"), (core_p, "vdd"), (drivers_p, "vdd"),
                          (sr_n, "vss"), (sr_p, "vdd")):
        ring(ring_x, y0, y1, net)
    rect("nwell", -ring_x - 180, core_p[0] - 180, ring_x + 180, drivers_p[1] + 180)
    rect("nwell", -ring_x - 180, sr_p[0] - 180, ring_x + 180, sr_p[1] + 180)
    for side in (-1, 1):
        trunk("vss", side * (ring_x + RAIL_STEP))
        trunk("vdd", side * (ring_x + 2 * RAIL_STEP))

    # signal trunks, west net first; the latch trunks start at the precharge row
    for net, x in TRUNKS:
        above = precharge["y"] - BAR_GAP if net == "latch_p" else None
        trunk(net, -x, above)
        trunk(MIRROR[net], x, above)
    trunk("ck", 0)


def mirrored(positions):
    return {side * x for x in positions for side in (-1, 1)}


def port_labels():
    for net in PORTS:
        track = next(t for t in tracks if t["net"] == net)
        top.shapes(layout.layer(*TEXT)).insert(kdb.Text(net, track["x0"] + 150, track["y"]))


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/comparator.gds"
    build()
    wire()
    port_labels()
    box = top.bbox()
    print(f"comparator: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")
    layout.write(out)


if __name__ == "__main__":
    main()
