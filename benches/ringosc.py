import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from benches import waves

V_MID = 0.85
R3_OHM = 2e3                     # filter output resistance into vref
PERIODS = 20                     # averaged after start-up
SETTLE_S = 12e-9                 # regulator settling after the ring is released
# The phase buffers' tail gate line (vb_buf) carries about 9 pF on the bias block's 10 uA diode.
# After a start from the operating point it settles with a time constant near 45 ns, and the
# ring speeds up with it (799.0 to 802.2 MHz at the ss preset). measure() reads the ring before
# that, so the settled rate comes from a longer run.
SETTLED_S = 300e-9
STEPS_PER_PERIOD = 50
# At ff the phase buffers' output edges take about 10 ps. A largest step near 20 ps or more lets
# the solver try to cross them in one step, where Newton needs about 13 iterations a step and a
# sixth of the steps are rejected: the 800 MHz deck at band 10 took 42 261 iterations (73 s) at a
# 22.4 ps step, 13 968 (18 s) at 18 ps and 14 867 (20 s, no step rejected) at 15 ps. Slow runs
# gain too: the 0.5 V sweep ran 21% faster at half its step, the 0.5 V band-7 run 28%. Runs whose
# step is already short lose: the 0.85 V sweep, at 14.9 ps, took 1.6 times as long at half. So at
# ff the step is a hundredth of the period, but no shorter than FF_STEP_S, and never longer than a
# fiftieth. At tt and ss the 800 MHz deck converges in about 5 iterations a step at 21 ps, and a
# shorter step only adds steps (1.7 times the time at half).
FF_STEPS_PER_PERIOD = 100
FF_STEP_S = 15e-12
EDGE_S = 100e-12                 # band and control steps
BANDS = 16
LANE_LOAD = (20.0, 20e-15)       # 200 um of met2, split either side of the resistance
TAP_WIRE = 18e-15                # 150 um to the retimer, as in the top cell
RING_WIRE = 6e-15                # ring to restorer, as in the top cell
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


# The readers and edge finders of waves raise the same error as the searches here.
OscError = waves.WaveError


# MEASUREMENT

def mean_frequency(edges, start, periods=PERIODS):
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= start]
    if edges.size < periods + 1:
        raise OscError(f"only {max(edges.size - 1, 0)} periods after {start:.3g} s, need {periods}")
    span = edges[-1] - edges[0]
    if span <= 0:
        raise OscError("edges do not advance")
    return (edges.size - 1) / span


def window_rate(edges, start, periods=PERIODS):
    """Mean rate over the first periods after start."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise OscError("edge times must be one row of numbers")
    edges = edges[edges >= start][:periods + 1]
    if edges.size < periods + 1:
        raise OscError(f"only {max(edges.size - 1, 0)} periods after {start:.3g} s, need {periods}")
    if np.any(np.diff(edges) <= 0):
        raise OscError("edges do not advance")
    return periods / (edges[-1] - edges[0])


def settled_ratio(edges, early, late, periods=PERIODS):
    """The ring's rate from late over its rate from early."""
    if not late > early:
        raise OscError("the settled window must follow the early one")
    return window_rate(edges, late, periods) / window_rate(edges, early, periods)


