import math

import numpy as np

from benches import waves
from benches.waves import WaveError


def frequency_deviation(edges, ripple_hz, start):
    """Peak deviation at ripple_hz of the period-by-period frequency of the edges after start, and the mean."""
    edges = np.asarray(edges, dtype=float)
    middle, freq = waves.period_frequency(edges[edges >= start])
    fit = waves.sine_fit(middle, freq, ripple_hz)
    if fit["offset"] <= 0:
        raise WaveError("mean frequency is not positive")
    return fit["amplitude"], fit["offset"]


def rejection_db(time, supply, regulated, ripple_hz, start, clock_hz):
    """Supply ripple against regulated ripple at ripple_hz, in dB, with both amplitudes.

    Both nodes are averaged over one clock period first, which removes the ring's own ripple.
    """
    if not clock_hz > 0:
        raise WaveError(f"clock frequency {clock_hz} is not positive")
    time = np.asarray(time, dtype=float)
    window = time >= start
    outer, inner = (waves.sine_fit(time[window], np.asarray(trace, dtype=float)[window], ripple_hz,
                                   average_over=1 / clock_hz)["amplitude"] for trace in (supply, regulated))
    # A flat regulated node means a wrong probe, not a perfect regulator.
    if not outer > 0 or not inner > 1e-7 * outer:
        raise WaveError("no ripple on one of the two nodes")
    return 20 * math.log10(outer / inner), outer, inner
