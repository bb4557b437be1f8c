import subprocess
from types import SimpleNamespace

import numpy as np
import pytest

from benches import logic
from model import loop, mash, params as model_params
from tests.tooling import tool

M = logic.M


def moduli(nint, k_word, count):
    """Moduli after the pipeline fill at N_int."""
    words, _ = mash.contract_words(nint, k_word, count + mash.FILL_CYCLES)
    return np.asarray(words[mash.FILL_CYCLES:], dtype=float)


# REGISTER COLUMNS

def test_status_bits_by_name():
    flags = logic.bits([0b10101, 0b00010, 0], logic.STATUS_BITS)
    assert list(flags["locked"]) == [True, False, False]
    assert list(flags["cal_done"]) == [False, True, False]
    assert list(flags["cal_fail"]) == [True, False, False]
    assert list(flags["config_error"]) == [False, False, False]
    assert list(flags["lost_lock"]) == [True, False, False]


@pytest.mark.parametrize("column", [[1, -1], [1.5], [np.nan], [[1, 2]]])
def test_garbled_register_column_fails(column):
    with pytest.raises(logic.BenchError):
        logic.bits(column, logic.STATUS_BITS)


def test_first_set_held_and_constant():
    flags = np.array([0, 1, 0, 1, 1], dtype=bool)
    assert logic.first_set(flags) == 1
    assert logic.first_set(flags, 2) == 3
    assert logic.first_set(np.zeros(4, dtype=bool)) is None
    assert logic.held(flags, 3) and not logic.held(flags, 1)
    assert not logic.held(flags, 5)
    assert logic.constant([[1, 2], [3, 4], [3, 4]], 1)
    assert not logic.constant([[1, 2], [3, 4], [3, 5]], 1)


def test_ring_frequency():
    t = np.arange(5) * 20e-9
    assert logic.ring_frequency(800e6 * t, t) == pytest.approx([800e6] * 4)


def test_edges_by_cycle():
    # edges at phases 0, 15, 31, 46
    assert list(logic.edges_by_cycle([-0.5, 0.0, 14.9, 15.0, 40.0, 50.0], [15, 16, 15])) == [0, 1, 1, 2, 3, 4]


# WORD CHECKS

def test_error_span_of_a_modulator_sequence():
    sequence = moduli(15, int(round(0.9 * M)), 4000)
    assert sequence.mean() == pytest.approx(15.9, abs=0.01)
    assert logic.error_span(sequence, 15.9) <= 5.0
    assert logic.error_span(sequence, 16.0) > 100
    assert logic.error_span([], 16.0) == 0.0


@pytest.mark.parametrize("first, second", [(0.9, 0.0), (0.0, 0.9)])
def test_word_switch_both_ways(first, second):
    old = moduli(15, int(round(first * M)), 1000) if first else np.full(1000, 16.0)
    new = moduli(15, int(round(second * M)), 800) if second else np.full(800, 16.0)
    words = np.concatenate([old, new])
    old_total, new_total = (15 + first if first else 16.0), (15 + second if second else 16.0)
    assert 990 <= logic.word_switch(words, old_total, new_total, 990, 1010) <= 1010
    with pytest.raises(logic.BenchError):
        logic.word_switch(words, old_total, new_total, 500, 510)


def test_word_switch_catches_a_third_word():
    """Forty edges at 15.0 between 15.9 and 16.0, as a half-written FRAC would give."""
    words = np.concatenate([moduli(15, int(round(0.9 * M)), 1000), np.full(40, 15.0), np.full(800, 16.0)])
    with pytest.raises(logic.BenchError):
        logic.word_switch(words, 15.9, 16.0, 990, 1050)


def test_word_switch_outside_the_edges_fails():
    with pytest.raises(logic.BenchError):
        logic.word_switch(np.full(10, 16.0), 16.0, 16.0, 5, 20)


# TABLE

def test_expected_entries_known_answer():
    taps = [2e-12, 0, 0, 0, 0, 0, 0, -2e-12]
    params = {"ring": {"tap_error_s": taps}, "retimer": {"skew_s": [0.0] * 7 + [1e-12]}}
    entries = logic.expected_entries(params, 800e6)
    # 1/1024 of 1.25 ns is 1.2207 ps; the mean of 1 ps over eight taps is removed
    mean = 1e-12 / 8
    assert entries[0] == pytest.approx((2e-12 - mean) / 1.25e-9 * 1024)
    assert entries[7] == pytest.approx((-1e-12 - mean) / 1.25e-9 * 1024)
    assert entries[0] > 0 > entries[7]
    assert entries.sum() == pytest.approx(0.0, abs=1e-12)


def test_spacing_sine_entries_are_about_eight_and_a_half():
    params = {"ring": {"tap_error_s": logic.spur_sweep.spacing_taps()}, "retimer": {"skew_s": [0.0] * 8}}
    entries = logic.expected_entries(params, 768.75e6)
    assert np.max(entries) == pytest.approx(10.45e-12 * 768.75e6 * 1024, rel=1e-3)
    assert np.argmax(entries) == 2 and np.argmin(entries) == 6


# VALUES FROM THE SOURCES

