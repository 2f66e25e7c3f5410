import argparse
import os

import numpy as np

import measure

SEGMENT = 7e-6               # seconds, one search segment of 28 cycles
SEARCH_END = 6e-6            # the trip point is read here in each segment
COMMON_MODES = {"0v50": 0.5, "0v25": 0.25, "0v00": 0.0}
OVERDRIVE_CYCLES = (24, 25, 26, 27)
TIMING_CYCLE = 25
GAIN_RANGE = (1.0, 100.0)
TRIP_LIMIT = 0.03            # volts, the reach of the search
WAVES = ["v(ck)", "v(acc)", "v(inp)", "v(inn)", "v(xcmp.fp)", "v(xcmp.fn)", "vth_p", "vth_n", "v(lcm)"]


# OFFSET
def offsets(time, acc):
    """Signed offset of each common mode in volts, the negative of its trip point as in the model."""
    result = {}
    for segment, name in enumerate(COMMON_MODES):
        read = segment * SEGMENT + SEARCH_END
        if not time[0] <= read <= time[-1]:
            raise measure.MeasureError(f"the record ends before the {name} search does")
        trip = float(np.interp(read, time, acc))
        if abs(trip) >= TRIP_LIMIT:
            raise measure.MeasureError(f"the {name} search ended at {trip * 1e3:+.3f} mV, at its reach")
        result[name] = -trip
    return result


def offset_shift(result):
    """Largest change of the offset between any two common modes."""
    values = list(result.values())
    return max(abs(first - second) for index, first in enumerate(values) for second in values[index + 1:])


# FIRST STAGE GAIN
def first_crossing(time, value, level, start, stop, rising):
    found = measure.crossings(time, value, level, rising)
    found = found[(found > start) & (found < stop)]
    if found.size == 0:
        return None
    return float(found[0])


def decision_timing(time, columns, vdd, segment, length=SEGMENT, cycles=OVERDRIVE_CYCLES,
                    timing_cycle=TIMING_CYCLE):
    """First stage gain at the decision, integration time and stage 2 window of one segment.

    In each overdrive cycle the input difference is read at the CLK rise and the difference
    on fp/fn where their common mode reaches the mean threshold of the latch's input
    devices. The gain is the slope of the one against the other over the cycles, and
    it must be negative, since a higher INP starves fp. The integration time runs from the
    CLK rise to the first stage 2 output falling by a quarter supply, and the stage 2 window
    from the threshold to that fall, both in the timing cycle.
    """
    ck = columns["v(ck)"]
    drive = (columns["v(xcmp.fp)"] + columns["v(xcmp.fn)"]) / 2 - (columns["vth_p"] + columns["vth_n"]) / 2
    split = columns["v(xcmp.fp)"] - columns["v(xcmp.fn)"]
    inputs, outputs, timing = [], [], None
    for cycle in cycles:
        start = segment * length + cycle * measure.CYCLE
        stop = start + measure.CYCLE
        rise = first_crossing(time, ck, vdd / 2, start, stop, rising=True)
        if rise is None:
            raise measure.MeasureError(f"no CLK rise in cycle {cycle} of segment {segment}")
        threshold = first_crossing(time, drive, 0.0, rise, stop, rising=True)
        if threshold is None:
            raise measure.MeasureError(f"fp/fn never reach the threshold in cycle {cycle} of segment {segment}")
        inputs.append(np.interp(rise, time, columns["v(inp)"]) - np.interp(rise, time, columns["v(inn)"]))
        outputs.append(np.interp(threshold, time, split))
        if cycle == timing_cycle:
            decided = first_crossing(time, columns["v(lcm)"], 0.75 * vdd, rise, stop, rising=False)
            if decided is None:
                raise measure.MeasureError(f"stage 2 never decides in cycle {cycle} of segment {segment}")
            if decided <= threshold:
                raise measure.MeasureError(f"stage 2 decides before fp/fn reach the threshold in segment {segment}")
            timing = (decided - rise, decided - threshold)
    inputs, outputs = np.array(inputs), np.array(outputs)
    if np.ptp(inputs) < 0.2e-3:
        raise measure.MeasureError(f"the overdrive of segment {segment} spans {np.ptp(inputs) * 1e3:.3f} mV")
    slope = np.polyfit(inputs, outputs, 1)[0]
    low, high = GAIN_RANGE
    if not -high < slope < -low:
        raise measure.MeasureError(f"the first stage gain at the decision is {slope:+.3f} in segment {segment}")
    return -slope, timing[0], timing[1]


# NOISE
def read_spectrum(path):
    """Frequency and density columns of an ngspice noise spectrum written with wrdata."""
    if not os.path.isfile(path):
        raise measure.MeasureError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 20 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: not a spectrum of frequency and density")
    frequency, density = data[:, 0], data[:, 1]
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise measure.MeasureError(f"{path}: not a spectrum of frequency and density")
    return frequency, density


def integrated_noise(frequency, density, window):
    """Rms noise in the unit of the density of an integrator over window seconds.

    The density is weighted with sinc^2(f * window), whose noise bandwidth is 1/(2 window).
    """
    if not window > 0:
        raise measure.MeasureError(f"an integration window of {window:g} s")
    weighted = density ** 2 * np.sinc(frequency * window) ** 2
    return float(np.sqrt(np.sum((weighted[1:] + weighted[:-1]) / 2 * np.diff(frequency))))


def total_noise(first, second, gain):
    """Input-referred noise of both stages, the second referred through the first's gain."""
    if not gain > 0:
        raise measure.MeasureError(f"a first stage gain of {gain:g}")
    return float(np.hypot(first, second / gain))


# COMMANDS
def print_offsets(time, acc):
    result = offsets(time, acc)
    for name, value in result.items():
        print(f"offset_{name}_mv = {abs(value) * 1e3:.5f}")
    print(f"offset_shift_mv = {offset_shift(result) * 1e3:.5f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("part", choices=["offset", "all"])
    arguments = parser.parse_args()
    folder = measure.run_folder()

    if arguments.part == "offset":
        time, columns = measure.read_table(os.path.join(folder, "comparator.txt"), ["v(acc)"])
        print_offsets(time, columns["v(acc)"])
        return

    vdd = measure.supply()
    time, columns = measure.read_table(os.path.join(folder, "comparator.txt"), WAVES)
    print_offsets(time, columns["v(acc)"])
    second_spectrum = read_spectrum(os.path.join(folder, "noise_second.txt"))
    totals = []
    print("note: noise_* are estimates from .noise at static biases")
    for segment, name in enumerate(COMMON_MODES):
        gain, integration, window = decision_timing(time, columns, vdd, segment)
        first = integrated_noise(*read_spectrum(os.path.join(folder, f"noise_first_{name}.txt")), integration)
        second = integrated_noise(*second_spectrum, window)
        total = total_noise(first, second, gain)
        totals.append(total)
        print(f"tint_{name}_ns = {integration * 1e9:.4f}")
        print(f"stage2_window_{name}_ns = {window * 1e9:.4f}")
        print(f"gain_{name} = {gain:.4f}")
        print(f"noise_first_{name}_uv = {first * 1e6:.3f}")
        print(f"noise_second_{name}_uv = {second / gain * 1e6:.3f}")
        print(f"noise_{name}_uv = {total * 1e6:.3f}")
    print(f"noise_worst_uv = {max(totals) * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        measure.fail(error)
