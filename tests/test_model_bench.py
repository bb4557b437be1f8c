import math
import re
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benches import model_blocks  # noqa: E402
from benches.model_blocks import BlockError  # noqa: E402

VDD = 1.8


# PUMP

def pump_log(up=(12.4e-6, 49.6e-6), down=(12.6e-6, 50.4e-6), codes=(8, 32)):
    lines = ["Circuit: synthetic"]
    for code, iup, idn in zip(codes, up, down):
        lines.append(f"pump code {code} iup {iup:.6e} idn {-idn:.6e}")
    return "\n".join(lines) + "\n"


def test_pump_unit_and_scales():
    values = model_blocks.pump_figures(pump_log())
    assert values["unit_a"] == pytest.approx(1.5625e-6, rel=1e-6)
    assert values["up_scale"] == pytest.approx(1.55e-6 / 1.5625e-6, rel=1e-6)
    assert values["down_scale"] == pytest.approx(1.575e-6 / 1.5625e-6, rel=1e-6)


def test_pump_swapped_sign_fails():
    with pytest.raises(BlockError):
        model_blocks.pump_figures(pump_log(down=(-12.6e-6, 50.4e-6)))


def test_pump_missing_code_fails():
    with pytest.raises(BlockError):
        model_blocks.pump_figures(pump_log(codes=(8, 16)))


def test_pump_garbled_and_repeated_lines_fail():
    with pytest.raises(BlockError):
        model_blocks.pump_figures(pump_log().replace("4.960000e-05", "4.96e-0x5"))
    with pytest.raises(BlockError):
        model_blocks.pump_figures(pump_log() + "pump code 8 iup 1e-5 idn -1e-5\n")


# SAMPLER

def test_sampler_flip_midway():
    offsets = model_blocks.sampler_offsets(2e-12, 3)
    late = [0, 0, 0, 0, 1, 1, 1]
    assert model_blocks.sampler_offset(offsets, late) == pytest.approx(1e-12)
    late = [0, 0, 1, 1, 1, 1, 1]
    assert model_blocks.sampler_offset(offsets, late) == pytest.approx(-3e-12)
    assert model_blocks.sampler_offset(list(reversed(offsets)), list(reversed(late))) == pytest.approx(-3e-12)


@pytest.mark.parametrize("late", [[0] * 7, [1] * 7, [1, 1, 1, 0, 0, 0, 0], [0, 1, 0, 1, 1, 1, 1], [0, 0, 0, 2, 1, 1, 1]])
def test_sampler_without_one_clean_flip_fails(late):
    with pytest.raises(BlockError):
        model_blocks.sampler_offset(model_blocks.sampler_offsets(2e-12, 3), late)


# AC

def ac_table(r1=8e3, r3=7.9e3, c1=160e-12, c2=0.73e-12, c3=0.29e-12, pump=30e-15, reg=60e-15, gain=1.17, pole=90e6):
    freq = np.logspace(3, 10, 281)
    omega = 2 * np.pi * freq
    response = gain / np.abs(1 + 1j * freq / pole)
    return {
        "fr": freq, "ir1": np.full_like(freq, 1 / r1), "ir3": np.full_like(freq, 1 / r3),
        "ic1": -omega * c1, "ic2": -omega * c2, "ic3": -omega * c3, "ipump": -omega * pump, "ireg": -omega * reg,
        "greg": response, "preg": np.zeros_like(freq),
    }


def test_ac_known_answers():
    values = model_blocks.ac_figures(ac_table(), {"vctrl": 18e-15, "vc3": 12e-15})
    assert values["r1_ohm"] == pytest.approx(8e3, rel=1e-6)
    assert values["r3_ohm"] == pytest.approx(7.9e3, rel=1e-6)
    assert values["c1_f"] == pytest.approx(160e-12, rel=1e-3)
    assert values["c2_total_f"] == pytest.approx(0.73e-12 + 30e-15 + 18e-15, rel=1e-3)
    assert values["c3_total_f"] == pytest.approx(0.29e-12 + 60e-15 + 12e-15, rel=1e-3)
    assert values["reg_gain"] == pytest.approx(1.17, rel=1e-3)
    assert values["reg_pole_hz"] == pytest.approx(90e6, rel=0.01)


def test_ac_capacitor_of_the_wrong_sign_fails():
    table = ac_table()
    table["ic2"] = -table["ic2"]
    with pytest.raises(BlockError):
        model_blocks.ac_figures(table, {"vctrl": 0.0, "vc3": 0.0})


def test_ac_without_a_pole_fails():
    table = ac_table(pole=1e12)
    with pytest.raises(BlockError):
        model_blocks.ac_figures(table, {"vctrl": 0.0, "vc3": 0.0})


