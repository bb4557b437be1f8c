import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import ringosc, waves  # noqa: E402
from benches.ringosc import BANDS, V_MID, OscError  # noqa: E402

V_LOW = 0.5
V_HIGH = 1.2
TARGET_HZ = 800e6
PROBE_BAND = 7
KVCO_STEP = 0.01


def step(label, function, *args, **options):
    corner = os.environ.get("SIGNOFF_CORNER", "")
    waves.progress(f"osc {corner}: {label} started")
    before = waves.child_cpu_seconds()
    result = function(*args, **options)
    waves.progress(f"osc {corner}: {label} finished, {waves.child_cpu_seconds() - before:.1f} s CPU")
    return result


def probe_scale(folder, header, netlist):
    # The corner's speed near V_mid sizes the runs at the top of the window.
    guess = ringosc.guess_frequency(PROBE_BAND, V_MID)
    probe = step(f"band {PROBE_BAND} at {V_MID} V", ringosc.measure, folder, header, netlist, PROBE_BAND, V_MID, guess,
                 periods=12, headroom=1.4)
    return probe["freq_hz"], probe["freq_hz"] / guess


def band_table(folder, header, netlist, scale):
    bands = list(range(BANDS))
    high = step(f"{BANDS} bands at {V_HIGH} V", ringosc.sweep, folder, header, netlist, V_HIGH, bands, periods=3,
                guesses=[scale * ringosc.guess_frequency(band, V_HIGH) for band in bands])
    # Speed at the bottom of the window does not follow the corner's speed near V_mid, so it gets its own probe.
    guess = ringosc.guess_frequency(PROBE_BAND, V_LOW)
    slow = step(f"band {PROBE_BAND} at {V_LOW} V", ringosc.measure, folder, header, netlist, PROBE_BAND, V_LOW, guess,
                periods=2, headroom=1.5)["freq_hz"]
    low = step(f"{BANDS} bands at {V_LOW} V", ringosc.sweep, folder, header, netlist, V_LOW, bands, periods=2, skip=1,
               guesses=[slow / guess * ringosc.guess_frequency(band, V_LOW) for band in bands])
    return [low[band] for band in bands], [high[band] for band in bands]


def middle_row(folder, header, netlist, scale):
    # For the tuning curves only: no figure reads this row.
    bands = list(range(BANDS))
    middle = step(f"{BANDS} bands at {V_MID} V", ringosc.sweep, folder, header, netlist, V_MID, bands, periods=3,
                  guesses=[scale * ringosc.guess_frequency(band, V_MID) for band in bands])
    return [middle[band] for band in bands]


def kvco_at_target(folder, header, netlist, probe, f_low, f_high):
    # Bands are scaled from the probe by the geometric mean of their ratios at both ends of the window.
    ratio = [math.sqrt(f_low[band] / f_low[PROBE_BAND] * f_high[band] / f_high[PROBE_BAND]) for band in range(BANDS)]
    estimate = [probe * value for value in ratio]
    band = min(range(BANDS), key=lambda b: abs(estimate[b] - TARGET_HZ))
    below = step(f"band {band} at {V_MID - KVCO_STEP:.2f} V", ringosc.measure, folder, header, netlist, band,
                 V_MID - KVCO_STEP, estimate[band], periods=12)
    above = step(f"band {band} at {V_MID + KVCO_STEP:.2f} V", ringosc.measure, folder, header, netlist, band,
                 V_MID + KVCO_STEP, estimate[band], periods=12)
    kvco = (above["freq_hz"] - below["freq_hz"]) / (above["vctrl"] - below["vctrl"])
    return band, kvco, (below["freq_hz"] + above["freq_hz"]) / 2


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    probe, scale = probe_scale(folder, header, netlist)
    f_low, f_high = band_table(folder, header, netlist, scale)
    band, kvco, f_mid = kvco_at_target(folder, header, netlist, probe, f_low, f_high)
    f_middle = middle_row(folder, header, netlist, scale)

    # BAND TABLE
    with open(folder / "bands.csv", "w") as handle:
        handle.write("band,vctrl_v,freq_mhz\n")
        for vctrl, row in ((V_LOW, f_low), (V_MID, f_middle), (V_HIGH, f_high)):
            for index in range(BANDS):
                handle.write(f"{index},{vctrl:.3f},{row[index] / 1e6:.3f}\n")

    # FIGURES
    print(f"fmin_mhz = {min(f_low) / 1e6:.3f}")
    print(f"fmax_mhz = {max(f_high) / 1e6:.3f}")
    print(f"overlap_pct = {ringosc.overlap_pct(f_low, f_high):.2f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"kvco_band = {band}")
    print(f"f_vmid_mhz = {f_mid / 1e6:.2f}")
    print(f"cpu_s = {waves.child_cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (OscError, OSError, KeyError, ValueError) as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
