import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from benches import ringosc

ROOT = Path(__file__).resolve().parent.parent
V_MID = 0.85
PUMP_CODES = (8, 32)
SAMPLER_STEP_S = 4e-12
SAMPLER_SPAN = 6                             # steps either side of zero; the ss offset lies beyond 8 ps
DIVIDER_TAP_HZ = 500e6
DIVIDER_MODULUS = 7
DIVIDER_WORD = 16                            # D at the centre of its range, in eighths
DIVIDER_CYCLES = 4
DIVIDER_WARMUP = 1
LATENCY_SPREAD_S = 5e-12
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small",
                     re.IGNORECASE | re.MULTILINE)


class BlockError(RuntimeError):
    pass


# RUNNING

def kit_cells(text, netlist):
    """Bodies of the kit's standard cells that a deck uses and neither it nor the netlist defines."""
    text = text + Path(netlist).read_text()
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    wanted = sorted({name.lower() for name in re.findall(r"sky130_fd_sc_hd__\w+", text)} - defined)
    if not wanted:
        return ""
    library = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    parts = []
    for cell in wanted:
        found = re.search(rf"(?ims)^\.subckt {cell}\s.*?^\.ends", library)
        if not found:
            raise BlockError(f"the kit has no cell {cell}")
        parts.append(found.group(0))
    return "\n".join(parts) + "\n"


def assemble(title, header, netlist, body, extra=()):
    includes = [f'.include "{header}"', f'.include "{netlist}"'] + [f'.include "{path}"' for path in extra]
    cells = kit_cells(body + "".join(Path(path).read_text() for path in extra), netlist)
    return "\n".join([title] + includes) + "\n" + cells + body


def run_deck(folder, name, text):
    """Run one deck to its end; returns the log and the CPU seconds, or raises where ngspice failed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    output = (folder / f"{name}.log").read_text(errors="replace")
    bad = FAILURE.findall(output)
    if code != 0 or bad:
        lines = [line for line in output.splitlines() if FAILURE.search(line)]
        raise BlockError(f"ngspice {name}: exit {code}; {lines[:3]}")
    return output, usage.ru_utime + usage.ru_stime


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise BlockError(f"'{text}' is not a number") from None
    if not math.isfinite(value):
        raise BlockError(f"'{text}' is not finite")
    return value


def lines_of(log, pattern, names):
    """Every match of pattern in the log as a dict; a repeated or unreadable line is an error."""
    found = {}
    for line in log.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        key = match.group(1)
        if key in found:
            raise BlockError(f"'{key}' printed twice")
        found[key] = {name: number(value) for name, value in zip(names, match.groups()[1:])}
    return found


def read_table(path):
    path = Path(path)
    if not path.exists():
        raise BlockError(f"no data file {path.name}")
    with path.open() as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise BlockError(f"{path.name}: {error}") from None
    if len(names) < 2 or data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise BlockError(f"{path.name} is empty or garbled")
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path.name} holds a value that is not a number")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def crossings(time, signal, level, rising=True):
    signal = np.asarray(signal, dtype=float) if rising else -np.asarray(signal, dtype=float)
    level = level if rising else -level
    below = signal < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - signal[index]) * (t1 - t0) / (signal[index + 1] - signal[index])


def mean_over(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2 or not stop > start:
        raise BlockError(f"no samples between {start:.4g} and {stop:.4g} s")
    return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


# PUMP

PUMP_LINE = re.compile(r"^pump code (\d+) iup (\S+) idn (\S+)$")


def pump_deck(codes=PUMP_CODES):
    sources = "\n".join(f"Vt{bit} t{bit}s 0 {{vdd*(floor(tc/{2**bit})-2*floor(tc/{2**(bit + 1)}))}}\n"
                        f"Rt{bit} t{bit}s t{bit} 1k" for bit in range(6))
    runs = "\n".join(f"""alterparam tc={code}
