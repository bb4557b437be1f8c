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


# PAIRED WORDS

def test_every_cycle_pairs_the_next_words(locked):
    """The first reference edge meets the last retimed edge of the fill, and each later one the next."""
    _, _, result = locked
    paired = result.paired_words()
    assert paired[0] == mash.FILL_CYCLES - 1
    assert np.array_equal(paired, paired[0] + np.arange(CYCLES))


def test_a_longer_phase_pairs_an_earlier_edge():
    params = model_params.load(CASE)
    point = loop.preset(params, NINT, K)
    frequency = float(np.interp(point["vctrl"], *loop.band_curve(params, point["band"])))
    result = loop.run(params, point, 20, phase=STEP + NINT / frequency)
    assert result.pfd_error[0] == pytest.approx(STEP, abs=5e-12)
    assert np.array_equal(result.paired_words(), mash.FILL_CYCLES - 2 + np.arange(20))


def made_run(words, theta, error):
    """A run at 50 MHz whose ring turns at 800 MHz, with the given words, phases and PFD errors."""
    table = np.zeros((len(theta), len(loop.COLUMNS) + loop.TABLE_COLUMNS))
    table[:, 0] = np.arange(len(theta))
    table[:, 1] = (np.asarray(theta) - theta[0]) / 800e6 + 100e-9
    table[:, 2] = theta
    table[:, 5] = error
    return loop.Run(table, np.array(words, dtype=np.int64), 50e6, 16.0, 0.0)


WORDS = [[15, 20], [15, 20], [15, 20], [16, 4], [15, 20]]      # retimed at 2.5, 17.5, 32.5, 45.5, 63.5


def test_paired_words_known_answer():
    # Retimed edges reach the PFD at phases 19.5 and 34.5 (late by 5 and 3.75 ns) and 47.0 (early by 0.625 ns).
    run = made_run(WORDS, [23.5, 39.5, 55.5], [5e-9, 3.75e-9, -0.625e-9])
    assert np.array_equal(run.paired_words(), [1, 2, 3])


def test_paired_words_garbled():
    with pytest.raises(loop.ModelError):
        made_run(np.zeros((0, 2)), [23.5], [5e-9]).paired_words()
    with pytest.raises(loop.ModelError):
        made_run([[15, 20, 0]], [23.5], [5e-9]).paired_words()
    # No retimed edge before the cycle, as the model writes it: t_retimed_last = -1 s.
    with pytest.raises(loop.ModelError):
        made_run(WORDS, [23.5], [-1.0]).paired_words()
    # An edge past the last word's divider cycle.
    with pytest.raises(loop.ModelError):
        made_run(WORDS[:2], [23.5, 39.5], [5e-9, 3.75e-9]).paired_words()
