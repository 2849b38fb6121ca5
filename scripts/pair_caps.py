#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pair_caps.py    Capacitance of matched net pairs in an extraction
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from collections import defaultdict

PAIRS = ("y1/y2 s1/s2 x1/x2 d3/d4 c3b/c4b c3c/c4c outp/outn inp/inn "
         "rpo/rno rpg/rng").split()

# couplings compared across the halves, besides the pair total
WATCHED = ("outp", "outn", "cmfb", "inp", "inn")

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$")


class InputError(Exception):
    pass


def value_of(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise InputError(f"not a capacitance: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def short_name(net, ports):
    """Drops the instance prefix that a flat extraction puts on inner nets."""
    if net in ports:
        return net
    match = re.match(r"^x[^_]*_(.+)$", net)
    return match.group(1) if match else net


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read(path):
    """Returns the coupling table {net: {other net: farads}} of one subcircuit."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None

    # join continuation lines
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    ports, inside, count = set(), False, 0
    table = defaultdict(lambda: defaultdict(float))
    for number, line in enumerate(lines, 1):
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise InputError(f"{path}: nested .subckt at line {number}")
            if len(words) < 2:
                raise InputError(f"{path}: .subckt without a name at line {number}")
            inside, ports = True, set(words[2:])
        elif keyword == ".ends":
            if not inside:
                raise InputError(f"{path}: .ends without .subckt at line {number}")
            inside = False
        elif keyword.startswith("c") and inside:
            fields = [w for w in words[1:] if "=" not in w]
            if len(fields) != 3:
                raise InputError(f"{path}: capacitor line {number} is not C a b value")
            a, b = (short_name(n, ports) for n in fields[:2])
            farads = value_of(fields[2])
            if farads < 0:
                raise InputError(f"{path}: negative capacitance at line {number}")
            if a == b:
                continue
            table[a][b] += farads
            table[b][a] += farads
            count += 1
    if inside:
        raise InputError(f"{path}: .subckt is not closed")
    if not count:
        raise InputError(f"{path}: no capacitors found")
    return table


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def compare(table, pairs):
    """Pair totals and the largest mirrored coupling difference, in fF."""
    mirror = {}
    for pair in pairs:
        a, b = pair.split("/")
        mirror[a], mirror[b] = b, a
    results = []
    for pair in pairs:
        a, b = pair.split("/")
        for net in (a, b):
            if net not in table:
                raise InputError(f"net {net} has no capacitance in the extraction")
        total_a = 1e15 * sum(table[a].values())
        total_b = 1e15 * sum(table[b].values())
        watched = {}
        for other in WATCHED:
            if other in (a, b):
                continue
            watched[other] = (1e15 * table[a].get(other, 0.0),
                              1e15 * table[b].get(mirror.get(other, other), 0.0))
        worst, worst_net = 0.0, ""
        for other in sorted(set(table[a]) | set(table[b])):
            if other in (a, b):
                continue
            ca = table[a].get(other, 0.0)
            cb = table[b].get(mirror.get(other, other), 0.0)
            if abs(ca - cb) * 1e15 > abs(worst):
                worst, worst_net = (ca - cb) * 1e15, other
        results.append({"pair": pair, "a": total_a, "b": total_b,
                        "difference": total_a - total_b, "watched": watched,
                        "worst": worst, "worst_net": worst_net})
    return results


def report(results, limit):
    print("total capacitance of each net in fF, and the largest difference between its")
    print("coupling to a net and its partner's coupling to the mirror of that net")
    print(f"{'pair':<11}{'first':>9}{'second':>9}{'diff':>8}   largest")
    failed = 0
    for r in results:
        mark = ""
        if limit is not None and abs(r["difference"]) > limit:
            mark, failed = "  over limit", failed + 1
        print(f"{r['pair']:<11}{r['a']:9.3f}{r['b']:9.3f}{r['difference']:8.3f}   "
              f"{r['worst']:+.3f} to {r['worst_net'] or '-'}{mark}")
    print()
    print("coupling of the first net to each net below, and of the second net to its mirror")
    print(f"{'pair':<11}" + "".join(f"{net:>16}" for net in WATCHED))
    for r in results:
        cells = []
        for net in WATCHED:
            if net in r["watched"]:
                ca, cb = r["watched"][net]
                cells.append(f"{ca:7.3f}/{cb:<7.3f}")
            else:
                cells.append("-")
        print(f"{r['pair']:<11}" + "".join(f"{c:>16}" for c in cells))
    return failed


def main(arguments=None):
    options = argparse.ArgumentParser(description="Capacitance of matched net pairs")
    options.add_argument("netlist", help="extracted SPICE netlist")
    options.add_argument("--pairs", nargs="+", default=PAIRS, metavar="A/B")
    options.add_argument("--limit", type=float, help="largest pair difference in fF")
    options = options.parse_args(arguments)
    for pair in options.pairs:
        if pair.count("/") != 1 or "" in pair.split("/"):
            print(f"pair_caps: pair {pair} is not A/B", file=sys.stderr)
            return 2
    try:
        results = compare(read(options.netlist), options.pairs)
    except InputError as error:
        print(f"pair_caps: {error}", file=sys.stderr)
        return 1
    return 1 if report(results, options.limit) else 0


if __name__ == "__main__":
    sys.exit(main())
