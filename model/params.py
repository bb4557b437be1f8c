import json
import math
from pathlib import Path

BANDS = 16
TAPS = 8
SCALARS = {
    "pump": ("unit_a", "up_scale", "down_scale", "reset_delay_s", "sampler_offset_s"),
    "filter": ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f", "r_hold_ohm", "v_mid_v"),
    "regulator": ("gain", "pole_hz"),
    "divider": ("latency_s",),
    "retimer": ("latency_s",),
}
POSITIVE = {"pump.unit_a", "pump.up_scale", "pump.down_scale", "pump.reset_delay_s", "filter.r1_ohm",
            "filter.c1_f", "filter.c2_f", "filter.r3_ohm", "filter.c3_f", "filter.r_hold_ohm",
            "filter.v_mid_v", "regulator.gain", "regulator.pole_hz", "divider.latency_s",
            "retimer.latency_s"}


class ParamsError(ValueError):
    pass


def number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError(f"{name} is not a finite number: {value!r}")
    return float(value)


def section(params, name):
    if name not in params:
        raise ParamsError(f"{name} missing")
    if not isinstance(params[name], dict):
        raise ParamsError(f"{name} is not an object")
    return params[name]


def vector(values, name, length):
    if not isinstance(values, list) or len(values) != length:
        raise ParamsError(f"{name} must hold {length} numbers")
    return [number(v, f"{name}[{i}]") for i, v in enumerate(values)]


def check(params):
    """The parameter file as the model reads it; a missing or garbled key raises ParamsError."""
    if not isinstance(params, dict):
        raise ParamsError("the parameter file is not an object")
    for key in ("corner", "source"):
        if not isinstance(params.get(key), str):
            raise ParamsError(f"{key} missing or not a string")
    if "f_ref_hz" not in params:
        raise ParamsError("f_ref_hz missing")
    if number(params["f_ref_hz"], "f_ref_hz") <= 0:
        raise ParamsError("f_ref_hz must be positive")

    for group, keys in SCALARS.items():
        block = section(params, group)
        for key in keys:
            name = f"{group}.{key}"
            if key not in block:
                raise ParamsError(f"{name} missing")
            value = number(block[key], name)
            if name in POSITIVE and value <= 0:
                raise ParamsError(f"{name} must be positive")

    ring = section(params, "ring")
    if "bands" not in ring or not isinstance(ring["bands"], list) or len(ring["bands"]) != BANDS:
        raise ParamsError(f"ring.bands must hold {BANDS} bands")
    for index, band in enumerate(ring["bands"]):
        if not isinstance(band, dict) or band.get("band") != index:
            raise ParamsError(f"ring.bands[{index}] is not band {index}")
        for key in ("vctrl_v", "f_hz"):
            if key not in band:
                raise ParamsError(f"ring.bands[{index}].{key} missing")
        points = len(band["vctrl_v"]) if isinstance(band["vctrl_v"], list) else 0
        if points < 2 or points > 64:
            raise ParamsError(f"ring.bands[{index}] needs 2 to 64 points")
        vctrl = vector(band["vctrl_v"], f"ring.bands[{index}].vctrl_v", points)
        frequency = vector(band["f_hz"], f"ring.bands[{index}].f_hz", points)
        if any(b <= a for a, b in zip(vctrl, vctrl[1:])):
            raise ParamsError(f"ring.bands[{index}].vctrl_v is not rising")
        if any(f <= 0 for f in frequency):
            raise ParamsError(f"ring.bands[{index}].f_hz must be positive")
    if "tap_error_s" not in ring:
        raise ParamsError("ring.tap_error_s missing")
    vector(ring["tap_error_s"], "ring.tap_error_s", TAPS)
    if "skew_s" not in params["retimer"]:
        raise ParamsError("retimer.skew_s missing")
    vector(params["retimer"]["skew_s"], "retimer.skew_s", TAPS)
    return params


def load(path):
    path = Path(path)
    try:
        params = json.loads(path.read_text())
    except FileNotFoundError as error:
        raise ParamsError(f"{path} does not exist") from error
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path} is not JSON: {error}") from error
    return check(params)


def flatten(params):
    """The "name value" lines that the SystemVerilog reader takes."""
    check(params)
    lines = [f"f_ref_hz {params['f_ref_hz']!r}"]
    for group, keys in SCALARS.items():
        lines += [f"{group}.{key} {float(params[group][key])!r}" for key in keys]
    for band in params["ring"]["bands"]:
        index = band["band"]
        lines.append(f"ring.points.{index} {len(band['vctrl_v'])}")
        for i, (v, f) in enumerate(zip(band["vctrl_v"], band["f_hz"])):
            lines.append(f"ring.vctrl_v.{index}.{i} {float(v)!r}")
            lines.append(f"ring.f_hz.{index}.{i} {float(f)!r}")
    for i, value in enumerate(params["ring"]["tap_error_s"]):
        lines.append(f"ring.tap_error_s.{i} {float(value)!r}")
    for i, value in enumerate(params["retimer"]["skew_s"]):
        lines.append(f"retimer.skew_s.{i} {float(value)!r}")
    return "\n".join(lines) + "\n"
