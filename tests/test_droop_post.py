from pathlib import Path

import numpy as np
import pytest

import records

VDD = 1.32
NAMES = ["time", "v(xcore.top_p)", "v(xcore.top_n)", "v(xcore.comp_clk_b)"]


def run_post(folder, vref="1.0"):
    return records.run_post(folder, "benches/droop.py", vdd=VDD, settings={"SIGNOFF_VREF": vref})


def record(path, positive_drop, negative_drop, decisions=10, swapped=False):
    """Two held frames whose difference falls linearly by the given drops in volts over 3 us."""
    time = np.arange(0, 12.2e-6, 5e-9)
    held = np.zeros_like(time)
    for start, level, drop in ((3.0e-6, 0.999, positive_drop), (9.0e-6, -0.999, -negative_drop)):
        inside = (time >= start) & (time < start + 3.2e-6)
        held[inside] = level - drop * (time[inside] - 3.03e-6 - (start - 3.0e-6)) / 2.97e-6
    if swapped:
        held = -held
    clock = np.zeros_like(time)
    for start in (3.0e-6, 9.0e-6):
        for cycle in range(decisions):
            rise = start + cycle * 250e-9 + 125e-9
            clock[(time > rise) & (time < rise + 125e-9)] = VDD
    data = np.column_stack([time, 0.5 + held / 2, 0.5 - held / 2, clock])
    with open(path, "w") as handle:
        handle.write(" ".join(NAMES) + "\n")
        np.savetxt(handle, data, fmt="%.12e")


def test_droop_is_scaled_to_lsb(tmp_path):
    record(tmp_path / "droop.txt", 0.5e-3, 1.0e-3)
    status, figures, text = run_post(tmp_path)
    assert status == 0, text
    assert figures["droop_positive_lsb"] == pytest.approx(0.256, abs=1e-3)
    assert figures["droop_negative_lsb"] == pytest.approx(0.512, abs=1e-3)
    assert figures["droop_lsb"] == pytest.approx(0.512, abs=1e-3)


def test_the_worst_frame_is_taken_in_either_order(tmp_path):
    record(tmp_path / "droop.txt", 1.0e-3, 0.5e-3)
    status, figures, text = run_post(tmp_path)
    assert status == 0, text
    assert figures["droop_lsb"] == pytest.approx(0.512, abs=1e-3)


def test_a_rising_held_level_counts_as_droop(tmp_path):
    record(tmp_path / "droop.txt", -0.5e-3, 0.2e-3)
    status, figures, text = run_post(tmp_path)
    assert status == 0, text
    assert figures["droop_lsb"] == pytest.approx(0.256, abs=1e-3)


def test_the_reference_sets_the_lsb(tmp_path):
    record(tmp_path / "droop.txt", 0.5e-3, 1.0e-3)
    status, figures, text = run_post(tmp_path, vref="0.8")
    assert status == 0, text
    assert figures["droop_lsb"] == pytest.approx(0.64, abs=2e-3)


def test_a_comparator_held_in_reset_fails(tmp_path):
    record(tmp_path / "droop.txt", 0.5e-3, 1.0e-3, decisions=0)
    status, _, text = run_post(tmp_path)
    assert status != 0 and "clocked 0 times" in text


def test_swapped_inputs_fail(tmp_path):
    record(tmp_path / "droop.txt", 0.5e-3, 1.0e-3, swapped=True)
    status, _, text = run_post(tmp_path)
    assert status != 0 and "holds" in text


def test_a_missing_reference_fails(tmp_path):
    record(tmp_path / "droop.txt", 0.5e-3, 1.0e-3)
    status, _, text = run_post(tmp_path, vref=None)
    assert status != 0 and "SIGNOFF_VREF" in text


def test_a_missing_record_fails(tmp_path):
    status, _, text = run_post(tmp_path)
    assert status != 0 and "no such file" in text


def test_a_garbled_record_fails(tmp_path):
    record(tmp_path / "droop.txt", 0.5e-3, 1.0e-3)
    lines = (tmp_path / "droop.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "droop.txt").write_text("\n".join(lines) + "\n")
    status, _, text = run_post(tmp_path)
    assert status != 0 and "measurement failed" in text
