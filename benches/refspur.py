import math
import os
import sys
from pathlib import Path

import numpy as np

from benches import loop, loopmeas, ringosc, waves

F_REF = 50e6
PERIOD = 1 / F_REF
HARMONICS = 5
SKEWS = (20e-12, -20e-12)                   # feedback late, then early
CYCLES = 12
MEASURED = 8                                # the last cycles of a run
STEP_S = 20e-12
FILTER_CAPS = {name.replace("xpll.", ""): capacitance for name, capacitance in loop.FILTER_CAPS.items()}


class SpurError(RuntimeError):
    pass


# ANALYSIS

def spur_dbc(kvco_hz_per_v, amplitudes, f_ref=F_REF):
    """Sideband of each ripple harmonic, in dBc. Harmonic k of peak A_k modulates the ring with an
    index Kvco A_k / (k f_ref), and each narrow-band sideband is half of that index."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if not (math.isfinite(kvco_hz_per_v) and kvco_hz_per_v > 0):
        raise SpurError("Kvco must be positive")
    if amplitudes.ndim != 1 or amplitudes.size == 0 or not np.all(np.isfinite(amplitudes)):
        raise SpurError("no ripple amplitudes")
    if np.any(amplitudes <= 0):
        raise SpurError("a ripple amplitude is not positive")
    order = np.arange(1, amplitudes.size + 1)
    index = kvco_hz_per_v * amplitudes / (order * f_ref)
    if np.any(index > 0.2):
        raise SpurError(f"modulation index {index.max():.3g} is too large for the narrow-band estimate")
    return 20 * np.log10(index / 2)


def balance_skew(charges):
    """Feedback skew at which the pump's net charge a cycle is zero, by a line through two runs.

    charges maps skew (s, positive late) to net charge a cycle (C)."""
    if len(charges) != 2:
        raise SpurError(f"need two skews, got {len(charges)}")
    (early, q_early), (late, q_late) = sorted(charges.items())
    if not early < 0 < late:
        raise SpurError("need one early and one late skew")
    slope = (q_late - q_early) / (late - early)
    if not slope > 0:
        raise SpurError("net charge does not rise with feedback lag")
    skew = early - q_early / slope
    if abs(skew) > 4 * max(late, -early):
        raise SpurError(f"balance skew {skew * 1e12:.1f} ps lies far outside the runs")
    return skew


# DECKS

def spur_deck(header_path, netlist_path, point, code, skew, data):
    trim = loop.bits(code, 6)
    vlock = point["vctrl"]
    resistance = point["vreg"] / point["ireg_a"]
    capacitance = point["ireg_a"] / (point["vreg"] * point["freq_hz"])
    text = f"""Reference spur, PFD, pump and filter in lock
.include "{header_path}"
.include "{netlist_path}"
vdd vdd 0 {{vdd}}

* BIAS
xbias vdd 0 ib_cp ib_pfd ib_lf ib_reg vb_buf bias
cw_ib_cp ib_cp 0 36f
cw_ib_pfd ib_pfd 0 36f
cw_ib_lf ib_lf 0 24f
cw_ib_reg ib_reg 0 36f

* REFERENCE AND FEEDBACK
* Both clocks come through copies of the reference buffer, the feedback skewed by the run's lag.
vref refsrc 0 pulse(0 {{vdd}} 5n 100p 100p 9.9n {PERIOD:.6g})
rref refsrc refin 50
xrefbuf vdd 0 refin ref refbuf
cw_ref ref 0 6f
vfb fbsrc 0 pulse(0 {{vdd}} {5e-9 + skew:.6g} 100p 100p 9.9n {PERIOD:.6g})
rfb fbsrc fbin 50
xfbbuf vdd 0 fbin fb refbuf
cw_fb fb 0 18f

* PFD AND PUMP
xpfd vdd 0 ib_pfd ref fb up upb dn dnb late pfd
cw_up up 0 4f
cw_upb upb 0 4f
cw_dn dn 0 4f
cw_dnb dnb 0 4f
xlatebuf late 0 0 vdd vdd latebuf sky130_fd_sc_hd__buf_2
vlow low 0 0
vhigh high 0 {{vdd}}
rfup low fup 1k
rfdn low fdn 1k
rhold low hold 1k
"""
    text += "".join(f"rt{k} {'high' if level else 'low'} t{k} 1k\n" for k, level in enumerate(trim))
    text += f"""xcp vdd 0 ib_cp up upb dn dnb fup fdn t0 t1 t2 t3 t4 t5 vctrl cp
cw_vctrl vctrl 0 12f

