# ------------------------------------------------------------------------------
# plot_wake.py    Residue error against period after power-down
# ------------------------------------------------------------------------------

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

LIMIT_MV = 2.0
WAKE_LIMIT_PERIODS = 20


def read_errors(path):
    valid, invalid = [], []
    with open(path, newline="") as file:
        for row in csv.DictReader(file):
            period = int(row["period"])
            if row["code"] == "x":
                invalid.append(period)
            else:
                valid.append((period, int(row["code"]), float(row["err_mv"])))
    if not valid:
        raise ValueError(f"{path}: no sample with a valid code")
    return valid, invalid


def plot(valid, invalid, path):
    figure, (whole, close) = plt.subplots(1, 2, figsize=(8, 4), dpi=100)

    for axes in (whole, close):
        for code, colour in ((-1, "tab:blue"), (0, "tab:green"), (1, "tab:orange")):
            points = [s for s in valid if s[1] == code]
            if points:
                axes.plot([s[0] for s in points], [s[2] for s in points], ".", color=colour,
                          markersize=5, label=f"D = {code:+d}")
        for period in invalid:
            axes.axvline(period, color="red", linewidth=0.6)
        axes.axvline(WAKE_LIMIT_PERIODS, color="0.5", linestyle=":", linewidth=0.8)
        axes.set_xlabel("period after pd falls")
        axes.grid(alpha=0.3)

    # every period, then the band around the limit
    whole.plot([s[0] for s in valid], [s[2] for s in valid], color="0.7", linewidth=0.6, zorder=0)
    whole.set_ylabel("error - settled offset (mV)")
    whole.set_title("every period", fontsize=9)
    whole.legend(loc="upper right", fontsize=8)
    for level in (-LIMIT_MV, LIMIT_MV):
        close.axhline(level, color="red", linestyle="--", linewidth=0.8)
    close.set_ylim(-4 * LIMIT_MV, 4 * LIMIT_MV)
    close.set_title(f"within {4 * LIMIT_MV:g} mV, limit dashed", fontsize=9)

    figure.tight_layout()
    figure.savefig(path)


def main():
    if len(sys.argv) != 3:
        print("usage: plot_wake.py WAKE_CSV OUTPUT_PNG", file=sys.stderr)
        return 2
    try:
        valid, invalid = read_errors(sys.argv[1])
    except (OSError, KeyError, ValueError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    plot(valid, invalid, sys.argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main())
