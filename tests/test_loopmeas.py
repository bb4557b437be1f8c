import numpy as np
import pytest

from benches import loopmeas
from benches.loopmeas import MeasureError

REF = 20e-9
TARGET = 799.0e6


# LOCK TIME

def settling(step_at, stop=5e-6, offset=40e-12, freq_error=0.0):
    ref = np.arange(0, stop, REF)
    error = np.where(ref < step_at, 1e-9, offset)
    phase = TARGET * (1 + freq_error) * ref
    return ref, error, phase


def test_lock_time_of_a_step():
    ref, error, phase = settling(1.5e-6)
    locked, final = loopmeas.lock_time(ref, error, phase, TARGET)
    # the 16-cycle mean leaves the 1 ns level once the window holds only settled cycles
    assert locked == pytest.approx(1.5e-6 + 15 * REF, abs=1e-12)
    assert final == pytest.approx(40e-12)


def test_lock_time_scales_with_the_step():
    early = loopmeas.lock_time(*settling(0.8e-6), TARGET)[0]
    late = loopmeas.lock_time(*settling(1.6e-6), TARGET)[0]
    assert late - early == pytest.approx(0.8e-6, abs=1e-12)


def test_lock_time_needs_frequency():
    with pytest.raises(MeasureError):
        loopmeas.lock_time(*settling(1e-6, freq_error=2e-3), TARGET)
    loopmeas.lock_time(*settling(1e-6, freq_error=0.5e-3), TARGET)


def test_lock_time_needs_a_second_of_hold():
    with pytest.raises(MeasureError):
        loopmeas.lock_time(*settling(4.2e-6), TARGET)


def test_lock_time_never_locked():
    ref = np.arange(0, 4e-6, REF)
    error = 1e-9 * np.sin(2 * np.pi * ref / 0.5e-6)
    with pytest.raises(MeasureError):
        loopmeas.lock_time(ref, error, TARGET * ref, TARGET)


def test_lock_time_garbled():
    ref, error, phase = settling(1e-6)
    with pytest.raises(MeasureError):
        loopmeas.lock_time(ref, error[:-3], phase, TARGET)
    with pytest.raises(MeasureError):
        loopmeas.lock_time(ref[:10], error[:10], phase[:10], TARGET)


# COUNT ERRORS

MODULI = np.array([15, 16, 13, 20, 16, 15, 19, 12])
WORDS = np.array([16, 4, 28, 4, 28, 16, 35, 0])


def counted_run(moduli, words, period=1.25e-9, latency=0.4e-9, drift=0.0):
    """Divider, feedback and ring edges; drift is the relative frequency change over the run."""
    cycles = 2 + int(np.sum(moduli[1:])) + 8
    count = np.arange(cycles + 1, dtype=float)
    ring = count * period * (1 - 0.5 * drift * count / cycles)

    def at(phase):
        return np.interp(phase, count, ring)

    start = np.concatenate(([1.0], 1.0 + np.cumsum(moduli[1:])))
    div = at(start)
    fb = at(start + latency / period + np.asarray(words) / 8)
    return div, fb, ring


def test_count_errors_clean_run():
    div, fb, ring = counted_run(MODULI, WORDS)
    assert loopmeas.count_errors(div, fb, MODULI, WORDS, ring) == 0


def test_count_errors_holds_while_the_frequency_moves():
    # 5% over the run moves the last edges by several eighths against a mean period
    div, fb, ring = counted_run(MODULI, WORDS, drift=0.05)
    assert loopmeas.count_errors(div, fb, MODULI, WORDS, ring) == 0
    mean = np.linspace(ring[0], ring[-1], ring.size)
    assert loopmeas.count_errors(div, fb, MODULI, WORDS, mean) > 0


def test_count_errors_finds_wrong_modulus_and_word():
    div, fb, ring = counted_run(MODULI, WORDS)
    slipped = div.copy()
    slipped[3:] += 1.25e-9
    assert loopmeas.count_errors(slipped, fb + np.where(np.arange(8) >= 3, 1.25e-9, 0), MODULI, WORDS, ring) == 1
    late = fb.copy()
    late[5] += 1.25e-9 / 8
    assert loopmeas.count_errors(div, late, MODULI, WORDS, ring) == 2
    assert loopmeas.count_errors(div, fb[:-1], MODULI, WORDS, ring) == 1


