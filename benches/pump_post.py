import argparse
import os
import re
import sys

CODES = (1, 32, 63)
DEAD_CODE = 32
FORCE_CODES = (4, 5, 12, 31)                 # half of trim codes 9, 10, the start code 24 and 63
WINDOW = (0.5, 1.2)
HOLD_LIMIT_PCT = 2
VOLTAGES = (0.5, 0.675, 0.85, 1.025, 1.2)
CENTER = 0.85
REF_PERIOD = 20e-9

LINE = re.compile(r"^(point) code (\d+) vout (\S+) iup (\S+) idn (\S+)\s*$")
DEAD = re.compile(r"^dead code (\d+) skew (\S+) inet (\S+)\s*$")
HOLD = re.compile(r"^hold code (\d+) mode (up|down) icp (\S+) vctrl (\S+) c1 (\S+) vref (\S+)\s*$")


class PumpError(Exception):
    pass


def parse(text):
    """Map (kind, code, vout) to (up current, down current), both as printed by the deck,
    ("dead", code, skew) to the net current of a skewed clock run, and ("hold", code, mode) to
    the forced point with the hold closed."""
    points = {}
    for line in text.splitlines():
        hold = HOLD.match(line.strip())
        if hold:
            code, mode, *fields = hold.groups()
            try:
                key = ("hold", int(code), mode)
                value = dict(zip(("icp", "vctrl", "c1", "vref"), (float(field) for field in fields)))
            except ValueError:
                raise PumpError(f"unreadable line: {line.strip()}")
            if key in points:
                raise PumpError(f"hold code {code} mode {mode} printed twice")
            points[key] = value
            continue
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
    return [("point", code, vout) for code in CODES for vout in VOLTAGES]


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
    runs = {key[2]: value for key, value in points.items() if key[0] == "dead" and key[1] == DEAD_CODE}
    late = [skew for skew in runs if skew > 0]
    early = [skew for skew in runs if skew < 0]
    if len(runs) != 2 or len(late) != 1 or len(early) != 1 or abs(late[0] + early[0]) > 1e-15:
        raise PumpError(f"expected one late and one early skew of equal size at code {DEAD_CODE}, got {sorted(runs)}")
    skew = late[0]
    icp = unit_current * DEAD_CODE
    slope = (runs[late[0]] - runs[early[0]]) / (2 * skew)
    offset = (runs[late[0]] + runs[early[0]]) / 2
    gain = 100 * slope / (icp / REF_PERIOD)
    if slope <= 0:
        raise PumpError(f"net current does not rise with feedback lag: {runs[late[0]]:g} A late, {runs[early[0]]:g} A early")
    return gain, -offset / slope * 1e12


def hold_figures(points):
    """V_ctrl forced up and down with the hold closed, and the error of V_ctrl - V_mid against
    Icp R1 for each code. At DC R1 carries exactly the forced current, so its drop is Icp R1."""
    result = {}
    for code in FORCE_CODES:
        modes = {}
        for mode, sign in (("up", 1), ("down", -1)):
            key = ("hold", code, mode)
            if key not in points:
                raise PumpError(f"no forced point at code {code} mode {mode}")
            point = points[key]
            drop = point["vctrl"] - point["c1"]
            # The ammeter reads current from pump to filter, so forcing down must read negative.
            if not sign * point["icp"] > 0 or not sign * drop > 0:
                raise PumpError(f"code {code} forced {mode}: current {point['icp']:g} A and drop {drop:g} V "
                                "do not follow the force")
            modes[mode] = dict(point, drop=drop,
                               error=100 * ((point["vctrl"] - point["vref"]) - drop) / drop)
        up, down = modes["up"], modes["down"]
        span = up["drop"] - down["drop"]
        result[code] = {
            "up_v": up["vctrl"],
            "down_v": down["vctrl"],
            "vmid_v": (up["vref"] + down["vref"]) / 2,
            "icp_r1_v": span / 2,
            "icp_ua": (up["icp"] - down["icp"]) / 2 * 1e6,
            "mismatch_pct": mismatch_pct(up["icp"], -down["icp"]),
            "err_pct": max(up["error"], down["error"], key=abs),
            "diff_err_pct": 100 * ((up["vctrl"] - down["vctrl"]) - span) / span,
        }
    return result


def mismatch_pct(up, down):
    return 100 * abs(up - down) / ((up + down) / 2)


def spread_pct(values):
    mean = sum(values) / len(values)
    return 100 * (max(values) - min(values)) / mean


def figures(points):
    amps = currents(points)
    held = hold_figures(points)

    mismatches = {key: mismatch_pct(*value) for key, value in amps.items()}
    mismatches.update({("hold", code, "forced"): entry["mismatch_pct"] for code, entry in held.items()})
    worst_key = max(mismatches, key=mismatches.get)
    worst = mismatches[worst_key]

    window = 0.0
    for code in CODES:
        for side in (0, 1):
            window = max(window, spread_pct([amps[("point", code, vout)][side] for vout in VOLTAGES]))

    center = {code: sum(amps[("point", code, CENTER)]) / 2 for code in CODES}
    unit = center[DEAD_CODE] / DEAD_CODE
    code_error = max(100 * abs(center[code] / (code * unit) - 1) for code in CODES)

    gain, balance_ps = skew_response(points, unit)
    values = {}
    for code, entry in held.items():
        values[f"force_up_t{code}_v"] = entry["up_v"]
        values[f"force_down_t{code}_v"] = entry["down_v"]
        values[f"force_icp_r1_t{code}_v"] = entry["icp_r1_v"]
        values[f"force_icp_t{code}_ua"] = entry["icp_ua"]
        values[f"force_mismatch_t{code}_pct"] = entry["mismatch_pct"]
        values[f"hold_err_t{code}_pct"] = entry["err_pct"]
        values[f"hold_diff_err_t{code}_pct"] = entry["diff_err_pct"]
    worst_code = max(held, key=lambda code: abs(held[code]["err_pct"]))
    outside = [(code, side) for code, entry in held.items() for side in ("up_v", "down_v")
               if not WINDOW[0] <= entry[side] <= WINDOW[1]]
    values.update({
        "vmid_v": held[FORCE_CODES[0]]["vmid_v"],
        "hold_err_pct": held[worst_code]["err_pct"],
        "hold_err_code": worst_code,
        "hold_over_limit": sum(abs(entry["err_pct"]) > HOLD_LIMIT_PCT for entry in held.values()),
        "force_outside_window": len(outside),
    })
    return {
        "mismatch_pct": worst,
        "deadzone_gain_pct": gain,
        "balance_skew_ps": balance_ps,
        "window_pct": window,
        "code_err_pct": code_error,
        "icp_t1_ua": center[1] * 1e6,
        "icp_t32_ua": center[32] * 1e6,
        "icp_t63_ua": center[63] * 1e6,
        **values,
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
