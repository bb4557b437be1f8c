import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "hold.sp")
CELLS = ["bias", "refbuf", "pfd", "cp", "lf", "reg"]

# name: (process, vdd, temperature, resistor corner, capacitor corner)
CORNERS = {
    "tt": ("tt", 1.8, 27, "typical", "typical"),
    "ss": ("ss", 1.71, 125, "high", "high"),
    "ff": ("ff", 1.89, -40, "low", "low"),
}

SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.IGNORECASE | re.MULTILINE)

LINE = re.compile(r"^mode (down|up) icp (\S+) vctrl (\S+) c1 (\S+) vref (\S+)\s*$")


class HoldError(Exception):
    pass


# FIGURES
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
            raise HoldError(f"unreadable line: {line.strip()}")
        if mode in modes:
            raise HoldError(f"mode {mode} printed twice")
        modes[mode] = dict(zip(["icp", "vctrl", "c1", "vref"], values))
    for mode in ("down", "up"):
        if mode not in modes:
            raise HoldError(f"no line for mode {mode}")
    return modes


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


# RUN
def header(corner, temp=None, vdd=None):
    process, corner_vdd, corner_temp, res, cap = CORNERS[corner]
    temp = corner_temp if temp is None else temp
    vdd = corner_vdd if vdd is None else vdd
    kit = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {kit}/continuous/parameters_fet_{process}.spice",
        f".include {kit}/continuous/parameters_res_{'nom' if res == 'typical' else res}.spice",
        f".include {kit}/continuous/parameters_cap_{'nom' if cap == 'typical' else cap}.spice",
    ]
    for name in ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]:
        lines.append(f".include {kit}/continuous/models_{name}.spice")
    lines += [
        f".include {kit}/corners/{process}.spice",
        f".include {kit}/corners/{process}/specialized_cells.spice",
        f".include {kit}/rescap/res_{res}__cap_{cap}.spice",
        f".include {kit}/rescap/res_{res}__cap_{cap}__lin.spice",
        f".temp {temp}",
        f".param vdd={vdd}",
        ".include " + os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                                   "sky130_fd_sc_hd.spice"),
    ]
    lines += [f".include {os.path.join(ROOT, 'circuits', cell + '.spice')}" for cell in CELLS]
    return "\n".join(lines) + "\n"


def run(corner, folder, temp=None, vdd=None):
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    with open(DECK) as handle:
        title, body = handle.read().split("\n", 1)
    deck = os.path.join(folder, "hold_run.sp")
    with open(deck, "w") as handle:
        handle.write(f"{title} at {corner}\n" + header(corner, temp, vdd) + body)
    # The kit's models need ngspice's HSPICE compatibility mode, which only a start-up file can select.
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(SPICE_INIT) + "\n")
    log = os.path.join(folder, "hold_run.log")
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                env=environment)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise HoldError(f"ngspice exited with {result.returncode}, see {log}")
    if FAILURE.search(text):
        raise HoldError(f"ngspice reported an error, see {log}")
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--out", help="run folder, default build/hold/CORNER")
    parser.add_argument("--temp", type=float, help="temperature in C instead of the corner's")
    parser.add_argument("--vdd", type=float, help="supply in V instead of the corner's")
    parser.add_argument("--log", help="read this ngspice log instead of running")
    args = parser.parse_args()

    if args.log:
        with open(args.log) as handle:
            text = handle.read()
    else:
        folder = args.out or os.path.join(ROOT, "build", "hold", args.corner)
        text = run(args.corner, folder, args.temp, args.vdd)

    values = figures(parse(text))
    for name, value in values.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (HoldError, OSError, KeyError) as error:
        print(f"hold: {error}", file=sys.stderr)
        sys.exit(1)
