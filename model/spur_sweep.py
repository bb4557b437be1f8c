import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import loop, mash, params as model_params, spur

M = loop.M
K_CAL = 474270                          # calibration word of the fraction path, K/M 0.4523
SETTLE_S = 100e-6
LENGTH_S = 2e-3
WINDOW_S = 100e-6
SPACING_LIMIT_S = 8e-12                 # phase_spacing row
PARALLEL = 2
SAMPLER_OFFSET_S = 20e-12
LEARN_LIMIT = 1.5                       # 1/1024 period
LEARN_CASE = "K 1"
FROZEN_NINT = 15
FROZEN_FRACTIONS = [step / 100 for step in range(1, 100)]
FROZEN_SETTLE_S = 50e-6
FROZEN_LENGTH_S = 200e-6
FROZEN_LIMIT_DBC = -40
MISSED = 2                              # exit status: the runs finished, a figure is missing


class SweepError(RuntimeError):
    pass


def k_of(fraction):
    return int(round(fraction * M))


# CASES
# The product's cases run the whole logic from a cold start, so the table is
# learnt as the product learns it. The other settings run the fraction path
# from a preset and are printed beside it without entering the figure.
PRODUCT = "product, cold start"
WITHOUT_TABLE = "second, no table"
FIRST_ORDER = "first, table"
SETTINGS = {WITHOUT_TABLE: {"first_order": False, "calibrate": False, "freeze": True},
            FIRST_ORDER: {"first_order": True, "calibrate": True}}
HAS_FIRST_ORDER = any(path.name == "requantizer_first.sv" for path in loop.RTL)


def case(name, nint, k_word, window=WINDOW_S, after=None, setting=PRODUCT):
    return {"name": name, "nint": nint, "k": k_word, "window": window, "after": after, "setting": setting}


FRACTIONS = [("K/M 0.98", 15, k_of(0.98), WINDOW_S), ("K/M 0.02", 15, k_of(0.02), WINDOW_S),
             ("K/M 0.999", 15, k_of(0.999), 1e-3), ("K/M 0.001", 12, k_of(0.001), 1e-3),
             ("K/M 0.0001", 12, k_of(0.0001), 2e-3), ("K/M 0.1", 15, k_of(0.1), WINDOW_S),
             ("K/M 1/6", 15, k_of(1 / 6), WINDOW_S), ("K/M 0.5", 15, k_of(0.5), WINDOW_S)]
SLOW_RAMPS = [("N 12.5", 12, k_of(0.5)), ("N 12.125", 12, k_of(0.125)), ("K 1", 15, 1),
              ("K/M 0.375, K 393215", 15, 393215)]
CASES = ([case(*fraction) for fraction in FRACTIONS]
         + [case(*ramp) for ramp in SLOW_RAMPS]
         + [case("N 16.0 from 15.9", 15, k_of(0.9), after=(16, 0))]
         + [case(*fraction, setting=WITHOUT_TABLE) for fraction in FRACTIONS if fraction[0] != "K/M 0.999"]
         + ([case(*ramp, setting=FIRST_ORDER) for ramp in SLOW_RAMPS] if HAS_FIRST_ORDER else []))


# TAP ERRORS

def spacing_taps(limit=SPACING_LIMIT_S):
    """Tap errors on a sine whose worst adjacent spacing error equals the limit; of all patterns
    that meet the limit it has the largest first harmonic."""
    amplitude = limit / (2 * np.sin(np.pi / 8))
    return [float(amplitude * np.sin(2 * np.pi * tap / 8)) for tap in range(8)]


def max_spacing_error(taps):
    taps = np.asarray(taps, dtype=float)
    return float(np.max(np.abs(np.roll(taps, -1) - taps)))


def sweep_taps(params):
    """The nominal tap errors of the corner plus the sine at the spacing limit."""
    return [float(nominal + sine) for nominal, sine in zip(params["ring"]["tap_error_s"], spacing_taps())]


def table_target(taps, frequency):
    """Entries that cancel the tap errors at a ring frequency, in 1/1024 period, mean removed."""
    taps = np.asarray(taps, dtype=float)
    if taps.shape != (8,) or not np.all(np.isfinite(taps)):
        raise SweepError("tap errors must be eight finite numbers")
    if not frequency > 0:
        raise SweepError("the ring frequency must be positive")
    return (taps - taps.mean()) * frequency * 1024


