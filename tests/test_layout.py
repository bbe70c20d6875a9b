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
    used = placed("kt_pair")
    assert sorted(used) == ["C1A", "C1B", "C2A", "C2B", "CSA", "CSB", "MK", "MP", "RGA", "RGB"]
    assert used["CSA"] == used["CSB"]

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
    assert others == sorted(["MC1", "MC2", "MCS", "MSW", "MSB", "MBN", "MBP", "MBC", "MCV1", "MCV2", "MCB",
                             "MBB", "MREP", "MPD", "MIN", "MP1", "MP2", "MP3", "MP4", "MIP", "RVC", "RREP",
                             "RF", "RE1", "RE2", "RT1", "RT2", "CE", "CT1"])
    assert used["MSB"] == used["MSW"]
    assert used["MBN"] == used["MIN"]
    assert used["MBP"] == used["MIP"]
    assert len({used[name] for name in units}) == 1
    roles = {role: sum(name.startswith(role + "_") for name in units) for role in ("MR", "MN", "MT", "MS", "MD")}
    assert roles == {"MR": 5, "MN": 10, "MT": 160, "MS": 40, "MD": 82}

    log("checking the instances of kt_core")
    used = placed("kt_core")
    assert used == {"TAIL": "kt_tail", "PAIR": "kt_pair", "BAND": "kt_band", "FIX": "kt_fixed",
                    "VAR": "kt_varactor", "RCM": used["RCM"], "RK": used["RK"], "CK": used["CK"],
                    "MKD": used["MKD"]}
    assert used["RCM"].startswith("sky130_fd_pr__res_high_po_5p73_")
    assert used["RK"].startswith("sky130_fd_pr__res_high_po_0p35_")
    assert used["CK"].startswith("sky130_fd_pr__cap_mim_m3_1_")
    assert used["MKD"].startswith("sky130_fd_pr__nfet_01v8_")

    log("checking the tank rails that kt_core records")
    check_rails(ROOT / "build" / "layout" / "kt_core.rails")


def check_rails(path):
    assert path.is_file(), path
    bars, taps, ports = [], {}, {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        kind = fields[0]
        if kind == "bar":
            net, layer = fields[1:3]
            x1, y1, x2, y2 = map(float, fields[3:7])
            assert layer in ("metal4", "metal5") and x2 > x1 and y2 > y1, line
            bars.append((net, x1, y1, x2, y2))
        elif kind == "tap":
            taps[tuple(fields[1:3])] = tuple(map(float, fields[3:5]))
        elif kind == "port":
            ports[fields[1]] = tuple(map(float, fields[2:4]))
        else:
            raise AssertionError(f"unknown record: {line}")
    assert sorted(ports) == ["TN", "TP"]
    assert sorted(taps) == sorted((block, net) for block in ("pair", "band", "fixed", "varactor") for net in ("TP", "TN"))
    points = [(net, point) for net, point in ports.items()] + [(net, point) for (_, net), point in taps.items()]
    for net, (x, y) in points:
        assert any(bar[0] == net and on_centre_line(bar, x, y) for bar in bars), (net, x, y)


def on_centre_line(bar, x, y):
    _, x1, y1, x2, y2 = bar
    if not (x1 - 1e-3 <= x <= x2 + 1e-3 and y1 - 1e-3 <= y <= y2 + 1e-3):
        return False
    if y2 - y1 > x2 - x1:
        return abs(x - (x1 + x2) / 2) < 1e-3
    return abs(y - (y1 + y2) / 2) < 1e-3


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
