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
         "integer", "strobe", "slip", "learning", "learn_gate", "relock"]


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
