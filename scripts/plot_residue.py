# ------------------------------------------------------------------------------
# plot_residue.py    Residue transfer and error plot from samples.csv
# ------------------------------------------------------------------------------

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

VREF = 0.8
LIMIT_MV = 2.0


def read_samples(path):
    valid, invalid = [], []
    with open(path, newline="") as file:
        for row in csv.DictReader(file):
            vin, vres = float(row["vin_v"]), float(row["vres_v"])
            if row["code"] == "x":
                invalid.append((vin, vres))
            else:
                valid.append((vin, int(row["code"]), vres, float(row["err_mv"])))
    if not valid:
        raise ValueError(f"{path}: no sample with a valid code")
    return valid, invalid


def ideal_transfer(steps=400):
    inputs = [-VREF + 2 * VREF * i / steps for i in range(steps + 1)]
    codes = [1 if vin > VREF / 4 else -1 if vin < -VREF / 4 else 0 for vin in inputs]
    return inputs, [2 * vin - code * VREF for vin, code in zip(inputs, codes)]


def plot(valid, invalid, path):
    figure, (transfer, error) = plt.subplots(1, 2, figsize=(8, 5), dpi=100)

    # transfer
    inputs, ideal = ideal_transfer()
    transfer.plot(inputs, ideal, color="0.6", linewidth=1, label="2 Vin - D Vref")
    transfer.plot([s[0] for s in valid], [s[2] for s in valid], ".", markersize=4, label="held residue")
    if invalid:
        transfer.plot([s[0] for s in invalid], [s[1] for s in invalid], "x", color="red",
                      label="invalid code")
    transfer.set_xlabel("Vin (V)")
    transfer.set_ylabel("residue (V)")
    transfer.legend(loc="upper left", fontsize=8)
    transfer.grid(alpha=0.3)

    # error after the constant offset
    for code, colour in ((-1, "tab:blue"), (0, "tab:green"), (1, "tab:orange")):
        segment = [s for s in valid if s[1] == code]
        error.plot([s[0] for s in segment], [s[3] for s in segment], ".", color=colour,
                   markersize=4, label=f"D = {code:+d}")
    for level in (-LIMIT_MV, LIMIT_MV):
        error.axhline(level, color="red", linestyle="--", linewidth=0.8)
    error.set_xlabel("Vin (V)")
    error.set_ylabel("error - offset (mV)")
    error.legend(loc="upper left", fontsize=8)
    error.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(path)


def main():
    if len(sys.argv) != 3:
        print("usage: plot_residue.py SAMPLES_CSV OUTPUT_PNG", file=sys.stderr)
        return 2
    try:
        valid, invalid = read_samples(sys.argv[1])
    except (OSError, KeyError, ValueError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    plot(valid, invalid, sys.argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main())
