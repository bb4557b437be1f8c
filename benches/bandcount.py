import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loop, ringosc, waves  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F_REF = 50e6
PERIOD = 1 / F_REF
WORD = (16, 0)                          # 800 MHz, far from the middle band at every corner
V_MID_SHARE = 9 / 19                    # the hold ladder of the filter
WINDOW = (0.5, 1.2)
SWING_V = 0.35                          # the ring's curve is fitted this far either side of V_mid
REF_START = 5e-9
STEP_S = 20e-12
LARGEST_STEP_S = 200e-12
CONTROL_LINE = re.compile(r"^controls band (\d+) trim (\d+) hold ([01]) force_up ([01]) force_down ([01])$")
CYCLES_LINE = re.compile(r"^cycles settle (\d+) count (\d+)$")
STEADY_LINE = re.compile(r"^steady ([01])$")


class CountError(RuntimeError):
    pass


# LOGIC

def parse_controls(text):
    """What the logic drives over its first band count, from the testbench's log. Each line must
    come once, and the controls must hold through the settling and the count."""
    found = {}
    for line in text.splitlines():
        for key, pattern in (("controls", CONTROL_LINE), ("cycles", CYCLES_LINE), ("steady", STEADY_LINE)):
            match = pattern.match(line.strip())
            if match:
                if key in found:
                    raise CountError(f"the testbench printed its {key} twice")
                found[key] = [int(value) for value in match.groups()]
    missing = {"controls", "cycles", "steady"} - set(found)
    if missing:
        raise CountError(f"the testbench printed no {', '.join(sorted(missing))}")
    if found["steady"] != [1]:
        raise CountError("the controls changed during the band count")
    band, trim, hold, force_up, force_down = found["controls"]
    settle, count = found["cycles"]
    if band > 15 or trim > 63 or settle < 1 or count < 1:
        raise CountError(f"band {band}, trim {trim}, {settle} settling and {count} counting cycles")
    return {"band": band, "trim": trim, "hold": hold, "force_up": force_up, "force_down": force_down,
            "settle": settle, "count": count}


