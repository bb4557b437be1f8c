import importlib.util
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import mash
from tests.tooling import tool

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
HARNESS = ROOT / "tests" / "rtl"
BUILD = ROOT / "build"
MISSES = ROOT / "tests" / "cases" / "hkmash_cycle_misses.txt"

PATH_RTL = [RTL / "hkmash_core.sv", RTL / "hkmash.sv", RTL / "requantizer.sv", RTL / "phase_cal.sv",
            RTL / "fraction_path.sv"]
PRODUCT_RTL = PATH_RTL + [RTL / "bayfrac_cosim.sv"]
SWEEP_WIDTHS = [(5, 1), (6, 3), (7, 1), (8, 5)]
RANGE_WIDTHS = [(5, 1), (6, 3), (7, 1)]      # y range checked over every cycle
N_BITS, A_TERM = 20, 3
M = mash.modulus(N_BITS, A_TERM)


# REFERENCE FIRST

@pytest.fixture(scope="session", autouse=True)
def mash_reference():
    """The conventional reference must reproduce its published cycles before
    any HK-MASH result is believed."""
    path = Path(__file__).with_name("test_1_mash_reference.py")
    spec = importlib.util.spec_from_file_location("mash_reference_check", path)
    reference = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(reference)
    found = reference.reference_cycles()
    expected = (reference.REFERENCE_ZERO_SEED_CYCLE, reference.REFERENCE_ODD_SEED_CYCLE)
    if found != expected:
        pytest.fail(f"conventional MASH reference gives cycles {found}, not {expected}")


# TOOLS

def run(command, **options):
    result = subprocess.run(command, capture_output=True, text=True, **options)
    if result.returncode != 0:
        pytest.fail(f"{' '.join(map(str, command))} failed ({result.returncode}):\n"
                    f"{result.stdout[-3000:]}\n{result.stderr[-3000:]}")
    return result.stdout


def up_to_date(target, stamp, command, sources):
    """A build is reused only when its command is unchanged and no source is
    newer than its product."""
    if not target.exists() or not stamp.exists():
        return False
    if stamp.read_text() != command:
        return False
    built = target.stat().st_mtime
    return all(Path(source).stat().st_mtime < built for source in sources)


def verilate(name, top, sources, extra=()):
    folder = BUILD / "verilator" / name
    binary = folder / name
    stamp = folder / "command.txt"
    command = [tool("verilator"), "--cc", "--exe", "--build", "-j", "2", "-Wall",
               "-O3", "--x-assign", "fast", "--x-initial", "fast",
               "--top-module", top, "--Mdir", str(folder), "-o", name,
               *extra, *map(str, sources)]
    text = " ".join(command)
    if not up_to_date(binary, stamp, text, sources):
        folder.mkdir(parents=True, exist_ok=True)
        run(command, cwd=ROOT)
        stamp.write_text(text)
    return binary


# LINT

def test_rtl_lint_clean():
    run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "bayfrac_cosim",
         *map(str, PRODUCT_RTL)], cwd=ROOT)
    output = BUILD / "icarus" / "lint"
    output.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(output),
                             *map(str, PRODUCT_RTL)], capture_output=True, text=True)
    assert result.returncode == 0 and result.stdout + result.stderr == "", result.stderr


# CYCLE SWEEP

SWEEP_SOURCES = [RTL / "hkmash_core.sv", RTL / "hkmash.sv", HARNESS / "cycle_probe.sv", HARNESS / "cycle_sweep.sv"]


