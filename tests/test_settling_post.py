from pathlib import Path

import numpy as np
import pytest

from records import run_post

CASES = Path(__file__).resolve().parent / "cases"


def held_record(path, positive_error, negative_error):
    """Plates that hold -0.5 and +0.5 V for the references, and the steps off by the errors in volts."""
    time = np.linspace(0, 31e-6, 3101)
    held = np.where(time < 13e-6, -0.5, np.where(time < 16e-6, 0.5 + positive_error,
                    np.where(time < 28e-6, 0.5, -0.5 + negative_error)))
    top_p, top_n = 0.5 + held / 2, 0.5 - held / 2
    rows = "\n".join(f"{t:.9e} {p:.9e} {n:.9e}" for t, p, n in zip(time, top_p, top_n))
    path.write_text("time v(xcore.top_p) v(xcore.top_n)\n" + rows + "\n")


def run(folder):
    status, figures, _ = run_post(folder, "benches/settling.py")
    return status, figures


def test_settling_reads_a_known_error_in_lsb(tmp_path):
    held_record(tmp_path / "settling.txt", 1e-3, 0.0)
    status, figures = run(tmp_path)
    assert status == 0
    assert figures["error_positive_lsb"] == pytest.approx(0.512, abs=1e-4)
    assert figures["settling_error_lsb"] == pytest.approx(0.512, abs=1e-4)


@pytest.mark.parametrize("positive, negative", [(0.4e-3, -1.0e-3), (-1.0e-3, 0.4e-3)])
def test_settling_takes_the_worse_step_in_either_order_and_sign(tmp_path, positive, negative):
    held_record(tmp_path / "settling.txt", positive, negative)
    status, figures = run(tmp_path)
    assert status == 0
    assert figures["settling_error_lsb"] == pytest.approx(0.512, abs=1e-4)
    assert min(figures["error_positive_lsb"], figures["error_negative_lsb"]) == pytest.approx(0.2048, abs=1e-4)


def test_settling_fails_without_its_record_or_on_a_garbled_one(tmp_path):
    status, figures = run(tmp_path)
    assert status != 0 and "settling_error_lsb" not in figures
    (tmp_path / "settling.txt").write_text((CASES / "garbled_record.txt").read_text())
    status, figures = run(tmp_path)
    assert status != 0 and "settling_error_lsb" not in figures


def test_settling_fails_on_a_record_that_ends_early(tmp_path):
    held_record(tmp_path / "settling.txt", 0.0, 0.0)
    lines = (tmp_path / "settling.txt").read_text().splitlines()
    (tmp_path / "settling.txt").write_text("\n".join(lines[:2000]) + "\n")
    status, figures = run(tmp_path)
    assert status != 0 and "settling_error_lsb" not in figures
