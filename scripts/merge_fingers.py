#!/usr/bin/env python3
"""Merge parallel transistor fingers of an extracted netlist"""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
JUNCTION = ("ad", "as", "pd", "ps")

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.I)


class NetlistError(Exception):
    pass


def log(message):
    print(f"merge_fingers: {message}", flush=True)


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def number(quantity):
    return f"{quantity:.6g}"


def parse_mos(line, where):
    words = line.split()
    if len(words) < 6:
        raise NetlistError(f"{where}: a transistor needs four nets and a model")
    name, drain, gate, source, body, model = words[:6]
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"{where}: '{word}' is not a parameter")
        key, text = word.split("=", 1)
        params[key.lower()] = value(text, where)
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: the transistor has no {key}")
    if params.get("nf", 1) != 1 or params.get("m", 1) != 1 or params.get("mult", 1) != 1:
        raise NetlistError(f"{where}: only single fingers can be merged")
    return name, [drain, gate, source, body], model, params


def restore_hierarchy(lines, instances):
    """Name nets flattened from an instance (xpair_g1) as the schematic does (xpair.g1), so probes find them."""
    if not instances:
        return lines
    pattern = re.compile(r"\b(" + "|".join(re.escape(name) for name in instances) + r")_(\w+)")
    return [pattern.sub(r"\1.\2", line) if not line.startswith("*") else line for line in lines]


def merge(lines):
    """Return the lines with parallel fingers of equal length and width merged."""
    out = []
    groups = {}
    order = []
    inside = False
    for number_, line in enumerate(lines, 1):
        where = f"line {number_}"
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            for key in order:
                out.extend(emit(key, groups[key]))
            groups, order, inside = {}, [], False
        if inside and head.startswith("x") and len(words) > 5 and words[5] in MOS_MODELS:
            name, nets, model, params = parse_mos(line, where)
            drain, gate, source, body = nets
            swapped = source < drain
            ends = (source, drain) if swapped else (drain, source)
            key = (model, ends[0], gate, ends[1], body, round(params["l"], 6), round(params["w"], 6))
            if key not in groups:
                groups[key] = []
                order.append(key)
            if swapped:
                params["ad"], params["as"] = params.get("as", 0.0), params.get("ad", 0.0)
                params["pd"], params["ps"] = params.get("ps", 0.0), params.get("pd", 0.0)
            groups[key].append((name, params))
            continue
        out.append(line)
    if inside:
        raise NetlistError("the netlist ends inside a .subckt")
    return out


def emit(key, fingers):
    """One device for the fingers, multiplied by m, with each finger's width and mean junctions.

    m keeps every finger's own width, so the model's bins and narrow-width terms see what the
    drawn fingers are, and mult scales the kit's mismatch to the whole gate area.
    """
    model, drain, gate, source, body, length, width = key
    count = len(fingers)
    means = {name: sum(params.get(name, 0.0) for _, params in fingers) / count for name in JUNCTION}
    return [f"{fingers[0][0]} {drain} {gate} {source} {body} {model} l={number(length)} w={number(width)} "
            + " ".join(f"{name}={number(means[name])}" for name in JUNCTION) + f" m={count} mult={count}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    parser.add_argument("--instances", default="", help="comma-separated instances whose flattened nets get their dot back")
    args = parser.parse_args(argv)
    try:
        if not args.source.is_file():
            raise NetlistError(f"{args.source} is missing")
        text = args.source.read_text()
        if ".subckt" not in text.lower():
            raise NetlistError(f"{args.source} holds no .subckt")
        lines = text.splitlines()
        merged = restore_hierarchy(merge(lines), [name for name in args.instances.split(",") if name])
    except NetlistError as problem:
        print(f"merge_fingers: {problem}", file=sys.stderr)
        return 1
    before = sum(1 for line in lines if len(line.split()) > 5 and line.split()[5] in MOS_MODELS)
    after = sum(1 for line in merged if len(line.split()) > 5 and line.split()[5] in MOS_MODELS)
    args.target.write_text("\n".join(merged) + "\n")
    log(f"{before} transistor fingers merged into {after} devices, wrote {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
