"""FM bench measurement tests"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import fm
from measure.rawfile import write_raw
from figure_lines import parse_figures

ROOT = Path(__file__).resolve().parents[1]
CARRIER = 2.4685e9
DEVIATION = 439e3
INJECTED = 45e-6
MODULATION = 1e6
INJECT_AT = 300e-9
STOP = 2.5e-6
TAIL = 3.2e-3
TRANSFER = 154.7
TAIL_NOISE_PA = 430.0
FIGURES = {"df_di_1mhz_mhz_per_ma", "fm_tail_dbc", "carrier_ghz", "deviation_khz"}


def progress(message):
    print(message, flush=True)


# Bench signals

def time_points(stop=STOP, step=8e-12, seed=5):
    """Simulator-like time points with an uneven step."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, int(1.1 * stop / step)) * step
    times = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(times[times < stop], stop)


def bench_waves(times, deviation=DEVIATION, sign=1, drift=0.0, amplitude=0.3, injected=INJECTED):
    """Tank, inductor and injection waveforms with the carrier frequency-modulated by the injection.

    The instantaneous frequency is CARRIER + drift t + sign deviation sin(2 pi f_m (t - t_inj)).
    """
    after = np.maximum(times - INJECT_AT, 0.0)
    angle = 2 * np.pi * MODULATION * after
    phase = 2 * np.pi * (CARRIER * times + drift * times ** 2 / 2)
    phase += sign * 2 * np.pi * deviation / (2 * np.pi * MODULATION) * (1 - np.cos(angle))
    carrier = np.sin(phase)
    current = injected * np.sin(angle)
    tail = TAIL + current
    circulating = 8e-3 * np.cos(phase)
    return {
        "time": times,
        "v(xdut.tp)": 1.3 + amplitude * carrier,
        "v(xdut.tn)": 1.3 - amplitude * carrier,
        "i(l.xdut.xind.ln)": tail / 2 + circulating,
        "i(l.xdut.xind.lp)": -tail / 2 + circulating,
        "i(@iinj[current])": current,
    }


NOISE_DUMP = {
    "frequency": 1e6,
    "inoise_spectrum": 2.6e-11,
    "onoise.m.xdut.xcore.xtail.xmr.msky130_fd_pr__nfet_01v8": 0.8,
    "onoise.m.xdut.xcore.xtail.xmr.msky130_fd_pr__nfet_01v8.1overf": 0.7,
    "onoise.m.xdut.xcore.xtail.xmr.msky130_fd_pr__nfet_01v8.id": 0.3,
    "onoise_r.xdut.xcore.xtail.xrf.rbody": 0.48,
    "onoise_r.xdut.xcore.xtail.xrf.rbody_thermal": 0.48,
    "onoise_r.xdut.xcore.xtail.xrf.rhead": 0.36,
    "onoise_r.xdut.xcore.xtail.xrf.rhead_1overf": 0.0,
}


def write_noise(folder, noise_pa=TAIL_NOISE_PA, dump_pa=None):
    """fm_tail.txt and an fm_noise.txt whose parts are shares of the total (0.8^2 + 0.48^2 + 0.36^2 = 1)."""
    (folder / fm.TAIL_TABLE).write_text(f"ct_per_itail_ohm tail_noise_pa\n{TRANSFER} {noise_pa}\n")
    total = (noise_pa if dump_pa is None else dump_pa) * 1e-12 * TRANSFER
    lines = []
    for name, share in NOISE_DUMP.items():
        value = share if name in ("frequency", "inoise_spectrum") else share * total
        lines.append(f"{name} = {value:.10e}")
    lines.append(f"onoise_spectrum = {total:.10e}")
    (folder / fm.NOISE_DUMP).write_text("\n".join(lines) + "\n")


def write_bench(folder, waves=None):
    write_raw(folder / fm.RAW, bench_waves(time_points()) if waves is None else waves)
    write_noise(folder)


def run_cli(folder, *options):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.fm", *options], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def expected_dbc(deviation, injected, noise_pa):
    """10 log10(S_f / (2 f_m^2)) with S_f = (deviation / injected * noise)^2."""
    frequency_noise = (deviation / injected * noise_pa * 1e-12) ** 2
    return 10 * math.log10(frequency_noise / (2 * MODULATION ** 2))


# Known answers

def test_phase_noise_formula():
    # 10 MHz/mA and 100 pA/rtHz give 1 Hz/rtHz, so L = 10 log10(1 / (2 * 1e12))
    value = fm.phase_noise_dbc(10e9, 100e-12, 1e6)
    progress(f"phase noise term {value:.3f} dBc/Hz")
    assert value == pytest.approx(-123.0103, abs=1e-3)


