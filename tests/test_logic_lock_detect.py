import re

from tests.test_logic_top import BUILD, HARNESS, RTL, run
from tests.tooling import tool


def test_lock_and_watchdog():
    binary = BUILD / "icarus" / "lock_detect_tb"
    binary.parent.mkdir(parents=True, exist_ok=True)
    run([tool("iverilog"), "-g2012", "-o", str(binary), "-s", "lock_detect_tb",
         str(RTL / "sync_bit.sv"), str(RTL / "lock_detect.sv"), str(HARNESS / "lock_detect_tb.sv")])
    text = run([tool("vvp"), "-n", str(binary)])
    print(text)
    summary = re.search(r"^case lock_detect checks (\d+) failures (\d+)$", text, re.M)
    assert summary, text[-2000:]
    checks, failures = map(int, summary.groups())
    assert checks == 18
    assert failures == 0, "\n".join(line for line in text.splitlines() if "FAIL" in line)