reset
tran 0.1n 100n 0 0.2n
meas tran iup{code} avg i(vout) from=30n to=48n
meas tran idn{code} avg i(vout) from=80n to=98n
echo "pump code {code} iup $&iup{code} idn $&idn{code}"
""" for code in codes)
    return f"""
.param tc={codes[0]}

* SUPPLY AND BIAS
Vdd vdd 0 {{vdd}}
Xbias vdd 0 ib_cp ib_pfd ib_lf ib_reg vb_buf bias
Cw_ib_cp ib_cp 0 36f
Cw_ib_pfd ib_pfd 0 36f
XMlf ib_lf ib_lf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMreg ib_reg ib_reg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REFERENCE AND FEEDBACK
* A common edge at 2 ns clears the PFD, the reference edge at 10 ns holds up on, and feedback
* edges at 50 and 60 ns clear it and hold down on.
Vref refsrc 0 pwl(0 0 2n 0 2.1n {{vdd}} 6n {{vdd}} 6.1n 0 10n 0 10.1n {{vdd}} 14n {{vdd}} 14.1n 0)
Rref refsrc refin 50
Xrefbuf vdd 0 refin ref refbuf
Vfb fbsrc 0 pwl(0 0 2n 0 2.1n {{vdd}} 6n {{vdd}} 6.1n 0 50n 0 50.1n {{vdd}} 54n {{vdd}} 54.1n 0 60n 0 60.1n {{vdd}}
+ 64n {{vdd}} 64.1n 0)
Rfb fbsrc fbin 50
Xfbbuf vdd 0 fbin fb refbuf
Cw_ref ref 0 6f
Cw_fb fb 0 6f
Xpfd vdd 0 ib_pfd ref fb up upb dn dnb late pfd
Cw_up up 0 4f
Cw_upb upb 0 4f
Cw_dn dn 0 4f
Cw_dnb dnb 0 4f
Xlatebuf late 0 0 vdd vdd latebuf sky130_fd_sc_hd__buf_2

* TRIM CODE
{sources}
Rfup 0 fup 1k
Rfdn 0 fdn 1k

* PUMP INTO V_MID
Xcp vdd 0 ib_cp up upb dn dnb fup fdn t0 t1 t2 t3 t4 t5 out cp
Vout out 0 {V_MID}

.option method=trap
.control
set num_threads=1
{runs}.endc
.end
"""


def pump_figures(log, codes=PUMP_CODES):
    """Unit current and up and down scales at V_mid, from the currents at every code."""
    found = lines_of(log, PUMP_LINE, ["iup", "idn"])
    up, down = [], []
    for code in codes:
        point = found.get(str(code))
        if point is None:
            raise BlockError(f"no pump line for code {code}")
        # The ammeter reads current into the source, so the down current prints negative.
        if not point["iup"] > 0 or not point["idn"] < 0:
            raise BlockError(f"code {code}: up {point['iup']:g} A and down {point['idn']:g} A have the wrong sign")
        up.append(point["iup"] / code)
        down.append(-point["idn"] / code)
    unit = (sum(up) + sum(down)) / (2 * len(codes))
    return {"unit_a": unit, "up_scale": float(np.mean(up)) / unit, "down_scale": float(np.mean(down)) / unit,
            "per_code": {code: (u * code, d * code) for code, u, d in zip(codes, up, down)}}


# PFD

def sampler_offsets(step=SAMPLER_STEP_S, span=SAMPLER_SPAN):
    return [index * step for index in range(-span, span + 1)]


def pfd_deck(step=SAMPLER_STEP_S, span=SAMPLER_SPAN, period=20e-9, start=5e-9, edge=100e-12):
    """The PFD deck of the pfd bench, the feedback period longer by one step, so that its lag grows by one
    step a cycle from -(span + 1) steps in the warm-up cycle to +span steps."""
    cycles = 2 * span + 2
    stop = start + cycles * period
    return f"""
