# ------------------------------------------------------------------------------
# test_bench_copies.py    Bench copies of stage devices against the originals
# ------------------------------------------------------------------------------

import re
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT = "sky130_fd_pr__"
COPY_CELLS = ("tgate", "mdac")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# ------------------------------------------------------------------------------
# Copies and their originals
# ------------------------------------------------------------------------------
# Each bench device maps to the devices of the stage (by hierarchical path in
# spice/stage.sp) that it stands for. A bench that places mdac maps its
# instance to the stage's, and the two are compared finger by finger.

MDAC = {"xmdac": ["xmdac"]}

WIRE_LOADS = {name: [name] for name in ("cw_vinp", "cw_vinn", "cw_vrefp", "cw_vrefn",
                                        "cw_top_p", "cw_top_n", "cw_voutp", "cw_voutn")}

# the diode that a bench's clkgen bias mirrors
REFERENCE = {"xref": ["xbias.xn0"]}

# switch gates on p1, p2 and ck outside mdac; the CMFB switches are transistor pairs
PHASE_LOADS = {
    **{f"xcm1_{n}": [f"xcore.xcm.xs{n}n", f"xcore.xcm.xs{n}p"] for n in range(1, 5)},
    **{f"xcm2_{n}": [f"xcore.xcm.xs{n + 4}n", f"xcore.xcm.xs{n + 4}p"] for n in range(1, 5)},
    "xck_t1": ["xcomp_hi.xtail_sig"], "xck_t2": ["xcomp_hi.xtail_ref"],
    "xck_t3": ["xcomp_lo.xtail_sig"], "xck_t4": ["xcomp_lo.xtail_ref"],
}

# The clock loads lump the eight precharge devices of the two comparators into
# two. They are held to the same model, length and total width.
PRECHARGE = [f"{comparator}.xpre_{name}" for comparator in ("xcomp_hi", "xcomp_lo")
             for name in ("lp", "ln", "dp", "dn")]
CLOCK_LUMPS = [(["xck_p1", "xck_p2"], PRECHARGE)]

COPIES = {
    "loop.sp": {**MDAC, **WIRE_LOADS},
    "noise.sp": {**MDAC, **WIRE_LOADS},
    "comp.sp": {**MDAC, **REFERENCE},
    "phases.sp": {**MDAC, **PHASE_LOADS, **REFERENCE},
    "decode.sp": {**MDAC, **PHASE_LOADS, **REFERENCE},
}
LUMPS = {"phases.sp": CLOCK_LUMPS, "decode.sp": CLOCK_LUMPS}

PHASE_NETS = {"p1", "p1b", "p1d", "p1db", "p2", "p2b", "ck"}
SELECT_NETS = {"sel_p", "sel_pb", "sel_n", "sel_nb", "sel_z", "sel_zb"}
MDAC_PHASES = ("p1", "p1b", "p1d", "p1db", "p2", "p2b")
MDAC_SELECTS = ("sel_p", "sel_pb", "sel_n", "sel_nb", "sel_z", "sel_zb")

# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------


def statements(text, deck):
    lines = text.splitlines()[1:] if deck else text.splitlines()
    joined = []
    for line in lines:
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line.lower().split() for line in joined]


def parse(text, deck=False):
    top, cells, current, control = [], {}, None, False
    for words in statements(text, deck):
        if words[0] == ".control":
            control = True
        elif words[0] == ".endc":
            control = False
        elif control:
            continue
        elif words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            current = cells[words[1]] = {"ports": ports, "defaults": defaults, "body": []}
        elif words[0] == ".ends":
            current = None
        elif not words[0].startswith("."):
            (top if current is None else current["body"]).append(words)
    return top, cells


def library(replaced=None):
    files = sorted((ROOT / "spice").glob("*.sp")) + [ROOT / "benches" / "next_stage.sp"]
    cells = {}
    for path in files:
        text = (replaced or {}).get(path.name, path.read_text())
        cells.update(parse(text)[1])
    return cells


def number(text, parameters):
    text = text.strip("{}'")
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumkg])?", text)
    if match:
        return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    return float(eval(text, {"__builtins__": {}}, dict(parameters)))


