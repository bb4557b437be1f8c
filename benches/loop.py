import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

# The model package goes first, because benches.model puts benches/ on the path, where
# benches/model.py would stand in for it.
from model import loop as model_loop, params as model_params  # isort: skip
from benches import loopmeas, ringosc, waves  # noqa: E402
from benches import model as model_bench  # noqa: E402
from benches.model_blocks import V_MID, BlockError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F_REF = 50e6
NINT = 15
K = 1027602
M = 2**20 - 3
TARGET = F_REF * (NINT + K / M)              # 799.0 MHz
FC = 2.5e6
R1 = 8e3
UNIT = 1.5e-6
PHASE_STEP = 2.5e-9                          # settling run, feedback late
# Transistor run, feedback late. The alignment takes one feedback edge, whose requantizer
# residue can differ from that of the ten cycles by up to one fine-phase step (156 ps at
# 800 MHz). With 300 ps the loop took the offset out within two cycles at tt, and the net
# charge of the ten cycles (about 1 fC) was of the order of the pump's mismatch; 1 ns keeps
# the feedback late over most of the ten cycles (trial at tt: mean offset +199 ps, 28 fC).
OFFSET = 1e-9
# The filter's capacitors to ground, from circuits/lf.spice: C1 (88 MIM cells of 30 x 30 um,
# 160 pF) with its 24 fF of wire, C2 (0.73 pF) with the pump node and routes (70 fF), and C3
# (0.29 pF) with the regulator input and route (30 fF).
FILTER_CAPS = {"v(xpll.xlf.c1)": 160.02e-12, "v(xpll.vctrl)": 0.80e-12, "v(xpll.vc3)": 0.32e-12}
SETTLE_STOP = 4.2e-6
REF_START = 10e-9
RESET_RELEASE = 1.1e-9                     # the logic's reset ends; an edge before it is not counted
LOGIC = ["rtl/hkmash_core.sv", "rtl/requantizer.sv", "rtl/phase_cal.sv", "rtl/fraction_path.sv",
         "rtl/bayfrac_cosim.sv", "benches/loop_logic.sv"]


class BenchError(RuntimeError):
    pass


# RUNNING

cpu_seconds = waves.child_cpu_seconds


def progress(text):
    waves.progress(f"loop {os.environ.get('SIGNOFF_CORNER', '')}: {text}")


def ahead():
    # This bench is the longest of a sign-off run and starts late in it, so it and every run it
    # starts go ahead of the other benches where the user may raise a priority (root in CI).
    try:
        os.nice(-10)
    except OSError:
        pass


def launch(folder, name, text):
    """Start ngspice on a deck in the background; the kit cells it lacks are written beside it."""
    deck = folder / f"{name}.sp"
    title, rest = text.split("\n", 1)
    deck.write_text(f'{title}\n.include "{kit_cells(folder, name, text)}"\n{rest}')
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    progress(f"{name} run started ({folder / deck.name})")
    return process


def collect(folder, name, process):
    """Wait for a run started by launch; returns its CPU seconds, or raises where it failed."""
    _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    text = (folder / f"{name}.log").read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "aborted" in line.lower()]
    if code != 0 or bad:
        progress(f"{name} run failed after {seconds:.1f} s CPU")
        raise BenchError(f"ngspice {name}: exit {code}; {bad[:3]}")
    progress(f"{name} run finished, {seconds:.1f} s CPU")
    return seconds


def ngspice(folder, name, text):
    return collect(folder, name, launch(folder, name, text))


def read_columns(path):
    try:
        return waves.read_wrdata(str(path))
    except waves.WaveError as error:
        raise BenchError(str(error)) from None


def compile_logic(folder, name, top, extra=()):
    files = [str(ROOT / path) for path in LOGIC] + [str(ROOT / path) for path in extra]
    command = ["iverilog", "-g2012", "-o", name, "-s", top, f"-P{top}.NINT={NINT}", f"-P{top}.K={K}", *files]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog {name}: {done.stderr.strip()[:300]}")


def kit_cells(folder, name, deck):
    """The kit's standard cells that a deck or its included netlists use and do not define."""
    own = [Path(path) for path in re.findall(r'(?im)^\.include\s+"?([^"\s]+)"?', deck)]
    text = deck + "\n".join(path.read_text() for path in own if not str(path).startswith(os.environ["PDK_ROOT"]))
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    wanted = sorted({name.lower() for name in re.findall(r"sky130_fd_sc_hd__\w+", text)} - defined)
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    source = library.read_text()
    parts = []
    for cell in wanted:
        found = re.search(rf"(?ims)^\.subckt {cell}\s.*?^\.ends", source)
        if not found:
            raise BenchError(f"the kit has no cell {cell}")
        parts.append(found.group(0))
    path = folder / f"{name}_kit_cells.spice"
    path.write_text("\n".join(parts) + "\n")
    return path


