"""Start-up loop gain of the tank"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MIN_POINTS = 10


class InputError(Exception):
    pass


def read_wrdata(path, columns, min_rows=MIN_POINTS):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise InputError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot be read ({error})") from None

    # Split into header and rows
    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise InputError(f"{path}: file is empty")
    header = [name.lower() for name in lines[0][1]]
    for name in columns:
        if name not in header:
            raise InputError(f"{path}: no column '{name}' in the header ({' '.join(lines[0][1])})")
        if header.count(name) > 1:
            raise InputError(f"{path}: column '{name}' appears twice in the header")
    rows = lines[1:]
    if len(rows) < min_rows:
        raise InputError(f"{path}: {len(rows)} data rows, at least {min_rows} are needed")

    # Parse the numbers
    table = np.empty((len(rows), len(header)))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != len(header):
            raise InputError(f"{path}, line {number}: {len(fields)} fields but {len(header)} columns")
        try:
            table[index] = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{path}, line {number}: not a number in '{' '.join(fields)}'") from None
        bad = [header[column] for column in range(len(header)) if not np.isfinite(table[index, column])]
        if bad:
            raise InputError(f"{path}, line {number}: non-finite {', '.join(bad)}")
    return {name: table[:, header.index(name)] for name in columns}


def print_figure(name, value):
    if isinstance(value, (int, np.integer)):
        print(f"{name} = {value}")
    else:
        # Adding 0.0 prints a negative zero as 0
        print(f"{name} = {float(value) + 0.0:.6g}")


def run_dir(option):
    folder = option or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise InputError("no run folder: give --dir or set SIGNOFF_DIR")
    return Path(folder)


def read_admittance(path):
    table = read_wrdata(path, ["frequency", "zr", "zi"])
    frequency = table["frequency"]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise InputError(f"{path}: frequency must be positive and strictly rising")
    z = table["zr"] + 1j * table["zi"]
    if np.any(z == 0):
        raise InputError(f"{path}: impedance is exactly zero at {frequency[z == 0][0] / 1e9:.4g} GHz")
    return frequency, 1 / z


def resonances(frequency, y):
    """Positive-slope zero crossings of B as (frequency, G) pairs.

    A mode starts where B = 0 with dB/df > 0 and G < 0 ("Monolithic RF LC
    voltage-controlled oscillator", section 2.1, conditions 2.8a to 2.8c).
    """
    b = y.imag
    g = y.real
    found = []
    for i in range(len(b) - 1):
        if not b[i] < 0 <= b[i + 1]:
            continue

        # Reject poles of Y: there |B| shrinks away from the bracket on both
        # sides, while at a true zero it keeps growing.
        if i > 0 and b[i - 1] >= b[i]:
            continue
        if i + 2 < len(b) and b[i + 2] <= b[i + 1]:
            continue

        # Interpolate the crossing
        t = -b[i] / (b[i + 1] - b[i])
        found.append((frequency[i] + t * (frequency[i + 1] - frequency[i]),
                      g[i] + t * (g[i + 1] - g[i])))
    return found


def count_modes(crossings):
    return sum(1 for _, g in crossings if g < 0)


def tank_conductance(frequency_tank, y_tank, frequency):
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    low = frequency_tank[0] * (1 - 1e-9)
    high = frequency_tank[-1] * (1 + 1e-9)
    if np.any(frequency < low) or np.any(frequency > high):
        raise InputError("the tank sweep does not cover the frequencies of the other sweeps")
    g = np.interp(frequency, frequency_tank, y_tank.real)
    if np.any(g <= 0):
        raise InputError(f"tank conductance is not positive at {frequency[g <= 0][0] / 1e9:.4g} GHz")
    return g


@dataclass
class Resonance:
    frequency: float
    g_total: float
    g_tank: float

    @property
    def loop_gain(self):
        return -(self.g_total - self.g_tank) / self.g_tank

    @property
    def r_tank(self):
        return 1 / self.g_tank


def start_up(frequency_on, y_on, frequency_tank, y_tank):
    crossings = resonances(frequency_on, y_on)
    if not crossings:
        return []
    g_tank = tank_conductance(frequency_tank, y_tank, [f for f, _ in crossings])
    return [Resonance(f, g, gt) for (f, g), gt in zip(crossings, g_tank)]


def off_loop_gain(frequency_off, y_off, frequency_tank, y_tank):
    g_tank = tank_conductance(frequency_tank, y_tank, frequency_off)
    ratio = -(y_off.real - g_tank) / g_tank
    worst = int(np.argmax(ratio))
    return float(ratio[worst]), float(frequency_off[worst])


def figures(on, tank, off):
    """Figures from (frequency, Y) pairs of the three sweeps."""
    results = {}
    found = start_up(*on, *tank)
    results["modes"] = sum(1 for mode in found if mode.g_total < 0)
    if found:
        best = max(found, key=lambda mode: mode.loop_gain)
        results["loop_gain"] = best.loop_gain
        results["f_start_ghz"] = best.frequency / 1e9
        results["r_tank_ohm"] = best.r_tank
    else:
        results["loop_gain"] = 0
    results["modes_off"] = count_modes(resonances(*off))
    results["loop_gain_off"] = off_loop_gain(*off, *tank)[0]
    return results, found


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.loopgain",
        description="Start-up loop gain from the differential tank impedance.")
    parser.add_argument("--dir", help="run folder with lg_on.txt, lg_tank.txt and lg_off.txt "
                                      "(default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    try:
        folder = run_dir(args.dir)
        sweeps = {}
        for name in ("on", "tank", "off"):
            path = folder / f"lg_{name}.txt"
            print(f"reading {path}")
            sweeps[name] = read_admittance(path)
        results, found = figures(sweeps["on"], sweeps["tank"], sweeps["off"])
    except InputError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1

    # Log every resonance
    for mode in found:
        state = "starts" if mode.g_total < 0 else "does not start"
        print(f"resonance at {mode.frequency / 1e9:.4f} GHz: loop gain {mode.loop_gain:.3f}, "
              f"tank {mode.r_tank:.1f} ohm, {state}")
    if not found:
        print("no positive-slope zero crossing of the susceptance with enable high")

    for name, value in results.items():
        print_figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
