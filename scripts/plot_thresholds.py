# ------------------------------------------------------------------------------
# plot_thresholds.py    Comparator thresholds over the mismatch samples
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

FIGURES = ("thr_hi_mv", "thr_lo_mv", "flip_od_mv", "t_dec_ns")
LIMIT_MV = 50.0
FOLDER = re.compile(r"^tt_sample_(\d+)$")
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class InputError(Exception):
    pass


def read_sample(log):
    found = {}
    for line in log.read_text().splitlines():
        match = LINE.match(line)
        if match and match.group(1) in FIGURES:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise InputError(f"{log}: {match.group(1)} is not a number ({match.group(2)})")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise InputError(f"{log}: no {', '.join(missing)}")
    return found


def read_runs(folder, count):
    if not Path(folder).is_dir():
        raise InputError(f"{folder}: no such folder")
    samples = {}
    for path in Path(folder).iterdir():
        match = FOLDER.match(path.name)
        if match:
            log = path / "run.log"
            if not log.is_file():
                raise InputError(f"{path}: no run.log")
            samples[int(match.group(1))] = read_sample(log)
    if sorted(samples) != list(range(1, count + 1)):
        raise InputError(f"{folder}: samples {sorted(samples)}, expected 1 to {count}")
    return samples


# ------------------------------------------------------------------------------
# Table and plot
# ------------------------------------------------------------------------------

def errors(sample):
    return sample["thr_hi_mv"] - 200.0, sample["thr_lo_mv"] + 200.0


def table(samples):
    print(f"{'sample':>6} {'hi err mV':>10} {'lo err mV':>10} {'flip mV':>8} {'t_dec ns':>9}")
    for number, sample in sorted(samples.items()):
        hi, lo = errors(sample)
        print(f"{number:>6} {hi:>10.2f} {lo:>10.2f} {sample['flip_od_mv']:>8g} "
              f"{sample['t_dec_ns']:>9.3f}")


def rst_table(samples):
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    header = ("Sample", "Hi error (mV)", "Lo error (mV)", "Flip (mV)", "Decision (ns)")
    print("   * - " + "\n     - ".join(header))
    for number, sample in sorted(samples.items()):
        hi, lo = errors(sample)
        cells = (f"{number}", f"{hi:+.2f}", f"{lo:+.2f}", f"{sample['flip_od_mv']:g}",
                 f"{sample['t_dec_ns']:.3f}")
        print("   * - " + "\n     - ".join(cells))


def plot(samples, path):
    hi = [errors(s)[0] for s in samples.values()]
    lo = [errors(s)[1] for s in samples.values()]
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    bins = [edge * 2.5 for edge in range(-12, 13)]
    axes.hist([hi, lo], bins=bins, label=["hi, from +200 mV", "lo, from -200 mV"],
              color=["tab:orange", "tab:blue"])
    axes.set_xlabel("threshold error (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"{len(samples)} fixed-seed samples at tt, limit ±{LIMIT_MV:g} mV", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    arguments = sys.argv[1:]
    rst = "--rst" in arguments
    if rst:
        arguments.remove("--rst")
    if len(arguments) != 3:
        sys.exit("usage: plot_thresholds.py [--rst] RUNS_FOLDER SAMPLES OUTPUT.png")
    try:
        samples = read_runs(arguments[0], int(arguments[1]))
    except InputError as error:
        sys.exit(f"plot_thresholds: {error}")
    if rst:
        rst_table(samples)
    else:
        table(samples)
    plot(samples, arguments[2])


if __name__ == "__main__":
    main()