def mean_over(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2 or not time[-1] > time[0]:
        raise OscError("need a time span and one value at each time")
    if not np.all(np.isfinite(values)):
        raise OscError("a value is not a number")
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def period_edges(lane_edges, period):
    """Rising-edge times of every lane within one period that starts at a lane-0 edge."""
    if len(lane_edges) != 8:
        raise OscError("need the edges of eight lanes")
    lanes = [np.asarray(edges, dtype=float) for edges in lane_edges]
    for start in lanes[0][::-1]:
        times = [start]
        for edges in lanes[1:]:
            later = edges[(edges > start) & (edges < start + period)]
            if later.size != 1:
                break
            times.append(float(later[0]))
        else:
            return times
    raise OscError("no period in which every lane has exactly one rising edge")


def overlap_pct(f_low, f_high):
    """Least overlap of adjacent bands as a share of the faster band's span.

    Band b + 1 is the slower one, so the overlap of bands b and b + 1 is
    (f_high[b + 1] - f_low[b]) / (f_high[b] - f_low[b]).
    """
    low = np.asarray(f_low, dtype=float)
    high = np.asarray(f_high, dtype=float)
    if low.ndim != 1 or low.shape != high.shape or low.size < 2:
        raise OscError("need the low and high frequency of at least two bands")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise OscError("a band frequency is not a number")
    if np.any(low <= 0) or np.any(high <= low):
        raise OscError("every band needs 0 < f_low < f_high")
    shares = (high[1:] - low[:-1]) / (high[:-1] - low[:-1])
    return float(100 * shares.min())


def nearest_band(vctrl_for_target, centre=V_MID):
    """Band whose control voltage for the target lies nearest centre; ties go to the lower code."""
    best = None
    for band, vctrl in sorted(vctrl_for_target.items()):
        if vctrl is None or not math.isfinite(vctrl):
            continue
        if best is None or abs(vctrl - centre) < abs(vctrl_for_target[best] - centre):
            best = band
    if best is None:
        raise OscError("no band reaches the target")
    return best


# DECK

def supply_voltage(header):
    text = Path(header).read_text()
    found = re.findall(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, flags=re.MULTILINE | re.IGNORECASE)
    if found:
        return float(found[-1])
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    raise OscError(f"{header} sets no vdd")


def missing_kit_cells(netlist, names):
    text = Path(netlist).read_text().lower()
    wanted = [name for name in names if f".subckt {name}" not in text]
    if not wanted:
        return ""
    library = KIT_CELLS.read_text()
    blocks = []
    for name in wanted:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", library, flags=re.MULTILINE | re.DOTALL)
        if not match:
            raise OscError(f"kit has no {name}")
        blocks.append(match.group(0))
    return "\n".join(blocks) + "\n"


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value}" for time, value in points) + ")"


def steps(levels, starts, edge=EDGE_S):
    """Piecewise-linear source that holds levels[i] from starts[i], with real edges."""
    points = [(0.0, levels[0])]
    for level, previous, start in zip(levels[1:], levels, starts[1:]):
        if level != previous:
            points += [(start, previous), (start + edge, level)]
    return pwl(points)


def tap_load(k):
    """The divider's clock inverter (or its copy) and the retimer's own devices on tap k."""
    tap, inverted = f"tap{k}", f"tapb{k}"
    return [
        f"xtc{k} {tap} 0 0 vdd vdd tapc{k} sky130_fd_sc_hd__clkinv_4",
        f"xrip{k} {inverted} {tap} vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18",
        f"xrin{k} {inverted} {tap} 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88",
        f"xrdp{k} tapd{k} {inverted} vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98",
        f"xrdn{k} tapd{k} {inverted} 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78",
        f"xrgp{k} gateb{k} {tap} vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        f"xrgn{k} gateb{k} {tap} 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        f"xrep{k} enable{k} {tap} vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58",
        f"xren{k} enable{k} {tap} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42",
        f"crt{k} {tap} 0 4f",
    ]


