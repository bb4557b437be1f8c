import numpy as np
import pytest

from benches import bandcount
from benches.bandcount import CountError, count_frequency, parse_controls, pull_pct, quadratic
from tests.tooling import tool

LOG = """controls band 8 trim 24 hold 1 force_up 0 force_down 0
cycles settle 32 count 64
steady 1
"""


# CONTROLS FROM THE LOGIC

def test_controls_known_answer():
    found = parse_controls(LOG)
    assert found == {"band": 8, "trim": 24, "hold": 1, "force_up": 0, "force_down": 0, "settle": 32, "count": 64}


def test_controls_of_a_pump_that_is_off():
    assert parse_controls(LOG.replace("trim 24", "trim 0"))["trim"] == 0


@pytest.mark.parametrize("text, message", [
    (LOG.replace("steady 1", "steady 0"), "changed"),
    (LOG.replace("cycles settle 32 count 64\n", ""), "no cycles"),
    (LOG + "steady 1\n", "twice"),
    (LOG.replace("trim 24", "trim 2x4"), "no controls"),
    (LOG.replace("band 8", "band 17"), "band 17"),
    ("", "no controls"),
])
def test_bad_controls_fail(text, message):
    with pytest.raises(CountError, match=message):
        parse_controls(text)


# RING FIT

def test_quadratic_through_three_points():
    x = [0.6, 0.85, 1.1]
    y = [2 + 3 * (v - 0.85) + 5 * (v - 0.85) ** 2 for v in x]
    x0, a, b, c = quadratic(x, y)
    assert (x0, a, b, c) == pytest.approx((0.85, 2, 3, 5))


def test_expression_evaluates_the_quadratic():
    coefficients = quadratic([0.6, 0.85, 1.1], [400e6, 630e6, 900e6])
    text = bandcount.expression("vreg", coefficients).replace("v(vreg)", "x")
    for x, expected in ((0.6, 400e6), (0.85, 630e6), (1.1, 900e6)):
        assert eval(text.replace("x", repr(x))) == pytest.approx(expected)


@pytest.mark.parametrize("x, y", [([0.6, 0.85], [1, 2]), ([0.6, 0.6, 1.1], [1, 2, 3]), ([0.6, np.nan, 1.1], [1, 2, 3])])
def test_bad_quadratic_fails(x, y):
    with pytest.raises(CountError):
        quadratic(x, y)


# COUNT

def reference(time, start=5e-9, period=20e-9):
    return np.where(((time - start) % period < period / 2) & (time >= start), 1.8, 0.0)


def test_count_frequency_known_answer():
    # The phase runs 70 MHz above the offset of 630 MHz, so the count reads 700 MHz.
    time = np.linspace(0, 2e-6, 400001)
    phase = 70e6 * time
    found, (begin, end) = count_frequency(time, reference(time), phase, 630e6, 32, 64)
    assert found == pytest.approx(700e6, rel=1e-6)
    assert end - begin == pytest.approx(64 * 20e-9, rel=1e-4)


def test_count_reads_only_its_window():
    # The ring runs at 800 MHz until edge 32 and at 630 MHz from there.
    time = np.linspace(0, 2e-6, 400001)
    switch = 5e-9 + 32 * 20e-9
    phase = np.where(time < switch, 170e6 * time, 170e6 * switch)
    found, _ = count_frequency(time, reference(time), phase, 630e6, 32, 64)
    assert found == pytest.approx(630e6, rel=1e-4)
    assert count_frequency(time, reference(time), phase, 630e6, 0, 32)[0] == pytest.approx(800e6, rel=1e-4)


def test_count_past_the_run_fails():
    time = np.linspace(0, 1e-6, 100001)
    with pytest.raises(CountError, match="reference edges"):
        count_frequency(time, reference(time), 0 * time, 630e6, 32, 64)


# PULL

def test_pull_sign_and_size():
    assert pull_pct(800e6, 630e6) == pytest.approx(26.98, abs=0.01)
    assert pull_pct(630e6, 800e6) == pytest.approx(-21.25, abs=0.01)
    assert pull_pct(630e6, 630e6) == 0


@pytest.mark.parametrize("count, band", [(0, 630e6), (800e6, -1), (np.nan, 630e6)])
def test_bad_pull_fails(count, band):
    with pytest.raises(CountError):
        pull_pct(count, band)


# THE SHIPPED LOGIC

def test_logic_holds_the_pump_off_in_the_band_count(tmp_path):
    tool("iverilog")
    controls = bandcount.logic_controls(tmp_path, bandcount.WORD)
    assert (controls["band"], controls["hold"], controls["trim"]) == (8, 1, 0)
    assert (controls["force_up"], controls["force_down"]) == (0, 0)
