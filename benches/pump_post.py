import argparse
import os
import re
import sys

CODES = (1, 32, 63)
FORCE_CODE = 32
VOLTAGES = (0.5, 0.675, 0.85, 1.025, 1.2)
CENTER = 0.85
REF_PERIOD = 20e-9

LINE = re.compile(r"^(point|force) code (\d+) vout (\S+) iup (\S+) idn (\S+)\s*$")
DEAD = re.compile(r"^dead code (\d+) skew (\S+) inet (\S+)\s*$")


class PumpError(Exception):
    pass


def parse(text):
    """Map (kind, code, vout) to (up current, down current), both as printed by the deck,
    and ("dead", code, skew) to the net current of a skewed clock run."""
    points = {}
    for line in text.splitlines():
        dead = DEAD.match(line.strip())
        if dead:
            code, skew, inet = dead.groups()
            try:
                key = ("dead", int(code), float(skew))
                value = float(inet)
            except ValueError:
                raise PumpError(f"unreadable line: {line.strip()}")
            if key in points:
                raise PumpError(f"dead code {code} skew {skew} printed twice")
            points[key] = value
            continue
        match = LINE.match(line.strip())
        if not match:
            continue
        kind, code, vout, iup, idn = match.groups()
        try:
            key = (kind, int(code), round(float(vout), 4))
            value = (float(iup), float(idn))
        except ValueError:
            raise PumpError(f"unreadable line: {line.strip()}")
        if key in points:
            raise PumpError(f"{kind} code {code} vout {vout} printed twice")
        points[key] = value
    return points


def expected_keys():
    keys = [("point", code, vout) for code in CODES for vout in VOLTAGES]
    keys += [("force", FORCE_CODE, vout) for vout in VOLTAGES]
    return keys


def currents(points):
    """Up and down currents as positive magnitudes, checked for presence and sign."""
    missing = [key for key in expected_keys() if key not in points]
    if missing:
        kind, code, vout = missing[0]
        raise PumpError(f"{len(missing)} points missing, first {kind} code {code} vout {vout}")
    result = {}
    for key in expected_keys():
        iup, idn = points[key]
        # The deck's ammeter reads current into the output, so the down current prints negative.
        if not iup > 0 or not idn < 0:
            raise PumpError(f"{key[0]} code {key[1]} vout {key[2]}: iup {iup:g} and idn {idn:g} have the wrong sign")
        result[key] = (iup, -idn)
    return result


def skew_response(points, unit_current):
    """Slope of the net current against feedback skew, in % of Icp / T_ref, and the skew that gives no net
    current, in ps, from one late and one early feedback run."""
    runs = {key[2]: value for key, value in points.items() if key[0] == "dead" and key[1] == FORCE_CODE}
    late = [skew for skew in runs if skew > 0]
    early = [skew for skew in runs if skew < 0]
    if len(runs) != 2 or len(late) != 1 or len(early) != 1 or abs(late[0] + early[0]) > 1e-15:
        raise PumpError(f"expected one late and one early skew of equal size at code {FORCE_CODE}, got {sorted(runs)}")
    skew = late[0]
    icp = unit_current * FORCE_CODE
    slope = (runs[late[0]] - runs[early[0]]) / (2 * skew)
    offset = (runs[late[0]] + runs[early[0]]) / 2
    gain = 100 * slope / (icp / REF_PERIOD)
    if slope <= 0:
        raise PumpError(f"net current does not rise with feedback lag: {runs[late[0]]:g} A late, {runs[early[0]]:g} A early")
    return gain, -offset / slope * 1e12


def mismatch_pct(up, down):
    return 100 * abs(up - down) / ((up + down) / 2)


def spread_pct(values):
    mean = sum(values) / len(values)
    return 100 * (max(values) - min(values)) / mean


def figures(points):
    amps = currents(points)

    worst_key = max(amps, key=lambda key: mismatch_pct(*amps[key]))
    worst = mismatch_pct(*amps[worst_key])

    groups = [("point", code) for code in CODES] + [("force", FORCE_CODE)]
    window = 0.0
    for kind, code in groups:
        for side in (0, 1):
            values = [amps[(kind, code, vout)][side] for vout in VOLTAGES]
            window = max(window, spread_pct(values))

    center = {code: sum(amps[("point", code, CENTER)]) / 2 for code in CODES}
    unit = center[FORCE_CODE] / FORCE_CODE
    code_error = max(100 * abs(center[code] / (code * unit) - 1) for code in CODES)

    gain, balance_ps = skew_response(points, unit)
    return {
        "mismatch_pct": worst,
        "deadzone_gain_pct": gain,
        "balance_skew_ps": balance_ps,
        "window_pct": window,
        "code_err_pct": code_error,
        "icp_t1_ua": center[1] * 1e6,
        "icp_t32_ua": center[32] * 1e6,
        "icp_t63_ua": center[63] * 1e6,
        "force_ua": sum(amps[("force", FORCE_CODE, CENTER)]) / 2 * 1e6,
    }, worst_key


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--log", help="ngspice output; default run.log in $SIGNOFF_DIR")
    args = parser.parse_args()
    path = args.log
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise PumpError("SIGNOFF_DIR is not set and no --log was given")
        path = os.path.join(folder, "run.log")
    with open(path) as handle:
        text = handle.read()

    values, worst_key = figures(parse(text))
    print(f"worst mismatch at {worst_key[0]} code {worst_key[1]} vout {worst_key[2]}")
    for name, value in values.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (PumpError, OSError) as error:
        print(f"pump_post: {error}", file=sys.stderr)
        sys.exit(1)