# LOCK AND LEARNING

def lock_start(lock, start, length):
    """First cycle at or after start with the lock flag set, which must leave length cycles of the
    run after it."""
    lock = np.asarray(lock, dtype=float)
    if lock.ndim != 1 or not np.all(np.isin(lock, (0, 1))):
        raise SweepError("the lock flag is not a column of 0 and 1")
    set_at = np.nonzero(lock[start:] > 0.5)[0]
    if len(set_at) == 0:
        raise SweepError(f"no lock after cycle {start}")
    first = start + int(set_at[0])
    if len(lock) - first < length:
        raise SweepError(f"lock at cycle {first} leaves {len(lock) - first} cycles, fewer than {length}")
    return first


def checked_table(offsets, target, cycle, span):
    """The table columns and their target as arrays, finite over span, with cycle inside the run."""
    offsets = np.asarray(offsets, dtype=float)
    target = np.asarray(target, dtype=float)
    if offsets.ndim != 2 or offsets.shape[1] != 8 or target.shape != (8,):
        raise SweepError("the table must have eight columns and its target eight entries")
    if not 0 <= cycle < len(offsets):
        raise SweepError(f"cycle {cycle} lies outside the run")
    if not np.all(np.isfinite(offsets[span])) or not np.all(np.isfinite(target)):
        raise SweepError("the table or its target is not finite")
    return offsets, target


def learning(offsets, target, end, f_ref, limit=LEARN_LIMIT):
    """The table against its target at cycle end (calibration over): the worst entry error, and the
    time from the first move of any entry to the cycle from which every entry stays within limit
    (None when the table is not within limit at end)."""
    offsets, target = checked_table(offsets, target, end, slice(None, end + 1))
    error = np.abs(offsets[:end + 1] - target).max(axis=1)
    moved = np.nonzero(np.any(offsets[:end + 1] != 0, axis=1))[0]
    if error[end] > limit or len(moved) == 0:
        return float(error[end]), None
    outside = np.nonzero(error > limit)[0]
    within = 0 if len(outside) == 0 else int(outside[-1]) + 1
    return float(error[end]), max(within - int(moved[0]), 0) / f_ref * 1e6


# RUNS

def cold_start_case(params, corner, item, taps):
    """The whole logic from reset: the word committed, enable, calibrate and auto_recal, and for a
    second word a commit alone once the bound on the cold start has passed. Windows run from the
    lock flag on."""
    f_ref = params["f_ref_hz"]
    bound = int(round(loop.COLD_START_S * f_ref))
    length = int(round(LENGTH_S * f_ref))
    settle = int(round(SETTLE_S * f_ref))
    writes = loop.cold_start(2, item["nint"], item["k"])
    enabled = writes[-1][0]
    final, cycles = (item["nint"], item["k"]), bound + length
    if item["after"] is not None:
        writes += loop.rate_change(bound, *item["after"], calibrate=False)
        final, cycles = item["after"], writes[-1][0] + settle + length
    point = {"nint": final[0], "k": final[1], "band": 0, "trim": 1, "vctrl": params["filter"]["v_mid_v"]}
    result = loop.run(params, point, cycles, corner=corner, whole=True, writes=writes)

    # Windows from the lock flag, after the second commit for a second word
    first_lock = lock_start(result.lock, enabled + 1, 1 if item["after"] else length)
    locked = first_lock if item["after"] is None else lock_start(result.lock, writes[-1][0] + settle, length)

    f_learn = (item["nint"] + K_CAL / M) * f_ref
    learn_err, learn_us = learning(result.offsets, table_target(taps, f_learn), first_lock, f_ref)
    phase = result.phase_error()[locked:]
    return result, phase, {"lock_us": (first_lock - enabled) / f_ref * 1e6, "learn_err_lsb": learn_err,
                           "learn_us": learn_us, "unlocked": int(np.sum(result.lock[locked:] < 0.5)),
                           "first_lock": first_lock}


