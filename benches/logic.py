import argparse
import copy
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loop, params as model_params, relock, spur_sweep  # noqa: E402

LOGIC = ["sync_bit.sv", "reset_sync.sv", "edge_counter.sv", "word_crossing.sv", "registers.sv",
         "lock_detect.sv", "sequencer.sv", "phase_cal.sv", "hkmash_core.sv", "hkmash.sv",
         "requantizer.sv", "fraction_path.sv", "bayfrac_logic.sv"]
LINE = re.compile(r"^(unknown_outputs|searched|locked_once) (\d+)$")
PARAMS = {corner: ROOT / "tests" / "cases" / f"model_bench_params_{corner}.json" for corner in ("tt", "ss", "ff")}
M = loop.M


class BenchError(RuntimeError):
    pass


def declared(path, name):
    """The number that a source assigns to name at its one declaration, so the bench follows the
    RTL and the model in place of a copy."""
    path = Path(path)
    found = re.findall(rf"\b{name}\s*=\s*(\d+(?:\.\d+)?)\b", path.read_text())
    if len(found) != 1:
        raise BenchError(f"{path.name} assigns {name} {len(found)} times")
    return float(found[0]) if "." in found[0] else int(found[0])


# REGISTERS
CTRL, NINT, FRAC_LOW, FRAC_HIGH = loop.CTRL, loop.NINT, loop.FRAC_LOW, loop.FRAC_HIGH
BAND, TRIM = 4, 5
ENABLE, CALIBRATE, AUTO_RECAL, COMMIT = loop.ENABLE, loop.CALIBRATE, loop.AUTO_RECAL, loop.COMMIT
MANUAL = 8
STATUS_BITS = ("locked", "cal_done", "cal_fail", "config_error", "lost_lock")
CONTROL_BITS = ("hold", "force_up", "force_down")
NINT_FIRST = (NINT, FRAC_LOW, FRAC_HIGH)
FRAC_FIRST = (FRAC_HIGH, FRAC_LOW, NINT)

# FROM THE RTL AND THE MODEL
K_CAL = declared(ROOT / "rtl/fraction_path.sv", "K_CAL")
BAND_CYCLES = declared(ROOT / "rtl/sequencer.sv", "BAND_CYCLES")
LEARN = (declared(ROOT / "rtl/sequencer.sv", "LEARN_COARSE_CYCLES")
         + declared(ROOT / "rtl/sequencer.sv", "LEARN_FINE_CYCLES"))
V_CTRL_MAX = declared(ROOT / "model/ring.svh", "v_ctrl_max")

# RUN LENGTHS, reference cycles
# The first calibration after reset learns the offset table for LEARN cycles
# before the lock wait, and every later one skips it.
START = 2                              # first write of a cold start
CYCLES = LEARN + 9000
LOCK_BY = LEARN + 6000                 # cold start to lock, calibration included
EVENT = LEARN + 4000                   # fault or commit, long after the cold start has locked
CALIBRATION_CYCLES = 9000              # runs that end before the table learning
RELOCK_BY = 3000
WATCHDOG_BY = 80                       # two 32-cycle windows and the synchronisers
STALL_BY = 12                          # four silent cycles and the synchronisers
TAIL = 1000                            # divider edges that give the mean modulus

# WORDS
TOP_WORD = (15, 1027602)               # 799.0 MHz, the loop bench's point
WORD = (15, int(round(0.7 * M)))       # every other case unless it needs its own
WORD_15_9 = (15, int(round(0.9 * M)))
WORD_16 = (16, 0)
WORD_10 = (10, 0)
WORD_10_5 = (10, int(round(0.5 * M)))
WORD_10_99 = (10, int(round(0.99 * M)))
WORD_11_01 = (11, int(round(0.01 * M)))
WORD_12_3 = (12, int(round(0.3 * M)))
TABLE_LIMIT = 1.5                      # 1/1024 period
UNREACHABLE_SCALE = 0.02               # even code 63 reads a tenth of the trim target
SHORT_RING = 0.985                     # ring at the top of its control against the target
RAIL_WORD = (14, int(round(0.6 * M)))  # above the calibration word, so the learning runs below the top
RAIL_MARGIN = 1.02                     # top of the slowed ring over the first word
RAIL_DELAY = 1000                      # ring slowed this long after the learning starts
RAIL_SETTLE = 50                       # V_ctrl reaches the top after the commit


# RESET TEST

