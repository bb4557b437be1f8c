import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import loop
from model import mash
from tests.tooling import tool

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "icarus"
SOURCES = [ROOT / path for path in loop.LOGIC] + [ROOT / "tests" / "rtl" / "loop_logic_tb.sv"]
EDGES = 200
PRE_ROLL = 5


def simulate(nint, k_word, level):
    """Words after every divider edge from the loop bench's logic and from a plain fraction path
    clocked five edges ahead, with fb_clk at level while reset is released."""
    output = BUILD / f"loop_logic_tb_{nint}_{k_word}_{level}"
    output.parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(output), "-s", "loop_logic_tb",
                           f"-Ploop_logic_tb.NINT={nint}", f"-Ploop_logic_tb.K={k_word}",
                           f"-Ploop_logic_tb.EDGES={EDGES}", f"-Ploop_logic_tb.LEVEL={level}",
                           *map(str, SOURCES)], capture_output=True, text=True)
    if done.returncode != 0 or done.stdout + done.stderr:
        pytest.fail(f"iverilog: {done.stdout}{done.stderr}")
    text = subprocess.run([tool("vvp"), "-n", str(output)], capture_output=True, text=True, check=True).stdout
    start, edges, unknown = None, [], None
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["start"]:
            start = [int(field) for field in fields[2:]]
        elif fields[:1] == ["edge"]:
            edges.append([int(field) for field in fields[2:]])
        elif fields[:1] == ["unknown"]:
            unknown = int(fields[1])
    if start is None or unknown is None or len(edges) != EDGES:
        pytest.fail(f"loop_logic_tb printed {len(edges)} edges, start {start}, unknown {unknown}")
    return start, np.array(edges), unknown


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("nint, k_word", [(loop.NINT, loop.K), (12, 524286), (10, 3), (16, 0)])
def test_divider_sees_a_fill_of_two_edges(nint, k_word, level):
    start, edges, unknown = simulate(nint, k_word, level)
    assert unknown == 0

    # Fill at the first two edges
    assert start == [nint, mash.D_CENTRE] * 2
    assert edges[0, 1] == mash.D_CENTRE

    # Path words five edges on
    n_words, d_words = mash.contract_words(nint, k_word, EDGES + PRE_ROLL)
    assert np.array_equal(edges[:, 0], n_words[PRE_ROLL:])
    assert np.array_equal(edges[:, 1], d_words[PRE_ROLL:])
    assert np.array_equal(edges[:, :2], edges[:, 2:])

    # Divider words of the unpipelined modulator
    # After edge j the divider word is NINT + y_(j+2), where y_1 = y_2 = 0 fill the first two
    # cycles and y_3 is the first output from a zero state.
    y = mash.output(20, 3, k_word, EDGES) if k_word else np.zeros(EDGES, dtype=np.int64)
    assert np.array_equal(edges[:, 0], nint + y)


def test_modulated_words_start_at_the_second_edge():
    # At this word the modulator's first output is 0 and its second +3, so a pre-roll of one
    # edge too many or too few moves the first long cycle.
    _, edges, _ = simulate(loop.NINT, loop.K, 0)
    assert edges[:3].tolist() == [[15, 20, 15, 20], [18, 28, 18, 28], [15, 12, 15, 12]]
    assert len(set(map(tuple, edges[:, :2].tolist()))) > 3
