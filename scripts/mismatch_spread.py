#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mismatch_spread.py    Residue and output common mode over mismatch samples
# ------------------------------------------------------------------------------

import argparse
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from residue import InputError, parse_number  # noqa: E402

FIGURES = ("residue_err_mv", "out_cm_mv")

# signoff sim keeps each mismatch run in spec/ramp/CORNER_sample_N, or
# CORNER_NAME_VALUE_sample_N under --at, where the residue script's figures are
# in post.log as "name = value". A condition's value starts with a digit, which
# keeps a corner such as ss_cold_rclow apart from ss_cold.
FOLDER = re.compile(r"^(\S+?)((?:_[A-Za-z][A-Za-z0-9]*_[0-9][-+.A-Za-z0-9]*)*)_sample_(\d+)$")


def read_figures(path, where):
    pairs = {}
    for line in path.read_text(errors="replace").splitlines():
        name, equals, value = line.partition("=")
        if equals:
            pairs[name.strip()] = value.strip()

    figures = {}
    for name in FIGURES:
        if name not in pairs:
            raise InputError(f"{where}: no {name} in {path}")
        figures[name] = parse_number(pairs[name], f"{where}, {name}")
    return figures


def read_runs(folder):
    bench = Path(folder) / "spec" / "ramp"
    if not bench.is_dir():
        raise InputError(f"{bench} is not a folder of ramp runs")

    runs = {}
    for run in sorted(bench.iterdir()):
        match = FOLDER.match(run.name)
        if not match or not run.is_dir():
            continue
        corner, sample = match.group(1), int(match.group(3))
        runs.setdefault(corner, {})[sample] = read_figures(run / "post.log", f"{corner} sample {sample}")
    return runs


def spread(values):
    if len(values) < 2:
        raise InputError("a spread needs at least two samples")
    return {"min": min(values), "max": max(values), "mean": statistics.fmean(values),
            "std": statistics.stdev(values)}


def summary(runs, corners, count):
    result = {}
    for corner in corners:
        samples = runs.get(corner, {})
        if sorted(samples) != list(range(1, count + 1)):
            raise InputError(f"{corner}: samples {sorted(samples)} found, 1 to {count} expected")
        ordered = sorted(samples)
        residue = [samples[n]["residue_err_mv"] for n in ordered]
        common = [samples[n]["out_cm_mv"] for n in ordered]
        worst = max(range(len(ordered)), key=lambda k: residue[k])
        result[corner] = {
            "samples": [(n, samples[n]["residue_err_mv"], samples[n]["out_cm_mv"]) for n in ordered],
            "worst_sample": ordered[worst],
            "worst_residue": residue[worst],
            "out_cm": spread(common),
        }
    return result


def report(result):
    lines = ["| Corner | Sample | residue_err_mv | out_cm_mv |", "|---|---|---|---|"]
    for corner, figures in result.items():
        for sample, residue, common in figures["samples"]:
            lines.append(f"| {corner} | {sample} | {residue:.4f} | {common:.2f} |")
    lines += ["", "| Corner | Worst residue (sample) | out_cm min | max | mean | std dev |",
              "|---|---|---|---|---|---|"]
    for corner, figures in result.items():
        cm = figures["out_cm"]
        lines.append(f"| {corner} | {figures['worst_residue']:.4f} mV ({figures['worst_sample']}) "
                     f"| {cm['min']:.2f} | {cm['max']:.2f} | {cm['mean']:.2f} | {cm['std']:.2f} |")
    return "\n".join(lines)


def main(arguments=None):
    options = argparse.ArgumentParser(description="Residue and output common mode over mismatch samples")
    options.add_argument("runs", help="the --out folder of signoff sim for the ramp")
    options.add_argument("--corners", default="ss_hot,ff_hot")
    options.add_argument("--samples", type=int, default=10)
    options = options.parse_args(arguments)

    try:
        runs = read_runs(options.runs)
        result = summary(runs, options.corners.split(","), options.samples)
    except (InputError, OSError) as problem:
        print(f"mismatch_spread: {problem}", file=sys.stderr)
        return 1

    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
