import os

import numpy as np

import measure

# CYCLES
# Each segment of 4 us searches the trip point in its first 12 cycles, which leaves it on acc at
# 3 us, and then decides a quarter LSB about it in cycles 13 to 15, with the sign alternating.
SEGMENT = 4e-6
CYCLE = 250e-9
TRIP_READ = 3e-6
TIMED_CYCLES = (13, 14, 15)
COLUMNS = ["v(ck)", "v(outp)", "v(outn)", "v(vdda)", "i(vdda)", "v(acc)"]


def first_after(times, start):
    later = times[times > start]
    if later.size == 0:
        raise measure.MeasureError(f"no edge after {start:.4g} s")
    return later[0]


def cycle_figures(time, columns, start, positive):
    """Decision time in ns and VDDA energy in pJ of the cycle that starts at start."""
    half = np.interp(10e-9, time, columns["v(vdda)"]) / 2
    clock = first_after(measure.crossings(time, columns["v(ck)"], half, rising=True), start)
    rising, falling = ("v(outp)", "v(outn)") if positive else ("v(outn)", "v(outp)")
    rise = first_after(measure.crossings(time, columns[rising], half, rising=True), start)
    fall = first_after(measure.crossings(time, columns[falling], half, rising=False), start)
    if min(rise, fall) < clock:
        raise measure.MeasureError(f"an output moved before the clock in the cycle at {start:.4g} s")
    if max(rise, fall) > start + CYCLE:
        raise measure.MeasureError(f"no decision within the cycle at {start:.4g} s")
    inside = (time > start) & (time < start + CYCLE)
    instants = np.concatenate([[start], time[inside], [start + CYCLE]])
    current = np.interp(instants, time, columns["i(vdda)"])
    charge = -np.sum((current[1:] + current[:-1]) / 2 * np.diff(instants))
    return (max(rise, fall) - clock) * 1e9, charge * 2 * half * 1e12


def figures(time, columns):
    if time[0] > 10e-9 or time[-1] < 2 * SEGMENT - CYCLE:
        raise measure.MeasureError(f"the record spans {time[0]:.3g} to {time[-1]:.3g} s")
    decisions, energies, offsets = [], [], []
    for segment in range(2):
        offsets.append(float(np.interp(segment * SEGMENT + TRIP_READ, time, columns["v(acc)"])) * 1e3)
        for index, cycle in enumerate(TIMED_CYCLES):
            decision, energy = cycle_figures(time, columns, segment * SEGMENT + cycle * CYCLE, index % 2 == 0)
            decisions.append(decision)
            energies.append(energy)
    return max(decisions), max(energies), offsets


def main():
    try:
        time, columns = measure.read_table(os.path.join(measure.run_folder(), "comparator_alone.txt"), COLUMNS)
        decision, energy, offsets = figures(time, columns)
    except measure.MeasureError as error:
        measure.fail(error)
    print(f"decision_ns = {decision:.4f}")
    print(f"energy_pj = {energy:.5f}")
    print(f"offset_0v50_mv = {offsets[0]:.4f}")
    print(f"offset_0v00_mv = {offsets[1]:.4f}")


if __name__ == "__main__":
    main()
