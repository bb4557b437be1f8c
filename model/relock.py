import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

from model import loop, params as model_params

M = loop.M
CTRL, NINT, FRAC_LOW, FRAC_HIGH = 0, 1, 2, 3
ENABLE, CALIBRATE, AUTO_RECAL, COMMIT = 1, 2, 4, 16
START_WORD = (10, 0.5)                 # N = 10.5
RELOCK_WORD = (15, 0.7)                # N = 15.7
RELOCK_CYCLE = 4000                    # the rate change, after the cold start has locked
CYCLES = 8000


def word_writes(cycle, nint, fraction):
    """Register writes that commit N = nint + fraction and start a calibration, one a cycle."""
    k_word = int(round(fraction * M))
    return [(cycle, NINT, nint), (cycle + 1, FRAC_LOW, k_word & 0xFFFF), (cycle + 2, FRAC_HIGH, k_word >> 16),
            (cycle + 3, CTRL, ENABLE | CALIBRATE | AUTO_RECAL | COMMIT)], k_word


def lock_after(lock, start):
    """First cycle at or after start where lock is set and stays set to the end."""
    lock = np.asarray(lock) > 0.5
    if not lock[-1]:
        return None
    unset = np.nonzero(~lock)[0]
    unset = unset[unset >= start]
    return start if len(unset) == 0 else int(unset[-1]) + 1


def cold_start_and_relock(params, corner=None, folder=None):
    """Cold start at N = 10.5 through bias wait, band search and trim to lock, then a commit of N = 15.7
    with a new calibration. Returns the lock times after each commit, in us, and the run."""
    f_ref = params["f_ref_hz"]
    first, _ = word_writes(2, *START_WORD)
    second, k_word = word_writes(RELOCK_CYCLE, *RELOCK_WORD)
    own = folder is None
    folder = Path(tempfile.mkdtemp(prefix="relock_")) if own else Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    writes = folder / "writes.txt"
    writes.write_text("".join(f"{c} {a} {d}\n" for c, a, d in first + second))
    point = {"nint": RELOCK_WORD[0], "k": k_word, "band": 0, "trim": 1,
             "vctrl": params["filter"]["v_mid_v"]}
    result = loop.run(params, point, CYCLES, corner=corner, whole=True, writes=writes, folder=folder)
    start_commit, relock_commit = first[-1][0], second[-1][0]
    cold = lock_after(result.lock[:relock_commit], start_commit) if result.lock[relock_commit - 1] else None
    relock = lock_after(result.lock, relock_commit + 1)
    return {
        "cold_start_us": None if cold is None else (cold - start_commit) / f_ref * 1e6,
        "relock_us": None if relock is None else (relock - relock_commit) / f_ref * 1e6,
        "run": result,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cold start and relock of the loop model with the whole logic")
    parser.add_argument("params", type=Path)
    parser.add_argument("--corner")
    args = parser.parse_args(argv)
    params = model_params.load(args.params)
    outcome = cold_start_and_relock(params, args.corner)
    run = outcome["run"]
    print(f"cpu_s = {run.cpu:.1f}")
    for key in ("cold_start_us", "relock_us"):
        value = outcome[key]
        print(f"{key} = {'no lock' if value is None else f'{value:.2f}'}")
    if outcome["relock_us"] is None:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
