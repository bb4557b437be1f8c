import numpy as np
import pytest

from benches import waves
from benches.waves import WaveError

PERIOD = 20e-9


def uneven_time(stop, seed=3):
    # Uneven steps, as an adaptive transient leaves them.
    steps = np.random.default_rng(seed).uniform(5e-12, 40e-12, size=int(2 * stop / 20e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


# KNOWN ANSWERS

def test_two_sines():
    time = uneven_time(10 * PERIOD)
    signal = 1e-3 * np.sin(2 * np.pi * time / PERIOD + 0.3) + 0.5e-3 * np.cos(6 * np.pi * time / PERIOD)
    found = waves.harmonic_amplitudes(time, 0.8 + signal, PERIOD, 1.3 * PERIOD, 8, 4)
    assert found == pytest.approx([1e-3, 0, 0.5e-3, 0], abs=2e-6)


def test_pulse_train():
    # Pulses of 2 mV for 400 ps: A_k = 2 H / (pi k) |sin(pi k w / T)|.
    height, width = 2e-3, 400e-12
    time = uneven_time(10 * PERIOD)
    signal = height * (np.mod(time - 5e-9, PERIOD) < width)
    found = waves.harmonic_amplitudes(time, signal, PERIOD, 0.5 * PERIOD, 8, 3)
    expected = [2 * height / (np.pi * k) * abs(np.sin(np.pi * k * width / PERIOD)) for k in (1, 2, 3)]
    assert found == pytest.approx(expected, rel=0.03)


def test_doubled_ripple_reads_double():
    time = uneven_time(6 * PERIOD)
    signal = 1e-3 * np.sin(2 * np.pi * time / PERIOD)
    single = waves.harmonic_amplitudes(time, signal, PERIOD, PERIOD, 4, 1)[0]
    double = waves.harmonic_amplitudes(time, 2 * signal, PERIOD, PERIOD, 4, 1)[0]
    assert double == pytest.approx(2 * single, rel=1e-9)
    assert single == pytest.approx(1e-3, rel=1e-3)


def test_drift_is_removed():
    time = uneven_time(10 * PERIOD)
    ripple = 1e-4 * np.sin(2 * np.pi * time / PERIOD)
    for slope in (5e3, -5e3):                    # 100 uV a period either way
        found = waves.harmonic_amplitudes(time, ripple + slope * time, PERIOD, 0.5 * PERIOD, 8, 2)
        assert found == pytest.approx([1e-4, 0], abs=1e-7)


# BAD INPUT

def test_window_outside_run_fails():
    time = uneven_time(4 * PERIOD)
    with pytest.raises(WaveError, match="outside"):
        waves.harmonic_amplitudes(time, np.zeros_like(time), PERIOD, PERIOD, 4, 1)


@pytest.mark.parametrize("period, cycles, count", [(0, 2, 1), (PERIOD, 0, 1), (PERIOD, 2, 0)])
def test_nonsense_arguments_fail(period, cycles, count):
    time = uneven_time(4 * PERIOD)
    with pytest.raises(WaveError):
        waves.harmonic_amplitudes(time, np.zeros_like(time), period, 0.0, cycles, count)


def test_garbled_samples_fail():
    time = uneven_time(4 * PERIOD)
    signal = np.zeros_like(time)
    signal[10] = np.nan
    with pytest.raises(WaveError, match="not a number"):
        waves.harmonic_amplitudes(time, signal, PERIOD, 0.0, 2, 1)
    with pytest.raises(WaveError, match="does not increase"):
        waves.harmonic_amplitudes(time[::-1], np.zeros_like(time), PERIOD, 0.0, 2, 1)
    with pytest.raises(WaveError, match="equal length"):
        waves.harmonic_amplitudes(time, signal[:-1], PERIOD, 0.0, 2, 1)
