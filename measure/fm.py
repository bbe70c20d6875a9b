"""Carrier FM by the tail current"""

import argparse
import math
import re
import sys
from dataclasses import dataclass

import numpy as np

from measure.loopgain import InputError, print_figure, read_wrdata, run_dir
from measure.noise_bench import device_totals, read_contributions
from measure.osc import rising_crossings
from measure.rawfile import RawFileError, read_raw

RAW = "fm.raw"
TAIL_TABLE = "fm_tail.txt"
NOISE_DUMP = "fm_noise.txt"

TANK = ("v(xdut.tp)", "v(xdut.tn)")
INDUCTOR = ("i(l.xdut.xind.ln)", "i(l.xdut.xind.lp)")
INJECTION = "i(@iinj[current])"

MODULATION_HZ = 1e6
MODULATION_PERIODS = 2
SETTLE = 200e-9
WINDOW_TOLERANCE = 1e-3
CARRIER_BAND = (0.5e9, 10e9)
MIN_SWING = 10e-3
HYSTERESIS = 0.1
PERIOD_SPREAD = 0.05
EDGE_PERIODS = 3
SINE_RESIDUAL = 0.01
NOISE_AGREEMENT = 1e-3
TOP_CONTRIBUTIONS = 6
KIT_PART = re.compile(r"\.(msky130_fd_pr__\w+|rbody|rhead)$", re.I)
ELEMENT_PREFIX = re.compile(r"^[a-z]\.", re.I)


def log(message):
    print(f"fm: {message}", flush=True)


@dataclass
class Waves:
    time: np.ndarray
    differential: np.ndarray
    tail: np.ndarray
    injected: np.ndarray


@dataclass
class Sine:
    """offset + slope (t - centre) + amplitude cos(2 pi f t + phase)"""

    offset: float
    slope: float
    amplitude: float
    phase: float
    residual: float
    error: float


def load_waves(path):
    plots = [plot for plot in read_raw(path) if plot.names[0].lower() == "time" and not plot.is_complex]
    if not plots:
        raise InputError(f"{path}: no transient plot")
    plot = plots[-1]
    needed = TANK + INDUCTOR + (INJECTION,)
    missing = [name for name in needed if name not in plot]
    if missing:
        raise InputError(f"{path}: missing vector {', '.join(missing)}")
    if plot.points < 4:
        raise InputError(f"{path}: only {plot.points} time points")

    # Drop repeated time points
    time = plot["time"]
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise InputError(f"{path}: time does not increase monotonically")
    keep = np.concatenate(([True], np.diff(time) > 0))
    vectors = {name: plot[name][keep] for name in needed}
    for name, vector in vectors.items():
        if not np.all(np.isfinite(vector)):
            raise InputError(f"{path}: vector {name} holds values that are not finite")
    return Waves(
        time=time[keep],
        differential=vectors[TANK[0]] - vectors[TANK[1]],
        tail=vectors[INDUCTOR[0]] - vectors[INDUCTOR[1]],
        injected=vectors[INJECTION],
    )