def test_declared_reads_one_assignment(tmp_path):
    source = tmp_path / "block.sv"
    source.write_text("  parameter int K_CAL = 474270   // word\n  real v_top = 1.25;        // V\n")
    assert logic.declared(source, "K_CAL") == 474270
    assert logic.declared(source, "v_top") == 1.25


@pytest.mark.parametrize("text", ["parameter int K_CAL = 1,\nparameter int K_CAL = 2\n", "parameter int K = 3\n",
                                  "parameter int K_CAL = WIDTH\n"])
def test_declared_missing_or_twice_fails(tmp_path, text):
    source = tmp_path / "block.sv"
    source.write_text(text)
    with pytest.raises(logic.BenchError):
        logic.declared(source, "K_CAL")


def test_values_from_the_sources():
    assert logic.K_CAL == 474270
    assert logic.LEARN == 6144 + 20480
    assert logic.V_CTRL_MAX == 1.2


# RING AT THE TOP

def band_params(volts, frequency):
    return {"ring": {"bands": [{"band": 0, "vctrl_v": volts, "f_hz": frequency}]}}


def test_top_frequency_inside_and_beyond_the_table():
    assert logic.top_frequency(band_params([0.5, 0.85, 1.2], [100e6, 300e6, 700e6]), 0) == pytest.approx(700e6)
    assert logic.top_frequency(band_params([0.5, 1.0, 1.4], [100e6, 300e6, 700e6]), 0) == pytest.approx(500e6)
    # the last segment is extended to the top when the table ends below it
    assert logic.top_frequency(band_params([0.5, 0.7, 1.0], [100e6, 300e6, 400e6]), 0) == pytest.approx(
        400e6 + 0.2 * 100e6 / 0.3)


def test_shortfall_known_answer():
    t = np.arange(11) * 20e-9
    run = SimpleNamespace(theta=0.985 * 785e6 * t, t=t, f_ref=50e6)
    assert logic.shortfall(run, 2, 8, (15, int(round(0.7 * M)))) == pytest.approx(0.015, abs=1e-5)
    assert logic.shortfall(SimpleNamespace(theta=1.03 * 785e6 * t, t=t, f_ref=50e6), 0, 10,
                           (15, int(round(0.7 * M)))) == pytest.approx(-0.03, abs=1e-5)
    with pytest.raises(logic.BenchError):
        logic.shortfall(run, 8, 8, (15, 0))


# STIMULUS

def test_word_writes_in_both_orders():
    k_word = 0xE6654
    first = logic.word_writes(10, (15, k_word))
    assert first == [(10, logic.NINT, 15), (11, logic.FRAC_LOW, 0x6654), (12, logic.FRAC_HIGH, 0xE),
                     (13, logic.CTRL, logic.COMMIT)]
    second = logic.word_writes(10, (15, k_word), logic.FRAC_FIRST, logic.COMMIT | logic.CALIBRATE)
    assert second == [(10, logic.FRAC_HIGH, 0xE), (11, logic.FRAC_LOW, 0x6654), (12, logic.NINT, 15),
                      (13, logic.CTRL, 0x12)]


def test_cold_start_ends_with_enable_and_calibrate():
    writes = logic.cold_start(2, (10, 5))
    assert writes[-2] == (5, logic.CTRL, 0x10)
    assert writes[-1] == (6, logic.CTRL, 0x07)


# LOCK EXPECTATION

def synthetic_run(lock_from, cycles=3000, total=15.9, error=5e-12):
    lock = np.zeros(cycles)
    lock[lock_from:] = 1
    status = np.where(lock > 0, 0b00011, 0)
    run = SimpleNamespace(lock=lock, words=np.column_stack([moduli(15, int(round((total - 15) * M)), 2000),
                                                            np.zeros(2000)]),
                          pfd_error=np.full(cycles, error), vctrl=np.full(cycles, 0.85))
    run.flags = logic.bits(status, logic.STATUS_BITS)
    return run


def test_expect_lock_known_answer():
    params = {"f_ref_hz": 50e6}
    outcome = logic.Outcome("lock")
    assert logic.expect_lock(outcome, synthetic_run(1500), 10, (15, int(round(0.9 * M))), params) == 1500
    assert outcome.misses == []
    assert outcome.figures["lock_us"] == "29.80"
    assert outcome.line().startswith("lock: pass")


@pytest.mark.parametrize("run, miss", [
    (synthetic_run(2500), "no lock"),
    (synthetic_run(1500, error=80e-12), "mean phase error"),
    (synthetic_run(1500, total=15.7), "mean modulus"),
])
def test_expect_lock_misses(run, miss):
    outcome = logic.Outcome("lock")
    logic.expect_lock(outcome, run, 10, (15, int(round(0.9 * M))), {"f_ref_hz": 50e6}, by=2000)
    assert any(text.startswith(miss) for text in outcome.misses)
    assert ": FAIL: " in outcome.line()


# RESET TEST LOG

def test_reset_log_known_answer():
    text = "searched 1\nlocked_once 1\nunknown lock\nunknown_outputs 1\n"
    assert logic.parse(text) == (1, ["lock"])


