import numpy as np

from benches.waves import WaveError

PHASES = 8


def phase_delays(lane_edges, start):
    """Delay of each lane's edge after lane 0's, averaged over the lane-0 periods after start, and the period.

    Each period's delays are taken as a share of that period before averaging, so that slow drift
    of the frequency does not leak into the spacing.
    """
    if len(lane_edges) != PHASES:
        raise WaveError(f"need the edges of {PHASES} lanes, got {len(lane_edges)}")
    lanes = [np.asarray(edges, dtype=float) for edges in lane_edges]
    if not all(edges.ndim == 1 and np.all(np.isfinite(edges)) for edges in lanes):
        raise WaveError("an edge time is not a number")
    reference = lanes[0][lanes[0] >= start]
    if reference.size < 3:
        raise WaveError(f"only {max(reference.size - 1, 0)} lane-0 periods after {start:.4g} s")
    if np.any(np.diff(reference) <= 0):
        raise WaveError("lane-0 edges do not advance")

    shares = np.zeros((reference.size - 1, PHASES))
    for index, (begin, end) in enumerate(zip(reference[:-1], reference[1:])):
        for lane in range(1, PHASES):
            inside = lanes[lane][(lanes[lane] >= begin) & (lanes[lane] < end)]
            if inside.size != 1:
                raise WaveError(f"lane {lane} has {inside.size} edges in lane-0 period {index}")
            shares[index, lane] = (inside[0] - begin) / (end - begin)
    period = (reference[-1] - reference[0]) / (reference.size - 1)
    return shares.mean(axis=0) * period, period


def spacing_errors(delays, period):
    """Spacing from each lane to the next (lane 7 to lane 0 of the next period) less an eighth of a period."""
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (PHASES,) or not np.all(np.isfinite(delays)) or not period > 0:
        raise WaveError("need eight finite delays and a positive period")
    return np.diff(np.append(delays, period)) - period / PHASES


def tap_errors(delays, period):
    """Each lane's delay less its share of the period, with the mean over the lanes removed."""
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (PHASES,) or not np.all(np.isfinite(delays)) or not period > 0:
        raise WaveError("need eight finite delays and a positive period")
    errors = delays - np.arange(PHASES) * period / PHASES
    return errors - errors.mean()


def duty_cycle(rising, falling, start):
    """Share of the period for which a lane is high, from its edges after start."""
    up = np.asarray(rising, dtype=float)
    down = np.asarray(falling, dtype=float)
    if up.ndim != 1 or down.ndim != 1 or not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise WaveError("an edge time is not a number")
    up = up[up >= start]
    if up.size < 3:
        raise WaveError(f"only {max(up.size - 1, 0)} periods after {start:.4g} s")
    if np.any(np.diff(up) <= 0):
        raise WaveError("rising edges do not advance")
    high = []
    for begin, end in zip(up[:-1], up[1:]):
        inside = down[(down > begin) & (down < end)]
        if inside.size != 1:
            raise WaveError(f"{inside.size} falling edges between rising edges at {begin:.4g} s")
        high.append((inside[0] - begin) / (end - begin))
    return float(np.mean(high))


def worst(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise WaveError("no errors to judge")
    return float(np.abs(errors).max())