def deck(header, netlist, segments, tstop, tmax, data, supply=("vsup vdd 0 {vdd}",), probes=()):
    """segments: (band, vctrl, start) in time order; the band and V_ctrl switch at each start."""
    bands = [band for band, _, _ in segments]
    starts = [start for _, _, start in segments]
    vctrl = [f"{value:.6f}" for _, value, _ in segments]
    vreg_guess = 1.2 * segments[0][1]
    lines = [
        "Ring oscillator with regulator and phase buffers",
        f'.include "{header}"',
        f'.include "{netlist}"',
        missing_kit_cells(netlist, ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__clkinv_4"]),
        "* SUPPLY AND CONTROL",
        *supply,
        f"vctl ctl 0 {steps(vctrl, starts)}",
        f"r3 ctl vref {R3_OHM:g}",
        "",
        "* BIAS AND REGULATOR",
        "xbias vdd 0 ib_cp ib_pfd ib_lf ib_reg vb_buf bias",
        "xmcp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xmpfd ib_pfd ib_pfd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xmlf ib_lf ib_lf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "cw_vref vref 0 12f",
        "xreg vdd 0 ib_reg vref vreg_out reg",
        "vprobe vreg_out vreg 0",
        "cw_vreg vreg 0 30f",
        "",
        "* RING",
    ]
    for bit in range(4):
        levels = ["{vdd}" if (band >> bit) & 1 else "0" for band in bands]
        if len(set(levels)) == 1:
            lines.append(f"vb{bit} bsrc{bit} 0 {levels[0]}")
        else:
            lines.append(f"vb{bit} bsrc{bit} 0 {steps(levels, starts)}")
        lines.append(f"rb{bit} bsrc{bit} b{bit} 1k")
    lines.append("xring vreg 0 p0 p1 p2 p3 p4 p5 p6 p7 b0 b1 b2 b3 ring")
    lines += [f"cw_p{k} p{k} 0 {RING_WIRE:g}" for k in range(8)]
    lines.append("")
    lines.append("* PHASE BUFFERS AND LOADS")
    lines.append("vbuf vdd vdd_buf 0")
    resistance, capacitance = LANE_LOAD
    for k in range(8):
        lines += [
            f"xbuf{k} vdd_buf 0 p{k} p{(k + 4) % 8} vb_buf lane{k} tap{k} phase_buf",
            f"cl{k}a lane{k} 0 {capacitance:g}",
            f"rl{k} lane{k} far{k} {resistance:g}",
            f"cl{k}b far{k} 0 {capacitance:g}",
            f"xla{k} far{k} 0 0 vdd vdd lanea{k} sky130_fd_sc_hd__inv_2",
            f"xlb{k} far{k} 0 0 vdd vdd laneb{k} sky130_fd_sc_hd__inv_2",
            f"ct{k} tap{k} 0 {TAP_WIRE:g}",
            *tap_load(k),
        ]
    # Start every run from the same half-flipped state: stage 1 pulled the wrong way, the rest settled.
    start = " ".join(f"v(p{k})={0 if k < 4 else vreg_guess:.4f}" for k in range(8))
    lines += [
        "",
        f".ic {start}",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran {tmax:.4g} {tstop:.4g} 0 {tmax:.4g}",
        f"wrdata {data} " + " ".join([f"v(lane{k})" for k in range(8)] + ["v(vreg)", "i(vprobe)", "i(vbuf)", *probes]),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name, text):
    # No wall-clock limit: the deck's stop time bounds the run, and the bench's own time limit
    # bounds the bench, so a loaded machine cannot fail a run that is merely slow.
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "aborted" in line.lower()]
    if done.returncode != 0 or bad:
        raise OscError(f"ngspice {name}: exit {done.returncode}; {bad[:3]}")


# RUNS

GUESS_VCTRL = (0.5, 0.7, 0.85, 1.0, 1.2)
GUESS_BAND0_HZ = (43e6, 480e6, 865e6, 1250e6, 1720e6)     # tt, phase buffers with the real tap load
GUESS_BAND_STEP = (0.057, 0.052, 0.048, 0.044, 0.040)
GUESS_PROCESS = {"ss": (1.6, 0.82, 0.78, 0.76, 0.75), "ff": (0.85, 1.33, 1.33, 1.33, 1.32)}