def flatten(body, cells, prefix="", nets=None, parameters=None):
    nets, parameters = nets or {}, parameters or {}

    def net(name):
        return "0" if name == "0" else nets.get(name, prefix + name)

    devices = []
    for words in body:
        name = prefix + words[0]
        if words[0].startswith("c"):
            devices.append((name, "c", [net(node) for node in words[1:3]],
                            {"c": number(words[3], parameters)}))
        if not words[0].startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        cell, nodes = positional[-1], [net(node) for node in positional[:-1]]
        values = {key: number(value, parameters)
                  for key, value in (word.split("=", 1) for word in words[1:] if "=" in word)}
        if cell.startswith(KIT):
            devices.append((name, cell, nodes, values))
            continue
        inner = cells[cell]
        scope = {key: number(value, {}) for key, value in inner["defaults"].items()}
        scope.update(values)
        devices += flatten(inner["body"], cells, name + ".", dict(zip(inner["ports"], nodes)), scope)
    return devices


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def under(devices, path):
    # Wire loads inside a copied block are left out, because the CMFB switches
    # are bare transistors where their tgate copies carry the tgate's own loads.
    chosen = [device for device in devices
              if device[0] == path or device[0].startswith(path + ".")]
    if any(device[0] != path for device in chosen):
        chosen = [device for device in chosen if device[1] != "c"]
    return chosen


def cell_of(words):
    return [word for word in words if "=" not in word][-1]


def rounded(value):
    return float(f"{value:.6g}")


def signature(device):
    return device[1], tuple(sorted((key, rounded(value)) for key, value in device[3].items()))


def netlists(bench, replaced=None):
    replaced = replaced or {}
    cells = library(replaced)
    stage_text = replaced.get("stage.sp", (ROOT / "spice" / "stage.sp").read_text())
    stage_body = parse(stage_text)[1]["stage"]["body"]
    bench_text = replaced.get(bench, (ROOT / "benches" / bench).read_text())
    top = parse(bench_text, deck=True)[0]
    return top, flatten(top, cells), stage_body, flatten(stage_body, cells)


def mismatches(bench, replaced=None):
    _, copies, _, stage = netlists(bench, replaced)
    found = []
    for copy, originals in COPIES[bench].items():
        wanted = Counter(signature(device) for path in originals for device in under(stage, path))
        if not wanted or Counter(signature(device) for device in under(copies, copy)) != wanted:
            found.append((copy, " ".join(originals)))
    return found


def lump_mismatches(bench, replaced=None):
    _, copies, _, stage = netlists(bench, replaced)

    def widths(devices):
        total = Counter()
        for _, cell, _, values in devices:
            total[cell, rounded(values["l"])] += values["w"]
        return {key: rounded(value) for key, value in total.items()}

    found = []
    for lumped, originals in LUMPS.get(bench, []):
        have = widths([device for path in lumped for device in under(copies, path)])
        want = widths([device for path in originals for device in under(stage, path)])
        if not want or have != want:
            found.append((" ".join(lumped), " ".join(originals)))
    return found


def unlisted(bench, replaced=None):
    top = netlists(bench, replaced)[0]
    listed = set(COPIES[bench]) | {path for lumped, _ in LUMPS.get(bench, []) for path in lumped}
    copies = []
    for words in top:
        is_copy = (words[0].startswith("cw_") or words[0].startswith("x")
                   and (cell_of(words) in COPY_CELLS or cell_of(words).startswith(KIT)))
        if is_copy and words[0] not in listed:
            copies.append(words[0])
    return copies


def uncovered(bench, wanted, replaced=None):
    _, _, stage_body, stage = netlists(bench, replaced)
    originals = [path for paths in COPIES[bench].values() for path in paths]
    originals += [path for _, paths in LUMPS.get(bench, []) for path in paths]
    return sorted(path for path in wanted(stage_body, stage)
                  if not any(path == original or path.startswith(original + ".")
                             for original in originals))


def switch_network(stage_body, stage):
    # every tgate, capacitor array, mdac and wire load placed at the stage's top level
    return {words[0] for words in stage_body
            if words[0].startswith("cw_") or words[0].startswith("x") and cell_of(words) in COPY_CELLS}


def gated_by(nets):
    def wanted(stage_body, stage):
        return {name for name, cell, nodes, _ in stage
                if cell.startswith(KIT) and "fet" in cell and nodes[1] in nets
                and not name.startswith(("xclkgen.", "xdecoder."))}
    return wanted


def positional(words):
    return [word for word in words[1:] if "=" not in word][:-1]


