import math
import os
import sys

import numpy as np

WARMUP = 6           # cycles of benches/divider_words.sv that pass through every range
TOLERANCE = 1 / 32   # of a tap-0 period, a quarter of an eighth
COLUMNS = ["time", "v(out)", "v(fb)", "v(t0)"] + [f"v(n{i})" for i in range(5)] + [f"v(d{i})" for i in range(6)]


def read_table(path):
    with open(path) as handle:
        header = handle.readline().split()
        if header[:len(COLUMNS)] != COLUMNS:
            raise ValueError(f"{path}: columns {header} are not {COLUMNS}")
        rows = np.loadtxt(handle, ndmin=2)
    if rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise ValueError(f"{path}: no usable rows")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: values that are not numbers")
    return {name: rows[:, index] for index, name in enumerate(header)}


def rising_edges(time, value, threshold):
    below = value[:-1] < threshold
    above = value[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def word_at(data, prefix, width, instants, threshold):
    word = np.zeros(len(instants), dtype=int)
    for bit in range(width):
        level = np.interp(instants, data["time"], data[f"v({prefix}{bit})"])
        word += (level > threshold).astype(int) << bit
    return word


def analyse(data, vdd, warmup=WARMUP, coverage=True):
    threshold = vdd / 2
    time = data["time"]
    taps = rising_edges(time, data["v(t0)"], threshold)
    outs = rising_edges(time, data["v(out)"], threshold)
    fbs = rising_edges(time, data["v(fb)"], threshold)
    if len(taps) < 3 or len(outs) < warmup + 3:
        raise ValueError("too few edges to judge")
    period = float(np.median(np.diff(taps)))
    tolerance = TOLERANCE * period

    moduli = word_at(data, "n", 5, outs, threshold)
    offsets = word_at(data, "d", 6, outs, threshold)

    bad = 0
    checked = []
    fb_edge = {}
    for j in range(warmup, len(outs)):
        inside = fbs[(fbs >= outs[j]) & (fbs < (outs[j + 1] if j + 1 < len(outs) else math.inf))]
        if j + 1 < len(outs):
            if len(inside) != 1:
                bad += 1
            else:
                fb_edge[j] = inside[0]
        if j > warmup:
            length = outs[j] - outs[j - 1]
            if abs(length - moduli[j - 1] * period) > tolerance:
                bad += 1
            checked.append(int(moduli[j - 1]))

    spacing_error = 0.0
    latency = []
    phase_latency = {}
    for j in sorted(fb_edge):
        late = fb_edge[j] - outs[j] - offsets[j] * period / 8
        latency.append(late)
        phase_latency.setdefault(int(offsets[j]) % 8, []).append(late)
        if j - 1 in fb_edge:
            expected = (8 * moduli[j - 1] + offsets[j] - offsets[j - 1]) * period / 8
            error = fb_edge[j] - fb_edge[j - 1] - expected
            spacing_error = max(spacing_error, abs(error))
            if abs(error) > tolerance:
                bad += 1
    if not latency:
        raise ValueError("no retimed edge to judge")

    if coverage:
        missing = [m for m in range(7, 32) if checked.count(m) < 2]
        if missing:
            raise ValueError(f"moduli with fewer than two checked cycles: {missing}")
        pairs = sum(1 for j in range(warmup + 1, len(outs) - 1)
                    if {moduli[j - 1], moduli[j]} == {13, 20} and {offsets[j - 1], offsets[j]} == {4, 28})
        if pairs < 8:
            raise ValueError(f"modulator sequence too short: {pairs} steps between 13 and 20")

    means = [float(np.mean(values)) for values in phase_latency.values()]
    return {
        "bad_periods": bad,
        "latency_ns": max(latency) * 1e9,
        "latency_min_ns": min(latency) * 1e9,
        "tap_skew_ps": (max(means) - min(means)) * 1e12,
        "phases_seen": len(phase_latency),
        "spacing_err_ps": spacing_error * 1e12,
        "cycles_checked": len(checked),
        "tap_period_ns": period * 1e9,
    }


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
    coverage = "--partial" not in argv
    data = read_table(os.path.join(folder, "divider.dat"))
    if vdd is None:
        vdd = float(np.max(data["v(t0)"]))
    figures = analyse(data, vdd, coverage=coverage)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
