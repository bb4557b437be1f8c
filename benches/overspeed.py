import os
import sys
from pathlib import Path

import numpy as np

from benches import loop, waves

ROOT = Path(__file__).resolve().parent.parent
MODULUS = 15                                # the loop's N_int
CODE = 63                                   # strongest pull, as a stuck-up acquisition leaves it
# The ring stops at this input and starts again on the ramp well below 1.0 GHz at every corner.
# A higher start is not safe, because at 1.0 V the ring already runs above 1.0 GHz at tt.
START_V = 0.80
START_S = 8e-9
RAMP_S = 32e-9
STOP_S = 62e-9
STEP_S = 8e-12
FLOOR_HZ = 1.0e9
REFERENCE_S = 20e-9
# Counts are read at the divider's clock edge, about this long before each output edge (tap
# buffer and divider), because on the ramp a fixed delay in time reads as a growing count.
LATENCY_S = 0.7e-9
TOLERANCE = 0.5                             # a count is the nearest whole number of ring periods


class OverspeedError(RuntimeError):
    pass


# ANALYSIS

def checked_edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise OverspeedError(f"a {name} edge time is not a number")
    if np.any(np.diff(edges) <= 0):
        raise OverspeedError(f"{name} edge times do not increase")
    return edges


def floor_crossing(ring_edges, floor_hz):
    """Start of the last ring period shorter than 1/floor_hz after one that is not.

    The ring must run slower than floor_hz somewhere, and faster from there to the end.
    """
    ring = checked_edges(ring_edges, "ring")
    if ring.size < 3:
        raise OverspeedError("fewer than two ring periods")
    slow = np.nonzero(np.diff(ring) >= 1 / floor_hz)[0]
    if slow.size == 0:
        raise OverspeedError(f"the ring starts above {floor_hz / 1e6:.0f} MHz")
    if slow[-1] == ring.size - 2:
        raise OverspeedError(f"the ring ends below {floor_hz / 1e6:.0f} MHz")
    return float(ring[slow[-1] + 1])


