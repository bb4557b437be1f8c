import re
import sys
from dataclasses import dataclass

CLOCKS = ("fb_clk", "ref_clk")

FIELDS = {
    "start": re.compile(r"^Startpoint: (\S+)"),
    "end": re.compile(r"^Endpoint: (\S+)"),
    "group": re.compile(r"^Path Group: (\S+)\s*$"),
    "type": re.compile(r"^Path Type: (\S+)\s*$"),
}
ARRIVAL = re.compile(r"^\s*(\S+)\s+data arrival time\s*$")
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")


class ReportError(Exception):
    pass


@dataclass
class Path:
    group: str
    start: str
    end: str
    arrival: float
    slack: float


def number(text, line_number):
    try:
        return float(text)
    except ValueError:
        raise ReportError(f"line {line_number}: '{text}' is not a number") from None


def read_paths(text):
    paths = []
    block = None
    for line_number, line in enumerate(text.splitlines(), 1):
        if line.startswith("Startpoint:"):
            if block is not None:
                raise ReportError(f"line {line_number}: path before it has no slack")
            block = {}
        if block is None:
            continue

        for name, pattern in FIELDS.items():
            match = pattern.match(line)
            if match:
                block[name] = match.group(1)

        # The arrival appears again, negated, in the slack sum below the
        # required time. The first one is the path's own.
        match = ARRIVAL.match(line)
        if match and "arrival" not in block:
            block["arrival"] = number(match.group(1), line_number)

        match = SLACK.match(line)
        if match:
            block["slack"] = number(match.group(1), line_number)
            missing = [name for name in (*FIELDS, "arrival") if name not in block]
            if missing:
                raise ReportError(f"line {line_number}: path without {', '.join(missing)}")
            if block["type"] != "max":
                raise ReportError(f"line {line_number}: path type {block['type']}, not max")
            paths.append(Path(block["group"], block["start"], block["end"],
                              block["arrival"], block["slack"]))
            block = None

    if block is not None:
        raise ReportError("last path has no slack")
    return paths


def worst_paths(text, clocks=CLOCKS):
    worst = {}
    for path in read_paths(text):
        if path.group in worst and worst[path.group].slack <= path.slack:
            continue
        worst[path.group] = path

    missing = [clock for clock in clocks if clock not in worst]
    if missing:
        raise ReportError(f"no setup path for {', '.join(missing)}")
    return {clock: worst[clock] for clock in clocks}


def figures(text):
    worst = worst_paths(text)
    lines = [f"{clock}_slack_ns = {path.slack:.3f}" for clock, path in worst.items()]
    fb = worst["fb_clk"]
    lines += [
        f"fb_clk_path_ns = {fb.arrival:.3f}",
        f"fb_clk_start = {fb.start}",
        f"fb_clk_end = {fb.end}",
    ]
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: sta_report.py TIMING_REPORT", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as report:
            lines = figures(report.read())
    except (OSError, ReportError) as error:
        print(f"sta_report: {argv[1]}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
