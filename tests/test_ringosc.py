import math

import numpy as np
import pytest

from benches import ringosc, waves
from benches.ringosc import OscError


def square(period, delay, stop, step=1e-12, rise=50e-12, high=1.8):
    time = np.arange(0, stop, step)
    phase = np.mod(time - delay, period)
    value = high * np.clip(phase / rise, 0, 1) * (phase < period / 2)
    return time, value


# FREQUENCY

def test_frequency_of_known_period():
    time, value = square(1.2516e-9, 0.1e-9, 40e-9)
    edges = waves.rising_edges(time, value, 0.9)
    assert ringosc.mean_frequency(edges, 5e-9) == pytest.approx(799.0e6, rel=1e-4)


def test_frequency_skips_start_up():
    slow = np.arange(0, 5e-9, 2e-9)
    fast = 6e-9 + np.arange(21) * 1e-9
    assert ringosc.mean_frequency(np.concatenate([slow, fast]), 5.5e-9) == pytest.approx(1e9)


def test_frequency_needs_twenty_periods():
    with pytest.raises(OscError):
        ringosc.mean_frequency(np.arange(20) * 1e-9, 0.0)
    assert ringosc.mean_frequency(np.arange(21) * 1e-9, 0.0) == pytest.approx(1e9)


def test_frequency_refuses_edges_that_do_not_advance():
    with pytest.raises(OscError):
        ringosc.mean_frequency(np.zeros(30), 0.0)


# SETTLED RATE

def drifting_edges(early_hz, late_hz, switch, stop):
    """Edges at early_hz up to switch and at late_hz after it."""
    first = np.arange(0, switch, 1 / early_hz)
    second = first[-1] + np.arange(1, int((stop - first[-1]) * late_hz)) / late_hz
    return np.concatenate([first, second])


def test_window_rate_reads_only_its_own_window():
    edges = drifting_edges(799e6, 802.2e6, 100e-9, 400e-9)
    assert ringosc.window_rate(edges, 12e-9) == pytest.approx(799e6, rel=1e-9)
    assert ringosc.window_rate(edges, 300e-9) == pytest.approx(802.2e6, rel=1e-9)


def test_settled_ratio_of_a_known_drift():
    edges = drifting_edges(799e6, 802.2e6, 100e-9, 400e-9)
    assert ringosc.settled_ratio(edges, 12e-9, 300e-9) == pytest.approx(802.2 / 799, rel=1e-9)


def test_settled_ratio_keeps_the_sign_of_the_drift():
    edges = drifting_edges(802.2e6, 799e6, 100e-9, 400e-9)
    assert ringosc.settled_ratio(edges, 12e-9, 300e-9) == pytest.approx(799 / 802.2, rel=1e-9)


def test_settled_ratio_refuses_swapped_windows():
    edges = drifting_edges(799e6, 802.2e6, 100e-9, 400e-9)
    with pytest.raises(OscError):
        ringosc.settled_ratio(edges, 300e-9, 12e-9)


def test_settled_ratio_needs_a_full_settled_window():
    edges = drifting_edges(799e6, 802.2e6, 100e-9, 310e-9)
    with pytest.raises(OscError):
        ringosc.settled_ratio(edges, 12e-9, 300e-9)


@pytest.mark.parametrize("edges", [np.array([]), np.full(30, np.nan), np.zeros(30), np.ones((2, 30))])
def test_window_rate_refuses_missing_or_garbled_edges(edges):
    with pytest.raises(OscError):
        ringosc.window_rate(edges, 0.0)


# PHASES

def test_period_edges_in_lane_order():
    period = 1.25e-9
    lanes = [0.3e-9 + k * period / 8 + np.arange(6) * period for k in range(8)]
    times = ringosc.period_edges(lanes, period)
    assert np.allclose(np.diff(times), period / 8, atol=1e-15)
    assert times[0] == pytest.approx(0.3e-9 + 5 * period)


def test_period_edges_keep_a_late_lane_late():
    period = 1e-9
    lanes = [k * period / 8 + np.arange(5) * period for k in range(8)]
    lanes[3] = lanes[3] + 20e-12
    spacing = np.diff(ringosc.period_edges(lanes, period))
    assert spacing[2] == pytest.approx(period / 8 + 20e-12)
    assert spacing[3] == pytest.approx(period / 8 - 20e-12)


