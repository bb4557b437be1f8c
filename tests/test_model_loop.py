from pathlib import Path

import numpy as np
import pytest

from model import loop, mash, params as model_params
from tests.tooling import tool

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "model_params_tt.json"
NINT, K = 15, 1027602                  # 799.0 MHz
CYCLES = 4000
STEP = 2.5e-9                          # feedback late at the start


@pytest.fixture(scope="module")
def locked():
    tool("verilator")
    params = model_params.load(CASE)
    point = loop.preset(params, NINT, K)
    return params, point, loop.run(params, point, CYCLES, phase=STEP)


def lock_time(error, f_ref, tolerance=50e-12, span=16):
    """End of the last 16-cycle mean of the PFD error that lies off its final value by more than 50 ps."""
    mean = np.convolve(error, np.ones(span) / span, "valid")
    final = error[-1000:].mean()
    off = np.nonzero(np.abs(mean - final) > tolerance)[0]
    return 0.0 if len(off) == 0 else (off[-1] + span) / f_ref


def test_preset_matches_the_loop_bench_point():
    params = model_params.load(CASE)
    point = loop.preset(params, NINT, K)
    assert point["band"] == 5
    assert point["trim"] == 9
    assert point["vctrl"] == pytest.approx(0.8487, abs=1e-3)


def test_locks_at_tt(locked):
    params, _, result = locked
    assert result.pfd_error[0] == pytest.approx(STEP, abs=5e-12)
    assert lock_time(result.pfd_error, params["f_ref_hz"]) < 3e-6
    tail = result.pfd_error[-1000:]
    assert abs(tail.mean()) < 30e-12
    assert np.all(np.abs(tail) < 0.5 / (result.total * params["f_ref_hz"]))
    span = slice(-1001, None)
    frequency = np.ptp(result.theta[span]) / np.ptp(result.t[span])
    assert frequency / (result.total * params["f_ref_hz"]) == pytest.approx(1, abs=1e-5)
    vctrl = result.vctrl[-1000:]
    assert np.all((vctrl > 0.5) & (vctrl < 1.2))


def test_edge_k_gets_its_words(locked):
    """The divider and the retimer take the logic's words in the order of the timing contract."""
    _, _, result = locked
    words = result.words
    assert tuple(words[0]) == (NINT, mash.D_CENTRE)
    n_words, d_words = mash.contract_words(NINT, K, len(words) - 1)
    assert len(words) > CYCLES
    assert np.array_equal(words[1:, 0], n_words)
    assert np.array_equal(words[1:, 1], d_words)


def test_an_early_start_pulls_the_other_way():
    params = model_params.load(CASE)
    point = loop.preset(params, NINT, K)
    late = loop.run(params, point, 200, phase=1e-9)
    early = loop.run(params, point, 200, phase=-1e-9)
    assert late.pfd_error[0] == pytest.approx(1e-9, abs=5e-12)
    assert early.pfd_error[0] == pytest.approx(-1e-9, abs=5e-12)
    assert late.v1[2] > late.v1[0] + 10e-6
    assert early.v1[2] < early.v1[0] - 10e-6
    assert abs(late.pfd_error[100]) < 0.3e-9 and abs(early.pfd_error[100]) < 0.3e-9


def test_loop_bench_entry(tmp_path):
    point = loop.preset(model_params.load(CASE), NINT, K)
    error, vctrl = loop.run_from_preset(CASE, point, 0.3e-9, 50)
    assert len(error) == len(vctrl) == 50
    assert error[0] == pytest.approx(0.3e-9, abs=5e-12)


def test_preset_without_band_fails():
    params = model_params.load(CASE)
    with pytest.raises(loop.ModelError):
        loop.preset(params, 40, 0)


def test_integer_word_holds_the_retimer_word():
    """N = 16.0 committed after 15.9: the modulator stops and D holds its last word."""
    params = model_params.load(CASE)
    point = loop.preset(params, 15, int(round(0.9 * loop.M)))
    result = loop.run(params, point, 3000, word_after=(16, 0), switch=1000)
    after = result.words[-1500:]
    assert np.all(after[:, 0] == 16)
    assert len(np.unique(after[:, 1])) == 1
    assert abs(np.mean(result.pfd_error[-500:])) < 50e-12
