"""Extracted wiring capacitance of the tank against the schematic's estimates"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum])?$", re.I)

# Each estimate of the schematic, per side: the net it loaded and its value
ESTIMATES = (
    ("tank wiring in the core (CWP, CWN)", ("TP", "TN"), 50e-15),
    ("bottom plate of C1 (CP1A, CP1B)", ("xpair_g1", "xpair_g2"), 58e-15),
    ("bottom plate of Cc (CPA, CPB)", ("xvar_ga", "xvar_gb"), 280e-15),
    ("bottom plate of C_b (CPA, CPB)", ("xband_sa", "xband_sb"), 20e-15),
    ("bottom plate of CX (CPXA, CPXB)", ("xfix_gfa", "xfix_gfb"), 279.8e-15),
)
GROUND = "VSS"


class NetlistError(Exception):
    pass


def log(message):
    print(f"tank_capacitance: {message}", flush=True)


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a capacitance")
    return float(match.group(1)) * (SUFFIX[match.group(2).lower()] if match.group(2) else 1.0)


def read_capacitors(path):
    """{frozenset(net, net): farads} of the plain capacitors in an extracted netlist."""
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    pairs = defaultdict(float)
    found_subckt = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            found_subckt = True
        if words[0][0] in "cC":
            if len(words) != 4:
                raise NetlistError(f"{path}, line {number}: a capacitor needs two nets and a value")
            pairs[frozenset((words[1], words[2]))] += value(words[3], f"{path}, line {number}")
    if not found_subckt:
        raise NetlistError(f"{path} holds no .subckt")
    return pairs


def total(pairs, net):
    return sum(farads for nets, farads in pairs.items() if net in nets and len(nets) == 2)


def to_ground(pairs, net):
    return pairs.get(frozenset((net, GROUND)), 0.0)


def report(pairs):
    """Lines of the record, and the two sides' totals on TP and TN."""
    lines = ["| Net | Extracted to VSS (fF) | Extracted in all (fF) | Estimate it replaces (fF) |",
             "|---|---|---|---|"]
    for label, nets, estimate in ESTIMATES:
        for net in nets:
            if total(pairs, net) == 0.0:
                raise NetlistError(f"net {net} has no extracted capacitance, so the netlist does not hold the core")
            lines.append(f"| {net} ({label}) | {to_ground(pairs, net) * 1e15:.1f} | "
                         f"{total(pairs, net) * 1e15:.1f} | {estimate * 1e15:.1f} |")
    sides = {}
    for net in ("TP", "TN"):
        sides[net] = total(pairs, net)
    lines.append("")
    lines.append("| Tank node | Coupled to | fF |")
    lines.append("|---|---|---|")
    for net in ("TP", "TN"):
        parts = sorted(((farads, (set(nets) - {net}).pop()) for nets, farads in pairs.items()
                        if net in nets and len(nets) == 2), reverse=True)
        for farads, other in parts[:8]:
            lines.append(f"| {net} | {other} | {farads * 1e15:.1f} |")
    return lines, sides


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="extracted netlist of kt_core")
    args = parser.parse_args(argv)
    try:
        pairs = read_capacitors(args.netlist)
        lines, sides = report(pairs)
    except NetlistError as problem:
        print(f"tank_capacitance: {problem}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    print()
    for net, farads in sides.items():
        print(f"wiring_{net.lower()}_ff = {farads * 1e15:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
