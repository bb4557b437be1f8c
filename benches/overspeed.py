import os
import sys
from pathlib import Path

import numpy as np

from benches import loop, waves

ROOT = Path(__file__).resolve().parent.parent
MODULUS = 15                                # the loop's N_int
CODE = 63                                   # strongest pull, so the highest ceiling
SETTLE_S = 15e-9
STOP_S = 60e-9
STEP_S = 8e-12                              # 50 steps a period at 2.5 GHz
RIGHT, MISCOUNT, NO_EDGE = 0, 1, 2
TOLERANCE = 0.25                            # of a ring period


class OverspeedError(RuntimeError):
    pass


# ANALYSIS

def ring_phase(ring_edges, times):
    """Ring cycles elapsed at each time, counted from the first ring edge, by linear interpolation."""
    ring_edges = np.asarray(ring_edges, dtype=float)
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < ring_edges[0] or times.max() > ring_edges[-1]):
        raise OverspeedError("a divider edge lies outside the ring's edges")
    return np.interp(times, ring_edges, np.arange(ring_edges.size, dtype=float))


def divider_outcome(ring_edges, divider_edges, modulus, start, stop):
    """What the divider does over [start, stop]: its edges, its wrong periods, the median count of
    ring periods between its edges and the state.

    A period is wrong when it is not modulus ring periods to within a quarter period. The
    stretch before the first edge and after the last counts as one wrong period each where it
    exceeds a modulus, so a divider that stops or starts late inside the window miscounts.
    """
    if not modulus >= 2:
        raise OverspeedError(f"modulus {modulus} below 2")
    ring = np.asarray(ring_edges, dtype=float)
    divider = np.asarray(divider_edges, dtype=float)
    if not (np.all(np.isfinite(ring)) and np.all(np.isfinite(divider))):
        raise OverspeedError("an edge time is not a number")
    if np.any(np.diff(ring) <= 0) or np.any(np.diff(divider) <= 0):
        raise OverspeedError("edge times do not increase")
    ring = ring[(ring >= start) & (ring <= stop)]
    if ring.size < 2 * modulus + 1:
        raise OverspeedError(f"only {max(ring.size - 1, 0)} ring periods in the window, need {2 * modulus}")
    divider = divider[(divider >= ring[0]) & (divider <= ring[-1])]

    span = float(ring.size - 1)
    if divider.size == 0:
        return {"div_edges": 0, "wrong_periods": 0, "longest_gap_periods": span, "div_count": 0, "state": NO_EDGE}
    phase = ring_phase(ring, divider)
    lengths = np.diff(phase)
    wrong = int(np.count_nonzero(np.abs(lengths - modulus) > TOLERANCE))
    head, tail = phase[0], span - phase[-1]
    wrong += int(head > modulus + TOLERANCE) + int(tail > modulus + TOLERANCE)
    gap = float(max([head, tail, *lengths]))
    count = int(round(float(np.median(lengths)))) if lengths.size else 0
    return {"div_edges": int(divider.size), "wrong_periods": wrong, "longest_gap_periods": gap,
            "div_count": count, "state": RIGHT if wrong == 0 else MISCOUNT}


def ring_rate(ring_edges, start, stop):
    edges = np.asarray(ring_edges, dtype=float)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise OverspeedError("fewer than two ring periods in the window")
    return (edges.size - 1) / (edges[-1] - edges[0])


# DECK

def deck(header_path, netlist_path, vdd):
    trim = loop.bits(CODE, 6)
    program = loop.bits(MODULUS, 5)
    text = f"""Ring and divider with the pump forced up at the fastest band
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

* PUMP FORCED UP, HOLD OPEN
* The PFD outputs rest at no pulse; force up steers the up legs to the output whatever they are.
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
    text += """xcp vdd 0 ib_cp up upb dn dnb fup fdn t0 t1 t2 t3 t4 t5 vctrl cp
cw_vctrl vctrl 0 12f
xlf vdd 0 ib_lf vctrl vc3 hold lf
cw_vc3 vc3 0 12f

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
    text += "".join(f"rn{k} {'high' if level else 'low'} n{k} 1k\n" for k, level in enumerate(program))
    text += """xdiv vdd 0 tap0 n0 n1 n2 n3 n4 div divider
cw_div div 0 7f
xfbclk div 0 0 vdd vdd fb_clk sky130_fd_sc_hd__buf_2
* The retimer's input on div is its capture flop's clock pin.
xretload div high 0 0 vdd vdd retq sky130_fd_sc_hd__dfxtp_1
cw_fb_clk fb_clk 0 10f

* The filter starts from its operating point, which is the ceiling that the forced pump reaches.
* The ring starts half flipped, so it leaves its metastable point at once.
.ic v(p0)=0 v(p1)=0 v(p2)=0 v(p3)=0 v(p4)=1.2 v(p5)=1.2 v(p6)=1.2 v(p7)=1.2
.options method=trap
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
"""
    text += f"""tran {STEP_S:.3g} {STOP_S:.4g} 0 {STEP_S:.3g}
wrdata overspeed.dat v(p0) v(p4) v(tap0) v(div) v(vctrl) v(vreg) v(xlf.c1)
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
    tap = waves.rising_edges(time, waves.column(wave, "v(tap0)"), vdd / 2)
    divider = waves.rising_edges(time, waves.column(wave, "v(div)"), vdd / 2)
    window = (time >= SETTLE_S)

    outcome = divider_outcome(ring, divider, MODULUS, SETTLE_S, STOP_S)
    waves.print_figure("fmax_mhz", ring_rate(ring, SETTLE_S, STOP_S) / 1e6)
    waves.print_figure("ring_periods", np.count_nonzero((ring >= SETTLE_S) & (ring <= STOP_S)) - 1)
    waves.print_figure("tap_edges", np.count_nonzero((tap >= SETTLE_S) & (tap <= STOP_S)))
    waves.print_figure("vctrl_v", float(np.mean(waves.column(wave, "v(vctrl)")[window])))
    waves.print_figure("vreg_v", float(np.mean(waves.column(wave, "v(vreg)")[window])))
    waves.print_figure("modulus", MODULUS)
    for name in ("div_edges", "wrong_periods", "longest_gap_periods", "div_count", "state"):
        waves.print_figure(name, outcome[name])
    waves.print_figure("cpu_s", seconds)


if __name__ == "__main__":
    try:
        main()
    except (OverspeedError, waves.WaveError, loop.BenchError, OSError, KeyError) as error:
        print(f"overspeed bench failed: {error}", file=sys.stderr)
        sys.exit(1)
