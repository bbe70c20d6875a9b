"""Tests of the noise bench figures"""

import math
import subprocess
import sys
from pathlib import Path

import pytest
from scipy.constants import k as BOLTZMANN

from measure.loopgain import InputError
from measure.noise_bench import read_contributions, split_densities, sweep

ROOT = Path(__file__).resolve().parents[1]
TEMP_C = 27.0
TEMP_K = TEMP_C + 273.15
PAIR = "onoise.m.xdut.xcore.xpair.xm{}.msky130_fd_pr__nfet_01v8"
TAIL = "onoise.m.xdut.xcore.xtail.xmt1.msky130_fd_pr__nfet_01v8"
VARACTOR = "onoise.m.xdut.xcore.xvar.xmva1.msky130_fd_pr__pfet_01v8"


def log(message):
    print(f"noise_bench test: {message}", flush=True)


def dump(path, pair_channel, pair_parasitic, tail, tank, order=(1, 2)):
    """A noise dump in ngspice's print-all form, densities in A/rtHz."""
    lines = []
    for index in order:
        name = PAIR.format(index)
        lines += [f"{name} = {math.sqrt(pair_channel + pair_parasitic):.10e}",
                  f"{name}.id = {math.sqrt(pair_channel):.10e}",
                  f"{name}.1overf = 0.0000000000e+00",
                  f"{name}.rs = {math.sqrt(pair_parasitic):.10e}"]
    lines += [f"{TAIL} = {math.sqrt(tail):.10e}", f"{TAIL}.id = {math.sqrt(tail):.10e}",
              f"{VARACTOR} = {math.sqrt(tank):.10e}",
              "onoise_r.xdut.xind.rp = 1.0e-12", "onoise_r.xdut.xind.rp_thermal = 1.0e-12",
              "onoise_rsup = 5.0e-13", "frequency = 2.44e+09",
              f"onoise_spectrum = {math.sqrt(2 * pair_channel + tail + tank):.10e}"]
    path.write_text("\n".join(lines) + "\n")


def folder_with(tmp_path, rows):
    text = "target n lg r_ohm f0_ghz\n"
    for label, n, lg, r_ohm, densities in rows:
        text += f"{label} {n} {lg} {r_ohm} 2.44\n"
        dump(tmp_path / f"noise_t{label}", *densities)
    (tmp_path / "noise_points.txt").write_text(text)
    (tmp_path / "gm_tail.txt").write_text("30.0\n")
    return tmp_path


def test_split_counts_channel_once(tmp_path):
    log("pair channel, pair parasitic, tail and tank go to their own sums")
    dump(tmp_path / "noise_t0", 1e-22, 2e-24, 3e-23, 4e-23)
    s_pair, s_other, s_tank = split_densities(read_contributions(tmp_path / "noise_t0"))
    assert s_pair == pytest.approx(2e-22, rel=1e-6, abs=0)
    assert s_other == pytest.approx(2 * 2e-24 + 3e-23, rel=1e-6, abs=0)
    assert s_tank == pytest.approx(4e-23 + 1e-24, rel=1e-6, abs=0)


def test_fixed_capacitance_counts_as_tank(tmp_path):
    log("the MOS capacitor and gate resistor of kt_fixed go to the tank sum")
    path = tmp_path / "noise_t0"
    dump(path, 1e-22, 0.0, 3e-23, 4e-23)
    fixed = ["onoise.m.xdut.xcore.xfix.xmfa.msky130_fd_pr__nfet_01v8 = 3.0e-12",
             "onoise.m.xdut.xcore.xfix.xmfa.msky130_fd_pr__nfet_01v8.id = 1.0e-15",
             "onoise_r.xdut.xcore.xfix.xrga.rbody = 2.0e-12",
             "onoise_r.xdut.xcore.xfix.xrga.rbody_thermal = 2.0e-12"]
    path.write_text(path.read_text() + "\n".join(fixed) + "\n")
    s_pair, s_other, s_tank = split_densities(read_contributions(path))
    assert s_other == pytest.approx(3e-23, rel=1e-6, abs=0)
    assert s_tank == pytest.approx(4e-23 + 1e-24 + 9e-24 + 4e-24, rel=1e-6, abs=0)


def test_known_noise_factor(tmp_path):
    log("an ideal pair with gamma 1 at n 1.5 and LG 2 gives F = 1 + n")
    n, lg, r_ohm = 1.5, 2.0, 300.0
    gm0 = lg * 2 * n / r_ohm
    channel = 2 * BOLTZMANN * TEMP_K * gm0 / 2
    folder = folder_with(tmp_path, [("0", n, lg, r_ohm, (channel, 0.0, 0.0, 0.0))])
    rows = sweep(folder, TEMP_K)
    assert rows[0]["pair"] == pytest.approx(n, rel=1e-6)
    assert rows[0]["factor"] == pytest.approx(1 + n, rel=1e-6)


def test_factor_of_two_in_r_is_caught(tmp_path):
    log("doubling R doubles the terms")
    densities = (1e-22, 0.0, 3e-23, 0.0)
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    single = sweep(folder_with(tmp_path / "a", [("0", 1.5, 2.0, 300.0, densities)]), TEMP_K)
    double = sweep(folder_with(tmp_path / "b", [("0", 1.5, 2.0, 600.0, densities)]), TEMP_K)
    assert double[0]["factor"] - 1 == pytest.approx(2 * (single[0]["factor"] - 1), rel=1e-6)