def test_count_errors_word_sign_and_scale():
    # the word moves the edge later, by eighths and not by quarters
    div, fb, ring = counted_run(MODULI, WORDS)
    assert loopmeas.count_errors(div, fb, MODULI, -WORDS, ring) > 0
    assert loopmeas.count_errors(div, fb, MODULI, 2 * WORDS, ring) > 0
    doubled = np.arange(2 * ring.size - 1) * 0.625e-9
    assert loopmeas.count_errors(div, fb, MODULI, WORDS, doubled) > 0


def test_count_errors_garbled():
    with pytest.raises(MeasureError):
        loopmeas.count_errors([0.0], [1e-9], [15], [16], np.arange(40) * 1.25e-9)
    div, fb, ring = counted_run(MODULI, WORDS)
    with pytest.raises(MeasureError):
        loopmeas.count_errors(div, fb, MODULI, WORDS, ring[:5])
    with pytest.raises(MeasureError):
        loopmeas.count_errors(div, fb, MODULI, WORDS, ring[::-1])
    with pytest.raises(MeasureError):
        loopmeas.count_errors(div, fb, MODULI, WORDS[:-1], ring)


# POWER AND SIGN

def test_mean_power():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, 1e-3, 3e-3)
    assert loopmeas.mean_power(time, current, 1.8, 0, 10e-9) == pytest.approx(3.6e-3, rel=1e-3)
    assert loopmeas.mean_power(time, current, 1.8, 5e-9, 10e-9) == pytest.approx(5.4e-3, rel=1e-3)
    with pytest.raises(MeasureError):
        loopmeas.mean_power(time, current, 1.8, 0, 20e-9)


def test_opposes_both_signs():
    assert loopmeas.opposes(100e-12, 0.850, 0.851) == 1
    assert loopmeas.opposes(100e-12, 0.851, 0.850) == 0
    assert loopmeas.opposes(-100e-12, 0.851, 0.850) == 1
    assert loopmeas.opposes(-100e-12, 0.850, 0.851) == 0
    with pytest.raises(MeasureError):
        loopmeas.opposes(0, 0.85, 0.86)
    with pytest.raises(MeasureError):
        loopmeas.opposes(1e-10, 0.85, np.nan)


def test_stored_charge_known_answer():
    time = np.linspace(0, 10e-9, 101)
    c1 = 0.80 + 1e-3 * time / 10e-9             # rises by 1 mV over the run
    c2 = np.full_like(time, 0.80)
    c3 = 0.80 - 2e-3 * time / 10e-9             # falls by 2 mV
    nodes = [(160e-12, c1), (0.8e-12, c2), (0.32e-12, c3)]
    before, after = loopmeas.stored_charge(time, nodes, [0, 10e-9])
    # 160 pF * 1 mV - 0.32 pF * 2 mV
    assert after - before == pytest.approx(160e-15 - 0.64e-15, rel=1e-9)
    half = loopmeas.stored_charge(time, nodes, [5e-9])[0]
    assert half - before == pytest.approx((160e-15 - 0.64e-15) / 2, rel=1e-9)
    # The large capacitor decides the sign where the small nodes move the other way.
    assert loopmeas.opposes(100e-12, before, after) == 1
    swapped = [(160e-12, c3), (0.8e-12, c2), (0.32e-12, c1)]
    before, after = loopmeas.stored_charge(time, swapped, [0, 10e-9])
    assert after - before == pytest.approx(-320e-15 + 0.32e-15, rel=1e-9)
    assert loopmeas.opposes(100e-12, before, after) == 0
    assert loopmeas.opposes(-100e-12, before, after) == 1


def test_stored_charge_garbled():
    time = np.linspace(0, 10e-9, 11)
    wave = np.full_like(time, 0.8)
    with pytest.raises(MeasureError):
        loopmeas.stored_charge(time, [], [0.0])
    with pytest.raises(MeasureError):
        loopmeas.stored_charge(time, [(0.0, wave)], [0.0])
    with pytest.raises(MeasureError):
        loopmeas.stored_charge(time, [(-1e-12, wave)], [0.0])
    with pytest.raises(MeasureError):
        loopmeas.stored_charge(time, [(1e-12, wave[:-1])], [0.0])
    with pytest.raises(MeasureError):
        loopmeas.stored_charge(time, [(1e-12, np.where(time > 5e-9, np.nan, wave))], [0.0])
    with pytest.raises(MeasureError):
        loopmeas.stored_charge(time, [(1e-12, wave)], [20e-9])


# MODEL AGAINST TRANSISTORS

