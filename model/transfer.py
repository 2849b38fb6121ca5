# ------------------------------------------------------------------------------
# transfer.py    Model transfer over a fine ramp and DNL estimate
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import icarus
import parameters
from parameters import MeasurementError

FULL_SCALE = 0.8           # differential input range is +-FULL_SCALE
BITS = 10
LSB = 2 * FULL_SCALE / 2 ** BITS
TCLK = 100e-9


# ------------------------------------------------------------------------------
# Converter estimate
# ------------------------------------------------------------------------------
# An ideal back end quantises the residue and ideal digital correction adds
# D Vref, so the converter reads (D Vref + vres) / 2 of the input. Within one
# code D the model's residue is monotonic, so each code edge of the converter
# is found by interpolation inside each segment, and a code's width is the sum
# of its pieces over the segments.

def reconstructed(levels, codes, residues, vref):
    return (np.asarray(codes) * vref + np.asarray(residues)) / 2


def segments(levels, codes):
    found, start = [], 0
    for k in range(1, len(levels) + 1):
        if k == len(levels) or codes[k] != codes[start]:
            found.append((start, k))
            start = k
    return found


def code_widths(levels, codes, estimate):
    levels, estimate = np.asarray(levels, float), np.asarray(estimate, float)
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError("transfer: the input levels must rise")
    edges = -FULL_SCALE + LSB * np.arange(1, 2 ** BITS)
    widths = np.zeros(2 ** BITS)

    pieces = segments(levels, codes)
    for n, (start, stop) in enumerate(pieces):
        x, y = levels[start:stop], estimate[start:stop]
        if x.size < 2:
            raise MeasurementError("transfer: a code segment holds fewer than two levels")
        if np.any(np.diff(y) <= 0):
            raise MeasurementError("transfer: the residue is not monotonic within a code")

        # Each segment reaches half way to its neighbours, where the decision lies.
        low = x[0] if n == 0 else (x[0] + levels[start - 1]) / 2
        high = x[-1] if n == len(pieces) - 1 else (x[-1] + levels[stop]) / 2
        y_low = y[0] + (low - x[0]) * (y[1] - y[0]) / (x[1] - x[0])
        y_high = y[-1] + (high - x[-1]) * (y[-1] - y[-2]) / (x[-1] - x[-2])
        x = np.concatenate(([low], x, [high]))
        y = np.concatenate(([y_low], y, [y_high]))

        crossing = np.interp(edges, y, x, left=x[0], right=x[-1])
        bounds = np.concatenate(([x[0]], crossing, [x[-1]]))
        widths += np.maximum(np.diff(bounds), 0.0)
    return widths


def decision_steps(levels, codes, estimate):
    """Jump of the converter's reading at each change of D, in LSB.

    A jump falls on one code or is shared by two, so it bounds the DNL there.
    """
    levels, estimate = np.asarray(levels, float), np.asarray(estimate, float)
    steps = []
    pieces = segments(levels, codes)
    for (start, stop), (after, _) in zip(pieces, pieces[1:]):
        middle = (levels[stop - 1] + levels[after]) / 2
        below = estimate[stop - 1] + (middle - levels[stop - 1]) * (
            estimate[stop - 1] - estimate[stop - 2]) / (levels[stop - 1] - levels[stop - 2])
        above = estimate[after] + (middle - levels[after]) * (
            estimate[after + 1] - estimate[after]) / (levels[after + 1] - levels[after])
        steps.append((above - below) / LSB)
    return steps


def dnl(widths):
    """DNL of the inner codes in LSB; the two end codes are open."""
    return widths[1:-1] / LSB - 1.0


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def sweep(path, points, folder):
    corner, values = parameters.read_parameters(path)
    levels = list(np.linspace(-FULL_SCALE, FULL_SCALE, points))
    rows = icarus.run_model(folder, levels, values, TCLK)
    codes = [row["own_code"] for row in rows]
    residues = np.array([row["vres"] for row in rows])
    ideal = 2 * np.array(levels) - np.array(codes) * values["VREF"]
    estimate = reconstructed(levels, codes, residues, values["VREF"])
    widths = code_widths(levels, codes, estimate)
    return {"corner": corner or Path(path).parent.name, "levels": np.array(levels),
            "codes": np.array(codes), "residues": residues, "error": residues - ideal,
            "dnl": dnl(widths), "steps": decision_steps(levels, codes, estimate)}


def plot(results, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (transfer, error, linearity) = plt.subplots(1, 3, figsize=(10, 3.4), dpi=80)
    for result in results:
        label = result["corner"]
        transfer.plot(result["levels"], result["residues"], linewidth=1, label=label)
        offset = (result["error"].max() + result["error"].min()) / 2
        error.plot(result["levels"], 1e3 * (result["error"] - offset), linewidth=1, label=label)
        codes = np.arange(1, 2 ** BITS - 1)
        linearity.plot(codes, result["dnl"], linewidth=0.8, label=label)

    transfer.set_xlabel("Vin (V)")
    transfer.set_ylabel("residue (V)")
    error.set_xlabel("Vin (V)")
    error.set_ylabel("residue error - offset (mV)")
    linearity.set_xlabel("output code")
    linearity.set_ylabel("DNL (LSB)")
    for axes in (transfer, error, linearity):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7, loc="best")
    figure.suptitle("Stage model over a fine ramp, with an ideal back end", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def main(arguments=None):
    options = argparse.ArgumentParser(description="Model transfer and DNL")
    options.add_argument("parameters", nargs="+", help="parameters.json of a model bench run")
    options.add_argument("--points", type=int, default=16384)
    options.add_argument("--plot", help="PNG to write")
    options.add_argument("--work", default="build/model/transfer")
    options = options.parse_args(arguments)
    if options.points < 4096:
        print("transfer: at least 4096 points are needed", file=sys.stderr)
        return 2

    try:
        results = [sweep(path, options.points, Path(options.work) / f"run{n}")
                   for n, path in enumerate(options.parameters)]
    except MeasurementError as problem:
        print(f"transfer: {problem}", file=sys.stderr)
        return 1

    for result in results:
        worst = result["dnl"][np.argmax(np.abs(result["dnl"]))]
        step = max(result["steps"], key=abs)
        print(f"{result['corner']}: dnl_max_lsb = {result['dnl'].max():.4f}  "
              f"dnl_min_lsb = {result['dnl'].min():.4f}  worst = {worst:+.4f}  "
              f"decision_step_lsb = {step:+.4f}  points = {options.points}")
    if options.plot:
        plot(results, options.plot)
        print(f"plot: {options.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
