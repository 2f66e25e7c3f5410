import os

import numpy as np

import measure

# sampled just before the input steps away, read at the code update
FRAMES = {"positive": (3.03e-6, 6.0e-6), "negative": (9.03e-6, 12.0e-6)}
DECISIONS = 10
HELD_LEVEL = 0.9             # volts, least held full scale


def reference():
    text = os.environ.get("SIGNOFF_VREF")
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise measure.MeasureError(f"SIGNOFF_VREF is {text!r}") from None
    if not 0.5 < value < 1.5:
        raise measure.MeasureError(f"SIGNOFF_VREF is {value} V")
    return value


def droops(time, columns, vdd, vref):
    """Change of the held difference over each frame in LSB, after checking the frame's decisions."""
    held = columns["v(xcore.top_p)"] - columns["v(xcore.top_n)"]
    rises = measure.crossings(time, columns["v(xcore.comp_clk_b)"], vdd / 2, rising=True)
    result = {}
    for name, (start, stop) in FRAMES.items():
        if not time[0] <= start < stop <= time[-1]:
            raise measure.MeasureError(f"the record ends before the {name} frame does")
        clocked = int(np.sum((rises > start) & (rises < stop)))
        if clocked != DECISIONS:
            raise measure.MeasureError(f"the comparator was clocked {clocked} times in the {name} frame, not {DECISIONS}")
        sampled = np.interp(start, time, held)
        sign = 1 if name == "positive" else -1
        if sign * sampled < HELD_LEVEL * vref:
            raise measure.MeasureError(f"the {name} frame holds {sampled:+.4f} V")
        result[name] = abs(np.interp(stop, time, held) - sampled) / (vref / 512)
    return result


def main():
    path = os.path.join(measure.run_folder(), "droop.txt")
    time, columns = measure.read_table(path, ["v(xcore.top_p)", "v(xcore.top_n)", "v(xcore.comp_clk_b)"])
    result = droops(time, columns, measure.supply(), reference())
    for name, value in result.items():
        print(f"droop_{name}_lsb = {value:.5f}")
    print(f"droop_lsb = {max(result.values()):.5f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        measure.fail(error)