def test_period_edges_fail_without_eight_lanes():
    with pytest.raises(OscError):
        ringosc.period_edges([np.arange(5) * 1e-9] * 7, 1e-9)
    with pytest.raises(OscError):
        ringosc.period_edges([np.arange(5) * 1e-9] * 7 + [np.array([])], 1e-9)


# BAND OVERLAP

def test_overlap_of_known_bands():
    # Band spans 600-1000 and 500-900 MHz: 300 of the first 400 MHz are shared.
    assert ringosc.overlap_pct([600e6, 500e6], [1000e6, 900e6]) == pytest.approx(75.0)


def test_overlap_reports_the_worst_pair_in_either_order():
    low = [600e6, 500e6, 450e6]
    high = [1000e6, 900e6, 520e6]
    worst = 100 * (520e6 - 500e6) / (900e6 - 500e6)
    assert ringosc.overlap_pct(low, high) == pytest.approx(worst)
    high_first = [1000e6, 620e6, 560e6]
    low_first = [600e6, 520e6, 450e6]
    assert ringosc.overlap_pct(low_first, high_first) == pytest.approx(100 * (620e6 - 600e6) / 400e6)


def test_overlap_is_negative_for_a_gap():
    assert ringosc.overlap_pct([700e6, 500e6], [900e6, 650e6]) == pytest.approx(-25.0)


def test_overlap_catches_swapped_ends():
    with pytest.raises(OscError):
        ringosc.overlap_pct([1000e6, 900e6], [600e6, 500e6])


@pytest.mark.parametrize("low, high", [
    ([600e6], [1000e6]),
    ([600e6, 500e6], [1000e6]),
    ([600e6, np.nan], [1000e6, 900e6]),
    ([600e6, 0.0], [1000e6, 900e6]),
])
def test_overlap_refuses_missing_or_garbled_bands(low, high):
    with pytest.raises(OscError):
        ringosc.overlap_pct(low, high)


# BAND CHOICE

def test_nearest_band_in_either_order():
    assert ringosc.nearest_band({5: 0.80, 6: 0.93}) == 5
    assert ringosc.nearest_band({5: 0.93, 6: 0.80}) == 6


def test_nearest_band_skips_unsolved_and_fails_on_none():
    assert ringosc.nearest_band({5: None, 6: 1.1}) == 6
    with pytest.raises(OscError):
        ringosc.nearest_band({5: None, 6: float("nan")})



# OPERATING-POINT SEARCH

def model_ring(monkeypatch, scale):
    """A ring whose rate rises with V_ctrl and falls by 5% a band, and a count of its runs."""
    runs = []

    def rate(band, vctrl):
        offset = vctrl - ringosc.V_MID
        rise = 0.9 * math.tanh(3.5 * offset) if offset > 0 else 3.15 * offset * (1 - 2 * offset)
        return scale * 865e6 * math.exp(rise) / (1 + 0.05 * band)

    def measure(folder, header, netlist, band, vctrl, f_guess=None, periods=ringosc.PERIODS):
        runs.append((band, vctrl))
        return {"band": band, "vctrl": vctrl, "freq_hz": rate(band, vctrl), "vreg": 1.2 * vctrl,
                "ireg_a": 1e-3 * vctrl, "edges_s": []}

    monkeypatch.setattr(ringosc, "measure", measure)
    return rate, runs


def nearest_root(rate, target):
    """Band whose V_ctrl for the target lies nearest V_mid, by bisection on every band."""
    roots = {}
    for band in range(ringosc.BANDS):
        low, high = 0.4, 1.3
        if not rate(band, low) <= target <= rate(band, high):
            continue
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if rate(band, middle) < target else (low, middle)
        roots[band] = low
    distances = sorted(abs(vctrl - ringosc.V_MID) for vctrl in roots.values())
    band = ringosc.nearest_band(roots)
    return band, roots[band], distances[1] - distances[0]


@pytest.mark.parametrize("process, scale", [("tt", 1.0), ("ss", 0.74), ("ff", 1.4), ("tt", 0.9)])
def test_search_finds_the_nearest_band_and_its_vctrl(monkeypatch, process, scale):
    monkeypatch.setenv("SIGNOFF_PROCESS", process)
    rate, runs = model_ring(monkeypatch, scale)
    for target in np.geomspace(500e6, 1200e6, 23):
        band, vctrl, gap = nearest_root(rate, target)
        runs.clear()
        point = ringosc.find_operating_point("", "", "", target, gains=False)
        if gap > 0.001:
            assert point["band"] == band
            assert point["vctrl"] == pytest.approx(vctrl, abs=0.001)
        assert point["runs"] == len(runs) <= 8


