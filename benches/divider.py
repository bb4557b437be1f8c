import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches import divider_check, waves
from benches.divider_check import CheckError
from model import mash

ROOT = Path(__file__).resolve().parent.parent
FREQUENCIES_MHZ = (1000, 800, 714, 600, 500)
LOGIC = ["rtl/hkmash_core.sv", "rtl/requantizer.sv", "rtl/phase_cal.sv", "rtl/fraction_path.sv",
         "rtl/bayfrac_cosim.sv", "benches/divider_words.sv"]
KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_OUTPUTS = {"X", "Y", "Q", "Q_N", "GCLK"}

RING_SWING = 0.95               # ring nodes run from 0 to about V_reg
# The bias block is not in these benches, so its tail diode stands in, fed its nominal 10 uA. A
# unity buffer drives the tails' gates, because from uic the diode's 10 uA would take hundreds of
# nanoseconds to pull the gate line down from vdd, and the taps would stay still.
TAIL_DIODE = ["ibuf vb_diode 0 10u",
              "xmbuf vb_diode vb_diode vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58",
              "ebuf vb_buf 0 vb_diode 0 1"]
RING_RESISTANCE = 1e3           # output resistance of a ring stage
RESET_RELEASE = 1.1e-9
SKIP = 1                        # the cycle from power-up is not judged
WARMUP = [(7, 16)]
# The divider alone is judged on whole periods, so its runs allow a longer step than the runs
# that time the retimer's paths.
STEPS_PER_PERIOD = {False: 10, True: 50}
# NINT = 10 gives the shortest modulator cycles (7 to 14) and so the most edges a nanosecond.
MODULATOR_NINT = 10
MODULATOR_K = 1027602
ROW_FREQUENCY = 1e9
SEQUENCE_CYCLES = 64
WORD_DELAY_SPLIT = 0.8e-9       # between the short and the long word delay
RETIMED = ("offsets1", "offsets2", "dr11", "modulator")
OFFSETS = 40
# The retimer bench runs where the program is bounded: slow gates at both ends of the range, fast
# gates at the shortest period, and at tt the frequency whose period was the former 1.4 ns path.
# Each point takes one of the program's five sets of D (every tap, every count), so the three
# corners retime every D once, and DR11 runs at 1 GHz, where the late word takes the largest
# share of the period. The sign-off run judges ss and ff only; tt runs by 'make retimer'.
RETIMER_POINTS = {"tt": ((1000, 1), (714, 2)), "ss": ((1000, 0), (500, 4)), "ff": ((1000, 3),)}
SHIM_REVERSAL = re.compile(r"^Error: time reversal \([0-9.e+-]+->[0-9.e+-]+\) in Icarus Shim VPI!$")


class BenchError(RuntimeError):
    pass


# PROGRAMS
# A program lists the word (modulus, D) on the pins at each divider edge.

def moduli_program(frequency_index):
    """Every change in the number of active cells at the range ends, then moduli 7 to 31.

    At 1 GHz every modulus is counted. At the other frequencies the range ends are counted
    and the moduli in between are shared out, a quarter to each.
    """
    changes = [7, 8, 31, 7, 16, 15, 7]
    inner = [9, 17, 10, 18, 11, 19, 12, 20, 13, 21, 14, 22, 23, 24, 25, 26, 27, 28, 29, 30]
    if frequency_index:
        inner = inner[frequency_index - 1::4]
    return WARMUP + [(modulus, 16) for modulus in changes + inner]


def offsets_program(frequency_index, part=None):
    """Every tap and every count of whole periods, so that each D is retimed at one frequency.

    The eight words are split over two runs (part 1 and 2), each short enough for the slow corner.
    """
    offsets = [8 * ((tap + frequency_index) % 5) + tap for tap in range(8)]
    order = [0, 7, 2, 5, 4, 1, 6, 3]          # large steps of D both ways
    words = [(7, offsets[index]) for index in order]
    if part:
        words = words[4 * (part - 1):4 * part]
    return WARMUP + words