def parse(text):
    """Figures of the reset testbench's log. The run must have reached the
    band search and lock, and print each figure once."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} printed twice")
            found[match.group(1)] = int(match.group(2))
    if set(found) != {"unknown_outputs", "searched", "locked_once"}:
        raise BenchError(f"the reset testbench printed {sorted(found)} only")
    if not found["searched"]:
        raise BenchError("the calibration never reached the band search")
    if not found["locked_once"]:
        raise BenchError("the calibration never reached lock")
    names = [line.split()[1] for line in text.splitlines() if line.startswith("unknown ")]
    if len(names) != found["unknown_outputs"]:
        raise BenchError(f"{found['unknown_outputs']} unknown outputs counted, {len(names)} named")
    return found["unknown_outputs"], names


def run(rtl, folder):
    """The Icarus reset test of the sources in rtl: the count and names of the unknown outputs."""
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "logic_reset"
    sources = [str(rtl / name) for name in LOGIC] + [str(ROOT / "benches/logic_reset_tb.sv")]
    built = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "logic_reset_tb", *sources],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"iverilog: {built.stderr.strip()[:500]}")
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=600)
    (folder / "logic_reset.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp exit {done.returncode}: {done.stderr.strip()[:500]}")
    return parse(done.stdout)


# MEASUREMENTS

def bits(word, names):
    """Named flags of a per-cycle register column, bit 0 first."""
    word = np.asarray(word)
    if word.ndim != 1 or not np.all(np.isfinite(word)) or np.any(word < 0) or np.any(word != np.round(word)):
        raise BenchError("a register column holds a value that is not a word")
    word = word.astype(np.int64)
    return {name: (word >> index) & 1 == 1 for index, name in enumerate(names)}


def first_set(flags, start=0):
    """First cycle at or after start where the flag is set, or None."""
    found = np.nonzero(np.asarray(flags, dtype=bool)[start:])[0]
    return None if len(found) == 0 else start + int(found[0])


def held(flags, start, stop=None):
    flags = np.asarray(flags, dtype=bool)[start:stop]
    return len(flags) > 0 and bool(np.all(flags))


def constant(values, start):
    """Whether every column keeps its value from cycle start to the end."""
    values = np.asarray(values)[start:]
    return len(values) > 0 and bool(np.all(values == values[0]))


def ring_frequency(theta, t):
    """Mean ring frequency over each reference cycle, from the phase samples."""
    return np.diff(np.asarray(theta)) / np.diff(np.asarray(t))


def edges_by_cycle(theta, moduli):
    """Divider edges that have occurred by each sample: edge j lies at the ring phase of the
    moduli before it, so this holds only while the divider counts its moduli exactly."""
    phases = np.concatenate(([0.0], np.cumsum(np.asarray(moduli, dtype=float))))
    return np.searchsorted(phases, np.asarray(theta), side="right")


def error_span(moduli, word):
    """Span of the running sum of (n - N): the modulator keeps it within its bound of two periods
    each way, so a stretch of moduli from another word walks out of it."""
    if len(moduli) == 0:
        return 0.0
    running = np.cumsum(np.asarray(moduli, dtype=float) - word)
    return float(max(running.max(), 0.0) - min(running.min(), 0.0))


def word_switch(moduli, old, new, earliest, latest, span=5.0):
    """The first edge from earliest to latest that splits the moduli into a run that follows the
    old word and a run that follows the new one. Raises BenchError when no edge does."""
    moduli = np.asarray(moduli, dtype=float)
    if not 0 <= earliest <= latest <= len(moduli):
        raise BenchError(f"edges {earliest} to {latest} lie outside the {len(moduli)} edges")
    for edge in range(earliest, latest + 1):
        if error_span(moduli[:edge], old) <= span and error_span(moduli[edge:], new) <= span:
            return edge
    raise BenchError(f"no single edge from {earliest} to {latest} splits the moduli into N = {old:.4f} "
                     f"and N = {new:.4f}")


def expected_entries(params, frequency_hz):
    """Table entries that cancel the taps' delay errors at a ring frequency, mean removed,
    in 1/1024 period; positive is a late tap."""
    delay = np.asarray(params["ring"]["tap_error_s"]) + np.asarray(params["retimer"]["skew_s"])
    return (delay - delay.mean()) * frequency_hz * 1024


def chosen_code(run, released):
    """The code that the first calibration after reset chose. The pump runs at a quarter of it
    while the table learns, so it is read once the learning that starts at release has ended."""
    after = released + LEARN + 1
    if after >= len(run.trim):
        raise BenchError(f"the run ends before the learning from cycle {released} does")
    return int(run.trim[after])


def release(run, start):
    """End of the first calibration after start: the first cycle after the C1 node was held
    with the node released and the pump on, where the band and the code are chosen. None if the
    loop never got there."""
    held_from = first_set(run.flags["hold"], start)
    return None if held_from is None else first_set(run.flags["pump_on"] & ~run.flags["hold"], held_from)


def us(cycles, params):
    return cycles / params["f_ref_hz"] * 1e6


# STIMULUS

def word_writes(cycle, word, order=NINT_FIRST, control=COMMIT):
    return loop.word_writes(cycle, *word, control, order)


def cold_start(cycle, word, control=ENABLE | CALIBRATE | AUTO_RECAL):
    return loop.cold_start(cycle, *word, control)


# CASES

class Outcome:
    """Expectations of one case; a case passes when none is missed."""

    def __init__(self, name):
        self.name = name
        self.misses = []
        self.figures = {}

    def expect(self, condition, miss):
        if not condition:
            self.misses.append(miss)
        return condition

    def line(self):
        figures = ", ".join(f"{key} {value}" for key, value in self.figures.items())
        reason = "; ".join(self.misses) if self.misses else "every expectation met"
        return f"{self.name}: {'FAIL' if self.misses else 'pass'}: {reason}" + (f" ({figures})" if figures else "")


class Bench:
    def __init__(self, folder):
        self.folder = folder
        self.loaded = {}
        self.cold = {}
        self.cpu = 0.0

    def params(self, corner):
        if corner not in self.loaded:
            self.loaded[corner] = model_params.load(PARAMS[corner])
        return copy.deepcopy(self.loaded[corner])

    # The model times its first reference edge from the word it starts with, and
    # that phase can move the band search's choice. A run that is compared with
    # a cold start must therefore start from the cold start's word.
    def simulate(self, name, params, writes, word, cycles=CYCLES, **faults):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "writes.txt"
        path.write_text("".join(f"{c} {a} {d}\n" for c, a, d in sorted(writes)))
        point = {"nint": word[0], "k": word[1], "band": 0, "trim": 1, "vctrl": params["filter"]["v_mid_v"]}
        result = loop.run(params, point, cycles, whole=True, writes=path, folder=folder, **faults)
        self.cpu += result.cpu
        result.flags = bits(result.status, STATUS_BITS)
        result.flags.update(bits(result.controls, CONTROL_BITS))
        result.flags["pump_on"] = np.asarray(result.trim) != 0          # the pump is off at code 0 alone
        return result

    def cold_run(self, corner, word):
        """A cold start, shared by the cases that compare with it."""
        if (corner, word) not in self.cold:
            writes = cold_start(START, word)
            self.cold[corner, word] = (self.simulate(f"cold_{corner}_{word[0]}_{word[1]}", self.params(corner),
                                                     writes, word), writes[-1][0])
        return self.cold[corner, word]

    def cold_release(self, corner, word):
        """The shared cold start and the cycle where its calibration released the loop, or None."""
        run, start = self.cold_run(corner, word)
        return run, release(run, start)


def expect_lock(outcome, run, start, word, params, by=LOCK_BY, name="lock"):
    """Lock reached within by cycles of start and held to the end, at the right modulus and with
    the calibration flags clear. Returns the lock cycle or None."""
    locked = relock.lock_after(run.lock, start)
    if not outcome.expect(locked is not None and locked - start <= by,
                          f"no {name} held to the end within {by} cycles of cycle {start}"):
        return None
    outcome.figures[f"{name}_us"] = f"{us(locked - start, params):.2f}"
    flags = run.flags
    outcome.expect(flags["cal_done"][-1], "cal_done clear at the end")
    outcome.expect(not np.any(flags["cal_fail"][locked:]), "cal_fail set while locked")
    outcome.expect(not np.any(flags["config_error"][start:]), "config_error set")
    total = word[0] + word[1] / M
    mean = float(np.mean(run.words[-TAIL:, 0]))
    outcome.expect(abs(mean - total) < 0.01, f"mean modulus {mean:.4f} for N = {total:.4f}")
    tail = run.pfd_error[-500:]
    outcome.expect(abs(np.mean(tail)) < 50e-12, f"mean phase error {np.mean(tail) * 1e12:.0f} ps at the end")
    vctrl = run.vctrl[-1]
    outcome.expect(loop.WINDOW[0] <= vctrl <= loop.WINDOW[1], f"V_ctrl {vctrl:.3f} V outside the window")
    return locked


def case_cold_start(bench, corner):
    outcome = Outcome(f"cold start at {corner}")
    run, start = bench.cold_run(corner, TOP_WORD)
    expect_lock(outcome, run, start, TOP_WORD, bench.params(corner))
    released = release(run, start)
    if released is not None:
        outcome.figures.update(band=int(run.band[released]), trim=chosen_code(run, released))
    return outcome


def nearest_band(params, target_hz):
    """The band whose frequency at V_mid lies nearest the target, and that frequency of every band."""
    v_mid = params["filter"]["v_mid_v"]
    bands = range(len(params["ring"]["bands"]))
    frequency = np.array([np.interp(v_mid, *loop.band_curve(params, band)) for band in bands])
    return int(np.argmin(np.abs(frequency - target_hz))), frequency


def case_band_choice(bench, corner, word):
    """A cold start must keep the band nearest the target at V_mid, within the count's resolution
    of one feedback edge in BAND_CYCLES reference cycles."""
    outcome = Outcome(f"band search at N = {word[0] + word[1] / M:.1f} at {corner}")
    params = bench.params(corner)
    writes = cold_start(START, word)
    run = bench.simulate(f"band_{corner}_{word[0]}_{word[1]}", params, writes, word, CALIBRATION_CYCLES)
    released = release(run, writes[-1][0])
    if not outcome.expect(released is not None, "the calibration never released the loop"):
        return outcome
    target = (word[0] + word[1] / M) * params["f_ref_hz"]
    nearest, frequency = nearest_band(params, target)
    chosen = int(run.band[released])
    resolution = word[0] * params["f_ref_hz"] / BAND_CYCLES
    outcome.figures.update(band=chosen, nearest=nearest, f_band_mhz=f"{frequency[chosen] / 1e6:.1f}",
                           f_nearest_mhz=f"{frequency[nearest] / 1e6:.1f}")
    outcome.expect(abs(frequency[chosen] - target) <= abs(frequency[nearest] - target) + resolution,
                   f"band {chosen} at {frequency[chosen] / 1e6:.1f} MHz kept, where band {nearest} at "
                   f"{frequency[nearest] / 1e6:.1f} MHz lies nearest {target / 1e6:.1f} MHz")
    return outcome


def case_unreachable(bench):
    """Every band scaled far below the target: the trim reads too small a count difference even
    at code 63, so the calibration must end in cal_fail and hold quietly."""
    outcome = Outcome("calibration that cannot succeed")
    params = bench.params("tt")
    for band in params["ring"]["bands"]:
        band["f_hz"] = [UNREACHABLE_SCALE * f for f in band["f_hz"]]
    writes = cold_start(START, TOP_WORD)
    run = bench.simulate("unreachable", params, writes, TOP_WORD, CALIBRATION_CYCLES)
    failed = first_set(run.flags["cal_fail"], writes[-1][0])
    if outcome.expect(failed is not None, "cal_fail never set"):
        outcome.figures["cal_fail_us"] = f"{us(failed - writes[-1][0], params):.2f}"
        after = failed + 2
        outcome.expect(held(run.flags["cal_fail"], failed), "cal_fail not held to the end")
        outputs = np.column_stack([run.band, run.trim, run.controls, run.n, run.d])
        outcome.expect(constant(outputs, after), "band, trim, analog controls or words toggle after cal_fail")
    outcome.expect(not np.any(run.lock), "lock set during a calibration that cannot succeed")
    return outcome


def case_integer_commit(bench, order, order_name):
    """15.9, then 16.0, then 15.9 again, each committed alone by CTRL = 0x10 while locked."""
    outcome = Outcome(f"commit 15.9 to 16.0 and back, {order_name} first")
    params = bench.params("tt")
    writes = cold_start(START, WORD_15_9)
    up = word_writes(EVENT, WORD_16, order)
    down = word_writes(EVENT + 1500, WORD_15_9, order)
    run = bench.simulate(f"integer_commit_{order_name.replace(' ', '_')}", params, writes + up + down, WORD_15_9)
    locked = relock.lock_after(run.lock[:EVENT], writes[-1][0])
    if not outcome.expect(locked is not None and run.lock[EVENT - 1], "not locked before the first commit"):
        return outcome
    outcome.expect(held(run.lock, locked), "lock dropped after a commit")
    outcome.expect(not np.any(run.flags["lost_lock"]), "lost_lock set")
    outcome.expect(not np.any(run.flags["config_error"]), "config_error set")
    moduli = run.words[:, 0]
    edges = edges_by_cycle(run.theta, moduli)
    old, new = WORD_15_9[0] + WORD_15_9[1] / M, 16.0
    segments = [(edges[locked], edges[up[-1][0]], edges[down[-1][0]], old, new),
                (edges[up[-1][0]], edges[down[-1][0]], len(moduli), new, old)]
    for start, commit, stop, before, after in segments:
        try:
            word_switch(moduli[start:stop], before, after, commit - start, min(commit - start + 16, stop - start))
        except BenchError as error:
            outcome.expect(False, str(error))
    swing = np.ptp(run.pfd_error[EVENT - 100:])
    outcome.figures["phase_error_swing_ps"] = f"{swing * 1e12:.0f}"
    return outcome


def case_trim_from(bench, corner, code):
    """Manual start at a trim code, then a calibration that must trim as from code 24."""
    outcome = Outcome(f"trim from manual code {code} at {corner}")
    params = bench.params(corner)
    writes = word_writes(START, WORD)
    writes += [(writes[-1][0] + 1, TRIM, code), (writes[-1][0] + 2, CTRL, ENABLE | MANUAL | CALIBRATE)]
    restart = 1800
    writes.append((restart, CTRL, ENABLE | CALIBRATE | AUTO_RECAL))
    run = bench.simulate(f"trim_from_{code}_{corner}", params, writes, WORD)
    outcome.expect(int(run.trim[restart - 1]) == code, f"manual code {code} not in use before the calibration")
    expect_lock(outcome, run, restart, WORD, params)
    cold, reference = bench.cold_release(corner, WORD)
    released = release(run, restart + 2)
    if not outcome.expect(released is not None and reference is not None, "a calibration never released the loop"):
        return outcome
    outcome.expect(not np.any(run.flags["cal_fail"][restart + 2:released + 1]), "cal_fail set by the trim")
    trimmed, from_24 = chosen_code(run, released), chosen_code(cold, reference)
    outcome.figures.update(trim=trimmed, trim_from_24=from_24)
    outcome.expect(abs(trimmed - from_24) <= 1, f"code {trimmed} against {from_24} from code 24")
    return outcome


def case_trim_zero(bench):
    """Manual lock at the calibrated band and code, then TRIM = 0."""
    outcome = Outcome("TRIM = 0 refused")
    params = bench.params("tt")
    cold, released = bench.cold_release("tt", WORD)
    if not outcome.expect(released is not None, "the cold start never released the loop"):
        return outcome
    band, code = int(cold.band[released]), chosen_code(cold, released)
    writes = word_writes(START, WORD)
    writes += [(writes[-1][0] + 1, BAND, band), (writes[-1][0] + 2, TRIM, code),
               (writes[-1][0] + 3, CTRL, ENABLE | MANUAL | CALIBRATE), (EVENT, TRIM, 0)]
    run = bench.simulate("trim_zero", params, writes, WORD)
    outcome.expect(not np.any(run.flags["config_error"][:EVENT]), "config_error before the write")
    outcome.expect(held(run.flags["config_error"], EVENT + 1), "config_error not set by TRIM = 0")
    outcome.expect(np.all(run.trim[EVENT - 100:] == code), f"trim left code {code}")
    outcome.expect(held(run.lock, EVENT - 100), "manual lock not held across the write")
    return outcome


def case_stall(bench):
    outcome = Outcome("stalled divider")
    params = bench.params("tt")
    writes = cold_start(START, WORD)
    run = bench.simulate("stall", params, writes, WORD, stall_cycle=EVENT)
    if not outcome.expect(held(run.lock, EVENT - 100, EVENT), "not locked before the stall"):
        return outcome
    lost = first_set(run.flags["lost_lock"], EVENT)
    if outcome.expect(lost is not None and lost - EVENT <= STALL_BY, f"lost_lock not set within {STALL_BY} cycles"):
        outcome.figures["caught_after_cycles"] = lost - EVENT
    outcome.expect(not np.any(run.lock[EVENT + STALL_BY:]), "lock set with the divider stalled")
    return outcome


def case_short_count(bench):
    """The ring forced above the divider's top frequency, where the divider counts one short."""
    outcome = Outcome("short count at the ring's ceiling")
    params = bench.params("tt")
    writes = cold_start(START, WORD)
    run = bench.simulate("short_count", params, writes, WORD, ring_scale=1.5, ring_scale_cycle=EVENT,
                         short_above_hz=1.0e9)
    if not outcome.expect(held(run.lock, EVENT - 100, EVENT), "not locked before the ring was forced"):
        return outcome
    fast = ring_frequency(run.theta, run.t)[EVENT:EVENT + WATCHDOG_BY] > 1.0e9
    outcome.expect(np.any(fast), "the ring never ran above 1 GHz, so the divider never counted short")
    lost = first_set(run.flags["lost_lock"], EVENT)
    if outcome.expect(lost is not None and lost - EVENT <= WATCHDOG_BY,
                      f"lost_lock not set within {WATCHDOG_BY} cycles"):
        outcome.figures["caught_after_cycles"] = lost - EVENT
    return outcome