def test_sine_fit():
    times = np.linspace(0, 2e-6, 4001)
    values = 5.0 + 2e6 * times + 3.0 * np.cos(2 * np.pi * 1e6 * times - 0.5)
    sine = fm.fit_sine(times, values, 1e6)
    progress(f"fit amplitude {sine.amplitude:.6f}, phase {sine.phase:.6f}")
    assert sine.amplitude == pytest.approx(3.0, rel=1e-9)
    assert sine.phase == pytest.approx(-0.5, abs=1e-9)
    assert sine.slope == pytest.approx(2e6, rel=1e-9)
    assert sine.residual < 1e-9


def test_known_deviation(tmp_path):
    write_bench(tmp_path)
    result = run_cli(tmp_path)
    progress(result.stdout)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert set(figures) == FIGURES

    # 439 kHz over 45 uA is 9.756 MHz/mA; 430 pA/rtHz then gives -110.56 dBc/Hz
    assert figures["deviation_khz"] == pytest.approx(439.0, rel=2e-3)
    assert figures["df_di_1mhz_mhz_per_ma"] == pytest.approx(9.7556, rel=2e-3)
    assert figures["fm_tail_dbc"] == pytest.approx(-110.56, abs=0.03)
    assert figures["fm_tail_dbc"] == pytest.approx(expected_dbc(DEVIATION, INJECTED, TAIL_NOISE_PA), abs=0.02)
    assert figures["carrier_ghz"] == pytest.approx(CARRIER / 1e9, rel=1e-6)
    assert "tail modulation 45.00 uA" in result.stdout


@pytest.mark.parametrize("deviation, injected", [(878e3, 45e-6), (439e3, 90e-6), (200e3, 20e-6)])
def test_deviation_scales(tmp_path, deviation, injected):
    write_bench(tmp_path, bench_waves(time_points(), deviation=deviation, injected=injected))
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    progress(f"{deviation / 1e3:g} kHz over {injected * 1e6:g} uA: {figures['df_di_1mhz_mhz_per_ma']:.4f} MHz/mA")
    assert figures["deviation_khz"] == pytest.approx(deviation / 1e3, rel=2e-3)
    assert figures["df_di_1mhz_mhz_per_ma"] == pytest.approx(deviation / injected / 1e9, rel=2e-3)


def test_known_noise(tmp_path):
    write_raw(tmp_path / fm.RAW, bench_waves(time_points()))
    write_noise(tmp_path, noise_pa=860.0)
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr

    # Twice the noise current is 6.02 dB more
    value = parse_figures(result.stdout)["fm_tail_dbc"]
    progress(f"860 pA/rtHz: {value:.3f} dBc/Hz")
    assert value == pytest.approx(-110.56 + 6.02, abs=0.03)


def test_contributions_listed(tmp_path):
    write_bench(tmp_path)
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = [line.split() for line in result.stdout.splitlines() if "pA/rtHz " in line and "%" in line]
    progress("\n".join(" ".join(line) for line in lines))

    # xmr holds 0.8^2 of the power, xrf its body and head together 0.48^2 + 0.36^2
    assert [line[1] for line in lines] == ["xdut.xcore.xtail.xmr", "xdut.xcore.xtail.xrf"]
    assert float(lines[0][2]) == pytest.approx(0.8 * TAIL_NOISE_PA, rel=1e-4)
    assert lines[0][4] == "64.0%"
    assert float(lines[1][2]) == pytest.approx(0.6 * TAIL_NOISE_PA, rel=1e-4)
    assert lines[1][4] == "36.0%"


def test_antiphase_deviation(tmp_path):
    write_bench(tmp_path, bench_waves(time_points(), sign=-1))
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    progress(result.stdout)

    # The figure is a magnitude, and the log gives the phase
    assert parse_figures(result.stdout)["df_di_1mhz_mhz_per_ma"] == pytest.approx(9.7556, rel=2e-3)
    assert re.search(r"by -?180\.0 degrees, -9\.75\d+ MHz/mA of it in phase", result.stdout)
    write_bench(tmp_path)
    assert re.search(r"by -?0\.0 degrees, \+9\.75\d+ MHz/mA of it in phase", run_cli(tmp_path).stdout)


def test_quadrature_deviation(tmp_path):
    waves = bench_waves(time_points())
    times = waves["time"]

    # Shift the injection by a quarter period, so the FM leads it by 90 degrees
    angle = 2 * np.pi * MODULATION * (times - INJECT_AT)
    waves["i(@iinj[current])"] = np.where(times > INJECT_AT, -INJECTED * np.cos(angle), 0.0)
    write_bench(tmp_path, waves)
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    progress(result.stdout)
    assert parse_figures(result.stdout)["df_di_1mhz_mhz_per_ma"] == pytest.approx(9.7556, rel=2e-3)
    assert re.search(r"by -90\.0 degrees, [-+]0\.00\d+ MHz/mA of it in phase", result.stdout)


