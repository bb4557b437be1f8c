import math
import os
import resource
import sys

import numpy as np


class WaveError(RuntimeError):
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


def checked(*arrays):
    """Equal, non-empty columns of finite numbers, as float arrays."""
    out = [np.asarray(array, dtype=float) for array in arrays]
    if any(array.ndim != 1 for array in out) or len({array.size for array in out}) != 1 or out[0].size == 0:
        raise WaveError("empty or unequal waveform columns")
    if not all(np.all(np.isfinite(array)) for array in out):
        raise WaveError("waveform holds a value that is not a number")
    return out


def rising_edges(time, signal, threshold):
    """Times at which signal crosses threshold upwards, by linear interpolation."""
    time, signal = checked(time, signal)
    if time.size < 2:
        raise WaveError("fewer than two samples")
    if np.any(np.diff(time) < 0):
        raise WaveError("time runs backwards")
    above = signal >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def falling_edges(time, signal, threshold):
    return rising_edges(time, -np.asarray(signal, dtype=float), -threshold)


def crossings(time, signal, threshold, rising=True):
    if rising:
        return rising_edges(time, signal, threshold)
    return falling_edges(time, signal, threshold)


def interpolate(time, signal, at):
    time, signal = checked(time, signal)
    at = np.asarray(at, dtype=float)
    if at.size and (not np.all(np.isfinite(at)) or at.min() < time[0] or at.max() > time[-1]):
        raise WaveError("sample time outside the run")
    return np.interp(at, time, signal)


def pair_errors(ref_edges, fb_edges, ref_period):
    """Time error t_fb - t_ref of each reference edge with the nearest feedback edge.

    Reference edges with no feedback edge within half a period are dropped, so a
    missing feedback edge shortens the record instead of pairing with a neighbour.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise WaveError("no reference or feedback edges")
    after = np.searchsorted(fb_edges, ref_edges)
    left = fb_edges[np.clip(after - 1, 0, fb_edges.size - 1)]
    right = fb_edges[np.clip(after, 0, fb_edges.size - 1)]
    chosen = np.where(np.abs(left - ref_edges) <= np.abs(right - ref_edges), left, right)
    error = chosen - ref_edges
    keep = np.abs(error) < ref_period / 2
    return ref_edges[keep], error[keep]


def moving_mean(values, window):
    values = np.asarray(values, dtype=float)
    if values.size < window:
        raise WaveError(f"fewer than {window} cycles")
    return np.convolve(values, np.ones(window) / window, mode="valid")


def edge_frequency(edges):
    """Mean frequency over a train of rising edges, from the first to the last."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or not np.all(np.isfinite(edges)):
        raise WaveError("fewer than two edges")
    span = edges[-1] - edges[0]
    if span <= 0:
        raise WaveError("edges do not advance")
    return (edges.size - 1) / span


# TABLES

def read_table(path, names):
    """A table that a bench wrote: a header line of names, then rows of numbers, split by commas or blanks."""
    if not os.path.isfile(path):
        raise WaveError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if not lines:
        raise WaveError(f"{path}: empty")
    split = (lambda line: [field.strip() for field in line.split(",")]) if "," in lines[0] else str.split
    header = split(lines[0])
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveError(f"{path}: no column {', '.join(missing)} (have {', '.join(header)})")
    rows = [split(line) for line in lines[1:]]
    if not rows:
        raise WaveError(f"{path}: no rows")
    if any(len(row) != len(header) for row in rows):
        raise WaveError(f"{path}: a row of another width than the header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not a number")
    return {name: data[:, header.index(name)] for name in names}


# PROGRESS

def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def progress(message):
    """A line for whoever watches the run; figures go to stdout, so this goes to stderr."""
    print(message, file=sys.stderr, flush=True)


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


# SINE FIT AND PERIOD FREQUENCY

def _checked_trace(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise WaveError("time and signal must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise WaveError("a sample is not a number")
    if np.any(np.diff(time) <= 0):
        raise WaveError("time does not increase")
    return time, signal


def sine_fit(time, signal, freq, average_over=None):
    """Amplitude, phase (of a cosine), offset and slope of signal at freq over its last whole periods.

    The trace is resampled onto a uniform grid first, so that the simulator's uneven steps do not
    weight the fit. A straight line is fitted alongside to take up slow drift, and the second and
    third harmonics too, because the line alone is not orthogonal to them and would let them leak in.
    Fast ripple leaks in through the line as well, so a trace that carries it is averaged over
    average_over (one period of the fast ripple) before the fit.
    """
    time, signal = _checked_trace(time, signal)
    if not (math.isfinite(freq) and freq > 0):
        raise WaveError(f"fit frequency {freq} is not positive")
    width = 0.0 if average_over is None else float(average_over)
    if not (math.isfinite(width) and width >= 0):
        raise WaveError(f"averaging width {average_over} is not a time")
    last = time[-1] - width / 2
    periods = math.floor((last - time[0] - width / 2) * freq + 1e-9)
    if periods < 1:
        raise WaveError(f"trace spans less than one period of {freq:.6g} Hz")
    start = last - periods / freq
    count = np.count_nonzero(time >= start)
    if count < 8 * periods:
        raise WaveError("fewer than eight samples a period")
    per_period = max(64, math.ceil(count / periods))
    grid = start + (np.arange(periods * per_period) + 0.5) / (per_period * freq)
    if width > 0:
        area = np.concatenate([[0.0], np.cumsum((signal[1:] + signal[:-1]) / 2 * np.diff(time))])
        values = (np.interp(grid + width / 2, time, area) - np.interp(grid - width / 2, time, area)) / width
    else:
        values = np.interp(grid, time, signal)
    centred = grid - grid.mean()
    angle = 2 * math.pi * freq * grid
    harmonics = [function(order * angle) for order in (1, 2, 3) for function in (np.cos, np.sin)]
    basis = np.column_stack([np.ones_like(grid), centred, *harmonics])
    (offset, slope, cosine, sine, *_), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return {
        "amplitude": float(math.hypot(cosine, sine)),
        "phase": float(math.atan2(-sine, cosine)),
        "offset": float(offset),
        "slope": float(slope),
        "periods": periods,
    }


def period_frequency(edges):
    """Frequency of each period between successive edges, placed at the period's middle."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise WaveError("need at least two edges")
    if not np.all(np.isfinite(edges)):
        raise WaveError("an edge time is not a number")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise WaveError("edges do not advance")
    return (edges[:-1] + edges[1:]) / 2, 1 / periods


def harmonic_amplitudes(time, signal, period, start, cycles, count):
    """Peak amplitudes of harmonics 1 to count of signal over a whole number of periods from start.

    The line through the window's end points is removed first, so a steady drift does not leak
    into the harmonics. The ends lie a whole number of periods apart, so a periodic part is kept.
    """
    time, signal = _checked_trace(time, signal)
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
