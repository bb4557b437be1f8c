import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import pump_post  # noqa: E402
from pump_post import CODES, FORCE_CODE, REF_PERIOD, VOLTAGES, PumpError, figures, parse  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "pump_post.py")
CASE = os.path.join(ROOT, "tests", "cases", "pump_tt.log")
UNIT = 1.5e-6
SKEW = 20e-12


def dead_lines(gain=1.0, offset=0.0, skews=(SKEW, -SKEW)):
    icp = FORCE_CODE * UNIT
    return [f"dead code {FORCE_CODE} skew {skew:g} inet {offset + gain * icp * skew / REF_PERIOD:.6e}" for skew in skews]


def grid(up=None, down=None, dead=None):
    """A log with exact currents T * 1.5 uA, edited by up/down maps from (kind, code, vout) to amps."""
    up = up or {}
    down = down or {}
    lines = ["Circuit: synthetic"] + (dead_lines() if dead is None else dead)
    keys = [("point", code, vout) for code in CODES for vout in VOLTAGES]
    keys += [("force", FORCE_CODE, vout) for vout in VOLTAGES]
    for kind, code, vout in keys:
        iup = up.get((kind, code, vout), code * UNIT)
        idn = down.get((kind, code, vout), code * UNIT)
        lines.append(f"{kind} code {code} vout {vout} iup {iup:.6e} idn {-idn:.6e}")
    return "\n".join(lines) + "\n"


def run_script(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env)


# KNOWN ANSWERS
def test_exact_grid_has_no_mismatch():
    values, _ = figures(parse(grid()))
    assert values["mismatch_pct"] == pytest.approx(0, abs=1e-9)
    assert values["window_pct"] == pytest.approx(0, abs=1e-9)
    assert values["icp_t32_ua"] == pytest.approx(48.0)
    assert values["icp_t63_ua"] == pytest.approx(94.5)
    assert values["force_ua"] == pytest.approx(48.0)


def test_ideal_skew_response():
    values, _ = figures(parse(grid()))
    assert values["deadzone_gain_pct"] == pytest.approx(100)
    assert values["balance_skew_ps"] == pytest.approx(0, abs=1e-6)


def test_skew_gain_and_balance():
    # Half the gain, and a down excess of 48 nA, which needs 40 ps of feedback lag at half gain.
    values, _ = figures(parse(grid(dead=dead_lines(gain=0.5, offset=-48e-9))))
    assert values["deadzone_gain_pct"] == pytest.approx(50)
    assert values["balance_skew_ps"] == pytest.approx(40)


def test_skew_runs_in_either_order():
    values, _ = figures(parse(grid(dead=dead_lines(gain=2, skews=(-SKEW, SKEW)))))
    assert values["deadzone_gain_pct"] == pytest.approx(200)


def test_dead_zone_fails():
    with pytest.raises(PumpError, match="does not rise"):
        figures(parse(grid(dead=dead_lines(gain=0))))


def test_reversed_skew_fails():
    with pytest.raises(PumpError, match="does not rise"):
        figures(parse(grid(dead=dead_lines(gain=-1))))


def test_missing_skew_run_fails():
    with pytest.raises(PumpError, match="late and one early"):
        figures(parse(grid(dead=dead_lines(skews=(SKEW,)))))


def test_one_point_ten_percent_high():
    key = ("point", 63, 0.5)
    values, worst = figures(parse(grid(down={key: 63 * UNIT * 1.1})))
    assert values["mismatch_pct"] == pytest.approx(100 * 0.1 / 1.05)
    assert worst == key
    # The down side alone moved by 10 % across the window.
    assert values["window_pct"] == pytest.approx(100 * 0.1 * 63 * UNIT / ((4 + 1.1) / 5 * 63 * UNIT))


def test_factor_two_is_not_hidden():
    key = ("force", FORCE_CODE, 0.85)
    values, _ = figures(parse(grid(up={key: 2 * FORCE_CODE * UNIT})))
    assert values["mismatch_pct"] == pytest.approx(100 * 1 / 1.5)


def test_code_error_catches_a_dead_bit():
    # Code 63 without its 1.5 uA bit reads 62 units.
    dead = {("point", 63, vout): 62 * UNIT for vout in VOLTAGES}
    values, _ = figures(parse(grid(up=dead, down=dict(dead))))
    assert values["code_err_pct"] == pytest.approx(100 / 63)


# WORST OF UNEQUAL VALUES, BOTH ORDERS
@pytest.mark.parametrize("first, second", [(0.03, 0.06), (0.06, 0.03)])
def test_worst_point_either_order(first, second):
    a = ("point", 1, 0.5)
    b = ("point", 63, 1.2)
    up = {a: 1 * UNIT * (1 + first), b: 63 * UNIT * (1 + second)}
    values, worst = figures(parse(grid(up=up)))
    expected = max(first, second)
    assert values["mismatch_pct"] == pytest.approx(100 * expected / (1 + expected / 2))
    assert worst == (a if first > second else b)


@pytest.mark.parametrize("side", ["up", "down"])
def test_either_side_high(side):
    key = ("point", 32, 0.85)
    edit = {key: 32 * UNIT * 1.04}
    values, _ = figures(parse(grid(up=edit) if side == "up" else grid(down=edit)))
    assert values["mismatch_pct"] == pytest.approx(100 * 0.04 / 1.02)


# BAD INPUT
def test_swapped_sign_fails():
    key = ("point", 32, 0.85)
    with pytest.raises(PumpError, match="wrong sign"):
        figures(parse(grid(down={key: -32 * UNIT})))


def test_missing_point_fails():
    text = "\n".join(line for line in grid().splitlines() if "code 63 vout 1.2 " not in line)
    with pytest.raises(PumpError, match="missing"):
        figures(parse(text))


def test_garbled_value_fails():
    text = grid().replace("iup 4.800000e-05", "iup 4.8e-05x", 1)
    with pytest.raises(PumpError, match="unreadable"):
        parse(text)


def test_repeated_point_fails():
    text = grid()
    text += text.splitlines()[3] + "\n"
    with pytest.raises(PumpError, match="twice"):
        parse(text)


def test_empty_log_fails(tmp_path):
    result = run_script(tmp_path, "Circuit: nothing ran\n")
    assert result.returncode != 0
    assert "mismatch_pct" not in result.stdout


def test_missing_log_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env)
    assert result.returncode != 0


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(sys, "argv", ["pump_post.py"])
    with pytest.raises(PumpError):
        pump_post.main()


# RECORDED RUN
def test_recorded_tt_run(tmp_path):
    with open(CASE) as handle:
        result = run_script(tmp_path, handle.read())
    assert result.returncode == 0
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert 0 < float(printed["mismatch_pct"]) < 5
    assert float(printed["icp_t32_ua"]) == pytest.approx(48, rel=0.1)
