import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import (  # noqa: E402
    WaveError, column, falling_edges, main_guard, print_figure, read_wrdata, rising_edges, run_dir)

PIN_TOLERANCE = 3e-12
WINDOW_BEFORE = 1e-9
WINDOW_AFTER = 5e-9
LATE_WAIT = 2e-9


def label(offset_ps):
    if offset_ps == 0:
        return "0"
    return ("p" if offset_ps > 0 else "m") + f"{abs(offset_ps):g}"


def one_pulse(rises, falls, start, stop, name):
    rise = rises[(rises >= start) & (rises < stop)]
    fall = falls[(falls >= start) & (falls < stop)]
    if len(rise) != 1 or len(fall) != 1 or fall[0] <= rise[0]:
        raise WaveError(f"{name}: expected one pulse between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, "
                        f"found {len(rise)} rising and {len(fall)} falling edges")
    return rise[0], fall[0]


def nearest_gap(times, others, name):
    if len(others) == 0:
        raise WaveError(f"{name}: no complementary edge")
    gaps = [np.min(np.abs(others - t)) for t in times]
    return max(gaps)


def level(time, signal, at, threshold, name):
    value = np.interp(at, time, signal)
    if abs(value - threshold) < 0.6 * threshold:
        raise WaveError(f"{name}: {value:.3f} V at {at * 1e9:.3f} ns is not a logic level")
    return 1 if value > threshold else 0


def analyse(waves, offsets_ps, warmup):
    time = column(waves, "time")
    supply = np.median(column(waves, "v(vdd)"))
    if supply <= 0:
        raise WaveError("no supply voltage")
    half = supply / 2
    edges = {}
    for name in ["ref", "fb", "up", "upb", "dn", "dnb"]:
        signal = column(waves, f"v({name})")
        edges[name] = (rising_edges(time, signal, half), falling_edges(time, signal, half))
    late = column(waves, "v(late)")

    count = warmup + len(offsets_ps)
    ref_rises, fb_rises = edges["ref"][0], edges["fb"][0]
    if len(ref_rises) != count or len(fb_rises) != count:
        raise WaveError(f"expected {count} reference and feedback edges, "
                        f"found {len(ref_rises)} and {len(fb_rises)}")

    cycles = []
    for k, nominal in enumerate(offsets_ps):
        t_ref, t_fb = ref_rises[warmup + k], fb_rises[warmup + k]
        pin = t_fb - t_ref
        if abs(pin - nominal * 1e-12) > PIN_TOLERANCE:
            raise WaveError(f"offset {nominal} ps arrives as {pin * 1e12:.2f} ps at the PFD pins")
        start = min(t_ref, t_fb) - WINDOW_BEFORE
        stop = min(t_ref, t_fb) + WINDOW_AFTER
        up_rise, up_fall = one_pulse(*edges["up"], start, stop, f"up at {nominal} ps")
        dn_rise, dn_fall = one_pulse(*edges["dn"], start, stop, f"dn at {nominal} ps")
        upb_fall, upb_rise = one_pulse(edges["upb"][1], edges["upb"][0], start, stop, f"upb at {nominal} ps")
        dnb_fall, dnb_rise = one_pulse(edges["dnb"][1], edges["dnb"][0], start, stop, f"dnb at {nominal} ps")
        cycles.append({
            "nominal": nominal,
            "pin": pin,
            "updn": (up_fall - up_rise) - (dn_fall - dn_rise),
            "overlap": min(up_fall, dn_fall) - max(up_rise, dn_rise),
            "fall_skew": abs(up_fall - dn_fall),
            "compl_skew": max(abs(up_rise - upb_fall), abs(up_fall - upb_rise),
                              abs(dn_rise - dnb_fall), abs(dn_fall - dnb_rise)),
            "late": level(time, late, t_fb + LATE_WAIT, half, f"late at {nominal} ps"),
        })
    return cycles


def paired(first, second, name):
    if len(first) == 0 or len(first) != len(second):
        raise WaveError(f"{name}: {len(first)} and {len(second)} edges do not pair")
    gaps = second - first
    if np.any(gaps <= 0):
        raise WaveError(f"{name}: edges out of order")
    return float(np.mean(gaps))


def reference_buffer(waves):
    """Delay of the reference buffer and the 20-80% rise time at the PFD pin."""
    time = column(waves, "time")
    supply = np.median(column(waves, "v(vdd)"))
    source, pin = column(waves, "v(refin)"), column(waves, "v(ref)")
    delay = paired(rising_edges(time, source, supply / 2), rising_edges(time, pin, supply / 2), "reference buffer")
    rise = paired(rising_edges(time, pin, 0.2 * supply), rising_edges(time, pin, 0.8 * supply), "reference edge")
    return {"refbuf_delay_ps": delay * 1e12, "ref_rise_ps": rise * 1e12}


def figures(cycles):
    result = {}
    for cycle in cycles:
        result[f"updn_{label(cycle['nominal'])}_ps"] = cycle["updn"] * 1e12
    zero = [c for c in cycles if c["nominal"] == 0]
    if not zero:
        raise WaveError("no cycle at zero offset")
    result["reset_ps"] = zero[0]["overlap"] * 1e12
    result["overlap_skew_ps"] = max(c["fall_skew"] for c in cycles) * 1e12
    result["compl_skew_ps"] = max(c["compl_skew"] for c in cycles) * 1e12

    ordered = sorted(cycles, key=lambda c: c["nominal"])
    steps = np.diff([c["updn"] for c in ordered])
    result["monotonic"] = 1 if np.all(steps > 0) else 0
    small = {c["nominal"]: c for c in cycles if abs(c["nominal"]) == 10}
    if 10 in small and -10 in small:
        result["gain_10"] = (small[10]["updn"] - small[-10]["updn"]) / (small[10]["pin"] - small[-10]["pin"])
    for cycle in cycles:
        if cycle["nominal"] != 0:
            result[f"late_{label(cycle['nominal'])}"] = cycle["late"]
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--offsets", default="-100,-10,0,10,100", help="feedback minus reference, ps")
    parser.add_argument("--warmup", type=int, default=1)
    parser.add_argument("--file", default="pfd_edges.txt")
    args = parser.parse_args()
    try:
        offsets = [float(text) for text in args.offsets.split(",")]
    except ValueError:
        raise WaveError(f"bad offset list {args.offsets}") from None
    waves = read_wrdata(os.path.join(run_dir(), args.file))
    results = figures(analyse(waves, offsets, args.warmup))
    results.update(reference_buffer(waves))
    for name, value in results.items():
        print_figure(name, value)


if __name__ == "__main__":
    main_guard(main)