def test_pair_order_does_not_matter(tmp_path):
    log("unequal rows in both orders give the same drawn figure")
    first = tmp_path / "first"
    second = tmp_path / "second"
    first.mkdir()
    second.mkdir()
    rows = [("0", 1.6, 2.1, 280.0, (1e-22, 1e-24, 2e-23, 5e-23)), ("1.4", 1.4, 2.6, 290.0, (1.2e-22, 1e-24, 2e-23, 5e-23))]
    one = sweep(folder_with(first, rows), TEMP_K)
    two = sweep(folder_with(second, rows[::-1]), TEMP_K)
    assert sorted(row["factor"] for row in one) == pytest.approx(sorted(row["factor"] for row in two))


def run_module(folder, env_temp="27"):
    environment = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    if env_temp is not None:
        environment["SIGNOFF_TEMP"] = env_temp
    return subprocess.run([sys.executable, "-m", "measure.noise_bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    log("the command prints f_db for the drawn divider and each sweep point")
    folder = folder_with(tmp_path, [("0", 1.6, 2.1, 280.0, (1e-22, 0.0, 2e-23, 5e-23)),
                                    ("1.5", 1.5, 2.4, 283.0, (1.1e-22, 0.0, 2e-23, 5e-23))])
    done = run_module(folder)
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert "f_db" in lines and "f_db_n1p5" in lines and "tail_term" in lines


@pytest.mark.parametrize("damage", ["missing dump", "garbled dump", "no drawn row", "no temperature", "no gm"])
def test_bad_inputs_fail(tmp_path, damage):
    log(f"{damage} must fail")
    folder = folder_with(tmp_path, [("0", 1.6, 2.1, 280.0, (1e-22, 0.0, 2e-23, 5e-23))])
    temperature = "27"
    if damage == "missing dump":
        (folder / "noise_t0").unlink()
    elif damage == "garbled dump":
        (folder / "noise_t0").write_text("onoise_spectrum = banana\n")
    elif damage == "no drawn row":
        (folder / "noise_points.txt").write_text("target n lg r_ohm f0_ghz\n1.5 1.5 2.4 283 2.44\n")
        dump(folder / "noise_t1.5", 1e-22, 0.0, 2e-23, 5e-23)
    elif damage == "no temperature":
        temperature = None
    elif damage == "no gm":
        (folder / "gm_tail.txt").unlink()
    done = run_module(folder, temperature)
    assert done.returncode != 0
    assert "noise_bench:" in done.stderr


def test_missing_pair_device_fails(tmp_path):
    log("a dump without both pair devices must fail")
    path = tmp_path / "noise_t0"
    path.write_text(f"{TAIL} = 1e-11\nonoise_spectrum = 1e-11\n")
    with pytest.raises(InputError):
        split_densities(read_contributions(path))


FLAT_CELLS = """.subckt kt_core VDD VSS EN BAND VTUNE VREF IREF TP TN CT NBIAS
X3 TP xpair.g1 cs VSS sky130_fd_pr__nfet_01v8 l=0.15 w=300 nf=60
X34 TN xpair.g2 cs VSS sky130_fd_pr__nfet_01v8 l=0.15 w=300 nf=60
X4 VSS xtail.nb xtail.x VSS sky130_fd_pr__nfet_01v8 l=7.5 w=997.5 nf=105
X11 VTUNE xvar.ga VTUNE VTUNE sky130_fd_pr__pfet_01v8 l=0.15 w=1000 nf=200
X99 CT VDD VSS sky130_fd_pr__res_high_po_5p73 l=1.42
.ends
"""


def flat_dump(path):
    lines = []
    for instance, channel, parasitic in (("x3", 2e-22, 1e-24), ("x34", 2e-22, 1e-24)):
        name = f"onoise.m.xdut.xcore.{instance}.msky130_fd_pr__nfet_01v8"
        lines += [f"{name} = {math.sqrt(channel + parasitic):.10e}", f"{name}.id = {math.sqrt(channel):.10e}",
                  f"{name}.rs = {math.sqrt(parasitic):.10e}"]
    lines += ["onoise.m.xdut.xcore.x4.msky130_fd_pr__nfet_01v8 = %.10e" % math.sqrt(3e-23),
              "onoise.m.xdut.xcore.x11.msky130_fd_pr__pfet_01v8 = %.10e" % math.sqrt(4e-23),
              "onoise_r.xdut.xcore.x99.rbody = %.10e" % math.sqrt(5e-24),
              "onoise_spectrum = 1.0e-11"]
    path.write_text("\n".join(lines) + "\n")


def test_flat_core_roles_come_from_nets(tmp_path):
    log("a flat, extracted core: the pair by its gates, the tail and RCM as active, the varactor as tank")
    from measure.noise_bench import flat_roles
    cells = tmp_path / "cells.spice"
    cells.write_text(FLAT_CELLS)
    roles = flat_roles(cells)
    assert roles == {"x3": "pair", "x34": "pair", "x4": "active", "x11": "tank", "x99": "active"}
    flat_dump(tmp_path / "dump")
    s_pair, s_other, s_tank = split_densities(read_contributions(tmp_path / "dump"), roles)
    assert s_pair == pytest.approx(4e-22, rel=1e-6, abs=0)
    assert s_other == pytest.approx(2e-24 + 3e-23 + 5e-24, rel=1e-6, abs=0)
    assert s_tank == pytest.approx(4e-23, rel=1e-6, abs=0)


def test_flat_device_missing_from_netlist_fails(tmp_path):
    log("a numbered device that the core's netlist lacks must fail, not drop out")
    cells = tmp_path / "cells.spice"
    cells.write_text(FLAT_CELLS.replace("X4 ", "X5 "))
    from measure.noise_bench import flat_roles
    flat_dump(tmp_path / "dump")
    with pytest.raises(InputError):
        split_densities(read_contributions(tmp_path / "dump"), flat_roles(cells))
