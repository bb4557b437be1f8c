import fcntl
import os
import resource
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from model import mash, params as model_params

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "model"
RTL = [ROOT / "rtl" / name for name in (
    "hkmash_core.sv", "hkmash.sv", "requantizer.sv", "requantizer_first.sv", "phase_cal.sv", "fraction_path.sv",
    "reset_sync.sv", "sync_bit.sv", "registers.sv", "word_crossing.sv", "edge_counter.sv", "lock_detect.sv",
    "sequencer.sv", "bayfrac_logic.sv")]
MODEL = ROOT / "model"
LOOP = RTL + [MODEL / "loop_model_pkg.sv", MODEL / "loop_checks.sv", MODEL / "loop_model.sv"]
# build name: top module, sources, parameters
TOPS = {
    "loop_model": ("loop_model", LOOP, []),
    "loop_model_whole": ("loop_model", LOOP, ["-GWHOLE=1"]),
    "block_tb": ("block_tb", [MODEL / "loop_model_pkg.sv", MODEL / "block_tb.sv"], []),
}
INCLUDES = sorted(MODEL.glob("*.svh"))
M = mash.modulus(20, 3)
VDD = {"tt": 1.8, "ss": 1.71, "ff": 1.89}
WINDOW = (0.5, 1.2)                    # V_ctrl, every corner
FC = 2.5e6
COLD_START_S = 1e-3                    # bound on a cold start to lock, foreground learning included
COLUMNS = ("cycle", "t", "theta", "vctrl", "v1", "pfd_error", "late", "d", "n", "lock", "band", "trim",
           "status", "controls")
TABLE_COLUMNS = 8                      # offset table, 1/1024 period
CTRL, NINT, FRAC_LOW, FRAC_HIGH = 0, 1, 2, 3
ENABLE, CALIBRATE, AUTO_RECAL, COMMIT = 0x01, 0x02, 0x04, 0x10


class ModelError(RuntimeError):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# BUILD

