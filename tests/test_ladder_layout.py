# ------------------------------------------------------------------------------
# test_ladder_layout.py    Drawn ladder units against the schematic's
# ------------------------------------------------------------------------------
# LVS does not compare resistor bodies, so the lengths and widths that
# layout/ladder.py draws are read from its table and held to spice/ladder.sp.

import ast
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "layout" / "ladder.py"
SCHEMATIC = ROOT / "spice" / "ladder.sp"

MODEL = "sky130_fd_pr__res_high_po"


class LadderError(Exception):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read(path):
    if not path.is_file():
        raise LadderError(f"{path} is missing")
    return path.read_text()


def layout_units(text):
    """Width and length in um of each unit in the layout's UNITS table."""
    for node in ast.parse(text).body:
        if isinstance(node, ast.Assign) and any(
                isinstance(target, ast.Name) and target.id == "UNITS" for target in node.targets):
            table = ast.literal_eval(node.value)
            break
    else:
        raise LadderError("layout/ladder.py has no UNITS table")
    units = {}
    for name, row in table.items():
        if len(row) != 5:
            raise LadderError(f"unit {name} has {len(row)} fields, not 5")
        _, width, length, _, _ = row
        if not isinstance(width, int) or not isinstance(length, int):
            raise LadderError(f"unit {name} has no width or length in nm")
        units[name.lower()] = (width / 1000.0, length / 1000.0)
    if not units:
        raise LadderError("the UNITS table is empty")
    return units


def schematic_units(text):
    """Width and length in um of each res_high_po in the ladder subcircuit."""
    body = re.search(r"^\.subckt\s+ladder\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if body is None:
        raise LadderError("spice/ladder.sp has no ladder subcircuit")
    units = {}
    for line in body.group(1).splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*") or MODEL not in words:
            continue
        sizes = dict(word.split("=", 1) for word in words if "=" in word)
        if "w" not in sizes or "l" not in sizes:
            raise LadderError(f"{words[0]} has no w or l")
        try:
            units[words[0].lower()] = (float(sizes["w"]), float(sizes["l"]))
        except ValueError as error:
            raise LadderError(f"{words[0]}: {error}") from None
    if not units:
        raise LadderError("spice/ladder.sp has no res_high_po")
    return units


def mismatches(drawn, schematic):
    found = [(name, "not drawn") for name in sorted(set(schematic) - set(drawn))]
    found += [(name, "not in the schematic") for name in sorted(set(drawn) - set(schematic))]
    for name in sorted(set(drawn) & set(schematic)):
        if any(abs(a - b) > 1e-6 for a, b in zip(drawn[name], schematic[name])):
            found.append((name, f"drawn {drawn[name]}, schematic {schematic[name]}"))
    return found


# ------------------------------------------------------------------------------
# Tests on the committed files
# ------------------------------------------------------------------------------

def test_drawn_units_match_the_schematic():
    drawn = layout_units(read(LAYOUT))
    schematic = schematic_units(read(SCHEMATIC))
    assert mismatches(drawn, schematic) == []
    assert len(drawn) == 10


def test_every_unit_has_one_width_and_one_length():
    drawn = layout_units(read(LAYOUT))
    assert set(drawn.values()) == {(1.41, 11.5)}


# ------------------------------------------------------------------------------
# Tests of the checker
# ------------------------------------------------------------------------------

def test_a_longer_drawn_unit_is_caught():
    text = read(LAYOUT).replace('"xr5":    (5,     1410,  11500,', '"xr5":    (5,     1410,  11700,')
    assert text != read(LAYOUT)
    found = mismatches(layout_units(text), schematic_units(read(SCHEMATIC)))
    assert [name for name, _ in found] == ["xr5"]


def test_a_narrower_schematic_unit_is_caught():
    original = "xr7  lower_2       lower_1       vss sky130_fd_pr__res_high_po w=1.41"
    text = read(SCHEMATIC).replace(original, original.replace("w=1.41", "w=0.69"))
    assert text != read(SCHEMATIC)
    found = mismatches(layout_units(read(LAYOUT)), schematic_units(text))
    assert [name for name, _ in found] == ["xr7"]


def test_a_unit_left_out_of_the_layout_is_caught():
    text = "\n".join(line for line in read(LAYOUT).splitlines() if '"xrd_e":' not in line)
    found = mismatches(layout_units(text), schematic_units(read(SCHEMATIC)))
    assert found == [("xrd_e", "not drawn")]


def test_a_unit_without_length_fails():
    text = re.sub(r"(xr3 .*) l=11\.5", r"\1", read(SCHEMATIC))
    assert text != read(SCHEMATIC)
    with pytest.raises(LadderError):
        schematic_units(text)


def test_a_layout_without_its_table_fails():
    text = read(LAYOUT).replace("UNITS = {", "BLOCKS = {")
    with pytest.raises(LadderError):
        layout_units(text)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(LadderError):
        read(tmp_path / "ladder.py")
