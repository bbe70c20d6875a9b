"""Tuning range checks"""

import os
import random
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import tuning
from figure_lines import parse_figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
VTUNE = np.round(np.arange(2, 17) * 0.1, 10)


def knee_curve(start_ghz, rise_mhz_per_v, knee_v, fall_mhz_per_v):
    """Straight rise from 0.2 V to the knee, then a straight fall."""
    rise = start_ghz + rise_mhz_per_v * 1e-3 * (np.minimum(VTUNE, knee_v) - 0.2)
    return rise - fall_mhz_per_v * 1e-3 * np.maximum(VTUNE - knee_v, 0)


def reference_bands():
    # Band 0 peaks at 2.68 GHz at 0.6 V and ends at 2.28 GHz
    high = knee_curve(2.60, 200, 0.6, 400)

    # Band 1 peaks at 2.36 GHz at 0.8 V and ends at 1.96 GHz
    low = knee_curve(2.30, 100, 0.8, 500)
    return {0: high, 1: low}


def table_rows(curves):
    return [(band, v, f) for band, frequency in curves.items() for v, f in zip(VTUNE, frequency)]


def write_tuning(folder, rows):
    lines = ["band vtune freq_ghz"]
    lines += [f"{band:d} {v:.6e} {f:.9e}" for band, v, f in rows]
    (folder / "tuning.txt").write_text("\n".join(lines) + "\n")


def run_cli(folder, *options):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.tuning", *options], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def analyse(curves):
    rows = table_rows(curves)
    band, vtune, freq = (np.array(column, dtype=float) for column in zip(*rows))
    return tuning.figures(tuning.split_bands(band, vtune, freq))


# Known curve

REFERENCE = {
    "f_low_ghz": 1.96,
    "f_high_ghz": 2.60,
    # min(2.60, 2.30) - max(2.28, 1.96) = 0.02 GHz
    "overlap_mhz": 20.0,
    "knee_v": 0.8,
    "knee_v_band0": 0.6,
    "knee_v_band1": 0.8,
    "kvco_peak_mhz_per_v": 500.0,
    "top_ghz_band0": 2.60,
    "top_ghz_band1": 2.30,
    "bottom_ghz_band0": 2.28,
    "bottom_ghz_band1": 1.96,
}


def test_reference_curve():
    results = analyse(reference_bands())
    print(results)
    assert list(results) == list(REFERENCE)
    for name, value in REFERENCE.items():
        assert results[name] == pytest.approx(value, rel=1e-6, abs=1e-6), name


