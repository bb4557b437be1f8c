import math

import numpy as np
import pytest

from benches import waves
from benches.waves import WaveError


def uneven_time(stop, points, seed=3):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, points)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()


# SINE FIT

def test_fit_reads_amplitude_phase_and_offset():
    time = uneven_time(400e-9, 20000)
    signal = 1.8 + 0.02 * np.cos(2 * math.pi * 5e6 * time + 0.7)
    fit = waves.sine_fit(time, signal, 5e6)
    assert fit["amplitude"] == pytest.approx(0.02, rel=1e-3)
    assert fit["phase"] == pytest.approx(0.7, abs=2e-3)
    assert fit["offset"] == pytest.approx(1.8, abs=1e-5)
    assert fit["periods"] == 2


def test_fit_tells_half_the_amplitude_and_a_swapped_sign():
    time = uneven_time(400e-9, 20000)
    full = waves.sine_fit(time, 0.6e-3 * np.sin(2 * math.pi * 5e6 * time), 5e6)
    half = waves.sine_fit(time, 0.3e-3 * np.sin(2 * math.pi * 5e6 * time), 5e6)
    inverted = waves.sine_fit(time, -0.6e-3 * np.sin(2 * math.pi * 5e6 * time), 5e6)
    assert half["amplitude"] == pytest.approx(full["amplitude"] / 2, rel=1e-3)
    assert abs(abs(inverted["phase"] - full["phase"]) - math.pi) < 1e-2


def test_fit_ignores_drift_and_fast_ripple():
    time = uneven_time(450e-9, 60000)
    signal = (1.0 + 2e5 * time + 1e-3 * np.sin(2 * math.pi * 5e6 * time)
              + 0.05 * np.sin(2 * math.pi * 800e6 * time))
    fit = waves.sine_fit(time, signal, 5e6)
    assert fit["amplitude"] == pytest.approx(1e-3, rel=0.02)
    assert fit["slope"] == pytest.approx(2e5, rel=0.01)


def test_fit_averages_out_fast_ripple():
    time = uneven_time(460e-9, 80000)
    fast = 0.05 * np.sin(2 * math.pi * 801.3e6 * time)
    signal = 1.0 + 2e5 * time + 0.3e-3 * np.sin(2 * math.pi * 5e6 * time) + fast
    fit = waves.sine_fit(time, signal, 5e6, average_over=1 / 801.3e6)
    assert fit["amplitude"] == pytest.approx(0.3e-3, rel=0.01)
    assert fit["periods"] == 2


def test_fit_ignores_harmonics_under_a_drift():
    time = np.linspace(0, 400e-9, 4001)
    signal = (0.3 + 1e5 * time + 1e-3 * np.sin(2 * math.pi * 10e6 * time)
              + 1e-3 * np.cos(2 * math.pi * 15e6 * time))
    assert waves.sine_fit(time, signal, 5e6)["amplitude"] < 1e-6


@pytest.mark.parametrize("time, signal, freq", [
    (np.linspace(0, 100e-9, 1000), np.zeros(1000), 5e6),
    (np.linspace(0, 400e-9, 10), np.zeros(10), 5e6),
    (np.linspace(0, 400e-9, 1000), np.zeros(999), 5e6),
    (np.linspace(0, 400e-9, 1000)[::-1], np.zeros(1000), 5e6),
    (np.linspace(0, 400e-9, 1000), np.full(1000, np.nan), 5e6),
    (np.linspace(0, 400e-9, 1000), np.zeros(1000), 0.0),
])
def test_fit_refuses_short_or_garbled_traces(time, signal, freq):
    with pytest.raises(WaveError):
        waves.sine_fit(time, signal, freq)


@pytest.mark.parametrize("width", [-1e-9, np.nan, 300e-9])
def test_fit_refuses_a_bad_averaging_width(width):
    time = np.linspace(0, 400e-9, 4001)
    with pytest.raises(WaveError):
        waves.sine_fit(time, np.sin(2 * math.pi * 5e6 * time), 5e6, average_over=width)


# PERIOD FREQUENCY

def test_period_frequency_of_known_edges():
    edges = np.array([0.0, 1.25e-9, 2.5e-9, 3.75e-9, 6.25e-9])
    middle, freq = waves.period_frequency(edges)
    assert middle == pytest.approx([0.625e-9, 1.875e-9, 3.125e-9, 5e-9])
    assert freq == pytest.approx([800e6, 800e6, 800e6, 400e6])


@pytest.mark.parametrize("edges", [[], [1e-9], [0.0, 2e-9, 1e-9], [0.0, 1e-9, 1e-9], [0.0, np.nan, 2e-9]])
def test_period_frequency_refuses_bad_edges(edges):
    with pytest.raises(WaveError):
        waves.period_frequency(edges)
