import os

import numpy as np

import measure

FINAL = 590e-9                    # s, the top plate's level long after the D8 step
BAND = 0.1 * measure.LSB          # V on the plate
STEADY = 50e-9                    # s in the band before the final reading


def settling_time(time, top, control, vdd):
    """Time from the D8 control's rise to the top plate's last entry into the band about its final level."""
    rises = measure.crossings(time, control, vdd / 2, rising=True)
    if len(rises) == 0 or rises[0] >= FINAL or time[-1] < FINAL:
        raise measure.MeasureError("no D8 step before the final reading")
    start = rises[0]
    error = np.abs(top - np.interp(FINAL, time, top))
    window = (time >= start) & (time <= FINAL)
    if not np.any(error[window] > BAND):
        raise measure.MeasureError("the top plate never left the band after the D8 step")
    entries = measure.crossings(time[window], error[window], BAND, rising=False)
    if len(entries) == 0 or entries[-1] > FINAL - STEADY:
        raise measure.MeasureError("the top plate is not steady in the band before the final reading")
    return entries[-1] - start


def main():
    try:
        time, columns = measure.read_table(os.path.join(measure.run_folder(), "d8.txt"), ["v(top)", "v(u0)"])
        settle = settling_time(time, columns["v(top)"], columns["v(u0)"], measure.supply())
    except measure.MeasureError as error:
        measure.fail(error)
    print(f"d8_settle_ns = {settle * 1e9:.4f}")


if __name__ == "__main__":
    main()
