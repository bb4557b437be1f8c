import numpy as np

from benches.waves import WaveError as MeasureError
from benches.waves import checked, interpolate, moving_mean

# The loop bench still reaches these through this module.
from benches.waves import crossings, pair_errors  # noqa: F401


def lock_time(ref_times, error, phase_cycles, target_hz, window=16, phase_tol=50e-12,
              freq_tol=1e-3, hold=1e-6):
    """First time after which the loop stays locked to the end of the run.

    ref_times are the reference edges, error the PFD time error at each, and
    phase_cycles the oscillator phase (in cycles) at each.  Over a moving window
    of `window` cycles, the mean time error must stay within phase_tol of its
    final value and the mean oscillator frequency within freq_tol of the target.
    Returns (lock time, final mean error).  Raises MeasureError where the run
    never holds lock, or holds it for less than `hold` before its end.
    """
    ref_times, error, phase_cycles = checked(ref_times, error, phase_cycles)
    mean_error = moving_mean(error, window)
    span = ref_times[window - 1:] - ref_times[:len(ref_times) - window + 1]
    if np.any(span <= 0):
        raise MeasureError("reference edges out of order")
    mean_freq = (phase_cycles[window - 1:] - phase_cycles[:len(phase_cycles) - window + 1]) / span
    final = mean_error[-1]
    good = (np.abs(mean_error - final) <= phase_tol) & (np.abs(mean_freq / target_hz - 1) <= freq_tol)
    if not good[-1]:
        raise MeasureError("the run ends out of lock")
    bad = np.nonzero(~good)[0]
    first = bad[-1] + 1 if bad.size else 0
    locked_at = ref_times[first + window - 1]
    if ref_times[-1] - locked_at < hold:
        raise MeasureError(f"lock held for {(ref_times[-1] - locked_at) * 1e6:.3f} us only")
    return locked_at, final


def ring_phase(ring_edges, at):
    """Ring cycles elapsed at each time in `at`, interpolated between rising edges of one tap."""
    ring_edges = np.asarray(ring_edges, dtype=float)
    at = np.asarray(at, dtype=float)
    if ring_edges.size < 2 or not np.all(np.isfinite(ring_edges)) or np.any(np.diff(ring_edges) <= 0):
        raise MeasureError("too few ring edges, or edges out of order")
    if at.size and (np.nanmin(at) < ring_edges[0] or np.nanmax(at) > ring_edges[-1]):
        raise MeasureError("an edge lies outside the ring edges")
    return np.interp(at, ring_edges, np.arange(ring_edges.size, dtype=float))


def count_errors(div_edges, fb_edges, moduli, words, ring_edges, tolerance=1 / 32):
    """Cycles in which the divider or the retimer counted wrong.

    moduli[j] is the modulus that the divider captured at edge j-1, so it sets the
    interval from divider edge j-1 to j; words[j] is the retimer word captured at
    divider edge j.  Feedback edge j is the first one after divider edge j.  Intervals
    are counted in ring cycles between rising edges of one tap, so the count holds
    while the loop moves the frequency.  A cycle is wrong where the divider interval
    is off by more than a quarter cycle, or the feedback interval is off
    8*M_j + D_j - D_(j-1) eighths by more than `tolerance` cycles, or an edge is missing.
    """
    div_edges, moduli, words = checked(div_edges, moduli, words)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if div_edges.size < 2:
        raise MeasureError("fewer than two divider edges")
    paired = []
    for j, edge in enumerate(div_edges):
        upper = div_edges[j + 1] if j + 1 < div_edges.size else np.inf
        after = fb_edges[(fb_edges > edge) & (fb_edges < upper)]
        paired.append(after[0] if after.size else np.nan)
    div_phase = ring_phase(ring_edges, div_edges)
    fb_phase = ring_phase(ring_edges, np.array(paired))
    errors = 0
    for j in range(1, div_edges.size):
        divided = div_phase[j] - div_phase[j - 1]
        if abs(divided - moduli[j]) > 0.25:
            errors += 1
            continue
        if np.isnan(paired[j]) or np.isnan(paired[j - 1]):
            errors += 1
            continue
        retimed = fb_phase[j] - fb_phase[j - 1]
        expected = moduli[j] + (words[j] - words[j - 1]) / 8
        if abs(retimed - expected) > tolerance:
            errors += 1
    return errors


def mean_power(time, current, volts, start, stop):
    """Mean power drawn from a supply of `volts` between start and stop; current flows out of the source."""
    time, current = checked(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("power window outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.interp(t, time, current)
    return volts * np.trapezoid(i, t) / (stop - start)


def stored_charge(time, nodes, at):
    """Charge held on the filter's capacitors at each time in `at`: the sum of C * v(t).

    nodes is a list of (capacitance in farads, voltage waveform) pairs, one for each
    capacitor to ground. With the hold switch open, the pump is the only path into the
    filter's capacitors other than leakage, so the change of this sum over a window is the
    net charge that the pump delivered in it.
    """
    if not nodes:
        raise MeasureError("no capacitors given")
    total = 0.0
    for capacitance, value in nodes:
        if not np.isfinite(capacitance) or capacitance <= 0:
            raise MeasureError("a capacitance must be positive")
        total = total + capacitance * interpolate(time, value, at)
    return total


def opposes(offset_s, charge_before, charge_after):
    """1 where the pump's net charge moved the control node against the phase offset.

    A positive offset is a late feedback edge, which needs charge up (a faster oscillator).
    """
    if offset_s == 0:
        raise MeasureError("a zero offset has no sign to oppose")
    moved = charge_after - charge_before
    if not np.isfinite(moved):
        raise MeasureError("the charge or voltage is not a number")
    return int(np.sign(moved) == np.sign(offset_s) and moved != 0)


def difference_pct(transistors, model):
    """Largest cycle-by-cycle difference of the model from the transistors, in percent of the
    largest magnitude that the transistor series reaches."""
    transistors, model = checked(transistors, model)
    scale = np.max(np.abs(transistors))
    if scale == 0:
        raise MeasureError("the transistor series is zero throughout, so it sets no scale")
    return float(np.max(np.abs(model - transistors)) / scale * 100)


def worst_part(parts):
    """The part whose difference is largest, as (name, percent)."""
    if not parts:
        raise MeasureError("no part to compare")
    for name, value in parts.items():
        if not np.isfinite(value) or value < 0:
            raise MeasureError(f"part {name} has no valid difference: {value!r}")
    name = max(parts, key=parts.get)
    return name, parts[name]


def sequence_offset(sequence, rows):
    """Index at which rows (one divider word a row) occur in sequence, which must be exactly once."""
    sequence = np.asarray(sequence)
    rows = np.asarray(rows)
    if rows.ndim != 2 or sequence.ndim != 2 or rows.shape[0] == 0 or rows.shape[1] != sequence.shape[1]:
        raise MeasureError("word rows are empty or of unequal width")
    count = rows.shape[0]
    found = [index for index in range(sequence.shape[0] - count + 1)
             if np.array_equal(sequence[index:index + count], rows)]
    if len(found) != 1:
        raise MeasureError(f"the words occur {len(found)} times in the sequence, not once")
    return found[0]
