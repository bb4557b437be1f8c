from pathlib import Path

import numpy as np
import pytest

from model import loop, params as model_params, relock
from tests.tooling import tool

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "model_params_tt.json"


@pytest.fixture(scope="module")
def outcome():
    tool("verilator")
    return relock.cold_start_and_relock(model_params.load(CASE))


def test_cold_start_locks(outcome):
    assert outcome["cold_start_us"] is not None
    run = outcome["run"]
    locked = slice(relock.RELOCK_CYCLE - 200, relock.RELOCK_CYCLE)
    assert np.all(run.n[locked] >= 7) and np.all(run.n[locked] <= 20)
    assert np.mean(run.n[locked]) == pytest.approx(10.5, abs=0.1)


def test_trim_lands_near_the_bandwidth_code(outcome):
    """The sequencer's trim against the code that puts the unity gain at 2.5 MHz with the table's Kvco."""
    params = model_params.load(CASE)
    run = outcome["run"]
    for cycle, (nint, fraction) in ((relock.RELOCK_CYCLE - 1, relock.START_WORD), (-1, relock.RELOCK_WORD)):
        point = loop.preset(params, nint, int(round(fraction * loop.M)))
        assert run.band[cycle] == point["band"]
        assert abs(run.trim[cycle] - point["trim"]) <= 1


def test_relock_after_the_rate_change(outcome):
    assert outcome["relock_us"] is not None
    run = outcome["run"]
    assert np.mean(run.n[-200:]) == pytest.approx(15.7, abs=0.1)
    assert abs(np.mean(run.pfd_error[-500:])) < 50e-12


def test_lock_after_picks_the_last_entry():
    assert relock.lock_after([0, 1, 0, 0, 1, 1], 0) == 4
    assert relock.lock_after([1, 1, 1], 1) == 1
    assert relock.lock_after([1, 1, 0], 0) is None
