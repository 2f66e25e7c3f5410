"""Code error of the 16-point ramp after an offset and gain fit."""

import os

import measure

FRAMES = 16


def main():
    record = measure.Record(os.path.join(measure.run_folder(), "ramp.txt"), measure.supply())
    if len(record.frames) != FRAMES:
        raise measure.MeasureError(f"{len(record.frames)} frames, expected {FRAMES}")

    record.print_frames()
    record.print_decisions()
    error, (offset, gain) = measure.line_fit_error(record.inputs(), [code for _, code, _ in record.frames])
    print(f"fitted gain {gain * measure.LSB:.4f} of ideal, offset {offset - 512:+.2f} LSB from mid-scale")
    print(f"full_scale_vpp = {1024 / gain:.4f}")
    print(f"code_error_lsb = {error:.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        measure.fail(error)
