import numpy as np
import pytest

from model import spur, spur_sweep

F_REF = 50e6
SAMPLES = 5000                          # 100 us


def tone(level_dbc, frequency, samples=SAMPLES, phase=0.3):
    """Phase in periods whose sidebands stand at level_dbc."""
    amplitude = 2 * 10 ** (level_dbc / 20)
    t = np.arange(samples) / F_REF
    return amplitude * np.sin(2 * np.pi * frequency * t + phase) / (2 * np.pi)


def shaped_noise(rms_periods, samples=SAMPLES, seed=7):
    """First-difference shaped noise, like a requantizer residue."""
    white = np.random.default_rng(seed).standard_normal(samples + 1)
    noise = np.diff(white)
    return rms_periods * noise / noise.std()


@pytest.mark.parametrize("frequency", [1.0e6, 1.23456e6, 7.777e6, 20.005e6])
def test_known_tone_within_half_a_db(frequency):
    level, found, floor = spur.largest_spur(tone(-40, frequency) + shaped_noise(1e-3), F_REF)
    assert level == pytest.approx(-40, abs=0.5)
    assert found == pytest.approx(frequency, abs=2 * F_REF / SAMPLES)
    assert floor < level - 20


def test_twice_the_amplitude_reads_six_db_more():
    single, _, _ = spur.largest_spur(tone(-45, 2.1e6) + shaped_noise(1e-3), F_REF)
    double, _, _ = spur.largest_spur(2 * tone(-45, 2.1e6) + shaped_noise(1e-3), F_REF)
    assert double - single == pytest.approx(6.02, abs=0.5)


def test_the_larger_of_two_tones_is_reported_in_either_order():
    for low, high in ((-50, -38), (-38, -50)):
        phase = tone(low, 1.5e6) + tone(high, 4.5e6, phase=1.1)
        level, frequency, _ = spur.largest_spur(phase, F_REF)
        assert level == pytest.approx(max(low, high), abs=0.5)
        assert frequency == pytest.approx(1.5e6 if low > high else 4.5e6, abs=2e4)


def test_worst_window_in_either_order():
    quiet, loud = tone(-55, 3e6), tone(-35, 3e6)
    for first, second in ((quiet, loud), (loud, quiet)):
        windows = spur.windowed_spurs(np.concatenate((first, second)), F_REF, 100e-6)
        assert len(windows) == 2
        assert max(windows)[0] == pytest.approx(-35, abs=0.5)


def test_a_ramp_is_no_spur():
    """A constant frequency offset against the ideal clock is taken out before the spectrum."""
    ramp = np.arange(SAMPLES) * 1e-4
    level, _, _ = spur.largest_spur(ramp + tone(-60, 2e6), F_REF)
    assert level == pytest.approx(-60, abs=0.5)


@pytest.mark.parametrize("phase", [np.array([]), np.zeros(10), np.full(SAMPLES, np.nan),
                                   np.zeros((2, SAMPLES))], ids=["empty", "short", "nan", "two rows"])
def test_garbled_phase_fails(phase):
    with pytest.raises(spur.SpurError):
        spur.largest_spur(phase, F_REF)


def test_run_shorter_than_a_window_fails():
    with pytest.raises(spur.SpurError):
        spur.windowed_spurs(np.zeros(100), F_REF, 100e-6)


def test_sweep_taps_just_meet_the_spacing_row():
    taps = spur_sweep.spacing_taps()
    assert spur_sweep.max_spacing_error(taps) == pytest.approx(8e-12, rel=1e-9)
    first_harmonic = 2 * abs(np.fft.fft(taps)[1]) / 8
    assert first_harmonic == pytest.approx(10.45e-12, abs=0.01e-12)


def test_figure_takes_the_product_setting_in_either_order():
    rows = [{"spur_dbc": -40.0, "setting": spur_sweep.PRODUCT, "failed": None, "case": "a"},
            {"spur_dbc": -36.0, "setting": spur_sweep.PRODUCT, "failed": None, "case": "b"},
            {"spur_dbc": -20.0, "setting": spur_sweep.FIRST_ORDER, "failed": None, "case": "a"}]
    assert spur_sweep.worst(rows) == -36.0
    assert spur_sweep.worst(rows[::-1]) == -36.0
    with pytest.raises(Exception):
        spur_sweep.worst(rows[2:])


# TAP ERRORS AND TABLE TARGET

def test_sweep_taps_add_the_nominal_errors_to_the_sine():
    nominal = [1e-13 * tap for tap in range(8)]
    params = {"ring": {"tap_error_s": nominal}}
    sine = spur_sweep.spacing_taps()
    assert spur_sweep.sweep_taps(params) == pytest.approx([n + s for n, s in zip(nominal, sine)], abs=1e-18)
    assert spur_sweep.sweep_taps(params)[2] == pytest.approx(2e-13 + 10.45e-12 * np.sin(np.pi / 2), abs=0.01e-12)


