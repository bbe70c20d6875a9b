"""Noise factor of the active circuit"""

import argparse
import math
import os
import sys

import numpy as np
from scipy.constants import k as BOLTZMANN
from scipy.constants import zero_Celsius

from measure.loopgain import InputError, print_figure, read_wrdata, run_dir

COLUMNS = ["n", "lg", "r_ohm", "s_pair", "s_other", "f0_ghz"]


def thesis_generators(s_pair, s_other, r_ohm, n, loop_gain):
    """Map the bench's short-circuit densities to the thesis's i_n^2 and v_n^2.

    The bench sees the pair at its start-up transconductance, so v_n^2 carries
    1/LG^2 and the LG factor of F(n) brings the pair noise back to the steady
    state.
    """
    i_n2 = n ** 2 * s_other
    v_n2 = s_pair * r_ohm ** 2 / (n ** 2 * loop_gain ** 2)
    return i_n2, v_n2


def noise_factor_thesis(r_ohm, n, loop_gain, i_n2, v_n2, temp_k):
    """F(n) after "Monolithic RF LC voltage-controlled oscillator", section 3.2
    (equations 3.5 to 3.12)."""
    kt4 = 4 * BOLTZMANN * temp_k
    return 1 + r_ohm * i_n2 / (kt4 * n ** 2) + loop_gain * n ** 2 * v_n2 / (kt4 * r_ohm)


def noise_terms(r_ohm, loop_gain, s_pair, s_other, temp_k):
    """Pair and other terms of F, linear."""
    kt4 = 4 * BOLTZMANN * temp_k
    return r_ohm * s_pair / (kt4 * loop_gain), r_ohm * s_other / kt4


def noise_factor(r_ohm, loop_gain, s_pair, s_other, temp_k):
    pair, other = noise_terms(r_ohm, loop_gain, s_pair, s_other, temp_k)
    return 1 + pair + other


def tail_term(gamma, gm_tail, r_ohm):
    """Tail transistor term, reported beside F.

    After Rael and Abidi, "Physical processes of phase noise in differential LC
    oscillators", CICC 2000.
    """
    return gamma * 4 / 9 * gm_tail * r_ohm


def leeson_dbc(factor, temp_k, power_w, q, f0_hz, offset_hz):
    """Leeson phase noise in dBc/Hz."""
    return 10 * math.log10(2 * factor * BOLTZMANN * temp_k / power_w
                           * (1 + (f0_hz / (2 * q * offset_hz)) ** 2))


def ratio_suffix(n):
    return f"{n:.6g}".replace(".", "p")


def read_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None or not text.strip():
        raise InputError("SIGNOFF_TEMP is not set")
    try:
        temp_c = float(text)
    except ValueError:
        raise InputError(f"SIGNOFF_TEMP is not a number ('{text}')") from None
    if not np.isfinite(temp_c) or temp_c <= -zero_Celsius:
        raise InputError(f"SIGNOFF_TEMP is not a usable temperature ('{text}')")
    return temp_c + zero_Celsius


def check_rows(table):
    for name in ("n", "lg", "r_ohm", "f0_ghz"):
        if np.any(table[name] <= 0):
            raise InputError(f"{name} must be positive in every row")
    for name in ("s_pair", "s_other"):
        if np.any(table[name] < 0):
            raise InputError(f"{name} must not be negative")
    suffixes = [ratio_suffix(n) for n in table["n"]]
    if len(set(suffixes)) != len(suffixes):
        raise InputError("the same n appears in more than one row")


def sweep_figures(table, chosen, temp_k):
    """Figures of the noise sweep, with rows in rising n."""
    order = np.argsort(table["n"])
    rows = {name: table[name][order] for name in COLUMNS}
    f = noise_factor(rows["r_ohm"], rows["lg"], rows["s_pair"], rows["s_other"], temp_k)

    results = {}
    for n, factor, loop_gain in zip(rows["n"], f, rows["lg"]):
        results[f"f_db_n{ratio_suffix(n)}"] = 10 * math.log10(factor)
        results[f"lg_n{ratio_suffix(n)}"] = float(loop_gain)

    # Pick the chosen ratio
    match = np.flatnonzero(np.isclose(rows["n"], chosen, rtol=1e-9, atol=0))
    if len(match) == 0:
        raise InputError(f"no row has n {chosen:g}")
    row = int(match[0])
    pair, other = noise_terms(rows["r_ohm"][row], rows["lg"][row], rows["s_pair"][row],
                              rows["s_other"][row], temp_k)
    results["f_db"] = 10 * math.log10(f[row])
    results["pair_term"] = float(pair)
    results["other_term"] = float(other)
    return results, float(rows["n"][int(np.argmin(f))]), rows, row


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.noise_factor",
                                     description="Active-circuit noise factor from the noise sweep.")
    parser.add_argument("--chosen", type=float, required=True, metavar="N",
                        help="divider ratio n of the design, reported as f_db")
    parser.add_argument("--dir", help="run folder with noise_sweep.txt (default: $SIGNOFF_DIR)")
    parser.add_argument("--gm-tail", type=float, metavar="S",
                        help="tail transconductance in S; reports tail_term at the chosen n")
    parser.add_argument("--gamma", type=float, default=1.0,
                        help="channel noise factor for tail_term (default 1)")
    args = parser.parse_args(argv)

    try:
        temp_k = read_temperature()
        folder = run_dir(args.dir)
        path = folder / "noise_sweep.txt"
        print(f"reading {path}")
        table = read_wrdata(path, COLUMNS, min_rows=1)
        check_rows(table)
        results, best_n, rows, row = sweep_figures(table, args.chosen, temp_k)
        if args.gm_tail is not None:
            if not np.isfinite(args.gm_tail) or args.gm_tail < 0:
                raise InputError("--gm-tail must be a non-negative number")
            results["tail_term"] = tail_term(args.gamma, args.gm_tail, rows["r_ohm"][row])
    except InputError as error:
        print(f"noise_factor: {error}", file=sys.stderr)
        return 1

    print(f"temperature {temp_k:.2f} K, chosen n {args.chosen:g} at {rows['f0_ghz'][row]:.4f} GHz")
    print(f"lowest noise factor at n {best_n:g}")
    for name, value in results.items():
        print_figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
