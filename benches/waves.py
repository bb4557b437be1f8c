import math
import os
import sys

import numpy as np


class WaveError(Exception):
    pass


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise WaveError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(header) < 2:
        raise WaveError(f"{path}: no vector names in the first line")
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two samples")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise WaveError(f"{path}: {len(header)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a sample is not a number")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name.lower(): data[:, k] for k, name in enumerate(header)}


def column(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise WaveError(f"no vector {name} (have {', '.join(waves)})") from None


def rising_edges(time, signal, threshold):
    """Times at which signal crosses threshold upwards, by linear interpolation."""
    above = signal >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def falling_edges(time, signal, threshold):
    return rising_edges(time, -signal, -threshold)


def print_figure(name, value):
    if not math.isfinite(value):
        raise WaveError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("SIGNOFF_DIR is not set")
    return folder


def main_guard(function):
    try:
        function()
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


def harmonic_amplitudes(time, signal, period, start, cycles, count):
    """Peak amplitudes of harmonics 1 to count of signal over a whole number of periods from start.

    The line through the window's end points is removed first, so a steady drift does not leak
    into the harmonics. The ends lie a whole number of periods apart, so a periodic part is kept.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise WaveError("time and signal must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise WaveError("a sample is not a number")
    if np.any(np.diff(time) <= 0):
        raise WaveError("time does not increase")
    if not (period > 0 and cycles >= 1 and count >= 1):
        raise WaveError("period, cycles and count must be positive")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1]:
        raise WaveError("the window lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, signal)
    v = v - (v[0] + (v[-1] - v[0]) * (t - start) / (stop - start))
    span = stop - start
    amplitudes = []
    for k in range(1, count + 1):
        phase = 2 * np.pi * k * (t - start) / period
        cosine = np.trapezoid(v * np.cos(phase), t) * 2 / span
        sine = np.trapezoid(v * np.sin(phase), t) * 2 / span
        amplitudes.append(float(np.hypot(cosine, sine)))
    return np.array(amplitudes)