def preset_case(params, corner, item):
    f_ref = params["f_ref_hz"]
    settle = int(round(SETTLE_S * f_ref))
    cycles = settle + int(round(LENGTH_S * f_ref))
    point = loop.preset(params, item["nint"], item["k"])
    result = loop.run(params, point, cycles, corner=corner, **SETTINGS[item["setting"]])
    return result, result.phase_error()[settle:], {}


def run_case(params, corner, item, taps):
    # A case that never locks is a result and stays in the table. A model that fails stops the sweep.
    try:
        if item["setting"] == PRODUCT:
            result, phase, extra = cold_start_case(params, corner, item, taps)
        else:
            result, phase, extra = preset_case(params, corner, item)
    except SweepError as error:
        return {"case": item["name"], "setting": item["setting"], "failed": str(error)}
    windows = spur.windowed_spurs(phase, params["f_ref_hz"], item["window"])
    level, frequency, floor = max(windows)
    total = result.total
    return {
        "case": item["name"], "setting": item["setting"], "failed": None, "n": total,
        "f_out_mhz": total * params["f_ref_hz"] / 1e6, "band": int(result.band[-1]), "trim": int(result.trim[-1]),
        "windows": len(windows), "window_us": item["window"] * 1e6, "spur_dbc": level,
        "spur_khz": frequency / 1e3, "floor_dbc": floor,
        "rms_ps": float(np.std(phase) / (total * params["f_ref_hz"]) * 1e12), "cpu_s": result.cpu,
        "levels": [w[0] for w in windows], **extra,
    }


def sweep(params, corner=None, cases=CASES):
    """The fraction sweep with the corner's pump mismatch and tap errors. The figure is the largest
    spur of the product's cases, and a product case that fails leaves no figure."""
    params = model_params.check(dict(params))
    taps = sweep_taps(params)
    params["ring"] = dict(params["ring"], tap_error_s=taps)
    loop.build("loop_model")
    loop.build("loop_model_whole")
    with ThreadPoolExecutor(PARALLEL) as pool:
        rows = list(pool.map(lambda item: run_case(params, corner, item, taps), cases))
    return rows


def worst(rows):
    product = [row for row in rows if row["setting"] == PRODUCT]
    if not product:
        raise SweepError("no case of the product's setting")
    failed = [row["case"] for row in product if row["failed"]]
    if failed:
        raise SweepError(f"product cases failed: {', '.join(failed)}")
    return max(row["spur_dbc"] for row in product)


def learn_row(rows, name=LEARN_CASE):
    """The case whose word holds the table after calibration, so that the table at lock is the table
    that calibration left."""
    found = [row for row in rows if row["case"] == name and row["setting"] == PRODUCT]
    if len(found) != 1 or found[0]["failed"]:
        raise SweepError(f"no finished product case {name}")
    return found[0]


# FROZEN TABLE

