import math
import os
import subprocess
import sys

import numpy as np
import pytest

from benches import bias_post
from benches.bias_post import WaveError, read_wrdata

RAMP_END = 20e-6


def settling(time, start, tau, final=10e-6):
    shaped = final * (1 - np.exp(-(time - start) / tau))
    return np.where(time > start, shaped, 0.0)


def write_waves(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


TIME = np.arange(0, 40e-6, 2e-9)


# KNOWN ANSWERS

def test_exponential_settles_at_ln50_tau():
    current = settling(TIME, RAMP_END, 1e-6)
    result = bias_post.settle_time(TIME, current, RAMP_END)
    assert result == pytest.approx(math.log(50) * 1e-6, abs=5e-9)


def test_settled_before_ramp_end_gives_zero():
    current = settling(TIME, 5e-6, 1e-6)
    assert bias_post.settle_time(TIME, current, RAMP_END) == 0.0


def test_overshoot_counts_until_back_inside():
    current = 10e-6 * np.ones_like(TIME)
    current[(TIME > 21e-6) & (TIME < 23e-6)] = 10.5e-6
    result = bias_post.settle_time(TIME, current, RAMP_END)
    assert result == pytest.approx(3e-6, abs=5e-9)


def test_worst_output_in_either_order():
    fast = settling(TIME, RAMP_END, 0.25e-6)
    slow = settling(TIME, RAMP_END, 1e-6)
    expected = math.log(50) * 1e-6
    for first, second in [(fast, slow), (slow, fast)]:
        waves = {"time": TIME, "a": first, "b": second}
        assert bias_post.start_time(waves, RAMP_END, names=["a", "b"]) == pytest.approx(expected, abs=5e-9)


def test_reads_wrdata_file(tmp_path):
    path = tmp_path / "ramp.txt"
    current = settling(TIME, RAMP_END, 0.5e-6)
    write_waves(path, ["time"] + bias_post.OUTPUTS, [TIME] + [current] * len(bias_post.OUTPUTS))
    waves = read_wrdata(str(path))
    assert bias_post.start_time(waves, RAMP_END) == pytest.approx(math.log(50) * 0.5e-6, abs=5e-9)


def test_turn_on_voltage_takes_the_half_point():
    supply = np.clip(TIME / RAMP_END, 0, 1) * 1.8
    current = settling(TIME, 10e-6, 1e-6)
    expected = 1.8 * (10e-6 + math.log(2) * 1e-6) / RAMP_END
    assert bias_post.turn_on_voltage(TIME, current, supply) == pytest.approx(expected, abs=0.002)


# FAILURES

def test_dead_bias_fails():
    with pytest.raises(WaveError, match="never started"):
        bias_post.settle_time(TIME, np.full_like(TIME, 1e-10), RAMP_END)


def test_still_moving_at_end_fails():
    current = 10e-6 * (1 + 0.1 * np.sin(2 * np.pi * TIME / 0.3e-6))
    with pytest.raises(WaveError):
        bias_post.settle_time(TIME, current, RAMP_END)


def test_run_too_short_fails():
    short = TIME[TIME < 20.5e-6]
    with pytest.raises(WaveError):
        bias_post.settle_time(short, np.full_like(short, 10e-6), RAMP_END)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError, match="no such file"):
        read_wrdata(str(tmp_path / "absent.txt"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text("time i(vm_cp)\n0 1e-6\n1e-9 abc\n")
    with pytest.raises(WaveError):
        read_wrdata(str(path))


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "ramp.txt"
    write_waves(path, ["time", "i(vm_cp)"], [TIME, settling(TIME, RAMP_END, 1e-6)])
    with pytest.raises(WaveError, match="no vector"):
        bias_post.start_time(read_wrdata(str(path)), RAMP_END)


def test_command_line(tmp_path):
    current = settling(TIME, RAMP_END, 1e-6)
    supply = np.clip(TIME / RAMP_END, 0, 1) * 1.8
    names = ["time"] + bias_post.OUTPUTS + ["v(vdd)"]
    write_waves(tmp_path / "bias_ramp.txt", names, [TIME] + [current] * len(bias_post.OUTPUTS) + [supply])
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "bias_post.py")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["start_us"]) == pytest.approx(math.log(50), abs=0.01)
    assert float(printed["turn_on_v"]) == pytest.approx(1.8, abs=0.01)

    write_waves(tmp_path / "bias_ramp.txt", names, [TIME] + [current * 0] * len(bias_post.OUTPUTS) + [supply])
    dead = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert dead.returncode != 0
    assert dead.stdout == ""
