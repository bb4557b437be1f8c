import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import WaveError, column, main_guard, print_figure, read_wrdata, run_dir  # noqa: E402

OUTPUTS = ["i(vm_cp)", "i(vm_pfd)", "i(vm_lf)", "i(vm_reg)", "i(vm_buf)"]


def settle_time(time, current, ramp_end, tolerance=0.02, final_window=1e-6, least_current=1e-6):
    """Time after ramp_end from which current stays within tolerance of its final value."""
    if time[-1] - final_window <= ramp_end:
        raise WaveError("the run ends too soon after the ramp to find a final value")
    final = np.mean(current[time >= time[-1] - final_window])
    if abs(final) < least_current:
        raise WaveError(f"final current {final:.3g} A: the bias never started")
    outside = np.abs(current - final) > tolerance * abs(final)
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == len(time) - 1:
        raise WaveError("the current is still moving at the end of the run")
    return max(0.0, time[last + 1] - ramp_end)


def turn_on_voltage(time, current, supply, share=0.5):
    """Supply voltage at which current first reaches share of its final value."""
    final = np.mean(current[time >= time[-1] - 1e-6])
    reached = np.nonzero(current >= share * final)[0]
    if final <= 0 or len(reached) == 0:
        raise WaveError("the current never reaches half of its final value")
    return supply[reached[0]]


def start_time(waves, ramp_end, names=OUTPUTS):
    time = column(waves, "time")
    return max(settle_time(time, column(waves, name), ramp_end) for name in names)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ramp-end", type=float, default=20e-6)
    parser.add_argument("--file", default="bias_ramp.txt")
    args = parser.parse_args()
    waves = read_wrdata(os.path.join(run_dir(), args.file))
    print_figure("start_us", start_time(waves, args.ramp_end) * 1e6)
    time, supply = column(waves, "time"), column(waves, "v(vdd)")
    print_figure("turn_on_v", max(turn_on_voltage(time, column(waves, name), supply) for name in OUTPUTS))


if __name__ == "__main__":
    main_guard(main)
