"""Slack and routing figures of the lap controller flow."""
import math
import pathlib
import sys

REPORT = pathlib.Path("reports/ihp-sg13g2/lapctl/base/lapctl_timing.rpt")
CORNERS = ("slow", "fast")
SLACKS = ("setup_slack", "hold_slack")

# Slacks beyond this are the timer's infinity, which an unconstrained design gives
LARGEST_NS = 1000.0


class FlowReportError(ValueError):
    pass


def number(text, line_number):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"line {line_number}: {text!r} is not a number") from None
    if not math.isfinite(value) or abs(value) >= LARGEST_NS:
        raise FlowReportError(f"line {line_number}: {text} is no slack of a timed path")
    return value


def parse(text):
    """Slacks per corner and the routing violations, from the report that flow/timing.tcl writes."""
    corners = {}
    violations = None
    section = None
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue

        # Open a section
        if words[0] == "corner" and len(words) == 2:
            if words[1] in corners:
                raise FlowReportError(f"line {line_number}: corner {words[1]} given twice")
            section = words[1]
            corners[section] = {}
            continue
        if words == ["route"]:
            section = "route"
            continue

        # Read a figure of the open section
        if len(words) != 2:
            raise FlowReportError(f"line {line_number}: cannot read {line.strip()!r}")
        name, value = words
        if section in corners and name in SLACKS:
            if name in corners[section]:
                raise FlowReportError(f"line {line_number}: {name} of corner {section} given twice")
            corners[section][name] = number(value, line_number)
        elif section == "route" and name == "violations":
            if violations is not None:
                raise FlowReportError(f"line {line_number}: violations given twice")
            if not value.isdigit():
                raise FlowReportError(f"line {line_number}: {value!r} is not a count")
            violations = int(value)
        else:
            raise FlowReportError(f"line {line_number}: cannot read {line.strip()!r}")

    # Check that nothing is missing
    for corner in CORNERS:
        if corner not in corners:
            raise FlowReportError(f"corner {corner} missing")
        for name in SLACKS:
            if name not in corners[corner]:
                raise FlowReportError(f"{name} of corner {corner} missing")
    if violations is None:
        raise FlowReportError("routing violations missing")
    return corners, violations


def figures(text):
    """Worst setup and hold slack over the corners, and the routing violations."""
    corners, violations = parse(text)
    return {
        "setup_slack_ns": min(corners[corner]["setup_slack"] for corner in CORNERS),
        "hold_slack_ns": min(corners[corner]["hold_slack"] for corner in CORNERS),
        "route_violations": violations,
    }


def main(argv):
    if len(argv) != 2:
        print("usage: flowreport.py WORK_FOLDER", file=sys.stderr)
        return 2
    path = pathlib.Path(argv[1]) / REPORT

    # Read the report
    print(f"flowreport: reading {path}", file=sys.stderr)
    try:
        values = figures(path.read_text())
    except (OSError, FlowReportError) as error:
        print(f"flowreport: {error}", file=sys.stderr)
        return 1

    # Print the figures
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"route_violations = {values['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