def miswired(bench, replaced=None):
    """mdac phase and select pins that are not on the net of their own name or
    on the decoder output of that name."""
    top = netlists(bench, replaced)[0]
    cells = library(replaced)
    placed = [words for words in top if words[0].startswith("x") and cell_of(words) == "mdac"]
    if len(placed) != 1:
        return [f"{len(placed)} mdac instances"]
    pins = dict(zip(cells["mdac"]["ports"], positional(placed[0])))
    decoded = {}
    for words in top:
        if words[0].startswith("x") and cell_of(words) == "decoder":
            for port, net in zip(cells["decoder"]["ports"], positional(words)):
                decoded.setdefault(port, set()).add(net)

    found = [pin for pin in MDAC_PHASES if pins.get(pin) != pin]
    found += [pin for pin in MDAC_SELECTS
              if pins.get(pin) != pin and pins.get(pin) not in decoded.get(pin, set())]
    found += [pin for pin, net in (("vdd", "vdd"), ("vss", "0")) if pins.get(pin) != net]
    return found


def network_sizes(replaced=None):
    """Fingers, total width and units of the stage's switch network, by model."""
    _, _, stage_body, stage = netlists("loop.sp", replaced)
    count, width = Counter(), Counter()
    for path in switch_network(stage_body, stage):
        for name, cell, nodes, values in under(stage, path):
            if cell.endswith("cap_mim_m3_1") and set(nodes) == {"vss"}:
                continue
            count[cell] += 1
            if "w" in values and "fet" in cell:
                width[cell, rounded(values["l"])] += values["w"]
    return count, {key: rounded(value) for key, value in width.items()}


def read(folder, name):
    return (ROOT / folder / name).read_text()


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bench", sorted(COPIES))
def test_copies_repeat_the_stage_devices(bench):
    assert mismatches(bench) == []
    assert lump_mismatches(bench) == []


@pytest.mark.parametrize("bench", sorted(COPIES))
def test_mdac_is_wired_as_in_the_stage(bench):
    assert miswired(bench) == []


@pytest.mark.parametrize("bench", sorted(COPIES))
def test_every_copy_is_listed(bench):
    assert unlisted(bench) == []


@pytest.mark.parametrize("bench", ["loop.sp", "noise.sp"])
def test_the_whole_switch_network_is_placed(bench):
    assert uncovered(bench, switch_network) == []


@pytest.mark.parametrize("bench", ["phases.sp", "decode.sp"])
def test_every_phase_load_is_placed(bench):
    assert uncovered(bench, gated_by(PHASE_NETS)) == []


def test_every_select_load_is_placed():
    assert uncovered("decode.sp", gated_by(SELECT_NETS)) == []


def test_the_network_has_its_full_count():
    # 4 sampling switches of 6 + 6 fingers, 10 others of 2 + 2, 40 units, 8 wire loads
    count, width = network_sizes()
    assert count == {"sky130_fd_pr__nfet_01v8_lvt": 44, "sky130_fd_pr__pfet_01v8_lvt": 44,
                     "sky130_fd_pr__cap_mim_m3_1": 40, "c": 8}
    assert width == {("sky130_fd_pr__nfet_01v8_lvt", 0.15): 4 * 12 + 10 * 4,
                     ("sky130_fd_pr__pfet_01v8_lvt", 0.35): 4 * 24 + 10 * 8}


# ------------------------------------------------------------------------------
# Slips that must be caught
# ------------------------------------------------------------------------------

def test_a_resized_mdac_finger_reaches_every_bench():
    mdac = read("spice", "mdac.sp")
    resized = re.sub(r"^(xs_tp_n_1 .* w=)2(\s)", r"\g<1>3\2", mdac, flags=re.M)
    assert resized != mdac
    for bench in sorted(COPIES):
        assert mismatches(bench, {"mdac.sp": resized}) == [], bench
    assert network_sizes({"mdac.sp": resized})[1][("sky130_fd_pr__nfet_01v8_lvt", 0.15)] == 89


def test_a_missing_mdac_finger_is_caught():
    mdac = read("spice", "mdac.sp")
    missing = "\n".join(line for line in mdac.splitlines() if not line.startswith("xd_z_p_2 "))
    assert missing != mdac
    count, width = network_sizes({"mdac.sp": missing})
    assert count["sky130_fd_pr__pfet_01v8_lvt"] == 43
    assert width[("sky130_fd_pr__pfet_01v8_lvt", 0.35)] == 172


def test_a_bench_without_mdac_is_caught():
    phases = read("benches", "phases.sp")
    missing = re.sub(r"^xmdac .*\n(\+.*\n)*", "", phases, flags=re.M)
    assert missing != phases
    assert mismatches("phases.sp", {"phases.sp": missing}) == [("xmdac", "xmdac")]
    assert miswired("phases.sp", {"phases.sp": missing}) == ["0 mdac instances"]