def bits(value, count):
    return [(int(value) >> index) & 1 for index in range(count)]


def trim_code(kvco):
    code = round(2 * math.pi * (NINT + K / M) * FC / (kvco * R1 * UNIT))
    return min(63, max(1, code))


# SHARED DECK PARTS

BRIDGES = """\
.model adc_bridge_mid adc_bridge in_low={half} in_high={half} rise_delay=10p fall_delay=10p
.model dac_bridge_rail dac_bridge out_low=0 out_high={vdd} out_undef={half} t_rise=100p t_fall=100p
"""


def header(paths, title):
    """Title, netlists, the IP's supply, the bench's own supply and the bridge models."""
    lines = [title] + [f'.include "{path}"' for path in paths]
    lines += ["vdd vdd 0 {vdd}", "vbench vddb 0 {vdd}", ".param half={vdd/2}", BRIDGES]
    return "\n".join(lines) + "\n"


def ties(names, values):
    return "\n".join(f"v{name} {name} 0 {{vdd*{value}}}" for name, value in zip(names, values)) + "\n"


def word_ports(count, stem):
    return " ".join(f"{stem}{index}" for index in reversed(range(count)))


# STEP 1: OPERATING POINT

def operating_point(folder, header_path, netlist_path):
    progress("operating-point search on the ring started, one short run after another")
    start = cpu_seconds()
    found = ringosc.find_operating_point(folder, header_path, netlist_path, TARGET, tol_v=0.002)
    progress(f"operating-point search finished, {found['runs']} points, {cpu_seconds() - start:.1f} s CPU")
    for key in ("band", "vctrl", "freq_hz", "vreg", "ireg_a", "kvco_hz_per_v", "kreg_hz_per_v", "direg_dvreg"):
        value = found.get(key)
        if value is None or not np.isfinite(value):
            raise BenchError(f"operating point has no {key}")
    if found["kvco_hz_per_v"] <= 0 or found["kreg_hz_per_v"] <= 0:
        raise BenchError("oscillator gain is not positive")
    return found


# STEP 2: SETTLING RUN

def settling_deck(paths, point, code, vdd):
    threshold_bits = 17
    start = 8 * NINT + 16
    first_feedback = REF_START + PHASE_STEP
    phi0 = start / 8 - TARGET * first_feedback
    capacitance = point["ireg_a"] / (point["vreg"] * point["freq_hz"])
    threshold = "(" + "+".join(f"{2**index}*v(fq{index})" for index in range(threshold_bits)) + ")/{vdd}"
    trim = bits(code, 6)
    text = header(paths, "Loop settling run with behavioural oscillator, divider and retimer")
    text += f"""
* REFERENCE
vref refsrc 0 pulse(0 {{vdd}} {REF_START - 0.1e-9} 100p 100p 9.9n 20n)
rref refsrc ref_clk 50
xrefbuf vdd 0 ref_clk refb refbuf
cw_refb refb 0 6f

* TRANSISTOR BLOCKS
xbias vdd 0 ib_cp ib_pfd ib_lf ib_reg vb_buf bias
cw_ib_pfd ib_pfd 0 36f
xpfd vdd 0 ib_pfd refb fb up upb dn dnb late pfd
xcp vdd 0 ib_cp up upb dn dnb 0 0 t0 t1 t2 t3 t4 t5 vctrl cp
xlf vdd 0 ib_lf vctrl vc3 0 lf
xreg vdd 0 ib_reg vc3 vreg reg
cw_vctrl vctrl 0 12f
cw_vc3 vc3 0 12f
cw_vreg vreg 0 30f
{ties([f"t{index}" for index in range(6)], trim)}
* BEHAVIOURAL OSCILLATOR
* Phase in cycles is v(phase) + f_target*time + phi0. The load stands for the ring on vreg.
cphase phase 0 1n
bphase 0 phase i=1n*({point["freq_hz"]}+{point["kreg_hz_per_v"]}*(v(vreg)-{point["vreg"]})-{TARGET})
bring vreg 0 i={point["ireg_a"]}+{point["direg_dvreg"]}*(v(vreg)-{point["vreg"]})
cring vreg 0 {capacitance}

* BEHAVIOURAL DIVIDER AND RETIMER
* The threshold counts from START, so that the bridge outputs at zero keep the feedback low.
bfeedback fbraw 0 v={{vdd}}*0.5*(1+tanh(20*(v(phase)+{TARGET}*time+{phi0}-({start}+{threshold})/8)))
xfbbuf fbraw 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2
cw_fb fb 0 18f
xfbclk fb 0 0 vddb vddb fbclk_a sky130_fd_sc_hd__buf_2
vrst rstsrc 0 pwl(0 {{vdd}} 0.2n {{vdd}} 0.3n 0 1n 0 {RESET_RELEASE} {{vdd}})
xrstbuf rstsrc 0 0 vddb vddb rstn_a sky130_fd_sc_hd__buf_2
abridge [rstn_a fbclk_a] [rstn_d fbclk_d] adc_bridge_mid
alogic [rstn_d fbclk_d] [{word_ports(threshold_bits, "fd")}] settle_model
.model settle_model d_cosim simulation="ivlng" sim_args=["./settle"]
* The threshold bits feed only the behavioural comparator, so they need no kit buffer.
adac [{word_ports(threshold_bits, "fd")}] [{word_ports(threshold_bits, "fq")}] dac_bridge_rail

.ic v(xlf.c1)={point["vctrl"]} v(vctrl)={point["vctrl"]} v(vc3)={point["vctrl"]} v(phase)=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 20p {SETTLE_STOP} 0 200p
wrdata settle.dat v(refb) v(fb) v(phase) v(vctrl) v(vreg)
.endc
.end
"""
    return text, phi0


