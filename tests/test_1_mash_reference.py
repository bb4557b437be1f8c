import numpy as np
import pytest

from model import mash, spur

# Conventional 14-bit MASH 1-1-1 with an input of 8, from "An Introduction to
# Digital Delta-Sigma Modulators" (M. P. Kennedy), slides "What can go wrong
# and why?" and "Deterministic approaches: ICs".
REFERENCE_BITS = 14
REFERENCE_INPUT = 8
REFERENCE_ZERO_SEED_CYCLE = 4096
REFERENCE_ODD_SEED_CYCLE = 32768


def reference_cycles():
    zero_seed = mash.cycle_length(REFERENCE_BITS, 0, REFERENCE_INPUT, limit=1 << 20)
    odd_seed = mash.cycle_length(REFERENCE_BITS, 0, REFERENCE_INPUT, seed=(1, 0, 0),
                                 limit=1 << 20)
    return zero_seed, odd_seed


def test_conventional_zero_seed_cycle():
    assert reference_cycles()[0] == REFERENCE_ZERO_SEED_CYCLE


def test_conventional_odd_seed_cycle():
    assert reference_cycles()[1] == REFERENCE_ODD_SEED_CYCLE


def test_mean_over_one_cycle():
    y = mash.output(6, 3, 7, 61 ** 3)
    assert y.sum() == 7 * 61 ** 2


def test_hk_mash_every_word_at_five_bits():
    m = mash.modulus(5, 1)
    lengths = [mash.cycle_length(5, 1, k, limit=2 * m ** 3) for k in range(1, m)]
    assert lengths == [m ** 3] * (m - 1)


def test_hk_mash_output_range():
    for k_word in (1, 30, 60):
        y = mash.output(6, 3, k_word, 20000)
        assert y.min() >= -3 and y.max() <= 4


def test_guaranteed_cycle_needs_prime_modulus():
    for n, a in ((5, 1), (6, 3), (7, 1), (8, 5), (20, 3)):
        assert mash.is_prime(mash.modulus(n, a))
    assert mash.guaranteed_cycle(20, 3) == 1048573 ** 3
    assert not mash.is_prime(mash.modulus(8, 1))


def test_running_sum_known_values():
    # y = 1, 0, 1 with K/M = 1/3 leaves e = 2/3, 1/3, 1 in units of 1/3.
    assert mash.running_sum([1, 0, 1], 1, 3).tolist() == [2, 1, 3]


