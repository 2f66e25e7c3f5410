import math
import re
import sys

NAMES = ("vdda_v", "vddd_v", "vddd_offset_mv")
TOLERANCE_MV = 0.01


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in NAMES:
            continue
        name, value = match.groups()
        if name in figures:
            raise ValueError(f"{name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise ValueError(f"{name} = {value} is no number") from None
        if not math.isfinite(figures[name]):
            raise ValueError(f"{name} = {value} is no number")
    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise ValueError("missing " + ", ".join(missing))
    return figures


def main(arguments):
    if len(arguments) != 2:
        print("usage: supply_offset.py RUN_LOG EXPECTED_MV", file=sys.stderr)
        return 2
    path, expected = arguments[0], float(arguments[1])
    try:
        with open(path) as log:
            figures = read_figures(log.read())
    except (OSError, ValueError) as error:
        print(f"{path}: {error}")
        return 1

    # The deck's own difference must agree with the two supplies it printed.
    offset = figures["vddd_offset_mv"]
    difference = (figures["vddd_v"] - figures["vdda_v"]) * 1e3
    if abs(offset - difference) > TOLERANCE_MV:
        print(f"{path}: vddd_offset_mv = {offset} but the supplies differ by {difference:.3f} mV")
        return 1
    if abs(offset - expected) > TOLERANCE_MV:
        print(f"VDDD - VDDA = {offset:g} mV at VDDA = {figures['vdda_v']:g} V, expected {expected:g} mV")
        return 1
    print(f"VDDD - VDDA = {offset:g} mV at VDDA = {figures['vdda_v']:g} V")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