* SUPPLY AND BIAS
Vdd vdd 0 {{vdd}}
Xbias vdd 0 ib_cp ib_pfd ib_lf ib_reg vb_buf bias
Cw_ib_pfd ib_pfd 0 36f

* REFERENCE AND FEEDBACK
Vref refsrc 0 pulse(0 {{vdd}} {start:.6e} {edge:g} {edge:g} {period / 2 - edge:.6e} {period:.6e})
Rref refsrc refin 50
Xrefbuf vdd 0 refin ref refbuf
Cw_ref ref 0 6f
Vfb fbsrc 0 pulse(0 {{vdd}} {start - (span + 1) * step:.6e} {edge:g} {edge:g} {period / 2 - edge:.6e} {period + step:.6e})
Rfb fbsrc fbin 50
Xfbbuf vdd 0 fbin fb refbuf
Cw_fb fb 0 6f

* DEVICE UNDER TEST AND PUMP GATES
Xpfd vdd 0 ib_pfd ref fb up upb dn dnb late pfd
Cw_up up 0 4f
Cw_upb upb 0 4f
Cw_dn dn 0 4f
Cw_dnb dnb 0 4f
XGup up vdd 0 0 0 vdd vdd gup sky130_fd_sc_hd__a21o_2
XGupb upb vdd 0 0 0 vdd vdd gupb sky130_fd_sc_hd__a21o_2
XGdn dn vdd 0 0 0 vdd vdd gdn sky130_fd_sc_hd__a21o_2
XGdnb dnb vdd 0 0 0 vdd vdd gdnb sky130_fd_sc_hd__a21o_2
Cgup gup 0 20f
Cgupb gupb 0 20f
Cgdn gdn 0 20f
Cgdnb gdnb 0 20f
Cw_late late 0 20f
Xlatebuf late 0 0 vdd vdd latebuf sky130_fd_sc_hd__buf_2

* Without a least breakpoint spacing the run stalls on a feedback edge with a time step of 1e-23 s.
.option method=trap minbreak=1e-13
.tran 10p {stop:.6e} 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata model_pfd.dat v(vdd) v(refin) v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(late)
.endc
.end
"""


def sampler_offset(offsets, late):
    """Feedback lag at which the sampler turns from early to late, midway between the two offsets."""
    pairs = sorted(zip(offsets, late))
    if len(pairs) < 2:
        raise BlockError("need at least two sampler points")
    levels = [level for _, level in pairs]
    if any(level not in (0, 1) for level in levels):
        raise BlockError(f"sampler levels {levels} are not logic levels")
    flips = [index for index in range(1, len(levels)) if levels[index] != levels[index - 1]]
    if len(flips) != 1 or levels[0] != 0:
        raise BlockError(f"sampler does not turn once from early to late over the sweep: {levels}")
    index = flips[0]
    return (pairs[index - 1][0] + pairs[index][0]) / 2


# FILTER AND REGULATOR, AC

FILTER_DEVICES = {"r1": "XR1", "r3": "XR3", "c1": "XC1", "c2": "XC2", "c3": "XC3"}
AC_LOW_HZ = 1e3
AC_CAP_HZ = 1e6


def subcircuit(text, name):
    found = re.search(rf"(?ims)^\.subckt {name}\s.*?^\.ends", text)
    if not found:
        raise BlockError(f"the netlist has no subcircuit {name}")
    return found.group(0)


def filter_elements(lf_text):
    """Kit devices and sizes of R1, C1, C2, R3 and C3 as drawn in the filter cell."""
    elements = {}
    for key, name in FILTER_DEVICES.items():
        found = re.search(rf"(?im)^{name}\s+\S+\s+\S+(?:\s+\S+)?\s+(sky130_fd_pr__\S+)\s+([^$\n]*)", lf_text)
        if not found:
            raise BlockError(f"the filter cell has no {name}")
        elements[key] = (found.group(1), found.group(2).strip())
    return elements


def wire_caps(text, nodes):
    """Sum of the plain wire capacitors on each node of a netlist, in farads."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    total = dict.fromkeys(nodes, 0.0)
    for line in text.splitlines():
        found = re.match(r"(?i)^\s*c\w*\s+(\S+)\s+(\S+)\s+([0-9.]+)([fpn])\b", line)
        if not found:
            continue
        for node in nodes:
            if node in (found.group(1).lower(), found.group(2).lower()):
                total[node] += float(found.group(3)) * scale[found.group(4).lower()]
    return total


