import numpy as np
import pytest

from benches import waves
from benches.waves import WaveError

REF = 20e-9


def square(period, delay, stop, step=1e-12, rise=50e-12, high=1.8):
    time = np.arange(0, stop, step)
    phase = np.mod(time - delay, period)
    value = high * np.clip(phase / rise, 0, 1) * (phase < period / 2)
    return time, value


# READERS

def test_wrdata_reader(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text("time V(lane0) v(vreg)\n0 0 1.1\n1e-9 1.8 1.2\n")
    wave = waves.read_wrdata(path)
    assert wave["v(lane0)"] == pytest.approx([0, 1.8])
    assert waves.column(wave, "V(VREG)")[1] == pytest.approx(1.2)
    with pytest.raises(WaveError, match="no vector"):
        waves.column(wave, "v(lane1)")


@pytest.mark.parametrize("text", [
    "",
    "time v(lane0)\n",
    "time v(lane0)\n0 0\n",
    "time v(lane0)\n0 0 1\n1 1 1\n",
    "time v(x)\n0 a\n1 2\n",
    "time v(x)\n0 1\n1 nan\n",
    "time v(x)\n1e-9 1\n0 2\n",
])
def test_wrdata_reader_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(WaveError):
        waves.read_wrdata(path)


def test_wrdata_reader_needs_the_file(tmp_path):
    with pytest.raises(WaveError, match="no such file"):
        waves.read_wrdata(tmp_path / "missing.dat")


def test_table_reader_with_commas_and_blanks(tmp_path):
    commas = tmp_path / "bands.csv"
    commas.write_text("band,vctrl_v,freq_mhz\n0,0.500,41.8\n1,0.500,39.2\n")
    table = waves.read_table(commas, ["freq_mhz", "band"])
    assert table["freq_mhz"] == pytest.approx([41.8, 39.2])
    assert table["band"] == pytest.approx([0, 1])
    blanks = tmp_path / "table.dat"
    blanks.write_text("time v(out)\n0 0\n1e-9 1.8\n")
    assert waves.read_table(blanks, ["v(out)"])["v(out)"] == pytest.approx([0, 1.8])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("band,freq_mhz\n", "no rows"),
    ("band,vctrl_v\n0,0.5\n", "no column"),
    ("band,freq_mhz\n0,41.8,1\n", "width"),
    ("band,freq_mhz\n0,4x\n", "could not convert"),
    ("band,freq_mhz\n0,inf\n", "not a number"),
])
def test_table_reader_refuses_garbled_tables(tmp_path, text, message):
    path = tmp_path / "bad.csv"
    path.write_text(text)
    with pytest.raises(WaveError, match=message):
        waves.read_table(path, ["band", "freq_mhz"])


def test_table_reader_needs_the_file(tmp_path):
    with pytest.raises(WaveError, match="no such file"):
        waves.read_table(tmp_path / "missing.csv", ["band"])


# CROSSINGS

def test_rising_edges_of_a_square_wave():
    time, value = square(1.25e-9, 0.2e-9, 10e-9)
    edges = waves.rising_edges(time, value, 0.9)
    assert edges.size == 8
    assert edges[0] == pytest.approx(0.2e-9 + 25e-12, abs=1e-13)
    assert np.diff(edges) == pytest.approx(np.full(7, 1.25e-9), abs=1e-13)


def test_rising_and_falling_edges_are_not_swapped():
    time, value = square(10e-9, 1e-9, 40e-9, rise=1e-9, high=1.0)
    rising = waves.rising_edges(time, value, 0.25)
    falling = waves.falling_edges(time, value, 0.5)
    assert rising[:3] == pytest.approx([1.25e-9, 11.25e-9, 21.25e-9], abs=2e-12)
    assert falling[:3] == pytest.approx([6e-9, 16e-9, 26e-9], abs=2e-12)
    assert waves.crossings(time, value, 0.25) == pytest.approx(rising)
    assert waves.crossings(time, value, 0.5, rising=False) == pytest.approx(falling)


def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    value = np.array([0.0, 0.4, 1.2, 0.0])
    assert waves.rising_edges(time, value, 0.6) == pytest.approx([1.25e-9])
    assert waves.falling_edges(time, value, 0.6) == pytest.approx([2.5e-9])


@pytest.mark.parametrize("time, value", [
    (np.array([0.0, 1e-9]), np.array([0.0])),
    (np.array([0.0, 2e-9, 1e-9]), np.array([0.0, 1.0, 0.0])),
    (np.array([0.0, 1e-9, 2e-9]), np.array([0.0, np.nan, 1.0])),
    (np.array([]), np.array([])),
    (np.array([0.0]), np.array([1.0])),
])
def test_crossings_refuse_garbled_waves(time, value):
    with pytest.raises(WaveError):
        waves.rising_edges(time, value, 0.9)
    with pytest.raises(WaveError):
        waves.falling_edges(time, value, 0.9)


def test_interpolate_inside_the_run_only():
    time = np.array([0.0, 1e-9, 2e-9])
    value = np.array([0.0, 1.0, 3.0])
    assert waves.interpolate(time, value, [0.5e-9, 1.5e-9]) == pytest.approx([0.5, 2.0])
    with pytest.raises(WaveError):
        waves.interpolate(time, value, [2.5e-9])


# EDGE PAIRING

def test_pair_errors_sign_follows_late_feedback():
    ref = np.arange(10) * REF
    _, error = waves.pair_errors(ref, ref + 300e-12, REF)
    assert error == pytest.approx(np.full(10, 300e-12))
    _, error = waves.pair_errors(ref + 300e-12, ref, REF)
    assert error == pytest.approx(np.full(10, -300e-12))


def test_pair_errors_drops_missing_edge():
    ref = np.arange(10) * REF
    feedback = np.delete(ref + 1e-9, 4)
    times, error = waves.pair_errors(ref, feedback, REF)
    assert len(times) == 9 and 4 * REF not in times
    assert error == pytest.approx(np.full(9, 1e-9))


def test_pair_errors_need_edges():
    with pytest.raises(WaveError):
        waves.pair_errors([], np.arange(3) * REF, REF)
    with pytest.raises(WaveError):
        waves.pair_errors(np.arange(3) * REF, [], REF)


def test_moving_mean():
    assert waves.moving_mean([1, 2, 3, 4], 2) == pytest.approx([1.5, 2.5, 3.5])
    with pytest.raises(WaveError):
        waves.moving_mean([1, 2, 3], 4)


# FREQUENCY

def test_edge_frequency_of_known_period():
    time, value = square(1.2516e-9, 0.1e-9, 40e-9)
    edges = waves.rising_edges(time, value, 0.9)
    assert waves.edge_frequency(edges) == pytest.approx(799.0e6, rel=1e-4)


def test_edge_frequency_refuses_too_few_edges():
    with pytest.raises(WaveError):
        waves.edge_frequency([1e-9])
    with pytest.raises(WaveError):
        waves.edge_frequency(np.zeros(5))
    with pytest.raises(WaveError):
        waves.edge_frequency([1e-9, np.nan])


# FIGURES

def test_print_figure(capsys):
    waves.print_figure("hold_ohm", 41.25)
    assert capsys.readouterr().out == "hold_ohm = 41.25\n"
    with pytest.raises(WaveError):
        waves.print_figure("hold_ohm", float("nan"))


def test_progress_goes_to_stderr(capsys):
    waves.progress("osc tt: band 7 at 0.85 V started")
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err == "osc tt: band 7 at 0.85 V started\n"


def test_run_dir(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp/run")
    assert waves.run_dir() == "/tmp/run"
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(WaveError):
        waves.run_dir()
