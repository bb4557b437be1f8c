import os
import subprocess
import sys

import numpy as np
import pytest

from benches import pfd_post
from benches.pfd_post import WaveError

VDD = 1.8
OFFSETS = [-100, -10, 0, 10, 100]
STEP = 1e-12
EDGE = 40e-12
PERIOD = 20e-9
FIRST = 5e-9
CLOCK_TO_Q = 300e-12
RESET = 320e-12
BUFFER = 80e-12


def pulses(time, spans):
    level = np.zeros_like(time)
    for rise, fall in spans:
        up = np.clip((time - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((time - fall) / EDGE + 0.5, 0, 1)
        level += up - down
    return VDD * level


def ideal_pfd(offsets_ps=OFFSETS, warmup=1, reset=RESET, up_fall_skew=None, swap=False, dead_zone=0.0,
              late_level=None, drop_up=None, pin_error=None, upb_delay=None):
    """Waveforms of a PFD whose up-minus-down width equals the feedback lag."""
    lags = [0.0] * warmup + [o * 1e-12 for o in offsets_ps]
    cycles = len(lags)
    time = np.arange(0, FIRST + cycles * PERIOD, STEP)
    ref_spans, fb_spans, up_spans, dn_spans, late_spans, upb_spans = [], [], [], [], [], []
    for k, lag in enumerate(lags):
        t_ref = FIRST + k * PERIOD
        t_fb = t_ref + lag + (pin_error if pin_error is not None and k == warmup else 0.0)
        ref_spans.append((t_ref, t_ref + PERIOD / 2))
        fb_spans.append((t_fb, t_fb + PERIOD / 2))
        up_rise, dn_rise = t_ref + CLOCK_TO_Q, t_fb + CLOCK_TO_Q
        if abs(lag) < dead_zone:
            up_rise = dn_rise = max(up_rise, dn_rise)
        fall = max(up_rise, dn_rise) + reset
        skew = up_fall_skew[k - warmup] if up_fall_skew is not None and k >= warmup else 0.0
        if not (drop_up is not None and k == warmup + drop_up):
            up_spans.append((up_rise, fall + skew))
            shift = upb_delay[k - warmup] if upb_delay is not None and k >= warmup else 0.0
            upb_spans.append((up_rise + shift, fall + skew + shift))
        dn_spans.append((dn_rise, fall))
        if lag > 0:
            late_spans.append((t_fb + 200e-12, t_fb + PERIOD - 1e-9))
    up, dn = pulses(time, up_spans), pulses(time, dn_spans)
    if swap:
        up, dn = dn, up
    upb = VDD - (up if swap else pulses(time, upb_spans))
    late = pulses(time, late_spans)
    if late_level is not None:
        late = np.full_like(time, late_level)
    return {
        "time": time, "v(vdd)": np.full_like(time, VDD),
        "v(refin)": pulses(time, [(a - BUFFER, b - BUFFER) for a, b in ref_spans]),
        "v(ref)": pulses(time, ref_spans), "v(fb)": pulses(time, fb_spans),
        "v(up)": up, "v(upb)": upb, "v(dn)": dn, "v(dnb)": VDD - dn, "v(late)": late,
    }


def run(waves, offsets=OFFSETS):
    return pfd_post.figures(pfd_post.analyse(waves, offsets, 1))


# KNOWN ANSWERS

def test_ideal_pfd_width_difference_equals_lag():
    result = run(ideal_pfd())
    for offset in OFFSETS:
        assert result[f"updn_{pfd_post.label(offset)}_ps"] == pytest.approx(offset, abs=0.1)
    assert result["reset_ps"] == pytest.approx(RESET * 1e12, abs=0.1)
    assert result["overlap_skew_ps"] == pytest.approx(0, abs=0.1)
    assert result["compl_skew_ps"] == pytest.approx(0, abs=0.1)
    assert result["monotonic"] == 1
    assert result["gain_10"] == pytest.approx(1, abs=0.01)


def test_late_follows_the_sign_of_the_lag():
    result = run(ideal_pfd())
    assert result["late_m100"] == 0 and result["late_m10"] == 0
    assert result["late_p10"] == 1 and result["late_p100"] == 1


def test_swapped_outputs_show_the_wrong_sign():
    result = run(ideal_pfd(swap=True))
    assert result["updn_p100_ps"] == pytest.approx(-100, abs=0.1)
    assert result["monotonic"] == 0


def test_dead_zone_is_caught():
    result = run(ideal_pfd(dead_zone=20e-12))
    assert result["updn_p10_ps"] == pytest.approx(0, abs=0.1)
    assert result["gain_10"] == pytest.approx(0, abs=0.01)
    assert result["monotonic"] == 0


def test_worst_fall_skew_in_either_order():
    for skews in ([3e-12, 0, 0, 0, 8e-12], [8e-12, 0, 0, 0, 3e-12]):
        result = run(ideal_pfd(up_fall_skew=skews))
        assert result["overlap_skew_ps"] == pytest.approx(8, abs=0.1)


def test_worst_complement_skew_in_either_order():
    for delays in ([2e-12, 0, 0, 0, -6e-12], [-6e-12, 0, 0, 0, 2e-12]):
        result = run(ideal_pfd(upb_delay=delays))
        assert result["compl_skew_ps"] == pytest.approx(6, abs=0.1)


def test_longer_reset_is_read_as_such():
    assert run(ideal_pfd(reset=2 * RESET))["reset_ps"] == pytest.approx(2 * RESET * 1e12, abs=0.1)


def test_reference_buffer_delay_and_edge():
    result = pfd_post.reference_buffer(ideal_pfd())
    assert result["refbuf_delay_ps"] == pytest.approx(BUFFER * 1e12, abs=0.1)
    assert result["ref_rise_ps"] == pytest.approx(0.6 * EDGE * 1e12, abs=0.1)


# FAILURES

def test_missing_pulse_fails():
    with pytest.raises(WaveError, match="up at"):
        run(ideal_pfd(drop_up=2))


def test_offset_not_reaching_the_pins_fails():
    with pytest.raises(WaveError, match="PFD pins"):
        run(ideal_pfd(pin_error=10e-12))


def test_late_between_levels_fails():
    with pytest.raises(WaveError, match="logic level"):
        run(ideal_pfd(late_level=VDD / 2))


def test_missing_vector_fails():
    waves = ideal_pfd()
    del waves["v(dnb)"]
    with pytest.raises(WaveError, match="no vector"):
        run(waves)


def test_reference_buffer_without_its_input_fails():
    waves = ideal_pfd()
    waves["v(refin)"] = np.zeros_like(waves["time"])
    with pytest.raises(WaveError, match="do not pair"):
        pfd_post.reference_buffer(waves)


def test_wrong_cycle_count_fails():
    with pytest.raises(WaveError, match="edges"):
        run(ideal_pfd(), offsets=OFFSETS + [200])


def test_command_line(tmp_path):
    waves = ideal_pfd()
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])[::5]
    with open(tmp_path / "pfd_edges.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.12e")
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "pfd_post.py")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["updn_p100_ps"]) == pytest.approx(100, abs=0.5)
    assert float(printed["reset_ps"]) == pytest.approx(RESET * 1e12, abs=0.5)
    assert float(printed["refbuf_delay_ps"]) == pytest.approx(BUFFER * 1e12, abs=0.5)

    os.remove(tmp_path / "pfd_edges.txt")
    missing = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert missing.returncode != 0
    assert missing.stdout == ""