def ac_deck(elements, load_ohm, load_f):
    devices = []
    for key, (model, sizes) in elements.items():
        if key.startswith("r"):
            devices += [f"v{key}a {key}a 0 dc {V_MID} ac 1", f"v{key}b {key}b 0 dc {V_MID}",
                        f"x{key} {key}a {key}b 0 {model} {sizes}"]
        else:
            devices += [f"v{key} {key}a 0 dc {V_MID} ac 1", f"x{key} {key}a 0 {model} {sizes}"]
    devices = "\n".join(devices)
    return f"""
* SUPPLY
Vdd vdd 0 {{vdd}}

* FILTER DEVICES, EACH ON ITS OWN SOURCE
{devices}

* PUMP OUTPUT, IDLE AT CODE 8
Xbias1 vdd 0 ib_cp ib_pfd1 ib_lf1 ib_reg1 vb_buf1 bias
XMp1 ib_pfd1 ib_pfd1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl1 ib_lf1 ib_lf1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr1 ib_reg1 ib_reg1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vup up 0 0
Vupb upb 0 {{vdd}}
Vdn dn 0 0
Vdnb dnb 0 {{vdd}}
Vt3 t3 0 {{vdd}}
Xcp vdd 0 ib_cp up upb dn dnb 0 0 0 0 0 t3 0 0 pout cp
Vpout pout 0 dc {V_MID} ac 1

* REGULATOR WITH THE RING AS A LOAD
* The ring draws its mean current at its mean V_reg through the resistor, and the capacitor switches
* the charge it moves each cycle.
Xbias2 vdd 0 ib_cp2 ib_pfd2 ib_lf2 ib_reg vb_buf2 bias
XMc2 ib_cp2 ib_cp2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp2 ib_pfd2 ib_pfd2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl2 ib_lf2 ib_lf2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vvc3 vc3 0 dc {V_MID} ac 1
Xreg vdd 0 ib_reg vc3 vreg reg
Rring vreg 0 {load_ohm:.6g}
Cring vreg 0 {load_f:.6g}
Cw_vreg vreg 0 30f

.control
set num_threads=1
op
print v(vreg)
ac dec 40 {AC_LOW_HZ:g} 1e10
let fr = real(frequency)
let ir1 = mag(i(vr1a))
let ir3 = mag(i(vr3a))
let ic1 = imag(i(vc1))
let ic2 = imag(i(vc2))
let ic3 = imag(i(vc3))
let ipump = imag(i(vpout))
let ireg = imag(i(vvc3))
let greg = mag(v(vreg))
let preg = ph(v(vreg))
set wr_singlescale
set wr_vecnames
wrdata model_ac.dat fr ir1 ir3 ic1 ic2 ic3 ipump ireg greg preg
.endc
.end
"""


def at_frequency(table, name, frequency):
    freq = table["fr"]
    if not freq[0] <= frequency <= freq[-1]:
        raise BlockError(f"{frequency:g} Hz lies outside the AC sweep")
    return float(np.interp(np.log(frequency), np.log(freq), table[name]))