def test_swapped_mdac_phases_are_caught():
    loop = read("benches", "loop.sp")
    swapped = loop.replace("top_p top_n outp outn p1 p1b p1d p1db p2 p2b",
                           "top_p top_n outp outn p1d p1db p1 p1b p2 p2b")
    assert swapped != loop
    assert miswired("loop.sp", {"loop.sp": swapped}) == ["p1", "p1b", "p1d", "p1db"]


def test_swapped_mdac_selects_are_caught():
    decode = read("benches", "decode.sp")
    swapped = decode.replace("+ sel_p selb_p sel_n selb_n", "+ sel_n selb_n sel_p selb_p")
    assert swapped != decode
    assert miswired("decode.sp", {"decode.sp": swapped}) == ["sel_p", "sel_pb", "sel_n", "sel_nb"]


def test_a_finger_beside_mdac_is_caught():
    phases = read("benches", "phases.sp")
    added = phases.replace("* p1: CMFB sense side",
                           "xspare vmid p1d vmid 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15\n"
                           "* p1: CMFB sense side", 1)
    assert added != phases
    assert unlisted("phases.sp", {"phases.sp": added}) == ["xspare"]


def test_a_second_mdac_is_caught():
    noise = read("benches", "noise.sp")
    added = noise.replace("* stage wire loads", "xmdac2 vinp vinn vrefp vrefn vcmi top_p top_n outp outn "
                          "p1 p1b p1d p1db p2 p2b sel_p sel_pb sel_n sel_nb sel_z sel_zb vdd 0 mdac\n"
                          "* stage wire loads", 1)
    assert added != noise
    assert unlisted("noise.sp", {"noise.sp": added}) == ["xmdac2"]
    assert miswired("noise.sp", {"noise.sp": added}) == ["2 mdac instances"]


def test_a_resized_copy_is_caught():
    phases = read("benches", "phases.sp")
    resized = phases.replace("xcm1_2   vmid vmid p1 p1b vdd 0 tgate wn=0.42 wp=0.84",
                             "xcm1_2   vmid vmid p1 p1b vdd 0 tgate wn=0.42 wp=1.26")
    assert resized != phases
    assert mismatches("phases.sp", {"phases.sp": resized}) == [
        ("xcm1_2", "xcore.xcm.xs2n xcore.xcm.xs2p")]


def test_a_resized_cmfb_switch_is_caught():
    cmfb = read("spice", "sc_cmfb.sp")
    resized = cmfb.replace("xs6p  rpg  p2b  cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=0.84",
                           "xs6p  rpg  p2b  cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=1.68")
    assert resized != cmfb
    assert mismatches("phases.sp", {"sc_cmfb.sp": resized}) == [
        ("xcm2_2", "xcore.xcm.xs6n xcore.xcm.xs6p")]


def test_a_resized_precharge_device_is_caught():
    comparator = read("spice", "comparator.sp")
    resized = comparator.replace("xpre_dn    drain_n ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 ",
                                 "xpre_dn    drain_n ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 ")
    assert resized != comparator
    assert lump_mismatches("decode.sp", {"comparator.sp": resized}) == [
        ("xck_p1 xck_p2", " ".join(PRECHARGE))]


def test_a_changed_wire_load_is_caught():
    noise = read("benches", "noise.sp")
    changed = noise.replace("cw_voutn outn  0 15f", "cw_voutn outn  0 10f")
    assert changed != noise
    assert mismatches("noise.sp", {"noise.sp": changed}) == [("cw_voutn", "cw_voutn")]


def test_a_missing_copy_is_caught():
    decode = read("benches", "decode.sp")
    missing = "\n".join(line for line in decode.splitlines() if not line.startswith("xcm2_4 "))
    assert missing != decode
    assert mismatches("decode.sp", {"decode.sp": missing}) == [
        ("xcm2_4", "xcore.xcm.xs8n xcore.xcm.xs8p")]


def test_a_switch_added_to_the_stage_is_caught():
    stage = read("spice", "stage.sp")
    added = stage.replace("* Wire loads", "xs_new bot_sp vinp p1d p1db vdd vss tgate wn=12 wp=24\n\n"
                          "* Wire loads", 1)
    assert added != stage
    assert uncovered("loop.sp", switch_network, {"stage.sp": added}) == ["xs_new"]
    assert uncovered("phases.sp", gated_by(PHASE_NETS), {"stage.sp": added}) == [
        "xs_new.xn", "xs_new.xp"]


def test_an_unknown_original_fails():
    stage = read("spice", "stage.sp")
    renamed = stage.replace("xmdac ", "xdac ", 1)
    assert renamed != stage
    assert mismatches("loop.sp", {"stage.sp": renamed}) == [("xmdac", "xmdac")]
