import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DESIGN = "ihp-sg13g2/clearshuffle_logic/base"


class ReportError(Exception):
    pass


def _last(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise ReportError(f"no {what}")
    return found[-1]


def read_route_log(text):
    """Return (drc, antenna): violations after the last detailed routing iteration, and
    nets that break the antenna rule in the check that follows it."""
    marker = "[INFO DRT-0198] Complete detail routing."
    if marker not in text:
        raise ReportError("detailed routing did not complete")
    routing, checked = text.rsplit(marker, 1)
    drc = int(_last(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", routing, "violation count"))
    antenna = int(_last(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", checked, "antenna check"))
    return drc, antenna


def read_timing_log(text, corner):
    """Return (setup, hold), the worst slack in ns of the OpenSTA run at one corner."""
    corners = re.findall(r"^corner (\S+)\s*$", text, re.MULTILINE)
    if corners != [corner]:
        raise ReportError(f"timing log names corners {corners}, expected [{corner!r}]")
    slack = {}
    for side, check in (("max", "setup"), ("min", "hold")):
        values = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise ReportError(f"{len(values)} {check} slacks at {corner}, expected one")
        try:
            slack[check] = float(values[0])
        except ValueError:
            raise ReportError(f"garbled {check} slack at {corner}: {values[0]}") from None
        if slack[check] != slack[check] or abs(slack[check]) > 1e6:
            raise ReportError(f"{check} slack at {corner} is {values[0]}, no constrained path")
    return slack["setup"], slack["hold"]


def worst(by_corner):
    """Return the worst (setup, hold) over every corner of {corner: (setup, hold)}."""
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise ReportError(f"no timing at {', '.join(missing)}")
    return (min(by_corner[corner][0] for corner in CORNERS),
            min(by_corner[corner][1] for corner in CORNERS))


def report(work):
    work = Path(work)
    try:
        route = (work / "orfs/logs" / DESIGN / "5_2_route.log").read_text(errors="replace")
        timing = {corner: (work / f"timing_{corner}.log").read_text(errors="replace") for corner in CORNERS}
    except OSError as error:
        raise ReportError(str(error)) from None
    drc, antenna = read_route_log(route)
    slacks = {corner: read_timing_log(text, corner) for corner, text in timing.items()}
    setup, hold = worst(slacks)
    lines = [f"detailed routing: {drc} violations, {antenna} antenna nets"]
    lines += [f"{corner}: setup slack {slacks[corner][0]:.4f} ns, hold slack {slacks[corner][1]:.4f} ns"
              for corner in CORNERS]
    lines += [f"route_violations = {drc + antenna}",
              f"setup_slack_ns = {setup:.4f}",
              f"hold_slack_ns = {hold:.4f}"]
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: report.py WORK")
        return 2
    try:
        lines = report(argv[1])
    except ReportError as error:
        print(f"flow report: {error}")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