def ac_figures(table, wires):
    """R and C of the filter's devices, the pump and regulator input capacitance, the regulator's gain and pole."""
    for name in ("fr", "ir1", "ir3", "ic1", "ic2", "ic3", "ipump", "ireg", "greg"):
        if name not in table:
            raise BlockError(f"AC table has no column {name}")
    omega_cap = 2 * math.pi * AC_CAP_HZ
    result = {
        "r1_ohm": 1 / at_frequency(table, "ir1", AC_LOW_HZ),
        "r3_ohm": 1 / at_frequency(table, "ir3", AC_LOW_HZ),
    }
    # The AC source pushes current out of its plus node, so a capacitor reads negative.
    for key in ("c1", "c2", "c3", "pump", "reg"):
        column = "ipump" if key == "pump" else "ireg" if key == "reg" else f"i{key}"
        value = -at_frequency(table, column, AC_CAP_HZ) / omega_cap
        if not value > 0:
            raise BlockError(f"{key} capacitance is not positive: {value:g} F")
        result[f"{key}_f"] = value
    for key in ("r1_ohm", "r3_ohm"):
        if not result[key] > 0:
            raise BlockError(f"{key} is not positive")
    result["c2_total_f"] = result["c2_f"] + result["pump_f"] + wires["vctrl"]
    result["c3_total_f"] = result["c3_f"] + result["reg_f"] + wires["vc3"]

    gain = table["greg"]
    low = at_frequency(table, "greg", AC_LOW_HZ)
    below = np.nonzero(gain < low / math.sqrt(2))[0]
    if not low > 0 or below.size == 0 or below[0] == 0:
        raise BlockError("the regulator's response does not fall 3 dB inside the sweep")
    index = below[0]
    freq = table["fr"]
    level = low / math.sqrt(2)
    fraction = (gain[index - 1] - level) / (gain[index - 1] - gain[index])
    pole = math.exp(math.log(freq[index - 1]) + fraction * (math.log(freq[index]) - math.log(freq[index - 1])))
    result["reg_gain"] = low
    result["reg_pole_hz"] = pole
    return result


# HOLD PATH

def hold_deck():
    with open(ROOT / "benches" / "hold.sp") as handle:
        return handle.read().split("\n", 1)[1]


# RING TAPS

def tap_errors(time, taps, vdd, periods):
    """Mean delay error of each tap against eight equal steps from tap 0, mean removed, over the last periods.
    Each edge is looked for within half a period of its own ideal instant, so a late tap 7 is not
    taken for an early one."""
    edges = [crossings(time, tap, vdd / 2) for tap in taps]
    if len(edges) != 8:
        raise BlockError("need eight taps")
    zero = edges[0]
    if zero.size < periods + 2:
        raise BlockError(f"tap 0 has {zero.size} edges, need {periods + 2}")
    starts = zero[-(periods + 1):-1]
    period = float(np.mean(np.diff(zero[-(periods + 1):])))
    errors = np.zeros(8)
    for phase in range(8):
        offsets = []
        for start in starts:
            ideal = start + phase * period / 8
            later = edges[phase][(edges[phase] >= ideal - period / 2) & (edges[phase] < ideal + period / 2)]
            if later.size != 1:
                raise BlockError(f"tap {phase}: {later.size} edges in the period from {start:.4g} s")
            offsets.append(later[0] - ideal)
        errors[phase] = np.mean(offsets)
    return list(errors - errors.mean()), period


# DIVIDER AND RETIMER

