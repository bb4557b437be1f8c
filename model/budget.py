import argparse
import json
import math
import sys
from dataclasses import dataclass

import control
import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

F_REF = 50e6
FC_TARGET = 2.5e6
WINDOW = (0.5, 1.2)
BW_LIMITS = (1.8e6, 3.2e6)
START_CODE = 24
CODES = (1, 63)
COUNT_WINDOW = 128                           # reference cycles per forced count
SEARCH_WINDOW = 64                           # reference cycles per band-search count
ITERATIONS = 2
CAL_FAIL = (0.25, 4.0)
RATIOS = (10.0, 10.5, 10.99, 11.0, 11.5, 12.0, 12.125, 12.5, 13.0, 13.5, 14.0, 14.5, 15.0, 15.5, 16.0)


class BudgetError(ValueError):
    pass


# PARAMETERS

def field(tree, path):
    node = tree
    for key in path.split("."):
        if not isinstance(node, dict) or key not in node:
            raise BudgetError(f"parameters have no {path}")
        node = node[key]
    return node


def positive(tree, path):
    value = field(tree, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BudgetError(f"{path} must be a positive number, not {value!r}")
    return float(value)


def finite(tree, path):
    value = field(tree, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BudgetError(f"{path} must be a number, not {value!r}")
    return float(value)


class Band:
    """Frequency against V_ctrl for one bank code, on a cubic spline through the measured points."""

    def __init__(self, code, vctrl, freq):
        vctrl = np.asarray(vctrl, dtype=float)
        freq = np.asarray(freq, dtype=float)
        if vctrl.ndim != 1 or vctrl.shape != freq.shape or vctrl.size < 3:
            raise BudgetError(f"band {code}: need at least three points of V_ctrl and frequency")
        if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq))):
            raise BudgetError(f"band {code}: a point is not a number")
        if np.any(np.diff(vctrl) <= 0):
            raise BudgetError(f"band {code}: V_ctrl does not increase")
        if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
            raise BudgetError(f"band {code}: frequency does not rise with V_ctrl")
        self.code = code
        self.low, self.high = float(vctrl[0]), float(vctrl[-1])
        self.spline = CubicSpline(vctrl, freq)

    def inside(self, vctrl):
        if not self.low - 1e-9 <= vctrl <= self.high + 1e-9:
            raise BudgetError(f"band {self.code}: {vctrl:.4f} V lies outside the measured {self.low}..{self.high} V")

    def frequency(self, vctrl):
        self.inside(vctrl)
        return float(self.spline(vctrl))

    def gain(self, vctrl):
        self.inside(vctrl)
        return float(self.spline(vctrl, 1))

    def solve(self, target):
        if not self.frequency(self.low) <= target <= self.frequency(self.high):
            raise BudgetError(f"band {self.code} does not reach {target / 1e6:.2f} MHz inside the window")
        return brentq(lambda v: self.spline(v) - target, self.low, self.high, xtol=1e-7)


@dataclass
class Loop:
    icp: float
    kvco: float
    ratio: float
    r1: float
    c1: float
    c2: float
    r3: float = 0.0
    c3: float = 0.0
    pole_hz: float = math.inf
    delay_s: float = 0.0


@dataclass
class Parameters:
    unit: float
    up_scale: float
    down_scale: float
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    r_hold: float
    v_mid: float
    pole_hz: float
    bands: list
    delay_s: float
    f_ref: float


def parameters(tree):
    if not isinstance(tree, dict):
        raise BudgetError("parameters are not a JSON object")
    f_ref = positive(tree, "f_ref_hz")
    bands = field(tree, "ring.bands")
    if not isinstance(bands, list) or len(bands) < 2:
        raise BudgetError("ring.bands must list at least two bands")
    table = []
    for index, entry in enumerate(bands):
        code = field(entry, "band")
        if code != index:
            raise BudgetError(f"ring.bands[{index}] is band {code!r}")
        table.append(Band(code, field(entry, "vctrl_v"), field(entry, "f_hz")))
    latency = positive(tree, "divider.latency_s") + positive(tree, "retimer.latency_s")
    finite(tree, "pump.reset_delay_s")
    finite(tree, "pump.sampler_offset_s")
    positive(tree, "regulator.gain")
    return Parameters(
        unit=positive(tree, "pump.unit_a"),
        up_scale=positive(tree, "pump.up_scale"),
        down_scale=positive(tree, "pump.down_scale"),
        r1=positive(tree, "filter.r1_ohm"),
        c1=positive(tree, "filter.c1_f"),
        c2=positive(tree, "filter.c2_f"),
        r3=positive(tree, "filter.r3_ohm"),
        c3=positive(tree, "filter.c3_f"),
        r_hold=positive(tree, "filter.r_hold_ohm"),
        v_mid=positive(tree, "filter.v_mid_v"),
        pole_hz=positive(tree, "regulator.pole_hz"),
        bands=table,
        # The PFD samples once a reference period, which costs half a period of delay. The divider's
        # own latency is counted as well, although the retimed edge follows the ring's phases.
        delay_s=0.5 / f_ref + latency,
        f_ref=f_ref,
    )


