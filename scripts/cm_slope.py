#!/usr/bin/env python3
"""Output common mode against differential output over one ramp.

Reads the ramp.dat that benches/ramp.sp writes (a header line, then one column
per vector), takes voutp and voutn at each fall of phi2 through half the
supply after the warm-up, and fits cm = a + b*(voutp - voutn). It prints the
slope b in mV per volt and the common mode at -0.7 V and +0.7 V differential.
"""

import argparse
import sys

import numpy as np

VDD = 1.8


def main(arguments=None):
    options = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    options.add_argument("ramp_dat", help="ramp.dat of one ramp run")
    options.add_argument("--warmup-us", type=float, default=0.8,
                         help="samples before this time are left out")
    options = options.parse_args(arguments)

    with open(options.ramp_dat) as handle:
        header = handle.readline().split()
    column = {name: n for n, name in enumerate(header)}
    for name in ("time", "phi2", "voutp", "voutn"):
        if name not in column:
            print(f"cm_slope: {options.ramp_dat} has no column {name}", file=sys.stderr)
            return 1
    data = np.loadtxt(options.ramp_dat, skiprows=1)
    time, phi2 = data[:, column["time"]], data[:, column["phi2"]]
    falls = np.where((phi2[:-1] > VDD / 2) & (phi2[1:] <= VDD / 2))[0]
    falls = falls[time[falls] > options.warmup_us * 1e-6]
    if len(falls) < 8:
        print(f"cm_slope: only {len(falls)} samples after the warm-up", file=sys.stderr)
        return 1
    outp, outn = data[falls, column["voutp"]], data[falls, column["voutn"]]
    common, differential = (outp + outn) / 2, outp - outn
    slope, level = np.polyfit(differential, common, 1)
    print(f"samples = {len(falls)}")
    print(f"cm_slope_mv_per_v = {1e3 * slope:.3f}")
    print(f"cm_at_minus_0v7_mv = {1e3 * (level - 0.7 * slope):.2f}")
    print(f"cm_at_plus_0v7_mv = {1e3 * (level + 0.7 * slope):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
