import numpy as np
import pytest

from benches import overspeed
from benches.overspeed import MISCOUNT, NO_EDGE, RIGHT, OverspeedError, divider_outcome

RING = 450e-12
DELAY = 310e-12                                 # divider output after its clock edge
START, STOP = 25e-9, 85e-9


def ring_edges(stop=90e-9):
    return np.arange(1, int(stop / RING)) * RING


def divider_edges(lengths, first=20):
    """Output edges after ring edges first, first + lengths[0], ... plus the divider's delay."""
    ring = ring_edges()
    index = np.cumsum([first, *lengths])
    index = index[index < ring.size]
    return ring[index] + DELAY


def steady(modulus, count=30):
    return divider_edges([modulus] * count)


# KNOWN ANSWERS

def test_right_count():
    result = divider_outcome(ring_edges(), steady(15), 15, START, STOP)
    assert result["state"] == RIGHT
    assert result["wrong_periods"] == 0
    # 60 ns of 450 ps periods is 133 ring periods, so eight or nine output edges.
    assert result["div_edges"] in (8, 9)
    assert result["longest_gap_periods"] == pytest.approx(15, abs=1e-9)
    assert result["div_count"] == 15


def test_half_the_modulus_is_wrong_every_period():
    result = divider_outcome(ring_edges(), steady(30), 15, START, STOP)
    assert result["state"] == MISCOUNT
    # Every 30-period output is wrong; the stretches before and after add at most two more.
    assert result["div_edges"] in (4, 5)
    assert result["wrong_periods"] >= result["div_edges"] - 1
    assert result["div_count"] == 30


def test_one_short_every_period():
    # A first cell that misses its swallow at speed divides by one less, every cycle.
    result = divider_outcome(ring_edges(), steady(14), 15, START, STOP)
    assert result["state"] == MISCOUNT
    assert result["div_count"] == 14
    assert result["wrong_periods"] == result["div_edges"] - 1


def test_one_period_long_by_one():
    lengths = [15] * 30
    lengths[4] = 16
    result = divider_outcome(ring_edges(), divider_edges(lengths), 15, START, STOP)
    assert result["state"] == MISCOUNT
    assert result["wrong_periods"] == 1
    assert result["longest_gap_periods"] == pytest.approx(16, abs=1e-9)


def test_divider_stops_inside_the_window():
    edges = steady(15)
    edges = edges[edges < 50e-9]
    result = divider_outcome(ring_edges(), edges, 15, START, STOP)
    assert result["state"] == MISCOUNT
    assert result["wrong_periods"] == 1
    assert result["longest_gap_periods"] > 50


def test_no_edge():
    edges = steady(15)
    result = divider_outcome(ring_edges(), edges[edges < 20e-9], 15, START, STOP)
    assert result["state"] == NO_EDGE
    assert result["div_edges"] == 0
    assert result["div_count"] == 0
    assert result["longest_gap_periods"] == pytest.approx(133, abs=1)


@pytest.mark.parametrize("first, second", [(16, 17), (17, 16)])
def test_longest_gap_either_order(first, second):
    lengths = [15] * 30
    lengths[3], lengths[6] = first, second
    result = divider_outcome(ring_edges(), divider_edges(lengths), 15, START, STOP)
    assert result["longest_gap_periods"] == pytest.approx(17, abs=1e-9)
    assert result["wrong_periods"] == 2


def test_ring_rate():
    assert overspeed.ring_rate(ring_edges(), START, STOP) == pytest.approx(1 / RING)
    assert overspeed.ring_rate(ring_edges()[::2], START, STOP) == pytest.approx(0.5 / RING)


# BAD INPUT

def test_reversed_edges_fail():
    with pytest.raises(OverspeedError, match="increase"):
        divider_outcome(ring_edges()[::-1], steady(15), 15, START, STOP)
    with pytest.raises(OverspeedError, match="increase"):
        divider_outcome(ring_edges(), steady(15)[::-1], 15, START, STOP)


def test_too_few_ring_periods_fail():
    with pytest.raises(OverspeedError, match="ring periods"):
        divider_outcome(ring_edges()[:60], steady(15), 15, START, STOP)


def test_garbled_edges_fail():
    ring = ring_edges()
    ring[5] = np.nan
    with pytest.raises(OverspeedError, match="not a number"):
        divider_outcome(ring, steady(15), 15, START, STOP)
    with pytest.raises(OverspeedError, match="modulus"):
        divider_outcome(ring_edges(), steady(15), 1, START, STOP)
