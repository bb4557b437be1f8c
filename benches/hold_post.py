import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import waves  # noqa: E402

LINE = re.compile(r"^mode (down|up) icp (\S+) vctrl (\S+) c1 (\S+) vref (\S+)\s*$")


class HoldError(waves.WaveError):
    pass


# READING
def parse(text):
    modes = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        mode = match.group(1)
        try:
            values = [float(field) for field in match.groups()[1:]]
        except ValueError:
            raise HoldError(f"unreadable line: {line.strip()}") from None
        if mode in modes:
            raise HoldError(f"mode {mode} printed twice")
        modes[mode] = dict(zip(["icp", "vctrl", "c1", "vref"], values))
    for mode in ("down", "up"):
        if mode not in modes:
            raise HoldError(f"no line for mode {mode}")
    return modes


# FIGURES
def figures(modes):
    down, up = modes["down"], modes["up"]
    # The ammeter reads current from pump to filter, so forcing down must read negative.
    if not down["icp"] < 0 or not up["icp"] > 0:
        raise HoldError(f"pump current has the wrong sign: down {down['icp']:g} A, up {up['icp']:g} A")

    errors = []
    for mode in (down, up):
        drop = mode["icp"] * (mode["vctrl"] - mode["c1"]) / abs(mode["icp"])
        if not drop > 0:
            raise HoldError("no drop across R1 in the direction of the current")
        expected = mode["vctrl"] - mode["c1"]
        errors.append(100 * ((mode["vctrl"] - mode["vref"]) - expected) / expected)

    hold_ohm = (up["c1"] - down["c1"]) / (up["icp"] - down["icp"])
    r1_ohm = ((up["vctrl"] - up["c1"]) / up["icp"] + (down["vctrl"] - down["c1"]) / down["icp"]) / 2
    return {
        "hold_ohm": hold_ohm,
        "hold_err_pct": max(errors, key=abs),
        "r1_ohm": r1_ohm,
        "icp_ua": (up["icp"] - down["icp"]) / 2 * 1e6,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--log", help="ngspice output; default run.log in $SIGNOFF_DIR")
    args = parser.parse_args()
    path = args.log or os.path.join(waves.run_dir(), "run.log")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise HoldError(str(error)) from None

    for name, value in figures(parse(text)).items():
        waves.print_figure(name, value)


if __name__ == "__main__":
    waves.main_guard(main)
