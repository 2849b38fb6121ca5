# ------------------------------------------------------------------------------
# test_plot_thresholds.py    Tests of the comparator threshold plot
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "plot_thresholds.py"
sys.path.insert(0, str(ROOT / "scripts"))
import plot_thresholds  # noqa: E402

LOG = """Note: Compatibility modes selected: hs a
thr_hi_mv = {hi}
thr_lo_mv = {lo}
ilad_ua = 34.0
flip_od_mv = 0.5
t_dec_ns = 0.805
thr_err_mv = 7.3
"""


def runs(tmp_path, count, skip=None, text=LOG):
    for number in range(1, count + 1):
        if number == skip:
            continue
        folder = tmp_path / f"tt_sample_{number}"
        folder.mkdir()
        (folder / "run.log").write_text(text.format(hi=190 + number, lo=-195 - number))
    return tmp_path


def test_reads_every_sample(tmp_path):
    samples = plot_thresholds.read_runs(runs(tmp_path, 3), 3)
    assert sorted(samples) == [1, 2, 3]
    assert plot_thresholds.errors(samples[2]) == pytest.approx((-8.0, 3.0))


def test_missing_sample_fails(tmp_path):
    with pytest.raises(plot_thresholds.InputError):
        plot_thresholds.read_runs(runs(tmp_path, 3, skip=2), 3)


def test_withheld_figure_fails(tmp_path):
    text = LOG.replace("t_dec_ns = 0.805\n", "comp: t_dec_ns withheld\n")
    with pytest.raises(plot_thresholds.InputError):
        plot_thresholds.read_runs(runs(tmp_path, 2, text=text), 2)


def test_script_writes_plot(tmp_path):
    out = tmp_path / "thresholds.png"
    result = subprocess.run([sys.executable, str(SCRIPT), str(runs(tmp_path, 4)), "4", str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert out.stat().st_size > 1000
    assert "flip mV" in result.stdout


def test_script_fails_on_missing_folder(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none"), "4",
                             str(tmp_path / "x.png")], capture_output=True, text=True)
    assert result.returncode != 0


def test_script_prints_rst_table(tmp_path):
    out = tmp_path / "thresholds.png"
    result = subprocess.run([sys.executable, str(SCRIPT), "--rst", str(runs(tmp_path, 2)), "2",
                             str(out)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith(".. list-table::")
    assert "   * - 2\n     - -8.00\n     - +3.00\n     - 0.5\n     - 0.805" in result.stdout
