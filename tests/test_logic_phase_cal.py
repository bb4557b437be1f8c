import re
import subprocess

import numpy as np
import pytest

from tests.test_logic_top import BUILD, HARNESS, RTL, run
from tests.tooling import tool

M = 2**20 - 3
NEAR = 4 * M                       # 1/256 period in 1/(1024 M) period
FRACTION = 10
LIMIT = 63


class PhaseTable:
    """The offset table clock by clock, as the RTL registers it."""

    def __init__(self):
        self.entries = [0] * 8
        self.common = 0
        self.phase_word = self.gate_word = 0
        self.phase_sample = self.gate_sample = self.late_sample = 0

    def step(self, enable, late, phase, residue, saturated):
        offset = ((self.entries[phase] + (1 << (FRACTION - 1))) >> FRACTION) if enable else 0
        sign = 8 if self.late_sample else -8
        change = sign - (self.common >> 4)
        following = [entry + change for entry in self.entries]
        following[self.phase_sample] -= 8 * change
        fits = all(abs(value) <= LIMIT << FRACTION for value in following)
        if enable and self.gate_sample:
            if fits:
                self.entries = following
            self.common += sign - (self.common >> 4)
        self.phase_sample, self.gate_sample = self.phase_word, self.gate_word
        self.late_sample = late
        self.phase_word = phase
        self.gate_word = int(bool(enable) and -NEAR < residue < NEAR and not saturated)
        return offset


@pytest.fixture(scope="module")
def phase_cal_binary():
    binary = BUILD / "icarus" / "phase_cal_tb"
    binary.parent.mkdir(parents=True, exist_ok=True)
    run([tool("iverilog"), "-g2012", "-o", str(binary), "-s", "phase_cal_tb",
         str(RTL / "phase_cal.sv"), str(HARNESS / "phase_cal_tb.sv")])
    return binary


def table_run(binary, rows, name):
    stimulus = BUILD / "icarus" / f"phase_cal_{name}.txt"
    stimulus.write_text("".join(" ".join(str(value) for value in row) + "\n" for row in rows))
    text = run([tool("vvp"), "-n", str(binary), f"+stimulus={stimulus}"])
    lines = [line.split()[1:] for line in text.splitlines() if line.startswith("edge ")]
    if len(lines) != len(rows) or "done" not in text:
        pytest.fail(f"phase_cal_tb printed {len(lines)} edges for {len(rows)}")
    return np.array(lines, dtype=np.int64)


def reference_run(rows):
    table = PhaseTable()
    printed = []
    for row in rows:
        offset = table.step(*row)
        printed.append([offset, *table.entries, table.common])
    return np.array(printed, dtype=np.int64)


def test_gate_by_residue_and_clamp(phase_cal_binary):
    # Words at the gate's edges, a clamped word and a disabled stretch; each
    # update lands two edges after its word.
    rows = [(1, 0, 2, 0, 0), (1, 1, 5, NEAR - 1, 0), (1, 1, 5, NEAR, 0), (1, 0, 3, -NEAR, 0),
            (1, 1, 6, -NEAR + 1, 1), (1, 0, 1, 1, 0), (1, 1, 1, 1, 0), (0, 1, 4, 0, 0),
            (0, 0, 4, 0, 0), (1, 1, 4, 0, 0), (1, 0, 4, 0, 0), (1, 1, 4, 0, 0)]
    found = table_run(phase_cal_binary, rows, "gate")
    expected = reference_run(rows)
    assert np.array_equal(found, expected)

    # Edge 3 updates phase 2 (late from edge 2), edge 4 phase 5 (the word
    # just inside the gate); the words at +NEAR, -NEAR and the clamped one
    # leave the table alone.
    assert found[1, 1:9].tolist() == [0] * 8
    assert found[2, 3] == -56 and found[2, 1] == 8
    assert found[3, 6] < found[2, 6]
    assert np.array_equal(found[4, 1:9], found[5, 1:9]) and np.array_equal(found[5, 1:9], found[6, 1:9])
    assert (found[:, 1:9].sum(axis=1) == 0).all()
    assert found[7, 0] == 0 and found[8, 0] == 0


def test_random_words_match_reference(phase_cal_binary):
    rng = np.random.default_rng(8)
    count = 3000
    rows = np.column_stack([rng.random(count) < 0.95, rng.integers(0, 2, count),
                            rng.integers(0, 8, count), rng.integers(-2 * NEAR, 2 * NEAR, count),
                            rng.random(count) < 0.05]).astype(np.int64)
    found = table_run(phase_cal_binary, rows.tolist(), "random")
    assert np.array_equal(found, reference_run(rows.tolist()))
    assert (found[:, 1:9].sum(axis=1) == 0).all()


def closed_loop(binary, *options):
    text = run([tool("vvp"), "-n", str(binary), "+edges=60000", *options])
    taps = re.findall(r"^tap (\d) error (\S+) offset (-?\d+)$", text, re.M)
    total = re.search(r"^sum (-?\d+)$", text, re.M)
    if len(taps) != 8 or not total:
        pytest.fail(f"phase_cal_tb closed loop printed:\n{text[-1000:]}")
    errors = np.array([float(tap[1]) for tap in taps])
    offsets = np.array([int(tap[2]) for tap in taps])
    print(f"errors {np.round(errors, 2).tolist()}, offsets {offsets.tolist()}")
    return errors, offsets, int(total.group(1))


def test_table_learns_tap_errors(phase_cal_binary):
    # Tap errors of up to 6.3 steps under noise of +-20 steps: every tap
    # ends within 1.5 steps of its error less the mean.
    errors, offsets, total = closed_loop(phase_cal_binary, "+errors=1")
    assert total == 0
    assert np.abs(errors + offsets - np.mean(errors + offsets)).max() <= 1.5
    assert np.abs(offsets).max() >= 5


def test_common_bias_walks_no_entry(phase_cal_binary):
    # A sampler bias of 6 steps and phase 0 visited five times as often: the
    # mean sign is removed, so no entry follows the bias.
    errors, offsets, total = closed_loop(phase_cal_binary, "+errors=0", "+bias=6", "+weight=5")
    assert total == 0
    assert np.abs(offsets).max() <= 2