def top_frequency(params, band):
    """Ring frequency of a band at the top of its control, where the model's ring goes flat."""
    volts, frequency = loop.band_curve(params, band)
    segment = min(max(int(np.searchsorted(volts, V_CTRL_MAX)) - 1, 0), len(volts) - 2)
    slope = (frequency[segment + 1] - frequency[segment]) / (volts[segment + 1] - volts[segment])
    return float(frequency[segment] + slope * (V_CTRL_MAX - volts[segment]))


def shortfall(run, start, stop, word):
    """Mean ring frequency from cycle start to stop, as a fraction below the word's target."""
    frequency = ring_frequency(run.theta, run.t)[start:stop]
    if len(frequency) == 0:
        raise BenchError(f"no cycles from {start} to {stop}")
    return 1.0 - float(np.mean(frequency)) / ((word[0] + word[1] / M) * run.f_ref)


def expect_faster_relock(outcome, run, dropped, band, word, params):
    """Recalibration after a drop, onto a band faster than the one in use, and relock there."""
    if not outcome.expect(first_set(run.flags["hold"], dropped) is not None, "no recalibration after the loss"):
        return
    locked = expect_lock(outcome, run, dropped, word, params, by=RELOCK_BY, name="relock")
    if locked is not None:
        outcome.figures["bands"] = f"{band} to {int(run.band[locked])}"
        outcome.expect(run.band[locked] < band, f"relocked on band {int(run.band[locked])}, not faster than {band}")


