# ------------------------------------------------------------------------------
# test_pair_caps.py    Tests of the matched-pair capacitance script
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "pair_caps.py"

sys.path.insert(0, str(ROOT / "scripts"))
import pair_caps  # noqa: E402

# y1 carries 4.0 fF in all, y2 3.5 fF, and the difference is all to vss
NETLIST = """* ota_core, extracted by Magic
.subckt ota_core inp inn outp outn vss
X0 xota_y1 vbpc outn vss sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
C0 xota_y1 outn 2f
C1 outp xota_y2 2e-15
C2 xota_y1 vss 1.5e-15
C3 vss xota_y2
+ 1.0e-15
C4 xota_y1 xota_y2 0.5fF
C5 outp outn 3e-15
C6 outn outn 9e-15
.ends ota_core
"""


def swapped(text):
    """The same netlist with the two nodes of every capacitor exchanged."""
    lines = text.replace("\n+ ", " ").splitlines()
    out = []
    for line in lines:
        words = line.split()
        if words and words[0].startswith("C"):
            words[1], words[2] = words[2], words[1]
        out.append(" ".join(words))
    return "\n".join(out) + "\n"


def write(tmp_path, text, name="core.spice"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text", [NETLIST, swapped(NETLIST)], ids=["as-drawn", "swapped"])
def test_totals_in_either_node_order(tmp_path, text):
    table = pair_caps.read(write(tmp_path, text))
    y1y2, outs = pair_caps.compare(table, ["y1/y2", "outp/outn"])
    assert y1y2["a"] == pytest.approx(4.0)
    assert y1y2["b"] == pytest.approx(3.5)
    assert y1y2["difference"] == pytest.approx(0.5)
    assert y1y2["worst_net"] == "vss"
    assert y1y2["worst"] == pytest.approx(0.5)

    # y1 couples to outn as y2 does to outp, so the mirrored pair is alike
    assert y1y2["watched"]["outn"] == pytest.approx((2.0, 2.0))
    assert y1y2["watched"]["outp"] == pytest.approx((0.0, 0.0))

    # a capacitor from a net to itself is left out
    assert outs["a"] == pytest.approx(2.0 + 3.0)
    assert outs["b"] == pytest.approx(2.0 + 3.0)


def test_pair_order_flips_the_sign(tmp_path):
    table = pair_caps.read(write(tmp_path, NETLIST))
    forward, = pair_caps.compare(table, ["y1/y2"])
    backward, = pair_caps.compare(table, ["y2/y1"])
    assert backward["a"] == pytest.approx(forward["b"])
    assert backward["difference"] == pytest.approx(-forward["difference"])
    assert backward["worst"] == pytest.approx(-forward["worst"])


def test_limit_sets_the_exit_code(tmp_path, capsys):
    path = write(tmp_path, NETLIST)
    assert pair_caps.main([path, "--pairs", "y1/y2", "--limit", "0.3"]) == 1
    assert "over limit" in capsys.readouterr().out
    assert pair_caps.main([path, "--pairs", "y1/y2", "--limit", "0.6"]) == 0


def test_command_line(tmp_path):
    path = write(tmp_path, NETLIST)
    done = subprocess.run([sys.executable, str(SCRIPT), path, "--pairs", "y1/y2", "outp/outn"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    row = next(line for line in done.stdout.splitlines() if line.startswith("y1/y2"))
    assert row.split()[1:4] == ["4.000", "3.500", "0.500"]


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

BROKEN = {
    "garbled value": NETLIST.replace("0.5fF", "0.5xF"),
    "missing value": NETLIST.replace("C5 outp outn 3e-15", "C5 outp outn"),
    "negative value": NETLIST.replace("3e-15", "-3e-15"),
    "unclosed subcircuit": NETLIST.replace(".ends ota_core\n", ""),
    "no capacitors": "\n".join(line for line in NETLIST.splitlines()
                               if not line.startswith(("C", "+"))) + "\n",
    "truncated": NETLIST[:NETLIST.index("C2")],
}


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_broken_netlist_fails(tmp_path, capsys, name):
    path = write(tmp_path, BROKEN[name])
    assert pair_caps.main([path, "--pairs", "y1/y2"]) != 0
    assert "pair_caps:" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert pair_caps.main([str(tmp_path / "absent.spice")]) != 0
    assert "pair_caps:" in capsys.readouterr().err


def test_unknown_net_fails(tmp_path, capsys):
    path = write(tmp_path, NETLIST)
    assert pair_caps.main([path, "--pairs", "x1/x2"]) != 0
    assert "x1" in capsys.readouterr().err


def test_malformed_pair_fails(tmp_path):
    path = write(tmp_path, NETLIST)
    assert pair_caps.main([path, "--pairs", "y1"]) != 0
    assert pair_caps.main([path, "--pairs", "y1/"]) != 0
