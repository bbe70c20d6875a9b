"""Tests of the finger merge of the extracted core"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "merge_fingers.py"
NFET = "sky130_fd_pr__nfet_01v8"


def log(message):
    print(f"[merge_fingers] {message}", flush=True)


def run(tmp_path, body):
    source = tmp_path / "in.spice"
    target = tmp_path / "out.spice"
    source.write_text(body)
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True,
                          text=True, timeout=60)
    return done, target


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[5] == NFET:
            params = dict(word.split("=") for word in words[6:])
            found[tuple(words[1:5])] = {key: float(text) for key, text in params.items()}
    return found


def test_two_fingers_become_one_device(tmp_path):
    log("two 5 um fingers, the second with drain and source swapped, merge into one 5 um device with m = 2")
    done, target = run(tmp_path, f""".subckt core a g s VSS
X1 a g s VSS {NFET} ad=1 pd=2 as=3 ps=4 w=5 l=0.15
X2 s g a VSS {NFET} ad=10 pd=20 as=30 ps=40 w=5 l=0.15
C1 a VSS 1f
.ends
""")
    assert done.returncode == 0, done.stderr
    found = devices(target)
    assert list(found) == [("a", "g", "s", "VSS")]
    merged = found[("a", "g", "s", "VSS")]
    assert merged["w"] == 5 and merged["m"] == 2 and merged["mult"] == 2 and merged["l"] == 0.15
    assert "nf" not in merged
    assert merged["ad"] == 15.5 and merged["as"] == 6.5
    assert merged["pd"] == 21 and merged["ps"] == 12
    assert "C1 a VSS 1f" in target.read_text()


def test_different_gates_stay_apart(tmp_path):
    log("fingers on different gates or lengths are not merged")
    done, target = run(tmp_path, f""".subckt core a g h s VSS
X1 a g s VSS {NFET} ad=1 pd=1 as=1 ps=1 w=5 l=0.15
X2 a h s VSS {NFET} ad=1 pd=1 as=1 ps=1 w=5 l=0.15
X3 a g s VSS {NFET} ad=1 pd=1 as=1 ps=1 w=5 l=0.5
.ends
""")
    assert done.returncode == 0, done.stderr
    text = target.read_text()
    assert text.count(NFET) == 3


def test_many_fingers_keep_their_own_width(tmp_path):
    log("250 fingers of 5 um become one 5 um device with m = 250, so the model's bins see 5 um")
    fingers = "\n".join(f"X{index} d g s VSS {NFET} ad=1 pd=1 as=1 ps=1 w=5 l=0.15" for index in range(250))
    done, target = run(tmp_path, f".subckt core d g s VSS\n{fingers}\n.ends\n")
    assert done.returncode == 0, done.stderr
    found = devices(target)
    assert found[("d", "g", "s", "VSS")]["w"] == 5
    assert found[("d", "g", "s", "VSS")]["m"] == 250


def test_missing_file_fails(tmp_path):
    log("a missing netlist must fail")
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "missing" in done.stderr
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("line, reason", [
    (f"X1 d g s VSS {NFET} ad=1 pd=1 as=1 ps=1 w=five l=0.15", "not a number"),
    (f"X1 d g s VSS {NFET} ad=1 pd=1 as=1 ps=1 l=0.15", "has no w"),
    (f"X1 d g s VSS {NFET} ad=1 pd=1 as=1 ps=1 w=5 l=0.15 nf=2", "single fingers"),
    (f"X1 d g s VSS {NFET} ad=1 junk w=5 l=0.15", "not a parameter"),
])
def test_garbled_transistor_fails(tmp_path, line, reason):
    log(f"a garbled transistor line must fail: {reason}")
    done, target = run(tmp_path, f".subckt core d g s VSS\n{line}\n.ends\n")
    assert done.returncode != 0
    assert reason in done.stderr
    assert not target.exists()


def test_unterminated_subckt_fails(tmp_path):
    log("a netlist cut off inside its .subckt must fail")
    done, target = run(tmp_path, f".subckt core d g s VSS\nX1 d g s VSS {NFET} w=5 l=0.15\n")
    assert done.returncode != 0
    assert "ends inside" in done.stderr


def test_flattened_nets_get_their_hierarchy_back(tmp_path):
    log("xvar_ga becomes xvar.ga for a listed instance, and other names stay")
    source = tmp_path / "in.spice"
    target = tmp_path / "out.spice"
    source.write_text(".subckt core TP VSS\nC1 TP xvar_ga 1f\nC2 cs xother_n 1f\n.ends\n")
    done = subprocess.run([sys.executable, str(SCRIPT), "--instances", "xvar,xpair", str(source), str(target)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    text = target.read_text()
    assert "C1 TP xvar.ga 1f" in text
    assert "C2 cs xother_n 1f" in text