def load(path):
    try:
        with open(path) as handle:
            tree = json.load(handle)
    except json.JSONDecodeError as error:
        raise BudgetError(f"{path}: {error}") from None
    return parameters(tree)


# OPEN-LOOP GAIN

def rational_part(loop):
    """Pump, filter, third pole, regulator, ring and divider as a transfer function in s; the delay
    is left out because a transfer function cannot hold it exactly."""
    s = control.tf("s")
    admittance = s * loop.c2 + s * loop.c1 / (1 + s * loop.r1 * loop.c1)
    third = 1
    if loop.c3 > 0:
        admittance = admittance + s * loop.c3 / (1 + s * loop.r3 * loop.c3)
        third = 1 / (1 + s * loop.r3 * loop.c3)
    regulator = 1 / (1 + s / (2 * np.pi * loop.pole_hz)) if math.isfinite(loop.pole_hz) else 1
    return loop.icp / admittance * third * regulator * loop.kvco / (loop.ratio * s)


def open_loop(frequency, loop, system=None):
    """Open-loop gain at frequency (Hz). The delay enters the frequency response exactly as
    exp(-j w T), not through a Pade approximant."""
    system = rational_part(loop) if system is None else system
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return system(1j * omega) * np.exp(-1j * omega * loop.delay_s)


def phase_deg(frequency, loop, system=None, points=400):
    """Phase of the open-loop gain, unwrapped from a thousandth of the frequency upwards, where the
    two integrators and the zero's lead put it just above -180 degrees."""
    response = open_loop(np.geomspace(frequency / 1000, frequency, points), loop, system)
    return math.degrees(np.unwrap(np.angle(response))[-1])


def crossover(loop, system=None, low=1e3, high=1e10):
    system = rational_part(loop) if system is None else system
    grid = np.logspace(math.log10(low), math.log10(high), 400)
    magnitude = np.abs(open_loop(grid, loop, system))
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] <= 1 or below.size == 0:
        raise BudgetError("the open-loop gain does not cross unity inside the search")
    index = below[0]
    return brentq(lambda f: math.log(abs(open_loop(f, loop, system))), grid[index - 1], grid[index], xtol=1e-3)


def margins(loop):
    """Unity-gain frequency (Hz) and phase margin (deg)."""
    system = rational_part(loop)
    fc = crossover(loop, system)
    return fc, 180 + phase_deg(fc, loop, system)


# CALIBRATION

def band_search(params, ratio):
    """Bank code whose count at V_mid, modulus N_int, is nearest the target."""
    nint = math.floor(ratio)
    target = SEARCH_WINDOW * ratio / nint
    counts = [round(band.frequency(params.v_mid) * SEARCH_WINDOW / (nint * params.f_ref)) for band in params.bands]
    return min(range(len(counts)), key=lambda code: (abs(counts[code] - target), code))


def count_target(ratio, f_ref=F_REF):
    return 2 * math.pi * FC_TARGET * COUNT_WINDOW / f_ref * ratio / math.floor(ratio)


def new_code(code, target, measured):
    if not measured > 0:
        raise BudgetError(f"count difference {measured} is not positive")
    return min(63, max(1, round(code * target / measured)))


def forced_count(params, band, ratio, code, count_error=0):
    """Count difference with the pump forced down, then up, at half code and the C1 node held."""
    nint = math.floor(ratio)
    swing = code / 2 * params.unit * (params.r1 + params.r_hold)
    low = params.v_mid - swing * params.down_scale
    high = params.v_mid + swing * params.up_scale
    if low < WINDOW[0] or high > WINDOW[1]:
        raise BudgetError(f"forcing at code {code} moves V_ctrl to {low:.3f} and {high:.3f} V, outside the window")
    scale = COUNT_WINDOW / (nint * params.f_ref)
    down = round(band.frequency(low) * scale)
    up = round(band.frequency(high) * scale)
    return up - down + count_error, (low, high)


def trim(params, band, ratio, start=START_CODE, count_error=0):
    target = count_target(ratio, params.f_ref)
    code, steps = start, []
    for _ in range(ITERATIONS):
        measured, swing = forced_count(params, band, ratio, code, count_error)
        steps.append({"code": code, "count": measured, "ratio": measured / target, "swing": swing})
        code = new_code(code, target, measured)
    last = steps[-1]["ratio"]
    return code, {"steps": steps, "cal_fail": not CAL_FAIL[0] <= last <= CAL_FAIL[1]}


