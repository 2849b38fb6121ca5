#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gen_ramp.py    Writes the input sources of the ramp testbench
# ------------------------------------------------------------------------------

import sys

VCM = 0.9
EDGE = "200p"
WARMUP = [0.0] * 8          # the CMFB keeps 60 to 85% of its start error a period
FULL_SCALE = 0.799          # ideal residue stays 2 mV inside Vref at the ends
STEPS = 64
ALTERNATING = [0.7, -0.7, 0.7, -0.7]

# Comparator thresholds at tt with nominal devices, the mean magnitude of the
# +195.47 and -195.45 mV that `signoff sim signoff/liftresidue.toml comp
# --corner tt --samples 0` prints to 0.024 mV. A sample lies 0.05 mV either
# side of each, so that the comparator decides from the smallest overdrive in
# both directions.
THRESHOLDS = [-0.195460, 0.195460]
STRADDLE = 0.05e-3
NEAR_THRESHOLD = [level + side * STRADDLE for level in THRESHOLDS for side in (-1, 1)]

BEGIN = "* begin generated input (scripts/gen_ramp.py)"
END = "* end generated input"


def levels():
    ramp = [-FULL_SCALE + 2 * FULL_SCALE * k / (STEPS - 1) for k in range(STEPS)]
    # the first level once more, as the settled reference of the first sample
    return WARMUP + sorted(ramp + NEAR_THRESHOLD) + ALTERNATING + ramp[:1]


def source(name, node, sign):
    # Sample n is held from 0.75 tclk into period n-1 to 0.75 tclk into period n.
    values = [VCM + sign * level / 2 for level in levels()]
    points = [f"0 {values[0]:.7f}"]
    for n in range(1, len(values)):
        start = f"{{tstart+{n - 1}.75*tclk}}"
        stop = f"{{tstart+{n - 1}.75*tclk+{EDGE}}}"
        points.append(f"{start} {values[n - 1]:.7f} {stop} {values[n]:.7f}")
    lines = [f"{name} {node} 0 pwl("]
    lines += [f"+ {point}" for point in points]
    lines.append("+ )")
    return lines


def block():
    count = len(levels())
    lines = [
        BEGIN,
        f".param periods={count} warmup={len(WARMUP)} samples={count - len(WARMUP)}",
    ]
    lines += source("vinp_src", "vinp_s", +1)
    lines += source("vinn_src", "vinn_s", -1)
    lines.append(END)
    return lines


def main(path):
    with open(path) as file:
        text = file.read().splitlines()
    start, stop = text.index(BEGIN), text.index(END)
    text[start:stop + 1] = block()
    with open(path, "w") as file:
        file.write("\n".join(text) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "benches/ramp.sp")
