from pathlib import Path

import numpy as np
import pytest

from benches import loop as bench
from benches.loopmeas import MeasureError
from model import loop, mash, params as model_params
from tests.tooling import tool

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "model_params_tt.json"
TRIM = 9


@pytest.fixture(scope="module")
def setting():
    tool("verilator")
    params = model_params.load(CASE)
    preset = loop.preset(params, bench.NINT, bench.K)
    frequency = float(np.interp(preset["vctrl"], *loop.band_curve(params, preset["band"])))
    # The operating point holds numpy scalars, which must reach the model as numbers.
    point = {"band": preset["band"], "vctrl": np.float64(preset["vctrl"]), "freq_hz": np.float64(frequency)}
    return params, point


def transistor_stand_in(folder, params, point, skip, offset):
    """Ten cycles made by the model itself, starting skip cycles late, as the transistor run would
    give them. Its words begin with those of the edge that its first cycle pairs, which follows
    the fill's last edge by skip edges, and the transistor run's divider sees only part of the fill."""
    params = {**params, "f_ref_hz": float(point["freq_hz"]) / (bench.NINT + bench.K / bench.M)}
    free = bench.model_run(folder, "stand_in_free", params, point, 0, 0.0, 10 + skip)
    phase = offset - free.pfd_error[skip] - skip / params["f_ref_hz"]
    run = bench.model_run(folder, "stand_in", params, point, TRIM, phase, 10)
    first = mash.FILL_CYCLES - 1 + skip
    assert (run.n[0], run.d[0]) == tuple(run.words[first])
    return {"ref_s": np.arange(10) / params["f_ref_hz"], "error_s": run.pfd_error.copy(),
            "vctrl_step_v": run.vctrl - point["vctrl"], "words": run.words[first:first + 11]}


# TEN CYCLES

def test_ten_cycles_agree_with_themselves(setting, tmp_path):
    params, point = setting
    series = transistor_stand_in(tmp_path, params, point, 3, 1e-9)
    assert series["error_s"][0] == pytest.approx(1e-9, abs=1e-15)
    differences = bench.compare_transistors(tmp_path, params, point, TRIM, series)
    assert differences["phase"] == pytest.approx(0, abs=1e-6)
    assert differences["vctrl"] == pytest.approx(0, abs=1e-3)
    table = np.loadtxt(tmp_path / "model_ten.txt", skiprows=1)
    assert table.shape == (10, 6)


def test_ten_cycles_find_a_wrong_response(setting, tmp_path):
    params, point = setting
    series = transistor_stand_in(tmp_path, params, point, 2, 1e-9)
    # The model starts from the first cycle's offset, so the response after it is what doubles.
    series["error_s"][1:] *= 2
    series["vctrl_step_v"] = -series["vctrl_step_v"]
    differences = bench.compare_transistors(tmp_path, params, point, TRIM, series)
    assert differences["phase"] > 40
    assert differences["vctrl"] == pytest.approx(200, rel=1e-3)


def test_ten_cycles_need_their_words(setting, tmp_path):
    params, point = setting
    series = transistor_stand_in(tmp_path, params, point, 3, 1e-9)
    series["words"] = series["words"][:, ::-1]
    with pytest.raises(MeasureError):
        bench.compare_transistors(tmp_path, params, point, TRIM, series)


# SETTLING RUN

def test_settling_pairs_the_edge_before_the_fill(setting, tmp_path):
    params, point = setting
    cycles = 30
    # A settling run made by the model, its first reference edge 2.5 ns ahead of the first retimed edge.
    run = bench.model_run(tmp_path, "stand_in", params, point, TRIM, 2.5e-9 + bench.NINT / point["freq_hz"], cycles)
    series = {"ref_s": np.arange(cycles) / bench.F_REF, "error_s": run.pfd_error.copy(), "complete": True}
    assert series["error_s"][0] == pytest.approx(2.5e-9, abs=1e-12)
    # The fill is NINT periods against N = 15.98, so the second edge comes about 0.98 period early.
    assert series["error_s"][1] < 2.5e-9 - 0.9 / point["freq_hz"]
    assert bench.compare_settling(tmp_path, params, point, TRIM, series)["settling"] == pytest.approx(0, abs=0.1)

    series["complete"] = False
    with pytest.raises(MeasureError):
        bench.compare_settling(tmp_path, params, point, TRIM, series)


# BAND CURVE

def test_band_curve_reuses_the_gain_runs():
    point = {"vctrl": 0.9137, "freq_hz": 799e6, "kvco_hz_per_v": 600e6}
    point["gain_runs_hz"] = {point["vctrl"] - 0.01: 793e6, point["vctrl"] + 0.01: 805e6}
    calls = []

    def rate(vctrl, guess):
        calls.append((vctrl, guess))
        return 1e9 * vctrl

    curve = bench.band_curve(point, rate)
    assert [vctrl for vctrl, _ in calls] == pytest.approx([0.8637, 0.9637])
    assert [guess for _, guess in calls] == pytest.approx([769e6, 829e6])
    assert [curve[vctrl] for vctrl in sorted(curve)] == pytest.approx([863.7e6, 793e6, 799e6, 805e6, 963.7e6])


def test_band_curve_runs_every_step_without_gain_runs():
    point = {"vctrl": 0.85, "freq_hz": 799e6, "kvco_hz_per_v": 600e6}
    curve = bench.band_curve(point, lambda vctrl, guess: guess)
    assert sorted(curve) == pytest.approx([0.8, 0.84, 0.85, 0.86, 0.9])
    assert curve[sorted(curve)[1]] == pytest.approx(793e6)