def case_short_ring(bench):
    """After lock the ring is scaled so that even at the top of its control it runs 1.5% short of
    the target. The step from the locked V_ctrl is far larger, so the watchdog can see it first."""
    outcome = Outcome("ring 1.5% short at the top of its control after lock")
    params = bench.params("tt")
    cold, _ = bench.cold_run("tt", WORD)
    band = int(cold.band[EVENT])
    scale = SHORT_RING * (WORD[0] + WORD[1] / M) * params["f_ref_hz"] / top_frequency(params, band)
    outcome.figures["ring_scale"] = f"{scale:.4f}"
    writes = cold_start(START, WORD)
    run = bench.simulate("short_ring", params, writes, WORD, ring_scale=scale, ring_scale_cycle=EVENT)
    if not outcome.expect(held(run.lock, EVENT - 100, EVENT) and run.band[EVENT] == band,
                          f"not locked on band {band} before the ring slowed"):
        return outcome
    dropped = first_set(~np.asarray(run.lock, dtype=bool), EVENT)
    if not outcome.expect(dropped is not None and np.any(run.flags["lost_lock"][dropped:dropped + 4]),
                          "lock never dropped with lost_lock"):
        return outcome
    outcome.figures["dropped_after_cycles"] = dropped - EVENT
    outcome.figures["short_until_drop"] = f"{shortfall(run, EVENT + 1, dropped, WORD):.3f}"
    expect_faster_relock(outcome, run, dropped, band, WORD, params)
    return outcome