def test_table_target_known_answer():
    """One tap 1 ps late at 1 GHz: 0.875 ps after the mean, 0.896 of 1/1024 period, positive."""
    taps = [1e-12] + [0.0] * 7
    target = spur_sweep.table_target(taps, 1e9)
    assert target[0] == pytest.approx(0.896, abs=1e-9)
    assert target[1] == pytest.approx(-0.128, abs=1e-9)
    assert target.sum() == pytest.approx(0, abs=1e-12)
    assert spur_sweep.table_target(taps, 2e9)[0] == pytest.approx(2 * 0.896, abs=1e-9)


@pytest.mark.parametrize("taps, frequency", [([0.0] * 7, 1e9), ([np.nan] + [0.0] * 7, 1e9), ([0.0] * 8, 0.0)],
                         ids=["seven taps", "nan", "no frequency"])
def test_table_target_garbled_fails(taps, frequency):
    with pytest.raises(spur_sweep.SweepError):
        spur_sweep.table_target(taps, frequency)


# LOCK AND LEARNING

def test_lock_start_from_the_flag():
    lock = np.array([0, 1, 0, 0, 1, 1, 1, 1, 0, 1])
    assert spur_sweep.lock_start(lock, 0, 2) == 1
    assert spur_sweep.lock_start(lock, 2, 6) == 4
    with pytest.raises(spur_sweep.SweepError):
        spur_sweep.lock_start(lock, 2, 7)
    with pytest.raises(spur_sweep.SweepError):
        spur_sweep.lock_start(np.zeros(10), 0, 1)


@pytest.mark.parametrize("lock", [np.array([0, 2, 1]), np.array([0, np.nan, 1]), np.zeros((2, 3))],
                         ids=["two", "nan", "two rows"])
def test_lock_start_garbled_flag_fails(lock):
    with pytest.raises(spur_sweep.SweepError):
        spur_sweep.lock_start(lock, 0, 1)


TARGET = np.array([8.0, 5.0, 0.0, -5.0, -8.0, -5.0, 0.0, 5.0])


def ramp_table(scale=1.0, start=10, length=100, cycles=200):
    """Every entry moves linearly from zero to scale times its target over length cycles from start."""
    progress = np.clip((np.arange(cycles) - start + 1) / length, 0, 1)
    return progress[:, None] * scale * TARGET[None, :]


def test_learning_known_answer():
    """Entry 0 and 4 (8 LSB) are the last within 1.5 LSB, 0.8125 of the way: cycle 91, 81 cycles after
    the first move at cycle 10."""
    error, time_us = spur_sweep.learning(ramp_table(), TARGET, 199, 50e6)
    assert error == pytest.approx(0, abs=1e-12)
    assert time_us == pytest.approx(81 / 50e6 * 1e6)


@pytest.mark.parametrize("scale, error", [(2.0, 8.0), (-1.0, 16.0), (0.5, 4.0)], ids=["twice", "sign", "half"])
def test_learning_wrong_table_fails_the_limit(scale, error):
    found, time_us = spur_sweep.learning(ramp_table(scale), TARGET, 199, 50e6)
    assert found == pytest.approx(error)
    assert time_us is None


def test_learning_takes_the_worst_entry_in_either_order():
    table = np.tile(TARGET, (5, 1))
    table[:, 1] += 1.2
    table[:, 6] -= 2.0
    assert spur_sweep.learning(table, TARGET, 4, 50e6)[0] == pytest.approx(2.0)
    table[:, 1] -= 3.2
    table[:, 6] += 1.1
    assert spur_sweep.learning(table, TARGET, 4, 50e6)[0] == pytest.approx(2.0)


def test_learning_counts_from_the_end_of_calibration():
    table = ramp_table()
    table[150:] = 0
    assert spur_sweep.learning(table, TARGET, 149, 50e6)[1] is not None
    assert spur_sweep.learning(table, TARGET, 150, 50e6) == (8.0, None)


@pytest.mark.parametrize("table, end", [(ramp_table()[:, :7], 199), (np.full((200, 8), np.nan), 199),
                                        (ramp_table(), 200)], ids=["seven columns", "nan", "end outside"])
def test_learning_garbled_fails(table, end):
    with pytest.raises(spur_sweep.SweepError):
        spur_sweep.learning(table, TARGET, end, 50e6)


def test_table_state_at_lock_and_after():
    table = np.tile(TARGET, (6, 1))
    table[:2] = 0
    table[2:, 3] += 1.25
    table[4:, 5] -= 0.5
    state = spur_sweep.table_state(table, TARGET, 2)
    assert state["error"] == pytest.approx(1.25)
    assert state["mean"] == pytest.approx(np.mean(TARGET) + 1.25 / 8)
    assert state["spread"] == pytest.approx(np.ptp(table[2]))
    assert state["moved"] == pytest.approx(0.5)
    assert spur_sweep.table_state(table, TARGET, 4)["moved"] == 0
    assert spur_sweep.table_state(table, TARGET, 0)["error"] == pytest.approx(np.abs(TARGET).max())


