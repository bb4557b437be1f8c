import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import ringosc, ringspacing, waves  # noqa: E402
from benches.ringosc import OscError  # noqa: E402
from benches.waves import WaveError  # noqa: E402

TARGET_HZ = 800e6
STEPS_PER_PERIOD = 200
PERIODS = 8
SEARCH_PERIODS = 10


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # LOCK POINT
    point = ringosc.find_operating_point(folder, header, netlist, TARGET_HZ, gains=False, periods=SEARCH_PERIODS)

    # SPACING RUN
    # Same devices in the same order as the search runs, so a mismatch sample draws the same values.
    freq = point["freq_hz"]
    settle = max(ringosc.SETTLE_S, 4 / freq)
    stop = settle + (PERIODS + 1.5) / freq
    text = ringosc.deck(header, netlist, [(point["band"], point["vctrl"], 0.0)], stop,
                        1 / (STEPS_PER_PERIOD * freq), "spacing.dat",
                        probes=[f"v({node}{k})" for node in ("p", "tap") for k in range(ringspacing.PHASES)])
    ringosc.run_ngspice(folder, "spacing", text)
    wave = waves.read_wrdata(str(folder / "spacing.dat"))
    time = waves.column(wave, "time")
    level = ringosc.supply_voltage(header) / 2
    lanes = [waves.column(wave, f"v(lane{k})") for k in range(ringspacing.PHASES)]
    rising = [waves.rising_edges(time, lane, level) for lane in lanes]
    falling = [waves.falling_edges(time, lane, level) for lane in lanes]

    delays, period = ringspacing.phase_delays(rising, settle)
    spacing = ringspacing.spacing_errors(delays, period)
    taps = ringspacing.tap_errors(delays, period)
    fall_delays, fall_period = ringspacing.phase_delays(falling, settle)
    fall_spacing = ringspacing.spacing_errors(fall_delays, fall_period)

    # Taps, which the retimer takes
    tap_edges = [waves.rising_edges(time, waves.column(wave, f"v(tap{k})"), level) for k in range(ringspacing.PHASES)]
    tap_delays, tap_period = ringspacing.phase_delays(tap_edges, settle)
    tap_spacing = ringspacing.spacing_errors(tap_delays, tap_period)

    # Duty cycle of the lanes and power of the buffers over whole lane-0 periods
    duty = [ringspacing.duty_cycle(up, down, settle) for up, down in zip(rising, falling)]
    window = (time >= rising[0][rising[0] >= settle][0]) & (time <= rising[0][-1])
    buffer_power = ringosc.supply_voltage(header) * ringosc.mean_over(time[window], waves.column(wave, "i(vbuf)")[window])

    # Ring nodes, each pair crossing its complement, to split the error between ring and buffers
    nodes = [waves.column(wave, f"v(p{k})") for k in range(ringspacing.PHASES)]
    crossings = [waves.rising_edges(time, nodes[k] - nodes[(k + 4) % 8], 0.0) for k in range(ringspacing.PHASES)]
    ring_delays, ring_period = ringspacing.phase_delays(crossings, settle)
    ring_spacing = ringspacing.spacing_errors(ring_delays, ring_period)

    # FIGURES
    print(f"spacing_err_ps = {1e12 * ringspacing.worst(spacing):.3f}")
    for k, error in enumerate(taps):
        print(f"tap_err_ps_{k} = {1e12 * error:.3f}")
    for k, error in enumerate(spacing):
        print(f"spacing_ps_{k} = {1e12 * error:.3f}")
    print(f"spacing_err_fall_ps = {1e12 * ringspacing.worst(fall_spacing):.3f}")
    print(f"tap_spacing_err_ps = {1e12 * ringspacing.worst(tap_spacing):.3f}")
    for k, error in enumerate(tap_spacing):
        print(f"tap_spacing_ps_{k} = {1e12 * error:.3f}")
    print(f"ring_spacing_err_ps = {1e12 * ringspacing.worst(ring_spacing):.3f}")
    for k, error in enumerate(ringspacing.tap_errors(ring_delays, ring_period)):
        print(f"ring_tap_err_ps_{k} = {1e12 * error:.3f}")
    for k, error in enumerate(ring_spacing):
        print(f"ring_spacing_ps_{k} = {1e12 * error:.3f}")
    print(f"duty_min_pct = {100 * min(duty):.2f}")
    print(f"duty_max_pct = {100 * max(duty):.2f}")
    print(f"buffer_power_mw = {1e3 * buffer_power:.4f}")
    print(f"freq_mhz = {1e-6 / period:.3f}")
    print(f"search_freq_mhz = {freq / 1e6:.3f}")
    print(f"band = {point['band']}")
    print(f"vctrl_v = {point['vctrl']:.5f}")
    print(f"cpu_s = {waves.child_cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (OscError, WaveError, OSError, KeyError, ValueError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
