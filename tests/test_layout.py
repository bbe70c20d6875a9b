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


INSTANCES = {
    "kt_pair": ["C1A", "C1B", "C2A", "C2B", "MK", "MP", "RGA", "RGB"],
    "kt_band": ["CBA", "CBB", "CG", "MPA", "MPB", "MS", "RD1", "RD2", "ROA", "ROB"],
}


def test_make_layout_draws_every_block():
    log("make layout must write each block's cell and its device cells")
    done = subprocess.run(["make", "-s", "layout"], cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stderr
    for block, instances in INSTANCES.items():
        cell = ROOT / "build" / "layout" / f"{block}.mag"
        assert cell.is_file(), block
        used = dict(line.split()[2:0:-1] for line in cell.read_text().splitlines() if line.startswith("use "))
        log(f"{block}: {len(used)} instances")
        assert sorted(used) == instances
        for name in set(used.values()):
            assert (cell.parent / f"{name}.mag").is_file(), name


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
