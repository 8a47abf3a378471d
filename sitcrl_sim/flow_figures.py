"""Figures of the sequencer's OpenROAD flow."""

import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
NUMBER = r"-?[0-9]+\.[0-9]+"
CORNER_LINE = re.compile(rf"^seq_flow: corner (\w+) setup slack ({NUMBER}) ns, hold slack ({NUMBER}) ns$")
VIOLATION = re.compile(r"^violation type: ")


class FlowFigureError(ValueError):
    pass


def worst_slacks(timing_log):
    """Worst setup and hold slack in ns over the slow and fast corners."""
    slacks = {}
    for line in Path(timing_log).read_text(errors="replace").splitlines():
        if line.startswith("seq_flow: corner "):
            match = CORNER_LINE.match(line.strip())
            if not match:
                raise FlowFigureError(f"{timing_log}: unread line {line!r}")
            corner, setup, hold = match.groups()
            if corner in slacks:
                raise FlowFigureError(f"{timing_log}: corner {corner} timed twice")
            slacks[corner] = (float(setup), float(hold))
    if sorted(slacks) != sorted(CORNERS):
        raise FlowFigureError(f"{timing_log}: corners {sorted(slacks)}, not {list(CORNERS)}")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def route_violations(metrics_json, drc_report):
    """Detailed-route violations, where the flow's metric and its report agree."""
    count = json.loads(Path(metrics_json).read_text())["detailedroute__route__drc_errors"]
    listed = sum(bool(VIOLATION.match(line)) for line in Path(drc_report).read_text(errors="replace").splitlines())
    if type(count) is not int or count != listed:
        raise FlowFigureError(f"route metric {count!r} against {listed} violations in {drc_report}")
    return count


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m sitcrl_sim.flow_figures TIMING_LOG ROUTE_JSON ROUTE_DRC_REPORT", file=sys.stderr)
        return 2
    try:
        setup, hold = worst_slacks(argv[0])
        violations = route_violations(argv[1], argv[2])
    except (FlowFigureError, OSError, ValueError, KeyError) as error:
        print(f"flow_figures: {error!r}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
