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
LATENCY = 3                        # words from a lookup to the word that it moves


class PhaseTable:
    """The offset table clock by clock, as the RTL registers it."""

    def __init__(self):
        self.entries = [0] * 8
        self.common = 0
        self.history = [0] * LATENCY
        self.gate_word = 0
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
        self.phase_sample, self.gate_sample = self.history[0], self.gate_word
        self.late_sample = late
        own_entry = phase == self.history[LATENCY - 1]
        self.history = [phase] + self.history[:LATENCY - 1]
        self.gate_word = int(bool(enable) and -NEAR < residue < NEAR and not saturated and own_entry)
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
    # Update at edge r: gate of word r-2, late of edge r-2 (presented at
    # r-1), entry of the tap of word r-2. A word qualifies only if its tap
    # equals that of the word LATENCY earlier, whose offset moved it.
    rows = [(1, 0, 2, 2 * NEAR, 0), (1, 0, 5, 2 * NEAR, 0), (1, 0, 3, 2 * NEAR, 0), (1, 0, 2, 0, 0),
            (1, 1, 5, NEAR - 1, 0), (1, 0, 1, 0, 0), (1, 1, 2, NEAR, 0), (1, 0, 5, -NEAR, 0),
            (1, 1, 1, -NEAR + 1, 1), (0, 1, 2, 0, 0), (0, 0, 2, 0, 0), (1, 1, 2, 0, 0), (1, 0, 2, 0, 0)]
    found = table_run(phase_cal_binary, rows, "gate")
    expected = reference_run(rows)
    assert np.array_equal(found, expected)

    # Word 3 (tap 2) is judged late and word 4 (tap 5) early. Word 5 has a
    # tap other than word 2's, and the words at +NEAR, -NEAR and the clamped
    # one leave the table alone.
    assert found[4, 1:9].tolist() == [0] * 8
    assert found[5, 3] == -56 and found[5, 1] == 8 and found[5, 4] == 8
    assert found[6, 6] == 64 and found[6, 3] == -64 and found[6, 1] == 0
    assert np.array_equal(found[6, 1:9], found[7, 1:9]) and np.array_equal(found[7, 1:9], found[8, 1:9])
    assert np.array_equal(found[8, 1:9], found[9, 1:9])
    assert (found[:, 1:9].sum(axis=1) == 0).all()
    assert found[9, 0] == 0 and found[10, 0] == 0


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


# CLOSED LOOP WITH THE WORD LATENCY

TAP_ERRORS = 8.0 * np.sin(2 * np.pi * (np.arange(8) + 0.3) / 8)     # 1/1024 period


def ramp_loop(edges, fraction, errors, bias=0.0, seed=5):
    """The reference table in a stand-in loop: the target tap phase ramps by 8 fraction eighths an
    edge, the word is the target plus first-order shaped dither, rounded, and the offset looked up
    at word j moves the target of word j + LATENCY. The sampler sees the edge's tap error, its
    position error and uniform noise of +-10 steps. Returns the stimulus rows and the reference's table."""
    rng = np.random.default_rng(seed)
    table = PhaseTable()
    dither = rng.uniform(-1.0, 1.0, edges + 1)
    applied = [0] * LATENCY
    rows = []
    late = 0
    for j in range(edges):
        ramp = 20.0 - 8 * fraction * j
        target = ramp + applied[0] / 128
        word = int(np.floor(target + dither[j + 1] - dither[j] + 0.5))
        residue = int(round((word - target) * 128 * M))
        row = (1, late, word % 8, residue, 0)
        rows.append(row)
        applied = applied[1:] + [table.step(*row)]
        edge = errors[word % 8] + (word - ramp) * 128 + bias + rng.uniform(-10, 10)
        late = int(edge > 0)
    return rows, table


def test_table_learns_through_the_word_latency(phase_cal_binary):
    # Near K/M = 0.02 the table must take the shape of the tap errors, with
    # the opposite sign, and the RTL must follow the reference bit for bit.
    # The fraction is kept off 1/50, because with this ramp and its dither only
    # two taps then pass the gate.
    rows, table = ramp_loop(100000, 0.0199, TAP_ERRORS)
    found = table_run(phase_cal_binary, rows, "ramp")
    assert np.array_equal(found, reference_run(rows))
    learnt = np.array(table.entries) / (1 << FRACTION)
    print(f"errors {np.round(TAP_ERRORS, 2).tolist()}, table {np.round(learnt, 2).tolist()}")
    assert np.corrcoef(learnt, TAP_ERRORS)[0, 1] < -0.95
    assert 3.0 <= np.abs(learnt).max() <= np.abs(TAP_ERRORS).max() + 1.0
