import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import divider_post  # noqa: E402

VDD = 1.8
PERIOD = 1e-9
STEP = 10e-12
LATENCY = 1.2e-9


def square(time, edges, width):
    """Logic waveform with 50 ps ramps, high for width after every edge."""
    value = np.zeros_like(time)
    for edge in edges:
        rise = np.clip((time - edge) / 50e-12 + 0.5, 0, 1)
        fall = np.clip((time - edge - width) / 50e-12 + 0.5, 0, 1)
        value = np.maximum(value, rise - fall)
    return VDD * value


def bus(time, edges, words, width):
    """Bus that takes word k 0.5 ns after edge k - 1 and holds it."""
    columns = []
    for bit in range(width):
        level = np.full_like(time, (words[0] >> bit) & 1, dtype=float)
        for k in range(1, len(words)):
            level[time >= edges[k - 1] + 0.5e-9] = (words[k] >> bit) & 1
        columns.append(VDD * level)
    return columns


def make_data(moduli, offsets, fb_shift=None, period_error=None, latency_by_phase=None):
    """Divider edges follow the moduli and the retimer edges follow the offsets.

    moduli[k] and offsets[k] are the words on the pins before edge k, so edge k captures
    them: moduli[k] sets the cycle after edge k, offsets[k] moves retimed edge k.
    """
    edges = [5 * PERIOD]
    for k, modulus in enumerate(moduli[:-1]):
        length = modulus * PERIOD
        if period_error and k in period_error:
            length += period_error[k]
        edges.append(edges[-1] + length)
    fbs = []
    for k, edge in enumerate(edges):
        late = LATENCY if latency_by_phase is None else latency_by_phase[offsets[k] % 8]
        moment = edge + late + offsets[k] * PERIOD / 8
        if fb_shift and k in fb_shift:
            moment += fb_shift[k]
        fbs.append(moment)
    stop = edges[-1] + 20 * PERIOD
    time = np.arange(0, stop, STEP)
    data = {"time": time}
    data["v(out)"] = square(time, edges, 2 * PERIOD)
    data["v(fb)"] = square(time, fbs, PERIOD / 2)
    data["v(t0)"] = square(time, np.arange(0.3e-9, stop, PERIOD), PERIOD / 2)
    for bit, column in enumerate(bus(time, edges, moduli, 5)):
        data[f"v(n{bit})"] = column
    for bit, column in enumerate(bus(time, edges, offsets, 6)):
        data[f"v(d{bit})"] = column
    return data


def program():
    moduli = [31, 20, 9, 6, 13, 24, 8]
    offsets = [0] * 7
    for k in range(24):
        moduli.append(9 + (k % 5) * 4)
        offsets.append((5 * k) % 36)
    return moduli, offsets


def test_clean_run_has_no_bad_period():
    moduli, offsets = program()
    figures = divider_post.analyse(make_data(moduli, offsets), VDD, coverage=False)
    assert figures["bad_periods"] == 0
    assert figures["latency_ns"] == pytest.approx(1.2, abs=0.02)
    assert figures["tap_period_ns"] == pytest.approx(1.0, abs=0.01)
    assert figures["spacing_err_ps"] < 10


def test_long_cycle_is_counted():
    moduli, offsets = program()
    data = make_data(moduli, offsets, period_error={12: PERIOD})
    figures = divider_post.analyse(data, VDD, coverage=False)
    assert figures["bad_periods"] >= 1


def test_eighth_step_error_is_counted():
    moduli, offsets = program()
    clean = divider_post.analyse(make_data(moduli, offsets), VDD, coverage=False)
    data = make_data(moduli, offsets, fb_shift={15: PERIOD / 8})
    shifted = divider_post.analyse(data, VDD, coverage=False)
    assert shifted["bad_periods"] == clean["bad_periods"] + 2
    assert shifted["spacing_err_ps"] == pytest.approx(125, abs=10)


def test_retimed_edge_taken_on_wrong_side_is_counted():
    moduli, offsets = program()
    data = make_data(moduli, offsets, fb_shift={20: -PERIOD / 8})
    assert divider_post.analyse(data, VDD, coverage=False)["bad_periods"] >= 1


def test_latency_and_skew_pick_the_worst_phase_in_both_orders():
    moduli, offsets = program()
    rising = {k: LATENCY + (3e-12 if k == 2 else 0) for k in range(8)}
    falling = {k: LATENCY - (3e-12 if k == 5 else 0) for k in range(8)}
    one = divider_post.analyse(make_data(moduli, offsets, latency_by_phase=rising), VDD, coverage=False)
    two = divider_post.analyse(make_data(moduli, offsets, latency_by_phase=falling), VDD, coverage=False)
    assert one["tap_skew_ps"] == pytest.approx(3, abs=0.5)
    assert two["tap_skew_ps"] == pytest.approx(3, abs=0.5)
    assert one["latency_ns"] == pytest.approx(1.203, abs=0.002)
    assert two["latency_min_ns"] == pytest.approx(1.197, abs=0.002)


def test_short_run_fails_coverage():
    moduli, offsets = program()
    with pytest.raises(ValueError):
        divider_post.analyse(make_data(moduli, offsets), VDD, coverage=True)


def test_missing_file_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "divider_post.py")
    result = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "bad_periods" not in result.stdout


def test_garbled_file_fails(tmp_path):
    (tmp_path / "divider.dat").write_text("time v(out)\n1 2 3\nnot numbers\n")
    with pytest.raises(ValueError):
        divider_post.read_table(str(tmp_path / "divider.dat"))
    header = " ".join(divider_post.COLUMNS)
    (tmp_path / "divider.dat").write_text(header + "\n" + " ".join(["nan"] * len(divider_post.COLUMNS)) + "\n")
    with pytest.raises(ValueError):
        divider_post.read_table(str(tmp_path / "divider.dat"))