def test_search_at_the_slow_corner_runs_one_band(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    rate, runs = model_ring(monkeypatch, 0.74)
    point = ringosc.find_operating_point("", "", "", 800e6, gains=False)
    assert point["band"] == 0
    assert point["vctrl"] == pytest.approx(nearest_root(rate, 800e6)[1], abs=0.001)
    assert {band for band, _ in runs} == {0}
    assert len(runs) <= 4


def test_search_gains_of_a_known_ring(monkeypatch):
    rate, runs = model_ring(monkeypatch, 1.0)
    point = ringosc.find_operating_point("", "", "", 800e6)
    slope = (rate(point["band"], point["vctrl"] + 0.01) - rate(point["band"], point["vctrl"] - 0.01)) / 0.02
    assert point["kvco_hz_per_v"] == pytest.approx(slope, rel=1e-9)
    assert point["kreg_hz_per_v"] == pytest.approx(slope / 1.2, rel=1e-9)


def test_search_fails_beyond_the_fastest_band(monkeypatch):
    rate, runs = model_ring(monkeypatch, 1.0)
    with pytest.raises(OscError):
        ringosc.find_operating_point("", "", "", 1.1 * rate(0, 1.3), gains=False)

# FILES

def test_supply_voltage_from_header(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.71\n")
    assert ringosc.supply_voltage(header) == pytest.approx(1.71)
    header.write_text(".temp 27\n")
    with pytest.raises(OscError):
        ringosc.supply_voltage(header)


# AVERAGES

def test_mean_over_a_known_square_wave():
    time = np.arange(0, 10e-9, 1e-12)
    current = np.where(np.mod(time, 1e-9) < 0.25e-9, 4e-3, 0.0)
    assert ringosc.mean_over(time, current) == pytest.approx(1e-3, rel=2e-3)


def test_mean_over_weights_by_time_not_by_sample():
    time = np.array([0.0, 1e-9, 1.1e-9, 1.2e-9, 4e-9])
    current = np.array([1.0, 1.0, 3.0, 3.0, 3.0])
    assert ringosc.mean_over(time, current) == pytest.approx((1e-9 + 0.1e-9 * 2 + 2.9e-9 * 3) / 4e-9, rel=1e-9)


@pytest.mark.parametrize("time, values", [
    ([0.0], [1.0]),
    ([0.0, 1e-9], [1.0]),
    ([1e-9, 0.0], [1.0, 1.0]),
    ([0.0, 1e-9], [1.0, float("nan")]),
])
def test_mean_over_refuses_bad_input(time, values):
    with pytest.raises(OscError):
        ringosc.mean_over(time, values)


# DECK

def test_deck_loads_every_tap_alike(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\n.ends\n"
                       ".subckt sky130_fd_sc_hd__clkinv_4 A VGND VNB VPB VPWR Y\n.ends\n")
    text = ringosc.deck(header, netlist, [(0, 0.85, 0.0)], 10e-9, 1e-12, "out.dat")
    lines = text.splitlines()
    for k in range(8):
        tap = [line for line in lines if f" tap{k} " in f" {line} "]
        assert sum("clkinv_4" in line for line in tap) == 1
        assert f"ct{k} tap{k} 0 1.8e-14" in lines
        assert sum(line.startswith(("xri", "xrg", "xre")) for line in tap) == 6
        assert f"xbuf{k} vdd_buf 0 p{k} p{(k + 4) % 8} vb_buf lane{k} tap{k} phase_buf" in lines
    assert "vbuf vdd vdd_buf 0" in lines
    assert "i(vbuf)" in text


def test_largest_step_is_a_fiftieth_of_a_period_and_at_ff_a_hundredth_kept_above_15_ps(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    assert ringosc.largest_step(800e6) == pytest.approx(25e-12)
    assert ringosc.largest_step(40e6) == pytest.approx(500e-12)
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    assert ringosc.largest_step(800e6) == pytest.approx(25e-12)
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    assert ringosc.largest_step(800e6) == pytest.approx(15e-12)
    assert ringosc.largest_step(500e6) == pytest.approx(20e-12)
    assert ringosc.largest_step(40e6) == pytest.approx(250e-12)
    assert ringosc.largest_step(1.5e9) == pytest.approx(1 / 75e9)
    assert ringosc.largest_step(2e9) == pytest.approx(10e-12)
    assert ringosc.largest_step(800e6, steps=200) == pytest.approx(6.25e-12)
