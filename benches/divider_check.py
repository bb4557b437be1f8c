import numpy as np

from benches import waves

TOLERANCE = 5e-12               # on every retimed edge
# The divider's own edge moves by a few picoseconds with the cells' state, which the retimer
# takes out, so its cycles are judged as whole periods, to a quarter of an eighth.
COUNT_TOLERANCE = 1 / 32
MODULUS_BITS = 5
OFFSET_BITS = 6
DIRECTIONS = {(2, 3), (3, 2), (2, 4), (4, 2), (3, 4), (4, 3)}


class CheckError(waves.WaveError):
    pass


def active_cells(modulus):
    """2/3 cells that count a cycle of this modulus."""
    if not 4 <= modulus <= 31:
        raise CheckError(f"modulus {modulus} outside 4..31")
    return 2 if modulus < 8 else 3 if modulus < 16 else 4


def tap_period(edges, expected):
    """Median tap-0 period, which must lie within 0.1% of the one the run was set for."""
    if len(edges) < 3:
        raise CheckError("tap 0 has fewer than three rising edges")
    period = float(np.median(np.diff(edges)))
    if abs(period / expected - 1) > 1e-3:
        raise CheckError(f"tap 0 period {period * 1e12:.1f} ps, the run was set for {expected * 1e12:.1f} ps")
    return period


def words_at(wave, stem, width, instants, threshold):
    word = np.zeros(len(instants), dtype=int)
    for bit in range(width):
        level = np.interp(instants, wave["time"], waves.column(wave, f"v({stem}{bit})"))
        word |= (level > threshold).astype(int) << bit
    return word


def word_delays(wave, names, edges, threshold):
    """Time from each divider edge to the first pin of the word that moves after it."""
    time = wave["time"]
    moves = []
    for name in names:
        signal = waves.column(wave, name)
        moves.append(waves.rising_edges(time, signal, threshold))
        moves.append(waves.falling_edges(time, signal, threshold))
    moves = np.sort(np.concatenate(moves))
    delays = np.full(len(edges), np.nan)
    for index, edge in enumerate(edges):
        end = edges[index + 1] if index + 1 < len(edges) else np.inf
        later = moves[(moves > edge) & (moves < end)]
        if later.size:
            delays[index] = later[0] - edge
    return delays


def check_run(wave, vdd, period, skip=2, retimed=True, start=0.0):
    """Period counts and retimed edges of one run, from the divider edge that follows the skipped ones.

    The word on the pins at divider edge j sets the cycle from edge j to edge j + 1 and moves
    the retimed copy of edge j, which must be the only retimed edge before edge j + 1.
    """
    threshold = vdd / 2
    time = wave["time"]
    taps = [waves.rising_edges(time, waves.column(wave, f"v(tap{k})"), threshold)
            for k in range(8 if retimed else 1)]
    period = tap_period(taps[0], period)
    division = waves.rising_edges(time, waves.column(wave, "v(div)"), threshold)
    division = division[division >= start]
    if len(division) < skip + 3:
        raise CheckError(f"{len(division)} divider edges, too few to judge")

    moduli = words_at(wave, "n", MODULUS_BITS, division, threshold)
    offsets = words_at(wave, "d", OFFSET_BITS, division, threshold) if retimed else None
    pins = [f"v(n{bit})" for bit in range(MODULUS_BITS)]
    if retimed:
        pins += [f"v(d{bit})" for bit in range(OFFSET_BITS)]
    delays = word_delays(wave, pins, division, threshold)

    bad = []
    cycles = []
    for j in range(skip, len(division) - 1):
        length = division[j + 1] - division[j]
        error = length - moduli[j] * period
        cycles.append((int(moduli[j]), float(error)))
        if abs(error) > COUNT_TOLERANCE * period:
            bad.append(("period", j, float(error)))

    result = {
        "period": period,
        "cycles": cycles,
        "moduli": moduli[skip:-1].tolist(),
        "word_delays": delays[skip:-1].tolist(),
        "bad": bad,
    }
    if not retimed:
        return result

    feedback = waves.rising_edges(time, waves.column(wave, "v(fb)"), threshold)
    retimed_edges = {}
    for j in range(skip, len(division) - 1):
        inside = feedback[(feedback >= division[j]) & (feedback < division[j + 1])]
        if len(inside) != 1:
            bad.append(("edges", j, len(inside)))
        else:
            retimed_edges[j] = float(inside[0])

    paths, latencies, used, judged = [], [], [], []
    for j, edge in sorted(retimed_edges.items()):
        offset = int(offsets[j])
        tap = taps[offset % 8]
        before = tap[tap < edge]
        if not before.size:
            raise CheckError(f"no edge of tap {offset % 8} before retimed edge {j}")
        paths.append(edge - before[-1])
        latencies.append(edge - division[j] - offset * period / 8)
        used.append(offset)
        judged.append(j)
        if j - 1 in retimed_edges:
            expected = (8 * moduli[j - 1] + offset - offsets[j - 1]) * period / 8
            error = edge - retimed_edges[j - 1] - expected
            if abs(error) > TOLERANCE:
                bad.append(("spacing", j, float(error)))

    result.update(paths=paths, latencies=latencies, judged=judged, offsets=used, pin_offsets=offsets[skip:-1].tolist(),
                  pairs=[(int(offsets[j - 1]), int(offsets[j]), delays[j - 1])
                         for j in range(skip + 1, len(division) - 1)])
    return result


def range_changes(moduli):
    """Changes in the number of active cells between consecutive cycles, as (before, after)."""
    cells = [active_cells(modulus) for modulus in moduli]
    return {(first, second) for first, second in zip(cells, cells[1:]) if first != second}


def spread(values):
    if not len(values):
        raise CheckError("nothing to take a spread of")
    return float(np.max(values) - np.min(values))


def latency_outliers(results):
    """Retimed edges of the runs at one frequency more than a quarter of an eighth from their median latency.

    This catches an edge on the wrong tap or in the wrong period where no edge next to it was
    retimed to judge its spacing, even when every edge of one run is off. Returns (run name,
    divider edge, deviation) for each.
    """
    latencies = np.concatenate([result["latencies"] for result in results.values()])
    if not latencies.size:
        return []
    usual = float(np.median(latencies))
    found = []
    for name, result in results.items():
        for j, latency in zip(result["judged"], result["latencies"]):
            if abs(latency - usual) > COUNT_TOLERANCE * result["period"]:
                found.append((name, j, latency - usual))
    return found
