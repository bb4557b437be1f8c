import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import loop, params as model_params, spur

M = loop.M
SETTLE_S = 100e-6
LENGTH_S = 2e-3
WINDOW_S = 100e-6
SPACING_LIMIT_S = 8e-12                 # phase_spacing row
PARALLEL = 2
SAMPLER_OFFSET_S = 20e-12
DRIFT_LENGTH_S = 5e-3


def k_of(fraction):
    return int(round(fraction * M))


# CASES
# The product runs the second requantizer with the offset table. The other
# settings are printed beside it and do not enter the figure.
PRODUCT = "second, table"
WITHOUT_TABLE = "second, no table"
FIRST_ORDER = "first, table"
SETTINGS = {PRODUCT: (False, True), WITHOUT_TABLE: (False, False), FIRST_ORDER: (True, True)}


def case(name, nint, k_word, window=WINDOW_S, after=None, setting=PRODUCT):
    return {"name": name, "nint": nint, "k": k_word, "window": window, "after": after, "setting": setting}


FRACTIONS = [("K/M 0.98", 15, k_of(0.98), WINDOW_S), ("K/M 0.02", 15, k_of(0.02), WINDOW_S),
             ("K/M 0.999", 15, k_of(0.999), 1e-3), ("K/M 0.001", 12, k_of(0.001), 1e-3),
             ("K/M 0.0001", 12, k_of(0.0001), 2e-3)]
SLOW_RAMPS = [("N 12.5", 12, k_of(0.5)), ("N 12.125", 12, k_of(0.125)), ("K 1", 15, 1),
              ("K 393215", 15, 393215)]
CASES = ([case(*fraction) for fraction in FRACTIONS]
         + [case(*ramp) for ramp in SLOW_RAMPS]
         + [case("N 16.0 from 15.9", 15, k_of(0.9), after=(16, 0))]
         + [case(*fraction, setting=WITHOUT_TABLE) for fraction in FRACTIONS if fraction[0] != "K/M 0.999"]
         + [case(*ramp, setting=FIRST_ORDER) for ramp in SLOW_RAMPS])


def spacing_taps(limit=SPACING_LIMIT_S):
    """Tap errors on a sine whose worst adjacent spacing error equals the limit; of all patterns
    that meet the limit it has the largest first harmonic."""
    amplitude = limit / (2 * np.sin(np.pi / 8))
    return [float(amplitude * np.sin(2 * np.pi * tap / 8)) for tap in range(8)]


def max_spacing_error(taps):
    taps = np.asarray(taps, dtype=float)
    return float(np.max(np.abs(np.roll(taps, -1) - taps)))


def run_case(params, corner, item):
    f_ref = params["f_ref_hz"]
    settle = int(round(SETTLE_S * f_ref))
    cycles = settle + int(round(LENGTH_S * f_ref))
    first_order, calibrate = SETTINGS[item["setting"]]
    point = loop.preset(params, item["nint"], item["k"])
    options = {"corner": corner, "first_order": first_order, "calibrate": calibrate}
    if item["after"] is None:
        result = loop.run(params, point, cycles, **options)
    else:
        result = loop.run(params, point, cycles + settle, word_after=item["after"], switch=settle, **options)
        settle *= 2
    phase = result.phase_error()[settle:]
    windows = spur.windowed_spurs(phase, f_ref, item["window"])
    level, frequency, floor = max(windows)
    total = result.total
    return {
        "case": item["name"], "setting": item["setting"], "n": total, "f_out_mhz": total * f_ref / 1e6,
        "band": point["band"], "trim": point["trim"], "windows": len(windows),
        "window_us": item["window"] * 1e6, "spur_dbc": level, "spur_khz": frequency / 1e3,
        "floor_dbc": floor, "rms_ps": float(np.std(phase) / (total * f_ref) * 1e12), "cpu_s": result.cpu,
        "levels": [w[0] for w in windows],
    }


def sweep(params, corner=None, cases=CASES, taps=None):
    """The fraction sweep with the corner's pump mismatch and tap errors at the spacing limit. The
    figure is the largest spur of the product's setting."""
    params = model_params.check(dict(params))
    params["ring"] = dict(params["ring"], tap_error_s=spacing_taps() if taps is None else list(taps))
    loop.build("loop_model")
    with ThreadPoolExecutor(PARALLEL) as pool:
        rows = list(pool.map(lambda item: run_case(params, corner, item), cases))
    return rows, worst(rows)


def worst(rows):
    product = [row["spur_dbc"] for row in rows if row["setting"] == PRODUCT]
    if not product:
        raise loop.ModelError("no case of the product's setting")
    return max(product)


# SAMPLER OFFSET

def sampler_offset_run(params, corner=None, offset_s=SAMPLER_OFFSET_S, length_s=DRIFT_LENGTH_S, taps=None):
    """A long run at K/M = 0.02 with the early/late sampler offset: the table's mean and spread (in
    1/1024 period) at every millisecond, and the spur over the last millisecond."""
    params = model_params.check(dict(params))
    params["pump"] = dict(params["pump"], sampler_offset_s=offset_s)
    params["ring"] = dict(params["ring"], tap_error_s=spacing_taps() if taps is None else list(taps))
    f_ref = params["f_ref_hz"]
    point = loop.preset(params, 15, k_of(0.02))
    result = loop.run(params, point, int(round(length_s * f_ref)), corner=corner, calibrate=True)
    per_ms = int(round(1e-3 * f_ref))
    marks = np.arange(per_ms - 1, len(result.t), per_ms)
    tail = result.phase_error()[-per_ms:]
    windows = spur.windowed_spurs(tail, f_ref, WINDOW_S)
    return {
        "offset_ps": offset_s * 1e12, "ms": (marks + 1) / per_ms,
        "mean": result.offsets[marks].mean(axis=1), "spread": np.ptp(result.offsets[marks], axis=1),
        "largest": np.abs(result.offsets[marks]).max(axis=1),
        "spur_dbc": max(windows)[0], "cpu_s": result.cpu,
    }


def table(rows):
    lines = [f"{'case':18} {'requantizer, offsets':21} {'N':>12} {'f_out MHz':>9} {'band':>4} {'T':>3} "
             f"{'windows':>9} {'spur dBc':>8} {'at kHz':>9} {'floor dBc':>9} {'rms ps':>6} {'cpu s':>6}"]
    for row in rows:
        lines.append(f"{row['case']:18} {row['setting']:21} {row['n']:12.7f} {row['f_out_mhz']:9.2f} {row['band']:4d} "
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
    drift = sampler_offset_run(params, args.corner, taps=taps)
    print(f"sampler offset {drift['offset_ps']:.0f} ps, K/M 0.02, table in 1/1024 period:")
    for ms, mean, spread, largest in zip(drift["ms"], drift["mean"], drift["spread"], drift["largest"]):
        print(f"  {ms:3.0f} ms  mean {mean:7.3f}  spread {spread:6.2f}  largest {largest:6.2f}")
    print(f"  spur over the last ms {drift['spur_dbc']:.1f} dBc, cpu {drift['cpu_s']:.1f} s")
    print(f"cpu_s = {loop.cpu_seconds() - before:.1f}")
    print(f"frac_spur_dbc = {worst:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
