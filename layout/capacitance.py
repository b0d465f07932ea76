#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# capacitance.py  wiring capacitance of the sense nodes and bitlines
# ----------------------------------------------------------------------------
"""usage: python3 layout/capacitance.py NETLIST

NETLIST is the column's extracted netlist. Exit status 0 when the targets
hold, 1 when one is missed and 2 when the netlist can't be read.
"""

import re
import sys
from pathlib import Path

# ----------------------------------------------------------------------------
# Nets and targets
# ----------------------------------------------------------------------------
# Each net and its mirror image across the column; a net not listed is its
# own mirror. Names are the extracted netlist's, in lower case.
PAIRS = [
    ("sat", "saf"),
    ("bl", "blb"),
    ("qb", "p1"),
    ("xwrite_n1", "xwrite_n2"),
    ("xwrite_p1", "xwrite_p2"),
    ("xwrite_d_b", "d"),
]
MIRROR = {a: b for a, b in PAIRS} | {b: a for a, b in PAIRS}
SUPPLIES = {"vdd", "vddp", "vss", "0", "gnd"}

NODE_LIMIT_FF     = 6.0      # wiring on SAT and on SAF
NODE_MATCH        = 0.02     # SAT against SAF, BL against BLB
COUPLING_LIMIT_FF = 0.25     # a net to SAT against its mirror to SAF

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)[fF]?$")


class Unreadable(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def farads(text):
    match = VALUE.match(text)
    if not match:
        raise Unreadable(f"capacitor value {text!r} is not a number")
    number, suffix = match.groups()
    return float(number) * SCALE.get(suffix.lower(), 1.0)


def couplings(text):
    """Capacitance between each pair of nets, in fF, keyed by sorted pair."""
    pairs = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise Unreadable(f"line {number}: capacitor with {len(words) - 1} fields")
        a, b = words[1].lower(), words[2].lower()
        value = farads(words[3]) * 1e15
        key = tuple(sorted((a, b)))
        pairs[key] = pairs.get(key, 0.0) + value
    if not pairs:
        raise Unreadable("no capacitors")
    return pairs


def total(pairs, net):
    return sum(value for (a, b), value in pairs.items() if net in (a, b) and a != b)


def between(pairs, a, b):
    return pairs.get(tuple(sorted((a, b))), 0.0)


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
def measure(pairs):
    nets = {net for key in pairs for net in key}
    for net in ("sat", "saf", "bl", "blb"):
        if net not in nets:
            raise Unreadable(f"net {net} is not in the netlist")
    wiring = {net: total(pairs, net) for net in ("sat", "saf", "bl", "blb")}
    rows = []
    for net in sorted(nets - SUPPLIES - {"sat", "saf"}):
        mirror = MIRROR.get(net, net)
        to_sat, to_saf = between(pairs, net, "sat"), between(pairs, mirror, "saf")
        if to_sat or to_saf:
            rows.append((net, to_sat, mirror, to_saf, to_sat - to_saf))
    rows.sort(key=lambda row: -abs(row[4]))
    return wiring, rows


def spread(a, b):
    """Difference of two values over the smaller of them."""
    return abs(a - b) / min(a, b) if min(a, b) > 0 else float("inf")


def report(wiring, rows, out=None):
    out = out or sys.stdout
    misses = []
    print("net    wiring (fF)", file=out)
    for net in ("sat", "saf", "bl", "blb"):
        print(f"{net.upper():6s} {wiring[net]:8.3f}", file=out)
    node = spread(wiring["sat"], wiring["saf"])
    line = spread(wiring["bl"], wiring["blb"])
    print(f"SAF/SAT {wiring['saf'] / wiring['sat']:.4f}, apart {100 * node:.2f} %", file=out)
    print(f"BLB/BL  {wiring['blb'] / wiring['bl']:.4f}, apart {100 * line:.2f} %", file=out)
    print("", file=out)
    print(f"{'net':16s} {'to SAT':>8s}  {'mirror':16s} {'to SAF':>8s} {'difference':>11s}", file=out)
    for net, to_sat, mirror, to_saf, difference in rows:
        print(f"{net:16s} {to_sat:8.3f}  {mirror:16s} {to_saf:8.3f} {difference:+11.3f}", file=out)
    worst = rows[0] if rows else None

    print("", file=out)
    for net in ("sat", "saf"):
        if wiring[net] > NODE_LIMIT_FF:
            misses.append(f"{net.upper()} carries {wiring[net]:.3f} fF, above {NODE_LIMIT_FF} fF")
    if node > NODE_MATCH:
        misses.append(f"SAT and SAF are {100 * node:.2f} % apart, above {100 * NODE_MATCH:.0f} %")
    if line > NODE_MATCH:
        misses.append(f"BL and BLB are {100 * line:.2f} % apart, above {100 * NODE_MATCH:.0f} %")
    if worst and abs(worst[4]) > COUPLING_LIMIT_FF:
        misses.append(f"{worst[0]} couples {abs(worst[4]):.3f} fF more to "
                      f"{'SAT' if worst[4] > 0 else 'SAF'} than its mirror, above {COUPLING_LIMIT_FF} fF")
    if worst:
        print(f"worst coupling difference: {worst[0]} against {worst[2]}, {worst[4]:+.3f} fF", file=out)
    for miss in misses:
        print(f"miss: {miss}", file=out)
    return misses


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    path = Path(argv[0])
    try:
        text = path.read_text()
        wiring, rows = measure(couplings(text))
    except (OSError, UnicodeDecodeError, Unreadable) as error:
        print(f"capacitance: {path}: {error}", file=sys.stderr)
        return 2
    return 1 if report(wiring, rows) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
