import numpy as np
import pytest

from benches import ringspacing
from benches.waves import WaveError

PERIOD = 1.25e-9


def lanes(errors_ps, periods=16, first=3e-9, period=PERIOD):
    """Rising edges of eight lanes, lane k late by errors_ps[k] against k eighths of a period."""
    starts = first + np.arange(periods + 1) * period
    return [starts + k * period / 8 + 1e-12 * errors_ps[k] for k in range(8)]


def measured(edges, start=0.0):
    delays, period = ringspacing.phase_delays(edges, start)
    return ringspacing.spacing_errors(delays, period), ringspacing.tap_errors(delays, period), period


# KNOWN ANSWERS

def test_even_phases_have_no_error():
    spacing, taps, period = measured(lanes([0] * 8))
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert np.abs(spacing).max() < 1e-15
    assert np.abs(taps).max() < 1e-15


def test_known_tap_and_spacing_errors():
    errors = [0.0, 1.0, -2.0, 0.5, 3.0, 0.0, -1.0, 0.0]
    spacing, taps, _ = measured(lanes(errors))
    expected_spacing = np.diff(np.append(errors, errors[0]))
    assert 1e12 * spacing == pytest.approx(expected_spacing, abs=1e-3)
    assert 1e12 * taps == pytest.approx(np.array(errors) - np.mean(errors), abs=1e-3)
    assert 1e12 * ringspacing.worst(spacing) == pytest.approx(3.0, abs=1e-3)


def test_a_late_lane_has_a_positive_tap_error():
    _, taps, _ = measured(lanes([0, 0, 0, 0, 4.0, 0, 0, 0]))
    assert 1e12 * taps[4] == pytest.approx(3.5, abs=1e-3)
    assert 1e12 * taps[0] == pytest.approx(-0.5, abs=1e-3)


def test_errors_scale_with_the_offset():
    single, _, _ = measured(lanes([0, 0, 0, 2.5, 0, 0, 0, 0]))
    double, _, _ = measured(lanes([0, 0, 0, 5.0, 0, 0, 0, 0]))
    assert ringspacing.worst(double) == pytest.approx(2 * ringspacing.worst(single), rel=1e-6)


@pytest.mark.parametrize("errors, worst_ps", [
    ([0, 0, 6.0, 0, 0, -1.0, 0, 0], 6.0),
    ([0, 0, -1.0, 0, 0, 6.0, 0, 0], 6.0),
    ([0, 0, 0, 0, 0, 0, 0, -7.0], 7.0),
    ([0, 7.0, 0, 0, 0, 0, 0, 0], 7.0),
])
def test_worst_is_found_in_either_order(errors, worst_ps):
    spacing, _, _ = measured(lanes(errors))
    assert 1e12 * ringspacing.worst(spacing) == pytest.approx(worst_ps, abs=1e-3)


def test_swapped_lanes_give_a_large_error():
    edges = lanes([0] * 8)
    edges[2], edges[3] = edges[3], edges[2]
    spacing, _, _ = measured(edges)
    assert ringspacing.worst(spacing) == pytest.approx(2 * PERIOD / 8, rel=1e-6)


def test_periods_before_start_are_skipped():
    edges = lanes([0, 1.0, 0, 0, 0, 0, 0, 0])
    edges[5] = np.concatenate([[1e-9, 1.1e-9], edges[5]])
    spacing, _, _ = measured(edges, start=2.9e-9)
    assert 1e12 * ringspacing.worst(spacing) == pytest.approx(1.0, abs=1e-3)


def test_frequency_drift_does_not_leak_into_spacing():
    starts = 3e-9 + np.cumsum(np.linspace(1.24e-9, 1.26e-9, 17))
    periods = np.diff(np.append(starts, starts[-1] + 1.26e-9))
    edges = [starts + k * periods / 8 for k in range(8)]
    spacing, _, _ = measured(edges)
    assert ringspacing.worst(spacing) < 1e-14


# GARBLED INPUT

def test_a_missing_edge_fails():
    edges = lanes([0] * 8)
    edges[3] = np.delete(edges[3], 7)
    with pytest.raises(WaveError):
        ringspacing.phase_delays(edges, 0.0)


def test_an_extra_edge_fails():
    edges = lanes([0] * 8)
    edges[6] = np.sort(np.append(edges[6], edges[6][4] + 0.1e-9))
    with pytest.raises(WaveError):
        ringspacing.phase_delays(edges, 0.0)


@pytest.mark.parametrize("edges", [
    lanes([0] * 8)[:7],
    [np.array([1e-9, 2e-9])] * 8,
    lanes([0] * 8)[:7] + [np.array([np.nan] * 17)],
])
def test_too_few_or_garbled_lanes_fail(edges):
    with pytest.raises(WaveError):
        ringspacing.phase_delays(edges, 0.0)


@pytest.mark.parametrize("delays, period", [
    (np.zeros(7), PERIOD), (np.zeros(8), 0.0), (np.full(8, np.nan), PERIOD),
])
def test_spacing_refuses_bad_delays(delays, period):
    with pytest.raises(WaveError):
        ringspacing.spacing_errors(delays, period)
    with pytest.raises(WaveError):
        ringspacing.tap_errors(delays, period)


def test_worst_refuses_nothing():
    with pytest.raises(WaveError):
        ringspacing.worst([])


# DUTY CYCLE

def test_duty_cycle_of_a_known_lane():
    rising = 3e-9 + np.arange(12) * PERIOD
    falling = rising + 0.3 * PERIOD
    assert ringspacing.duty_cycle(rising, falling, 0.0) == pytest.approx(0.3, abs=1e-9)


def test_duty_cycle_is_not_its_complement():
    rising = 3e-9 + np.arange(12) * PERIOD
    falling = rising + 0.7 * PERIOD
    assert ringspacing.duty_cycle(rising, falling, 0.0) == pytest.approx(0.7, abs=1e-9)


def test_duty_cycle_skips_periods_before_start():
    rising = 3e-9 + np.arange(12) * PERIOD
    falling = rising + np.where(rising < 5e-9, 0.1, 0.45) * PERIOD
    assert ringspacing.duty_cycle(rising, falling, 5e-9) == pytest.approx(0.45, abs=1e-9)


@pytest.mark.parametrize("falling_shift", [None, "missing", "double"])
def test_duty_cycle_refuses_garbled_edges(falling_shift):
    rising = 3e-9 + np.arange(12) * PERIOD
    falling = rising + 0.5 * PERIOD
    if falling_shift is None:
        with pytest.raises(WaveError):
            ringspacing.duty_cycle(rising[:2], falling[:2], 0.0)
        with pytest.raises(WaveError):
            ringspacing.duty_cycle(np.append(rising[:5], np.nan), falling, 0.0)
        return
    if falling_shift == "missing":
        falling = np.delete(falling, 4)
    else:
        falling = np.sort(np.append(falling, falling[4] + 0.1 * PERIOD))
    with pytest.raises(WaveError):
        ringspacing.duty_cycle(rising, falling, 0.0)
