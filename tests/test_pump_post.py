import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import pump_post  # noqa: E402
from pump_post import CODES, DEAD_CODE, FORCE_CODES, REF_PERIOD, VOLTAGES, PumpError, figures, parse  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "pump_post.py")
CASE = os.path.join(ROOT, "tests", "cases", "pump_tt.log")
UNIT = 1.5e-6
SKEW = 20e-12
R1 = 8e3
VMID = 0.85


def dead_lines(gain=1.0, offset=0.0, skews=(SKEW, -SKEW)):
    icp = DEAD_CODE * UNIT
    return [f"dead code {DEAD_CODE} skew {skew:g} inet {offset + gain * icp * skew / REF_PERIOD:.6e}" for skew in skews]


def hold_line(code, mode, offset=0.0, r1=R1, current=None):
    """A forced point with the hold closed: C1 sits offset above V_mid, V_ctrl one R1 drop beyond."""
    sign = 1 if mode == "up" else -1
    icp = sign * (code * UNIT if current is None else current)
    c1 = VMID + offset
    return f"hold code {code} mode {mode} icp {icp:.6e} vctrl {c1 + icp * r1:.6e} c1 {c1:.6e} vref {VMID:.6e}"


def grid(up=None, down=None, dead=None, hold=None):
    """A log with exact currents T * 1.5 uA, edited by up/down maps from (kind, code, vout) to amps,
    and hold maps (code, mode) to the line for that forced point."""
    up = up or {}
    down = down or {}
    hold = hold or {}
    lines = ["Circuit: synthetic"] + (dead_lines() if dead is None else dead)
    for code in FORCE_CODES:
        for mode in ("up", "down"):
            line = hold.get((code, mode), hold_line(code, mode))
            if line:
                lines.append(line)
    keys = [("point", code, vout) for code in CODES for vout in VOLTAGES]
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
    assert values["force_icp_t12_ua"] == pytest.approx(18.0)
    assert values["force_icp_r1_t31_v"] == pytest.approx(31 * UNIT * R1)
    assert values["force_up_t31_v"] == pytest.approx(VMID + 31 * UNIT * R1)
    assert values["force_down_t4_v"] == pytest.approx(VMID - 4 * UNIT * R1)
    assert values["hold_err_pct"] == pytest.approx(0, abs=1e-9)
    # At code 31 the nominal drop is 0.372 V, so both forced points leave the window around 0.85 V.
    assert values["force_outside_window"] == 2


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
    values, worst = figures(parse(grid(hold={(12, "up"): hold_line(12, "up", current=2 * 12 * UNIT)})))
    assert values["mismatch_pct"] == pytest.approx(100 * 1 / 1.5)
    assert values["force_mismatch_t12_pct"] == pytest.approx(100 * 1 / 1.5)
    assert worst == ("hold", 12, "forced")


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


# FORCE MODES WITH THE HOLD CLOSED
def test_hold_offset_known_answer():
    # C1 held 1.2 mV high at code 5 (60 mV of Icp R1): 2% both ways, and the difference is untouched.
    hold = {(5, mode): hold_line(5, mode, offset=1.2e-3) for mode in ("up", "down")}
    values, _ = figures(parse(grid(hold=hold)))
    assert values["hold_err_t5_pct"] == pytest.approx(2.0, abs=1e-4) or values["hold_err_t5_pct"] == pytest.approx(-2.0, abs=1e-4)
    assert abs(values["hold_err_pct"]) == pytest.approx(2.0, abs=1e-4)
    assert values["hold_err_code"] == 5
    assert values["hold_diff_err_t5_pct"] == pytest.approx(0, abs=1e-6)
    assert values["hold_over_limit"] == 0


def test_hold_path_as_large_as_r1_doubles_the_swing():
    # A hold path equal to R1 moves C1 by Icp R1 as well: 100% error on both sides and on the span.
    hold = {(12, mode): hold_line(12, mode, offset=(1 if mode == "up" else -1) * 12 * UNIT * R1)
            for mode in ("up", "down")}
    values, _ = figures(parse(grid(hold=hold)))
    assert values["hold_err_t12_pct"] == pytest.approx(100)
    assert values["hold_diff_err_t12_pct"] == pytest.approx(100)
    assert values["hold_over_limit"] == 1
    assert values["force_up_t12_v"] == pytest.approx(VMID + 2 * 12 * UNIT * R1)


def test_point_above_the_window_is_counted():
    hold = {(5, "up"): hold_line(5, "up", offset=0.4 - 5 * UNIT * R1 + 1e-3)}
    values, _ = figures(parse(grid(hold=hold)))
    assert values["force_up_t5_v"] == pytest.approx(1.251)
    assert values["force_outside_window"] == 3


@pytest.mark.parametrize("first, second", [(3.0, -1.0), (-1.0, 3.0)])
def test_worst_hold_error_either_order(first, second):
    hold = {}
    for code, error in ((4, first), (31, second)):
        for mode in ("up", "down"):
            sign = 1 if mode == "up" else -1
            hold[(code, mode)] = hold_line(code, mode, offset=sign * error / 100 * code * UNIT * R1)
    values, _ = figures(parse(grid(hold=hold)))
    assert values["hold_err_pct"] == pytest.approx(3.0)
    assert values["hold_err_code"] == (4 if first > second else 31)


def test_forced_down_with_rising_current_fails():
    hold = {(12, "down"): hold_line(12, "down", current=-12 * UNIT)}
    with pytest.raises(PumpError, match="do not follow"):
        figures(parse(grid(hold=hold)))


def test_missing_hold_point_fails():
    with pytest.raises(PumpError, match="no forced point"):
        figures(parse(grid(hold={(4, "up"): ""})))


def test_garbled_hold_line_fails():
    text = grid().replace("hold code 12 mode up icp 1.800000e-05", "hold code 12 mode up icp 1.8e-05?", 1)
    with pytest.raises(PumpError, match="unreadable"):
        parse(text)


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
    assert 0 < float(printed["hold_err_pct"]) < 2
    assert float(printed["force_icp_r1_t12_v"]) == pytest.approx(12 * UNIT * R1, rel=0.1)
    assert float(printed["force_outside_window"]) == 2
