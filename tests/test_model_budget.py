import copy
import json
import math
import os
import sys

import control
import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import budget  # noqa: E402
from model.budget import Band, BudgetError, Loop, Parameters  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "model_bench_params_tt.json")


def textbook(delay=0.0, pole=math.inf, c3=0.0, r3=0.0):
    """Second-order filter with its crossover at the geometric mean of zero and pole."""
    r1, c1, c2, kvco, ratio = 8e3, 160e-12, 0.8e-12, 2e9, 12.0
    zero = 1 / (r1 * c1)
    pole2 = (c1 + c2) / (r1 * c1 * c2)
    omega = math.sqrt(zero * pole2)
    b = pole2 / zero
    icp = ratio * omega**2 * (c1 + c2) / (kvco * math.sqrt(b))
    loop = Loop(icp=icp, kvco=kvco, ratio=ratio, r1=r1, c1=c1, c2=c2, r3=r3, c3=c3, pole_hz=pole, delay_s=delay)
    margin = math.degrees(math.atan(math.sqrt(b)) - math.atan(1 / math.sqrt(b)))
    return loop, omega / (2 * math.pi), margin


def linear_parameters(kvco=1e9, centre=500e6, r_hold=1e-9, bands=2):
    grid = np.linspace(0.5, 1.2, 8)
    table = [Band(code, grid, centre * (1 - 0.05 * code) + kvco * (grid - 0.85)) for code in range(bands)]
    return Parameters(unit=1.5e-6, up_scale=1.0, down_scale=1.0, r1=8e3, c1=160e-12, c2=0.8e-12, r3=8e3,
                      c3=0.32e-12, r_hold=r_hold, v_mid=0.85, pole_hz=1e8, bands=table, delay_s=12e-9, f_ref=50e6)


# OPEN-LOOP GAIN

def test_textbook_third_order_loop():
    loop, fc, margin = textbook()
    found_fc, found_pm = budget.margins(loop)
    assert found_fc == pytest.approx(fc, rel=0.01)
    assert found_pm == pytest.approx(margin, rel=0.01)
    assert margin == pytest.approx(81.93, abs=0.01)


def test_delay_costs_its_phase_at_the_same_crossover():
    loop, fc, margin = textbook(delay=10e-9)
    found_fc, found_pm = budget.margins(loop)
    assert found_fc == pytest.approx(fc, rel=0.01)
    assert found_pm == pytest.approx(margin - 360 * fc * 10e-9, rel=0.01)


def test_third_pole_and_regulator_against_control():
    loop, _, _ = textbook(pole=40e6, r3=8e3, c3=0.32e-12)
    s = control.tf("s")
    filter_impedance = 1 / (s * loop.c2 + 1 / (loop.r1 + 1 / (s * loop.c1)) + 1 / (loop.r3 + 1 / (s * loop.c3)))
    system = loop.icp * filter_impedance / (1 + s * loop.r3 * loop.c3) / (1 + s / (2 * math.pi * 40e6)) \
        * loop.kvco / (s * loop.ratio)
    _, margin, _, crossover = control.margin(system)
    found_fc, found_pm = budget.margins(loop)
    assert found_fc == pytest.approx(crossover / (2 * math.pi), rel=0.01)
    assert found_pm == pytest.approx(margin, rel=0.01)


def test_delay_against_a_pade_approximant():
    """The exact delay in the frequency response against a sixth-order Pade approximant in the
    transfer function, read at the crossover that the budget finds."""
    loop, _, _ = textbook(delay=12e-9, pole=40e6, r3=8e3, c3=0.32e-12)
    numerator, denominator = control.pade(loop.delay_s, 6)
    system = budget.rational_part(loop) * control.tf(numerator, denominator)
    found_fc, found_pm = budget.margins(loop)
    response = system(2j * math.pi * found_fc)
    assert abs(response) == pytest.approx(1, rel=1e-3)
    assert 180 + math.degrees(np.angle(response)) == pytest.approx(found_pm, abs=0.05)
    assert budget.margins(textbook(pole=40e6, r3=8e3, c3=0.32e-12)[0])[1] - found_pm == \
        pytest.approx(360 * found_fc * 12e-9, rel=0.02)


def test_doubled_pump_current_raises_the_crossover():
    loop, fc, _ = textbook()
    loop.icp *= 2
    assert budget.margins(loop)[0] > 1.5 * fc


# TRIM

def test_trim_from_known_counts():
    params = linear_parameters()
    code, record = budget.trim(params, params.bands[0], 10.0)
    # Code 24: 91 and 165 counts, so 13. Code 13: 108 and 148 counts, so 13 again.
    assert [step["count"] for step in record["steps"]] == [74, 40]
    assert [step["code"] for step in record["steps"]] == [24, 13]
    assert code == 13
    assert not record["cal_fail"]