def guess_frequency(band, vctrl):
    """Rough frequency at the run's process, only to size a run; every figure comes from the simulation."""
    log_f = np.interp(vctrl, GUESS_VCTRL, np.log(GUESS_BAND0_HZ))
    scale = np.interp(vctrl, GUESS_VCTRL, GUESS_PROCESS.get(os.environ.get("SIGNOFF_PROCESS", "tt"), (1.0,) * 5))
    return float(scale * np.exp(log_f)) / (1 + np.interp(vctrl, GUESS_VCTRL, GUESS_BAND_STEP) * band)


def largest_step(f_high, steps=STEPS_PER_PERIOD):
    """The largest time step of a run whose fastest signal runs at f_high."""
    step = 1 / (steps * f_high)
    if os.environ.get("SIGNOFF_PROCESS") == "ff":
        step = min(step, max(1 / (FF_STEPS_PER_PERIOD * f_high), FF_STEP_S))
    return step


def simulate(folder, header, netlist, name, segments, stop, f_high):
    """Run one transient; segments are (band, vctrl, start, measure_from, end)."""
    tmax = largest_step(f_high)
    text = deck(header, netlist, [(band, vctrl, start) for band, vctrl, start, _, _ in segments], stop, tmax,
                f"{name}.dat")
    run_ngspice(folder, name, text)
    wave = waves.read_wrdata(Path(folder) / f"{name}.dat")
    vdd = supply_voltage(header)
    time = wave["time"]
    lanes = [waves.rising_edges(time, wave[f"v(lane{k})"], vdd / 2) for k in range(8)]
    results = []
    for band, vctrl, _, begin, end in segments:
        inside = lanes[0][(lanes[0] >= begin) & (lanes[0] <= end)]
        result = {"band": band, "vctrl": vctrl, "edges": inside}
        if inside.size >= 2:
            freq = (inside.size - 1) / (inside[-1] - inside[0])
            window = (time >= inside[0]) & (time <= inside[-1])
            span = time[window][-1] - time[window][0]
            result.update(
                freq_hz=freq,
                vreg=float(np.trapezoid(wave["v(vreg)"][window], time[window]) / span),
                ireg_a=float(np.trapezoid(wave["i(vprobe)"][window], time[window]) / span),
                coarse=1 / freq < STEPS_PER_PERIOD * tmax,
                lanes=[edges[(edges >= inside[0]) & (edges <= inside[-1] + 1 / freq)] for edges in lanes],
            )
        results.append(result)
    return results


def measure(folder, header, netlist, band, vctrl, f_guess=None, periods=PERIODS, headroom=1.15):
    if not 0 <= band < BANDS:
        raise OscError(f"band {band} outside 0..{BANDS - 1}")
    guess = f_guess or guess_frequency(band, vctrl)
    name = f"osc_b{band}_v{int(round(vctrl * 1e4))}"
    for _ in range(3):
        settle = max(SETTLE_S, 4 / guess)
        stop = settle + (periods + 2) / guess
        result = simulate(folder, header, netlist, name, [(band, vctrl, 0.0, settle, stop)], stop, headroom * guess)[0]
        edges = result["edges"]
        if edges.size < periods + 1 or result["coarse"]:
            if edges.size >= 3:
                guess = result["freq_hz"] * (0.9 if edges.size < periods + 1 else 1.0)
            else:
                guess = 0.4 * guess
            headroom = 1.15
            continue
        freq = mean_frequency(edges[-(periods + 1):], settle, periods)
        return {
            "band": band,
            "vctrl": vctrl,
            "freq_hz": freq,
            "vreg": result["vreg"],
            "ireg_a": result["ireg_a"],
            "edges_s": period_edges(result["lanes"], 1 / freq),
        }
    raise OscError(f"band {band} at {vctrl:.4f} V: no steady oscillation")


