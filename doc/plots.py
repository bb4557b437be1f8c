"""Plots for the datasheet, drawn from the waveforms of a loop bench run.

Usage: python3 doc/plots.py RUN_FOLDER
RUN_FOLDER is the loop bench's folder of one corner, for example
build/signoff/sim-loop-tt/spec/loop/tt. The PNG files written here are generated;
rerun this script after a loop bench run to renew them.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import loopmeas, waves  # noqa: E402

HERE = Path(__file__).resolve().parent
F_REF = 50e6


def lock_transient(folder):
    wave = waves.read_wrdata(str(folder / "settle.dat"))
    time = wave["time"]
    vdd = float(np.max(wave["v(refb)"]))
    ref = loopmeas.crossings(time, wave["v(refb)"], vdd / 2)
    feedback = loopmeas.crossings(time, wave["v(fb)"], vdd / 2)
    ref_times, error = loopmeas.pair_errors(ref, feedback, 1 / F_REF)
    mean = loopmeas.moving_mean(error, 16)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(ref_times * 1e6, error * 1e12, ".", markersize=2, label="each cycle")
    top.plot(ref_times[15:] * 1e6, mean * 1e12, label="16-cycle mean")
    top.set_ylabel("PFD error (ps)")
    top.set_ylim(-500, 3000)
    top.legend(loc="upper right")
    bottom.plot(time * 1e6, wave["v(vctrl)"], linewidth=0.6)
    bottom.set_ylabel("V_ctrl (V)")
    bottom.set_xlabel("time (us)")
    figure.suptitle("Settling run, typical corner (schematic, behavioural oscillator)", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "lock_transient.png", dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    lock_transient(Path(sys.argv[1]))