def start_settling(folder, paths, point, code, vdd):
    compile_logic(folder, "settle", "loop_settle", ["benches/loop_settle.sv"])
    text, phi0 = settling_deck(paths, point, code, vdd)
    return launch(folder, "settle", text), phi0


def finish_settling(folder, process, phi0, vdd):
    seconds = collect(folder, "settle", process)
    wave = read_columns(folder / "settle.dat")
    time = wave["time"]
    ref = loopmeas.crossings(time, wave["v(refb)"], vdd / 2)
    feedback = loopmeas.crossings(time, wave["v(fb)"], vdd / 2)
    ref_times, error = loopmeas.pair_errors(ref, feedback, 1 / F_REF)
    series = {"ref_s": ref_times, "error_s": error, "complete": ref_times.size == ref.size}
    phase = loopmeas.interpolate(time, wave["v(phase)"], ref_times) + TARGET * ref_times + phi0
    try:
        locked, final = loopmeas.lock_time(ref_times, error, phase, TARGET)
    except loopmeas.MeasureError as error:
        print(f"settling run, no lock figures: {error}", file=sys.stderr)
        return {}, seconds, series
    return {"lock_us": locked * 1e6, "final_error_ps": final * 1e12}, seconds, series


# STEP 3: TEN REFERENCE CYCLES ON TRANSISTORS

# The ring and divider have settled from the preset by ALIGN_AT. With the reset word D = 20 the
# tt run found no rising feedback edge between reset and a stop at 35 ns, while a 45 ns run with
# the pump on had its edges at 14.3 and 34.3 ns. The retimer's output is high from power-up,
# which the check for a missing edge takes for an edge, so the stop leaves a margin past 35 ns.
ALIGN_AT = 40e-9
# The moved reference must not leave a feedback edge unpaired in the PFD, or every later feedback
# edge pairs with the next reference edge and the pump turns on holding down for most of a
# cycle. So the run aligns on the third feedback edge, stops ALIGN_AFTER past it, holds the
# reference low and lets it rise ALIGN_EDGE later, inside the moved reference's high half-period:
# that rising edge pairs with whatever the PFD holds.
ALIGN_AFTER = 2e-9
ALIGN_EDGE = 0.3e-9
ALIGN_LATE = 60e-9                         # where the divider's first cycle from power-up is long
# The logic's first cycle after reset is its pipeline fill, of modulus NINT with D unchanged, so
# the feedback train holds its phase from its second edge after reset, which is awaited until this
# long after the first (past NINT periods, short of the next edge). The fraction path fills over
# seven edges, and loop_logic.sv clocks five of them in at reset to keep this alignment.
SECOND_BY = (NINT + 2.5) / TARGET
# The ring's rate before alignment, from 12 ns (past its start from the preset) over 14 periods,
# which end by about 30 ns even 10% below 800 MHz.
RATE_FROM = 12e-9
RATE_EDGES = 14


