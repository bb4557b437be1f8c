import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import loop, params as model_params, spur

M = loop.M
SETTLE_S = 20e-6
LENGTH_S = 2e-3
WINDOW_S = 100e-6
SPACING_LIMIT_S = 8e-12                 # phase_spacing row
PARALLEL = 2


def k_of(fraction):
    return int(round(fraction * M))


# CASES
# name, (nint, K), window, word written after the settling time or None
CASES = [
    ("K/M 0.98", (15, k_of(0.98)), WINDOW_S, None),
    ("K/M 0.02", (15, k_of(0.02)), WINDOW_S, None),
    ("K/M 0.999", (15, k_of(0.999)), 1e-3, None),
    ("K/M 0.001", (12, k_of(0.001)), 1e-3, None),
    ("K/M 0.0001", (12, k_of(0.0001)), 2e-3, None),
    ("N 12.5", (12, k_of(0.5)), WINDOW_S, None),
    ("N 12.125", (12, k_of(0.125)), WINDOW_S, None),
    ("K 1", (15, 1), WINDOW_S, None),
    ("K 393215", (15, 393215), WINDOW_S, None),
    ("N 16.0 from 15.9", (15, k_of(0.9)), WINDOW_S, (16, 0)),
]


def spacing_taps(limit=SPACING_LIMIT_S):
    """Tap errors on a sine whose worst adjacent spacing error equals the limit; of all patterns
    that meet the limit it has the largest first harmonic."""
    amplitude = limit / (2 * np.sin(np.pi / 8))
    return [float(amplitude * np.sin(2 * np.pi * tap / 8)) for tap in range(8)]


def max_spacing_error(taps):
    taps = np.asarray(taps, dtype=float)
    return float(np.max(np.abs(np.roll(taps, -1) - taps)))


def run_case(params, corner, case):
    name, (nint, k_word), window, after = case
    f_ref = params["f_ref_hz"]
    settle = int(round(SETTLE_S * f_ref))
    cycles = settle + int(round(LENGTH_S * f_ref))
    point = loop.preset(params, nint, k_word)
    if after is None:
        result = loop.run(params, point, cycles, corner=corner)
    else:
        result = loop.run(params, point, cycles + settle, corner=corner, word_after=after, switch=settle)
        settle *= 2
    phase = result.phase_error()[settle:]
    windows = spur.windowed_spurs(phase, f_ref, window)
    level, frequency, floor = max(windows)
    total = result.total
    return {
        "case": name, "n": total, "f_out_mhz": total * f_ref / 1e6, "band": point["band"],
        "trim": point["trim"], "windows": len(windows), "window_us": window * 1e6,
        "spur_dbc": level, "spur_khz": frequency / 1e3, "floor_dbc": floor,
        "rms_ps": float(np.std(phase) / (total * f_ref) * 1e12), "cpu_s": result.cpu,
        "levels": [w[0] for w in windows],
    }


def sweep(params, corner=None, cases=CASES, taps=None):
    """The fraction sweep with the corner's pump mismatch and tap errors at the spacing limit."""
    params = model_params.check(dict(params))
    params["ring"] = dict(params["ring"], tap_error_s=spacing_taps() if taps is None else list(taps))
    loop.build("loop_model")
    with ThreadPoolExecutor(PARALLEL) as pool:
        rows = list(pool.map(lambda case: run_case(params, corner, case), cases))
    return rows, max(row["spur_dbc"] for row in rows)


def table(rows):
    lines = [f"{'case':18} {'N':>12} {'f_out MHz':>9} {'band':>4} {'T':>3} {'windows':>7} "
             f"{'spur dBc':>8} {'at kHz':>9} {'floor dBc':>9} {'rms ps':>6} {'cpu s':>6}"]
    for row in rows:
        lines.append(f"{row['case']:18} {row['n']:12.7f} {row['f_out_mhz']:9.2f} {row['band']:4d} "
                     f"{row['trim']:3d} {row['windows']:4d} x{row['window_us']:<4.0f}"
                     f"{row['spur_dbc']:7.1f} {row['spur_khz']:9.1f} {row['floor_dbc']:9.1f} "
                     f"{row['rms_ps']:6.1f} {row['cpu_s']:6.1f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fractional spur sweep of the loop model")
    parser.add_argument("params", type=Path, help="the corner's parameter file (JSON)")
    parser.add_argument("--corner", help="supply corner, default the file's own")
    parser.add_argument("--no-taps", action="store_true", help="tap errors from the file instead")
    args = parser.parse_args(argv)
    params = model_params.load(args.params)
    before = loop.cpu_seconds()
    taps = params["ring"]["tap_error_s"] if args.no_taps else None
    rows, worst = sweep(params, args.corner, taps=taps)
    print(table(rows))
    print(f"tap errors (ps): {' '.join(f'{t * 1e12:.2f}' for t in (taps or spacing_taps()))}")
    print(f"cpu_s = {loop.cpu_seconds() - before:.1f}")
    print(f"frac_spur_dbc = {worst:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
