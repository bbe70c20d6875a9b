"""Loop gain checks"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import loopgain
from figure_lines import parse_figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

R_TANK = 200.0
L_TANK = 2e-9
C_TANK = 2.1e-12
F_TANK = 1 / (2 * np.pi * np.sqrt(L_TANK * C_TANK))


def sweep_grid():
    # Same density as ".ac dec 100 100meg 20g"
    return np.logspace(8, np.log10(2e10), 232)


def parallel_rlc(frequency, r, l, c, g_active=0.0):
    w = 2 * np.pi * frequency
    return 1 / r + g_active + 1j * w * c + 1 / (1j * w * l)


def series_tanks(frequency, g_first, g_second):
    first = parallel_rlc(frequency, R_TANK, L_TANK, C_TANK, g_first)
    second = parallel_rlc(frequency, 150.0, 0.5e-9, 0.8e-12, g_second)
    return 1 / (1 / first + 1 / second)


def write_impedance(path, frequency, y):
    z = 1 / y
    lines = [f"{'frequency':>15s} {'zr':>15s} {'zi':>15s}"]
    lines += [f" {f:.8e}  {zr:.8e}  {zi:.8e}" for f, zr, zi in zip(frequency, z.real, z.imag)]
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, on, tank, off):
    frequency = sweep_grid()
    for name, y in (("on", on), ("tank", tank), ("off", off)):
        write_impedance(folder / f"lg_{name}.txt", frequency, y)


def run_cli(folder, extra_env=None):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.update(extra_env or {})
    return subprocess.run([sys.executable, "-m", "measure.loopgain"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def analyse(on, tank, off):
    frequency = sweep_grid()
    results, _ = loopgain.figures((frequency, on), (frequency, tank), (frequency, off))
    return results


# Ideal parallel tank

@pytest.mark.parametrize("target", [0.5, 1.5, 2.5, 4.0])
def test_ideal_tank_loop_gain(target):
    frequency = sweep_grid()
    g_n = target / R_TANK
    results = analyse(parallel_rlc(frequency, R_TANK, L_TANK, C_TANK, -g_n),
                      parallel_rlc(frequency, R_TANK, L_TANK, C_TANK),
                      parallel_rlc(frequency, R_TANK, L_TANK, C_TANK))
    print(f"target {target}: loop gain {results['loop_gain']:.4f} "
          f"at {results['f_start_ghz']:.4f} GHz")
    assert results["loop_gain"] == pytest.approx(g_n * R_TANK, rel=0.01)
    assert results["f_start_ghz"] * 1e9 == pytest.approx(F_TANK, rel=0.005)
    assert results["r_tank_ohm"] == pytest.approx(R_TANK, rel=0.01)
    assert results["modes"] == (1 if target > 1 else 0)


def test_doubled_conductance_caught():
    frequency = sweep_grid()
    g_n = 2.5 / R_TANK
    results = analyse(parallel_rlc(frequency, R_TANK, L_TANK, C_TANK, -2 * g_n),
                      parallel_rlc(frequency, R_TANK, L_TANK, C_TANK),
                      parallel_rlc(frequency, R_TANK, L_TANK, C_TANK))
    print(f"doubled conductance: loop gain {results['loop_gain']:.4f}")
    assert results["loop_gain"] == pytest.approx(2 * g_n * R_TANK, rel=0.01)
    assert results["loop_gain"] != pytest.approx(g_n * R_TANK, rel=0.01)


# Two resonances

def test_two_resonances_both_start():
    frequency = sweep_grid()
    results = analyse(series_tanks(frequency, -3 / R_TANK, -2 / 150.0),
                      series_tanks(frequency, 0, 0), series_tanks(frequency, 0, 0))
    print(f"two negative tanks: {results['modes']} modes")
    assert results["modes"] == 2


def test_lossy_second_resonance():
    frequency = sweep_grid()
    results = analyse(series_tanks(frequency, -3 / R_TANK, -0.5 / 150.0),
                      series_tanks(frequency, 0, 0), series_tanks(frequency, 0, 0))
    print(f"lossy second tank: {results['modes']} modes")
    assert results["modes"] == 1
    assert results["f_start_ghz"] == pytest.approx(F_TANK / 1e9, rel=0.03)


@pytest.mark.parametrize("first, second", [(3.0, 1.5), (1.5, 3.0)])
def test_larger_loop_gain_wins(first, second):
    frequency = sweep_grid()
    y_on = series_tanks(frequency, -first / R_TANK, -second / 150.0)
    y_tank = series_tanks(frequency, 0, 0)
    found = loopgain.start_up(frequency, y_on, frequency, y_tank)
    results = analyse(y_on, y_tank, y_tank)
    print(f"loop gains {[round(mode.loop_gain, 3) for mode in found]}, "
          f"picked {results['loop_gain']:.3f} at {results['f_start_ghz']:.3f} GHz")
    assert len(found) == 2
    assert results["loop_gain"] == pytest.approx(max(first, second), rel=0.03)
    expected_ghz = 2.456 if first > second else 7.958
    assert results["f_start_ghz"] == pytest.approx(expected_ghz, rel=0.03)


def test_pole_of_admittance_rejected():
    frequency = np.linspace(1e9, 5e9, 401)
    pole = 2.0025e9
    zero = 4.0025e9

    # Rise through a pole at 2 GHz, then through a true zero at 4 GHz
    b = np.where(frequency < 3e9, 1e4 / (frequency - pole), 1e-12 * (frequency - zero))
    found = loopgain.resonances(frequency, -1e-3 + 1j * b)
    print(f"crossings at {[round(f / 1e9, 4) for f, _ in found]} GHz")
    assert len(found) == 1
    assert found[0][0] == pytest.approx(zero, rel=1e-6)


def test_negative_slope_ignored():
    frequency = np.linspace(1e9, 5e9, 401)
    found = loopgain.resonances(frequency, -1e-3 - 1j * 1e-12 * (frequency - 3e9))
    assert found == []


def test_no_crossing_reports_zero(tmp_path):
    frequency = sweep_grid()
    capacitor = 1 / R_TANK + 1j * 2 * np.pi * frequency * C_TANK
    tank = parallel_rlc(frequency, R_TANK, L_TANK, C_TANK)
    write_run(tmp_path, capacitor, tank, tank)
    result = run_cli(tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    results = parse_figures(result.stdout)
    assert results["loop_gain"] == 0
    assert results["modes"] == 0
    assert "f_start_ghz" not in results
    assert "no positive-slope zero crossing" in result.stdout


# Enable low

def test_off_loop_gain():
    frequency = sweep_grid()

    # Peak the active conductance at 5 GHz, away from the tank resonance
    bump = -0.3 / R_TANK * np.exp(-(np.log(frequency / 5e9) / 0.3) ** 2)
    y_tank = parallel_rlc(frequency, R_TANK, L_TANK, C_TANK)
    y_off = y_tank + bump
    results = analyse(y_tank - 2 / R_TANK, y_tank, y_off)
    worst, worst_frequency = loopgain.off_loop_gain(frequency, y_off, frequency, y_tank)
    print(f"off loop gain {results['loop_gain_off']:.4f} at {worst_frequency / 1e9:.3f} GHz")
    assert results["loop_gain_off"] == pytest.approx(0.3, rel=0.01)
    assert worst_frequency == pytest.approx(5e9, rel=0.03)
    assert results["modes_off"] == 0


def test_off_mode_counted():
    frequency = sweep_grid()
    y_tank = parallel_rlc(frequency, R_TANK, L_TANK, C_TANK)
    results = analyse(y_tank - 2 / R_TANK, y_tank, y_tank - 1.2 / R_TANK)
    assert results["modes_off"] == 1
    assert results["loop_gain_off"] == pytest.approx(1.2, rel=0.01)


# Command line

def test_cli_figures(tmp_path):
    frequency = sweep_grid()
    tank = parallel_rlc(frequency, R_TANK, L_TANK, C_TANK)
    write_run(tmp_path, tank - 2.5 / R_TANK, tank, tank - 0.2 / R_TANK)
    result = run_cli(tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    results = parse_figures(result.stdout)
    assert set(results) == {"modes", "loop_gain", "f_start_ghz", "r_tank_ohm",
                            "modes_off", "loop_gain_off"}
    assert results["modes"] == 1
    assert results["loop_gain"] == pytest.approx(2.5, rel=0.01)
    assert results["f_start_ghz"] == pytest.approx(F_TANK / 1e9, rel=0.005)
    assert results["r_tank_ohm"] == pytest.approx(R_TANK, rel=0.01)
    assert results["modes_off"] == 0
    assert results["loop_gain_off"] == pytest.approx(0.2, rel=0.01)


def spoil(folder, name, text):
    (folder / name).write_text(text)


def good_lines(folder):
    return (folder / "lg_on.txt").read_text().splitlines()


@pytest.mark.parametrize("fault", [
    "missing tank", "empty on", "garbled row", "short row", "missing column",
    "nan value", "too few points", "falling frequency",
])
def test_bad_input_fails(tmp_path, fault):
    frequency = sweep_grid()
    tank = parallel_rlc(frequency, R_TANK, L_TANK, C_TANK)
    write_run(tmp_path, tank - 2.5 / R_TANK, tank, tank)
    lines = good_lines(tmp_path)

    # Spoil one file
    if fault == "missing tank":
        (tmp_path / "lg_tank.txt").unlink()
    elif fault == "empty on":
        spoil(tmp_path, "lg_on.txt", "")
    elif fault == "garbled row":
        lines[50] = " 1.2e9  abc  3.0e-1"
        spoil(tmp_path, "lg_on.txt", "\n".join(lines))
    elif fault == "short row":
        lines[50] = " 1.2e9  3.0e-1"
        spoil(tmp_path, "lg_off.txt", "\n".join(lines))
    elif fault == "missing column":
        lines[0] = "frequency zr zq"
        spoil(tmp_path, "lg_tank.txt", "\n".join(lines))
    elif fault == "nan value":
        lines[80] = " 2.0e9  nan  1.0"
        spoil(tmp_path, "lg_on.txt", "\n".join(lines))
    elif fault == "too few points":
        spoil(tmp_path, "lg_on.txt", "\n".join(lines[:4]))
    elif fault == "falling frequency":
        spoil(tmp_path, "lg_on.txt", "\n".join(lines[:1] + lines[:0:-1]))

    result = run_cli(tmp_path)
    print(f"{fault}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert result.stderr.strip()
    assert parse_figures(result.stdout) == {}


def test_missing_run_folder_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "measure.loopgain"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
