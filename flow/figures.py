import argparse
import math
import re
import sys
from pathlib import Path

SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
UNANNOTATED = re.compile(r"^Found (\d+) unannotated drivers\.$")
PARTIAL = re.compile(r"^Found (\d+) partially unannotated drivers\.$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
POWER_TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+[\d.]+%$")


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def finite(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} is {text}, so nothing was timed")
    return value


def timing(path):
    """Worst setup and hold slack (ns) and total power (W) of one corner's OpenSTA log."""
    lines = read(path).splitlines()
    slack = {}
    power = None
    power_header = False
    unannotated = None
    partial = None
    for number, line in enumerate(lines):
        text = line.strip()
        if re.match(r"(warning|error)\b", text, re.IGNORECASE) or "[WARNING" in text or "[ERROR" in text:
            raise ReportError(f"{path}: {text}")

        match = SLACK.match(text)
        if match:
            kind = match.group(1)
            if kind in slack:
                raise ReportError(f"{path}: worst slack {kind} is reported twice")
            slack[kind] = finite(match.group(2), f"{path}: worst slack {kind}")
            continue

        match = UNANNOTATED.match(text)
        if match:
            # Only the clock tree's dummy loads drive no wire.
            count = int(match.group(1))
            names = [name.strip() for name in lines[number + 1:number + 1 + count]]
            if len(names) < count or not all(re.fullmatch(r"clkload\d+/\S+", name) for name in names):
                raise ReportError(f"{path}: unannotated drivers {names}")
            unannotated = count
            continue

        match = PARTIAL.match(text)
        if match:
            partial = int(match.group(1))
            continue

        if text.endswith("Power (Watts)"):
            power_header = True
            continue

        match = POWER_TOTAL.match(text)
        if match:
            if power is not None or not power_header:
                raise ReportError(f"{path}: a power total out of its table")
            power = finite(match.group(4), f"{path}: total power")

    missing = [name for name, value in (("worst slack max", slack.get("max")), ("worst slack min", slack.get("min")),
                                        ("parasitic annotation", unannotated), ("total power", power))
               if value is None]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    if partial != 0:
        raise ReportError(f"{path}: {partial} partially unannotated drivers")
    return slack["max"], slack["min"], power


def route_violations(log_path, report_path):
    """The detailed router's last count, which its DRC report must list one by one."""
    counts = VIOLATIONS.findall(read(log_path))
    if not counts:
        raise ReportError(f"{log_path}: no violation count from the detailed router")
    count = int(counts[-1])
    listed = sum(line.startswith("violation type:") for line in read(report_path).splitlines())
    if listed != count:
        raise ReportError(f"{report_path}: {listed} violations listed against {count} in the router's log")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    parser.add_argument("--typical", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc-report", required=True)
    args = parser.parse_args(argv)

    try:
        corners = {name: timing(getattr(args, name)) for name in ("slow", "fast")}
        _, _, power = timing(args.typical)
        violations = route_violations(args.route_log, args.drc_report)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, (setup, hold, _) in corners.items():
        print(f"{name} corner: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")
    print(f"setup_slack_ns = {min(setup for setup, _, _ in corners.values()):.3f}")
    print(f"hold_slack_ns = {min(hold for _, hold, _ in corners.values()):.3f}")
    print(f"route_violations = {violations}")
    # The power rests on an assumed input activity, so it is an estimate.
    print(f"power_mw = {power * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