def settling(folder, header, netlist, band, vctrl, f_guess, periods=PERIODS):
    """The ring's settled rate over its rate in the window that measure() reads, from one run."""
    early = max(SETTLE_S, 4 / f_guess)
    stop = SETTLED_S + (periods + 2) / f_guess
    name = f"settled_b{band}_v{int(round(vctrl * 1e4))}"
    result = simulate(folder, header, netlist, name, [(band, vctrl, 0.0, early, stop)], stop, 1.15 * f_guess)[0]
    if result.get("coarse", True):
        raise OscError(f"band {band} at {vctrl:.4f} V: the settled run is too coarse or does not oscillate")
    return settled_ratio(result["edges"], early, SETTLED_S, periods)


def sweep(folder, header, netlist, vctrl, bands, periods=4, skip=1.5, guesses=None, headroom=1.15, retry=True,
          margin=0.9):
    """Frequency of several bands at one V_ctrl in one run, the band code switched between segments."""
    guesses = guesses or [guess_frequency(band, vctrl) for band in bands]
    segments, start = [], 0.0
    for band, guess in zip(bands, guesses):
        settle = max(SETTLE_S, 4 / guess) if start == 0 else skip / guess
        length = settle + (periods + 1) / (margin * guess)
        segments.append((band, vctrl, start, start + settle, start + length))
        start += length
    name = f"sweep_v{int(round(vctrl * 1e4))}_b{bands[0]}" + ("" if retry else "_again")
    results = simulate(folder, header, netlist, name, segments, start, headroom * max(guesses))
    found, missed = {}, []
    for result in results:
        edges = result["edges"]
        if edges.size >= periods + 1 and not result["coarse"]:
            last = edges[-(periods + 1):]
            found[result["band"]] = mean_frequency(last, last[0], periods)
        else:
            missed.append((result["band"], result.get("freq_hz")))
    if missed and retry:
        # Rerun the missed bands together, sized by what this run saw.
        ratios = [found[band] / guess for band, guess in zip(bands, guesses) if band in found]
        ratios = ratios or [freq / guesses[bands.index(band)] for band, freq in missed if freq]
        scale = float(np.median(ratios)) if ratios else 0.5
        again = [band for band, _ in missed]
        estimate = [freq or scale * guesses[bands.index(band)] for band, freq in missed]
        found.update(sweep(folder, header, netlist, vctrl, again, periods, skip, estimate, 1.3, False, 0.7))
    elif missed:
        for band, freq in missed:
            found[band] = measure(folder, header, netlist, band, vctrl, freq, periods)["freq_hz"]
    return found


def guess_vctrl(band, f_mid, target_hz):
    """V_ctrl at which the guessed curve of a band, scaled to its measured rate at V_mid, meets the target."""
    volts = np.linspace(GUESS_VCTRL[0], GUESS_VCTRL[-1], 701)
    curve = np.log([guess_frequency(band, vctrl) for vctrl in volts])
    curve += math.log(f_mid) - math.log(guess_frequency(band, V_MID))
    if np.any(np.diff(curve) <= 0):
        raise OscError("the guessed curve does not rise with V_ctrl")
    return float(np.interp(math.log(target_hz), curve, volts))


def first_slow_band(rate_at_mid, target_hz):
    """Lowest band code whose rate at V_mid is at or below the target, BANDS if none is.

    The guessed rates, scaled to the last band measured, pick each band to run, so a good guess
    needs one or two runs. After four guided runs the rest is a bisection.
    """
    guessed = np.array([guess_frequency(band, V_MID) for band in range(BANDS)])
    fast, slow, scale, tries = -1, BANDS, 1.0, 0
    while slow - fast > 1:
        if tries < 4:
            below = np.nonzero(scale * guessed <= target_hz)[0]
            band = int(below[0]) if below.size else BANDS - 1
            band = min(max(band, fast + 1), slow - 1)
        else:
            band = (fast + slow) // 2
        rate = rate_at_mid(band, scale * guessed[band])
        scale = rate / guessed[band]
        tries += 1
        if rate > target_hz:
            fast = band
        else:
            slow = band
    return slow