@pytest.mark.parametrize("text", [
    "searched 1\nlocked_once 1\n",
    "searched 1\nlocked_once 1\nunknown_outputs 0\nunknown_outputs 0\n",
    "searched 0\nlocked_once 1\nunknown_outputs 0\n",
    "searched 1\nlocked_once 1\nunknown_outputs 2\nunknown lock\n",
    "",
])
def test_garbled_reset_log_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse(text)


def test_release_after_the_hold():
    hold = np.array([0, 0, 1, 1, 0, 0, 1, 0])
    pump = np.array([1, 1, 0, 1, 1, 1, 0, 1])
    run = SimpleNamespace(flags={"hold": hold == 1, "pump_on": pump == 1})
    assert logic.release(run, 0) == 4
    assert logic.release(run, 5) == 7
    assert logic.release(SimpleNamespace(flags={"hold": np.zeros(3, bool), "pump_on": np.ones(3, bool)}), 0) is None


def test_chosen_code_after_the_learning():
    # Released at cycle 3, a quarter of code 21 while learning, then the code itself.
    trim = np.array([24] * 3 + [5] * logic.LEARN + [21] * 4)
    assert logic.chosen_code(SimpleNamespace(trim=trim), 3) == 21
    assert logic.chosen_code(SimpleNamespace(trim=trim[::-1]), 0) == 5
    with pytest.raises(logic.BenchError):
        logic.chosen_code(SimpleNamespace(trim=trim[:logic.LEARN + 3]), 3)


# MODEL FAULTS

def fraction_run(**faults):
    tool("verilator")
    params = model_params.load(logic.PARAMS["tt"])
    point = loop.preset(params, *logic.WORD)
    return loop.run(params, point, 200, **faults)


def test_ring_scale_from_its_cycle():
    scaled = fraction_run(ring_scale=1.02, ring_scale_cycle=100)
    plain = fraction_run()
    ratio = logic.ring_frequency(scaled.theta, scaled.t) / logic.ring_frequency(plain.theta, plain.t)
    # The samples lie mid-cycle, so the interval 99 holds half a cycle at the new frequency.
    assert ratio[98] == pytest.approx(1.0, abs=1e-9)
    assert ratio[99] == pytest.approx(1.01, abs=5e-4)


def test_stall_stops_the_divider():
    run = fraction_run(stall_cycle=100)
    # edges of the pipeline fill come before the first reference edge
    assert 100 <= len(run.words) <= 100 + mash.FILL_CYCLES + 1
    assert len(fraction_run().words) >= 200


def test_short_count_above_a_frequency():
    """Every count one short: the edges lie at the phases of n - 1."""
    run = fraction_run(short_above_hz=1.0)
    edges = logic.edges_by_cycle(run.theta, run.words[:, 0] - 1)
    assert edges[-1] == len(run.words)
    assert logic.edges_by_cycle(run.theta, run.words[:, 0])[-1] < len(run.words) - 5


def test_ring_flat_and_pump_stopped_at_the_top():
    """A ring at 30% cannot reach the target: V_ctrl climbs to the top and stays there, and the
    ring runs at 30% of its band's frequency at the top."""
    tool("verilator")
    params = model_params.load(logic.PARAMS["tt"])
    point = loop.preset(params, *logic.WORD)
    run = loop.run(params, point, 1500, ring_scale=0.3, ring_scale_cycle=0)
    icp = point["trim"] * params["pump"]["unit_a"] * params["pump"]["up_scale"]
    assert run.v1[-1] == pytest.approx(logic.V_CTRL_MAX, abs=0.01)
    assert np.max(run.vctrl) <= logic.V_CTRL_MAX + icp * params["filter"]["r1_ohm"] + 0.01
    frequency = np.mean(logic.ring_frequency(run.theta, run.t)[-200:])
    assert frequency == pytest.approx(0.3 * logic.top_frequency(params, point["band"]), rel=1e-3)


def test_ring_table_flat_above_the_top(tmp_path):
    """The block testbench prints every band's frequency from 0.4 to 1.4 V."""
    tool("verilator")
    params = model_params.load(logic.PARAMS["tt"])
    binary = loop.build("block_tb")
    (tmp_path / "params.txt").write_text(model_params.flatten(params))
    done = subprocess.run([str(binary), f"+params={tmp_path / 'params.txt'}", f"+out={tmp_path / 'out.txt'}"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    rows = np.array([[float(v) for v in line.split()[1:]] for line in (tmp_path / "out.txt").read_text().splitlines()
                     if line.startswith("ring ")])
    assert len(rows) == 16 * 41
    for band in range(16):
        chosen = rows[rows[:, 0] == band]
        volts, frequency = loop.band_curve(params, band)
        above = chosen[:, 1] > logic.V_CTRL_MAX + 1e-9
        inside = (chosen[:, 1] >= volts[0]) & ~above
        assert np.count_nonzero(above) == 8
        np.testing.assert_allclose(chosen[above, 2], logic.top_frequency(params, band), rtol=1e-12)
        np.testing.assert_allclose(chosen[inside, 2], np.interp(chosen[inside, 1], volts, frequency), rtol=1e-12)
