import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate, linalg

from model import loop, params as model_params
from tests.tooling import tool

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "model_params_tt.json"


@pytest.fixture(scope="module")
def params():
    """The tt case with distinct tap errors and skews, so a wrong index shows."""
    values = model_params.load(CASE)
    values["ring"]["tap_error_s"] = [1e-12 * (tap + 1) for tap in range(8)]
    values["retimer"]["skew_s"] = [0.1e-12 * (tap + 3) ** 2 for tap in range(8)]
    return values


@pytest.fixture(scope="module")
def printed(params, tmp_path_factory):
    tool("verilator")
    binary = loop.build("block_tb")
    folder = tmp_path_factory.mktemp("blocks")
    (folder / "params.txt").write_text(model_params.flatten(params))
    result = subprocess.run([str(binary), f"+params={folder / 'params.txt'}", f"+out={folder / 'out.txt'}"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"block testbench failed:\n{result.stdout}\n{result.stderr}")
    lines = {}
    for line in (folder / "out.txt").read_text().splitlines():
        name, *values = line.split()
        lines.setdefault(name, []).append([float(v) for v in values])
    return lines


# PUMP

def test_pump_every_code(params, printed):
    pump = params["pump"]
    rows = np.array(printed["pump"])
    assert len(rows) == 63
    icp = rows[:, 0] * pump["unit_a"]
    np.testing.assert_allclose(rows[:, 1], icp * pump["up_scale"], rtol=1e-12)
    np.testing.assert_allclose(rows[:, 2], -icp * pump["down_scale"], rtol=1e-12)
    np.testing.assert_allclose(rows[:, 3], icp * (pump["up_scale"] - pump["down_scale"]), rtol=1e-9)
    np.testing.assert_allclose(rows[:, 4], icp * pump["up_scale"], rtol=1e-12)
    np.testing.assert_allclose(rows[:, 5], -icp * pump["down_scale"], rtol=1e-12)
    np.testing.assert_allclose(rows[:, 6], -icp * pump["down_scale"], rtol=1e-12)


# PFD AND SAMPLER

def test_pfd_reset_after_both(params, printed):
    assert printed["pfd_after_reference"] == [[1, 0, 0]]
    up, down, pending, reset_time, late = printed["pfd_after_feedback"][0]
    assert (up, down, pending, late) == (1, 1, 1, 1)
    assert reset_time == pytest.approx(100e-12 + params["pump"]["reset_delay_s"], abs=1e-18)
    assert printed["pfd_early"] == [[0, 1, 0, 0]]


def test_sampler_reads_late_from_its_offset(params, printed):
    rows = np.array(printed["sampler"])
    lag, late = rows[:, 0], rows[:, 1]
    expected = lag >= params["pump"]["sampler_offset_s"] - 1e-15
    assert np.array_equal(late.astype(bool), expected)
    assert late.min() == 0 and late.max() == 1


# FILTER, REGULATOR AND RING PHASE

def node_matrix(params, i_pump, hold):
    f, r = params["filter"], params["regulator"]
    a = np.zeros((4, 4))
    b = np.zeros(4)
    a[0, 0] = -1 / (f["r1_ohm"] * f["c1_f"])
    a[0, 1] = 1 / (f["r1_ohm"] * f["c1_f"])
    if hold:
        a[0, 0] -= 1 / (f["r_hold_ohm"] * f["c1_f"])
        b[0] = f["v_mid_v"] / (f["r_hold_ohm"] * f["c1_f"])
    a[1, 0] = 1 / (f["r1_ohm"] * f["c2_f"])
    a[1, 1] = -1 / (f["r1_ohm"] * f["c2_f"]) - 1 / (f["r3_ohm"] * f["c2_f"])
    a[1, 2] = 1 / (f["r3_ohm"] * f["c2_f"])
    b[1] = i_pump / f["c2_f"]
    a[2, 1] = 1 / (f["r3_ohm"] * f["c3_f"])
    a[2, 2] = -1 / (f["r3_ohm"] * f["c3_f"])
    w = 2 * np.pi * r["pole_hz"]
    a[3, 2] = w * r["gain"]
    a[3, 3] = -w
    return a, b


def ring_frequency(params, band, v_ctrl):
    volts, frequency = loop.band_curve(params, band)
    return np.interp(v_ctrl, volts, frequency)


def test_plant_against_node_equations(params, printed):
    """Voltages from the matrix exponential of the node equations, the ring's phase by quadrature
    of its table along V_reg."""
    gain = params["regulator"]["gain"]
    state = np.array([0.8, 0.9, 0.7, 0.95])
    theta = 0.0
    steps = [(1e-9 * (i + 1), 10e-6, False) for i in range(4)] + [(5e-9, 0.0, True)] * 4
    rows = printed["plant_pump"] + printed["plant_hold"]
    for (dt, i_pump, hold), row in zip(steps, rows):
        a, b = node_matrix(params, i_pump, hold)

        def slope(_, y):
            return np.concatenate((a @ y[:4] + b, [ring_frequency(params, 5, y[3] / gain)]))

        solution = integrate.solve_ivp(slope, (0, dt), np.concatenate((state, [theta])), method="DOP853",
                                       rtol=1e-12, atol=1e-15)
        augmented = np.zeros((5, 5))
        augmented[:4, :4] = a * dt
        augmented[:4, 4] = b * dt
        state = (linalg.expm(augmented) @ np.concatenate((state, [1.0])))[:4]
        theta = solution.y[4, -1]
        np.testing.assert_allclose(row[:4], state, rtol=0, atol=1e-9)
        assert row[4] == pytest.approx(theta, abs=1e-6)
    assert rows[-1][0] == pytest.approx(params["filter"]["v_mid_v"], abs=2e-3)


def test_pump_charge_lands_on_the_capacitors(params, printed):
    f = params["filter"]
    before = np.array([0.8, 0.9, 0.7])
    after = np.array(printed["plant_pump"][-1][:3])
    charge = np.dot([f["c1_f"], f["c2_f"], f["c3_f"]], after - before)
    assert charge == pytest.approx(10e-6 * 10e-9, rel=1e-9)


def test_ring_table_every_band(params, printed):
    rows = np.array(printed["ring"])
    assert len(rows) == 16 * 41
    for band in range(16):
        chosen = rows[rows[:, 0] == band]
        volts, frequency = loop.band_curve(params, band)
        v = chosen[:, 1]
        inside = (v >= volts[0]) & (v <= volts[-1])
        np.testing.assert_allclose(chosen[inside, 2], np.interp(v[inside], volts, frequency), rtol=1e-12)
        low = v < volts[0]
        slope = (frequency[1] - frequency[0]) / (volts[1] - volts[0])
        np.testing.assert_allclose(chosen[low, 2], frequency[0] + slope * (v[low] - volts[0]), rtol=1e-9)


# DIVIDER AND RETIMER

def test_retimer_every_word(params, printed):
    rows = np.array(printed["retimer"])
    assert len(rows) == 36
    words = rows[:, 0].astype(int)
    np.testing.assert_allclose(rows[:, 1], 100 + words / 8, rtol=0, atol=1e-12)
    taps = np.array(params["ring"]["tap_error_s"])[words % 8]
    skews = np.array(params["retimer"]["skew_s"])[words % 8]
    expected = params["retimer"]["latency_s"] + taps + skews
    np.testing.assert_allclose(rows[:, 2], expected, rtol=0, atol=1e-18)


# PARAMETER FILES

def garbled(edit):
    values = model_params.load(CASE)
    edit(values)
    return values


@pytest.mark.parametrize("edit", [
    lambda p: p["pump"].pop("down_scale"),
    lambda p: p.pop("filter"),
    lambda p: p["filter"].update(r3_ohm="8k"),
    lambda p: p["regulator"].update(pole_hz=float("nan")),
    lambda p: p["ring"]["bands"].pop(),
    lambda p: p["ring"]["bands"][3].update(band=4),
    lambda p: p["ring"]["bands"][0]["f_hz"].pop(),
    lambda p: p["ring"]["bands"][0]["vctrl_v"].reverse(),
    lambda p: p["ring"].update(tap_error_s=[0.0] * 7),
    lambda p: p["retimer"].pop("skew_s"),
    lambda p: p["divider"].update(latency_s=-1e-10),
    lambda p: p.pop("f_ref_hz"),
], ids=["pump key", "filter section", "text value", "nan", "15 bands", "band order", "table length",
        "falling table", "seven taps", "skew", "negative latency", "f_ref"])
def test_garbled_parameters_fail(edit):
    with pytest.raises(model_params.ParamsError):
        model_params.check(garbled(edit))


def test_missing_and_unparsable_files_fail(tmp_path):
    with pytest.raises(model_params.ParamsError):
        model_params.load(tmp_path / "none.json")
    broken = tmp_path / "broken.json"
    broken.write_text(CASE.read_text()[:-40])
    with pytest.raises(model_params.ParamsError):
        model_params.load(broken)


def test_model_refuses_a_missing_line(params, tmp_path):
    """The SystemVerilog reader itself stops on a key that the flat file lacks."""
    tool("verilator")
    binary = loop.build("block_tb")
    lines = model_params.flatten(params).splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(line for line in lines if not line.startswith("filter.r3_ohm")) + "\n")
    result = subprocess.run([str(binary), f"+params={short}", f"+out={tmp_path / 'out.txt'}"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "filter.r3_ohm missing" in result.stdout + result.stderr
