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
    rows = [{"spur_dbc": -40.0, "setting": spur_sweep.PRODUCT},
            {"spur_dbc": -36.0, "setting": spur_sweep.PRODUCT},
            {"spur_dbc": -20.0, "setting": spur_sweep.FIRST_ORDER}]
    assert spur_sweep.worst(rows) == -36.0
    assert spur_sweep.worst(rows[::-1]) == -36.0
    with pytest.raises(Exception):
        spur_sweep.worst(rows[2:])
