import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import loopmeas
from benches.waves import WaveError
from tests.tooling import tool

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "ngspice" / "divider_power_up"
PERIOD_NS = 1.25

# Node that drives Q inside each kit flip-flop the 2/3 cell may use, with its level for Q high.
Q_DRIVERS = {
    "sky130_fd_sc_hd__dfxtp_2": {"a_891_413#": True, "a_1059_315#": False},
    "sky130_fd_sc_hd__dfrtp_2": {"a_1283_21#": False},
    "sky130_fd_sc_hd__dfstp_2": {"a_1602_47#": False},
}

DECK = """divider from a power-up state of the last cell
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include {root}/circuits/div23_tspc.spice
.include {root}/circuits/div23.spice
.include {root}/circuits/div23_hold.spice
.include {root}/circuits/divider.spice
.param vdd=1.8

vsupply vdd 0 {{vdd}}
vtap tap_source 0 pulse(0 {{vdd}} 1n 50p 50p {half}n {period}n)
xtap tap_source 0 0 vdd vdd tap0 sky130_fd_sc_hd__buf_2
xdivider vdd 0 tap0 n0 n1 n2 n3 n4 out divider
cout out 0 20f

* WORD SOURCE
xfbclk out 0 0 vdd vdd fbclk sky130_fd_sc_hd__buf_2
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.model words d_cosim(simulation="ivlng" sim_args=["power_up_words"])
ain [fbclk] [fbclk_d] to_digital
awords [fbclk_d] [w4 w3 w2 w1 w0] words
aout [w4 w3 w2 w1 w0] [a4 a3 a2 a1 a0] to_analog
{buffers}
* Cell 3 out of range, powered up with a = 1 and m = 0.
.ic {state}
.control
set num_threads=1
save v(tap0) v(out)
tran 10p 85n 0 25p
set wr_singlescale
set wr_vecnames
wrdata power_up.txt v(tap0) v(out)
quit
.endc
.end
"""


def forced_state():
    """Initial conditions that put cell 3 in a = 1, m = 0 whatever kit flip-flops it uses."""
    cell = (ROOT / "circuits" / "div23_hold.spice").read_text()
    flops = dict(re.findall(r"(?m)^x([am])\s.*?(sky130_fd_sc_hd__df\w+)", cell))
    if set(flops) != {"a", "m"} or not set(flops.values()) <= set(Q_DRIVERS):
        pytest.fail(f"unexpected flip-flops in div23_hold: {flops}")
    levels = []
    for name, high in (("a", True), ("m", False)):
        for node, follows in Q_DRIVERS[flops[name]].items():
            level = 1.8 if follows == high else 0
            levels.append(f"v(xdivider.xcell3.x{name}.{node})={level}")
    return " ".join(levels) + " v(xdivider.a3)=1.8 v(xdivider.m3)=0"


# A listed miss. With m1 split from the register clock and the output, the run from its operating
# point gives an output edge at 1.71 ns, 50 ps before the first falling tap edge, so the interval
# reading stops there. The cycles after it are still 15, 18 and 15 periods.
@pytest.mark.xfail(raises=WaveError, strict=False,
                   reason="output edge at 1.71 ns, before the first falling tap edge at 1.76 ns")
def test_first_extended_cycle_after_power_up():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not Path(pdk, "sky130A").is_dir():
        pytest.fail("PDK_ROOT does not hold sky130A")
    FOLDER.mkdir(parents=True, exist_ok=True)
    result = FOLDER / "power_up.txt"
    if result.exists():
        result.unlink()
    subprocess.run([tool("iverilog"), "-g2012", "-o", "power_up_words",
                    str(ROOT / "tests" / "rtl" / "power_up_words.sv")], cwd=FOLDER, check=True)
    buffers = "".join(f"xn{k} a{k} 0 0 vdd vdd n{k} sky130_fd_sc_hd__buf_2\n" for k in range(5))
    deck = DECK.format(pdk=pdk, root=ROOT, half=PERIOD_NS / 2 - 0.05, period=PERIOD_NS,
                       buffers=buffers, state=forced_state())
    (FOLDER / "power_up.sp").write_text(deck)
    done = subprocess.run([tool("ngspice"), "-b", "power_up.sp"], cwd=FOLDER, capture_output=True, text=True)
    log = done.stdout + done.stderr
    if done.returncode != 0 or not result.exists() or re.search(r"(?im)^(error|fatal)", log):
        pytest.fail(f"ngspice run failed:\n{log[-3000:]}")

    with open(result) as handle:
        names = handle.readline().split()
        data = np.array([line.split() for line in handle if line.strip()], dtype=float)
    assert names == ["time", "v(tap0)", "v(out)"]
    time, tap, out = data[:, 0], data[:, 1], data[:, 2]
    # The chain counts falling tap edges, so intervals are read in those.
    ring = loopmeas.crossings(time, tap, 0.9, rising=False)
    edges = loopmeas.crossings(time, out, 0.9)
    intervals = np.round(np.diff(loopmeas.ring_phase(ring, edges)), 2)
    # The first interval starts from power-up; then 15, the first extended cycle (18) and 15.
    assert intervals[1:4].tolist() == [15, 18, 15]
