from pathlib import Path

import pytest

from model import params as model_params, spur_sweep
from tests.tooling import tool

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "model_bench_params_tt.json"


# About 230 s of CPU on two processes: 99 fractions, each 12 500 reference cycles with the table and
# without it. A listed miss: where the tap tone is far above fc, both spurs lie near -43 to -46 dBc,
# and there the table has read up to 3.2 dB above no table (K/M 0.75, model bench at tt).
@pytest.mark.xfail(raises=AssertionError, strict=False,
                   reason="the table raises a spur near the floor by up to 3.2 dB (design review W1 test)")
def test_true_table_never_raises_the_spur_and_stays_below_40_dbc():
    tool("verilator")
    rows, figures = spur_sweep.frozen_sweep(model_params.load(CASE))
    assert len(rows) == 99
    assert figures["table_gain_db_max"] <= 0, f"K/M {figures['table_gain_fraction']}"
    assert figures["table_spur_dbc_max"] <= spur_sweep.FROZEN_LIMIT_DBC, f"K/M {figures['table_spur_fraction']}"
