import numpy as np
from scipy import signal

GUARD_BINS = 8                          # flat-top main lobe around DC
FLOOR_BINS = 100                        # each side, for the local median


class SpurError(ValueError):
    pass


def phase_radians(phase_periods):
    phase = np.asarray(phase_periods, dtype=float)
    if phase.ndim != 1 or len(phase) < 4 * GUARD_BINS:
        raise SpurError("too few phase samples for a spectrum")
    if not np.all(np.isfinite(phase)):
        raise SpurError("phase samples are not all finite")
    return 2 * np.pi * signal.detrend(phase, type="linear")


def spectrum_dbc(phase_periods, f_sample):
    """Sideband level of every bin, in dBc: a phase tone of peak amplitude A rad gives two sidebands
    of A/2 each. The flat-top window keeps a tone between bins within 0.02 dB."""
    if not f_sample > 0:
        raise SpurError("sample rate must be positive")
    phase = phase_radians(phase_periods)
    window = signal.windows.flattop(len(phase), sym=False)
    amplitude = 2 * np.abs(np.fft.rfft(phase * window)) / window.sum()
    frequency = np.fft.rfftfreq(len(phase), 1 / f_sample)
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(amplitude / 2)
    return frequency, level


def largest_spur(phase_periods, f_sample, f_max=None):
    """The strongest bin from just above DC to f_max (default f_sample/2): its level in dBc, its
    frequency, and the median level of the bins around it."""
    frequency, level = spectrum_dbc(phase_periods, f_sample)
    band = np.arange(GUARD_BINS, len(level))
    if f_max is not None:
        band = band[frequency[band] <= f_max]
    if len(band) == 0:
        raise SpurError("no bins in the band")
    peak = band[np.argmax(level[band])]
    around = level[max(GUARD_BINS, peak - FLOOR_BINS):peak + FLOOR_BINS + 1]
    return float(level[peak]), float(frequency[peak]), float(np.median(around))


def windowed_spurs(phase_periods, f_sample, window_s, f_max=None):
    """largest_spur over consecutive windows of window_s; a tone that wanders through the band is
    caught in the window where it stands still long enough."""
    samples = int(round(window_s * f_sample))
    phase = np.asarray(phase_periods, dtype=float)
    count = len(phase) // samples
    if count < 1:
        raise SpurError("run shorter than one window")
    return [largest_spur(phase[i * samples:(i + 1) * samples], f_sample, f_max) for i in range(count)]