def transistor_deck(paths, point, code, stop, aligned, vdd):
    """The whole loop from the preset. Where aligned, the run stops at ALIGN_AT (ALIGN_LATE if
    no feedback edge has come by then) or once the second feedback edge has come, whichever is
    later, and then just past the third. It sets the reference rate to the ring's rate over
    RATE_EDGES periods divided by the mean modulus, so that the ten cycles start in lock in
    frequency, moves the reference so that its next edge leads the third feedback edge's train by
    OFFSET at the PFD, turns the pump on ten nanoseconds after that edge, and stops eleven
    reference cycles later. Otherwise the pump is on from the start."""
    band = bits(point["band"], 4)
    trim = bits(code, 6)
    vctrl = point["vctrl"]
    text = header(paths, "Ten reference cycles of the whole loop on transistors")
    text += f"""
* REFERENCE
* The reference's rate and phase are the voltages on rate and del, which the run sets once the
* ring and the feedback train are seen.
vrate rate 0 {F_REF}
vdelay del 0 0
breference refsrc 0 v={{vdd}}/2*(1+tanh(70*sin(2*pi*v(rate)*(time-v(del)))))
rref refsrc ref_clk 50
"""
    ports = " ".join(["vdd", "0", "ref_clk"] + [f"clk{k}" for k in range(8)] + [f"b{k}" for k in range(4)]
                     + [f"t{k}" for k in range(6)] + ["0", "0", "0"] + [f"n{k}" for k in range(5)]
                     + [f"d{k}" for k in range(6)] + ["fb_clk", "late"])
    text += f"xpll {ports} pll\n"
    text += "\n* LANE LOADS\n"
    for k in range(8):
        text += (f"rlane{k} clk{k} lane{k} 20\ncw_lane{k}a clk{k} 0 15f\ncw_lane{k}b lane{k} 0 15f\n"
                 f"xlane{k}a lane{k} 0 0 vddb vddb lane{k}a_out sky130_fd_sc_hd__inv_2\n"
                 f"xlane{k}b lane{k} 0 0 vddb vddb lane{k}b_out sky130_fd_sc_hd__inv_2\n")
    text += "\n* CONTROLS\n" + ties([f"b{k}" for k in range(4)], band)
    for k, level in enumerate(trim):
        text += (f"vtrim{k} trimsrc{k} 0 {{vdd*{0 if aligned else level}}}\n"
                 f"xtrim{k} trimsrc{k} 0 0 vddb vddb t{k} sky130_fd_sc_hd__buf_2\n")
    text += f"""
* LOGIC
* Reset falls after time 0, because Icarus clears no register whose reset is low from the start.
xfbclk fb_clk 0 0 vddb vddb fbclk_a sky130_fd_sc_hd__buf_2
vrst rstsrc 0 pwl(0 {{vdd}} 0.2n {{vdd}} 0.3n 0 1n 0 {RESET_RELEASE} {{vdd}})
xrstbuf rstsrc 0 0 vddb vddb rstn_a sky130_fd_sc_hd__buf_2
abridge [rstn_a fbclk_a] [rstn_d fbclk_d] adc_bridge_mid
alogic [rstn_d fbclk_d] [wd10 wd9 wd8 wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0] logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["./logic"]
adac [wd10 wd9 wd8 wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0] [wa10 wa9 wa8 wa7 wa6 wa5 wa4 wa3 wa2 wa1 wa0] dac_bridge_rail
"""
    names = [f"d{k}" for k in range(6)] + [f"n{k}" for k in range(5)]
    for index, name in enumerate(names):
        text += f"xw{index} wa{index} 0 0 vddb vddb {name} sky130_fd_sc_hd__buf_2\n"
    probes = ["v(xpll.tap0)", "v(xpll.div)", "v(xpll.fb)", "v(xpll.refb)", "i(vdd)"]
    probes += list(FILTER_CAPS) + [f"v({name})" for name in names]
    text += f"""
.ic v(xpll.xlf.c1)={vctrl} v(xpll.vctrl)={vctrl} v(xpll.vc3)={vctrl} v(xpll.p0)=0 v(xpll.p4)={point["vreg"]}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save {" ".join(probes)} v(ref_clk)
"""
    # A looser tolerance cuts the CPU time by about a third on this deck. Its count, sign and
    # power are compared with a run at the default tolerance in the datasheet.
    text += "option reltol=3e-3\n"
    if aligned:
        text += f"""stop when time = {ALIGN_AT}
tran 5p {stop} 0 25p
meas tran ringa when v(xpll.tap0)={vdd / 2} rise=1 td={RATE_FROM}
meas tran ringb when v(xpll.tap0)={vdd / 2} rise={RATE_EDGES + 1} td={RATE_FROM}
let refrate = {RATE_EDGES} / (ringb - ringa) * {F_REF / TARGET}
print refrate
meas tran highest max v(xpll.fb) from={RESET_RELEASE} to={ALIGN_AT}
if highest < {vdd / 2}
stop when time = {ALIGN_LATE}
resume
end
meas tran first when v(xpll.fb)={vdd / 2} rise=1 td={RESET_RELEASE}
let second_by = first + {SECOND_BY}
let now = time[length(time) - 1]
if second_by > now
stop when time = $&second_by
resume
end
meas tran second when v(xpll.fb)={vdd / 2} rise=2 td={RESET_RELEASE}
let third_by = second + 1 / refrate + {ALIGN_AFTER}
stop when time = $&third_by
resume
meas tran feedback when v(xpll.fb)={vdd / 2} rise=3 td={RESET_RELEASE}
meas tran source when v(ref_clk)={vdd / 2} rise=1
meas tran buffered when v(xpll.refb)={vdd / 2} rise=1
let delay = feedback - {OFFSET} - (buffered - source)
let now = time[length(time) - 1]
let quiet = now - 0.75 / refrate
alter vrate dc = $&refrate
alter vdelay dc = $&quiet
let edge_at = now + {ALIGN_EDGE}
stop when time = $&edge_at
resume
alter vdelay dc = $&delay
let pump_on = feedback + {1 / F_REF - OFFSET + 10e-9}
print pump_on
let finish = pump_on + {11 / F_REF + 5e-9}
stop when time = $&pump_on
resume
"""
        text += "".join(f"alter vtrim{k} dc = {level * vdd}\n" for k, level in enumerate(trim))
        text += "stop when time = $&finish\nresume\n"
    else:
        text += f"tran 5p {stop} 0 25p\n"
    text += f"""wrdata ten.dat {" ".join(probes)}
.endc
.end
"""
    return text


