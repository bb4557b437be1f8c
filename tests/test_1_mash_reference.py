import numpy as np
import pytest

from model import mash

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


# SHAPED REQUANTIZER

M20 = mash.modulus(20, 3)


def shaped_run(k_word, steps, offsets=None):
    y = np.concatenate(([0], mash.output(20, 3, k_word, steps - 1)))
    words, residues, saturated = mash.retimer_chain(y, k_word, M20, offsets)
    return y, words, residues, saturated


def test_shaped_residue_is_word_less_target():
    # The target in 1/M of an eighth gains 8K - 8 M y a clock from the
    # second clock on, so M (D - 20) less it is the residue. y is taken one
    # clock late and the first clock is the pipeline's fill.
    k_word = 393215
    y, words, residues, saturated = shaped_run(k_word, 5000)
    filled = np.arange(5000)
    target = 8 * k_word * filled - 8 * M20 * np.cumsum(np.concatenate(([0], y[1:])))
    assert not saturated.any()
    assert np.array_equal(128 * (M20 * (words - mash.D_CENTRE) - target), residues)


def test_shaped_residue_is_second_order_shaped():
    # The fine modulator's error runs within two eighths, and its running sum
    # stays bounded, where the first-order requantizer's is a ramp at this word.
    k_word = 524287
    _, words, residues, _ = shaped_run(k_word, 20000)
    eighth = 128 * M20
    assert np.abs(residues).max() < 2 * eighth
    assert np.abs(np.cumsum(residues)).max() < 2 * eighth
    assert np.abs(residues).max() > eighth // 2
    assert words.min() >= 0 and words.max() <= mash.D_MAX


def test_shaped_offset_moves_the_mean():
    # A constant offset of 64 steps (half an eighth) raises the mean word by
    # half an eighth; 200 steps are clamped to 63.
    k_word = 1027602
    _, base, _, _ = shaped_run(k_word, 40000)
    for offset, shift in ((64, 63 / 128), (-200, -63 / 128)):
        _, words, _, _ = shaped_run(k_word, 40000, np.full(40000, offset))
        assert abs((words - base).mean() - shift) < 0.01


def test_shaped_word_holds_at_zero_and_recentres():
    requantizer = mash.ShapedRequantizer()
    fresh = mash.ShapedRequantizer()
    modulator = mash.Mash111(20, 3)
    y = 0
    for _ in range(291):
        word = requantizer.step(1027602, y)[0]
        y = modulator.step(1027602)
    assert word == 6
    held = [requantizer.step(0, 3) for _ in range(10)]
    assert held == [(6, -14 * M20 * 128, False)] * 10

    # Beside a fresh start the residue, which the clamp does not touch, stays
    # 14, 14, 14, 13 ... eighths low.
    modulator = mash.Mash111(20, 3)
    y = 0
    distance = []
    for _ in range(24):
        difference = requantizer.step(1027602, y)[1] - fresh.step(1027602, y)[1]
        distance.append(difference // (128 * M20))
        y = modulator.step(1027602)
    assert distance == [-14, -14, -14, -13, -13, -13, -13, -12, -12, -12, -12, -11,
                        -11, -11, -11, -10, -10, -10, -10, -9, -9, -9, -9, -8]


@pytest.mark.parametrize("call", [
    lambda: mash.Mash111(6, 3).step(61),
    lambda: mash.Mash111(6, 3, seed=(64, 0, 0)),
    lambda: mash.modulus(6, 40),
    lambda: mash.contract_words(15, -1, 4),
    lambda: mash.contract_words(15, 5, 0),
    lambda: mash.requantize([0, 0], 61, [0]),
    lambda: mash.retimer_chain([0, 0], 5, 61),
    lambda: mash.retimer_chain([0, 0], 5, M20, [0]),
    lambda: mash.ShapedRequantizer().step(M20, 0),
])
def test_bad_input_is_refused(call):
    with pytest.raises(ValueError):
        call()
