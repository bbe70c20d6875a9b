"""Tests of the Makefile's kit check"""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_unknown_kit_fails_clearly():
    print("make: a bench asked for the kit nokit must stop before it simulates", flush=True)
    done = subprocess.run(["make", "-s", "osc", "PDK=nokit"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "kit nokit is not supported" in done.stderr
    assert "signoff sim" not in done.stdout


def test_known_kit_passes_the_check():
    print("make: the kit check passes for sky130A", flush=True)
    done = subprocess.run(["make", "-s", "kit"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