def ring_frequency(ring, start, stop=np.inf):
    edges = ring[(ring > start) & (ring < stop)]
    if edges.size < 10:
        raise BenchError("tap 0 has too few edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


def start_transistors(folder, paths, point, code, vdd):
    compile_logic(folder, "logic", "loop_logic")
    stop = ALIGN_LATE + SECOND_BY + 14 / F_REF + 20e-9    # the run stops at finish, before this
    return launch(folder, "ten", transistor_deck(paths, point, code, stop, True, vdd))


def finish_transistors(folder, process, vdd):
    seconds = collect(folder, "ten", process)
    wave = read_columns(folder / "ten.dat")
    time = wave["time"]
    log = (folder / "ten.log").read_text()
    printed = re.search(r"(?m)^pump_on\s*=\s*(\S+)", log)
    rate = re.search(r"(?m)^refrate\s*=\s*(\S+)", log)
    if not printed or not rate:
        raise BenchError("the run did not report its reference rate and when the pump turned on")

    # Ten cycles from the first reference edge after the pump turned on.
    ref = loopmeas.crossings(time, wave["v(xpll.refb)"], vdd / 2)
    ref = ref[ref > float(printed.group(1))]
    if ref.size < 11:
        raise BenchError("fewer than ten reference cycles after the pump turned on")
    window = (ref[0] - 1e-9, ref[10] - 1e-9)

    division = loopmeas.crossings(time, wave["v(xpll.div)"], vdd / 2)
    feedback = loopmeas.crossings(time, wave["v(xpll.fb)"], vdd / 2)
    ref_times, error = loopmeas.pair_errors(ref[:10], feedback, 1 / F_REF)
    if ref_times.size != 10:
        raise BenchError("a feedback edge is missing in the ten cycles")
    offset = float(np.mean(error))
    start = float(error[0])
    division = division[(division > window[0] - 1 / F_REF) & (division < window[1])]
    sample = division - 50e-12
    level = {name: loopmeas.interpolate(time, wave[f"v({name})"], sample) > vdd / 2
             for name in [f"n{k}" for k in range(5)] + [f"d{k}" for k in range(6)]}
    modulus = sum(level[f"n{k}"].astype(int) << k for k in range(5))
    word = sum(level[f"d{k}"].astype(int) << k for k in range(6))
    moduli = np.concatenate(([0], modulus[:-1]))          # captured at the edge before
    ring = loopmeas.crossings(time, wave["v(xpll.tap0)"], vdd / 2)
    frequency = ring_frequency(ring, *window)
    errors = loopmeas.count_errors(division, feedback, moduli, word, ring)

    # The sign is read from the charge on the filter's capacitors, not from V_ctrl alone: the
    # pump's charge in ten cycles moves the 160 pF C1 by tens to hundreds of microvolts, while
    # V_ctrl, read 1 ns before a reference edge, still rings by up to 0.5 mV from the last pulse.
    nodes = [(capacitance, wave[name]) for name, capacitance in FILTER_CAPS.items()]
    charge_before, charge_after = loopmeas.stored_charge(time, nodes, window)
    sign = loopmeas.opposes(start, charge_before, charge_after)
    before, after = loopmeas.interpolate(time, wave["v(xpll.vctrl)"], window)
    c1_before, c1_after = loopmeas.interpolate(time, wave["v(xpll.xlf.c1)"], window)
    power = loopmeas.mean_power(time, -wave["i(vdd)"], vdd, *window)
    middle = loopmeas.interpolate(time, wave["v(xpll.vctrl)"], ref[:10] + 0.5 / float(rate.group(1)))
    first = int(np.searchsorted(division, ref_times[0] + error[0])) - 1
    if first < 0:
        raise BenchError("no divider edge before the first feedback edge of the ten cycles")
    series = {"ref_s": ref_times, "error_s": error, "vctrl_step_v": middle - before,
              "words": np.column_stack((modulus[first:], word[first:]))}
    return {"count_errors": errors, "correct_sign": sign, "power_mw": power * 1e3,
            "ten_cycle_start_offset_ps": start * 1e12,
            "ten_cycle_offset_ps": offset * 1e12, "ten_cycle_vctrl_step_mv": (after - before) * 1e3,
            "ten_cycle_c1_step_uv": (c1_after - c1_before) * 1e6,
            "ten_cycle_charge_fc": (charge_after - charge_before) * 1e15,
            "ten_cycle_ring_mhz": frequency / 1e6,
            "ten_cycle_reference_mhz": float(rate.group(1)) / 1e6}, seconds, series


def whole_loop(folder, paths, point, code, stop, vdd):
    """The whole loop on transistors from the preset, for its CPU time."""
    compile_logic(folder, "logic", "loop_logic")
    seconds = ngspice(folder, "ten", transistor_deck(paths, point, code, stop, False, vdd))
    return seconds


# STEP 4: MODEL AGAINST THE TRANSISTORS

# The band in use is measured at these offsets from the preset. The inner pair are the points
# from which the operating point takes its gain, and the outer pair cover the swing of V_ctrl in
# the settling run.
BAND_STEPS = (-0.05, -0.01, 0.01, 0.05)
ALIGN_CYCLES = 8                             # model cycles searched for the ten cycles' first edge
MODEL_ERRORS = (BlockError, ringosc.OscError, model_bench.hold.HoldError, model_bench.pfd_post.WaveError,
                model_loop.ModelError, model_params.ParamsError, OSError, KeyError, ValueError, IndexError)


def band_curve(point, rate):
    """The band's rate at the preset and at each of BAND_STEPS from it. The operating point's gain
    runs were made at two of the steps, so their rates are reused and rate(vctrl, guess) runs the rest."""
    made = {round(vctrl, 6): freq for vctrl, freq in point.get("gain_runs_hz", {}).items()}
    curve = {point["vctrl"]: point["freq_hz"]}
    for step in BAND_STEPS:
        vctrl = point["vctrl"] + step
        curve[vctrl] = made.get(round(vctrl, 6)) or rate(vctrl, point["freq_hz"] + step * point["kvco_hz_per_v"])
    return curve


def characterise(folder, point):
    """The model's parameters from this bench's own block runs at the corner, one ngspice at a
    time, beside the settling and transistor runs. Returns two parameter sets, with the ring's
    curve as the short runs measure it (early) and as the settled ring runs (settled), the ratio
    of the two, and their CPU seconds."""
    start = cpu_seconds()
    progress("model characterisation started")
    bench = model_bench.Bench()
    pump, pfd, held, divider = bench.pump(), bench.pfd(), bench.hold_path(), bench.divider()

    # BAND IN USE
    band = point["band"]
    curve = band_curve(point, lambda vctrl, guess: ringosc.measure(folder, bench.header, bench.netlist, band,
                                                                   vctrl, guess)["freq_hz"])
    volts = sorted(curve)
    frequencies = [curve[vctrl] for vctrl in volts]
    taps = bench.taps({band: float(np.interp(V_MID, volts, frequencies))})
    ac = bench.filter_and_regulator(taps)

    # SETTLED RING
    # The curve's runs end before the buffer tails' gate line has settled, while the ten cycles
    # run from about 90 to 290 ns after the transistor run's start, by when the ring has sped up
    # by 0.3 to 0.4% at ss. One settled run at the preset scales the whole curve. At ss a run
    # 50 mV above the preset sped up by 0.55% against 0.40% at the preset, so the scaled curve's
    # slope reads about 2% low.
    ratio = ringosc.settling(folder, bench.header, bench.netlist, band, point["vctrl"], point["freq_hz"])
    progress(f"settled ring {100 * (ratio - 1):+.3f}% against the curve's runs")

    # The model reads only the band that its preset selects, so the other bands repeat that
    # curve to fill the table and are listed as not measured.
    sets = {}
    for name, scale in (("early", 1.0), ("settled", ratio)):
        curves = [{"band": index, "vctrl_v": volts, "f_hz": [scale * value for value in frequencies]}
                  for index in range(ringosc.BANDS)]
        sets[name] = model_bench.parameters(pump, pfd, held, ac, divider, curves, taps,
                                            [f"ring.bands other than band {band}"])
        model_params.check(sets[name])
    model_loop.build("loop_model")
    seconds = cpu_seconds() - start
    progress(f"model characterisation finished, {seconds:.1f} s CPU")
    return sets, ratio, seconds


def model_run(folder, name, params, point, trim, phase, cycles):
    """The loop model from the transistor runs' preset, its first reference edge ahead of the
    second retimed edge by phase. Its parameters, words and cycles stay in the run folder."""
    # The model writes its plusargs with repr, which turns a numpy scalar into text that the
    # simulator reads as zero, so every value goes in as a Python number.
    preset = {"nint": NINT, "k": K, "band": int(point["band"]), "trim": int(trim), "vctrl": float(point["vctrl"])}
    (folder / f"{name}_params.json").write_text(json.dumps(params, indent=1) + "\n")
    return model_loop.run(params, preset, cycles, phase=float(phase), folder=folder / name)


def write_side_by_side(path, columns):
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    np.savetxt(path, rows, fmt="%.9e", header=" ".join(names), comments="")


def compare_settling(folder, params, point, code, series):
    if not series["complete"]:
        raise loopmeas.MeasureError("a reference cycle of the settling run has no feedback edge")
    error = series["error_s"]

    # The settling run pairs its first reference edge with the feedback edge before the logic's
    # pipeline fill of NINT periods, while the model pairs it with the edge after the fill. A
    # phase longer by the fill makes the model pair it with the earlier edge too.
    phase = error[0] + NINT / point["freq_hz"]
    model = model_run(folder, "model_settle", params, point, code, phase, error.size)
    write_side_by_side(folder / "model_settle.txt", {
        "cycle": np.arange(error.size), "ref_s": series["ref_s"], "settling_error_s": error,
        "model_error_s": model.pfd_error})
    return {"settling": loopmeas.difference_pct(error, model.pfd_error)}


def compare_transistors(folder, params, point, code, series):
    # The transistor run sets its reference to the ring's own rate over the mean modulus, which it
    # measures from 12 ns, before the ring has settled. The model's reference is therefore the
    # rate of the operating point's run at the preset, read in a window as early, while the
    # model's ring follows the settled curve.
    params = {**params, "f_ref_hz": float(point["freq_hz"]) / (NINT + K / M)}
    error, step = series["error_s"], series["vctrl_step_v"]
    cycles = error.size + ALIGN_CYCLES

    # The ten cycles start a few feedback edges after the logic's reset. A run with the pump off
    # finds that edge among the model's words and the reference edge that the model pairs with
    # it, and the model then skips the cycles before it, as the transistor run did with its pump
    # off. The model's divider counts the whole fill and the transistor run's divider only its
    # last edges, so the cycle is read from the model's run and not from the row of the words.
    free = model_run(folder, "model_free", params, point, 0, 0.0, cycles)
    row = loopmeas.sequence_offset(free.words, series["words"])
    skip = np.nonzero(free.paired_words() == row)[0]
    if skip.size != 1:
        raise loopmeas.MeasureError(f"{skip.size} of the model's {cycles} cycles pair the ten cycles' first words")
    skip = int(skip[0])
    phase = error[0] - free.pfd_error[skip] - skip / params["f_ref_hz"]
    model = model_run(folder, "model_ten", params, point, code, phase, error.size)
    if not np.array_equal(model.paired_words(), row + np.arange(error.size)):
        raise loopmeas.MeasureError("the model's cycles pair other divider words than the ten cycles")
    model_step = model.vctrl - point["vctrl"]
    write_side_by_side(folder / "model_ten.txt", {
        "cycle": np.arange(error.size), "ref_s": series["ref_s"], "transistor_error_s": error,
        "model_error_s": model.pfd_error, "transistor_vctrl_step_v": step, "model_vctrl_step_v": model_step})
    return {"vctrl": loopmeas.difference_pct(step, model_step),
            "phase": loopmeas.difference_pct(error, model.pfd_error)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--parts", default="settling,transistor",
                        help="runs after the operating point: settling, transistor, or whole")
    parts = parser.parse_args().parts.split(",")
    if not parts or not set(parts) <= {"settling", "transistor", "whole"}:
        sys.exit(f"loop bench: unknown parts {parts}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header_path, netlist_path = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    paths = [header_path, netlist_path, ROOT / "circuits/divider.spice", ROOT / "circuits/pll.spice"]
    ahead()

    start = cpu_seconds()
    point = operating_point(folder, header_path, netlist_path)
    code = trim_code(point["kvco_hz_per_v"])
    print(f"band = {point['band']}")
    print(f"vctrl_preset_v = {point['vctrl']:.5f}")
    print(f"preset_error_mv = {abs(point['freq_hz'] - TARGET) / point['kvco_hz_per_v'] * 1e3:.3f}")
    print(f"kvco_mhz_per_v = {point['kvco_hz_per_v'] / 1e6:.2f}")
    print(f"trim_code = {code}")
    print(f"cpu_operating_point_s = {cpu_seconds() - start:.1f}")
    sys.stdout.flush()

    if "whole" in parts:
        stop = 0.5e-6
        seconds = whole_loop(folder, paths, point, code, stop, vdd)
        print(f"whole_loop_us = {stop * 1e6:.2f}")
        print(f"cpu_whole_s = {seconds:.1f}")
        print(f"cpu_per_us_s = {seconds / (stop * 1e6):.1f}")
        print(f"cpu_for_3p5_us_h = {seconds / (stop * 1e6) * 3.5 / 3600:.2f}")
        return

    # The two runs are independent, so they go side by side, one thread each, and the model's
    # blocks are characterised on a third process meanwhile.
    # A run that holds no lock prints no figure; a simulation that fails fails the bench. Where
    # the model cannot run, model_err_pct is not printed, so its row fails while the rows of the
    # transistor runs are still judged.
    failed = []
    runs = {}
    starts = {"settling": lambda: (finish_settling, *start_settling(folder, paths, point, code, vdd)),
              "transistor": lambda: (finish_transistors, start_transistors(folder, paths, point, code, vdd))}
    for name in parts:
        try:
            runs[name] = starts[name]()
        except BenchError as error:
            print(f"{name} run: {error}", file=sys.stderr)
            failed.append(name)
    sets = None
    try:
        sets, ratio, seconds = characterise(folder, point)
        print(f"ring_settled_drift_pct = {100 * (ratio - 1):.4f}")
        print(f"cpu_model_characterisation_s = {seconds:.1f}")
    except MODEL_ERRORS as error:
        print(f"model characterisation: {error}", file=sys.stderr)
    sys.stdout.flush()

    # The settling run's behavioural ring follows the operating point's short runs, while the
    # ten transistor cycles come after most of the ring's settling, so each run is compared with
    # the model on its own curve.
    compare = {"settling": (compare_settling, "early"), "transistor": (compare_transistors, "settled")}
    differences = {}
    for name, (finish, process, *more) in runs.items():
        try:
            figures, seconds, series = finish(folder, process, *more, vdd)
            for key, value in figures.items():
                print(f"{key} = {value:.6g}")
            print(f"cpu_{name}_s = {seconds:.1f}")
        except loopmeas.MeasureError as error:
            print(f"{name} run, no figures: {error}", file=sys.stderr)
            continue
        except BenchError as error:
            print(f"{name} run: {error}", file=sys.stderr)
            failed.append(name)
            continue
        if sets is None:
            continue
        try:
            start = cpu_seconds()
            function, curve = compare[name]
            differences.update(function(folder, sets[curve], point, code, series))
            print(f"cpu_model_{name}_s = {cpu_seconds() - start:.1f}")
        except MODEL_ERRORS as error:
            print(f"model against the {name} run, no figures: {error}", file=sys.stderr)
        sys.stdout.flush()

    # AGREEMENT
    for name, value in differences.items():
        print(f"model_err_{name}_pct = {value:.3f}")
    if len(differences) == 3:
        print(f"model_err_pct = {loopmeas.worst_part(differences)[1]:.3f}")
    if failed:
        sys.exit(f"loop bench: the {' and '.join(failed)} simulation failed")


if __name__ == "__main__":
    main()
