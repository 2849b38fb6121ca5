# ------------------------------------------------------------------------------
# test_mismatch_spread.py    Tests of the mismatch spread script
# ------------------------------------------------------------------------------

import statistics
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "mismatch_spread.py"

sys.path.insert(0, str(ROOT / "scripts"))
import mismatch_spread  # noqa: E402


POST = """residue_err_mv = {residue}
offset_mv = -0.0500
bad_samples = 0
samples = 73
out_cm_mv = {common}
voutp_min_v = 0.500000
"""


def write_runs(tmp_path, samples):
    """samples: (corner, n, residue, common), with a nominal run beside them"""
    bench = tmp_path / "runs" / "spec" / "ramp"
    for corner, text in (("ss_hot", POST.format(residue=0.51, common=905.0)),
                         ("ss_hot_tclk_5e-08", POST.format(residue=0.62, common=906.0))):
        (bench / corner).mkdir(parents=True)
        (bench / corner / "post.log").write_text(text)
    for corner, n, residue, common in samples:
        run = bench / f"{corner}_sample_{n}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(POST.format(residue=residue, common=common))
    return tmp_path / "runs"


def run(folder, corners="ss_hot,ff_hot", samples=3):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), "--corners", corners,
                           "--samples", str(samples)], capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_known_spread(tmp_path):
    folder = write_runs(tmp_path, [("ss_hot", 1, 0.30, 900.0), ("ss_hot", 2, 0.50, 910.0),
                                   ("ss_hot", 3, 0.40, 920.0), ("ff_hot", 1, 0.61, 880.0),
                                   ("ff_hot", 2, 0.62, 884.0), ("ff_hot", 3, 0.63, 888.0)])
    runs = mismatch_spread.read_runs(folder)
    result = mismatch_spread.summary(runs, ["ss_hot", "ff_hot"], 3)

    hot = result["ss_hot"]
    assert hot["worst_sample"] == 2
    assert hot["worst_residue"] == pytest.approx(0.50)
    assert hot["out_cm"]["min"] == pytest.approx(900.0)
    assert hot["out_cm"]["max"] == pytest.approx(920.0)
    assert hot["out_cm"]["mean"] == pytest.approx(910.0)
    assert hot["out_cm"]["std"] == pytest.approx(10.0)
    assert result["ff_hot"]["out_cm"]["std"] == pytest.approx(statistics.stdev([880, 884, 888]))

    printed = run(folder)
    assert printed.returncode == 0, printed.stderr
    assert "| ss_hot | 0.5000 mV (2) | 900.00 | 920.00 | 910.00 | 10.00 |" in printed.stdout
    assert "| ff_hot | 3 | 0.6300 | 888.00 |" in printed.stdout


# ------------------------------------------------------------------------------
# Worst sample in either order
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("residues, worst", [((0.2, 0.9), 2), ((0.9, 0.2), 1)])
def test_worst_in_either_order(tmp_path, residues, worst):
    folder = write_runs(tmp_path, [("ss_hot", n + 1, value, 900.0 + n)
                                   for n, value in enumerate(residues)])
    runs = mismatch_spread.read_runs(folder)
    result = mismatch_spread.summary(runs, ["ss_hot"], 2)
    assert result["ss_hot"]["worst_sample"] == worst
    assert result["ss_hot"]["worst_residue"] == pytest.approx(0.9)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_figure_fails(tmp_path):
    folder = write_runs(tmp_path, [("ss_hot", 1, 0.3, 900.0), ("ss_hot", 2, 0.4, 901.0),
                                   ("ss_hot", 3, 0.5, 902.0)])
    post = folder / "spec" / "ramp" / "ss_hot_sample_2" / "post.log"
    post.write_text("residue_err_mv = 0.4000\n")
    result = run(folder, corners="ss_hot")
    assert result.returncode == 1
    assert "no out_cm_mv" in result.stderr


def test_garbled_number_fails(tmp_path):
    folder = write_runs(tmp_path, [("ss_hot", 1, 0.3, 900.0), ("ss_hot", 2, 0.4, "9o1.0"),
                                   ("ss_hot", 3, 0.5, 902.0)])
    result = run(folder, corners="ss_hot")
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_nan_fails(tmp_path):
    folder = write_runs(tmp_path, [("ss_hot", 1, "nan", 900.0), ("ss_hot", 2, 0.4, 901.0),
                                   ("ss_hot", 3, 0.5, 902.0)])
    assert run(folder, corners="ss_hot").returncode == 1


def test_missing_sample_fails(tmp_path):
    folder = write_runs(tmp_path, [("ss_hot", 1, 0.3, 900.0), ("ss_hot", 2, 0.4, 901.0),
                                   ("ss_hot", 3, 0.5, 902.0), ("ff_hot", 1, 0.6, 880.0)])
    result = run(folder)
    assert result.returncode == 1
    assert "ff_hot: samples [1] found, 1 to 3 expected" in result.stderr


def test_missing_post_log_fails(tmp_path):
    folder = write_runs(tmp_path, [("ss_hot", 1, 0.3, 900.0), ("ss_hot", 2, 0.4, 901.0),
                                   ("ss_hot", 3, 0.5, 902.0)])
    (folder / "spec" / "ramp" / "ss_hot_sample_3" / "post.log").unlink()
    assert run(folder, corners="ss_hot").returncode == 1


def test_missing_folder_fails(tmp_path):
    assert run(tmp_path / "absent").returncode == 1


# ------------------------------------------------------------------------------
# Folders under --at
# ------------------------------------------------------------------------------

def test_condition_in_folder_name(tmp_path):
    bench = tmp_path / "runs" / "spec" / "ramp"
    figures = [("ss_hot", 1, 0.30, 900.0), ("ss_hot", 2, 0.50, 910.0),
               ("ss_cold_rclow", 1, 0.90, 930.0), ("ss_cold_rclow", 2, 0.80, 940.0)]
    for corner, n, residue, common in figures:
        run = bench / f"{corner}_tclk_1e-07_sample_{n}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(POST.format(residue=residue, common=common))
    runs = mismatch_spread.read_runs(tmp_path / "runs")
    assert sorted(runs) == ["ss_cold_rclow", "ss_hot"]
    result = mismatch_spread.summary(runs, ["ss_hot", "ss_cold_rclow"], 2)
    assert result["ss_hot"]["worst_residue"] == pytest.approx(0.50)
    assert result["ss_cold_rclow"]["worst_sample"] == 1
    assert result["ss_cold_rclow"]["out_cm"]["mean"] == pytest.approx(935.0)