def held_table(offsets, entries, resolution=2.0 ** -10):
    """The model must hold the preset table through the run, or the run measured another table. A
    preset may be rounded to whole 1/1024 period."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 2 or offsets.shape[1] != 8 or len(offsets) == 0 or not np.all(np.isfinite(offsets)):
        raise SweepError("the table columns are garbled")
    off = float(np.abs(offsets - np.asarray(entries, dtype=float)).max())
    if off > 0.5 + resolution:
        raise SweepError(f"the model did not take the preset table (off by {off:.3f} of 1/1024 period)")
    moved = float(np.ptp(offsets, axis=0).max())
    if moved > resolution:
        raise SweepError(f"the frozen table moved by {moved:.3f} of 1/1024 period")


def frozen_entries(target, limit=mash.LEVEL_LIMIT):
    """The table that the product can hold for a target: entries beyond its range stop at its limit."""
    return np.clip(np.asarray(target, dtype=float), -limit, limit)


def frozen_pair(params, corner, fraction, taps):
    f_ref = params["f_ref_hz"]
    settle = int(round(FROZEN_SETTLE_S * f_ref))
    cycles = settle + int(round(FROZEN_LENGTH_S * f_ref))
    point = loop.preset(params, FROZEN_NINT, k_of(fraction))
    entries = frozen_entries(table_target(taps, (FROZEN_NINT + point["k"] / M) * f_ref))
    levels = {}
    for name, table in (("on", entries), ("off", None)):
        result = loop.run(params, point, cycles, corner=corner, table=table, freeze=True)
        held_table(result.offsets, np.zeros(8) if table is None else table)
        levels[name] = worst_window(result.phase_error(), f_ref, settle)
        levels[f"cpu_{name}"] = result.cpu
    return {"fraction": fraction, **levels}


def worst_window(phase, f_ref, settle):
    return max(spur.windowed_spurs(np.asarray(phase)[settle:], f_ref, WINDOW_S))[0]


def frozen_figures(rows):
    """The largest spur with the table, and the largest rise of the spur that the table gives over
    no table, both over the sweep."""
    if not rows:
        raise SweepError("no fraction in the frozen-table sweep")
    for row in rows:
        if not (np.isfinite(row["on"]) and np.isfinite(row["off"])):
            raise SweepError(f"K/M {row['fraction']}: spur is not finite")
    gain = max(rows, key=lambda row: row["on"] - row["off"])
    loudest = max(rows, key=lambda row: row["on"])
    return {"table_gain_db_max": gain["on"] - gain["off"], "table_gain_fraction": gain["fraction"],
            "table_spur_dbc_max": loudest["on"], "table_spur_fraction": loudest["fraction"]}


def frozen_sweep(params, corner=None, fractions=FROZEN_FRACTIONS):
    """Test of the table's effect: the true tap errors frozen in the table against no table, over
    K/M 0.01 to 0.99."""
    params = model_params.check(dict(params))
    taps = sweep_taps(params)
    params["ring"] = dict(params["ring"], tap_error_s=taps)
    loop.build("loop_model")
    # The first pair runs alone, so that a model that ignores the preset fails before the others start.
    rows = [frozen_pair(params, corner, fractions[0], taps)]
    with ThreadPoolExecutor(PARALLEL) as pool:
        rows += list(pool.map(lambda fraction: frozen_pair(params, corner, fraction, taps), fractions[1:]))
    return rows, frozen_figures(rows)


# SAMPLER OFFSET

OFFSET_CASE = case("K/M 0.02", 15, k_of(0.02))


def table_state(offsets, target, start):
    """The table at cycle start against its target (1/1024 period): the worst entry error, the
    mean and spread of the entries, and the largest move of any entry from start to the end."""
    offsets, target = checked_table(offsets, target, start, slice(start, None))
    entries = offsets[start]
    return {"error": float(np.abs(entries - target).max()), "mean": float(entries.mean()),
            "spread": float(np.ptp(entries)), "moved": float(np.abs(offsets[start:] - entries).max())}


def sampler_offset_run(params, corner=None, offset_s=SAMPLER_OFFSET_S):
    """The product with an early/late sampler offset: a cold start at K/M 0.02, whose table is learnt
    in the foreground at K_CAL with the offset present and then held at that word. The table at lock
    and after it, and the spur from lock on."""
    params = model_params.check(dict(params))
    params["pump"] = dict(params["pump"], sampler_offset_s=offset_s)
    taps = sweep_taps(params)
    params["ring"] = dict(params["ring"], tap_error_s=taps)
    result, phase, extra = cold_start_case(params, corner, OFFSET_CASE, taps)
    f_learn = (OFFSET_CASE["nint"] + K_CAL / M) * params["f_ref_hz"]
    state = table_state(result.offsets, table_target(taps, f_learn), extra["first_lock"])
    windows = spur.windowed_spurs(phase, params["f_ref_hz"], WINDOW_S)
    return {"offset_ps": offset_s * 1e12, "lock_us": extra["lock_us"], **state, "spur_dbc": max(windows)[0],
            "windows": len(windows), "unlocked": extra["unlocked"], "cpu_s": result.cpu}


# REPORT

def table(rows):
    lines = [f"{'case':18} {'setting':19} {'N':>12} {'f_out MHz':>9} {'band':>4} {'T':>3} {'windows':>9} "
             f"{'spur dBc':>8} {'at kHz':>9} {'floor dBc':>9} {'rms ps':>6} {'lock us':>7} {'table LSB':>9} "
             f"{'cpu s':>6}"]
    for row in rows:
        if row["failed"]:
            lines.append(f"{row['case']:18} {row['setting']:19} failed: {row['failed']}")
            continue
        lock = f"{row['lock_us']:7.1f}" if "lock_us" in row else f"{'':7}"
        learnt = f"{row['learn_err_lsb']:9.2f}" if "learn_err_lsb" in row else f"{'':9}"
        lines.append(f"{row['case']:18} {row['setting']:19} {row['n']:12.7f} {row['f_out_mhz']:9.2f} "
                     f"{row['band']:4d} {row['trim']:3d} {row['windows']:4d} x{row['window_us']:<4.0f}"
                     f"{row['spur_dbc']:7.1f} {row['spur_khz']:9.1f} {row['floor_dbc']:9.1f} "
                     f"{row['rms_ps']:6.1f} {lock} {learnt} {row['cpu_s']:6.1f}")
    return "\n".join(lines)


def report_sweep(params, corner):
    rows = sweep(params, corner)
    print(table(rows))
    print(f"tap errors (ps): {' '.join(f'{t * 1e12:.2f}' for t in sweep_taps(params))}")
    for row in rows:
        if row["setting"] == PRODUCT and not row["failed"] and row["unlocked"]:
            print(f"{row['case']}: lock low in {row['unlocked']} cycles after the windows began")
    offset = sampler_offset_run(params, corner)
    print(f"sampler offset {offset['offset_ps']:.0f} ps, K/M 0.02 from a cold start, table learnt at K_CAL and "
          f"held (1/1024 period): lock at {offset['lock_us']:.1f} us, worst entry {offset['error']:.2f} from its "
          f"tap error, mean {offset['mean']:.3f}, spread {offset['spread']:.2f}, moved {offset['moved']:.3f} "
          f"after lock, spur {offset['spur_dbc']:.1f} dBc over {offset['windows']} windows, lock low in "
          f"{offset['unlocked']} cycles, cpu {offset['cpu_s']:.1f} s")
    misses = []
    try:
        learnt = learn_row(rows)
        print(f"learn_err_lsb = {learnt['learn_err_lsb']:.3f}")
        if learnt["learn_us"] is None:
            print(f"table not within {LEARN_LIMIT} of 1/1024 period when calibration ended")
        else:
            print(f"learn_us = {learnt['learn_us']:.2f}")
    except SweepError as error:
        misses.append(str(error))
    try:
        print(f"frac_spur_dbc = {worst(rows):.2f}")
    except SweepError as error:
        misses.append(str(error))
    return misses


def report_frozen(params, corner):
    rows, figures = frozen_sweep(params, corner)
    print(f"{'K/M':>5} {'table dBc':>9} {'none dBc':>8} {'rise dB':>7}")
    for row in rows:
        print(f"{row['fraction']:5.2f} {row['on']:9.1f} {row['off']:8.1f} {row['on'] - row['off']:7.1f}")
    print(f"largest rise at K/M {figures['table_gain_fraction']:.2f}, "
          f"largest spur with the table at K/M {figures['table_spur_fraction']:.2f}")
    print(f"table_gain_db_max = {figures['table_gain_db_max']:.2f}")
    print(f"table_spur_dbc_max = {figures['table_spur_dbc_max']:.2f}")
    return []


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fractional spur sweep of the loop model")
    parser.add_argument("params", type=Path, help="the corner's parameter file (JSON)")
    parser.add_argument("--corner", help="supply corner, default the file's own")
    parser.add_argument("--frozen", action="store_true", help="the frozen-table sweep over K/M 0.01 to 0.99")
    args = parser.parse_args(argv)
    params = model_params.load(args.params)
    before = loop.cpu_seconds()
    try:
        misses = report_frozen(params, args.corner) if args.frozen else report_sweep(params, args.corner)
    except (SweepError, loop.ModelError, spur.SpurError) as error:
        print(f"cpu_s = {loop.cpu_seconds() - before:.1f}")
        print(f"spur sweep failed: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {loop.cpu_seconds() - before:.1f}")
    # Every run finished, but a case that did not lock leaves its figure out.
    for miss in misses:
        print(f"no figure: {miss}", file=sys.stderr)
    return MISSED if misses else 0


if __name__ == "__main__":
    sys.exit(main())
