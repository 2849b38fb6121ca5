#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gen_ramp.py    Writes the input sources of the ramp testbench
# ------------------------------------------------------------------------------

import sys

VCM = 0.9
EDGE = "200p"
# The CMFB keeps 60 to 85% of its start error a period. The warm-up is 0.8 us
# at any tclk, which the deck rounds up to whole periods, eight at 10 MS/s and
# sixteen at 20 MS/s. It holds the first level, because the output common mode
# at the end of p2 depends on the size of the residues before it: after a
# warm-up at 0 V the first full-scale sample at 20 MS/s sat 1.56 mV off at
# ss_hot with the common mode settled.
WARMUP_TIME = "800n"
FULL_SCALE = 0.799          # ideal residue stays 2 mV inside Vref at the ends
STEPS = 64
ALTERNATING = [0.7, -0.7, 0.7, -0.7]

# Comparator thresholds at tt with nominal devices, the mean magnitude of the
# +193.25 and -192.69 mV that `signoff sim signoff/liftresidue.toml comp
# --corner tt --samples 0` prints with the comparator and the ladder
# extracted. A sample lies 0.05 mV either side of each, so that the comparator
# decides from the smallest overdrive in both directions.
THRESHOLDS = [-0.192970, 0.192970]
STRADDLE = 0.05e-3
NEAR_THRESHOLD = [level + side * STRADDLE for level in THRESHOLDS for side in (-1, 1)]

BEGIN = "* begin generated input (scripts/gen_ramp.py)"
END = "* end generated input"


def levels():
    ramp = [-FULL_SCALE + 2 * FULL_SCALE * k / (STEPS - 1) for k in range(STEPS)]
    # the first level once more, as the settled reference of the first sample
    return sorted(ramp + NEAR_THRESHOLD) + ALTERNATING + ramp[:1]


def period(k):
    """Start of the input step into sample k, counted from the end of the warm-up."""
    offset = k - 0.25
    sign = "-" if offset < 0 else "+"
    return f"tstart+(warmup{sign}{abs(offset):g})*tclk"


def source(name, node, sign):
    # Sample k is held from 0.75 tclk into the period before it to 0.75 tclk
    # into its own, and the warm-up holds the first value.
    values = [VCM + sign * level / 2 for level in levels()[:1] + levels()]
    points = [f"0 {values[0]:.7f}"]
    for k in range(1, len(values)):
        start = f"{{{period(k - 1)}}}"
        stop = f"{{{period(k - 1)}+{EDGE}}}"
        points.append(f"{start} {values[k - 1]:.7f} {stop} {values[k]:.7f}")
    lines = [f"{name} {node} 0 pwl("]
    lines += [f"+ {point}" for point in points]
    lines.append("+ )")
    return lines


def block():
    # The margin below one keeps a warm-up of exactly whole periods from
    # rounding up by one on the division.
    lines = [
        BEGIN,
        f".param twarm={WARMUP_TIME}",
        f".param warmup={{ceil(twarm/tclk-1e-3)}} samples={len(levels())} periods={{warmup+samples}}",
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
