import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tests.tooling import tool

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
HARNESS = ROOT / "tests" / "rtl"
BUILD = ROOT / "build"

LOGIC = ["sync_bit.sv", "reset_sync.sv", "edge_counter.sv", "word_crossing.sv", "registers.sv",
         "lock_detect.sv", "sequencer.sv", "phase_cal.sv", "hkmash_core.sv", "hkmash.sv",
         "requantizer.sv", "fraction_path.sv", "bayfrac_logic.sv"]
EVERY_MODULE = LOGIC + ["requantizer_first.sv", "bayfrac_cosim.sv"]
CASES = ["calibrate", "commit", "timeout", "trim_fail", "stall", "miscount", "overspeed", "manual",
         "integer", "integer_start", "strobe", "slip", "learning", "learn_gate", "relock"]


def run(command, **options):
    result = subprocess.run(command, capture_output=True, text=True, **options)
    if result.returncode != 0:
        pytest.fail(f"{' '.join(map(str, command))} failed ({result.returncode}):\n"
                    f"{result.stdout[-3000:]}\n{result.stderr[-3000:]}")
    return result.stdout


# LINT AND SYNTHESIS

@pytest.mark.parametrize("name", EVERY_MODULE)
def test_module_lint_clean(name):
    top = name.removesuffix(".sv")
    sources = [RTL / file for file in EVERY_MODULE]
    run([tool("verilator"), "--lint-only", "-Wall", "--top-module", top, *map(str, sources)],
        cwd=ROOT)


def test_icarus_reads_every_module_quietly():
    output = BUILD / "icarus" / "logic_lint"
    output.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(output),
                             "-s", "bayfrac_logic", *[str(RTL / file) for file in LOGIC]],
                            capture_output=True, text=True)
    assert result.returncode == 0 and result.stdout + result.stderr == "", result.stderr


def test_rtl_has_no_delays_or_initial_blocks():
    for path in RTL.glob("*.sv"):
        text = re.sub(r"//.*", "", path.read_text())
        assert not re.search(r"\binitial\b", text), f"{path.name} has an initial block"
        assert not re.search(r"#\s*[\d(]", text.replace("#(", "")), f"{path.name} has a delay"


def test_synthesis_without_latches():
    log = BUILD / "yosys" / "bayfrac_logic.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    sources = " ".join(str(RTL / file) for file in LOGIC)
    text = run([tool("yosys"), "-p", f"read_slang {sources}; synth -top bayfrac_logic -flatten; "
                "check -assert; stat"])
    log.write_text(text)
    assert "$_DLATCH" not in text and "$dlatch" not in text
    cells = re.search(r"^\s+(\d+) cells$", text, re.M)
    assert cells and int(cells.group(1)) > 1000


# WHOLE LOGIC AGAINST THE STAND-IN

@pytest.fixture(scope="module")
def logic_binary():
    binary = BUILD / "icarus" / "logic_tb"
    binary.parent.mkdir(parents=True, exist_ok=True)
    run([tool("iverilog"), "-g2012", "-o", str(binary), "-s", "logic_tb",
         *[str(RTL / file) for file in LOGIC], str(HARNESS / "logic_tb.sv")])
    return binary


@pytest.mark.parametrize("case", CASES)
def test_logic_case(logic_binary, case):
    text = run([tool("vvp"), "-n", str(logic_binary), f"+case={case}"], timeout=600)
    print(text)
    summary = re.search(rf"^case {case} checks (\d+) failures (\d+)$", text, re.M)
    if not summary:
        pytest.fail(f"case {case} printed no summary:\n{text[-2000:]}")
    checks, failures = map(int, summary.groups())
    assert checks == len(re.findall(r"^check ", text, re.M)) and checks > 0
    assert failures == 0, "\n".join(line for line in text.splitlines() if "FAIL" in line)


# TRIM ARITHMETIC

MODULUS = (1 << 20) - 3
TRIM_TARGET = 10294
WORD = (1 << 52) - 1
TRIM_LINE = re.compile(r"^trim nint (\d+) k (\d+) half (\d+) down (\d+) up (\d+) second ([01]) "
                       r"code (\d+) fail ([01])$", re.M)


