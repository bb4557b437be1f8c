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

PRODUCT_RTL = [RTL / "hkmash_core.sv", RTL / "hkmash.sv", RTL / "requantizer.sv",
               RTL / "retimer_word.sv", RTL / "bayfrac_cosim.sv"]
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


# REQUANTIZERS AT N = 20, A = 3

WORD_CHECK_SOURCES = [RTL / "hkmash_core.sv", RTL / "hkmash.sv", RTL / "requantizer.sv",
                      RTL / "requantizer_first.sv", RTL / "retimer_word.sv",
                      HARNESS / "word_check.sv", HARNESS / "word_check.cpp"]
STEPS = 4000
COLUMNS = 10


@pytest.fixture(scope="module")
def word_check():
    binary = verilate("word_check", "word_check", WORD_CHECK_SOURCES)

    def clock(nint, k_words, offsets, given_y):
        stimulus = "".join(f"{nint} {k} {o} {g}\n"
                           for k, o, g in zip(k_words, offsets, given_y))
        text = run([str(binary)], input=stimulus)
        rows = np.array([[int(field) for field in line.split()]
                         for line in text.splitlines() if line.strip()], dtype=np.int64)
        if rows.shape != (len(k_words) + 1, COLUMNS):
            pytest.fail(f"word_check printed {rows.shape} values for {len(k_words)} clocks")
        return rows

    return clock


def chain_reference(k_words, offsets):
    """The requantizer takes y one edge after the modulator makes it, and
    the modulator's register starts at zero and clears at K = 0."""
    k_words = np.asarray(k_words, dtype=np.int64)
    produced = np.zeros(len(k_words), dtype=np.int64)
    modulator = mash.Mash111(N_BITS, A_TERM)
    for index, k_word in enumerate(k_words.tolist()):
        if k_word:
            produced[index] = modulator.step(k_word)
        else:
            modulator = mash.Mash111(N_BITS, A_TERM)
    y_taken = np.concatenate(([0], produced[:-1]))
    words, residues, saturated = mash.retimer_chain(y_taken, k_words, M, offsets)
    return produced, words, residues, saturated


@pytest.mark.parametrize("k_word", [1, 7, 131072, 393215, M // 2, M // 2 + 1, 1027602,
                                    M - 2, M - 1])
def test_chain_matches_reference(word_check, k_word):
    offsets = np.zeros(STEPS, dtype=np.int64)
    rows = word_check(15, [k_word] * STEPS, offsets, [0] * STEPS)
    assert rows[0, :4].tolist() == [15, mash.D_CENTRE, 0, 0]

    produced, words, residues, saturated = chain_reference([k_word] * STEPS, offsets)
    after = rows[1:]
    assert np.array_equal(after[:, 0], 15 + produced)
    assert np.array_equal(after[:, 1], words)
    assert np.array_equal(after[:, 2], saturated)
    assert np.array_equal(after[:, 3], residues)
    assert produced.min() >= -3 and produced.max() <= 4
    assert not saturated.any()


def test_chain_with_offsets(word_check):
    # Offsets beyond the limit of 63 are clamped, within it they step freely.
    rng = np.random.default_rng(11)
    offsets = rng.integers(-63, 64, STEPS)
    offsets[1000:1100] = rng.integers(-512, 512, 100)
    k_words = [1027602] * STEPS
    rows = word_check(12, k_words, offsets, [0] * STEPS)
    produced, words, residues, saturated = chain_reference(k_words, offsets)
    assert np.array_equal(rows[1:, 0], 12 + produced)
    assert np.array_equal(rows[1:, 1], words)
    assert np.array_equal(rows[1:, 2], saturated)
    assert np.array_equal(rows[1:, 3], residues)