def logic_controls(folder, word):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")) + [str(ROOT / "benches/band_count_tb.sv")]
    built = subprocess.run(["iverilog", "-g2012", "-o", "band_count", "-s", "band_count_tb", *sources], cwd=folder,
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise CountError(f"iverilog: {built.stderr.strip()[:500]}")
    done = subprocess.run(["vvp", "-n", "band_count", f"+nint={word[0]}", f"+k={word[1]}"], cwd=folder,
                          capture_output=True, text=True, timeout=300)
    (folder / "band_count.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CountError(f"vvp exit {done.returncode}: {done.stderr.strip()[:500]}")
    return parse_controls(done.stdout)


# RING FIT

def quadratic(x, y):
    """Coefficients (x0, a, b, c) of a + b u + c u^2, u = x - x0, through three points."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.shape != (3,) or y.shape != (3,) or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise CountError("a quadratic needs three finite points")
    if np.any(np.diff(np.sort(x)) <= 0):
        raise CountError("the points of a quadratic need three different abscissae")
    x0 = float(x[1])
    c, b, a = np.polyfit(x - x0, y, 2)
    return x0, float(a), float(b), float(c)


def expression(node, coefficients):
    x0, a, b, c = coefficients
    return f"(({c:.9e}*(v({node})-{x0:.9f})+{b:.9e})*(v({node})-{x0:.9f})+{a:.9e})"


# MEASUREMENT

def count_frequency(time, ref, phase, f_offset, first, count):
    """Mean ring frequency from reference edge first to edge first + count, where the ring's phase
    in periods is phase + f_offset t."""
    time, ref, phase = waves.checked(time, ref, phase)
    edges = waves.rising_edges(time, ref, (ref.max() + ref.min()) / 2)
    if first < 0 or count < 1 or edges.size < first + count + 1:
        raise CountError(f"{edges.size} reference edges, the count needs edge {first + count}")
    begin, end = edges[first], edges[first + count]
    theta = np.interp([begin, end], time, phase) + f_offset * np.array([begin, end])
    return float((theta[1] - theta[0]) / (end - begin)), (begin, end)


def pull_pct(f_count, f_band):
    if not (np.isfinite(f_count) and np.isfinite(f_band) and f_count > 0 and f_band > 0):
        raise CountError("frequencies must be positive")
    return 100 * (f_count / f_band - 1)


# DECK

def count_deck(header, netlist, controls, fit, vmid, f_offset, data):
    """PFD, pump, filter and regulator on transistors from the start of the first probe's settling,
    the C1 node at V_mid. The logic's outputs come through kit buffers at the levels that it holds
    over the count. The ring is its fitted curve on V_reg, loaded by its resistance and switched
    capacitance at V_mid, and the divider counts its phase at modulus NINT."""
    frequency, resistance, capacitance = fit
    levels = {f"t{k}": (controls["trim"] >> k) & 1 for k in range(6)}
    levels.update(fup=controls["force_up"], fdn=controls["force_down"], hold=controls["hold"])
    stop = REF_START + (controls["settle"] + controls["count"] + 1) * PERIOD + 2e-9
    first_feedback = REF_START + PERIOD / 2
    phi0 = WORD[0] - f_offset * first_feedback
    text = f"""Band count with the hold closed, PFD, pump, filter and regulator on transistors
.include "{header}"
.include "{netlist}"
vdd vdd 0 {{vdd}}
vbench vddb 0 {{vdd}}

* BIAS
xbias vdd 0 ib_cp ib_pfd ib_lf ib_reg vb_buf bias
cw_ib_cp ib_cp 0 36f
cw_ib_pfd ib_pfd 0 36f
cw_ib_lf ib_lf 0 24f
cw_ib_reg ib_reg 0 36f
cw_vb_buf vb_buf 0 24f

* REFERENCE
vref refsrc 0 pulse(0 {{vdd}} {REF_START - 0.1e-9:.6g} 100p 100p 9.9n {PERIOD:.6g})
rref refsrc ref_clk 50
xrefbuf vdd 0 ref_clk refb refbuf
cw_refb refb 0 6f

* PFD, PUMP, FILTER AND REGULATOR
xpfd vdd 0 ib_pfd refb fb up upb dn dnb late pfd
cw_up up 0 4f
cw_upb upb 0 4f
cw_dn dn 0 4f
cw_dnb dnb 0 4f
xlatebuf late 0 0 vddb vddb late_logic sky130_fd_sc_hd__buf_2
xcp vdd 0 ib_cp up upb dn dnb fup fdn t0 t1 t2 t3 t4 t5 vctrl cp
cw_vctrl vctrl 0 12f
xlf vdd 0 ib_lf vctrl vc3 hold lf
cw_vc3 vc3 0 12f
xreg vdd 0 ib_reg vc3 vreg reg
cw_vreg vreg 0 30f

* LOGIC OUTPUTS
"""
    for name, level in levels.items():
        text += (f"v{name} {name}_logic 0 {{vdd*{level}}}\n"
                 f"x{name} {name}_logic 0 0 vddb vddb {name} sky130_fd_sc_hd__buf_2\n")
    text += f"""
* BEHAVIOURAL RING AND DIVIDER
* Phase in periods is v(phase) + {f_offset:.6g} time. The ring's curve is that of the logic's band.
cphase phase 0 1n
bphase 0 phase i=1n*({expression("vreg", frequency)}-{f_offset:.9e})
rring vreg 0 {resistance:.6g}
cring vreg 0 {capacitance:.6g}
bdivider fbraw 0 v={{vdd}}/2*(1+tanh(40*sin(2*pi*(v(phase)+{f_offset:.9e}*time+{phi0:.9e})/{WORD[0]})))
xfbbuf fbraw 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2
cw_fb fb 0 18f

.ic v(xlf.c1)={vmid:.6f} v(vctrl)={vmid:.6f} v(vc3)={vmid:.6f} v(phase)=0
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(refb) v(fb) v(phase) v(vctrl) v(xlf.c1) v(vreg)
tran {STEP_S:.3g} {stop:.6g} 0 {LARGEST_STEP_S:.3g}
wrdata {data} v(refb) v(fb) v(phase) v(vctrl) v(xlf.c1) v(vreg)
.endc
.end
"""
    return text


# RUN

def ring_fit(folder, header, netlist, band, vmid):
    """The ring's frequency against V_reg through three runs of the ring at the band, and its
    resistance and switched capacitance at V_mid. A load fitted through the three currents had a
    falling branch below them, which ran V_reg away at the start of the ff run."""
    volts = [max(WINDOW[0], vmid - SWING_V), vmid, min(WINDOW[1], vmid + SWING_V)]
    points = [ringosc.measure(folder, header, netlist, band, vctrl) for vctrl in volts]
    vreg = [point["vreg"] for point in points]
    middle = points[1]
    fit = (quadratic(vreg, [point["freq_hz"] for point in points]),
           middle["vreg"] / middle["ireg_a"],
           middle["ireg_a"] / (middle["vreg"] * middle["freq_hz"]))
    return fit, points


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    vmid = V_MID_SHARE * vdd

    controls = logic_controls(folder, WORD)
    waves.progress(f"bandcount {corner}: the logic drives band {controls['band']}, trim {controls['trim']}, "
                   f"hold {controls['hold']} over its first count")
    start = loop.cpu_seconds()
    fit, points = ring_fit(folder, header, netlist, controls["band"], vmid)
    ring_seconds = loop.cpu_seconds() - start
    f_band = points[1]["freq_hz"]

    seconds = loop.ngspice(folder, "count", count_deck(header, netlist, controls, fit, vmid, f_band, "count.dat"))
    wave = waves.read_wrdata(str(folder / "count.dat"))
    time = waves.column(wave, "time")
    f_count, (begin, end) = count_frequency(time, waves.column(wave, "v(refb)"), waves.column(wave, "v(phase)"),
                                            f_band, controls["settle"], controls["count"])
    inside = (time >= begin) & (time <= end)
    vctrl = float(np.trapezoid(waves.column(wave, "v(vctrl)")[inside], time[inside]) / (end - begin))
    vc1 = float(np.trapezoid(waves.column(wave, "v(xlf.c1)")[inside], time[inside]) / (end - begin))
    pull = pull_pct(f_count, f_band)

    # FIGURES
    waves.print_figure("pull_pct", abs(pull))
    waves.print_figure("pull_signed_pct", pull)
    waves.print_figure("f_count_mhz", f_count / 1e6)
    waves.print_figure("f_band_mhz", f_band / 1e6)
    waves.print_figure("target_mhz", (WORD[0] + WORD[1] / loop.M) * F_REF / 1e6)
    waves.print_figure("vmid_v", vmid)
    waves.print_figure("vctrl_count_v", vctrl)
    waves.print_figure("vc1_count_v", vc1)
    waves.print_figure("band", controls["band"])
    waves.print_figure("trim_code", controls["trim"])
    waves.print_figure("hold", controls["hold"])
    waves.print_figure("cpu_ring_s", ring_seconds)
    waves.print_figure("cpu_count_s", seconds)


if __name__ == "__main__":
    try:
        main()
    except (CountError, waves.WaveError, loop.BenchError, ringosc.OscError, OSError, KeyError, ValueError,
            subprocess.TimeoutExpired) as error:
        print(f"bandcount bench failed: {error}", file=sys.stderr)
        sys.exit(1)