def trim_code(nint, k_word, half, down, up, second):
    """The sequencer's trim result, bit for bit: the code and whether the trim fails."""
    nm = nint * MODULUS
    target = TRIM_TARGET * (nm + k_word) & WORD
    measured = up - down
    product = (measured * nm << 8) & WORD
    remainder = ((half * target << 2) + product) & WORD
    divisor = (product << 1) & WORD
    failing = bool(second) and (measured <= 0 or (product << 2) & WORD < target or product > (target << 2) & WORD)
    quotient = 0
    for bit in range(5, -1, -1):
        if measured <= 0 or remainder >= (divisor << 6) & WORD:
            return 63, failing
        shifted = (divisor << bit) & WORD
        if remainder >= shifted:
            remainder -= shifted
            quotient |= 1 << bit
    return max(quotient, 1), failing


def test_trim_reference_known_answer():
    # Code 24 at N = 15.7 (half 12): target 10294 x 15.7 / 15 / 256 = 42.09 counts.
    assert trim_code(15, 734001, 12, 100, 142, 0) == (24, False)
    assert trim_code(15, 734001, 12, 100, 184, 1) == (12, False)
    assert trim_code(15, 734001, 12, 100, 121, 0) == (48, False)
    assert trim_code(15, 734001, 3, 100, 300, 0) == (1, False)
    assert trim_code(15, 734001, 1, 100, 400, 0) == (1, False)
    assert trim_code(15, 734001, 12, 100, 100, 1) == (63, True)
    assert trim_code(15, 734001, 12, 100, 99, 0) == (63, False)
    assert trim_code(15, 734001, 32, 100, 108, 1) == (63, True)


def test_trim_sweep_matches_the_arithmetic(logic_binary):
    text = run([tool("vvp"), "-n", str(logic_binary), "+case=trim_sweep"], timeout=600)
    trims = TRIM_LINE.findall(text)
    assert len(trims) == 108 and len(trims) == len(re.findall(r"^trim ", text, re.M)), text[-2000:]
    assert re.search(r"^case trim_sweep checks 1 failures 0$", text, re.M), text[-2000:]
    misses = []
    for fields in trims:
        nint, k_word, half, down, up, second, code, fail = map(int, fields)
        expected = trim_code(nint, k_word, half, down, up, second)
        if (code, bool(fail)) != expected:
            misses.append(f"{fields}: expected {expected}")
    assert not misses, "\n".join(misses)
    codes = {int(fields[6]) for fields in trims}
    assert min(codes) <= 6 and 63 in codes and any(fields[7] == "1" for fields in trims)


# RESET BENCH

from benches import logic as logic_bench          # noqa: E402

GOOD_LOG = "unknown band\nsearched 1\nlocked_once 1\nunknown_outputs 1\n"


def test_reset_log_known_answer():
    assert logic_bench.parse(GOOD_LOG) == (1, ["band"])
    assert logic_bench.parse("searched 1\nlocked_once 1\nunknown_outputs 0\n") == (0, [])


@pytest.mark.parametrize("text", [
    "",
    "searched 1\nlocked_once 1\n",
    "searched 0\nlocked_once 1\nunknown_outputs 0\n",
    "searched 1\nlocked_once 0\nunknown_outputs 0\n",
    "searched 1\nlocked_once 1\nunknown_outputs 2\nunknown band\n",
    "searched 1\nlocked_once 1\nunknown_outputs 0\nunknown_outputs 0\n",
    "searched 1\nlocked_once 1\nunknown_outputs x\n",
])
def test_reset_log_garbled_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse(text)


def test_reset_bench_on_the_logic(tmp_path):
    count, names = logic_bench.run(RTL, tmp_path)
    assert (count, names) == (0, [])


PLANTED = "// Deliberate test bug: band_chosen is left out of the sequencer's reset.\n"


def test_reset_bench_catches_an_unreset_register(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(RTL, rtl)
    sequencer = rtl / "sequencer.sv"
    text = sequencer.read_text()
    assert text.count("      band_chosen <= 4'd8;\n") == 1
    sequencer.write_text(PLANTED + text.replace("      band_chosen <= 4'd8;\n", ""))
    count, names = logic_bench.run(rtl, tmp_path / "run")
    assert count >= 1 and "band" in names