def test_count_error_moves_the_code():
    params = linear_parameters()
    code, record = budget.trim(params, params.bands[0], 10.0, count_error=-2)
    assert [step["count"] for step in record["steps"]] == [72, 38]
    assert code == 14


def test_target_scales_with_the_fraction():
    assert budget.count_target(10.0) == pytest.approx(2 * math.pi * 2.5e6 * 128 / 50e6)
    assert budget.count_target(10.99) == pytest.approx(budget.count_target(10.0) * 1.099)


def test_code_clamps():
    assert budget.new_code(24, 40.0, 1) == 63
    assert budget.new_code(24, 40.0, 10000) == 1
    assert budget.new_code(24, 40.0, 40) == 24
    with pytest.raises(BudgetError):
        budget.new_code(24, 40.0, 0)


def test_forced_swing_outside_the_window_fails():
    params = linear_parameters()
    with pytest.raises(BudgetError):
        budget.forced_count(params, params.bands[0], 10.0, 63)


def test_band_search_picks_the_nearest_band():
    params = linear_parameters(centre=800e6, bands=6)
    # Band 4 runs at 640 MHz at V_mid and band 5 at 600 MHz.
    assert budget.band_search(params, 12.1) == 5
    assert budget.band_search(params, 12.9) == 4


# WORST OVER N

@pytest.mark.parametrize("values, worst", [
    ([2.0e6, 3.1e6], 3.1e6),
    ([1.85e6, 3.0e6], 1.85e6),
    ([1.7e6, 2.5e6], 1.7e6),
    ([2.5e6, 3.3e6], 3.3e6),
])
def test_worst_bandwidth_in_both_orders(values, worst):
    assert budget.worst_bandwidth(values) == worst
    assert budget.worst_bandwidth(list(reversed(values))) == worst


def test_lowest_margin_is_reported(monkeypatch):
    params = linear_parameters()
    margins = iter([(2.5e6, 62.0), (2.6e6, 57.0), (2.4e6, 64.0)])
    monkeypatch.setattr(budget, "margins", lambda loop: next(margins))
    assert budget.budget(params, ratios=(10.0, 10.2, 10.4))["pm"] == 57.0
    margins = iter([(2.4e6, 64.0), (2.6e6, 57.0), (2.5e6, 62.0)])
    assert budget.budget(params, ratios=(10.0, 10.2, 10.4))["pm"] == 57.0


# PARAMETER INPUT

def tree():
    with open(CASE) as handle:
        return json.load(handle)


def test_case_loads():
    params = budget.parameters(tree())
    assert len(params.bands) == 16
    assert params.delay_s > 10e-9


@pytest.mark.parametrize("path", ["pump.unit_a", "filter.r_hold_ohm", "regulator.pole_hz", "retimer.latency_s",
                                  "ring.bands", "f_ref_hz", "pump.sampler_offset_s"])
def test_missing_key_fails(path):
    broken = tree()
    node = broken
    keys = path.split(".")
    for key in keys[:-1]:
        node = node[key]
    del node[keys[-1]]
    with pytest.raises(BudgetError):
        budget.parameters(broken)


@pytest.mark.parametrize("value", ["8000", None, float("nan"), -8000.0, 0.0, True])
def test_garbled_value_fails(value):
    broken = tree()
    broken["filter"]["r1_ohm"] = value
    with pytest.raises(BudgetError):
        budget.parameters(broken)


def test_falling_band_fails():
    broken = tree()
    broken["ring"]["bands"][3]["f_hz"][2] = broken["ring"]["bands"][3]["f_hz"][3] * 1.01
    with pytest.raises(BudgetError):
        budget.parameters(broken)


def test_band_out_of_order_fails():
    broken = tree()
    broken["ring"]["bands"][2], broken["ring"]["bands"][3] = broken["ring"]["bands"][3], broken["ring"]["bands"][2]
    with pytest.raises(BudgetError):
        budget.parameters(broken)


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(tree())[:-40])
    with pytest.raises(BudgetError):
        budget.load(path)


def test_command_fails_on_garbled_file(tmp_path):
    import subprocess
    path = tmp_path / "params.json"
    path.write_text("{\"corner\": \"tt\",")
    done = subprocess.run([sys.executable, "-m", "model.budget", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0


def test_unchanged_copy_is_not_broken():
    assert budget.parameters(copy.deepcopy(tree())).r1 == tree()["filter"]["r1_ohm"]
