import math

import numpy as np
import pytest

from benches import ripplemeas
from benches.waves import WaveError


def modulated_edges(f0, deviation, fm=5e6, stop=450e-9, step=1e-12):
    """Rising edges of a clock whose frequency is f0 + deviation * sin(2 pi fm t)."""
    time = np.arange(0, stop, step)
    cycles = f0 * time + deviation / (2 * math.pi * fm) * (1 - np.cos(2 * math.pi * fm * time))
    return np.interp(np.arange(1, math.floor(cycles[-1])), cycles, time)


# FREQUENCY DEVIATION

def test_deviation_of_known_modulation():
    deviation, mean = ripplemeas.frequency_deviation(modulated_edges(800e6, 0.8e6), 5e6, 50e-9)
    assert deviation == pytest.approx(0.8e6, rel=0.01)
    assert mean == pytest.approx(800e6, rel=1e-4)


def test_deviation_tells_a_factor_of_two():
    full, _ = ripplemeas.frequency_deviation(modulated_edges(800e6, 0.8e6), 5e6, 50e-9)
    half, _ = ripplemeas.frequency_deviation(modulated_edges(800e6, 0.4e6), 5e6, 50e-9)
    assert half == pytest.approx(full / 2, rel=0.02)


def test_deviation_skips_start_up():
    steady = modulated_edges(800e6, 0.8e6)
    edges = np.concatenate([np.arange(0, 40e-9, 2e-9), steady[steady > 41e-9]])
    deviation, _ = ripplemeas.frequency_deviation(edges, 5e6, 50e-9)
    assert deviation == pytest.approx(0.8e6, rel=0.01)


def test_deviation_needs_edges_after_start():
    with pytest.raises(WaveError):
        ripplemeas.frequency_deviation(modulated_edges(800e6, 0.8e6, stop=100e-9), 5e6, 50e-9)


def test_deviation_refuses_edges_out_of_order():
    edges = modulated_edges(800e6, 0.8e6)
    edges[200], edges[201] = edges[201], edges[200]
    with pytest.raises(WaveError):
        ripplemeas.frequency_deviation(edges, 5e6, 50e-9)


# REJECTION

def supply_and_regulated(outer, inner, stop=455e-9):
    time = np.linspace(0, stop, 40001)
    ripple = np.sin(2 * math.pi * 5e6 * time)
    return time, 1.8 + outer * ripple, 1.0 + inner * ripple + 0.05 * np.sin(2 * math.pi * 801.3e6 * time)


def test_rejection_of_known_ripple():
    time, supply, regulated = supply_and_regulated(20e-3, 0.2e-3)
    rejection, outer, inner = ripplemeas.rejection_db(time, supply, regulated, 5e6, 50e-9, 801.3e6)
    assert rejection == pytest.approx(40.0, abs=0.05)
    assert outer == pytest.approx(20e-3, rel=1e-3)
    assert inner == pytest.approx(0.2e-3, rel=0.02)


def test_rejection_tells_a_factor_of_two_and_swapped_nodes():
    time, supply, regulated = supply_and_regulated(20e-3, 0.4e-3)
    rejection, _, _ = ripplemeas.rejection_db(time, supply, regulated, 5e6, 50e-9, 801.3e6)
    assert rejection == pytest.approx(40 - 20 * math.log10(2), abs=0.05)
    swapped, _, _ = ripplemeas.rejection_db(time, regulated, supply, 5e6, 50e-9, 801.3e6)
    assert swapped == pytest.approx(-rejection, abs=1e-6)


def test_rejection_refuses_a_flat_node():
    time, supply, _ = supply_and_regulated(20e-3, 0.0)
    with pytest.raises(WaveError):
        ripplemeas.rejection_db(time, supply, np.full_like(time, 1.0), 5e6, 50e-9, 801.3e6)


def test_rejection_needs_the_clock():
    time, supply, regulated = supply_and_regulated(20e-3, 0.2e-3)
    with pytest.raises(WaveError):
        ripplemeas.rejection_db(time, supply, regulated, 5e6, 50e-9, 0.0)


def test_rejection_refuses_a_garbled_trace():
    time, supply, regulated = supply_and_regulated(20e-3, 0.2e-3)
    regulated[5000] = np.nan
    with pytest.raises(WaveError):
        ripplemeas.rejection_db(time, supply, regulated, 5e6, 50e-9, 801.3e6)
