"""Tests of the tail 2f0 bench: the netlist split, the roles, the figures and a run on a stand-in"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure.loopgain import InputError
from measure import tail_2f0

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
NFET = "sky130_fd_pr__nfet_01v8"

CORE = f""".subckt kt_core VDD VSS EN BAND VTUNE VREF IREF TP TN CT NBIAS
X3 TP xpair.g1 cs VSS {NFET} l=0.15 w=5 m=60
X33 cs xpair.g2 TN VSS {NFET} l=0.15 w=5 m=60
X6 cs xtail.vcf xtail.x VSS {NFET} l=0.15 w=5 m=216
X29 CT enb cs VSS {NFET} l=0.15 w=5 m=4
X219 TP xfix.gfa sky130_fd_pr__cap_mim_m3_1 l=52.9 w=52.9
.ends kt_core
"""


def log(message):
    print(f"[tail_2f0] {message}", flush=True)


def test_pair_sources_leave_cs():
    log("both pair devices, one written with drain and source swapped, move to the split net")
    text = tail_2f0.split_pair(CORE)
    lines = text.splitlines()
    assert f"X3 TP xpair.g1 {tail_2f0.SPLIT} VSS {NFET} l=0.15 w=5 m=60" in lines
    assert f"X33 {tail_2f0.SPLIT} xpair.g2 TN VSS {NFET} l=0.15 w=5 m=60" in lines
    assert f"X6 cs xtail.vcf xtail.x VSS {NFET} l=0.15 w=5 m=216" in lines
    assert f"X29 CT enb cs VSS {NFET} l=0.15 w=5 m=4" in lines

    log("the probes sit inside kt_core, before its .ends")
    ends = lines.index(".ends kt_core")
    assert lines.index("vkt2f_pair cs kt2f_cs_pair 0") < ends
    assert lines.index("ckt2f_hold kt2f_hold 0 1") < ends


def test_split_fails_without_the_pair():
    log("a core with one pair gate, with none, or without kt_core must fail")
    one = CORE.replace("xpair.g2", "xfix.gfb")
    with pytest.raises(InputError, match="not both"):
        tail_2f0.split_pair(one)
    with pytest.raises(InputError, match="not both"):
        tail_2f0.split_pair(CORE.replace("xpair.g", "xtail.g"))
    with pytest.raises(InputError, match="no kt_core"):
        tail_2f0.split_pair(CORE.replace("kt_core", "kt_other"))

    log("a device on a pair gate that does not join CS to a tank node must fail")
    with pytest.raises(InputError, match="does not join CS"):
        tail_2f0.split_pair(CORE.replace("X3 TP xpair.g1 cs", "X3 TP xpair.g1 VSS"))


def test_roles_from_nets():
    log("the pair, the keeper and the tail are told apart by their nets")
    found = tail_2f0.roles(CORE)
    assert found == {"x3": "pair", "x33": "pair", "x6": "tail", "x29": "keeper", "x219": "other"}


def test_roles_of_the_drawn_keeper_network():
    log("the keeper on ENK is the keeper; the slice's pfet to CT is tail, the diode and RK are other")
    drawn = CORE.replace("X29 CT enb cs", "X29 CT enk cs").replace(
        ".ends kt_core",
        "XPSW xtail.ys xtail.bgt CT CT sky130_fd_pr__pfet_01v8 l=0.15 w=5 m=8\n"
        f"XKD enb enb enk VSS {NFET} l=0.15 w=2 m=1\n"
        "XRK enk enb VSS sky130_fd_pr__res_high_po_0p35 l=60\n"
        ".ends kt_core")
    found = tail_2f0.roles(drawn)
    assert found == {"x3": "pair", "x33": "pair", "x6": "tail", "x29": "keeper", "x219": "other",
                     "xpsw": "tail", "xkd": "other", "xrk": "other"}


def write_dump(path, parts):
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    lines = ["frequency = 4.88e+09", "inoise_spectrum = 1e-09", f"onoise_spectrum = {total:e}"]
    lines += [f"{name} = {value:e}" for name, value in parts.items()]
    path.write_text("\n".join(lines) + "\n")


def test_figures_from_dumps(tmp_path):
    log("tail parts of 3 and 4 pA add to 5 pA held; 1 pA of it reaches the pair, -14 dB")
    device = "onoise.m.xdut.xcore.{}.msky130_fd_pr__nfet_01v8"
    (tmp_path / "tail_2f0_point.txt").write_text("f2_hz 4.9e9\n")
    write_dump(tmp_path / "tail_2f0_held.txt", {device.format("x6"): 3e-12, device.format("x29"): 4e-12,
                                                "onoise_r.xdut.xcore.x7.r1": 4e-12, device.format("x3"): 9e-12})
    write_dump(tmp_path / "tail_2f0_pair.txt", {device.format("x6"): 0.6e-12, device.format("x3"): 9e-12,
                                                "onoise_r.xdut.xcore.x7.r1": 0.8e-12})
    roles = {"x6": "tail", "x7": "tail", "x29": "keeper", "x3": "pair"}
    values = tail_2f0.figures(tmp_path, roles)
    assert values["f2_ghz"] == pytest.approx(4.9)
    assert values["tail_held_pa"] == pytest.approx(5.0, rel=1e-4)
    assert values["tail_pair_pa"] == pytest.approx(1.0, rel=1e-4)
    assert values["pair_share_db"] == pytest.approx(-13.979, abs=0.01)

    log("a device outside the core's netlist, or a dump with no total, must fail")
    with pytest.raises(InputError, match="not in kt_core"):
        tail_2f0.figures(tmp_path, {"x6": "tail", "x29": "keeper", "x3": "pair"})
    (tmp_path / "tail_2f0_pair.txt").write_text("frequency = 4.88e+09\n")
    with pytest.raises(InputError, match="no onoise_spectrum"):
        tail_2f0.figures(tmp_path, roles)


def test_point_file_must_hold_one_frequency(tmp_path):
    log("a missing, garbled or zero 2f0 must fail")
    path = tmp_path / "point.txt"
    with pytest.raises(InputError, match="missing"):
        tail_2f0.read_point(path)
    path.write_text("f2_hz abc\n")
    with pytest.raises(InputError, match="not a number"):
        tail_2f0.read_point(path)
    path.write_text("f2_hz 0\n")
    with pytest.raises(InputError, match="2f0 is"):
        tail_2f0.read_point(path)


STUB = {"stub_l": 1.2e-9, "stub_ctank": 3e-12, "stub_rp": 500.0, "stub_rt": 1e3}

HEADER = """* stand-in header
.param vdd=1.8 band=0 vtune=0.9
.temp 27
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 MF=1
cmim c0 c1 {2e-15 * W * L * MF}
.ends
.subckt sky130_fd_pr__nfet_01v8 d g s b l=1 w=1 m=1
r1 d s {stub_rp} noisy=0
.ends
.subckt stub_resistor a b c
r1 a b {stub_rt}
rc c b 1meg noisy=0
.ends
"""


def run_stub(tmp_path, params):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the bench cannot run")
    header = tmp_path / "header.spice"
    header.write_text(HEADER + "".join(f".param {name}={value!r}\n" for name, value in params.items()))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
               SIGNOFF_NETLIST=str(CASES / "tail_2f0_stub_core.spice"))
    done = subprocess.run([sys.executable, "-m", "measure.tail_2f0", "--vco",
                           str(CASES / "tail_2f0_stub_vco.spice")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)
    found = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return done, found


def answers(p, f2):
    omega = 2 * math.pi * f2
    held = math.sqrt(4 * BOLTZMANN * KELVIN / p["stub_rt"])
    path = 1 / (p["stub_rp"] / 2 + 1 / (1j * omega * 2 * p["stub_ctank"]))
    shunt = 1 / p["stub_rt"] + 1j * omega * 800e-15
    return held, held * abs(path / (shunt + path))


@pytest.mark.parametrize("params", [STUB, dict(STUB, stub_rt=2e3, stub_rp=250.0)], ids=["stub", "rt doubled"])
def test_bench_on_a_stand_in(tmp_path, params):
    log(f"the bench on a linear stand-in with {params}")
    done, found = run_stub(tmp_path, params)
    assert done.returncode == 0, done.stderr + (tmp_path / "run.log").read_text()
    f0 = 1 / (2 * math.pi * math.sqrt(params["stub_l"] * params["stub_ctank"]))
    assert found["f2_ghz"] == pytest.approx(2 * f0 / 1e9, rel=2e-3)
    held, pair = answers(params, found["f2_ghz"] * 1e9)
    log(f"expected {held * 1e12:.3f} pA held and {pair * 1e12:.3f} pA into the pair")
    assert found["tail_held_pa"] == pytest.approx(held * 1e12, rel=0.01)
    assert found["tail_pair_pa"] == pytest.approx(pair * 1e12, rel=0.01)


def test_bench_fails_without_resonance(tmp_path):
    log("a tank that does not resonate between 1.6 and 3.4 GHz must fail the bench")
    done, found = run_stub(tmp_path, dict(STUB, stub_ctank=30e-12))
    assert done.returncode != 0
    assert "tail_pair_pa" not in found