def case_railed_commit(bench):
    """The ring slowed during the table learning, so the loop locks at the user's word near the top
    of its control. A word committed alone then asks 1.5% more than the top gives: the error lies
    inside the watchdog's 1/32, so only the slip rule can drop lock."""
    outcome = Outcome("ring railed 1.5% short after a commit")
    params = bench.params("tt")
    cold, released = bench.cold_release("tt", RAIL_WORD)
    if not outcome.expect(released is not None, "the cold start never released the loop"):
        return outcome
    band = int(cold.band[released])
    top = RAIL_MARGIN * (RAIL_WORD[0] + RAIL_WORD[1] / M)
    scale = top * params["f_ref_hz"] / top_frequency(params, band)
    total = top / SHORT_RING
    word = (int(total), int(round((total - int(total)) * M)))
    outcome.figures.update(ring_scale=f"{scale:.4f}", word=f"{total:.4f}")
    writes = cold_start(START, RAIL_WORD)
    change = word_writes(EVENT, word)
    run = bench.simulate("railed_commit", params, writes + change, RAIL_WORD, ring_scale=scale,
                         ring_scale_cycle=released + RAIL_DELAY)
    commit = change[-1][0]
    if not outcome.expect(held(run.lock, EVENT - 100, commit) and run.band[EVENT] == band,
                          f"not locked on band {band} before the commit"):
        return outcome
    outcome.figures["vctrl_before"] = f"{run.vctrl[EVENT]:.3f}"
    dropped = first_set(~np.asarray(run.lock, dtype=bool), commit)
    if not outcome.expect(dropped is not None and np.any(run.flags["lost_lock"][dropped:dropped + 4]),
                          "lock never dropped with lost_lock"):
        return outcome
    outcome.figures["dropped_after_cycles"] = dropped - commit
    short = shortfall(run, commit + RAIL_SETTLE, dropped, word)
    outcome.figures["short_until_drop"] = f"{short:.4f}"
    outcome.expect(0.01 <= short <= 0.02, f"the ring ran {short:.2%} short before the drop, not about 1.5%")
    expect_faster_relock(outcome, run, dropped, band, word, params)
    return outcome


