"""The start-up sources of the osc and fm decks, run alone into 1 kohm under each deck's time step

The osc deck's source must be noise whose value changes through the run at the level that its
comment states, and the same noise again for the same seed: Gaussian samples of 1 uA rms, each
held for 100 ps, are 1 uA rms with a one-sided density of 1 uA times the square root of
2 x 100 ps, 14.1 pA/rtHz, at low frequency. The fm deck's source is stated to be a constant current of a
few nA, and is held to that.
"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
RESISTOR = 1e3
BLOCK = 1e-9
LENGTH = 800e-9


def deck_lines(bench, folder=ROOT / "benches"):
    """The start-up source and the tran line of FOLDER/BENCH.sp."""
    text = (folder / f"{bench}.sp").read_text()
    sources = [line for line in text.splitlines() if line.lower().startswith("ikick ")]
    trans = [line.strip() for line in text.splitlines() if line.strip().lower().startswith("tran ")]
    if len(sources) != 1 or len(trans) != 1:
        raise ValueError(f"{bench}.sp has {len(sources)} ikick lines and {len(trans)} tran lines, not one of each")
    return sources[0], trans[0]


def drive(tmp_path, source, tran, seed=1):
    """Run SOURCE (an ikick line) into 1 kohm with the step of TRAN; return the current in A."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the source cannot run")
    fields = tran.split()
    if len(fields) < 2:
        raise ValueError(f"no time step in {tran!r}")
    step = fields[1]
    value = re.sub(r"^ikick\s+\S+\s+\S+", "ikick 0 n", source, flags=re.IGNORECASE)
    deck = (f"* start-up source alone\n{value}\nr n 0 {RESISTOR:g}\n.option seed={seed}\n"
            f".control\nset num_threads=1\ntran {step} {LENGTH:g} 0 {step}\nlinearize v(n)\n"
            "wrdata out.txt v(n)\n.endc\n.end\n")
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    out = tmp_path / "out.txt"
    if result.returncode != 0 or not out.exists():
        raise RuntimeError(f"ngspice failed on the source:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    data = np.loadtxt(out)
    return data[:, 0], data[:, 1] / RESISTOR


def level(time, current):
    """rms current (A), one-sided density at low frequency (A/rtHz) from 1 ns block means, and mean (A)."""
    step = time[1] - time[0]
    per_block = int(round(BLOCK / step))
    blocks = len(current) // per_block
    if blocks < 100:
        raise ValueError(f"only {blocks} blocks of 1 ns, too few for a density")
    means = current[: blocks * per_block].reshape(blocks, per_block).mean(axis=1)
    return float(current.std()), math.sqrt(2 * BLOCK * means.var()), float(current.mean())


def check_noise(time, current, rms, density):
    """Fail unless the current is noise of the given rms and density in both halves of the run."""
    half = len(current) // 2
    for part in (slice(0, half), slice(half, None)):
        found_rms, _, _ = level(time[part], current[part])
        assert found_rms == pytest.approx(rms, rel=0.15), "rms in one half of the run"
    _, found_density, _ = level(time, current)
    assert found_density == pytest.approx(density, rel=0.25), "one-sided density at low frequency"


OSC_RMS = 1e-6
OSC_DENSITY = 1e-6 * math.sqrt(2 * 100e-12)


def test_osc_source_is_noise_at_its_stated_level(tmp_path):
    source, tran = deck_lines("osc")
    time, current = drive(tmp_path, source, tran)
    check_noise(time, current, OSC_RMS, OSC_DENSITY)
    assert OSC_DENSITY == pytest.approx(14.1e-12, rel=0.01)


def same_for_a_seed(tmp_path, source, tran):
    """True when two runs with seed 1 give the same current and a run with seed 2 another."""
    _, one = drive(tmp_path / "one", source, tran, seed=1)
    _, again = drive(tmp_path / "again", source, tran, seed=1)
    _, two = drive(tmp_path / "two", source, tran, seed=2)
    return np.array_equal(one, again) and np.abs(one - two).max() > 0.5 * np.abs(one).max()


def test_osc_source_follows_the_seed(tmp_path):
    source, tran = deck_lines("osc")
    assert same_for_a_seed(tmp_path, source, tran)


def test_seed_check_fails_on_trnoise(tmp_path):
    """ngspice draws trnoise's white noise from a pool that no seed reaches."""
    assert not same_for_a_seed(tmp_path, "ikick a b dc 0 trnoise(3u 10p 0 0)", "tran 4p 1.45u 0 4p")


def test_check_fails_on_a_constant_source(tmp_path):
    """trrandom held for 10 ps under a 4 ps step keeps one value: the check must refuse it."""
    time, current = drive(tmp_path, "ikick a b dc 0 trrandom(2 10p 0 1u 0)", "tran 4p 1.45u 0 4p")
    with pytest.raises(AssertionError):
        check_noise(time, current, OSC_RMS, OSC_DENSITY)


def test_check_fails_at_half_and_double_level(tmp_path):
    _, tran = deck_lines("osc")
    for amplitude in ("0.5u", "2u"):
        time, current = drive(tmp_path / amplitude, f"ikick a b dc 0 trrandom(2 100p 0 {amplitude} 0)", tran)
        with pytest.raises(AssertionError):
            check_noise(time, current, OSC_RMS, OSC_DENSITY)


def test_fm_source_is_constant_as_stated(tmp_path):
    source, tran = deck_lines("fm")
    time, current = drive(tmp_path, source, tran)
    rms, _, mean = level(time, current)
    assert rms < 0.05 * abs(mean)
    assert 1e-9 < abs(mean) < 10e-9


def test_deck_without_a_source_fails(tmp_path):
    deck = tmp_path / "benches" / "bare.sp"
    deck.parent.mkdir()
    deck.write_text("* no source\n.control\ntran 4p 1n\n.endc\n")
    with pytest.raises(ValueError):
        deck_lines("bare", deck.parent)


def test_garbled_tran_line_fails(tmp_path):
    with pytest.raises(ValueError):
        drive(tmp_path, "ikick a b dc 0 trrandom(2 100p 0 1u 0)", "tran")