def fit_sine(times, values, frequency):
    """Least-squares sine at a known frequency, with an offset and a linear drift."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size < 8:
        raise InputError(f"{times.size} points are too few for a sine fit")
    centre = (times[0] + times[-1]) / 2
    angle = 2 * np.pi * frequency * times
    design = np.column_stack((np.ones_like(times), times - centre, np.cos(angle), np.sin(angle)))
    coefficients, *_ = np.linalg.lstsq(design, values, rcond=None)
    offset, slope, cosine, sine = coefficients
    residual = values - design @ coefficients
    rms = float(np.sqrt(np.mean(residual ** 2)))

    # Estimate the amplitude's standard error from the residual
    spread = rms * math.sqrt(2 / max(times.size - 4, 1))
    return Sine(float(offset), float(slope), float(math.hypot(cosine, sine)),
                float(math.atan2(-sine, cosine)), rms, spread)


def refine_crossings(time, wave, index, estimate):
    """Zero crossings of a cubic spline through the samples, from linear estimates."""
    # Import scipy only here, so that bad inputs are reported without its start-up delay
    from scipy.interpolate import CubicSpline

    spline = CubicSpline(time, wave)
    slope = spline.derivative()
    crossing = estimate.copy()
    for _ in range(4):
        step = spline(crossing) / slope(crossing)
        crossing = np.clip(crossing - np.nan_to_num(step), time[index], time[index + 1])
    return crossing


def carrier_cycles(waves, start, stop):
    """Rising crossings of the tank voltage between start and stop, and the frequency of each cycle."""
    inside = (waves.time >= start) & (waves.time <= stop)
    wave = waves.differential[inside]
    swing = (wave.max() - wave.min()) / 2
    if swing < MIN_SWING:
        raise InputError(f"no oscillation: the tank swing is {swing * 1e3:.2f} mV peak "
                         f"between {start * 1e9:.0f} and {stop * 1e9:.0f} ns")

    # Find rising crossings of the tank voltage about its mean
    time = waves.time[inside]
    centred = wave - wave.mean()
    estimate, index = rising_crossings(time, centred, HYSTERESIS * swing)
    if estimate.size < 3:
        raise InputError("no oscillation: fewer than three rising zero crossings in the fit window")
    crossings = refine_crossings(time, centred, index, estimate)

    # Check that the cycles fill the window and that none was missed or split
    periods = np.diff(crossings)
    median = float(np.median(periods))
    if not CARRIER_BAND[0] <= 1 / median <= CARRIER_BAND[1]:
        raise InputError(f"no oscillation: the carrier is at {1 / median / 1e9:.4f} GHz, "
                         f"outside {CARRIER_BAND[0] / 1e9:g} to {CARRIER_BAND[1] / 1e9:g} GHz")
    if crossings[0] - start > EDGE_PERIODS * median:
        raise InputError(f"no oscillation before {crossings[0] * 1e9:.1f} ns, "
                         f"after the fit window starts at {start * 1e9:.1f} ns")
    if stop - crossings[-1] > EDGE_PERIODS * median:
        raise InputError(f"no oscillation after {crossings[-1] * 1e9:.1f} ns, "
                         f"before the fit window ends at {stop * 1e9:.1f} ns")
    uneven = np.abs(periods / median - 1) > PERIOD_SPREAD
    if np.any(uneven):
        moment = (crossings[:-1] + crossings[1:])[uneven][0] / 2
        raise InputError(f"the carrier is not steady: a cycle at {moment * 1e9:.2f} ns is more than "
                         f"{PERIOD_SPREAD:.0%} off the median period")
    return crossings, 1 / periods


def cycle_means(time, values, crossings):
    """Mean of a waveform over each carrier cycle."""
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[:-1] + values[1:]) / 2)))
    return np.diff(np.interp(crossings, time, charge)) / np.diff(crossings)


def injection_window(waves):
    peak = float(np.max(np.abs(waves.injected)))
    if peak == 0:
        raise InputError(f"the injected current {INJECTION} is zero throughout")

    # Take the last sample before the sine leaves zero as its start
    moving = np.flatnonzero(np.abs(waves.injected) > 1e-6 * peak)[0]
    start = float(waves.time[max(moving - 1, 0)])
    first, stop = start + SETTLE, float(waves.time[-1])
    needed = MODULATION_PERIODS / MODULATION_HZ
    if stop - first < needed * (1 - WINDOW_TOLERANCE):
        raise InputError(f"the fit window from {first * 1e9:.1f} to {stop * 1e9:.1f} ns is shorter than "
                         f"{MODULATION_PERIODS} modulation periods ({needed * 1e9:.0f} ns)")
    return start, first, stop


def modulation(waves):
    """Carrier FM and the currents behind it, over the injection window."""
    start, first, stop = injection_window(waves)
    log(f"injection starts at {start * 1e9:.1f} ns, fit window {first * 1e9:.1f} to {stop * 1e9:.1f} ns")

    # Fit the injected current, which must be a sine at the modulation frequency
    inside = (waves.time >= first) & (waves.time <= stop)
    injected = fit_sine(waves.time[inside], waves.injected[inside], MODULATION_HZ)
    if injected.residual > SINE_RESIDUAL * injected.amplitude:
        raise InputError(f"the injected current is not a {MODULATION_HZ / 1e6:g} MHz sine "
                         f"(residual {injected.residual / injected.amplitude:.1%} of its amplitude)")

    # Fit the frequency of every carrier cycle
    crossings, frequency = carrier_cycles(waves, first, stop)
    midpoints = (crossings[:-1] + crossings[1:]) / 2
    carrier = fit_sine(midpoints, frequency, MODULATION_HZ)
    log(f"{frequency.size} carrier cycles, {carrier.offset / 1e9:.6f} GHz, drift "
        f"{carrier.slope * 1e-12:.3f} MHz/us, residual {carrier.residual / 1e3:.2f} kHz rms")

    # Fit the tail current over each cycle
    tail = fit_sine(midpoints, cycle_means(waves.time, waves.tail, crossings), MODULATION_HZ)
    log(f"tail current {tail.offset * 1e3:.4f} mA, injection {injected.amplitude * 1e6:.2f} uA "
        f"({injected.amplitude / abs(tail.offset):.2%} of it), tail modulation "
        f"{tail.amplitude * 1e6:.2f} uA at {MODULATION_HZ / 1e6:g} MHz")
    return injected, carrier, tail


def phase_lag_deg(reference, signal):
    """Lag of signal behind reference, from -180 to 180 degrees."""
    return (math.degrees(reference.phase - signal.phase) + 180) % 360 - 180


def read_tail_noise(folder):
    path = folder / TAIL_TABLE
    log(f"reading {path}")
    table = read_wrdata(path, ["ct_per_itail_ohm", "tail_noise_pa"], min_rows=1)
    if table["tail_noise_pa"].size != 1:
        raise InputError(f"{path}: {table['tail_noise_pa'].size} rows, exactly one is needed")
    transfer, noise = float(table["ct_per_itail_ohm"][0]), float(table["tail_noise_pa"][0])
    if transfer <= 0 or noise <= 0:
        raise InputError(f"{path}: CT per tail current {transfer:g} ohm and tail noise {noise:g} pA/rtHz "
                         "must be positive")
    return transfer, noise


def instance_powers(values):
    """{instance: density^2}, with the parts of each kit device added up."""
    powers = {}
    for name, power in device_totals(values).items():
        instance = ELEMENT_PREFIX.sub("", KIT_PART.sub("", name))
        powers[instance] = powers.get(instance, 0.0) + power
    return powers


def contributions(folder, transfer, noise_pa):
    """Top contributions to the tail noise as (instance, pA/rtHz, share of the power)."""
    path = folder / NOISE_DUMP
    log(f"reading {path}")
    values = read_contributions(path)
    total = values["onoise_spectrum"]
    if total <= 0:
        raise InputError(f"{path}: onoise_spectrum is not positive")

    # Check the dump against the deck's own figure
    referred = total / transfer * 1e12
    if abs(referred / noise_pa - 1) > NOISE_AGREEMENT:
        raise InputError(f"{path}: onoise_spectrum gives {referred:.4g} pA/rtHz in the tail, "
                         f"but {TAIL_TABLE} holds {noise_pa:.4g}")
    powers = instance_powers(values)
    if not powers:
        raise InputError(f"{path}: no device contributions")
    ranked = sorted(powers.items(), key=lambda item: item[1], reverse=True)
    listed = [(name, math.sqrt(power) / transfer * 1e12, power / total ** 2)
              for name, power in ranked[:TOP_CONTRIBUTIONS]]
    return listed, sum(powers.values()) / total ** 2


def phase_noise_dbc(df_di_hz_per_a, noise_a, offset_hz):
    """L = 10 log10(S_f / (2 f_m^2)), with S_f the one-sided frequency noise in Hz^2/Hz."""
    frequency_noise = (df_di_hz_per_a * noise_a) ** 2
    return 10 * math.log10(frequency_noise / (2 * offset_hz ** 2))


def measure(folder):
    raw = folder / RAW
    log(f"reading {raw}")
    waves = load_waves(raw)
    log(f"{waves.time.size} time points from {waves.time[0] * 1e9:.3f} to {waves.time[-1] * 1e9:.3f} ns")
    injected, carrier, tail = modulation(waves)

    transfer, noise_pa = read_tail_noise(folder)
    listed, covered = contributions(folder, transfer, noise_pa)

    # Combine the dynamic sensitivity with the tail noise
    df_di = carrier.amplitude / injected.amplitude
    lag = phase_lag_deg(injected, carrier)
    log(f"deviation {carrier.amplitude / 1e3:.2f} kHz (standard error {carrier.error / 1e3:.2f} kHz), "
        f"{df_di / 1e9:.4f} MHz/mA lagging the injected current by {lag:.1f} degrees, "
        f"{df_di * math.cos(math.radians(lag)) / 1e9:+.4f} MHz/mA of it in phase")
    log(f"tail noise {noise_pa:.2f} pA/rtHz at {MODULATION_HZ / 1e6:g} MHz, from the noise at CT and "
        f"CT's response of {transfer:.2f} ohm to the tail current; top contributions:")
    for name, density, share in listed:
        log(f"  {name:40s} {density:9.2f} pA/rtHz {share:7.1%}")
    log(f"  the contributions in {NOISE_DUMP} add up to {covered:.1%} of the power")

    return {
        "df_di_1mhz_mhz_per_ma": df_di / 1e9,
        "fm_tail_dbc": phase_noise_dbc(df_di, noise_pa * 1e-12, MODULATION_HZ),
        "carrier_ghz": carrier.offset / 1e9,
        "deviation_khz": carrier.amplitude / 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.fm",
                                     description="Carrier FM by a 1 MHz tail current, and its phase noise term.")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--remove-raw", action="store_true", help=f"remove {RAW} after a good measurement")
    options = parser.parse_args(argv)

    try:
        folder = run_dir(options.dir)
        figures = measure(folder)
    except (InputError, RawFileError) as error:
        print(f"fm: error: {error}", file=sys.stderr)
        return 1

    # Remove the raw file, which is tens of megabytes a run
    if options.remove_raw:
        (folder / RAW).unlink()
        log(f"{RAW} removed after measuring")

    for name, value in figures.items():
        print_figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