def test_ac_missing_column_fails():
    table = ac_table()
    del table["ic3"]
    with pytest.raises(BlockError):
        model_blocks.ac_figures(table, {"vctrl": 0.0, "vc3": 0.0})


def test_filter_elements_and_wires_of_the_schematic():
    lf = open(os.path.join(ROOT, "circuits", "lf.spice")).read()
    elements = model_blocks.filter_elements(lf)
    assert elements["r1"][0] == "sky130_fd_pr__res_high_po_0p35"
    assert elements["c1"] == ("sky130_fd_pr__cap_mim_m3_1", "w=30 l=30 m=88")
    top = open(os.path.join(ROOT, "circuits", "pll.spice")).read()
    wires = model_blocks.wire_caps(top + lf, ["vctrl", "vc3"])
    assert wires["vctrl"] == pytest.approx(18e-15)
    assert wires["vc3"] == pytest.approx(12e-15)
    with pytest.raises(BlockError):
        model_blocks.filter_elements(lf.replace("XC3", "XCX"))


# WAVEFORMS

def square(time, edges, width, vdd=VDD, rise=50e-12):
    signal = np.zeros_like(time)
    for edge in edges:
        signal += np.clip((time - edge) / rise + 0.5, 0, 1) - np.clip((time - edge - width) / rise + 0.5, 0, 1)
    return vdd * signal


def test_tap_errors_known_answer():
    period = 1.25e-9
    time = np.arange(0, 14e-9, 1e-12)
    errors = np.array([0, 2, 0, -1, 3, 0, 0, -4]) * 1e-12
    taps = [square(time, np.arange(0.3e-9, 13e-9, period) + k * period / 8 + errors[k], period / 2) for k in range(8)]
    found, measured = model_blocks.tap_errors(time, taps, VDD, 6)
    assert measured == pytest.approx(period, rel=1e-4)
    assert np.allclose(found, errors - errors.mean(), atol=0.05e-12)


def test_tap_errors_late_last_taps():
    period = 1.25e-9
    time = np.arange(0, 14e-9, 1e-12)
    errors = np.array([0, 0, 0, 0, 1, 1, 1, 1]) * 0.2 * period
    taps = [square(time, np.arange(0.3e-9, 13e-9, period) + k * period / 8 + errors[k], period / 2) for k in range(8)]
    found, _ = model_blocks.tap_errors(time, taps, VDD, 6)
    assert np.allclose(found, errors - errors.mean(), atol=0.05e-12)
    assert found[7] == pytest.approx(0.1 * period, abs=0.05e-12)


def test_tap_errors_swapped_taps_fail_or_show():
    period = 1.25e-9
    time = np.arange(0, 14e-9, 1e-12)
    taps = [square(time, np.arange(0.3e-9, 13e-9, period) + k * period / 8, period / 2) for k in range(8)]
    taps[1], taps[2] = taps[2], taps[1]
    found, _ = model_blocks.tap_errors(time, taps, VDD, 6)
    assert abs(found[1] - found[2]) == pytest.approx(2 * period / 8, rel=1e-3)


def divider_table(divider=0.45e-9, retimer=1.8e-9, period=2e-9, modulus=7, word=16, cycles=6, jitter=0.0):
    time = np.arange(0, (cycles * modulus + 4) * period, 2e-12)
    clock = square(time, np.arange(2 * period, time[-1], period), period / 2)
    falls = np.arange(2 * period, time[-1], period) + period / 2
    outs = falls[::modulus][:cycles] + divider
    outs = outs + jitter * np.arange(outs.size) ** 2
    fbs = outs + word * period / 8 + retimer
    return {"time": time, "v(ck)": clock, "v(out)": square(time, outs, period), "v(fb)": square(time, fbs, period),
            "v(t0)": clock}


def test_divider_latency_known_answer():
    values = model_blocks.divider_latency(divider_table(), VDD, warmup=1)
    assert values["divider_s"] == pytest.approx(0.45e-9, abs=1e-12)
    assert values["retimer_s"] == pytest.approx(1.8e-9, abs=1e-12)
    assert values["period_s"] == pytest.approx(2e-9, rel=1e-4)


def test_divider_wrong_modulus_fails():
    with pytest.raises(BlockError):
        model_blocks.divider_latency(divider_table(modulus=8), VDD, modulus=7, warmup=1)


def test_divider_unsettled_latency_fails():
    with pytest.raises(BlockError):
        model_blocks.divider_latency(divider_table(jitter=2e-12), VDD, warmup=1)


def test_divider_missing_column_fails():
    table = divider_table()
    del table["v(fb)"]
    with pytest.raises(BlockError):
        model_blocks.divider_latency(table, VDD, warmup=1)


