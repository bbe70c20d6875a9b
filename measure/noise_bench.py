"""Noise bench figures"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np
from scipy.constants import k as BOLTZMANN

from measure.loopgain import InputError, print_figure, read_wrdata, run_dir
from measure.noise_factor import noise_terms, read_temperature, tail_term

POINT_COLUMNS = ["target", "n", "lg", "r_ohm", "f0_ghz"]
ACTIVE = re.compile(r"\.xcore\.(xpair|xtail|xrcm)\b", re.I)
TANK = re.compile(r"\.xcore\.(xvar|xband|xfix)\b|\.xind\.", re.I)
PAIR_DEVICE = re.compile(r"\.xcore\.xpair\.xm[12]\.", re.I)
MOS_TOTAL = re.compile(r"^onoise\.m\.(.+\.msky130_fd_pr__[np]fet_01v8)$", re.I)
OTHER_TOTAL = re.compile(r"^onoise_([a-z]\.?.+?)$", re.I)
SUB_PARTS = ("_thermal", "_1overf")
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")

# Devices of a flat, extracted core are named by number, so their role comes from their nets
FLAT_DEVICE = re.compile(r"\.xcore\.(x\d+)\.", re.I)
PAIR_GATES = {"xpair.g1", "xpair.g2"}
TANK_NETS = ("xvar.", "xband.", "xfix.")
ACTIVE_NETS = {"cs", "vg", "enb", "ct"}


def read_contributions(path):
    """Every 'name = value' line of an ngspice noise dump, values in A/rtHz."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise InputError(f"{path}:{number}: not a 'name = value' line")
        try:
            value = float(match[2])
        except ValueError:
            raise InputError(f"{path}:{number}: '{match[2]}' is not a number") from None
        if not np.isfinite(value) or value < 0:
            raise InputError(f"{path}:{number}: {match[1]} is {value}")
        values[match[1].lower()] = value
    if "onoise_spectrum" not in values:
        raise InputError(f"{path} has no onoise_spectrum line")
    return values


def device_totals(values):
    """{device: density^2} from the totals only, so that no part is counted twice."""
    totals = {}
    for name, value in values.items():
        if mos := MOS_TOTAL.match(name):
            totals[mos[1]] = value ** 2
        elif name.startswith("onoise_") and name != "onoise_spectrum" and not name.endswith(SUB_PARTS):
            totals[OTHER_TOTAL.match(name)[1]] = value ** 2
    return totals


def flat_roles(path):
    """{instance: "pair" | "active" | "tank"} of the devices in a flat kt_core netlist."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    roles = {}
    inside = False
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "kt_core"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            nets = [word.lower() for word in words[1:] if "=" not in word and not word.startswith("sky130")]
            if "nfet" in line and len(nets) >= 4 and nets[1] in PAIR_GATES and nets[0] in ("tp", "tn"):
                role = "pair"
            elif any(net.startswith(TANK_NETS) for net in nets):
                role = "tank"
            elif any(net.startswith(("xtail.", "xpair.")) or net in ACTIVE_NETS for net in nets):
                role = "active"
            elif any(net in ("tp", "tn") for net in nets):
                role = "tank"
            else:
                role = "active"
            roles[words[0].lower()] = role
    return roles


def role_of(device, roles):
    """The role of a device in the noise dump, from its hierarchical name or, when flat, from its nets."""
    if PAIR_DEVICE.search(device):
        return "pair"
    if flat := FLAT_DEVICE.search(device):
        if flat[1] not in roles:
            raise InputError(f"{device} is not in the core's netlist")
        return roles[flat[1]]
    if ACTIVE.search(device):
        return "active"
    if TANK.search(device):
        return "tank"
    return None


def split_densities(values, roles=None):
    """(s_pair, s_other, s_tank) in A^2/Hz.

    s_pair is the channel noise (thermal and flicker) of the two pair devices,
    s_other the rest of the pair, the tail and R_CM, s_tank the tank's own
    devices, which the 1 of F stands for.
    """
    s_pair = s_other = s_tank = 0.0
    found_pair = 0
    roles = roles or {}
    for device, power in device_totals(values).items():
        role = role_of(device, roles)
        if role == "pair":
            channel = sum(values.get(f"onoise.m.{device}.{part}", 0.0) ** 2 for part in ("id", "1overf"))
            if f"onoise.m.{device}.id" not in values:
                raise InputError(f"{device} has no channel noise line (.id)")
            found_pair += 1
            s_pair += channel
            s_other += max(power - channel, 0.0)
        elif role == "active":
            s_other += power
        elif role == "tank":
            s_tank += power
    if found_pair != 2:
        raise InputError(f"found {found_pair} pair devices in the noise dump, not 2")
    return s_pair, s_other, s_tank


def read_gm_tail(path):
    """The tail's transconductance in mS, one number that the deck writes."""
    if not path.is_file():
        raise InputError(f"{path} is missing")
    words = path.read_text().split()
    try:
        value = float(words[0]) if len(words) == 1 else float("nan")
    except ValueError:
        value = float("nan")
    if not np.isfinite(value) or value <= 0:
        raise InputError(f"{path} does not hold one positive number")
    return value


