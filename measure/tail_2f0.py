"""Tail noise at twice the carrier, into the held common source and into the pair"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from measure.loopgain import InputError, print_figure
from measure.noise_bench import FLAT_DEVICE, device_totals, read_contributions

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "tail_2f0.sp"
PAIR_GATES = {"xpair.g1", "xpair.g2"}
DRAINS = {"tp", "tn"}
SPLIT = "kt2f_cs_pair"

# Probes added inside kt_core: a zero-volt source in the pair's source path,
# and one in series with a 1 F capacitor that holds CS at its operating point
# above a few hertz. Each current is copied to a node by a noiseless CCVS.
PROBES = """* probes of the tail 2f0 bench
vkt2f_pair cs kt2f_cs_pair 0
hkt2f_pair kt2f_spair 0 vkt2f_pair 1
vkt2f_hold cs kt2f_hold 0
ckt2f_hold kt2f_hold 0 1
hkt2f_hold kt2f_shold 0 vkt2f_hold 1"""


def log(message):
    print(f"tail_2f0: {message}", flush=True)


def core_lines(lines):
    """Indices of the first and .ends line of the kt_core subcircuit."""
    start = end = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == "kt_core":
            start = index
        elif start is not None and words[0].lower() == ".ends":
            end = index
            break
    if start is None or end is None:
        raise InputError("the netlist has no kt_core subcircuit")
    return start, end


def split_pair(text):
    """Move the pair's sources from CS to a net of their own and add the probes."""
    lines = text.splitlines()
    start, end = core_lines(lines)
    gates = set()
    for index in range(start + 1, end):
        words = lines[index].split()
        if len(words) < 6 or words[0][0] not in "xX" or "nfet_01v8" not in words[5].lower():
            continue
        nets = [word.lower() for word in words[1:5]]
        if nets[1] not in PAIR_GATES:
            continue
        if nets[0] in DRAINS and nets[2] == "cs":
            words[3] = SPLIT
        elif nets[2] in DRAINS and nets[0] == "cs":
            words[1] = SPLIT
        else:
            raise InputError(f"{words[0]} has its gate on {nets[1]} but does not join CS to TP or TN")
        gates.add(nets[1])
        lines[index] = " ".join(words)
    if gates != PAIR_GATES:
        raise InputError(f"found the pair's gates {sorted(gates)} in kt_core, not both of {sorted(PAIR_GATES)}")
    lines[end:end] = PROBES.splitlines()
    return "\n".join(lines) + "\n"


def roles(text):
    """{instance: role} of kt_core's devices, from their nets: pair, keeper, tail or other."""
    lines = text.splitlines()
    start, end = core_lines(lines)
    found = {}
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        nets = [word.lower() for word in words[1:] if "=" not in word and not word.lower().startswith("sky130")]
        if nets and nets[1:2] and nets[1] in PAIR_GATES:
            role = "pair"
        elif "ct" in nets and ("enk" in nets or "enb" in nets):
            role = "keeper"
        elif any(net.startswith("xtail.") for net in nets):
            role = "tail"
        else:
            role = "other"
        found[words[0].lower()] = role
    return found


def split_power(values, device_roles):
    """{role: density^2} of one noise dump, with every device of kt_core given a role."""
    power = {}
    for device, density in device_totals(values).items():
        flat = FLAT_DEVICE.search(device)
        if not flat:
            role = "outside"
        elif flat[1] not in device_roles:
            raise InputError(f"{device} is not in kt_core's netlist")
        else:
            role = device_roles[flat[1]]
        power[role] = power.get(role, 0.0) + density
    return power


def read_point(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    words = path.read_text().split()
    if len(words) != 2 or words[0] != "f2_hz":
        raise InputError(f"{path} does not hold one 'f2_hz VALUE' line")
    try:
        value = float(words[1])
    except ValueError:
        raise InputError(f"{path}: '{words[1]}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise InputError(f"{path}: 2f0 is {value}")
    return value


def figures(folder, device_roles):
    """The bench's figures from the noise dumps in the run folder."""
    f2 = read_point(folder / "tail_2f0_point.txt")
    held = split_power(read_contributions(folder / "tail_2f0_held.txt"), device_roles)
    pair = split_power(read_contributions(folder / "tail_2f0_pair.txt"), device_roles)
    if held.get("tail", 0.0) <= 0:
        raise InputError("the held common source sees no noise from the tail")
    if pair.get("tail", 0.0) <= 0:
        raise InputError("the pair's sources see no noise from the tail")
    for name, split in (("held", held), ("into the pair", pair)):
        parts = ", ".join(f"{role} {math.sqrt(value) * 1e12:.2f}" for role, value in sorted(split.items()))
        log(f"{name} at {f2 / 1e9:.4f} GHz, pA/rtHz: {parts}")
    held_pa = math.sqrt(held["tail"]) * 1e12
    pair_pa = math.sqrt(pair["tail"]) * 1e12
    return {"f2_ghz": f2 / 1e9, "tail_held_pa": held_pa, "tail_pair_pa": pair_pa,
            "pair_share_db": 20 * math.log10(pair_pa / held_pa)}


def deck(header, cells, vco):
    """The run's deck: the bench, then the corner's header and the probed cells, so their parameters win."""
    text = DECK.read_text()
    body = text.replace(".include ../spice/kt_vco.spice", f".include {vco}", 1)
    if body == text:
        raise InputError(f"{DECK} does not include ../spice/kt_vco.spice")
    return f"{body}\n{header}\n.include {cells}\n.end\n"


def environment():
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise InputError(f"{name} is not set")
        values[name] = Path(value)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not values[name].is_file():
            raise InputError(f"{name} {values[name]} is missing")
    return values["SIGNOFF_DIR"], values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.tail_2f0", description=__doc__)
    parser.add_argument("--timeout", type=int, default=600, help="seconds for the ngspice run")
    parser.add_argument("--vco", type=Path, default=ROOT / "spice" / "kt_vco.spice",
                        help="kt_vco around the core (a stand-in in the tests)")
    args = parser.parse_args(argv)
    try:
        folder, header, netlist = environment()
        log(f"splitting the pair's sources off CS in {netlist}")
        cells = split_pair(netlist.read_text())
        (folder / "tail_2f0_cells.spice").write_text(cells)
        (folder / "run.sp").write_text(deck(header.read_text(), "tail_2f0_cells.spice", args.vco.resolve()))
        log("running ngspice")
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=args.timeout)
        (folder / "run.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise InputError(f"ngspice exited with {done.returncode}, see {folder / 'run.log'}")
        values = figures(folder, roles(cells))
    except (InputError, OSError, subprocess.TimeoutExpired) as error:
        print(f"tail_2f0: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print_figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