def dr11_program():
    """D alternating 28 and 4 with y alternating -3 and +4 on NINT = 10.

    Four steps in a row meet the word delays short, short, long, long in some phase, so each
    step of D meets both delays.
    """
    return WARMUP + [(7, 28), (14, 4)] * 2 + [(7, 28)]


def hex_program(program):
    lines = []
    for modulus, offset in program + [program[-1]] * 4:
        if not (4 <= modulus <= 31 and 0 <= offset <= 39):
            raise BenchError(f"word ({modulus}, {offset}) outside the divider's and retimer's range")
        lines.append(f"{(modulus << 6) | offset:03x}")
    return "\n".join(lines) + "\n"


# DECKS

def block_inputs(netlist, block, nets):
    """The cells and wires of a block that load its pins in nets, for a deck without the block.

    Each cell keeps the pin on the bench net, its other inputs go low, its outputs stay open.
    A transistor gate on the net keeps its channel tied to its bulk, so that only the gate load
    is left.
    """
    text = Path(netlist).read_text()
    found = re.search(rf"(?ims)^\.subckt\s+{block}\s+(.*?)$(.*?)^\.ends", text)
    if not found:
        raise BenchError(f"the netlist has no {block}")
    ports = found.group(1).split()
    body = re.sub(r"\n\+", " ", found.group(2))
    library = (Path(os.environ["PDK_ROOT"]) / KIT_LIBRARY).read_text()
    rename = {"vss": "0", "vdd": "vdd"}
    lines = []
    for line in body.splitlines():
        words = re.split(r"[;$]", line, maxsplit=1)[0].split()
        if not words or words[0].startswith("*"):
            continue
        name = words[0].lower()
        wanted = [net for net in nets if net in words[1:]]
        if not wanted:
            continue
        if name.startswith("c"):
            node = [word for word in words[1:3] if word in nets][0]
            lines.append(f"cload_{block}_{name} {nets[node]} 0 {words[3]}")
            continue
        if not name.startswith("x"):
            raise BenchError(f"{block} element {words[0]} on {wanted} has no load model")
        cell = next(word for word in words[1:] if "=" not in word and word.lower().startswith("sky130_"))
        pins = words[1:words.index(cell)]
        if cell.startswith("sky130_fd_pr__"):
            drain, gate, source, bulk = pins
            if gate not in nets or drain in nets or source in nets:
                raise BenchError(f"{block} device {words[0]} reaches {wanted} through its channel")
            tie = rename.get(bulk, bulk)
            params = " ".join(words[words.index(cell) + 1:])
            lines.append(f"xload_{block}_{name} {tie} {nets[gate]} {tie} {tie} {cell} {params}")
            continue
        header = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", library)
        if not header:
            raise BenchError(f"the kit has no cell {cell}")
        names = header.group(1).split()
        connected = []
        for pin, net in zip(names, pins):
            if net in nets:
                connected.append(nets[net])
            elif pin in ("VGND", "VNB"):
                connected.append("0")
            elif pin in ("VPB", "VPWR"):
                connected.append("vdd")
            elif pin in KIT_OUTPUTS:
                connected.append(f"load_{block}_{name}_{pin.lower()}")
            else:
                connected.append("0")
        lines.append(f"xload_{block}_{name} {' '.join(connected)} {cell}")
    missing = [net for net in nets if net not in ports]
    if missing or not lines:
        raise BenchError(f"the {block} has no pin {missing or list(nets)}")
    return "\n".join(lines) + "\n"


def ring_phases(period, phases):
    lines = ["* RING PHASES",
             "* Trapezoids at the ring's swing and edge rate, behind a ring stage's output resistance."]
    edge = period / 4
    for k in phases:
        start = 2 * period + k * period / 8
        lines += [f"vring{k} ring{k} 0 pulse(0 {RING_SWING} {start:.6g} {edge:.6g} {edge:.6g} "
                  f"{period / 2 - edge:.6g} {period:.6g})",
                  f"rring{k} ring{k} p{k} {RING_RESISTANCE:g}",
                  f"cw_p{k} p{k} 0 6f"]
    return lines


