from pathlib import Path

import numpy as np
import pytest

from records import run_post

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2


def d8_record(path, tau, step=0.25, start=400e-9, direction=-1):
    """A top plate that settles exponentially by step volts after the control rises at start."""
    time = np.linspace(0, 800e-9, 16001)
    since = np.clip(time - start, 0, None)
    top = 0.5 + direction * step * (1 - np.exp(-since / tau)) * (time > start)
    control = np.where(time < start - 25e-12, 0.0, np.where(time > start + 25e-12, VDD, VDD / 2))
    rows = "\n".join(f"{t:.9e} {v:.9e} {c:.9e}" for t, v, c in zip(time, top, control))
    path.write_text("time v(top) v(u0)\n" + rows + "\n")


def run(folder):
    status, figures, _ = run_post(folder, "benches/d8.py")
    return status, figures


@pytest.mark.parametrize("direction", [-1, 1])
def test_d8_settling_of_a_known_exponential(tmp_path, direction):
    # 0.25 V decays to 0.1953 mV in tau * ln(0.25 / 0.1953e-3)
    tau = 1e-9
    d8_record(tmp_path / "d8.txt", tau, direction=direction)
    status, figures = run(tmp_path)
    assert status == 0
    assert figures["d8_settle_ns"] == pytest.approx(np.log(0.25 / 0.1953125e-3), rel=0.01)


def test_d8_settling_scales_with_the_time_constant(tmp_path):
    d8_record(tmp_path / "d8.txt", 2e-9)
    status, figures = run(tmp_path)
    assert status == 0
    assert figures["d8_settle_ns"] == pytest.approx(2 * np.log(0.25 / 0.1953125e-3), rel=0.01)


def test_d8_settling_fails_without_a_step_or_a_record(tmp_path):
    status, figures = run(tmp_path)
    assert status != 0 and "d8_settle_ns" not in figures
    d8_record(tmp_path / "d8.txt", 1e-9, step=0.0)
    status, figures = run(tmp_path)
    assert status != 0 and "d8_settle_ns" not in figures
    (tmp_path / "d8.txt").write_text((CASES / "garbled_record.txt").read_text())
    status, figures = run(tmp_path)
    assert status != 0 and "d8_settle_ns" not in figures


def test_d8_settling_fails_when_the_plate_is_still_moving(tmp_path):
    d8_record(tmp_path / "d8.txt", 60e-9)
    status, figures = run(tmp_path)
    assert status != 0 and "d8_settle_ns" not in figures
