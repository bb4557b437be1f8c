import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from hold_post import HoldError, figures, parse  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "hold_post.py")
CASE = os.path.join(ROOT, "tests", "cases", "hold_tt.log")


def log(r1=8000.0, r_hold=50.0, offset=0.0, up_amps=48e-6, down_amps=48e-6, vref=0.85):
    """Deck lines for a held C1 node behind r_hold and a buffer offset."""
    lines = ["Circuit: synthetic"]
    for mode, amps in (("down", -down_amps), ("up", up_amps)):
        c1 = vref + offset + amps * r_hold
        vctrl = c1 + amps * r1
        lines.append(f"mode {mode} icp {amps:.6e} vctrl {vctrl:.9f} c1 {c1:.9f} vref {vref}")
    return "\n".join(lines) + "\n"


# KNOWN ANSWERS
def test_hold_resistance_and_error():
    values = figures(parse(log(r_hold=50)))
    assert values["hold_ohm"] == pytest.approx(50, rel=1e-4)
    assert values["hold_err_pct"] == pytest.approx(100 * 50 / 8000, rel=1e-4)
    assert values["r1_ohm"] == pytest.approx(8000, rel=1e-6)
    assert values["icp_ua"] == pytest.approx(48, rel=1e-6)


def test_doubled_r1_halves_the_error():
    values = figures(parse(log(r1=16000, r_hold=50)))
    assert values["hold_err_pct"] == pytest.approx(100 * 50 / 16000, rel=1e-4)
    assert values["hold_ohm"] == pytest.approx(50, rel=1e-4)


def test_offset_counts_with_its_sign():
    # A 4 mV offset raises the up error and lowers the down error by the same amount.
    values = figures(parse(log(r_hold=0, offset=4e-3, down_amps=40e-6)))
    assert values["hold_err_pct"] == pytest.approx(-100 * 4e-3 / (40e-6 * 8000), rel=1e-4)
    assert values["hold_ohm"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("up, down", [(50e-6, 46e-6), (46e-6, 50e-6)])
def test_worst_mode_either_order(up, down):
    values = figures(parse(log(r_hold=20, offset=2e-3, up_amps=up, down_amps=down)))
    errors = [100 * (2e-3 + 20 * up) / (up * 8000), 100 * (2e-3 - 20 * down) / (-down * 8000)]
    assert values["hold_err_pct"] == pytest.approx(max(errors, key=abs), rel=1e-4)
    assert values["hold_ohm"] == pytest.approx(20, rel=1e-3)


# BAD INPUT
def test_swapped_modes_fail():
    text = log().replace("mode down", "mode tmp").replace("mode up", "mode down").replace("mode tmp", "mode up")
    with pytest.raises(HoldError, match="wrong sign"):
        figures(parse(text))


def test_missing_mode_fails():
    text = "\n".join(line for line in log().splitlines() if "mode up" not in line)
    with pytest.raises(HoldError, match="no line"):
        parse(text)


def test_garbled_value_fails():
    text = log().replace("vref 0.85", "vref 0.8.5", 1)
    with pytest.raises(HoldError, match="unreadable"):
        parse(text)


def test_repeated_mode_fails():
    text = log() + log().splitlines()[1] + "\n"
    with pytest.raises(HoldError, match="twice"):
        parse(text)


def test_script_fails_on_empty_log(tmp_path):
    empty = tmp_path / "empty.log"
    empty.write_text("Circuit: nothing ran\n")
    result = subprocess.run([sys.executable, SCRIPT, "--log", str(empty)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "hold_ohm" not in result.stdout


def test_script_fails_on_a_missing_log(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, "--log", str(tmp_path / "missing.log")], capture_output=True,
                            text=True)
    assert result.returncode != 0
    assert "hold_ohm" not in result.stdout


def test_script_reads_run_log_in_the_run_folder(tmp_path):
    (tmp_path / "run.log").write_text(log(r_hold=50))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=environment)
    assert result.returncode == 0
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(printed["hold_ohm"]) == pytest.approx(50, rel=1e-3)


def test_script_needs_the_run_folder(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# RECORDED RUN
def test_recorded_tt_run():
    result = subprocess.run([sys.executable, SCRIPT, "--log", CASE], capture_output=True, text=True)
    assert result.returncode == 0
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    # tt log: C1 moves 1.968 mV for 99.16 uA of pump current
    assert float(printed["hold_ohm"]) == pytest.approx(19.85, rel=2e-3)
    assert abs(float(printed["hold_err_pct"])) < 2