def phase_buffers(taps):
    lines = ["", "* PHASE BUFFERS AND LANE LOADS", *TAIL_DIODE]
    for k in taps:
        lines += [f"xpb{k} vdd 0 p{k} p{(k + 4) % 8} vb_buf clk{k} tap{k} phase_buf",
                  f"cw_lane{k}a clk{k} 0 20f",
                  f"rlane{k} clk{k} lane{k} 20",
                  f"cw_lane{k}b lane{k} 0 20f",
                  f"xlane{k}a lane{k} 0 0 vdd vdd lane{k}a_out sky130_fd_sc_hd__inv_2",
                  f"xlane{k}b lane{k} 0 0 vdd vdd lane{k}b_out sky130_fd_sc_hd__inv_2",
                  f"cw_tap{k} tap{k} 0 18f"]
        if k:
            lines.append(f"xdummy{k} tap{k} 0 0 vdd vdd dummy{k} sky130_fd_sc_hd__clkinv_4")
    return lines


def word_source(modulator, retimed):
    ports = " ".join(f"w{index}" for index in reversed(range(11)))
    analog = " ".join(f"wa{index}" for index in reversed(range(11)))
    parameters = f"-PMODULATOR={int(modulator)}"
    lines = ["", "* LOGIC",
             "* The fb_clk buffer of the top cell, then the word flop in Icarus, then kit buffers.",
             "xfbclk div 0 0 vdd vdd fbclk sky130_fd_sc_hd__buf_2",
             f"vrst rstsrc 0 pwl(0 {{vdd}} 0.2n {{vdd}} 0.3n 0 1n 0 {RESET_RELEASE:g} {{vdd}})",
             "xrstbuf rstsrc 0 0 vdd vdd rstn sky130_fd_sc_hd__buf_2",
             ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
             ".model to_pins dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p",
             "* d_cosim adds 1 ns to every output unless told otherwise, on top of the word's own delay.",
             ".model words d_cosim simulation=\"ivlng\" sim_args=[\"./words\"] delay=1p",
             "abridge [rstn fbclk] [rstn_d fbclk_d] to_logic",
             f"awords [rstn_d fbclk_d] [{ports}] words",
             f"apins [{ports}] [{analog}] to_pins"]
    names = [f"d{bit}" for bit in range(6)] + [f"n{bit}" for bit in range(5)]
    for index, name in enumerate(names):
        if retimed or name.startswith("n"):
            lines.append(f"xpin{index} wa{index} 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")
    return lines, parameters