def sweep_outcome(ring_edges, divider_edges, modulus, start, stop, reference):
    """The divider's record over [start, stop] of a ring sweep.

    Each period between divider edges is counted in ring periods. count_right_hz is the highest
    ring frequency over a right period before the first wrong one, and count_over_max the
    largest count above the modulus. The stretches before the first edge and after the last
    count as at least floor(length + tolerance) where that exceeds the modulus. edges_min is
    the fewest divider edges in a reference cycle, over the whole cycles that end at stop.
    """
    if not modulus >= 1:
        raise OverspeedError(f"modulus {modulus} below 1")
    ring = checked_edges(ring_edges, "ring")
    divider = checked_edges(divider_edges, "divider")
    if not (start < stop and reference > 0):
        raise OverspeedError("the window is empty")
    ring = ring[(ring >= start) & (ring <= stop)]
    if ring.size < 2 * modulus + 1:
        raise OverspeedError(f"only {max(ring.size - 1, 0)} ring periods in the window, need {2 * modulus}")
    cycles = int((stop - start) // reference)
    if cycles < 1:
        raise OverspeedError("the window holds no whole reference cycle")

    bounds = stop - reference * np.arange(cycles, -1, -1)
    edges_min = int(np.min(np.diff(np.searchsorted(divider, bounds))))

    divider = divider[(divider >= ring[0]) & (divider <= ring[-1])]
    phase = np.interp(divider, ring, np.arange(ring.size, dtype=float))
    lengths = np.diff(phase)
    span = float(ring.size - 1)
    gaps = [phase[0], span - phase[-1]] if divider.size else [span]
    partial = [int(np.floor(gap + TOLERANCE)) - modulus for gap in gaps if gap >= modulus + TOLERANCE]
    counts = [int(round(length)) - modulus for length in lengths]
    count_over_max = max([0, *partial, *counts])

    count_right_hz = 0.0
    if divider.size and phase[0] <= modulus + TOLERANCE:
        for k, length in enumerate(lengths):
            if abs(length - modulus) >= TOLERANCE:
                break
            count_right_hz = max(count_right_hz, length / (divider[k + 1] - divider[k]))
    return {"count_right_hz": count_right_hz, "edges_min": edges_min, "count_over_max": count_over_max}


def ring_rate(ring_edges, start, stop):
    edges = checked_edges(ring_edges, "ring")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise OverspeedError("fewer than two ring periods in the window")
    return (edges.size - 1) / (edges[-1] - edges[0])


# DECK

def deck(header_path, netlist_path, vdd):
    trim = loop.bits(CODE, 6)
    text = f"""Ring swept from below 1.0 GHz to its ceiling at the fastest band
.include "{header_path}"
.include "{netlist_path}"
.include "{ROOT / 'circuits/divider.spice'}"
vdd vdd 0 {{vdd}}

* BIAS
xbias vdd 0 ib_cp ib_pfd ib_lf ib_reg vb_buf bias
cw_ib_cp ib_cp 0 36f
cw_ib_lf ib_lf 0 24f
cw_ib_reg ib_reg 0 36f
xmpfd ib_pfd ib_pfd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PUMP FORCED UP INTO THE FILTER
* They stay as the bias block's loads, and the filter's output is left on a node of its own.
vlow low 0 0
vhigh high 0 {{vdd}}
rup low up 1k
rdn low dn 1k
rupb high upb 1k
rdnb high dnb 1k
rfup high fup 1k
rfdn low fdn 1k
rhold low hold 1k
"""
    text += "".join(f"rt{k} {'high' if level else 'low'} t{k} 1k\n" for k, level in enumerate(trim))
    text += f"""xcp vdd 0 ib_cp up upb dn dnb fup fdn t0 t1 t2 t3 t4 t5 vctrl cp
cw_vctrl vctrl 0 12f
xlf vdd 0 ib_lf vctrl vc3_filter hold lf

* SWEEP
* The forced pump takes V_ctrl to vdd, so the ramp ends there and holds for the last reference
* cycle, which gives the ceiling.
vsweep vc3 0 pwl(0 {START_V} {START_S:.4g} {START_V} {START_S + RAMP_S:.4g} {vdd} {STOP_S:.4g} {vdd})

* REGULATOR AND RING, BAND 0
xreg vdd 0 ib_reg vc3 vreg reg
cw_vreg vreg 0 30f
xring vreg 0 p0 p1 p2 p3 p4 p5 p6 p7 0 0 0 0 ring
"""
    text += "".join(f"cw_p{k} p{k} 0 6f\n" for k in range(8))
    text += "\n* PHASE BUFFERS AND LANE LOADS\n"
    for k in range(8):
        text += (f"xpb{k} vdd 0 p{k} p{(k + 4) % 8} vb_buf clk{k} tap{k} phase_buf\n"
                 f"cw_tap{k} tap{k} 0 18f\n"
                 f"rlane{k} clk{k} lane{k} 20\ncw_lane{k}a clk{k} 0 20f\ncw_lane{k}b lane{k} 0 20f\n"
                 f"xlane{k}a lane{k} 0 0 vdd vdd lane{k}a_out sky130_fd_sc_hd__inv_2\n"
                 f"xlane{k}b lane{k} 0 0 vdd vdd lane{k}b_out sky130_fd_sc_hd__inv_2\n")
    text += "".join(f"xdummy{k} tap{k} 0 0 vdd vdd dummy{k} sky130_fd_sc_hd__clkinv_4\n" for k in range(1, 8))
    text += "\n* DIVIDER\n"
    text += "".join(f"rn{k} {'high' if level else 'low'} n{k} 1k\n" for k, level in enumerate(loop.bits(MODULUS, 5)))
    text += f"""xdiv vdd 0 tap0 n0 n1 n2 n3 n4 div divider
cw_div div 0 7f
xfbclk div 0 0 vdd vdd fb_clk sky130_fd_sc_hd__buf_2
* The retimer's input on div is its capture flop's clock pin.
xretload div high 0 0 vdd vdd retq sky130_fd_sc_hd__dfxtp_1
cw_fb_clk fb_clk 0 10f

* The ring starts half flipped, so it leaves its metastable point at once.
.ic v(p0)=0 v(p1)=0 v(p2)=0 v(p3)=0 v(p4)=1.2 v(p5)=1.2 v(p6)=1.2 v(p7)=1.2
.options method=trap
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran {STEP_S:.3g} {STOP_S:.4g} 0 {STEP_S:.3g}
wrdata overspeed.dat v(p0) v(p4) v(tap0) v(div) v(vreg)
.endc
.end
"""
    return text


# RUN

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header_path, netlist_path = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    seconds = loop.ngspice(folder, "overspeed", deck(header_path, netlist_path, vdd))
    wave = waves.read_wrdata(str(folder / "overspeed.dat"))
    time = waves.column(wave, "time")
    ring = waves.rising_edges(time, waves.column(wave, "v(p0)") - waves.column(wave, "v(p4)"), 0.0)
    start = floor_crossing(ring[ring >= START_S], FLOOR_HZ)

    divider = waves.rising_edges(time, waves.column(wave, "v(div)"), vdd / 2)
    result = sweep_outcome(ring, divider - LATENCY_S, MODULUS, start, STOP_S, REFERENCE_S)
    # The divider counts on the falling edge of tap 0, one in every ring period while the tap follows.
    tap = waves.falling_edges(time, waves.column(wave, "v(tap0)"), vdd / 2)
    taps = sweep_outcome(ring, tap, 1, start, STOP_S, REFERENCE_S)

    waves.print_figure("count_right_mhz", result["count_right_hz"] / 1e6)
    waves.print_figure("edges_min", result["edges_min"])
    waves.print_figure("count_over_max", result["count_over_max"])
    waves.print_figure("tap_right_mhz", taps["count_right_hz"] / 1e6)
    waves.print_figure("tap_over_max", taps["count_over_max"])
    waves.print_figure("start_ns", start * 1e9)
    waves.print_figure("ceiling_mhz", ring_rate(ring, STOP_S - REFERENCE_S, STOP_S) / 1e6)
    waves.print_figure("vreg_top_v", float(np.mean(waves.column(wave, "v(vreg)")[time >= STOP_S - REFERENCE_S])))
    waves.print_figure("cpu_s", seconds)


if __name__ == "__main__":
    try:
        main()
    except (OverspeedError, waves.WaveError, loop.BenchError, OSError, KeyError) as error:
        print(f"overspeed bench failed: {error}", file=sys.stderr)
        sys.exit(1)
