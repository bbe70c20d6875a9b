"""Noise factor checks"""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure import noise_factor as nf
from figure_lines import parse_figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
K = 1.380649e-23
T = 300.0


def ideal_pair_density(n, loop_gain, r_ohm, gamma=1.0, temp_k=T):
    g_m0 = loop_gain * 2 * n / r_ohm

    # Each device drives 4kT gamma g_m0; a differential short takes half of each current
    return 2 * (4 * K * temp_k * gamma * g_m0) / 4


def write_sweep(folder, rows):
    lines = ["n lg r_ohm s_pair s_other f0_ghz"]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (folder / "noise_sweep.txt").write_text("\n".join(lines) + "\n")


def sweep_rows():
    rows = []
    for n, loop_gain, r_ohm, s_other in ((1.5, 3.2, 210.0, 2.0e-23),
                                         (2.0, 2.4, 205.0, 1.5e-23),
                                         (3.0, 1.6, 200.0, 1.2e-23)):
        s_pair = ideal_pair_density(n, loop_gain, r_ohm, temp_k=300.15)
        rows.append((n, loop_gain, r_ohm, s_pair, s_other, 2.45))
    return rows


def run_cli(folder, *options, temp="27"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.pop("SIGNOFF_TEMP", None)
    if temp is not None:
        env["SIGNOFF_TEMP"] = temp
    return subprocess.run([sys.executable, "-m", "measure.noise_factor", *options], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=60)


# Known answers

@pytest.mark.parametrize("n, loop_gain, r_ohm, s_pair, s_other", [
    (1.5, 3.0, 200.0, 3e-23, 1e-23),
    (2.0, 1.2, 150.0, 8e-24, 4e-23),
    (4.0, 6.5, 320.0, 1e-22, 0.0),
])
def test_forms_agree(n, loop_gain, r_ohm, s_pair, s_other):
    i_n2, v_n2 = nf.thesis_generators(s_pair, s_other, r_ohm, n, loop_gain)
    thesis = nf.noise_factor_thesis(r_ohm, n, loop_gain, i_n2, v_n2, T)
    direct = nf.noise_factor(r_ohm, loop_gain, s_pair, s_other, T)
    print(f"n {n}: thesis form {thesis:.6f}, bench form {direct:.6f}")
    assert thesis == pytest.approx(direct, rel=1e-12)
    assert direct == pytest.approx(1 + r_ohm * s_other / (4 * K * T)
                                   + r_ohm * s_pair / (4 * K * T * loop_gain), rel=1e-12)


@pytest.mark.parametrize("loop_gain", [2.0, 4.0])
@pytest.mark.parametrize("n", [1.5, 2.0, 3.0])
def test_ideal_pair_term_is_gamma_n(n, loop_gain):
    r_ohm = 200.0
    s_pair = ideal_pair_density(n, loop_gain, r_ohm)
    pair, other = nf.noise_terms(r_ohm, loop_gain, s_pair, 0.0, T)
    print(f"n {n}, loop gain {loop_gain}: pair term {pair:.6f}")
    assert pair == pytest.approx(n, rel=1e-9)
    assert other == 0
    assert nf.noise_factor(r_ohm, loop_gain, s_pair, 0.0, T) == pytest.approx(1 + n, rel=1e-9)


def test_doubled_resistance_caught():
    s_pair = ideal_pair_density(2.0, 3.0, 200.0)
    pair, _ = nf.noise_terms(400.0, 3.0, s_pair, 0.0, T)
    print(f"R doubled: pair term {pair:.4f}")
    assert pair == pytest.approx(4.0)
    assert pair != pytest.approx(2.0, rel=0.1)

    # The other term scales with R as well
    _, other = nf.noise_terms(400.0, 3.0, s_pair, 1e-23, T)
    assert other == pytest.approx(2 * 200.0 * 1e-23 / (4 * K * T))


def test_doubled_pair_density_caught():
    s_pair = 2 * ideal_pair_density(2.0, 3.0, 200.0)
    pair, _ = nf.noise_terms(200.0, 3.0, s_pair, 0.0, T)
    print(f"s_pair doubled: pair term {pair:.4f}")
    assert pair == pytest.approx(4.0)


def test_tail_term():
    # 4/9 * 9 mS * 200 ohm = 0.8
    assert nf.tail_term(1.0, 9e-3, 200.0) == pytest.approx(0.8)
    assert nf.tail_term(2.0, 9e-3, 200.0) == pytest.approx(1.6)


def test_leeson_by_hand():
    # 10 log10(2kT/P) at 300 K and 1 mW: 10 log10(8.283894e-18) = -170.8177
    # F of 2 adds 10 log10(2) = 3.0103
    # f0 / (2 Q offset) = 2.4e9 / (2 * 10 * 1e6) = 120, and 10 log10(1 + 120^2) = 41.5839
    # Sum: -170.8177 + 3.0103 + 41.5839 = -126.2235
    result = nf.leeson_dbc(2.0, 300.0, 1e-3, 10.0, 2.4e9, 1e6)
    print(f"Leeson: {result:.4f} dBc/Hz")
    assert result == pytest.approx(-126.2235, abs=1e-3)


def test_ratio_suffix():
    assert nf.ratio_suffix(1.5) == "1p5"
    assert nf.ratio_suffix(2.0) == "2"
    assert nf.ratio_suffix(2.25) == "2p25"


# Command line

def test_cli_figures(tmp_path):
    rows = sweep_rows()
    write_sweep(tmp_path, rows)
    result = run_cli(tmp_path, "--chosen", "2")
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    results = parse_figures(result.stdout)
    assert set(results) == {"f_db_n1p5", "lg_n1p5", "f_db_n2", "lg_n2", "f_db_n3", "lg_n3",
                            "f_db", "pair_term", "other_term"}

    # Pair term is n at 27 C, other term is R s_other / 4kT
    other = 205.0 * 1.5e-23 / (4 * K * 300.15)
    assert results["pair_term"] == pytest.approx(2.0, rel=1e-5)
    assert results["other_term"] == pytest.approx(other, rel=1e-5)
    assert results["f_db"] == pytest.approx(10 * math.log10(3.0 + other), rel=1e-5)
    assert results["f_db"] == results["f_db_n2"]
    assert results["lg_n1p5"] == pytest.approx(3.2)
    assert "lowest noise factor at n 1.5" in result.stdout


def test_cli_tail_term(tmp_path):
    write_sweep(tmp_path, sweep_rows())
    result = run_cli(tmp_path, "--chosen", "3", "--gm-tail", "9e-3")
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["tail_term"] == pytest.approx(0.8, rel=1e-6)


def test_row_order_ignored(tmp_path):
    rows = sweep_rows()
    write_sweep(tmp_path, rows)
    forward = run_cli(tmp_path, "--chosen", "1.5")
    write_sweep(tmp_path, rows[::-1])
    backward = run_cli(tmp_path, "--chosen", "1.5")
    print("both row orders compared")
    assert forward.returncode == backward.returncode == 0
    assert forward.stdout == backward.stdout


def test_temperature_used(tmp_path):
    write_sweep(tmp_path, sweep_rows())
    room = parse_figures(run_cli(tmp_path, "--chosen", "2").stdout)
    hot = parse_figures(run_cli(tmp_path, "--chosen", "2", temp="125").stdout)
    expected = 2.0 * 300.15 / 398.15
    print(f"pair term at 125 C {hot['pair_term']:.4f}")
    assert room["pair_term"] == pytest.approx(2.0, rel=1e-5)
    assert hot["pair_term"] == pytest.approx(expected, rel=1e-5)


# Bad input

@pytest.mark.parametrize("fault", [
    "no chosen row", "no SIGNOFF_TEMP", "bad SIGNOFF_TEMP", "missing", "empty", "garbled",
    "missing column", "zero loop gain", "repeated n", "infinite density",
])
def test_bad_input_fails(tmp_path, fault):
    rows = sweep_rows()
    chosen = "2"
    temp = "27"
    if fault == "no chosen row":
        chosen = "2.5"
    elif fault == "no SIGNOFF_TEMP":
        temp = None
    elif fault == "bad SIGNOFF_TEMP":
        temp = "hot"
    elif fault == "zero loop gain":
        rows[1] = (2.0, 0.0) + rows[1][2:]
    elif fault == "repeated n":
        rows.append(rows[0])
    write_sweep(tmp_path, rows)

    path = tmp_path / "noise_sweep.txt"
    lines = path.read_text().splitlines()
    if fault == "missing":
        path.unlink()
    elif fault == "empty":
        path.write_text("")
    elif fault == "garbled":
        lines[2] = lines[2].replace("e", "x", 1)
        path.write_text("\n".join(lines))
    elif fault == "missing column":
        lines[0] = "n lg r_ohm s_pair s_rest f0_ghz"
        path.write_text("\n".join(lines))
    elif fault == "infinite density":
        lines[2] = "2 2.4 205 inf 1e-23 2.45"
        path.write_text("\n".join(lines))

    result = run_cli(tmp_path, "--chosen", chosen, temp=temp)
    print(f"{fault}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert result.stderr.strip()
    assert parse_figures(result.stdout) == {}


def test_chosen_option_required(tmp_path):
    write_sweep(tmp_path, sweep_rows())
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert "--chosen" in result.stderr