def find_operating_point(folder, header, netlist, target_hz, tol_v=0.002, gains=True, periods=PERIODS):
    runs = {}

    def run(band, vctrl, f_guess=None):
        key = (band, round(vctrl, 6))
        if key not in runs:
            runs[key] = measure(folder, header, netlist, band, vctrl, f_guess, periods)
        return runs[key]

    def rate(band):
        return run(band, V_MID)["freq_hz"]

    # Band search at V_mid
    crossing = first_slow_band(lambda band, guess: run(band, V_MID, guess)["freq_hz"], target_hz)

    # A band at or below the target at V_mid needs V_ctrl above V_mid, and every slower band needs
    # more, so only the crossing band and the one before it can be nearest V_mid.
    if crossing == 0:
        candidates = [0]
    elif crossing == BANDS:
        candidates = [BANDS - 1]
    else:
        candidates = [crossing - 1, crossing]
    candidates.sort(key=lambda band: abs(guess_vctrl(band, rate(band), target_hz) - V_MID))

    # V_ctrl for the target by the secant method, from the guessed V_ctrl
    def solve(band):
        a = run(band, V_MID)
        rising = a["freq_hz"] < target_hz
        first = guess_vctrl(band, a["freq_hz"], target_hz)
        first = max(first, V_MID + tol_v) if rising else min(first, V_MID - tol_v)
        b = run(band, min(max(first, 0.4), 1.3), target_hz)
        for _ in range(8):
            slope = (b["freq_hz"] - a["freq_hz"]) / (b["vctrl"] - a["vctrl"])
            if slope <= 0:
                raise OscError(f"band {band}: frequency does not rise with V_ctrl")
            vctrl = b["vctrl"] + (target_hz - b["freq_hz"]) / slope
            if not 0.4 <= vctrl <= 1.3:
                return None
            if abs(vctrl - b["vctrl"]) < tol_v / 2:
                return b, slope
            a, b = b, run(band, vctrl, target_hz)
        raise OscError(f"band {band}: V_ctrl search did not converge")

    # The other band is run only where its V_ctrl, estimated from its rate at V_mid and the
    # solved band's slope, is not clearly farther from V_mid.
    solved = {}
    for band in candidates:
        if solved:
            point, slope = next(iter(solved.values()))
            estimate = abs(math.log(target_hz / rate(band))) * target_hz / slope
            if estimate > abs(point["vctrl"] - V_MID) + tol_v + 0.2 * estimate:
                break
        found = solve(band)
        if found:
            solved[band] = found
    if not solved:
        raise OscError(f"no band reaches {target_hz / 1e6:.1f} MHz inside the search")
    band = nearest_band({band: point["vctrl"] for band, (point, _) in solved.items()})
    point = solved[band][0]
    if not gains:
        return {**point, "runs": len(runs)}

    # Gains from runs either side
    step = 0.01
    below = run(band, point["vctrl"] - step, target_hz)
    above = run(band, point["vctrl"] + step, target_hz)
    dvctrl = above["vctrl"] - below["vctrl"]
    dvreg = above["vreg"] - below["vreg"]
    if dvreg <= 0:
        raise OscError("V_reg does not rise with V_ctrl")
    return {
        "band": band,
        "vctrl": point["vctrl"],
        "freq_hz": point["freq_hz"],
        "vreg": point["vreg"],
        "ireg_a": point["ireg_a"],
        "edges_s": point["edges_s"],
        "kvco_hz_per_v": (above["freq_hz"] - below["freq_hz"]) / dvctrl,
        "kreg_hz_per_v": (above["freq_hz"] - below["freq_hz"]) / dvreg,
        "direg_dvreg": (above["ireg_a"] - below["ireg_a"]) / dvreg,
        "vreg_per_vctrl": dvreg / dvctrl,
        "gain_runs_hz": {below["vctrl"]: below["freq_hz"], above["vctrl"]: above["freq_hz"]},
        "runs": len(runs),
    }
