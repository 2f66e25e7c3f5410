from pathlib import Path

import numpy as np
import pytest

from records import run_post

CASES = Path(__file__).resolve().parent / "cases"


def pulled_record(path, resistances, end=2.8e-6):
    """Loads held at 0, 0.5 and 1.0 V that a 1 uA pull from 2.4 us shifts by I times R."""
    time = np.arange(0, end, 1e-9)
    rows = []
    for level, resistance in zip([0.0, 0.5, 1.0], resistances):
        rows.append(level - np.where(time > 2.41e-6, 1e-6 * resistance, 0.0))
    lines = "\n".join(" ".join(f"{v:.9e}" for v in (t, *values)) for t, *values in zip(time, *rows))
    path.write_text("time v(out0) v(out1) v(out2)\n" + lines + "\n")


def run(folder):
    status, figures, _ = run_post(folder, "benches/switch_alone.py")
    return status, figures


def test_switch_alone_reads_a_known_resistance(tmp_path):
    pulled_record(tmp_path / "switch_alone.txt", [1200.0, 1500.0, 1800.0])
    status, figures = run(tmp_path)
    assert status == 0
    assert figures["ron_in0_kohm"] == pytest.approx(1.2, abs=1e-4)
    assert figures["ron_in2_kohm"] == pytest.approx(1.8, abs=1e-4)
    assert figures["ron_kohm"] == pytest.approx(1.8, abs=1e-4)


@pytest.mark.parametrize("resistances", [[1900.0, 800.0, 600.0], [600.0, 800.0, 1900.0]])
def test_switch_alone_takes_the_worst_input_in_either_order(tmp_path, resistances):
    pulled_record(tmp_path / "switch_alone.txt", resistances)
    status, figures = run(tmp_path)
    assert status == 0
    assert figures["ron_kohm"] == pytest.approx(1.9, abs=1e-4)


def test_switch_alone_fails_on_a_load_that_rises(tmp_path):
    pulled_record(tmp_path / "switch_alone.txt", [1200.0, -1500.0, 1800.0])
    status, figures = run(tmp_path)
    assert status != 0 and "ron_kohm" not in figures


def test_switch_alone_fails_without_its_record_on_a_garbled_one_or_a_short_one(tmp_path):
    status, figures = run(tmp_path)
    assert status != 0 and "ron_kohm" not in figures
    (tmp_path / "switch_alone.txt").write_text((CASES / "garbled_record.txt").read_text())
    status, figures = run(tmp_path)
    assert status != 0 and "ron_kohm" not in figures
    pulled_record(tmp_path / "switch_alone.txt", [1200.0, 1500.0, 1800.0], end=2.6e-6)
    status, figures = run(tmp_path)
    assert status != 0 and "ron_kohm" not in figures
