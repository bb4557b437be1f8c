import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import ringosc, ripplemeas, waves  # noqa: E402
from benches.ringosc import BANDS, OscError  # noqa: E402
from benches.waves import WaveError  # noqa: E402

TARGET_HZ = 800e6
V_TOP = 1.2
RIPPLE_V = 0.02
RIPPLE_HZ = 5e6
SOURCE_OHM = 0.2                 # package and supply grid
FIT_PERIODS = 1
SETTLE_S = 50e-9                 # ring start-up and the turn-on of the ripple in the bias filter
STEPS_PER_PERIOD = 50
SEARCH_PERIODS = 10


def supply_lines():
    return [
        f"vsup vsrc 0 dc {{vdd}} sin({{vdd}} {RIPPLE_V:g} {RIPPLE_HZ:g} 0)",
        f"rsup vsrc vdd {SOURCE_OHM:g}",
    ]


def ripple_run(folder, header, netlist, name, band, vctrl, f_expected, headroom):
    stop = SETTLE_S + FIT_PERIODS / RIPPLE_HZ + 5e-9
    tmax = ringosc.largest_step(headroom * f_expected, STEPS_PER_PERIOD)
    text = ringosc.deck(header, netlist, [(band, vctrl, 0.0)], stop, tmax, f"{name}.dat",
                        supply=supply_lines(), probes=["v(vdd)", "v(p0)"])
    ringosc.run_ngspice(folder, name, text)
    wave = waves.read_wrdata(str(Path(folder) / f"{name}.dat"))
    time = waves.column(wave, "time")
    vdd = waves.column(wave, "v(vdd)")
    vreg = waves.column(wave, "v(vreg)")
    window = time >= SETTLE_S

    # Edges at the lane output and at the ring node it comes from
    level = ringosc.supply_voltage(header) / 2
    lane = waves.rising_edges(time, waves.column(wave, "v(lane0)"), level)
    ring = waves.rising_edges(time, waves.column(wave, "v(p0)"), float(vreg[window].mean()) / 2)

    deviation, mean = ripplemeas.frequency_deviation(lane, RIPPLE_HZ, SETTLE_S)
    ring_deviation, ring_mean = ripplemeas.frequency_deviation(ring, RIPPLE_HZ, SETTLE_S)
    if abs(ring_mean - mean) > 1e-3 * mean:
        raise WaveError(f"ring node at {ring_mean / 1e6:.2f} MHz but lane 0 at {mean / 1e6:.2f} MHz")
    rejection, supply_amplitude, vreg_amplitude = ripplemeas.rejection_db(time, vdd, vreg, RIPPLE_HZ, SETTLE_S, mean)
    return {
        "deviation_hz": deviation,
        "ring_deviation_hz": ring_deviation,
        "freq_hz": mean,
        "rejection_db": rejection,
        "supply_v": supply_amplitude,
        "vreg_v": vreg_amplitude,
        "vreg_mean": float(vreg[window].mean()),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # LOCK POINT
    point = ringosc.find_operating_point(folder, header, netlist, TARGET_HZ, periods=SEARCH_PERIODS)
    lock = ripple_run(folder, header, netlist, "ripple_lock", point["band"], point["vctrl"], point["freq_hz"], 1.1)

    # WINDOW TOP
    # Every band runs above the lock point at the top of the window, so the slowest band is the nearest.
    scale = point["freq_hz"] / ringosc.guess_frequency(point["band"], point["vctrl"])
    top_guess = scale * ringosc.guess_frequency(BANDS - 1, V_TOP)
    top = ripple_run(folder, header, netlist, "ripple_top", BANDS - 1, V_TOP, top_guess, 1.3)
    if top["freq_hz"] > 1.3 * top_guess:
        raise WaveError(f"window top runs at {top['freq_hz'] / 1e6:.0f} MHz, beyond the run's step size")

    # FIGURES
    predicted = point["kreg_hz_per_v"] * lock["vreg_v"]
    print(f"dev_pct = {100 * lock['deviation_hz'] / TARGET_HZ:.4f}")
    print(f"dev_mhz = {lock['deviation_hz'] / 1e6:.4f}")
    print(f"ring_dev_pct = {100 * lock['ring_deviation_hz'] / TARGET_HZ:.4f}")
    print(f"predicted_ring_dev_pct = {100 * predicted / TARGET_HZ:.4f}")
    print(f"rejection_db = {lock['rejection_db']:.2f}")
    print(f"vdd_ripple_mv = {1e3 * lock['supply_v']:.3f}")
    print(f"vreg_ripple_mv = {1e3 * lock['vreg_v']:.4f}")
    print(f"f_lock_mhz = {lock['freq_hz'] / 1e6:.2f}")
    print(f"band = {point['band']}")
    print(f"vctrl_v = {point['vctrl']:.4f}")
    print(f"kreg_mhz_per_v = {point['kreg_hz_per_v'] / 1e6:.1f}")
    print(f"dev_pct_top = {100 * top['deviation_hz'] / top['freq_hz']:.4f}")
    print(f"dev_mhz_top = {top['deviation_hz'] / 1e6:.4f}")
    print(f"ring_dev_pct_top = {100 * top['ring_deviation_hz'] / top['freq_hz']:.4f}")
    print(f"rejection_db_top = {top['rejection_db']:.2f}")
    print(f"vreg_top_v = {top['vreg_mean']:.4f}")
    print(f"f_top_mhz = {top['freq_hz'] / 1e6:.2f}")
    print(f"cpu_s = {waves.child_cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (OscError, WaveError, OSError, KeyError, ValueError) as error:
        print(f"ripple bench failed: {error}", file=sys.stderr)
        sys.exit(1)
