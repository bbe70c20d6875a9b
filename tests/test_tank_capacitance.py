"""Tests of the extracted tank capacitance record"""

import subprocess
import sys
from pathlib import Path

import pytest

from figure_lines import parse_figures
from measure import tank_capacitance as tc

ROOT = Path(__file__).resolve().parents[1]
NETS = ["TP", "TN", "xpair_g1", "xpair_g2", "xvar_ga", "xvar_gb", "xband_sa", "xband_sb", "xfix_gfa", "xfix_gfb"]


def log(message):
    print(f"[tank_capacitance] {message}", flush=True)


def netlist(tmp_path, extra="", tp_to_ground="40f"):
    lines = [".subckt kt_core VDD VSS TP TN CT", f"Cw0 TP VSS {tp_to_ground}", "Cw1 TN VSS 30f",
             "Cw2 TP xvar_ga 0.3p", "Cw3 TP xvar_ga 5f", "X0 TP xvar_ga sky130_fd_pr__cap_mim_m3_1 l=59 w=59"]
    lines += [f"Cw{index + 10} {net} VSS 1f" for index, net in enumerate(NETS[2:])]
    lines += [extra, ".ends"]
    path = tmp_path / "kt_core.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path):
    return subprocess.run([sys.executable, "-m", "measure.tank_capacitance", str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_known_sums(tmp_path):
    log("TP has 40 fF to VSS and 305 fF to the varactor gate; the MIM device is not wiring")
    done = run(netlist(tmp_path))
    assert done.returncode == 0, done.stderr
    figures = parse_figures(done.stdout)
    assert figures["wiring_tp_ff"] == pytest.approx(345.0, abs=0.05)
    assert figures["wiring_tn_ff"] == pytest.approx(30.0, abs=0.05)


def test_sides_in_both_orders(tmp_path):
    log("a larger TN is reported as TN's, not TP's")
    done = run(netlist(tmp_path, extra="Cw9 TN VSS 500f", tp_to_ground="10f"))
    figures = parse_figures(done.stdout)
    assert figures["wiring_tn_ff"] == pytest.approx(530.0, abs=0.05)
    assert figures["wiring_tp_ff"] == pytest.approx(315.0, abs=0.05)


def test_units_are_femtofarads(tmp_path):
    log("2 pF between TP and VSS reads as 2000 fF, not 2 or 2e6")
    done = run(netlist(tmp_path, tp_to_ground="2p"))
    assert parse_figures(done.stdout)["wiring_tp_ff"] == pytest.approx(2305.0, abs=0.05)


def test_missing_file_fails(tmp_path):
    log("a missing netlist must fail")
    done = run(tmp_path / "absent.spice")
    assert done.returncode != 0
    assert "missing" in done.stderr
    assert "wiring_tp_ff" not in done.stdout


def test_garbled_value_fails(tmp_path):
    log("a capacitor with a garbled value must fail")
    done = run(netlist(tmp_path, extra="Cw99 TP VSS lots"))
    assert done.returncode != 0
    assert "not a capacitance" in done.stderr


def test_netlist_without_the_core_fails(tmp_path):
    log("a netlist that lacks a tank net must fail, not report zero")
    path = tmp_path / "other.spice"
    path.write_text(".subckt other A B\nCw0 A B 1f\n.ends\n")
    done = run(path)
    assert done.returncode != 0
    assert "no extracted capacitance" in done.stderr


def test_read_rejects_a_file_with_no_subckt(tmp_path):
    log("a file with no .subckt must fail")
    path = tmp_path / "plain.spice"
    path.write_text("Cw0 TP VSS 1f\n")
    with pytest.raises(tc.NetlistError):
        tc.read_capacitors(path)
