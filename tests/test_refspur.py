import math

import numpy as np
import pytest

from benches import refspur
from benches.refspur import SpurError, balance_skew, spur_dbc

F_REF = 50e6


# SPUR FROM RIPPLE

def test_known_spur():
    # 2 GHz/V and 10 uV at 50 MHz: index 4e-4, sideband 2e-4, -73.98 dBc.
    found = spur_dbc(2e9, [10e-6])
    assert found[0] == pytest.approx(20 * math.log10(2e-4))
    assert found[0] == pytest.approx(-73.979, abs=1e-3)


def test_double_ripple_is_six_db_higher():
    single, double = spur_dbc(2e9, [10e-6, 10e-6])[0], spur_dbc(2e9, [20e-6])[0]
    assert double - single == pytest.approx(20 * math.log10(2))


def test_harmonic_order_divides_the_index():
    found = spur_dbc(1e9, [10e-6, 10e-6, 10e-6])
    assert found[1] - found[0] == pytest.approx(-20 * math.log10(2))
    assert found[2] - found[0] == pytest.approx(-20 * math.log10(3))


def test_kvco_scales_the_spur():
    assert spur_dbc(4e9, [10e-6])[0] - spur_dbc(2e9, [10e-6])[0] == pytest.approx(20 * math.log10(2))


@pytest.mark.parametrize("kvco, amplitudes", [(-2e9, [1e-5]), (0, [1e-5]), (math.nan, [1e-5]), (2e9, []),
                                              (2e9, [1e-5, math.nan]), (2e9, [0.0]), (2e9, [-1e-5])])
def test_bad_spur_input_fails(kvco, amplitudes):
    with pytest.raises(SpurError):
        spur_dbc(kvco, amplitudes)


def test_large_index_fails():
    # 10 mV at 2 GHz/V is an index of 0.4, outside the narrow-band estimate.
    with pytest.raises(SpurError, match="narrow-band"):
        spur_dbc(2e9, [10e-3])


# BALANCE SKEW

@pytest.mark.parametrize("order", [(20e-12, -20e-12), (-20e-12, 20e-12)])
def test_balance_either_order(order):
    charge = {20e-12: 10e-15, -20e-12: -30e-15}       # 1 fC/ps, zero at +10 ps
    assert balance_skew({skew: charge[skew] for skew in order}) == pytest.approx(10e-12)


def test_balance_of_a_pure_offset_charge():
    # No charge at either skew's mean: the balance lies halfway, at zero.
    assert balance_skew({20e-12: 5e-15, -20e-12: -5e-15}) == pytest.approx(0, abs=1e-18)


def test_reversed_charge_fails():
    with pytest.raises(SpurError, match="does not rise"):
        balance_skew({20e-12: -10e-15, -20e-12: 10e-15})


def test_dead_zone_fails():
    with pytest.raises(SpurError, match="does not rise"):
        balance_skew({20e-12: 1e-15, -20e-12: 1e-15})


def test_one_sided_runs_fail():
    with pytest.raises(SpurError):
        balance_skew({20e-12: 1e-15})
    with pytest.raises(SpurError, match="early and one late"):
        balance_skew({20e-12: 1e-15, 40e-12: 2e-15})


def test_far_balance_fails():
    with pytest.raises(SpurError, match="far outside"):
        balance_skew({20e-12: 100e-15, -20e-12: 99e-15})


def test_net_charge_from_filter_caps():
    period = 20e-9
    time = np.arange(0, 250e-9, 10e-12)
    ref = 1.8 * (np.mod(time - 5e-9, period) < period / 2) * (time >= 5e-9)
    c1 = 0.85 + 1e-6 * np.floor((time - 5e-9) / period + 1)          # 1 uV on 160 pF each cycle
    wave = {"time": time, "v(ref)": ref, "v(xlf.c1)": c1, "v(vctrl)": c1, "v(vc3)": c1}
    charge, edges = refspur.net_charge(wave, 1.8, 8)
    total = sum(refspur.FILTER_CAPS.values())
    assert charge == pytest.approx(1e-6 * total, rel=1e-6)
    assert edges.size == 13