def case_commit_running(bench, control, word):
    """A word committed while running by the documented write. A commit alone must leave the C1
    node released, a commit with a calibration must hold it for the band search, and the loop must
    relock and hold lock to the end."""
    outcome = Outcome(f"commit by CTRL = 0x{control:02x} while running")
    params = bench.params("tt")
    writes = cold_start(START, WORD)
    change = word_writes(EVENT, word, control=control)
    run = bench.simulate(f"commit_{control:02x}", params, writes + change, word)
    if not outcome.expect(held(run.lock, EVENT - 100, EVENT), "not locked before the commit"):
        return outcome
    commit = change[-1][0]
    if control & CALIBRATE:
        outcome.expect(np.any(run.flags["hold"][commit:]), "no calibration after the commit")
    else:
        outcome.expect(not np.any(run.flags["hold"][commit:]), "the C1 node was held after a commit alone")
    expect_lock(outcome, run, commit, word, params, by=RELOCK_BY, name="relock")
    return outcome


def case_loss(bench, auto_recal):
    """Lock lost after the ring slows to 70%, with and without auto_recal."""
    outcome = Outcome(f"loss of lock {'with' if auto_recal else 'without'} auto_recal")
    params = bench.params("tt")
    control = ENABLE | CALIBRATE | (AUTO_RECAL if auto_recal else 0)
    writes = cold_start(START, WORD, control)
    run = bench.simulate(f"loss_{'auto' if auto_recal else 'track'}", params, writes, WORD, ring_scale=0.7,
                         ring_scale_cycle=EVENT)
    if not outcome.expect(held(run.lock, EVENT - 100, EVENT), "not locked before the ring slowed"):
        return outcome
    lost = first_set(run.flags["lost_lock"], EVENT)
    if not outcome.expect(lost is not None and lost - EVENT <= WATCHDOG_BY,
                          f"lost_lock not set within {WATCHDOG_BY} cycles"):
        return outcome
    outcome.figures["lost_after_cycles"] = lost - EVENT
    recalibrated = first_set(run.flags["hold"], lost)
    if auto_recal:
        outcome.expect(recalibrated is not None, "no recalibration after the loss")
        expect_lock(outcome, run, lost, WORD, params, by=RELOCK_BY, name="relock")
    else:
        outcome.expect(held(run.flags["lost_lock"], lost), "lost_lock not sticky")
        outcome.expect(recalibrated is None, "recalibrated without auto_recal")
        outcome.expect(held(run.flags["pump_on"], lost), "the loop opened after the loss")
    return outcome


