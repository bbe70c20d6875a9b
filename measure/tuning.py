"""Tuning range of the two bands"""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from measure.loopgain import InputError, print_figure, read_wrdata, run_dir

BANDS = (0, 1)
VTUNE_STEPS = np.arange(2, 17)
VTUNE_STEP_V = 0.1
VTUNE_TOLERANCE_V = 1e-3


@dataclass
class Band:
    vtune: np.ndarray
    freq_ghz: np.ndarray

    @property
    def knee_index(self):
        return int(np.argmax(self.freq_ghz))

    @property
    def knee_v(self):
        return float(self.vtune[self.knee_index])

    @property
    def top_ghz(self):
        return float(np.min(self.freq_ghz[:self.knee_index + 1]))

    @property
    def bottom_ghz(self):
        return float(np.min(self.freq_ghz))

    @property
    def kvco_peak_mhz_per_v(self):
        return float(np.max(np.abs(np.diff(self.freq_ghz) / np.diff(self.vtune))) * 1e3)


def split_bands(band, vtune, freq_ghz):
    """Check the sweep grid and return one Band per band number."""
    band = np.asarray(band, dtype=float)
    vtune = np.asarray(vtune, dtype=float)
    freq_ghz = np.asarray(freq_ghz, dtype=float)

    # Check band numbers and the VTUNE grid
    unknown = sorted(set(band.tolist()) - set(BANDS))
    if unknown:
        raise InputError(f"band {unknown[0]:g} is not 0 or 1")
    steps = np.rint(vtune / VTUNE_STEP_V)
    off_grid = np.abs(vtune - steps * VTUNE_STEP_V) > VTUNE_TOLERANCE_V
    off_grid |= (steps < VTUNE_STEPS[0]) | (steps > VTUNE_STEPS[-1])
    if np.any(off_grid):
        raise InputError(f"VTUNE {vtune[off_grid][0]:g} V is not on the grid "
                         "from 0.2 V to 1.6 V in 0.1 V steps")

    bands = {}
    for number in BANDS:
        rows = band == number
        band_steps = steps[rows].astype(int)
        if not np.any(rows):
            raise InputError(f"band {number} has no points")

        # Reject repeated and missing points
        values, counts = np.unique(band_steps, return_counts=True)
        if np.any(counts > 1):
            raise InputError(f"band {number} has VTUNE {values[counts > 1][0] * VTUNE_STEP_V:.1f} V "
                             "more than once")
        missing = sorted(set(VTUNE_STEPS.tolist()) - set(band_steps.tolist()))
        if missing:
            raise InputError(f"band {number} has no point at VTUNE "
                             f"{', '.join(f'{step * VTUNE_STEP_V:.1f}' for step in missing)} V")

        # Reject points that did not oscillate
        order = np.argsort(band_steps)
        frequency = freq_ghz[rows][order]
        if np.any(frequency <= 0):
            dead = band_steps[order][frequency <= 0][0] * VTUNE_STEP_V
            raise InputError(f"band {number} at VTUNE {dead:.1f} V: frequency is not positive "
                             "(no oscillation)")
        bands[number] = Band(VTUNE_STEPS * VTUNE_STEP_V, frequency)
    return bands


def figures(bands):
    tops = [band.top_ghz for band in bands.values()]
    bottoms = [band.bottom_ghz for band in bands.values()]
    results = {
        "f_low_ghz": min(bottoms),
        "f_high_ghz": max(tops),
        "overlap_mhz": (min(tops) - max(bottoms)) * 1e3,
        "knee_v": max(band.knee_v for band in bands.values()),
    }
    for number in BANDS:
        results[f"knee_v_band{number}"] = bands[number].knee_v
    results["kvco_peak_mhz_per_v"] = max(band.kvco_peak_mhz_per_v for band in bands.values())
    for number in BANDS:
        results[f"top_ghz_band{number}"] = bands[number].top_ghz
    for number in BANDS:
        results[f"bottom_ghz_band{number}"] = bands[number].bottom_ghz
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.tuning",
                                     description="Band edges, overlap and KVCO from the VTUNE sweep.")
    parser.add_argument("--dir", help="run folder with tuning.txt (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    try:
        folder = run_dir(args.dir)
        path = folder / "tuning.txt"
        print(f"reading {path}")
        table = read_wrdata(path, ["band", "vtune", "freq_ghz"], min_rows=1)
        bands = split_bands(table["band"], table["vtune"], table["freq_ghz"])
        results = figures(bands)
    except InputError as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1

    # Log each band
    for number, band in bands.items():
        print(f"band {number}: {band.bottom_ghz:.4f} to {band.top_ghz:.4f} GHz, "
              f"knee at {band.knee_v:.1f} V")
    lower = min(bands, key=lambda number: bands[number].bottom_ghz)
    print(f"band {lower} is the low band")
    if results["overlap_mhz"] < 0:
        print("the bands leave a gap")

    for name, value in results.items():
        print_figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
