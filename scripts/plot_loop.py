# ------------------------------------------------------------------------------
# plot_loop.py    Loop gain plot from one loop bench run
# ------------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

LOOPS = (
    ("loop_diff.dat", "pm_deg", "differential, p2", "tab:blue", 1.6),
    ("loop_cm_p2.dat", "cm_pm_p2_deg", "common mode, p2", "tab:orange", 1.0),
    ("loop_cm_p1.dat", "cm_pm_p1_deg", "common mode, p1", "tab:green", 1.0),
)


def read_loop(path):
    frequency, magnitude, phase = [], [], []
    with open(path) as file:
        for number, line in enumerate(file, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number") from None
            if len(values) != 4 or values[0] != values[2]:
                raise ValueError(f"{path}:{number}: expected frequency, magnitude, frequency, phase")
            if not all(math.isfinite(value) for value in values) or values[0] <= 0 or values[1] <= 0:
                raise ValueError(f"{path}:{number}: value out of range")
            frequency.append(values[0])
            magnitude.append(values[1])
            phase.append(values[3])
    if len(frequency) < 10:
        raise ValueError(f"{path}: too few points")
    if any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise ValueError(f"{path}: frequency does not rise")
    return frequency, magnitude, phase


def interpolate(frequency, values, target):
    for i in range(1, len(frequency)):
        if frequency[i] >= target:
            span = math.log(frequency[i] / frequency[i - 1])
            weight = math.log(target / frequency[i - 1]) / span
            return values[i - 1] + weight * (values[i] - values[i - 1])
    return values[-1]


def last_unity(frequency, magnitude):
    crossing = None
    for i in range(1, len(frequency)):
        if magnitude[i - 1] >= 1 > magnitude[i]:
            weight = math.log(magnitude[i - 1]) / math.log(magnitude[i - 1] / magnitude[i])
            crossing = frequency[i - 1] * (frequency[i] / frequency[i - 1]) ** weight
    return crossing


def wrap_phase(frequency, magnitude, phase):
    # The bench-only DC paths turn the phase below about 10 kHz, so the phase is
    # referred to its value a decade below the crossing, as the bench does.
    crossing = last_unity(frequency, magnitude)
    if crossing is None:
        return phase
    reference = interpolate(frequency, phase, crossing / 10)
    shift = -360 * math.ceil((reference - 180) / 360)
    return [value + shift for value in phase]


def read_margins(log_path):
    margins = {}
    pattern = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")
    for line in Path(log_path).read_text().splitlines():
        match = pattern.match(line)
        if match:
            margins[match.group(1)] = float(match.group(2))
    return margins


def plot(run_folder, output):
    margins = read_margins(run_folder / "run.log")
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6, 5), dpi=90, sharex=True)

    for file_name, margin_name, label, colour, width in LOOPS:
        frequency, magnitude, phase = read_loop(run_folder / file_name)
        phase = wrap_phase(frequency, magnitude, phase)
        if margin_name in margins:
            label = f"{label}, PM {margins[margin_name]:.1f} deg"
        else:
            label = f"{label}, no valid crossing"
        gain_axis.semilogx(frequency, [20 * math.log10(m) for m in magnitude],
                           color=colour, linewidth=width, label=label)
        phase_axis.semilogx(frequency, phase, color=colour, linewidth=width)

    gain_axis.axhline(0, color="0.4", linewidth=0.8)
    gain_axis.set_ylabel("|T| (dB)")
    gain_axis.legend(loc="lower left", fontsize=8)
    gain_axis.grid(alpha=0.3, which="both")

    phase_axis.axhline(-180, color="red", linestyle="--", linewidth=0.8)
    phase_axis.set_ylabel("phase of T (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.set_ylim(-270, 45)
    phase_axis.set_yticks(range(-270, 46, 45))
    phase_axis.grid(alpha=0.3, which="both")

    figure.tight_layout()
    figure.savefig(output)


def main():
    if len(sys.argv) != 3:
        print("usage: plot_loop.py RUN_FOLDER OUTPUT_PNG", file=sys.stderr)
        return 2
    try:
        plot(Path(sys.argv[1]), sys.argv[2])
    except (OSError, ValueError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