def case_rate_change(bench):
    outcome = Outcome("rate change from 10.5 to 15.7")
    params = bench.params("tt")
    writes = cold_start(START, WORD_10_5)
    change = word_writes(EVENT, WORD, control=COMMIT | CALIBRATE)
    run = bench.simulate("rate_change", params, writes + change, WORD)
    if not outcome.expect(held(run.lock, EVENT - 100, EVENT), "not locked before the rate change"):
        return outcome
    expect_lock(outcome, run, change[-1][0], WORD, params, by=RELOCK_BY, name="relock")
    return outcome


def case_reset_in_calibration(bench):
    outcome = Outcome("reset during calibration")
    params = bench.params("tt")
    writes = cold_start(START, WORD)
    reset = 700
    again = cold_start(reset + 100, WORD)
    run = bench.simulate("reset_in_calibration", params, writes + again, WORD, reset_cycle=reset)
    outcome.expect(np.any(run.flags["hold"][writes[-1][0]:reset]) and not np.any(run.lock[:reset]),
                   "the first calibration was not under way at the reset")
    span = slice(reset + 4, again[-1][0])
    outcome.expect(np.all(run.status[span] == 0), "STATUS not cleared by the reset")
    outcome.expect(np.all(run.controls[span] == 1) and np.all(run.trim[span] == 0),
                   "analog controls other than the C1 hold, or the pump on, after the reset")
    expect_lock(outcome, run, again[-1][0], WORD, params)
    return outcome


