# ------------------------------------------------------------------------------
# test_comp_bench.py    Comparator testbench figures, tolerance and rows
# ------------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "comp.sp"
CONFIG = ROOT / "signoff" / "liftresidue.toml"
LIMITS = ROOT / "signoff" / "liftresidue.limits.toml"

WITHHELD = ("thr_err_mv", "flip_od_mv", "t_dec_ns")
KICK = ("kick_diff_mv", "kick_cm_mv", "kick_diff_fc", "kick_cm_fc",
        "kick_diff_left_mv", "kick_cm_left_mv")

# ------------------------------------------------------------------------------
# Deck reading
# ------------------------------------------------------------------------------


def deck_lines():
    return DECK.read_text().splitlines()


def netlist_lines():
    lines = deck_lines()
    return lines[1:lines.index(".control")]


def printed_figures():
    return set(re.findall(r'^\s*echo "(\w+) = ', DECK.read_text(), re.MULTILINE))


def comp_rows():
    rows = []
    for path in (CONFIG, LIMITS):
        rows += [row for row in tomllib.loads(path.read_text()).get("spec", [])
                 if row["figure"].startswith("comp.")]
    return rows


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------


def test_every_comp_row_reads_a_printed_figure():
    rows = comp_rows()
    assert rows
    for row in rows:
        assert row["figure"].split(".", 1)[1] in printed_figures(), row["name"]


def test_kickback_figures_are_printed():
    assert set(KICK) <= printed_figures()


def test_overdrive_of_the_timed_run_is_no_longer_printed():
    assert "t_dec_overdrive_mv" not in printed_figures()


@pytest.mark.parametrize("figure", WITHHELD)
def test_each_figure_has_a_withheld_message(figure):
    assert re.search(rf'echo "comp: {figure} withheld because [^"]+"', DECK.read_text())


def test_tolerance_is_tight_enough_for_the_flip_search():
    # At ngspice's default reltol a threshold moves with the previous
    # decision, by 1.4 mV on sample 18 at tt.
    options = [line for line in netlist_lines() if line.lower().startswith(".option")]
    values = [float(match) for line in options
              for match in re.findall(r"reltol\s*=\s*([0-9.eE+-]+)", line, re.IGNORECASE)]
    assert values and max(values) <= 1e-5


def test_flip_and_decision_rows():
    rows = {row["name"]: row for row in comp_rows()}
    flip, decision = rows["comparator_flip"], rows["comparator_decision"]
    assert (flip["figure"], flip["max"], flip["unit"]) == ("comp.flip_od_mv", 1, "mV")
    assert (decision["figure"], decision["max"], decision["unit"]) == ("comp.t_dec_ns", 1, "ns")
    threshold = rows["comparator_threshold"]
    for row in (flip, decision):
        assert row["samples"] == threshold["samples"] == 30
        assert row["corners"] == ["tt"] and row["reason"]


def test_flip_is_tried_from_1_mv_down_and_then_up():
    loops = [line.split()[2:] for line in deck_lines() if line.startswith("foreach od ")]
    assert loops == [["1", "0.5", "2", "4", "8"]]