def test_requantizers_clamp_both_ends(word_check):
    # Six extra periods each way, then back, so the track returns to its own course. The
    # given y is the modulator's output one clock late, as the chain takes it.
    k_word = 1027602
    y = np.concatenate(([0], mash.output(N_BITS, A_TERM, k_word, STEPS - 1)))
    push = np.zeros(STEPS, dtype=np.int64)
    push[200:204] = [3, 3, -3, -3]
    push[900:904] = [-3, -3, 3, 3]
    given = y + push
    offsets = np.zeros(STEPS, dtype=np.int64)
    rows = word_check(15, [k_word] * STEPS, offsets, given)

    words, residues, saturated = mash.retimer_chain(given, k_word, M, offsets)
    assert words[saturated].min() == 0 and words[saturated].max() == mash.D_MAX
    assert np.array_equal(rows[1:, 4], words)
    assert np.array_equal(rows[1:, 5], saturated)
    assert np.array_equal(rows[1:, 6], residues)
    assert not saturated[:200].any() and not saturated[1000:].any()

    _, first_words, first_residues, first_saturated = mash.first_order_chain(given, k_word, M,
                                                                             offsets)
    assert first_words[first_saturated].min() == 0
    assert first_words[first_saturated].max() == mash.D_MAX
    assert np.array_equal(rows[1:, 7], first_words)
    assert np.array_equal(rows[1:, 8], first_saturated)
    assert np.array_equal(rows[1:, 9], first_residues)


def test_first_order_requantizer_with_offsets(word_check):
    rng = np.random.default_rng(3)
    k_word = 393215
    offsets = rng.integers(-512, 512, STEPS)
    given = mash.output(N_BITS, A_TERM, k_word, STEPS)
    rows = word_check(12, [k_word] * STEPS, offsets, given)
    _, words, residues, saturated = mash.first_order_chain(given, k_word, M, offsets)
    assert np.array_equal(rows[1:, 7], words)
    assert np.array_equal(rows[1:, 8], saturated)
    assert np.array_equal(rows[1:, 9], residues)


def test_zero_word_holds_then_recentres(word_check):
    # Run, hold with K = 0 while the offset keeps moving, then restart: D
    # starts from the held word and walks back by one eighth every four
    # clocks while the modulators begin again from a zero state.
    k_word = 1027602
    rng = np.random.default_rng(5)
    run = 291                                       # ends on a word far from the centre
    k_words = [k_word] * run + [0] * 50 + [k_word] * 300
    offsets = rng.integers(-63, 64, len(k_words))
    given = rng.integers(-3, 5, len(k_words))
    rows = word_check(15, k_words, offsets, given)

    held_word = rows[run, 1]
    held = rows[run + 1:run + 51]
    assert abs(held_word - mash.D_CENTRE) >= 4, "the case needs a word away from the centre"
    assert (held[:, 0] == 15).all() and (held[:, 1] == held_word).all()
    assert (held[:, 2] == 0).all()

    produced, words, residues, saturated = chain_reference(k_words, offsets)
    assert np.array_equal(rows[1:, 0], 15 + produced)
    assert np.array_equal(rows[1:, 1], words)
    assert np.array_equal(rows[1:, 3], residues)

    # Beside a fresh start, the restarted word differs by the held distance,
    # which shrinks by one eighth every four clocks (while neither clamps).
    fresh, _, _ = chain_reference([k_word] * 300, offsets[run + 50:])[1:]
    difference = rows[run + 51:, 1] - fresh
    expected = np.maximum(np.abs(held_word - mash.D_CENTRE) - np.arange(1, 301) // 4, 0)
    expected *= np.sign(held_word - mash.D_CENTRE)
    clear = (rows[run + 51:, 1] > 0) & (rows[run + 51:, 1] < mash.D_MAX)
    assert np.array_equal(difference[clear], expected[clear])


# LONG RUNS OF THE WORD

RANGE_SOURCES = [RTL / "hkmash_core.sv", RTL / "hkmash.sv", RTL / "requantizer.sv",
                 RTL / "retimer_word.sv", HARNESS / "word_range.sv", HARNESS / "word_range.cpp"]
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