def case_trim_fraction(bench):
    """Trim at N = 10.99 (N_int 10) against N = 11.01 (N_int 11) on the same band: the count target
    follows N, so the codes agree, where a target at N_int would leave 10.99 about 9% low."""
    outcome = Outcome("trim at N = 10.99")
    params = bench.params("tt")
    codes, bands = {}, {}
    for word in (WORD_10_99, WORD_11_01):
        writes = cold_start(START, word)
        run = bench.simulate(f"trim_{word[0]}_{word[1]}", params, writes, word, CALIBRATION_CYCLES + LEARN)
        released = release(run, writes[-1][0])
        if not outcome.expect(released is not None, f"the calibration at N_int {word[0]} never released the loop"):
            return outcome
        outcome.expect(not np.any(run.flags["cal_fail"][:released + 1]), f"cal_fail in the trim at N_int {word[0]}")
        codes[word], bands[word] = chosen_code(run, released), int(run.band[released])
    outcome.figures.update(trim_10_99=codes[WORD_10_99], trim_11_01=codes[WORD_11_01])
    outcome.expect(bands[WORD_10_99] == bands[WORD_11_01], "the two words chose other bands")
    outcome.expect(abs(codes[WORD_10_99] - codes[WORD_11_01]) <= 1, "codes differ by more than one")
    return outcome


def case_table(bench):
    """The offset table after the cold start, with tap errors on the spacing-limit sine."""
    outcome = Outcome("offset table learnt in the calibration")
    params = bench.params("tt")
    params["ring"]["tap_error_s"] = spur_sweep.spacing_taps()
    writes = cold_start(START, WORD_15_9)
    run = bench.simulate("table", params, writes, WORD_15_9)
    locked = first_set(run.lock, writes[-1][0])
    if not outcome.expect(locked is not None, "never locked"):
        return outcome
    expected = expected_entries(params, (WORD_15_9[0] + K_CAL / M) * params["f_ref_hz"])
    error = np.abs(run.offsets[locked] - expected)
    outcome.figures["worst_entry_error"] = f"{error.max():.2f}"
    outcome.expect(error.max() <= TABLE_LIMIT, f"an entry lies {error.max():.2f} from its tap error at lock")
    return outcome


def cases(bench):
    """Every case, in order; each returns its Outcome."""
    return [
        lambda: case_cold_start(bench, "tt"),
        lambda: case_cold_start(bench, "ss"),
        lambda: case_cold_start(bench, "ff"),
        *[lambda corner=corner, word=word: case_band_choice(bench, corner, word)
          for corner in ("tt", "ss", "ff") for word in (WORD_16, WORD_10)],
        lambda: case_unreachable(bench),
        lambda: case_integer_commit(bench, NINT_FIRST, "NINT"),
        lambda: case_integer_commit(bench, FRAC_FIRST, "FRAC high"),
        lambda: case_trim_from(bench, "ss", 1),
        lambda: case_trim_from(bench, "ss", 63),
        lambda: case_trim_from(bench, "ff", 1),
        lambda: case_trim_from(bench, "ff", 63),
        lambda: case_trim_zero(bench),
        lambda: case_stall(bench),
        lambda: case_short_count(bench),
        lambda: case_short_ring(bench),
        lambda: case_railed_commit(bench),
        lambda: case_commit_running(bench, COMMIT, (15, int(round(0.75 * M)))),
        lambda: case_commit_running(bench, COMMIT | CALIBRATE, WORD_12_3),
        lambda: case_loss(bench, True),
        lambda: case_loss(bench, False),
        lambda: case_rate_change(bench),
        lambda: case_reset_in_calibration(bench),
        lambda: case_trim_fraction(bench),
        lambda: case_table(bench),
    ]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the logic's sources for the reset test")
    rtl = Path(parser.parse_args().rtl)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    try:
        count, names = run(rtl, folder)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"logic bench: {error}")
    for name in names:
        print(f"unknown output: {name}", file=sys.stderr)

    # A case that cannot run stops the bench: no count is printed.
    bench = Bench(folder / "cases")
    outcomes = []
    log = folder / "logic_cases.log"
    try:
        for case in cases(bench):
            outcomes.append(case())
            print(f"case {outcomes[-1].line()}", file=sys.stderr)
    except (BenchError, loop.ModelError, model_params.ParamsError, OSError) as error:
        log.write_text("".join(f"{outcome.line()}\n" for outcome in outcomes) + f"could not run: {error}\n")
        sys.exit(f"logic bench: a case could not run: {error}")
    log.write_text("".join(f"{outcome.line()}\n" for outcome in outcomes) + f"model CPU {bench.cpu:.1f} s\n")
    print(f"cases = {len(outcomes)}")
    print(f"failures = {sum(bool(outcome.misses) for outcome in outcomes)}")
    print(f"unknown_outputs = {count}")


if __name__ == "__main__":
    main()