def test_read_table_rejects_garbled_file(tmp_path):
    path = tmp_path / "data.dat"
    path.write_text("time v(a)\n0 1\n1e-9 nan\n")
    with pytest.raises(BlockError):
        model_blocks.read_table(path)
    path.write_text("time v(a)\n0 1\n1e-9 x\n")
    with pytest.raises(BlockError):
        model_blocks.read_table(path)
    with pytest.raises(BlockError):
        model_blocks.read_table(tmp_path / "none.dat")


def test_number_rejects_non_numbers():
    assert model_blocks.number("1.5e-6") == 1.5e-6
    for text in ("nan", "inf", "1.5e-6x", ""):
        with pytest.raises(BlockError):
            model_blocks.number(text)
    assert math.isfinite(model_blocks.number("-0"))


def test_sampler_deck_steps_the_lag_once_a_cycle():
    deck = model_blocks.pfd_deck(step=2e-12, span=5)
    sources = dict(re.findall(r"(?m)^(Vref|Vfb) \S+ 0 pulse\(0 \{vdd\} (.*)\)$", deck))
    ref = [float(value) for value in sources["Vref"].split()]
    feedback = [float(value) for value in sources["Vfb"].split()]
    assert feedback[0] - ref[0] == pytest.approx(-12e-12, abs=1e-16)
    assert feedback[-1] - ref[-1] == pytest.approx(2e-12, abs=1e-16)
    lags = [feedback[0] - ref[0] + cycle * (feedback[-1] - ref[-1]) for cycle in range(1, 12)]
    assert np.allclose(lags, model_blocks.sampler_offsets(2e-12, 5), atol=1e-16)


# SPUR SWEEP OUTPUT

def test_printed_figures_are_read_once():
    from benches import model
    text = "case table\nlearn_err_lsb = 0.8\ncpu_s = 173.2\nfrac_spur_dbc = -47.31\nother = x\n"
    assert model.printed_figures(text, ("cpu_s", "frac_spur_dbc"), ("learn_err_lsb", "learn_us")) == \
        {"learn_err_lsb": 0.8, "cpu_s": 173.2, "frac_spur_dbc": -47.31}


@pytest.mark.parametrize("text", ["cpu_s = 1\n", "cpu_s = 1\nfrac_spur_dbc = nan\n",
                                  "cpu_s = 1\nfrac_spur_dbc = -40\nfrac_spur_dbc = -41\n",
                                  "cpu_s = 1\nfrac_spur_dbc = -4o\n", "cpu_s = 1\nfrac_spur_dbc =\n"])
def test_spur_output_missing_or_garbled_fails(text):
    from benches import model
    with pytest.raises(BlockError):
        model.printed_figures(text, ("cpu_s", "frac_spur_dbc"))


def sweep_outcome(monkeypatch, text, status):
    from benches import model
    monkeypatch.setattr(model, "sweep_process",
                        lambda folder, log, extra=(): subprocess.CompletedProcess([], status, text, ""))
    return model


def test_spur_part_with_every_figure(monkeypatch):
    model = sweep_outcome(monkeypatch, "learn_err_lsb = 0.9\nlearn_us = 310\nfrac_spur_dbc = -41.2\ncpu_s = 300\n", 0)
    figures, cpu, misses = model.spur_part(None)
    assert figures == {"learn_err_lsb": 0.9, "learn_us": 310, "frac_spur_dbc": -41.2}
    assert cpu == 300 and misses == []


def test_spur_part_without_a_figure_is_a_miss(monkeypatch):
    from model import spur_sweep
    model = sweep_outcome(monkeypatch, "learn_err_lsb = 8.4\ncpu_s = 300\n", spur_sweep.MISSED)
    figures, _, misses = model.spur_part(None)
    assert figures == {"learn_err_lsb": 8.4}
    assert len(misses) == 1 and misses[0].startswith("frac_spur_dbc")


@pytest.mark.parametrize("text, status", [("learn_err_lsb = 1\ncpu_s = 3\n", 0),
                                          ("learn_err_lsb = 1\nfrac_spur_dbc = -40\ncpu_s = 3\n", 2),
                                          ("learn_err_lsb = 1\nfrac_spur_dbc = -40\ncpu_s = 3\n", 1),
                                          ("learn_err_lsb = 1\nfrac_spur_dbc = -40\n", 0)],
                         ids=["figure left out", "miss with every figure", "crash", "no cpu"])
def test_spur_part_inconsistent_or_failed_run_fails(monkeypatch, text, status):
    model = sweep_outcome(monkeypatch, text, status)
    with pytest.raises(BlockError):
        model.spur_part(None)
