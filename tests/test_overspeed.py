import numpy as np
import pytest

from benches import overspeed
from benches.overspeed import OverspeedError, floor_crossing, sweep_outcome

START, STOP, REFERENCE = 10e-9, 70e-9, 20e-9


def steady_ring(period=400e-12, stop=80e-9):
    return np.arange(1, int(stop / period)) * period


def swept_ring(first=1.25e-9, last=0.4e-9, stop=80e-9):
    """Ring edges whose period falls linearly in time from first to last."""
    edges, t = [], 0.5e-9
    while t < stop:
        edges.append(t)
        t += first + (last - first) * t / stop
    return np.array(edges)


def divider_edges(ring, lengths, first=3, delay=300e-12):
    """Output edges after ring edges first, first + lengths[0], ... plus the divider's delay."""
    index = np.cumsum([first, *lengths])
    index = index[index < ring.size]
    return ring[index] + delay


# KNOWN ANSWERS

def test_right_count_on_a_steady_ring():
    ring = steady_ring()
    result = sweep_outcome(ring, divider_edges(ring, [15] * 20), 15, START, STOP, REFERENCE)
    assert result["count_right_hz"] == pytest.approx(2.5e9, rel=1e-6)
    # A reference cycle holds 50 ring periods, so three or four edges of a 15 count.
    assert result["edges_min"] == 3
    assert result["count_over_max"] == 0


def test_right_count_reads_the_fastest_period():
    ring = swept_ring()
    edges = divider_edges(ring, [15] * 40)
    result = sweep_outcome(ring, edges, 15, START, STOP, REFERENCE)
    # The last whole period in the window is the fastest, 1.70 GHz on average.
    inside = edges[edges <= ring[ring <= STOP][-1]]
    assert result["count_right_hz"] == pytest.approx(15 / (inside[-1] - inside[-2]), rel=0.01)
    assert 1.6e9 < result["count_right_hz"] < 1.8e9
    assert result["count_over_max"] == 0


def test_short_counts_stop_the_right_range():
    ring = steady_ring()
    lengths = [15] * 5 + [14] * 15
    result = sweep_outcome(ring, divider_edges(ring, lengths), 15, START, STOP, REFERENCE)
    assert result["count_over_max"] == 0
    # A right period later on does not count once one was wrong.
    lengths = [15] * 5 + [14] + [15] * 14
    again = sweep_outcome(ring, divider_edges(ring, lengths), 15, START, STOP, REFERENCE)
    assert again["count_right_hz"] == pytest.approx(2.5e9, rel=1e-6)
    swept = swept_ring()
    late = sweep_outcome(swept, divider_edges(swept, [15] * 3 + [14] * 40), 15, START, STOP, REFERENCE)
    early = sweep_outcome(swept, divider_edges(swept, [15] * 40), 15, START, STOP, REFERENCE)
    assert 0 < late["count_right_hz"] < early["count_right_hz"]


def test_no_right_period_reads_zero():
    ring = steady_ring()
    result = sweep_outcome(ring, divider_edges(ring, [14] * 20), 15, START, STOP, REFERENCE)
    assert result["count_right_hz"] == 0


def test_count_read_to_the_nearest_period():
    # An output delay that grows by 0.3 periods over a count still reads right, and by 0.6 not.
    ring = steady_ring()
    edges = divider_edges(ring, [15] * 20)
    for drift, right in ((0.3, True), (0.6, False)):
        late = edges + drift * 400e-12 * np.arange(edges.size)
        result = sweep_outcome(ring, late, 15, START, STOP, REFERENCE)
        assert (result["count_right_hz"] > 0) == right
        assert result["count_over_max"] == (0 if right else 1)


def test_count_over_the_modulus():
    ring = steady_ring()
    lengths = [15] * 20
    lengths[6] = 17
    result = sweep_outcome(ring, divider_edges(ring, lengths), 15, START, STOP, REFERENCE)
    assert result["count_over_max"] == 2


@pytest.mark.parametrize("first, second", [(16, 18), (18, 16)])
def test_count_over_either_order(first, second):
    ring = steady_ring()
    lengths = [15] * 20
    lengths[4], lengths[8] = first, second
    result = sweep_outcome(ring, divider_edges(ring, lengths), 15, START, STOP, REFERENCE)
    assert result["count_over_max"] == 3


def test_divider_that_stops():
    ring = steady_ring()
    edges = divider_edges(ring, [15] * 20)
    edges = edges[edges < 30e-9]
    result = sweep_outcome(ring, edges, 15, START, STOP, REFERENCE)
    assert result["edges_min"] == 0
    # The last edge comes at 25.9 ns and the stall runs 110 ring periods to the window's end.
    assert result["count_over_max"] == 95


