from pathlib import Path

import numpy as np
import pytest

from records import run_post

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
CYCLE = 250e-9


def edge(time, at, low, high, width=0.2e-9):
    return low + (high - low) * np.clip((time - at) / width, 0, 1)


def alone_record(path, delays, charge=10e-15, offsets=(0.5e-3, -1e-3), end=8e-6):
    """Six timed cycles whose outputs settle the given delays after the clock's rise."""
    time = np.arange(0, end, 0.1e-9)
    clock = np.zeros_like(time)
    for rise in np.arange(125e-9, end, CYCLE):
        clock += edge(time, rise, 0, VDD) - edge(time, rise + 125e-9, 0, VDD)
    events = []
    current = np.zeros_like(time)
    delay = iter(delays)
    for segment in range(2):
        events.append((segment * 4e-6 + 13 * CYCLE - 50e-9, 0.0))
        for cycle in (13, 14, 15):
            start = segment * 4e-6 + cycle * CYCLE
            events.append((start + 125.1e-9 + next(delay) * 1e-9, VDD if cycle % 2 else 0.0))
            current[(time >= start + 125e-9) & (time < start + 135e-9)] = -charge / 10e-9
    outp = np.zeros_like(time)
    for at, level in events:
        outp = np.where(time >= at, level, outp)
    outn = VDD - outp
    acc = np.where(time < 4e-6, offsets[0], offsets[1])
    rows = np.column_stack([time, clock, outp, outn, np.full_like(time, VDD), current, acc])
    header = "time v(ck) v(outp) v(outn) v(vdda) i(vdda) v(acc)"
    np.savetxt(path, rows, fmt="%.9e", header=header, comments="")


def run(folder):
    status, figures, _ = run_post(folder, "benches/comparator_alone.py")
    return status, figures


def test_comparator_alone_reads_known_delays_energy_and_offsets(tmp_path):
    alone_record(tmp_path / "comparator_alone.txt", [4, 5, 6, 7, 8, 20])
    status, figures = run(tmp_path)
    assert status == 0
    assert figures["decision_ns"] == pytest.approx(20.0, abs=0.2)
    assert figures["energy_pj"] == pytest.approx(0.012, abs=0.0005)
    assert figures["offset_0v50_mv"] == pytest.approx(0.5, abs=1e-3)
    assert figures["offset_0v00_mv"] == pytest.approx(-1.0, abs=1e-3)


@pytest.mark.parametrize("delays", [[30, 5, 5, 5, 5, 5], [5, 5, 5, 5, 5, 30]])
def test_comparator_alone_takes_the_slowest_cycle_in_either_order(tmp_path, delays):
    alone_record(tmp_path / "comparator_alone.txt", delays)
    status, figures = run(tmp_path)
    assert status == 0
    assert figures["decision_ns"] == pytest.approx(30.0, abs=0.2)


def test_comparator_alone_fails_on_outputs_of_the_wrong_sign(tmp_path):
    alone_record(tmp_path / "comparator_alone.txt", [4, 5, 6, 7, 8, 9])
    lines = (tmp_path / "comparator_alone.txt").read_text().splitlines()
    header = lines[0].replace("v(outp) v(outn)", "v(outn) v(outp)")
    (tmp_path / "comparator_alone.txt").write_text("\n".join([header] + lines[1:]) + "\n")
    status, figures = run(tmp_path)
    assert status != 0 and "decision_ns" not in figures


def test_comparator_alone_fails_without_its_record_on_a_garbled_or_a_short_one(tmp_path):
    status, figures = run(tmp_path)
    assert status != 0 and "decision_ns" not in figures
    (tmp_path / "comparator_alone.txt").write_text((CASES / "garbled_record.txt").read_text())
    status, figures = run(tmp_path)
    assert status != 0 and "decision_ns" not in figures
    alone_record(tmp_path / "comparator_alone.txt", [4, 5, 6, 7, 8, 9], end=6e-6)
    status, figures = run(tmp_path)
    assert status != 0 and "decision_ns" not in figures
