"""Analog power (VDDA and VREF) of the power benches, averaged over whole frames."""

import os
import sys

import measure

SUPPLIES = ["v(vdda)", "i(vdda)", "v(vref)", "i(vref_source)"]
ECG_FRAMES = 5          # four at 250 kS/s, then one at 2 kS/s


def analog_power(time, columns, start, stop):
    """VDDA and VREF power in W. A source's current is positive into its plus node, so it is negated."""
    vdda = measure.mean_power(time, columns["v(vdda)"], -columns["i(vdda)"], start, stop)
    vref = measure.mean_power(time, columns["v(vref)"], -columns["i(vref_source)"], start, stop)
    return vdda, vref


def main(mode):
    path = os.path.join(measure.run_folder(), f"power_{mode}.txt")
    vdd = measure.supply()
    record = measure.Record(path, vdd, SUPPLIES)
    time, columns, converted = record.time, record.columns, record.frames
    starts = measure.crossings(time, columns["v(xmacro.track_b)"], vdd / 2, rising=False)
    record.print_frames()
    record.print_decisions()

    if mode == "ppg":
        if starts.size < 3:
            raise measure.MeasureError(f"{starts.size} frame starts, too few for whole frames after the first")
        start, stop = starts[1], starts[-1]
        vdda, vref = analog_power(time, columns, start, stop)
        print(f"averaged over {starts.size - 2} frames from {start * 1e6:.2f} to {stop * 1e6:.2f} us")
        print(f"vdda_power_uw = {vdda * 1e6:.4f}")
        print(f"vref_power_uw = {vref * 1e6:.4f}")
        print(f"analog_power_uw = {(vdda + vref) * 1e6:.4f}")
        return

    if len(converted) != ECG_FRAMES or starts.size != ECG_FRAMES:
        raise measure.MeasureError(f"{len(converted)} codes and {starts.size} frame starts, expected {ECG_FRAMES} of each")
    start, stop = starts[-2], starts[-1]
    if not 499e-6 < stop - start < 501e-6:
        raise measure.MeasureError(f"the last two frames start {(stop - start) * 1e6:.2f} us apart, not 500 us")
    vdda, vref = analog_power(time, columns, start, stop)
    error, _ = measure.line_fit_error(record.inputs(), [code for _, code, _ in converted])
    print(f"averaged over the ECG period from {start * 1e6:.2f} to {stop * 1e6:.2f} us")
    print(f"vdda_power_nw = {vdda * 1e9:.2f}")
    print(f"vref_power_nw = {vref * 1e9:.2f}")
    print(f"analog_power_nw = {(vdda + vref) * 1e9:.2f}")
    print(f"code_error_lsb = {error:.3f}")


if __name__ == "__main__":
    try:
        if len(sys.argv) != 2 or sys.argv[1] not in ("ppg", "ecg"):
            raise measure.MeasureError("usage: power.py ppg|ecg")
        main(sys.argv[1])
    except measure.MeasureError as error:
        measure.fail(error)