def test_reference_cycles_end_at_the_top_of_the_sweep():
    # 55 ns hold two whole reference cycles, taken back from the end, so a stall after 44 ns
    # leaves the last one empty.
    ring = steady_ring()
    edges = divider_edges(ring, [15] * 20)
    result = sweep_outcome(ring, edges[edges < 44e-9], 15, START, 65e-9, REFERENCE)
    assert result["edges_min"] == 0


def test_no_edge_at_all():
    ring = steady_ring()
    result = sweep_outcome(ring, np.array([1e-9]), 15, START, STOP, REFERENCE)
    assert result == {"count_right_hz": 0.0, "edges_min": 0, "count_over_max": 135}


def test_fewest_edges_in_a_reference_cycle():
    ring = steady_ring()
    # One count of 50 leaves a single edge (44.7 ns) in the second reference cycle.
    lengths = [15] * 4 + [50] + [15] * 20
    result = sweep_outcome(ring, divider_edges(ring, lengths, first=0), 15, START, STOP, REFERENCE)
    assert result["edges_min"] == 1
    assert result["count_over_max"] == 35


def test_tap_that_follows_every_period():
    ring = steady_ring()
    result = sweep_outcome(ring, ring[3:] + 50e-12, 1, START, STOP, REFERENCE)
    assert result["count_right_hz"] == pytest.approx(2.5e9, rel=1e-6)
    assert result["count_over_max"] == 0
    halved = sweep_outcome(ring, ring[3::2] + 50e-12, 1, START, STOP, REFERENCE)
    assert halved["count_right_hz"] == 0
    assert halved["count_over_max"] == 1


def test_tap_that_stops():
    # The last fall follows ring edge 99 (40.05 ns), and the window ends at edge 174 (70 ns).
    ring = steady_ring()
    result = sweep_outcome(ring, ring[3:100] + 50e-12, 1, START, STOP, REFERENCE)
    assert result["count_right_hz"] == pytest.approx(2.5e9, rel=1e-6)
    assert result["count_over_max"] == 74
    assert result["edges_min"] == 0


def test_floor_crossing():
    ring = swept_ring()
    crossing = floor_crossing(ring, 1e9)
    index = np.searchsorted(ring, crossing)
    assert np.diff(ring)[index] < 1e-9 <= np.diff(ring)[index - 1]
    # The period falls from 1.25 to 0.4 ns over 80 ns, so it passes 1 ns near 23.5 ns.
    assert crossing == pytest.approx(23.5e-9, abs=1e-9)


def test_floor_crossing_after_a_fast_start():
    # Fast, then slow, then swept up: the sweep starts where the ring last passes 1 GHz.
    fast = np.arange(1, 11) * 0.5e-9
    slow = fast[-1] + np.arange(1, 6) * 1.2e-9
    ring = np.concatenate((fast, slow, slow[-1] + swept_ring(first=0.99e-9)))
    assert floor_crossing(ring, 1e9) == pytest.approx(slow[-1], abs=1e-15)


def test_ring_rate():
    ring = steady_ring()
    assert overspeed.ring_rate(ring, START, STOP) == pytest.approx(2.5e9)
    assert overspeed.ring_rate(ring[::2], START, STOP) == pytest.approx(1.25e9)


# BAD INPUT

def test_ring_that_starts_too_fast_or_never_gets_there_fails():
    with pytest.raises(OverspeedError, match="starts above"):
        floor_crossing(steady_ring(), 1e9)
    with pytest.raises(OverspeedError, match="ends below"):
        floor_crossing(steady_ring(period=1.2e-9), 1e9)


def test_reversed_edges_fail():
    ring = steady_ring()
    edges = divider_edges(ring, [15] * 20)
    with pytest.raises(OverspeedError, match="increase"):
        sweep_outcome(ring[::-1], edges, 15, START, STOP, REFERENCE)
    with pytest.raises(OverspeedError, match="increase"):
        sweep_outcome(ring, edges[::-1], 15, START, STOP, REFERENCE)


def test_garbled_input_fails():
    ring = steady_ring()
    edges = divider_edges(ring, [15] * 20)
    broken = ring.copy()
    broken[5] = np.nan
    with pytest.raises(OverspeedError, match="not a number"):
        sweep_outcome(broken, edges, 15, START, STOP, REFERENCE)
    with pytest.raises(OverspeedError, match="modulus"):
        sweep_outcome(ring, edges, 0, START, STOP, REFERENCE)
    with pytest.raises(OverspeedError, match="reference cycle"):
        sweep_outcome(ring, edges, 15, START, START + 15e-9, REFERENCE)
    with pytest.raises(OverspeedError, match="ring periods"):
        sweep_outcome(ring[:40], edges, 15, START, STOP, REFERENCE)
