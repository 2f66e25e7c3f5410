import os

import numpy as np

import measure

# READING INSTANTS
# Each load is read late in its track phase before the 1 uA test current starts at 2.4 us,
# and again near the end of the 340 ns pull.
BASE = 2.35e-6
PULLED = 2.74e-6
TEST_CURRENT = 1e-6
OUTPUTS = ["v(out0)", "v(out1)", "v(out2)"]


def on_resistances(time, columns):
    """Each switch's on resistance in ohms, from the shift that the test current pulls."""
    if time[0] > BASE or time[-1] < PULLED:
        raise measure.MeasureError(f"the record spans {time[0]:.3g} to {time[-1]:.3g} s")
    resistances = []
    for name in OUTPUTS:
        shift = np.interp(BASE, time, columns[name]) - np.interp(PULLED, time, columns[name])
        if shift <= 0:
            raise measure.MeasureError(f"{name} did not fall under the test current ({shift:.3g} V)")
        resistances.append(float(shift / TEST_CURRENT))
    return resistances


def main():
    try:
        time, columns = measure.read_table(os.path.join(measure.run_folder(), "switch_alone.txt"), OUTPUTS)
        resistances = on_resistances(time, columns)
    except measure.MeasureError as error:
        measure.fail(error)
    for index, resistance in enumerate(resistances):
        print(f"ron_in{index}_kohm = {resistance / 1e3:.4f}")
    print(f"ron_kohm = {max(resistances) / 1e3:.4f}")


if __name__ == "__main__":
    main()
