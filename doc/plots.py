import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import waves  # noqa: E402

HERE = Path(__file__).resolve().parent
F_REF = 50e6
OUTPUT_RANGE_MHZ = (500, 800)


def lock_transient(folder, output):
    wave = waves.read_wrdata(folder / "settle.dat")
    time = wave["time"]
    vdd = float(np.max(wave["v(refb)"]))
    ref = waves.rising_edges(time, wave["v(refb)"], vdd / 2)
    feedback = waves.rising_edges(time, wave["v(fb)"], vdd / 2)
    ref_times, error = waves.pair_errors(ref, feedback, 1 / F_REF)
    mean = waves.moving_mean(error, 16)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(ref_times * 1e6, error * 1e12, ".", markersize=2, label="each cycle")
    top.plot(ref_times[15:] * 1e6, mean * 1e12, label="16-cycle mean")
    top.set_ylabel("PFD error (ps)")
    top.set_ylim(-500, 3000)
    top.legend(loc="upper right")
    bottom.plot(time * 1e6, wave["v(vctrl)"], linewidth=0.6)
    bottom.set_ylabel("V_ctrl (V)")
    bottom.set_xlabel("time (us)")
    corner = folder.name
    figure.suptitle(f"Settling run at {corner} (schematic, behavioural oscillator)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def conditions(folder):
    """Supply and temperature of a run, from the header that signoff wrote for it."""
    text = (folder / "header.spice").read_text()
    vdd = re.findall(r"(?im)^\s*\.param\s+vdd\s*=\s*(\S+)", text)
    temp = re.findall(r"(?im)^\s*\.temp\s+(\S+)", text)
    if not vdd or not temp:
        raise waves.WaveError(f"{folder / 'header.spice'} sets no vdd or temperature")
    return f"{float(vdd[-1]):g} V, {float(temp[-1]):g} C"


def tuning_curves(folders, output):
    figure, axes = plt.subplots(1, len(folders), figsize=(2.6 * len(folders), 3.4), sharey=True, squeeze=False)
    colours = plt.get_cmap("viridis")
    for panel, folder in zip(axes[0], folders):
        table = waves.read_table(folder / "bands.csv", ["band", "vctrl_v", "freq_mhz"])
        bands = sorted(set(table["band"].astype(int)))
        panel.axhspan(*OUTPUT_RANGE_MHZ, color="0.9", zorder=0)
        for band in bands:
            rows = table["band"] == band
            order = np.argsort(table["vctrl_v"][rows])
            panel.plot(table["vctrl_v"][rows][order], table["freq_mhz"][rows][order], ".-", linewidth=0.8,
                       markersize=3, color=colours(band / max(bands)), label=f"band {band}")
        panel.set_yscale("log")
        panel.set_title(f"{folder.name} ({conditions(folder)})", fontsize=9)
        panel.set_xlabel("V_ctrl (V)")
        panel.grid(True, which="both", linewidth=0.3)
    axes[0][0].set_ylabel("frequency (MHz)")
    handles, labels = axes[0][-1].get_legend_handles_labels()
    keep = [0, len(handles) - 1]
    axes[0][-1].legend([handles[k] for k in keep], [labels[k] for k in keep], loc="lower right", fontsize=7)
    figure.suptitle("Ring tuning curves, every band (osc bench, schematic); grey is the 500 to 800 MHz range",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    plots = parser.add_subparsers(dest="plot", required=True)
    lock = plots.add_parser("lock", help="lock transient from a loop bench run folder")
    lock.add_argument("folder", type=Path, help="for example build/signoff/sim-loop-tt/spec/loop/tt")
    lock.add_argument("--out", type=Path, default=HERE / "lock_transient.png")
    tuning = plots.add_parser("tuning", help="tuning curves from osc bench run folders, one a corner")
    tuning.add_argument("folders", type=Path, nargs="+", help="for example build/signoff/sim-osc-tt/spec/osc/tt")
    tuning.add_argument("--out", type=Path, default=HERE / "tuning_curves.png")
    args = parser.parse_args()

    args.out.parent.mkdir(parents=True, exist_ok=True)
    if args.plot == "lock":
        lock_transient(args.folder, args.out)
    else:
        tuning_curves(args.folders, args.out)
    print(f"plot: {args.out}")


if __name__ == "__main__":
    waves.main_guard(main)