def test_drift_removed(tmp_path):
    write_bench(tmp_path, bench_waves(time_points(), drift=1e6 / 1e-6))
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    progress(f"1 MHz/us drift: {figures['deviation_khz']:.2f} kHz")
    assert figures["deviation_khz"] == pytest.approx(439.0, rel=2e-3)


def test_raw_removed(tmp_path):
    write_bench(tmp_path)
    result = run_cli(tmp_path, "--remove-raw")
    assert result.returncode == 0, result.stderr
    assert not (tmp_path / fm.RAW).exists()


# No oscillation

def faded(times, case):
    waves = bench_waves(times)
    fade = np.clip(np.abs(times - 1.5e-6) / 10e-9, 0.0, 1.0)
    if case == "dying":
        fade[times > 1.5e-6] = 0.0
    for name in ("v(xdut.tp)", "v(xdut.tn)"):
        waves[name] = 1.3 + (waves[name] - 1.3) * fade
    return waves


@pytest.mark.parametrize("case", ["silent", "small", "dying", "gap", "slow"])
def test_no_oscillation_fails(tmp_path, case):
    times = time_points()
    if case == "silent":
        waves = bench_waves(times, amplitude=0.0)
    elif case == "small":
        waves = bench_waves(times, amplitude=2e-3)
    elif case in ("dying", "gap"):
        waves = faded(times, case)
    else:
        waves = bench_waves(times)
        slow = np.sin(2 * np.pi * 100e6 * times)
        waves["v(xdut.tp)"], waves["v(xdut.tn)"] = 1.3 + 0.3 * slow, 1.3 - 0.3 * slow
    write_bench(tmp_path, waves)
    result = run_cli(tmp_path)
    progress(f"{case}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert parse_figures(result.stdout) == {}
    expected = "not steady" if case == "gap" else "no oscillation"
    assert expected in result.stderr


# Bad input

@pytest.mark.parametrize("fault", [
    "no raw", "empty raw", "garbled raw", "missing vector", "nan vector", "short run", "no injection",
    "injection not a sine", "no tail table", "garbled tail table", "two tail rows", "negative noise",
    "no noise dump", "garbled noise dump", "dump disagrees",
])
def test_bad_input_fails(tmp_path, fault):
    write_bench(tmp_path)
    raw = tmp_path / fm.RAW
    tail = tmp_path / fm.TAIL_TABLE
    dump = tmp_path / fm.NOISE_DUMP
    if fault == "no raw":
        raw.unlink()
    elif fault == "empty raw":
        raw.write_bytes(b"")
    elif fault == "garbled raw":
        raw.write_bytes(b"\x00\x17binary junk\n" * 100)
    elif fault in ("missing vector", "nan vector", "no injection", "injection not a sine"):
        waves = bench_waves(time_points())
        if fault == "missing vector":
            del waves["i(l.xdut.xind.lp)"]
        elif fault == "nan vector":
            waves["v(xdut.tn)"][1000] = np.nan
        elif fault == "no injection":
            waves["i(@iinj[current])"][:] = 0.0
        else:
            waves["i(@iinj[current])"] = np.sign(waves["i(@iinj[current])"]) * INJECTED
        write_raw(raw, waves)
    elif fault == "short run":
        write_raw(raw, bench_waves(time_points(stop=2.4e-6)))
    elif fault == "no tail table":
        tail.unlink()
    elif fault == "garbled tail table":
        tail.write_text("ct_per_itail_ohm tail_noise_pa\n154.7 four\n")
    elif fault == "two tail rows":
        tail.write_text("ct_per_itail_ohm tail_noise_pa\n154.7 430\n154.7 431\n")
    elif fault == "negative noise":
        tail.write_text("ct_per_itail_ohm tail_noise_pa\n154.7 -430\n")
    elif fault == "no noise dump":
        dump.unlink()
    elif fault == "garbled noise dump":
        dump.write_text(dump.read_text().replace("onoise_spectrum = ", "onoise_spectrum = x"))
    elif fault == "dump disagrees":
        write_noise(tmp_path, dump_pa=2 * TAIL_NOISE_PA)

    result = run_cli(tmp_path)
    progress(f"{fault}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert result.stderr.strip()
    assert parse_figures(result.stdout) == {}
    if fault == "no raw":
        assert raw.name in result.stderr