def divider_deck(frequency=DIVIDER_TAP_HZ, modulus=DIVIDER_MODULUS, word=DIVIDER_WORD, cycles=DIVIDER_CYCLES):
    period = 1 / frequency
    stop = (2 + cycles * modulus) * period
    step = ringosc.largest_step(frequency)
    taps = []
    for phase in range(8):
        taps.append(f"vph{phase} ph{phase} 0 pulse(0 {{vdd}} {2 * period + phase * period / 8:.5e} 50p 50p "
                    f"{period / 2 - 50e-12:.5e} {period:.5e})")
        taps.append(f"xtap{phase} ph{phase} 0 0 vdd vdd t{phase} sky130_fd_sc_hd__buf_2")
    bits = [f"vn{bit} n{bit} 0 {{vdd*{(modulus >> bit) & 1}}}" for bit in range(5)]
    bits += [f"vd{bit} d{bit} 0 {{vdd*{(word >> bit) & 1}}}" for bit in range(6)]
    return "\n".join([
        "",
        "* SUPPLY",
        "vsupply vdd 0 {vdd}",
        "",
        "* TAPS, EACH THROUGH A KIT BUFFER",
        *taps,
        "xtapdiv ph0 0 0 vdd vdd ck sky130_fd_sc_hd__buf_2",
        "",
        "* STATIC WORD",
        *bits,
        "",
        "* DEVICES UNDER TEST",
        "xdivider vdd 0 ck n0 n1 n2 n3 n4 out divider",
        "xretimer vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 out d0 d1 d2 d3 d4 d5 fb retimer",
        "xfbload fb vdd 0 0 vdd vdd fbin sky130_fd_sc_hd__dfxtp_1",
        "cfbwire fb 0 10f",
        "xfbclk out 0 0 vdd vdd fbclk sky130_fd_sc_hd__buf_2",
        "",
        ".save v(ck) v(out) v(fb) v(t0)",
        "* Start from zero, because the operating point leaves the flop loops balanced at mid-rail.",
        # At ff a fiftieth of a 500 MHz period (40 ps) took 33 839 iterations and 207 s, with 664
        # steps rejected; 20 ps took 20 563 iterations and 109 s, with 5 (see ringosc.largest_step).
        f".tran {step:.4e} {stop:.5e} 0 {step:.4e} uic",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata model_divider.dat v(ck) v(out) v(fb) v(t0)",
        ".endc",
        ".end",
        "",
    ])


def divider_latency(table, vdd, modulus=DIVIDER_MODULUS, word=DIVIDER_WORD, warmup=DIVIDER_WARMUP):
    """Divider output after the falling tap-0 edge that clocks it, and retimer output after the divider, less D."""
    for name in ("time", "v(ck)", "v(out)", "v(fb)"):
        if name not in table:
            raise BlockError(f"divider table has no column {name}")
    time = table["time"]
    clock = crossings(time, table["v(ck)"], vdd / 2, rising=False)
    clock_rise = crossings(time, table["v(ck)"], vdd / 2)
    outs = crossings(time, table["v(out)"], vdd / 2)
    fbs = crossings(time, table["v(fb)"], vdd / 2)
    if clock_rise.size < 3 or outs.size < warmup + 2:
        raise BlockError(f"{outs.size} divider edges, need {warmup + 2}")
    period = float(np.median(np.diff(clock_rise)))
    outs = outs[warmup:]
    lengths = np.diff(outs)
    if np.any(np.abs(lengths - modulus * period) > period / 32):
        raise BlockError(f"divider periods {lengths / period} are not {modulus} tap periods")
    divider, retimer = [], []
    for index, edge in enumerate(outs[:-1]):
        earlier = clock[clock < edge]
        if earlier.size == 0:
            raise BlockError("no clock edge before a divider edge")
        divider.append(edge - earlier[-1])
        inside = fbs[(fbs > edge) & (fbs < outs[index + 1])]
        if inside.size != 1:
            raise BlockError(f"{inside.size} retimed edges after divider edge {index}")
        retimer.append(inside[0] - edge - word * period / 8)
    for name, values in (("divider", divider), ("retimer", retimer)):
        if max(values) - min(values) > LATENCY_SPREAD_S:
            raise BlockError(f"{name} latency spreads over {1e12 * (max(values) - min(values)):.1f} ps")
    return {"divider_s": float(np.mean(divider)), "retimer_s": float(np.mean(retimer)), "period_s": period,
            "edges": len(retimer)}
