#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# table.py    Figures of the crossing runs as one table
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

CORNERS = ["ss_cold_rclow", "ff_hot_lowv_rclow", "ff_hot_lowv_rchigh", "ss_hot_rclow",
           "ff_cold_rchigh"]
BENCHES = ["ota", "loop", "comp", "phases", "decode", "startup", "ramp"]


def figures(log, bench, corner):
    # signoff sim prints one line per run: "BENCH CORNER: name=value, ..."
    pattern = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}: (.*)$")
    for line in log.read_text().splitlines():
        match = pattern.match(line)
        if match:
            pairs = [item.split("=", 1) for item in match.group(1).split(", ")]
            return {name: value for name, value in pairs}
    return None


def main(folder):
    folder = Path(folder)
    missing = []
    print("| Bench | Figure | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))

    for bench in BENCHES:
        runs = {}
        for corner in CORNERS:
            log = folder / bench / f"{corner}.log"
            found = figures(log, bench, corner) if log.exists() else None
            if found is None:
                missing.append(f"{bench} {corner}")
                found = {}
            runs[corner] = found

        names = []
        for corner in CORNERS:
            names += [name for name in runs[corner] if name not in names]
        for name in names:
            cells = [runs[corner].get(name, "none") for corner in CORNERS]
            print(f"| {bench} | {name} | " + " | ".join(cells) + " |")

    # a run without figures fails the table
    for run in missing:
        print(f"no figures: {run}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/crossings"))