def step_response(cycles=20, start=1e-9, decay=0.7):
    return start * decay ** np.arange(cycles)


def test_difference_known_answer():
    transistors = step_response()
    model = transistors.copy()
    model[5] += 0.1e-9
    assert loopmeas.difference_pct(transistors, model) == pytest.approx(10.0, rel=1e-9)


def test_difference_scales_with_the_transistor_peak():
    transistors = step_response()
    model = transistors + 50e-12
    assert loopmeas.difference_pct(transistors, model) == pytest.approx(5.0, rel=1e-9)
    assert loopmeas.difference_pct(2 * transistors, 2 * model) == pytest.approx(5.0, rel=1e-9)
    assert loopmeas.difference_pct(-transistors, -model) == pytest.approx(5.0, rel=1e-9)


def test_difference_catches_a_factor_of_two_and_a_sign():
    transistors = step_response()
    assert loopmeas.difference_pct(transistors, 2 * transistors) == pytest.approx(100.0)
    assert loopmeas.difference_pct(transistors, 0.5 * transistors) == pytest.approx(50.0)
    assert loopmeas.difference_pct(transistors, -transistors) == pytest.approx(200.0)


def test_difference_is_cycle_by_cycle():
    # A model one cycle late has the same values, but not in the same cycles.
    transistors = step_response()
    late = np.concatenate(([transistors[0]], transistors[:-1]))
    assert loopmeas.difference_pct(transistors, late) == pytest.approx(30.0)


def test_difference_garbled():
    transistors = step_response()
    with pytest.raises(MeasureError):
        loopmeas.difference_pct(transistors, transistors[:-1])
    with pytest.raises(MeasureError):
        loopmeas.difference_pct([], [])
    broken = transistors.copy()
    broken[3] = np.nan
    with pytest.raises(MeasureError):
        loopmeas.difference_pct(transistors, broken)
    with pytest.raises(MeasureError):
        loopmeas.difference_pct(broken, transistors)
    with pytest.raises(MeasureError):
        loopmeas.difference_pct(np.zeros(10), np.ones(10))


def test_worst_part_in_both_orders():
    assert loopmeas.worst_part({"settling": 4.0, "vctrl": 12.5, "phase": 7.0}) == ("vctrl", 12.5)
    assert loopmeas.worst_part({"phase": 7.0, "vctrl": 12.5, "settling": 4.0}) == ("vctrl", 12.5)
    assert loopmeas.worst_part({"settling": 21.0, "phase": 3.0}) == ("settling", 21.0)
    assert loopmeas.worst_part({"phase": 3.0, "settling": 21.0}) == ("settling", 21.0)


def test_worst_part_garbled():
    with pytest.raises(MeasureError):
        loopmeas.worst_part({})
    with pytest.raises(MeasureError):
        loopmeas.worst_part({"settling": float("nan"), "phase": 3.0})
    with pytest.raises(MeasureError):
        loopmeas.worst_part({"settling": -1.0, "phase": 3.0})


def test_sequence_offset_known_answer():
    sequence = [[15, 20], [15, 20], [18, 27], [15, 13], [16, 19], [16, 19], [15, 20], [18, 27], [14, 10]]
    assert loopmeas.sequence_offset(sequence, [[15, 13], [16, 19], [16, 19]]) == 3
    assert loopmeas.sequence_offset(sequence, [[15, 20], [18, 27], [14, 10]]) == 6
    assert loopmeas.sequence_offset(sequence, [[15, 20], [15, 20]]) == 0


def test_sequence_offset_needs_exactly_one_match():
    sequence = [[15, 20], [15, 20], [18, 27], [15, 13], [16, 19], [16, 19], [15, 20], [18, 27], [14, 10]]
    with pytest.raises(MeasureError):
        loopmeas.sequence_offset(sequence, [[15, 20], [18, 27]])
    with pytest.raises(MeasureError):
        loopmeas.sequence_offset(sequence, [[18, 13]])
    with pytest.raises(MeasureError):
        loopmeas.sequence_offset(sequence, [[20, 18], [27, 15]])


def test_sequence_offset_garbled():
    sequence = [[15, 20], [15, 20], [18, 27]]
    with pytest.raises(MeasureError):
        loopmeas.sequence_offset(sequence, np.zeros((0, 2)))
    with pytest.raises(MeasureError):
        loopmeas.sequence_offset(sequence, [15, 20])
    with pytest.raises(MeasureError):
        loopmeas.sequence_offset(sequence, [[15, 20, 1]])