def sweep(folder, temp_k, roles=None):
    points = read_wrdata(folder / "noise_points.txt", POINT_COLUMNS, min_rows=1)
    raw_targets = [line.split()[0] for line in (folder / "noise_points.txt").read_text().splitlines()[1:] if line.strip()]
    kt4 = 4 * BOLTZMANN * temp_k
    rows = []
    for index, label in enumerate(raw_targets):
        values = read_contributions(folder / f"noise_t{label}")
        s_pair, s_other, s_tank = split_densities(values, roles)
        r_ohm, lg = points["r_ohm"][index], points["lg"][index]
        if r_ohm <= 0 or lg <= 0:
            raise InputError(f"point {label}: R {r_ohm} and LG {lg} must be positive")
        pair, other = noise_terms(r_ohm, lg, s_pair, s_other, temp_k)
        rows.append({"target": float(label), "n": points["n"][index], "lg": lg, "r_ohm": r_ohm,
                     "f0_ghz": points["f0_ghz"][index], "pair": pair, "other": other,
                     "tank": s_tank * r_ohm / kt4, "factor": 1 + pair + other})
    if not any(row["target"] == 0 for row in rows):
        raise InputError("noise_points.txt has no row for the drawn divider (target 0)")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.noise_bench",
                                     description="Noise factor over the divider sweep.")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        temp_k = read_temperature()
        folder = run_dir(args.dir)
        print(f"reading {folder / 'noise_points.txt'}")
        cells = folder / "cells.spice"
        roles = flat_roles(cells) if cells.is_file() else {}
        rows = sweep(folder, temp_k, roles)
        gm_tail_ms = read_gm_tail(folder / "gm_tail.txt")
    except InputError as error:
        print(f"noise_bench: {error}", file=sys.stderr)
        return 1

    drawn = next(row for row in rows if row["target"] == 0)
    best = min(rows, key=lambda row: row["factor"])
    print(f"drawn divider n {drawn['n']:.4g} at {drawn['f0_ghz']:.4f} GHz, lowest F at n {best['n']:.4g}")
    for row in rows:
        if row["target"] > 0:
            suffix = f"{row['target']:g}".replace(".", "p")
            print(f"n {row['n']:.4g}: F {10 * np.log10(row['factor']):.3f} dB, loop gain {row['lg']:.3f}, "
                  f"tank check {row['tank']:.3f}")
            print_figure(f"f_db_n{suffix}", 10 * np.log10(row["factor"]))
            print_figure(f"lg_n{suffix}", row["lg"])
    print_figure("n_drawn", drawn["n"])
    print_figure("lg", drawn["lg"])
    print_figure("pair_term", drawn["pair"])
    print_figure("other_term", drawn["other"])
    print_figure("tank_check", drawn["tank"])
    print_figure("tail_term", tail_term(1.0, gm_tail_ms * 1e-3, drawn["r_ohm"]))
    print_figure("f_db", 10 * np.log10(drawn["factor"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