def test_reference_curve_cli(tmp_path):
    write_tuning(tmp_path, table_rows(reference_bands()))
    result = run_cli(tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    results = parse_figures(result.stdout)
    assert set(results) == set(REFERENCE)
    for name, value in REFERENCE.items():
        assert results[name] == pytest.approx(value, rel=1e-5, abs=1e-5), name
    assert "band 1 is the low band" in result.stdout


def test_row_order_ignored(tmp_path):
    rows = table_rows(reference_bands())
    write_tuning(tmp_path, rows)
    first = run_cli(tmp_path)

    # Band 1 first, then a shuffle
    write_tuning(tmp_path, rows[15:] + rows[:15])
    second = run_cli(tmp_path)
    random.Random(7).shuffle(rows)
    write_tuning(tmp_path, rows)
    third = run_cli(tmp_path)
    print("three row orders compared")
    assert first.returncode == second.returncode == third.returncode == 0
    assert parse_figures(first.stdout) == parse_figures(second.stdout) == parse_figures(third.stdout)


def test_band_labels_swapped():
    curves = reference_bands()
    results = analyse({0: curves[1], 1: curves[0]})
    print("low band labelled 0")
    for name in ("f_low_ghz", "f_high_ghz", "overlap_mhz", "knee_v", "kvco_peak_mhz_per_v"):
        assert results[name] == pytest.approx(REFERENCE[name], abs=1e-6), name
    assert results["top_ghz_band0"] == pytest.approx(REFERENCE["top_ghz_band1"])
    assert results["bottom_ghz_band1"] == pytest.approx(REFERENCE["bottom_ghz_band0"])
    assert results["knee_v_band0"] == pytest.approx(REFERENCE["knee_v_band1"])


# Shape of a band

def test_falling_curve_top_at_low_rail():
    curves = reference_bands()
    curves[1] = knee_curve(2.40, 0, 0.2, 300)
    results = analyse(curves)
    print(f"falling band: knee {results['knee_v_band1']} V, top {results['top_ghz_band1']} GHz")
    assert results["knee_v_band1"] == pytest.approx(0.2)
    assert results["top_ghz_band1"] == pytest.approx(2.40)
    assert results["bottom_ghz_band1"] == pytest.approx(2.40 - 0.3 * 1.4)


def test_gap_gives_negative_overlap():
    curves = reference_bands()

    # Top of band 1 at 2.10 GHz, below the 2.28 GHz bottom of band 0
    curves[1] = knee_curve(2.10, 100, 0.8, 500)
    results = analyse(curves)
    print(f"gap: overlap {results['overlap_mhz']:.1f} MHz")
    assert results["overlap_mhz"] == pytest.approx((2.10 - 2.28) * 1e3)
    assert results["f_low_ghz"] == pytest.approx(2.16 - 0.4)


def test_doubled_slope_caught():
    curves = reference_bands()
    curves[1] = knee_curve(2.30, 100, 0.8, 1000)
    results = analyse(curves)
    print(f"doubled fall: kvco {results['kvco_peak_mhz_per_v']:.1f} MHz/V")
    assert results["kvco_peak_mhz_per_v"] == pytest.approx(1000.0)
    assert results["bottom_ghz_band1"] == pytest.approx(2.36 - 0.8)


def test_rising_slope_counts_as_magnitude():
    curves = reference_bands()
    curves[0] = knee_curve(2.00, 700, 1.2, 100)
    results = analyse(curves)
    assert results["kvco_peak_mhz_per_v"] == pytest.approx(700.0)


def test_swapped_sign_caught():
    curves = reference_bands()

    # Fall to a valley at 0.6 V, then rise to the end of the sweep
    curves[0] = 2 * 2.60 - knee_curve(2.60, 200, 0.6, 400)
    results = analyse(curves)
    print(f"swapped sign: knee {results['knee_v_band0']} V, top {results['top_ghz_band0']:.3f} GHz")
    assert results["knee_v_band0"] == pytest.approx(1.6)
    assert results["top_ghz_band0"] == pytest.approx(2.52)
    assert results["bottom_ghz_band0"] == pytest.approx(2.52)
    assert results["f_high_ghz"] == pytest.approx(2.52)


# Bad input

def spoiled_rows(fault):
    rows = table_rows(reference_bands())
    if fault == "incomplete":
        del rows[20]
    elif fault == "duplicate":
        rows.append(rows[3])
    elif fault == "zero frequency":
        rows[5] = (rows[5][0], rows[5][1], 0.0)
    elif fault == "negative frequency":
        rows[5] = (rows[5][0], rows[5][1], -1.0)
    elif fault == "unknown band":
        rows[5] = (2, rows[5][1], rows[5][2])
    elif fault == "off grid":
        rows[5] = (rows[5][0], 0.25, rows[5][2])
    elif fault == "one band":
        rows = rows[:15]
    return rows


@pytest.mark.parametrize("fault", [
    "incomplete", "duplicate", "zero frequency", "negative frequency", "unknown band",
    "off grid", "one band", "missing", "empty", "garbled", "nan frequency", "missing column",
])
def test_bad_input_fails(tmp_path, fault):
    write_tuning(tmp_path, spoiled_rows(fault))
    path = tmp_path / "tuning.txt"
    lines = path.read_text().splitlines()
    if fault == "missing":
        path.unlink()
    elif fault == "empty":
        path.write_text("")
    elif fault == "garbled":
        lines[7] = "0 7.0e-01 two"
        path.write_text("\n".join(lines))
    elif fault == "nan frequency":
        lines[7] = "0 7.0e-01 nan"
        path.write_text("\n".join(lines))
    elif fault == "missing column":
        lines[0] = "band vtune"
        path.write_text("\n".join(lines))

    result = run_cli(tmp_path)
    print(f"{fault}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert result.stderr.strip()
    assert parse_figures(result.stdout) == {}