* FILTER AND REGULATOR INPUT
xlf vdd 0 ib_lf vctrl vc3 hold lf
cw_vc3 vc3 0 12f
* The regulator is the filter's load. The ring on its output is its mean current and switched
* capacitance at the lock point, as in the loop's settling run, so the regulator sits where it locks.
xreg vdd 0 ib_reg vc3 vreg reg
cw_vreg vreg 0 30f
rring vreg 0 {resistance:.6g}
cring vreg 0 {capacitance:.6g}

.ic v(xlf.c1)={vlock:.6f} v(vctrl)={vlock:.6f} v(vc3)={vlock:.6f}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran {STEP_S:.3g} {5e-9 + CYCLES * PERIOD:.6g} 0 {STEP_S:.3g}
wrdata {data} v(ref) v(fb) v(vctrl) v(vc3) v(xlf.c1)
.endc
.end
"""
    return text


def net_charge(wave, vdd, cycles):
    """Net charge a cycle into the filter over the last cycles, from the charge on its capacitors,
    read 5 ns before each reference edge, where the pump has long finished."""
    time = waves.column(wave, "time")
    edges = waves.rising_edges(time, waves.column(wave, "v(ref)"), vdd / 2)
    if edges.size < cycles + 1:
        raise SpurError(f"only {edges.size} reference edges")
    at = edges[-(cycles + 1)::cycles] - 5e-9
    nodes = [(capacitance, waves.column(wave, name)) for name, capacitance in FILTER_CAPS.items()]
    before, after = loopmeas.stored_charge(time, nodes, at)
    return (after - before) / cycles, edges


def run_skew(folder, header_path, netlist_path, point, code, skew, vdd):
    name = f"spur_{'late' if skew > 0 else 'early'}{abs(skew) * 1e12:.2f}ps".replace(".", "p")
    seconds = loop.ngspice(folder, name, spur_deck(header_path, netlist_path, point, code, skew, f"{name}.dat"))
    wave = waves.read_wrdata(str(folder / f"{name}.dat"))
    charge, edges = net_charge(wave, vdd, MEASURED)
    return wave, charge, edges, seconds


# RUN

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header_path, netlist_path = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    start = loop.cpu_seconds()
    point = ringosc.find_operating_point(folder, header_path, netlist_path, loop.TARGET, tol_v=0.002)
    kvco = point["kvco_hz_per_v"]
    code = loop.trim_code(kvco)
    ring_seconds = loop.cpu_seconds() - start

    charges, seconds = {}, []
    for skew in SKEWS:
        _, charges[skew], _, spent = run_skew(folder, header_path, netlist_path, point, code, skew, vdd)
        seconds.append(spent)
    skew = balance_skew(charges)
    wave, residue, edges, spent = run_skew(folder, header_path, netlist_path, point, code, skew, vdd)
    seconds.append(spent)

    # The window runs from mid-cycle to mid-cycle, away from the pump's pulses.
    time = waves.column(wave, "time")
    begin = edges[-(MEASURED + 1)] - PERIOD / 2
    ripple = {node: waves.harmonic_amplitudes(time, waves.column(wave, f"v({node})"), PERIOD, begin, MEASURED,
                                              HARMONICS) for node in ("vc3", "vctrl")}
    spurs = {node: spur_dbc(kvco, amplitudes) for node, amplitudes in ripple.items()}

    # FIGURES
    waves.print_figure("spur_dbc", float(spurs["vc3"].max()))
    waves.print_figure("spur_harmonic", int(np.argmax(spurs["vc3"])) + 1)
    for k in range(HARMONICS):
        waves.print_figure(f"spur_h{k + 1}_dbc", float(spurs["vc3"][k]))
        waves.print_figure(f"ripple_h{k + 1}_uv", float(ripple["vc3"][k]) * 1e6)
    waves.print_figure("spur_pump_node_dbc", float(spurs["vctrl"].max()))
    waves.print_figure("ripple_pump_node_h1_uv", float(ripple["vctrl"][0]) * 1e6)
    waves.print_figure("kvco_mhz_per_v", kvco / 1e6)
    waves.print_figure("band", point["band"])
    waves.print_figure("vctrl_lock_v", point["vctrl"])
    waves.print_figure("trim_code", code)
    waves.print_figure("balance_skew_ps", skew * 1e12)
    for run_skew_s, charge in sorted(charges.items()):
        waves.print_figure(f"charge_{'late' if run_skew_s > 0 else 'early'}_fc", charge * 1e15)
    waves.print_figure("charge_balanced_fc", residue * 1e15)
    waves.print_figure("cpu_ring_s", ring_seconds)
    waves.print_figure("cpu_pump_s", sum(seconds))


if __name__ == "__main__":
    try:
        main()
    except (SpurError, waves.WaveError, loopmeas.MeasureError, loop.BenchError, ringosc.OscError, OSError,
            KeyError) as error:
        print(f"refspur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
