import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ["sync_bit.sv", "reset_sync.sv", "edge_counter.sv", "word_crossing.sv", "registers.sv",
         "lock_detect.sv", "sequencer.sv", "phase_cal.sv", "hkmash_core.sv", "hkmash.sv",
         "requantizer.sv", "fraction_path.sv", "bayfrac_logic.sv"]
LINE = re.compile(r"^(unknown_outputs|searched|locked_once) (\d+)$")


class BenchError(RuntimeError):
    pass


def parse(text):
    """Figures of the reset testbench's log. The run must have reached the
    band search and lock, and print each figure once."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} printed twice")
            found[match.group(1)] = int(match.group(2))
    if set(found) != {"unknown_outputs", "searched", "locked_once"}:
        raise BenchError(f"the reset testbench printed {sorted(found)} only")
    if not found["searched"]:
        raise BenchError("the calibration never reached the band search")
    if not found["locked_once"]:
        raise BenchError("the calibration never reached lock")
    names = [line.split()[1] for line in text.splitlines() if line.startswith("unknown ")]
    if len(names) != found["unknown_outputs"]:
        raise BenchError(f"{found['unknown_outputs']} unknown outputs counted, {len(names)} named")
    return found["unknown_outputs"], names


def run(rtl, folder):
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "logic_reset"
    sources = [str(rtl / name) for name in LOGIC] + [str(ROOT / "benches/logic_reset_tb.sv")]
    built = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "logic_reset_tb", *sources],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"iverilog: {built.stderr.strip()[:500]}")
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=600)
    (folder / "logic_reset.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp exit {done.returncode}: {done.stderr.strip()[:500]}")
    return parse(done.stdout)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the logic's sources")
    rtl = Path(parser.parse_args().rtl)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    try:
        count, names = run(rtl, folder)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"logic bench: {error}")
    for name in names:
        print(f"unknown output: {name}", file=sys.stderr)
    print(f"unknown_outputs = {count}")


if __name__ == "__main__":
    main()