def build(name="loop_model"):
    """Verilates a top once; a later call rebuilds only when a source or the command changed."""
    verilator = shutil.which("verilator")
    if verilator is None:
        raise ModelError("verilator is not installed")
    folder = BUILD / name
    binary = folder / name
    top, sources, parameters = TOPS[name]
    command = [verilator, "--binary", "--timing", "-O3", "-Wall", "-Wno-fatal", "-Wno-DECLFILENAME",
               "-Wno-UNUSEDSIGNAL", "-Wno-WIDTHEXPAND", "-Wno-WIDTHTRUNC", "-Wno-ZERODLY",
               "-Wno-TIMESCALEMOD", "--top-module", top, "--Mdir", str(folder), "-o", name,
               "-j", "2", *parameters, f"-I{MODEL}", *map(str, sources)]
    stamp = folder / "command.txt"
    text = " ".join(command)
    folder.mkdir(parents=True, exist_ok=True)

    # The benches of one sign-off run call this side by side, so the check and the build hold a
    # lock on the folder: a second caller waits and then finds the binary current.
    with open(folder / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (binary.exists() and stamp.exists() and stamp.read_text() == text
                and all(path.stat().st_mtime < binary.stat().st_mtime for path in sources + INCLUDES)):
            return binary
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0 or not binary.exists():
            raise ModelError(f"verilator failed:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}")
        stamp.write_text(text)
    return binary


# REGISTER WRITES

def word_writes(cycle, nint, k_word, control, order=(NINT, FRAC_LOW, FRAC_HIGH)):
    """The shadow word in the given order, then CTRL, one write a reference cycle from cycle on."""
    if not 0 <= k_word < M:
        raise ModelError(f"K = {k_word} lies outside 0 to M - 1")
    data = {NINT: nint, FRAC_LOW: k_word & 0xFFFF, FRAC_HIGH: k_word >> 16}
    return [(cycle + i, address, data[address]) for i, address in enumerate(order)] + [(cycle + len(order), CTRL, control)]


def cold_start(cycle, nint, k_word, control=ENABLE | CALIBRATE | AUTO_RECAL):
    """The word committed, then the loop enabled with a calibration and auto_recal."""
    return word_writes(cycle, nint, k_word, COMMIT) + [(cycle + 4, CTRL, control)]


def rate_change(cycle, nint, k_word, calibrate=True):
    """A new word while running, committed with a recalibration or, for a small step, alone."""
    return word_writes(cycle, nint, k_word, COMMIT | (CALIBRATE if calibrate else 0))


def table_argument(entries):
    if len(entries) != 8 or not all(np.isfinite(entries)):
        raise ModelError("the table preset needs eight finite entries")
    return "+table=" + ",".join(f"{float(entry):.6f}" for entry in entries)


# PRESET

def band_curve(params, band):
    entry = params["ring"]["bands"][band]
    return np.asarray(entry["vctrl_v"], dtype=float), np.asarray(entry["f_hz"], dtype=float)


def preset(params, nint, k_word, fc=FC):
    """Band, V_ctrl and trim code for N = nint + K/M, as the calibration would choose them: the band
    whose V_ctrl for the target lies nearest V_mid inside the window, and the code that puts the
    open-loop unity gain near fc (Icp R1 Kvco = 2 pi N fc)."""
    f_ref = params["f_ref_hz"]
    total = nint + k_word / M
    target = total * f_ref
    v_mid = params["filter"]["v_mid_v"]
    best = None
    for band in range(model_params.BANDS):
        volts, frequency = band_curve(params, band)
        if not frequency.min() <= target <= frequency.max() or np.any(np.diff(frequency) <= 0):
            continue
        v = float(np.interp(target, frequency, volts))
        if not WINDOW[0] <= v <= WINDOW[1]:
            continue
        if best is None or abs(v - v_mid) < abs(best[1] - v_mid):
            best = (band, v)
    if best is None:
        raise ModelError(f"no band reaches {target / 1e6:.1f} MHz inside the control window")
    band, v = best
    volts, frequency = band_curve(params, band)
    segment = min(max(int(np.searchsorted(volts, v)) - 1, 0), len(volts) - 2)
    kvco = (frequency[segment + 1] - frequency[segment]) / (volts[segment + 1] - volts[segment])
    icp = 2 * np.pi * total * fc / (kvco * params["filter"]["r1_ohm"])
    trim = int(np.clip(round(icp / params["pump"]["unit_a"]), 1, 63))
    return {"nint": nint, "k": k_word, "band": band, "vctrl": v, "trim": trim, "kvco_hz_per_v": kvco}


# RUN

class Run:
    """Per reference cycle, from the middle of the cycle: time, ring phase in periods, V_ctrl, the C1
    node, the last retimed edge less the last reference edge, the early/late sample, the words
    that the divider and the retimer captured last, lock, band, trim, the STATUS register, the
    analog controls (bits from 0: hold, force up, force down) and the offset table. words holds
    (n, D) of every divider edge."""

    def __init__(self, table, words, f_ref, total, cpu):
        for index, name in enumerate(COLUMNS):
            setattr(self, name, table[:, index])
        self.offsets = table[:, len(COLUMNS):]
        self.words = words
        self.f_ref = f_ref
        self.total = total
        self.cpu = cpu

    def phase_error(self):
        """Ring phase against an ideal clock at N f_ref, in periods."""
        return self.theta - self.total * self.f_ref * self.t

    def paired_words(self):
        """For each cycle, the row of words whose retimed edge the PFD saw last before the middle of
        the cycle. The rows' edges are placed from the words alone, so a run with a divider fault
        has no answer here."""
        if self.words.ndim != 2 or self.words.shape[0] == 0 or self.words.shape[1] != 2:
            raise ModelError("the run holds no divider words")
        starts = np.concatenate(([0], np.cumsum(self.words[:-1, 0])))
        retimed = starts + self.words[:, 1] / 8
        last = self.t - 0.5 / self.f_ref + self.pfd_error
        if np.any(last < 0):
            raise ModelError("a cycle saw no retimed edge")
        rate = np.gradient(self.theta, self.t) if self.t.size > 1 else self.total * self.f_ref

        # The retimed edge reaches the PFD a retimer latency after its threshold, which is well
        # inside the next divider cycle, so the last threshold below the phase names the edge.
        phase = self.theta - (self.t - last) * rate
        index = np.searchsorted(retimed, phase, side="right") - 1
        if np.any(index < 0) or np.any(phase >= starts[-1] + self.words[-1, 0]):
            raise ModelError("a cycle's retimed edge lies outside the divider words")
        return index


def run(params, preset_point, cycles, *, corner=None, phase=0.0, word_after=None, switch=None,
        first_order=False, calibrate=False, table=None, freeze=False, whole=False, writes=None, folder=None,
        ring_scale=None, ring_scale_cycle=None, stall_cycle=None, short_above_hz=None, reset_cycle=None):
    """Runs the model from a preset for a number of reference cycles. word_after = (nint, K) is
    written at reference edge switch. table presets the offset table (1/1024 period) and freeze
    holds it. writes is a file of register writes or a list of (cycle, address, data). The faults
    take effect from their reference cycle: the ring's frequency times ring_scale, no divider edge,
    a divider count one short while the ring runs above short_above_hz, and rst_n low for half a
    cycle."""
    for key in ("nint", "k", "band", "trim", "vctrl"):
        if key not in preset_point:
            raise ModelError(f"preset has no {key}")
    if cycles < 1:
        raise ModelError("at least one cycle is needed")
    corner = corner or params["corner"]
    if corner not in VDD:
        raise ModelError(f"no supply for corner {corner}")
    binary = build("loop_model_whole" if whole else "loop_model")
    own = folder is None
    folder = Path(tempfile.mkdtemp(prefix="loop_model_")) if own else Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        (folder / "params.txt").write_text(model_params.flatten(params))
        out = folder / "cycles.txt"
        command = [str(binary), f"+params={folder / 'params.txt'}", f"+out={out}", f"+cycles={cycles}",
                   f"+nint={preset_point['nint']}", f"+k={preset_point['k']}",
                   f"+band={preset_point['band']}", f"+trim={preset_point['trim']}",
                   f"+vctrl={preset_point['vctrl']!r}", f"+phase={phase!r}", f"+vdd={VDD[corner]}"]
        words = folder / "words.txt"
        command.append(f"+words={words}")
        if writes is not None and not isinstance(writes, (str, Path)):
            (folder / "writes.txt").write_text("".join(f"{c} {a} {d}\n" for c, a, d in sorted(writes)))
            writes = folder / "writes.txt"
        if writes is not None:
            command.append(f"+writes={writes}")
        if table is not None:
            command.append(table_argument(table))
        if freeze:
            command.append("+freeze")
        if first_order:
            command.append("+first")
        if calibrate:
            command.append("+calibrate")
        if word_after is not None:
            command += [f"+nint_after={word_after[0]}", f"+k_after={word_after[1]}", f"+switch={switch}"]
        faults = {"ring_scale": (ring_scale, float), "ring_scale_cycle": (ring_scale_cycle, int),
                  "stall_cycle": (stall_cycle, int), "short_above_hz": (short_above_hz, float),
                  "reset_cycle": (reset_cycle, int)}
        command += [f"+{name}={kind(value)!r}" for name, (value, kind) in faults.items() if value is not None]
        before = cpu_seconds()
        result = subprocess.run(command, capture_output=True, text=True)
        cpu = cpu_seconds() - before
        if result.returncode != 0 or "%Error" in result.stdout + result.stderr:
            raise ModelError(f"model run failed ({result.returncode}):\n{result.stdout[-2000:]}\n"
                             f"{result.stderr[-2000:]}")
        table = np.loadtxt(out, ndmin=2)
        if table.shape != (cycles, len(COLUMNS) + TABLE_COLUMNS):
            raise ModelError(f"model wrote {table.shape} values, not {cycles} cycles")
        captured = np.loadtxt(words, ndmin=2, dtype=np.int64)
    finally:
        if own:
            shutil.rmtree(folder, ignore_errors=True)
    nint, k_word = (preset_point["nint"], preset_point["k"]) if word_after is None else word_after
    total = nint + k_word / M
    return Run(table, captured, params["f_ref_hz"], total, cpu)


# LOOP BENCH ENTRY

def run_from_preset(params_path, preset_point, phase_offset_s, cycles, corner=None):
    """The model from the loop bench's preset with the feedback late by phase_offset_s: the PFD's
    phase error (retimed edge less reference edge, s) and V_ctrl (V), one value a reference cycle."""
    params = model_params.load(params_path)
    result = run(params, preset_point, cycles, corner=corner, phase=phase_offset_s)
    return result.pfd_error, result.vctrl
