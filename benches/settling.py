import os

import numpy as np

import measure

# READING INSTANTS
# Each step is held 0.1 us after its track phase, and its reference level, tracked for long,
# the same time after the track phase before it.
READINGS = {"reference_negative": 12.1e-6, "step_positive": 15.1e-6,
            "reference_positive": 27.1e-6, "step_negative": 30.1e-6}
PLATES = ["v(xcore.top_p)", "v(xcore.top_n)"]


def held_errors(time, held):
    """Errors in LSB of the positive and the negative step against their references."""
    if time[0] > min(READINGS.values()) or time[-1] < max(READINGS.values()):
        raise measure.MeasureError(f"the record spans {time[0]:.3g} to {time[-1]:.3g} s")
    level = {name: float(np.interp(at, time, held)) for name, at in READINGS.items()}
    positive = abs(level["step_positive"] - level["reference_positive"]) / measure.LSB
    negative = abs(level["step_negative"] - level["reference_negative"]) / measure.LSB
    return positive, negative


def main():
    try:
        time, columns = measure.read_table(os.path.join(measure.run_folder(), "settling.txt"), PLATES)
        positive, negative = held_errors(time, columns[PLATES[0]] - columns[PLATES[1]])
    except measure.MeasureError as error:
        measure.fail(error)
    print(f"error_positive_lsb = {positive:.5f}")
    print(f"error_negative_lsb = {negative:.5f}")
    print(f"settling_error_lsb = {max(positive, negative):.5f}")


if __name__ == "__main__":
    main()
