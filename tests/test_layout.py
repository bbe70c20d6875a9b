# Layout build tests

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def log(message):
    print(f"[layout] {message}", flush=True)


def draw(*scripts):
    return subprocess.run(["bash", "scripts/draw_layout.sh", *map(str, scripts)], cwd=ROOT,
                          capture_output=True, text=True, timeout=900)


def placed(name):
    cell = ROOT / "build" / "layout" / f"{name}.mag"
    assert cell.is_file(), cell
    used = dict(line.split()[2:0:-1] for line in cell.read_text().splitlines() if line.startswith("use "))
    for device in set(used.values()):
        assert (cell.parent / f"{device}.mag").is_file(), device
    return used


def test_make_layout_draws_the_blocks():
    log("make layout must write each block's cell with its device cells, and the core")
    done = subprocess.run(["make", "-s", "layout"], cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stderr

    log("checking the instances of kt_pair")
    assert sorted(placed("kt_pair")) == ["C1A", "C1B", "C2A", "C2B", "MK", "MP", "RGA", "RGB"]

    log("checking the instances of kt_band")
    assert sorted(placed("kt_band")) == ["CBA", "CBB", "CG", "MPA", "MPB", "MS", "RD1", "RD2", "ROA", "ROB"]

    log("checking the instances of kt_varactor")
    used = placed("kt_varactor")
    rows = [f"MV{side}{row}" for side in "AB" for row in range(4)]
    assert sorted(used) == sorted(["CCA", "CCB", "CR", "RBA", "RBB", *rows])
    assert used["CCA"] == used["CCB"]
    assert used["RBA"] == used["RBB"]
    assert len({used[row] for row in rows}) == 1

    log("checking the instances of kt_fixed")
    used = placed("kt_fixed")
    rows = [f"MF{side}{row}" for side in "AB" for row in range(2)]
    assert sorted(used) == sorted(["CXA", "CXB", "MBF", "RB", "RGA", "RGB", "RT", *rows])
    assert used["CXA"] == used["CXB"]
    assert used["RGA"] == used["RGB"]
    assert len({used[row] for row in rows}) == 1

    log("checking the instances of kt_tail")
    used = placed("kt_tail")
    units = [name for name in used if name.startswith(("MR_", "MN_", "MT_", "MS_", "MD_"))]
    others = sorted(set(used) - set(units))
    assert others == sorted(["MC1", "MC2", "MCS", "MSW", "MCV1", "MCV2", "MCB", "MBB", "MREP", "MPD", "MIN",
                             "MP1", "MP2", "MP3", "MP4", "MIP", "RVC", "RREP", "RF", "RE1", "RE2", "RT1",
                             "RT2", "CE", "CT1"])
    assert len({used[name] for name in units}) == 1
    roles = {role: sum(name.startswith(role + "_") for name in units) for role in ("MR", "MN", "MT", "MS", "MD")}
    assert roles == {"MR": 5, "MN": 10, "MT": 160, "MS": 40, "MD": 82}

    log("checking the instances of kt_core")
    used = placed("kt_core")
    assert used == {"TAIL": "kt_tail", "PAIR": "kt_pair", "BAND": "kt_band", "FIX": "kt_fixed",
                    "VAR": "kt_varactor", "RCM": used["RCM"]}
    assert used["RCM"].startswith("sky130_fd_pr__res_high_po_5p73_")


def test_unknown_layer_fails():
    log("a script that paints an unknown layer must fail the build")
    done = draw(CASES / "layout_bad_layer.tcl")
    assert done.returncode != 0
    assert "Unrecognized layer" in done.stderr


def test_script_without_cell_fails():
    log("a script that writes no cell must fail the build")
    done = draw(CASES / "layout_no_cell.tcl")
    assert done.returncode != 0
    assert "wrote no build/layout/layout_no_cell.mag" in done.stderr


def test_missing_script_fails():
    log("a script that does not exist must fail the build")
    done = draw(CASES / "no_such_block.tcl")
    assert done.returncode != 0
