from pathlib import Path

import numpy as np
import pytest

from model import loop, params as model_params, relock
from tests.tooling import tool

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "model_params_tt.json"
K_HALF = relock.k_of(0.5)


@pytest.fixture(scope="module")
def outcome():
    tool("verilator")
    return relock.cold_start_and_relock(model_params.load(CASE))


def test_cold_start_locks(outcome):
    assert outcome["cold_start_us"] is not None
    run = outcome["run"]
    locked = slice(outcome["change"] - 200, outcome["change"])
    assert np.all(run.n[locked] >= 7) and np.all(run.n[locked] <= 20)
    assert np.mean(run.n[locked]) == pytest.approx(10.5, abs=0.1)


def test_trim_lands_near_the_bandwidth_code(outcome):
    """The sequencer's trim against the code that puts the unity gain at 2.5 MHz with the table's Kvco."""
    params = model_params.load(CASE)
    point = loop.preset(params, relock.START_WORD[0], relock.k_of(relock.START_WORD[1]))
    run = outcome["run"]
    assert run.band[outcome["change"] - 1] == point["band"]
    assert abs(run.trim[outcome["change"] - 1] - point["trim"]) <= 1


def test_relock_after_the_rate_change(outcome):
    assert outcome["relock_us"] is not None
    params = model_params.load(CASE)
    point = loop.preset(params, relock.RELOCK_WORD[0], relock.k_of(relock.RELOCK_WORD[1]))
    run = outcome["run"]
    assert np.mean(run.n[-200:]) == pytest.approx(15.7, abs=0.1)
    assert abs(np.mean(run.pfd_error[-500:])) < 50e-12
    assert run.band[-1] == point["band"]
    assert abs(run.trim[-1] - point["trim"]) <= 1


def test_lock_after_picks_the_last_entry():
    assert relock.lock_after([0, 1, 0, 0, 1, 1], 0) == 4
    assert relock.lock_after([1, 1, 1], 1) == 1
    assert relock.lock_after([1, 1, 0], 0) is None


# REGISTER WRITES

def test_cold_start_commits_then_enables():
    assert loop.cold_start(2, 10, K_HALF) == [(2, 1, 10), (3, 2, K_HALF & 0xFFFF), (4, 3, K_HALF >> 16),
                                               (5, 0, 0x10), (6, 0, 0x07)]
    assert (K_HALF & 0xFFFF) + (K_HALF >> 16 << 16) == K_HALF


def test_rate_change_commits_with_or_without_calibration():
    assert loop.rate_change(100, 15, 1)[-1] == (103, 0, 0x12)
    assert loop.rate_change(100, 15, 1, calibrate=False)[-1] == (103, 0, 0x10)
    assert [write[1] for write in loop.rate_change(100, 15, 1)] == [1, 2, 3, 0]


@pytest.mark.parametrize("k_word", [-1, loop.M])
def test_word_outside_the_modulus_fails(k_word):
    with pytest.raises(loop.ModelError):
        loop.cold_start(2, 12, k_word)


def test_table_argument():
    assert loop.table_argument([1, -2.5, 0, 0, 0, 0, 0, 0.125]) == \
        "+table=1.000000,-2.500000,0.000000,0.000000,0.000000,0.000000,0.000000,0.125000"
    with pytest.raises(loop.ModelError):
        loop.table_argument([0.0] * 7)
    with pytest.raises(loop.ModelError):
        loop.table_argument([np.nan] + [0.0] * 7)