def deck(paths, netlist, frequency, stop, retimed, modulator, reltol, steps):
    period = 1 / frequency
    lines = [f"Divider{' and retimer' if retimed else ''} at {frequency / 1e6:g} MHz"]
    lines += [f'.include "{path}"' for path in paths]
    lines += ["vsupply vdd 0 {vdd}", ""]
    taps = range(8) if retimed else [0]
    lines += ring_phases(period, sorted({k for k in taps} | {(k + 4) % 8 for k in taps}))
    lines += phase_buffers(taps)
    lines += ["", "* DIVIDER", "xdiv vdd 0 tap0 n0 n1 n2 n3 n4 div divider", "cw_div div 0 7f"]
    if retimed:
        lines += ["", "* RETIMER AND PFD INPUTS",
                  "xret vdd 0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 div d0 d1 d2 d3 d4 d5 fb retimer",
                  "cw_fb fb 0 18f",
                  "* The PFD's cells on fb stand for the PFD, whose reference input is idle here.",
                  block_inputs(netlist, "pfd", {"fb": "fb"})]
    else:
        lines += ["", "* RETIMER INPUTS", block_inputs(netlist, "retimer", {"t0": "tap0", "div": "div"})]
    source, parameters = word_source(modulator, retimed)
    lines += source
    probes = ["v(div)"] + [f"v(n{bit})" for bit in range(5)]
    probes += [f"v(tap{k})" for k in taps]
    if retimed:
        probes += ["v(fb)"] + [f"v(d{bit})" for bit in range(6)]
    step = period / steps
    # Start from zero rather than from an operating point, which leaves the flop and latch
    # loops balanced at mid-rail and stalls the first time step.
    lines += ["", ".control", "set num_threads=1", f"option reltol={reltol:g}", "option numdgt=12",
              f"save {' '.join(probes)}",
              f"tran {step:.6g} {stop:.6g} 0 {step:.6g} uic",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata run.dat {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", parameters


# RUNS

class Run:
    def __init__(self, name, frequency, retimed, program=None, modulator_cycles=0, steps=None):
        self.name = name
        self.frequency = frequency
        self.retimed = retimed
        self.program = program
        self.modulator = not program
        self.modulator_cycles = modulator_cycles
        self.steps = steps or STEPS_PER_PERIOD[retimed]
        if program:
            cycles = sum(modulus for modulus, _ in program)
        else:
            cycles = sum(modulus for modulus, _ in WARMUP) + modulator_cycles * (MODULATOR_NINT + 1)
        # Tap 0 starts after two periods, the cycle from power-up takes up to eight, and the
        # last judged cycle needs the edge that ends it.
        self.stop = (2 + 8 + cycles + 2) / frequency
        self.periods = 2 + 8 + cycles + 2


def kit_cells(folder, deck_text):
    own = [Path(path) for path in re.findall(r'(?im)^\.include\s+"?([^"\s]+)"?', deck_text)]
    pdk = os.environ["PDK_ROOT"]
    text = deck_text + "\n".join(path.read_text() for path in own if not str(path).startswith(pdk))
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    wanted = sorted({name.lower() for name in re.findall(r"sky130_fd_sc_hd__\w+", text)} - defined)
    library = (Path(pdk) / KIT_LIBRARY).read_text()
    parts = []
    for cell in wanted:
        found = re.search(rf"(?ims)^\.subckt {cell}\s.*?^\.ends", library)
        if not found:
            raise BenchError(f"the kit has no cell {cell}")
        parts.append(found.group(0))
    path = folder / "kit_cells.spice"
    path.write_text("\n".join(parts) + "\n")
    return path


def compile_words(folder, parameters):
    files = [str(ROOT / path) for path in LOGIC]
    command = ["iverilog", "-g2012", "-o", "words", "-s", "divider_words",
               f"-Pdivider_words.{parameters[2:]}", f"-Pdivider_words.NINT={MODULATOR_NINT}",
               f"-Pdivider_words.K={MODULATOR_K}", *files]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog: {done.stderr.strip()[:300]}")


def prepare(base, run, header, netlist, reltol):
    folder = base / run.name
    folder.mkdir(parents=True, exist_ok=True)
    for old in ("run.dat", "run.log"):
        (folder / old).unlink(missing_ok=True)
    paths = [header, netlist, ROOT / "circuits/divider.spice"]
    text, parameters = deck(paths, netlist, run.frequency, run.stop, run.retimed, run.modulator, reltol,
                            run.steps)
    title, rest = text.split("\n", 1)
    (folder / "run.sp").write_text(f'{title}\n.include "{kit_cells(folder, text)}"\n{rest}')
    if run.program:
        (folder / "program.hex").write_text(hex_program(run.program))
    compile_words(folder, parameters)
    return folder


def launch(folder):
    with open(folder / "run.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(folder, process):
    _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    text = (folder / "run.log").read_text(errors="replace")
    # The Icarus shim reports each step that ngspice takes back after the logic has run ahead.
    # The word source's timing and content are read back from the pins, so these notes are
    # passed over.
    lines = [line for line in text.splitlines() if not SHIM_REVERSAL.match(line)]
    bad = [line for line in lines
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "aborted" in line.lower()]
    seconds = usage.ru_utime + usage.ru_stime
    if code != 0 or bad:
        raise BenchError(f"ngspice in {folder.name}: exit {code}, {seconds:.0f} s of CPU; {bad[:3]}")
    return seconds


def simulate(base, runs, header, netlist, jobs, reltol):
    """Run the decks, at most jobs at once, longest first; returns CPU seconds and failures."""
    queue = sorted(runs, key=lambda run: -run.periods * (4 if run.retimed else 1))
    active, seconds, failures = {}, {}, {}
    while queue or active:
        while queue and len(active) < jobs:
            run = queue.pop(0)
            try:
                folder = prepare(base, run, header, netlist, reltol)
                active[run.name] = (folder, launch(folder))
            except (BenchError, OSError) as error:
                failures[run.name] = str(error)
        if not active:
            continue
        pid = os.waitid(os.P_ALL, 0, os.WEXITED | os.WNOWAIT).si_pid
        name = next(name for name, (_, process) in active.items() if process.pid == pid)
        folder, process = active.pop(name)
        try:
            seconds[name] = finish(folder, process)
        except BenchError as error:
            failures[name] = str(error)
    return seconds, failures


# FIGURES

def judge(base, run, vdd):
    wave = waves.read_wrdata(str(base / run.name / "run.dat"))
    # The divider's output can rise once as the supply comes up, before the taps start.
    result = divider_check.check_run(wave, vdd, 1 / run.frequency, SKIP, run.retimed, start=1.5 / run.frequency)
    checked = result["moduli"]
    if run.program:
        planned = [modulus for modulus, _ in run.program[SKIP:]]
        if checked[:len(planned)] != planned:
            raise CheckError(f"{run.name}: moduli on the pins {checked[:len(planned)]} are not the program {planned}")
    if run.retimed and run.program:
        planned = [offset for _, offset in run.program[SKIP:]]
        if result["pin_offsets"][:len(planned)] != planned:
            raise CheckError(f"{run.name}: D on the pins {result['pin_offsets'][:len(planned)]} "
                             f"is not the program {planned}")
    return result


def sequence_shortfalls(moduli, cycles):
    """The moduli judged in the modulator run must be the fraction path's own, cycles of them."""
    if len(moduli) < cycles:
        return [f"modulator sequence: {len(moduli)} cycles judged of {cycles}"]
    planned, _ = mash.contract_words(MODULATOR_NINT, MODULATOR_K, len(moduli) + 16)
    planned = planned.tolist()
    # The reset's release and the first divider edge fix where the judged cycles start.
    if not any(planned[start:start + len(moduli)] == moduli for start in range(16)):
        return [f"modulator sequence: moduli {moduli[:12]} are not the fraction path's {planned[:12]}"]
    return []


def dr11_shortfalls(result, mhz):
    """Each step between D = 4 and 28 must meet both the short and the long word delay."""
    delays = {(before, after, delay > WORD_DELAY_SPLIT) for before, after, delay in result["pairs"]
              if {before, after} == {4, 28} and np.isfinite(delay)}
    if len(delays) != 4:
        return [f"{mhz} MHz: DR11 steps seen only as {sorted(delays)}"]
    return []


def coverage(runs, results):
    """What the judged cycles held, against what the bench must show; returns the shortfalls."""
    missing = [f"{run.name}: not judged" for run in runs if run.name not in results]
    for mhz in FREQUENCIES_MHZ:
        moduli = results.get(f"moduli_{mhz}")
        if moduli:
            changes = divider_check.range_changes(moduli["moduli"])
            if changes != divider_check.DIRECTIONS:
                missing.append(f"{mhz} MHz: range changes {sorted(divider_check.DIRECTIONS - changes)} not seen")
        parts = [results.get(f"offsets{part}_{mhz}") for part in (1, 2)]
        if all(parts):
            taps = {offset % 8 for part in parts for offset in part["offsets"]}
            counts = {offset // 8 for part in parts for offset in part["offsets"]}
            if taps != set(range(8)) or counts != set(range(5)):
                missing.append(f"{mhz} MHz: taps {sorted(taps)} and counts {sorted(counts)} seen")
        dr11 = results.get(f"dr11_{mhz}")
        if dr11:
            missing += dr11_shortfalls(dr11, mhz)
    seen = set(results["moduli_1000"]["moduli"]) if "moduli_1000" in results else set()
    if "moduli_1000" in results and not set(range(7, 32)) <= seen:
        missing.append(f"1000 MHz: moduli {sorted(set(range(7, 32)) - seen)} not counted")
    sequence = results.get("sequence_1000")
    if sequence:
        missing += sequence_shortfalls(sequence["moduli"], next(run.modulator_cycles for run in runs
                                                                 if run.name == "sequence_1000"))
    offsets = set()
    names = [f"offsets{part}_{mhz}" for part in (1, 2) for mhz in FREQUENCIES_MHZ]
    for name in names:
        offsets |= set(results.get(name, {}).get("offsets", []))
    if all(name in results for name in names) and offsets != set(range(OFFSETS)):
        missing.append(f"D {sorted(set(range(OFFSETS)) - offsets)} not retimed")
    return missing


def retimer_coverage(runs, results):
    """Every tap and count at each frequency, and the DR11 steps at 1 GHz."""
    missing = [f"{run.name}: not judged" for run in runs if run.name not in results]
    for mhz, names in frequency_groups(runs).items():
        words = [offset for name in names if name.startswith("offsets") and name in results
                 for offset in results[name]["pin_offsets"]]
        if {offset % 8 for offset in words} != set(range(8)) or {offset // 8 for offset in words} != set(range(5)):
            missing.append(f"{mhz} MHz: D {sorted(set(words))} misses a tap or a count")
    if "dr11_1000" in results:
        missing += dr11_shortfalls(results["dr11_1000"], 1000)
    else:
        missing.append("no DR11 run judged")
    return missing


def transition(result, index):
    """The moduli before and in a judged cycle, for a wrong period."""
    cycle = index - SKIP
    if not 0 <= cycle < len(result["cycles"]):
        return ""
    before = f"{result['cycles'][cycle - 1][0]} to " if cycle else ""
    return f", modulus {before}{result['cycles'][cycle][0]}"


def frequency_groups(runs):
    """Names of the retimed runs at each frequency, in MHz."""
    groups = {}
    for run in runs:
        if run.retimed:
            groups.setdefault(round(run.frequency / 1e6), []).append(run.name)
    return groups


def report(runs, results, seconds, failures, full, retimer=False):
    for run in runs:
        if run.name in seconds:
            print(f"cpu_s_{run.name} = {seconds[run.name]:.1f}")
    for run in runs:
        result = results.get(run.name)
        if not result:
            continue
        print(f"bad_periods_{run.name} = {len(result['bad'])}")
        print(f"cycles_{run.name} = {len(result['cycles'])}")
        print(f"divider_error_ps_{run.name} = {max(abs(error) for _, error in result['cycles']) * 1e12:.3f}")
        for kind, index, value in result["bad"][:5]:
            print(f"{run.name}: {kind} wrong after divider edge {index} ({value:.4g}){transition(result, index)}",
                  file=sys.stderr)

    groups = frequency_groups(runs)
    for mhz, names in groups.items():
        if any(name in failures for name in names) or not all(name in results for name in names):
            continue
        for name, index, deviation in divider_check.latency_outliers({each: results[each] for each in names}):
            results[name]["bad"].append(("latency", index, deviation))
            print(f"{name}: latency wrong after divider edge {index} ({deviation:.4g})", file=sys.stderr)
        paths = np.concatenate([results[name]["paths"] for name in names])
        latencies = np.concatenate([results[name]["latencies"] for name in names])
        if not paths.size:
            continue
        print(f"skew_ps_{mhz} = {divider_check.spread(paths) * 1e12:.3f}")
        print(f"latency_ns_{mhz} = {np.max(latencies) * 1e9:.4f}")
        print(f"latency_min_ns_{mhz} = {np.min(latencies) * 1e9:.4f}")
        print(f"path_ns_{mhz} = {np.mean(paths) * 1e9:.4f}")

    delays = np.concatenate([result["word_delays"] for result in results.values()]) if results else np.array([])
    delays = delays[np.isfinite(delays)]
    if delays.size:
        print(f"word_delay_min_ns = {np.min(delays) * 1e9:.4f}")
        print(f"word_delay_max_ns = {np.max(delays) * 1e9:.4f}")

    if not full or failures:
        return
    # A run lost is a bench failure. A shortfall in what the judged runs showed counts as a wrong
    # period or edge, so the row still gets its figure and fails.
    missing = retimer_coverage(runs, results) if retimer else coverage(runs, results)
    if any(run.name not in results for run in runs):
        failures["coverage"] = "; ".join(missing)
        return
    for shortfall in missing:
        print(f"coverage: {shortfall}", file=sys.stderr)
    print(f"coverage_missing = {len(missing)}")
    print(f"cpu_s = {sum(seconds.values()):.1f}")
    faults = sum(len(result["bad"]) for result in results.values()) + len(missing)
    wrong = sum(len({index for _, index, _ in result["bad"]}) for result in results.values()) + len(missing)
    if not groups:
        print(f"bad_periods = {faults}")
        return
    # The worst skew and latency are printed only where every frequency retimed some edge.
    paths = [np.concatenate([results[name]["paths"] for name in names]) for names in groups.values()]
    latencies = [np.concatenate([results[name]["latencies"] for name in names]) for names in groups.values()]
    if all(len(values) for values in paths):
        print(f"skew_ps = {max(divider_check.spread(values) for values in paths) * 1e12:.3f}")
        print(f"latency_ns = {max(np.max(values) for values in latencies) * 1e9:.4f}")
    print(f"wrong_edges = {wrong}" if retimer else f"bad_periods = {faults}")


def program_runs(modulator_cycles, steps):
    runs = []
    for index, mhz in enumerate(FREQUENCIES_MHZ):
        frequency = mhz * 1e6
        runs.append(Run(f"moduli_{mhz}", frequency, False, moduli_program(index), steps=steps))
        runs.append(Run(f"offsets1_{mhz}", frequency, True, offsets_program(index, 1), steps=steps))
        runs.append(Run(f"offsets2_{mhz}", frequency, True, offsets_program(index, 2), steps=steps))
        runs.append(Run(f"dr11_{mhz}", frequency, True, dr11_program(), steps=steps))
        runs.append(Run(f"modulator_{mhz}", frequency, True, modulator_cycles=modulator_cycles, steps=steps))
    return runs


def row_runs(steps):
    """The divider alone at 1 GHz, through the moduli program and then the modulator's words."""
    return [Run("moduli_1000", ROW_FREQUENCY, False, moduli_program(0), steps=steps),
            Run("sequence_1000", ROW_FREQUENCY, False, modulator_cycles=SEQUENCE_CYCLES, steps=steps)]


def retimer_runs(corner, steps):
    """The retimer bench at one corner: a set of D at each of its frequencies, and the DR11 words."""
    if corner not in RETIMER_POINTS:
        raise BenchError(f"the retimer bench has no runs for corner {corner!r}")
    runs = [Run(f"offsets_{mhz}", mhz * 1e6, True, offsets_program(index), steps=steps)
            for mhz, index in RETIMER_POINTS[corner]]
    return runs + [Run("dr11_1000", 1e9, True, dr11_program(), steps=steps)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--row", action="store_true", help="the divider alone at 1 GHz, for divider_moduli")
    parser.add_argument("--retimer", action="store_true", help="the taps and the DR11 words where the program is bounded")
    parser.add_argument("--modulator-cycles", type=int, default=5)
    parser.add_argument("--steps", type=int, help="time steps a period in place of the bench's own")
    parser.add_argument("--reltol", type=float, default=1e-3)
    parser.add_argument("--only", default="", help="comma-separated run names, while working")
    options = parser.parse_args()
    jobs = int(os.environ.get("DIVIDER_JOBS", options.jobs))

    base = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    if options.row:
        runs = row_runs(options.steps)
    elif options.retimer:
        runs = retimer_runs(os.environ.get("SIGNOFF_CORNER", ""), options.steps)
    else:
        runs = program_runs(options.modulator_cycles, options.steps)
    if options.only:
        names = options.only.split(",")
        runs = [run for run in runs if run.name in names]
        if len(runs) != len(names):
            sys.exit(f"divider bench: unknown runs in {names}")

    seconds, failures = simulate(base, runs, header, netlist, jobs, options.reltol)
    results = {}
    for run in runs:
        if run.name in failures:
            continue
        try:
            results[run.name] = judge(base, run, vdd)
        except (waves.WaveError, OSError) as error:
            failures[run.name] = str(error)

    report(runs, results, seconds, failures, not options.only, options.retimer)
    if failures:
        for name, reason in failures.items():
            print(f"{name}: {reason}", file=sys.stderr)
        sys.exit(f"divider bench: {len(failures)} of {len(runs)} runs failed")


if __name__ == "__main__":
    main()