def test_running_sum_stays_bounded():
    m = mash.modulus(20, 3)
    for k_word in (1, m // 2, 1027602, m - 1):
        y = mash.output(20, 3, k_word, 20000)
        e = mash.running_sum(y, k_word, m) / m
        assert -2.5 < e.min() and e.max() < 2.5


def test_requantizer_centre_and_sign():
    # With M = 8, e = 2 units is a quarter period late, which takes 2 eighths off D.
    words, residues, saturated = mash.requantize([0, 2, -2], 8)
    assert words.tolist() == [20, 18, 22]
    assert residues.tolist() == [0, 0, 0]
    assert not saturated.any()


def test_requantizer_average_of_fraction():
    # e = -3/80 period is -0.3 eighth, so D averages 20.3.
    requantizer = mash.Requantizer(80)
    words = [requantizer.step(-3)[0] for _ in range(100)]
    assert sum(words) == 20 * 100 + 30
    assert set(words) == {20, 21}


def test_retimed_edge_error_is_first_order_shaped():
    # e + D/8 - 2.5 is what the PFD sees. In units of 1/(1024 M) period it must
    # stay below an eighth (128 M), and so must its running sum.
    m = mash.modulus(20, 3)
    k_word = 1027602
    e_units = mash.running_sum(mash.output(20, 3, k_word, 20000), k_word, m)
    words, residues, saturated = mash.requantize(e_units, m)
    error = 1024 * e_units + 128 * m * words - 128 * mash.D_CENTRE * m
    assert not saturated.any()
    assert np.array_equal(error, residues)
    assert np.abs(error).max() < 128 * m
    assert np.abs(np.cumsum(error)).max() < 128 * m
    assert np.abs(error).max() > 64 * m


def test_requantizer_offset_units():
    m = mash.modulus(20, 3)
    # 128 offset steps are one eighth.
    words, _, _ = mash.requantize(np.zeros(3, dtype=np.int64), m, [128, -128, 0])
    assert words.tolist() == [21, 19, 20]


def test_requantizer_clamps_both_ends():
    m = 11
    words, _, saturated = mash.requantize([-3 * m, 3 * m, 0], m)
    assert words.tolist() == [39, 0, 20]
    assert saturated.tolist() == [True, True, False]


def test_first_order_chain_clears_at_zero_word():
    e_units, words, residues, saturated = mash.first_order_chain([1, -2, 4], 0, 11)
    assert e_units.tolist() == [0, 0, 0]
    assert words.tolist() == [20, 20, 20]
    assert residues.tolist() == [0, 0, 0]
    assert not saturated.any()


# FRACTION PATH

M20 = mash.modulus(20, 3)


def test_pipelined_mash_is_the_mash_three_clocks_late():
    # A step passes a stage a clock, so the registered y after clock c is
    # the unpipelined output of step c - 2, and the first is zero.
    for k_word in (1, 393215, 1027602, M20 - 1):
        pipelined = mash.PipelinedMash(20, 3)
        y = []
        for _ in range(3000):
            pipelined.clock(True, k_word)
            y.append(pipelined.y)
        assert y[:2] == [0, 0]
        assert np.array_equal(y[2:], mash.output(20, 3, k_word, 2998))
        assert y[2] == 0


def realized(k_word, steps, preset=(0,) * 8):
    """Words from reset, and P with the level of its tap, in 1/128 eighth."""
    path = mash.FractionPath(preset=preset)
    rows = []
    for _ in range(steps):
        n, d = path.clock(12, k_word)
        rows.append((n, d, path.requantizer.residue))
    rows = np.array(rows, dtype=np.int64)
    y = rows[:, 0] - 12
    c_sum = np.cumsum(np.concatenate(([0, 0], y)))[:steps]
    d_words = np.concatenate(([mash.D_CENTRE], rows[:-1, 1]))      # D_1 .. D_steps
    positions = d_words - mash.D_CENTRE + 8 * c_sum
    levels = np.array(path.table.levels())
    return positions, positions * 128 + levels[d_words % 8], rows[:, 2]


@pytest.mark.parametrize("preset", [(0,) * 8, (9, -4, 63, 0, -63, 2, 5, -12)])
def test_residue_is_the_realized_error(preset):
    # The residue driven with D_k is M (128 P_k + tau) less 1024 K times the
    # steps since the fill, in 1/(1024 M) period, exactly.
    k_word = 1027602
    positions, level_units, residues = realized(k_word, 3000, preset)
    fill = mash.FILL_CYCLES
    steps = np.arange(1, 3000 - fill + 1)
    error = M20 * level_units[fill:] - 1024 * k_word * steps
    assert np.array_equal(residues[fill - 1:-1], error)
    assert np.abs(error).max() < 4 * 128 * M20


def test_residue_is_second_order_shaped():
    # The running sum of the realized error stays within a few eighths where
    # a first-order requantizer's would ramp at this word.
    k_word = 524287
    _, _, residues = realized(k_word, 20000)
    eighth = 128 * M20
    assert np.abs(np.cumsum(residues)).max() < 4 * eighth
    assert np.abs(np.cumsum(np.cumsum(residues))).max() < 8 * eighth
    assert np.abs(residues).max() > eighth // 2


# Tap errors of the tt spur sweep at 758 MHz, the table as learnt at the
# calibration word, and the window at 15.7 ms from reset where the quantizer
# without dither held an idle tone of -26.8 dBc at f_ref/6.
TONE_TAP_ERRORS_PS = [0.15, 7.44, 10.46, 7.30, -0.14, -7.44, -10.47, -7.30]
TONE_TABLE = (0, 6, 8, 6, 0, -6, -8, -6)
TONE_WINDOWS = range(150, 160)
TONE_LIMIT_DBC = -31


def sixth_dbc(error_periods):
    """Largest bin within three of f_ref/6 in the flat-top spectrum that the
    spur sweep reads."""
    frequency, level = spur.spectrum_dbc(error_periods, 50e6)
    centre = int(np.argmin(np.abs(frequency - 50e6 / 6)))
    return float(level[centre - 3:centre + 4].max())


def test_no_idle_tone_at_one_sixth():
    # K/M = 1/6 drifts past 8K/M = 4/3 by one eighth in about 15.7 ms, and
    # the windows read are where the tone stood. Edge error of the true taps
    # against the table's levels, in 1/1024 period, 100 us windows.
    k_word = round(M20 / 6)
    f_out = (15 + k_word / M20) * 50e6
    taps = np.array(TONE_TAP_ERRORS_PS)
    true_levels = (taps - taps.mean()) * 1e-12 * f_out * 1024
    path = mash.FractionPath(preset=TONE_TABLE)
    requantizer = path.requantizer
    window = 5000
    error = np.zeros(window * TONE_WINDOWS.stop)
    for step in range(len(error)):
        path.clock(15, k_word)
        tap = requantizer.tap
        error[step] = requantizer.residue / M20 + true_levels[tap] - TONE_TABLE[tap]
    levels = [sixth_dbc(error[i * window:(i + 1) * window] / 1024) for i in TONE_WINDOWS]
    print("f_ref/6 by window (dBc):", " ".join(f"{level:.1f}" for level in levels))
    assert max(levels) < TONE_LIMIT_DBC


@pytest.mark.parametrize("call", [
    lambda: mash.Mash111(6, 3).step(61),
    lambda: mash.Mash111(6, 3, seed=(64, 0, 0)),
    lambda: mash.modulus(6, 40),
    lambda: mash.contract_words(15, -1, 4),
    lambda: mash.contract_words(15, 5, 0),
    lambda: mash.requantize([0, 0], 61, [0]),
    lambda: mash.FractionPath().clock(15, M20),
])
def test_bad_input_is_refused(call):
    with pytest.raises(ValueError):
        call()