def parse_sweep(text, words):
    """Cycle length of every word, and its range flag: 0 when y stayed in
    range over the cycle, 1 when it left it, -1 when it was not checked."""
    lengths, outside = {}, {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 6 and fields[0::2] == ["word", "length", "outside"]:
            word = int(fields[1])
            lengths[word] = int(fields[3])
            outside[word] = int(fields[5])
    if sorted(lengths) != list(words):
        pytest.fail(f"the sweep reported {len(lengths)} words, not {len(words)}")
    if not set(outside.values()) <= {-1, 0, 1}:
        pytest.fail(f"the sweep printed range flags {sorted(set(outside.values()))}")
    return lengths, outside


def listed_misses():
    """Words known to miss the guaranteed cycle, one a line as n, a, word."""
    if not MISSES.exists():
        pytest.fail(f"{MISSES} is missing")
    misses = set()
    for line in MISSES.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            n, a, word = map(int, line.split()[:3])
            misses.add((n, a, word))
    print(f"listed misses ({MISSES.name}): {sorted(misses) or 'none'}")
    return misses


def conventional_sweep(n):
    """Conventional MASH at the same width, in Icarus, where its short cycles
    close within a few thousand clocks. The range check is narrowed to
    -3..+3 here, so that the words it flags can be checked against the
    model's words that reach +4."""
    output = BUILD / "icarus" / f"cycle_sweep_{n}_0"
    output.parent.mkdir(parents=True, exist_ok=True)
    limit = 16 << n
    run([tool("iverilog"), "-g2012", "-o", str(output), f"-Pcycle_sweep_tb.N={n}",
         "-Pcycle_sweep_tb.A=0", "-Pcycle_sweep_tb.Y_MAX=3", f"-Pcycle_sweep_tb.LIMIT={limit}",
         *map(str, SWEEP_SOURCES), str(HARNESS / "cycle_sweep_tb.sv")])
    return parse_sweep(run([tool("vvp"), "-n", str(output)]), range(1, 1 << n))


@pytest.mark.parametrize("n, a", SWEEP_WIDTHS)
def test_no_short_cycle(n, a):
    m = mash.modulus(n, a)
    guaranteed = mash.guaranteed_cycle(n, a)          # (2^n - a)^3
    check_range = int((n, a) in RANGE_WIDTHS)
    binary = verilate(f"cycle_sweep_{n}_{a}", "cycle_sweep",
                      SWEEP_SOURCES + [HARNESS / "cycle_sweep.cpp"],
                      ["-Wno-UNUSEDSIGNAL", "-Wno-SYNCASYNCNET", f"-GN={n}", f"-GA={a}",
                       f"-GCHECK_RANGE={check_range}"])

    # The limit passes the warm-up and one guaranteed cycle, so a word that
    # has not closed its cycle by then is reported with length 0.
    limit = guaranteed + 2 * mash.WARMUP
    lengths, outside = parse_sweep(run([str(binary), str(limit)]), range(1, m))
    print(f"n = {n}, a = {a}: HK-MASH must give {guaranteed} for all {m - 1} words")

    misses = {(n, a, word) for word, length in lengths.items() if length != guaranteed}
    for miss in sorted(misses):
        print(f"miss: n = {n}, a = {a}, word {miss[2]}, cycle {lengths[miss[2]] or 'not closed'}")
    listed = {miss for miss in listed_misses() if miss[:2] == (n, a)}
    assert not misses - listed, f"unlisted misses {sorted(misses - listed)}"
    assert not listed - misses, f"listed words that no longer miss {sorted(listed - misses)}"
    if check_range:
        left = sorted(word for word, flag in outside.items() if flag != 0)
        assert not left, f"y leaves -3..+4 for words {left}"
    else:
        assert set(outside.values()) == {-1}
        print(f"n = {n}, a = {a}: y range not checked in this run")


@pytest.mark.parametrize("n, a", SWEEP_WIDTHS)
def test_conventional_mash_beside_it(n, a):
    lengths, flags = conventional_sweep(n)
    tally = {}
    for length in lengths.values():
        tally[length] = tally.get(length, 0) + 1
    print(f"n = {n}: conventional MASH cycles (length: words) {dict(sorted(tally.items()))}")

    for word in (1, 8, (1 << n) - 1):
        assert lengths[word] == mash.cycle_length(n, 0, word, limit=16 << n)
    flagged = {word for word, flag in flags.items() if flag == 1}
    assert flagged == {word for word in lengths if mash.output(n, 0, word, 4 << n).max() == 4}
    assert max(lengths.values()) < mash.guaranteed_cycle(n, a)


# FRACTION PATH AT N = 20, A = 3

WORD_CHECK_SOURCES = PATH_RTL + [HARNESS / "word_check.sv", HARNESS / "word_check.cpp"]
STEPS = 4000
COLUMNS = 14                   # n, d, saturated, residue, tap, usable, eight entries
FILL = mash.FILL_CYCLES
EIGHTH = 128 * M               # residue units per eighth
SPACING_SINE = 8e-12 / (2 * np.sin(np.pi / 8)) * 800e6 * 1024     # 8.56/1024 period, 10.45 ps
TAP_ERRORS = np.round(SPACING_SINE * np.sin(2 * np.pi * (np.arange(8) + 0.3) / 8)).astype(int)


@pytest.fixture(scope="module")
def word_check():
    binary = verilate("word_check", "word_check", WORD_CHECK_SOURCES)

    def clock(lines, preset=(0,) * 8):
        """lines of (nint, K, run, calibration, learn, coarse, late), one a
        clock; returns the row before the first clock and one after each."""
        stimulus = "".join(" ".join(str(int(value)) for value in line) + "\n" for line in lines)
        text = run([str(binary), *map(str, preset)], input=stimulus)
        rows = np.array([[int(field) for field in line.split()]
                         for line in text.splitlines() if line.strip()], dtype=np.int64)
        if rows.shape != (len(lines) + 1, COLUMNS):
            pytest.fail(f"word_check printed {rows.shape} values for {len(lines)} clocks")
        return rows

    return clock


def steady(nint, k_word, steps=STEPS, **options):
    line = (nint, k_word, options.get("run", 1), options.get("calibration", 0), options.get("learn", 0),
            options.get("coarse", 0), 0)
    return [line] * steps


def mirror(lines, preset=(0,) * 8):
    path = mash.FractionPath(preset=preset)

    def row(n, d):
        requantizer = path.requantizer
        return [n, d, int(requantizer.saturated), requantizer.residue, requantizer.tap,
                int(requantizer.usable), *path.table.entries]

    rows = [row(*path.words(lines[0][0]))]
    for nint, k_word, run_bit, calibration, learn, coarse, late in lines:
        rows.append(row(*path.clock(nint, k_word, bool(run_bit), bool(calibration), bool(learn),
                                    bool(coarse), bool(late))))
    return np.array(rows, dtype=np.int64)


def dithers(steps):
    """Bits 0, 5, 10, 15 and 20 of the LFSR x^23 + x^18 + 1 from its seed,
    one value a step."""
    state, values = 0x2D5A3F, []
    for _ in range(steps):
        values.append(sum(((state >> tap) & 1) << i for i, tap in enumerate((0, 5, 10, 15, 20))))
        state = ((state << 1) | (((state >> 22) ^ (state >> 17)) & 1)) & ((1 << 23) - 1)
    return np.array(values, dtype=np.int64)


def plain_positions(k_word, steps, levels=(0,) * 8):
    """The quantizer written from its definition: T from an unpipelined fine
    modulator plus the second difference of the dither, u = T - 2 q1 + q2,
    P the candidate whose level P + tau(P) is nearest u (the lower on a
    tie), q = level - u, in 1/128 eighth. levels are indexed by the tap of
    D = D_CENTRE + P."""
    coarse, fine = mash.fine_split(k_word, M)
    w = mash.output(N_BITS, A_TERM, fine, steps) if fine else np.zeros(steps, dtype=np.int64)
    dither = np.concatenate(([0, 0], dithers(steps)))
    phase = 8 * np.cumsum(coarse + w) + dither[2:] - 2 * dither[1:-1] + dither[:-2]
    positions = np.zeros(steps, dtype=np.int64)
    q1 = q2 = 0
    for k in range(steps):
        u = phase[k] - 2 * q1 + q2
        base = u // 128
        best = None
        for candidate in (base - 1, base, base + 1, base + 2):
            error = 128 * candidate + levels[(candidate + mash.D_CENTRE) % 8] - u
            if best is None or abs(error) < abs(best[1]):
                best = (candidate, error)
        positions[k] = best[0]
        q1, q2 = best[1], q1
    return positions


def positions_from_words(rows, nint):
    """P_k = D_k - D_CENTRE + 8 C_k, with C the running sum of the divider's
    own y, read back from the words driven after each edge: n after edge j
    sets cycle j + 2 and d after edge j moves edge j + 1."""
    y = rows[1:, 0] - nint
    c_sum = np.cumsum(np.concatenate(([0, 0], y)))     # C_1, C_2, ...
    d_words = rows[:, 1]                                # D_1, D_2, ...
    count = min(len(d_words), len(c_sum))
    return d_words[:count] - mash.D_CENTRE + 8 * c_sum[:count]


@pytest.mark.parametrize("k_word", [1, 7, 131072, 393215, M // 2, M // 2 + 1, 1027602,
                                    M - 2, M - 1])
def test_path_matches_reference(word_check, k_word):
    lines = steady(15, k_word)
    rows = word_check(lines)
    assert rows[0, :2].tolist() == [15, mash.D_CENTRE]
    assert np.array_equal(rows, mirror(lines))

    # The main modulator's sequence is the unpipelined one after the fill,
    # and its range is -3..+4.
    y = rows[1:, 0] - 15
    assert (y[:FILL - 1] == 0).all() and (rows[:FILL, 1] == mash.D_CENTRE).all()
    assert np.array_equal(y[FILL - 2:], mash.output(N_BITS, A_TERM, k_word, STEPS - FILL + 2))
    assert y.min() >= -3 and y.max() <= 4
    assert not rows[:, 2].any()


@pytest.mark.parametrize("k_word", [393215, 1027602])
def test_zero_table_is_the_plain_quantizer(word_check, k_word):
    rows = word_check(steady(12, k_word))
    positions = positions_from_words(rows, 12)
    assert (positions[:FILL] == 0).all()
    expected = plain_positions(k_word, len(positions) - FILL)
    assert np.array_equal(positions[FILL:], expected)


def test_preset_table_moves_the_choice(word_check):
    preset = TAP_ERRORS.tolist()
    rows = word_check(steady(12, 1027602), preset)
    positions = positions_from_words(rows, 12)
    expected = plain_positions(1027602, len(positions) - FILL, preset)
    assert np.array_equal(positions[FILL:], expected)
    assert not np.array_equal(expected, plain_positions(1027602, len(expected)))
    assert (rows[:, 6:] == np.array(preset) << 10).all()


def edge_errors(rows, nint, k_word, tap_errors):
    """Realized edge error in eighths: 8 sum n + D + true tap error less
    the ideal ramp 8 (N_int + K/M) a cycle, mean and trend removed, from the
    first cycle after the fill."""
    cycles = len(rows) - 2
    n_words = rows[1:cycles + 1, 0]
    edges = 8 * np.cumsum(np.concatenate(([nint, nint], n_words[:cycles - 2])))
    d_words = rows[:cycles, 1]
    position = edges + d_words + np.asarray(tap_errors)[d_words % 8] / 128
    ideal = 8 * (nint + k_word / M) * np.arange(1, cycles + 1)
    error = (position - ideal)[FILL + 1:]
    steps = np.arange(len(error))
    return error - np.polyval(np.polyfit(steps, error, 1), steps)


def tone_db(error, k_word):
    """Amplitude of the component at frac(K/M) f_ref, in dB of an eighth,
    from a Hann-windowed transform."""
    window = np.hanning(len(error))
    spectrum = np.abs(np.fft.rfft(error * window)) * 2 / window.sum()
    frequency = k_word / M
    frequency = min(frequency, 1 - frequency)
    index = int(round(frequency * len(error)))
    return 20 * np.log10(spectrum[max(index - 3, 0):index + 4].max())


TONE_STEPS = 16384
TONE_LIMIT_DB = -60                       # with the true errors in the table


@pytest.mark.parametrize("k_word", [round(0.02 * M), round(0.98 * M)])
def test_table_removes_the_tap_tone(word_check, k_word):
    # With the tap errors (a 10.45 ps sine at 800 MHz, in whole 1/1024 period)
    # preset and frozen, the realized error at frac(K/M) f_ref falls from
    # the tap tone to below TONE_LIMIT_DB of an eighth.
    lines = steady(12, k_word, TONE_STEPS)
    bare = tone_db(edge_errors(word_check(lines), 12, k_word, TAP_ERRORS), k_word)
    table = tone_db(edge_errors(word_check(lines, TAP_ERRORS.tolist()), 12, k_word, TAP_ERRORS), k_word)
    ideal = tone_db(edge_errors(word_check(lines), 12, k_word, np.zeros(8)), k_word)
    print(f"K = {k_word}: tap tone {bare:.1f} dB of an eighth with a zero table, {table:.1f} dB with the "
          f"true errors, {ideal:.1f} dB without tap errors")
    assert bare > -30
    assert table < TONE_LIMIT_DB
    assert table < ideal + 6


def test_commit_changes_nint_and_k_in_one_cycle(word_check):
    # 12.98 to 13.02: were N_int and K to change a cycle apart, the edges
    # would jump by a whole period.
    before, after = round(0.98 * M), round(0.02 * M)
    lines = steady(12, before, 600) + steady(13, after, 600)
    rows = word_check(lines)
    assert np.array_equal(rows, mirror(lines))
    n_words = rows[1:, 0]
    edges = 8 * np.cumsum(np.concatenate(([12, 12], n_words[:-2]))) + rows[:-1, 1]
    rate = np.where(np.arange(len(edges)) < 600 + FILL, 8 * (12 + before / M), 8 * (13 + after / M))
    error = (edges - np.cumsum(rate))[FILL + 1:]
    assert np.ptp(error) < 4


def test_fraction_after_zero_word_keeps_the_old_nint_through_the_refill(word_check):
    # 16.0 to 15.9: the divider must count 16 until the first y of 15.9
    # arrives with its N_int, never 15 alone while the modulator refills.
    after = round(0.9 * M)
    lines = steady(16, 0, 300) + steady(15, after, 300)
    rows = word_check(lines)
    assert np.array_equal(rows, mirror(lines))
    n_words = rows[1:, 0]
    edges = 8 * np.cumsum(np.concatenate(([16, 16], n_words[:-2]))) + rows[:-1, 1]
    rate = np.where(np.arange(len(edges)) < 300 + FILL, 8 * 16, 8 * (15 + after / M))
    error = (edges - np.cumsum(rate))[FILL + 1:]
    assert np.ptp(error) < 4


def test_calibration_and_run_select_the_word(word_check):
    # calibration runs K_CAL at the given N_int, run low is a zero word.
    calibrating = word_check(steady(13, 5, 300, calibration=1))
    plain = word_check(steady(13, mash.FractionPath().k_cal, 300))
    assert np.array_equal(calibrating[:, :6], plain[:, :6])
    stopped = word_check(steady(13, 1027602, 300, run=0))
    assert (stopped[:, 0] == 13).all() and (stopped[:, 1] == mash.D_CENTRE).all()


def test_zero_word_holds_then_recentres(word_check):
    # Run, hold with K = 0, then restart: D starts from the held word and
    # walks back by one eighth every four clocks, so beside a fresh start the
    # words differ by the held distance, shrinking by one.
    k_word = 1027602
    run_length = 291                              # ends on a word far from the centre
    lines = steady(15, k_word, run_length) + steady(15, 0, 50) + steady(15, k_word, 300)
    rows = word_check(lines)
    assert np.array_equal(rows, mirror(lines))

    held = rows[run_length + FILL:run_length + 50 + FILL, 1]
    assert (held == held[0]).all() and abs(held[0] - mash.D_CENTRE) >= 4
    assert (rows[run_length + FILL:run_length + 50, 0] == 15).all()

    fresh = word_check(steady(15, k_word, 300))
    restarted = rows[run_length + 50:, 1]
    difference = restarted[FILL:] - fresh[FILL:, 1]
    distance = held[0] - mash.D_CENTRE
    expected = np.sign(distance) * np.maximum(abs(distance) - np.arange(1, len(difference) + 1) // 4, 0)
    clear = (restarted[FILL:] > 0) & (restarted[FILL:] < mash.D_MAX)
    assert np.array_equal(difference[clear], expected[clear])


@pytest.mark.parametrize("stop, low", [(32, True), (803, False)])
def test_clamp_at_both_ends(word_check, stop, low):
    # Restarting from a word held near an end, the re-centring track passes
    # that end: D is clamped and flagged, and the track goes on unclamped.
    lines = steady(15, 300000, stop) + steady(15, 0, 20) + steady(15, 393215, 100)
    rows = word_check(lines)
    assert np.array_equal(rows, mirror(lines))
    flagged = rows[:, 2] == 1
    assert flagged.any()
    assert (rows[flagged, 1] == (0 if low else mash.D_MAX)).all()
    assert not rows[flagged, 5].any()
    assert rows[-1, 2] == 0


# LONG RUNS OF THE WORD

RANGE_SOURCES = PATH_RTL + [HARNESS / "word_range.sv", HARNESS / "word_range.cpp"]
RANGE_EDGES = 10_000_000
RANGE_WORDS = {"K = 1": 1, "K/M near 0": 7, "N = 12.125": 131072, "K = 393215": 393215,
               "N = 12.5": 524286, "K/M near 0.5": 524287, "K/M near 1": M - 1,
               "K/M = 0.98": 1027602}


@pytest.mark.parametrize("label", list(RANGE_WORDS))
def test_word_stays_in_retimer_range(label):
    binary = verilate("word_range", "word_range", RANGE_SOURCES)
    text = run([str(binary), str(RANGE_WORDS[label]), str(RANGE_EDGES)])
    found = dict(line.split(" = ") for line in text.splitlines() if " = " in line)
    if set(found) != {"lowest", "highest", "saturated", "edges"}:
        pytest.fail(f"word_range printed {text!r}")
    print(f"{label}: D from {found['lowest']} to {found['highest']} over {found['edges']} edges")
    assert int(found["edges"]) == RANGE_EDGES
    assert int(found["saturated"]) == 0
    assert 0 <= int(found["lowest"]) and int(found["highest"]) <= mash.D_MAX


# TIMING CONTRACT IN ICARUS

COSIM_SOURCES = PRODUCT_RTL + [HARNESS / "cosim_tb.sv"]
EDGES = 600


def icarus_contract(nint, k_word):
    output = BUILD / "icarus" / f"cosim_tb_{nint}_{k_word}"
    output.parent.mkdir(parents=True, exist_ok=True)
    run([tool("iverilog"), "-g2012", "-o", str(output), f"-Pcosim_tb.NINT={nint}",
         f"-Pcosim_tb.K={k_word}", f"-Pcosim_tb.EDGES={EDGES}", *map(str, COSIM_SOURCES)])
    text = run([tool("vvp"), "-n", str(output)])
    reset, edges, unknown = [], [], None
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "reset":
            reset.append((int(fields[2]), int(fields[3])))
        elif fields and fields[0] == "edge":
            edges.append((int(fields[2]), int(fields[3])))
        elif fields and fields[0] == "unknown":
            unknown = int(fields[1])
    if unknown is None or len(edges) != EDGES:
        pytest.fail(f"cosim testbench printed {len(edges)} edges and no count of unknowns")
    return reset, np.array(edges), unknown


@pytest.mark.parametrize("nint, k_word", [(15, 1027602), (10, 3), (16, 0), (12, M - 1)])
def test_cosim_timing_contract(nint, k_word):
    reset, edges, unknown = icarus_contract(nint, k_word)
    assert unknown == 0
    assert len(reset) == 2 and reset == [(nint, mash.D_CENTRE)] * 2
    n_words, d_words = mash.contract_words(nint, k_word, EDGES)
    assert np.array_equal(edges[:, 0], n_words)
    assert np.array_equal(edges[:, 1], d_words)


# NGSPICE BRIDGE SMOKE RUN

SMOKE_NINT, SMOKE_K = 12, 524286
SMOKE_EDGES = 20
OUTPUT_BITS = ["n4", "n3", "n2", "n1", "n0", "d5", "d4", "d3", "d2", "d1", "d0"]

SMOKE_DECK = """bayfrac_cosim bridge smoke run
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8

vsupply vdd 0 {{vdd}}

* fb_clk rises at 10 ns + 20 ns k, reset is released at 53 ns
vclock clock_source 0 pulse(0 {{vdd}} 10n 80p 80p 9.92n 20n)
rclock clock_source clock_drive 1k
xclock clock_drive 0 0 vdd vdd clock_in sky130_fd_sc_hd__buf_2
vreset reset_source 0 pwl(0 0 53n 0 53.08n {{vdd}})
rreset reset_source reset_drive 1k
xreset reset_drive 0 0 vdd vdd reset_in sky130_fd_sc_hd__buf_2

.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.model fraction d_cosim(simulation="ivlng" sim_args=["bayfrac_cosim"])

ain [clock_in reset_in] [clock_d reset_d] to_digital
acosim [reset_d clock_d] [{digital}] fraction
aout [{digital}] [{bridged}] to_analog
{buffers}
.control
set num_threads=1
tran 20p {stop}n
set wr_singlescale
set wr_vecnames
wrdata smoke.txt v(clock_in) {vectors}
quit
.endc
.end
"""


def sample_words(path, times):
    with open(path) as handle:
        names = handle.readline().split()
        data = np.array([line.split() for line in handle if line.strip()], dtype=float)
    if names[:2] != ["time", "v(clock_in)"] or data.ndim != 2 or data.shape[1] != 13:
        pytest.fail(f"{path}: unexpected columns {names}")
    if data[-1, 0] < times[-1]:
        pytest.fail(f"{path}: the run stops at {data[-1, 0]} s")
    words = []
    for moment in times:
        bits = data[np.searchsorted(data[:, 0], moment), 2:] > 0.9
        value = int("".join("1" if bit else "0" for bit in bits), 2)
        words.append((value >> 6, value & 0x3F))
    return np.array(words)


def test_ngspice_cosim_smoke():
    folder = BUILD / "ngspice" / "cosim_smoke"
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not Path(pdk, "sky130A").is_dir():
        pytest.fail("PDK_ROOT does not hold sky130A")
    ngspice = tool("ngspice")
    run([tool("iverilog"), "-g2012", f"-Pbayfrac_cosim.NINT={SMOKE_NINT}",
         f"-Pbayfrac_cosim.K={SMOKE_K}", "-o", "bayfrac_cosim", *map(str, PRODUCT_RTL)],
        cwd=folder)

    buffers = "".join(f"x{bit} {bit}_b 0 0 vdd vdd {bit} sky130_fd_sc_hd__buf_2\n"
                      f"c{bit} {bit} 0 5f\n" for bit in OUTPUT_BITS)
    stop = 50 + 20 * SMOKE_EDGES + 20
    deck = SMOKE_DECK.format(pdk=pdk, stop=stop, buffers=buffers,
                             digital=" ".join(f"{bit}_d" for bit in OUTPUT_BITS),
                             bridged=" ".join(f"{bit}_b" for bit in OUTPUT_BITS),
                             vectors=" ".join(f"v({bit})" for bit in OUTPUT_BITS))
    (folder / "smoke.sp").write_text(deck)
    result = (folder / "smoke.txt")
    if result.exists():
        result.unlink()
    log = run([ngspice, "-b", "smoke.sp"], cwd=folder)
    if not result.exists() or "error" in log.lower():
        pytest.fail(f"ngspice run failed:\n{log[-3000:]}")

    # Words are read 15 ns after each rising edge, three edges in reset and
    # then edges 1 to 20.
    times = [1e-9 * (50 + 20 * j + 15) for j in range(-2, SMOKE_EDGES + 1)]
    words = sample_words(result, times)
    assert words[:3].tolist() == [[SMOKE_NINT, mash.D_CENTRE]] * 3
    n_words, d_words = mash.contract_words(SMOKE_NINT, SMOKE_K, SMOKE_EDGES)
    assert np.array_equal(words[3:, 0], n_words)
    assert np.array_equal(words[3:, 1], d_words)
    assert len(set(map(tuple, words[3:]))) > 3