@pytest.mark.parametrize("table, start", [(ramp_table()[:, :7], 0), (np.full((200, 8), np.nan), 0),
                                          (ramp_table(), 200)], ids=["seven columns", "nan", "start outside"])
def test_table_state_garbled_fails(table, start):
    with pytest.raises(spur_sweep.SweepError):
        spur_sweep.table_state(table, TARGET, start)


def test_learn_row_is_the_named_product_case():
    rows = [{"case": spur_sweep.LEARN_CASE, "setting": spur_sweep.WITHOUT_TABLE, "failed": None, "learn_err_lsb": 9},
            {"case": spur_sweep.LEARN_CASE, "setting": spur_sweep.PRODUCT, "failed": None, "learn_err_lsb": 1}]
    assert spur_sweep.learn_row(rows)["learn_err_lsb"] == 1
    assert spur_sweep.learn_row(rows[::-1])["learn_err_lsb"] == 1
    with pytest.raises(spur_sweep.SweepError):
        spur_sweep.learn_row(rows[:1])
    with pytest.raises(spur_sweep.SweepError):
        spur_sweep.learn_row([dict(rows[1], failed="no lock")])


def test_a_failed_product_case_leaves_no_figure():
    rows = [{"spur_dbc": -40.0, "setting": spur_sweep.PRODUCT, "failed": None, "case": "a"},
            {"setting": spur_sweep.PRODUCT, "failed": "no lock", "case": "b"}]
    with pytest.raises(spur_sweep.SweepError):
        spur_sweep.worst(rows)


# FROZEN TABLE

def test_held_table_takes_an_exact_or_rounded_preset():
    entries = TARGET + 0.3
    spur_sweep.held_table(np.tile(entries, (50, 1)), entries)
    spur_sweep.held_table(np.tile(np.round(entries), (50, 1)), entries)


def test_frozen_entries_stop_at_the_table_limit():
    target = np.array([-80.0, -63.0, -10.4, 0.0, 10.4, 62.9, 63.0, 200.0])
    held = spur_sweep.frozen_entries(target)
    assert list(held) == [-63.0, -63.0, -10.4, 0.0, 10.4, 62.9, 63.0, 63.0]
    assert list(spur_sweep.frozen_entries(target, limit=31))[:2] == [-31.0, -31.0]


def test_held_table_refuses_another_table():
    with pytest.raises(spur_sweep.SweepError):
        spur_sweep.held_table(np.zeros((50, 8)), TARGET)
    with pytest.raises(spur_sweep.SweepError):
        spur_sweep.held_table(np.tile(-TARGET, (50, 1)), TARGET)
    moving = np.tile(TARGET, (50, 1))
    moving[30:, 2] += 0.25
    with pytest.raises(spur_sweep.SweepError):
        spur_sweep.held_table(moving, TARGET)
    with pytest.raises(spur_sweep.SweepError):
        spur_sweep.held_table(np.tile(TARGET, (50, 1))[:, :7], TARGET)


def test_worst_window_after_the_settling():
    """A tone at -42 dBc in the two windows after a large settling transient."""
    settle = 2500
    phase = np.concatenate((np.linspace(0.5, 0, settle), tone(-42, 1.7e6, 2 * SAMPLES)))
    assert spur_sweep.worst_window(phase, F_REF, settle) == pytest.approx(-42, abs=0.5)
    doubled = np.concatenate((np.zeros(settle), 2 * tone(-42, 1.7e6, 2 * SAMPLES)))
    assert spur_sweep.worst_window(doubled, F_REF, settle) == pytest.approx(-36, abs=0.5)
    with pytest.raises(spur.SpurError):
        spur_sweep.worst_window(phase[:settle + 100], F_REF, settle)


def frozen_rows():
    return [{"fraction": 0.1, "on": -34.0, "off": -38.9}, {"fraction": 0.02, "on": -41.5, "off": -36.0},
            {"fraction": 0.5, "on": -33.0, "off": -30.0}]


def test_frozen_figures_in_either_order():
    for rows in (frozen_rows(), frozen_rows()[::-1]):
        figures = spur_sweep.frozen_figures(rows)
        assert figures["table_gain_db_max"] == pytest.approx(4.9)
        assert figures["table_gain_fraction"] == 0.1
        assert figures["table_spur_dbc_max"] == -33.0
        assert figures["table_spur_fraction"] == 0.5


def test_frozen_figures_garbled_fail():
    with pytest.raises(spur_sweep.SweepError):
        spur_sweep.frozen_figures([])
    with pytest.raises(spur_sweep.SweepError):
        spur_sweep.frozen_figures(frozen_rows() + [{"fraction": 0.3, "on": np.nan, "off": -40.0}])
