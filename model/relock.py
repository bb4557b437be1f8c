import argparse
import sys
from pathlib import Path

import numpy as np

from model import loop, params as model_params

M = loop.M
START_WORD = (10, 0.5)                 # N = 10.5
RELOCK_WORD = (15, 0.7)                # N = 15.7
AFTER_S = 100e-6                       # run after the rate change


def k_of(fraction):
    return int(round(fraction * M))


def lock_after(lock, start):
    """First cycle at or after start where lock is set and stays set to the end."""
    lock = np.asarray(lock) > 0.5
    if not lock[-1]:
        return None
    unset = np.nonzero(~lock)[0]
    unset = unset[unset >= start]
    return start if len(unset) == 0 else int(unset[-1]) + 1


def cold_start_and_relock(params, corner=None, folder=None):
    """Cold start at N = 10.5 through bias wait, band search, trim and the table's learning to lock,
    then N = 15.7 committed with a recalibration. Returns the lock times after each commit, in us,
    and the run."""
    f_ref = params["f_ref_hz"]
    change = int(round(loop.COLD_START_S * f_ref))
    first = loop.cold_start(2, START_WORD[0], k_of(START_WORD[1]))
    second = loop.rate_change(change, RELOCK_WORD[0], k_of(RELOCK_WORD[1]))
    point = {"nint": RELOCK_WORD[0], "k": k_of(RELOCK_WORD[1]), "band": 0, "trim": 1,
             "vctrl": params["filter"]["v_mid_v"]}
    cycles = change + int(round(AFTER_S * f_ref))
    result = loop.run(params, point, cycles, corner=corner, whole=True, writes=first + second, folder=folder)
    start_commit, relock_commit = first[-1][0], second[-1][0]
    cold = lock_after(result.lock[:relock_commit], start_commit) if result.lock[relock_commit - 1] else None
    relock = lock_after(result.lock, relock_commit + 1)
    return {
        "cold_start_us": None if cold is None else (cold - start_commit) / f_ref * 1e6,
        "relock_us": None if relock is None else (relock - relock_commit) / f_ref * 1e6,
        "change": relock_commit,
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
    if outcome["cold_start_us"] is None or outcome["relock_us"] is None:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