# BUDGET OVER N

def lock_point(params, ratio):
    code = band_search(params, ratio)
    band = params.bands[code]
    vctrl = band.solve(ratio * params.f_ref)
    return band, vctrl, band.gain(vctrl)


def loop_at(params, ratio, code, kvco):
    icp = code * params.unit * (params.up_scale + params.down_scale) / 2
    return Loop(icp=icp, kvco=kvco, ratio=ratio, r1=params.r1, c1=params.c1, c2=params.c2, r3=params.r3,
                c3=params.c3, pole_hz=params.pole_hz, delay_s=params.delay_s)


def evaluate(params, ratio, count_error=0):
    band, vctrl, kvco = lock_point(params, ratio)
    code, record = trim(params, band, ratio, count_error=count_error)
    fc, pm = margins(loop_at(params, ratio, code, kvco))
    return {"ratio": ratio, "band": band.code, "vctrl": vctrl, "kvco": kvco, "code": code, "fc": fc, "pm": pm,
            "cal_fail": record["cal_fail"], "steps": record["steps"]}


def worst_bandwidth(values, limits=BW_LIMITS):
    """The bandwidth with the least margin to the window; outside the window the margin is negative."""
    values = list(values)
    if not values:
        raise BudgetError("no bandwidth to judge")
    return min(values, key=lambda value: min(value - limits[0], limits[1] - value))


def budget(params, ratios=RATIOS, count_error=0):
    rows = [evaluate(params, ratio, count_error) for ratio in ratios]
    bandwidths = [row["fc"] for row in rows]
    return {
        "rows": rows,
        "bw": worst_bandwidth(bandwidths),
        "bw_min": min(bandwidths),
        "bw_max": max(bandwidths),
        "pm": min(row["pm"] for row in rows),
    }


def manual_starts(params, codes=CODES):
    """Forced swing of V_ctrl had the trim started from a manual code; the sequencer starts from 24 instead."""
    result = {}
    for code in codes:
        swing = code / 2 * params.unit * (params.r1 + params.r_hold)
        result[code] = (params.v_mid - swing * params.down_scale, params.v_mid + swing * params.up_scale)
    return result


# REPORT

def label(ratio):
    return f"n{round(ratio * 1000):05d}"


def report(params, out=sys.stdout):
    nominal = budget(params)
    print(f"{'N':>7} {'band':>4} {'V_ctrl':>7} {'Kvco MHz/V':>10} {'T':>3} {'fc MHz':>7} {'PM deg':>7}", file=out)
    for row in nominal["rows"]:
        print(f"{row['ratio']:7.3f} {row['band']:4d} {row['vctrl']:7.4f} {row['kvco'] / 1e6:10.1f} {row['code']:3d} "
              f"{row['fc'] / 1e6:7.3f} {row['pm']:7.2f}{'  cal_fail' if row['cal_fail'] else ''}", file=out)
    figures = {
        "bw_mhz": nominal["bw"] / 1e6,
        "bw_min_mhz": nominal["bw_min"] / 1e6,
        "bw_max_mhz": nominal["bw_max"] / 1e6,
        "pm_deg": nominal["pm"],
        "cal_fails": sum(row["cal_fail"] for row in nominal["rows"]),
        "delay_ns": params.delay_s * 1e9,
    }
    for row in nominal["rows"]:
        figures[f"trim_{label(row['ratio'])}"] = row["code"]
        figures[f"kvco_{label(row['ratio'])}_mhz_per_v"] = row["kvco"] / 1e6
        figures[f"bw_{label(row['ratio'])}_mhz"] = row["fc"] / 1e6
        figures[f"pm_{label(row['ratio'])}_deg"] = row["pm"]

    # Count error of two either way
    for error, name in ((2, "plus2"), (-2, "minus2")):
        shifted = budget(params, count_error=error)
        figures[f"bw_min_count_{name}_mhz"] = shifted["bw_min"] / 1e6
        figures[f"bw_max_count_{name}_mhz"] = shifted["bw_max"] / 1e6
        figures[f"pm_count_{name}_deg"] = shifted["pm"]

    # Manual end codes
    for code, (low, high) in manual_starts(params).items():
        figures[f"force_low_code{code}_v"] = low
        figures[f"force_high_code{code}_v"] = high
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("params", help="block parameters (JSON) from the model bench")
    args = parser.parse_args(argv)
    figures = report(load(args.params))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BudgetError, OSError) as error:
        print(f"budget: {error}", file=sys.stderr)
        sys.exit(1)
