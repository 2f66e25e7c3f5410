import sys
from pathlib import Path

import numpy as np
import pytest

import comparator
import measure
import records

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import analysis  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
TRIPS = (1.5e-3, -0.5e-3, 2.5e-3)        # volts, the search results at 0.5, 0.25 and 0 V
OVERDRIVE = (-0.49e-3, 0.49e-3, -0.49e-3, 0.49e-3)
RISE_DELAY = 125e-9
RAMP = 0.2e9                             # V/s of the fp/fn common mode after the CLK rise
THRESHOLD = 0.3
DECISION = 2.0e-9                        # CLK rise to the stage 2 output falling by a quarter supply


def run_post(folder, *arguments):
    return records.run_post(folder, "benches/comparator.py", *arguments)


def cycle_times(start):
    rise = start + RISE_DELAY
    return np.unique(np.concatenate([np.arange(start, rise - 1e-9, 1e-9),
                                     np.arange(rise - 0.5e-9, rise + 4e-9, 10e-12),
                                     np.arange(rise + 5e-9, start + measure.CYCLE, 5e-9)]))


def waveform(gain=6.0, trips=TRIPS, decision=DECISION, length=comparator.SEGMENT,
             cycles=comparator.OVERDRIVE_CYCLES):
    """A record of the three overdrive windows with a known first stage gain at the threshold.

    The fp/fn common mode ramps from the CLK rise and reaches the threshold after 1.5 ns,
    and their difference grows linearly to -gain times the input there.
    """
    rows = [[0.0, 0, 0.1e-3, 0.5, 0.5, 0, 0, THRESHOLD, THRESHOLD, VDD]]
    for segment, trip in enumerate(trips):
        base = segment * length
        rows.append([base + comparator.SEARCH_END, 0, trip, 0.5, 0.5, 0, 0, THRESHOLD, THRESHOLD, VDD])
        for cycle, overdrive in zip(cycles, OVERDRIVE):
            start = base + cycle * measure.CYCLE
            rise = start + RISE_DELAY
            vin = trip + overdrive
            for time in cycle_times(start):
                elapsed = max(time - rise, 0.0)
                clock = VDD if rise <= time < start + measure.CYCLE - 1e-9 else 0.0
                common = RAMP * elapsed
                split = -gain * vin * common / THRESHOLD + 2e-3 * (common > 0)
                latch = VDD - 0.25 * VDD * elapsed / decision
                rows.append([time, clock, trip, 0.5 + vin / 2, 0.5 - vin / 2, common + split / 2,
                             common - split / 2, THRESHOLD, THRESHOLD, max(latch, 0.0)])
    data = np.array(sorted(rows, key=lambda row: row[0]))
    names = ["time", *comparator.WAVES]
    return data, names


def write_waveform(path, data, names):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.12e")


def white_spectrum(path, density):
    frequency = np.logspace(3, 11, 401)
    np.savetxt(path, np.column_stack([frequency, np.full_like(frequency, density)]), fmt="%.9e")


def columns_of(data, names):
    return data[:, 0], {name: data[:, index] for index, name in enumerate(names) if name != "time"}


# OFFSET
def test_offsets_are_the_magnitudes_of_the_trip_points(tmp_path):
    write_waveform(tmp_path / "comparator.txt", *waveform())
    status, figures, text = run_post(tmp_path, "offset")
    assert status == 0, text
    assert figures["offset_0v50_mv"] == pytest.approx(1.5, abs=1e-4)
    assert figures["offset_0v25_mv"] == pytest.approx(0.5, abs=1e-4)
    assert figures["offset_0v00_mv"] == pytest.approx(2.5, abs=1e-4)
    assert figures["offset_shift_mv"] == pytest.approx(3.0, abs=1e-4)


def test_the_shift_is_the_largest_change_of_any_pair(tmp_path):
    write_waveform(tmp_path / "comparator.txt", *waveform(trips=(-2.5e-3, 0.5e-3, -1.5e-3)))
    status, figures, text = run_post(tmp_path, "offset")
    assert status == 0, text
    assert figures["offset_0v50_mv"] == pytest.approx(2.5, abs=1e-4)
    assert figures["offset_shift_mv"] == pytest.approx(3.0, abs=1e-4)

    write_waveform(tmp_path / "comparator.txt", *waveform(trips=(1.5e-3, 1.0e-3, 2.0e-3)))
    status, figures, text = run_post(tmp_path, "offset")
    assert status == 0, text
    assert figures["offset_shift_mv"] == pytest.approx(1.0, abs=1e-4)


def test_a_search_at_its_reach_fails(tmp_path):
    write_waveform(tmp_path / "comparator.txt", *waveform(trips=(1e-3, 0.031, 0)))
    status, _, text = run_post(tmp_path, "offset")
    assert status != 0 and "reach" in text


def test_a_missing_record_fails(tmp_path):
    status, _, text = run_post(tmp_path, "offset")
    assert status != 0 and "no such file" in text


def test_a_garbled_record_fails(tmp_path):
    (tmp_path / "comparator.txt").write_text((CASES / "comparator_garbled.txt").read_text())
    status, _, text = run_post(tmp_path, "offset")
    assert status != 0 and "measurement failed" in text


# FIRST STAGE GAIN
def test_the_gain_and_windows_are_read_at_the_threshold():
    time, columns = columns_of(*waveform(gain=6.0))
    gain, integration, window = comparator.decision_timing(time, columns, VDD, 1)
    assert gain == pytest.approx(6.0, rel=0.01)
    assert integration == pytest.approx(DECISION, rel=0.01)
    assert window == pytest.approx(DECISION - THRESHOLD / RAMP, rel=0.02)


def test_a_positive_gain_fails():
    time, columns = columns_of(*waveform(gain=-6.0))
    with pytest.raises(measure.MeasureError, match="gain"):
        comparator.decision_timing(time, columns, VDD, 0)


def test_a_decision_before_the_threshold_fails():
    time, columns = columns_of(*waveform(decision=1.0e-9))
    with pytest.raises(measure.MeasureError, match="before"):
        comparator.decision_timing(time, columns, VDD, 2)


# NOISE
def test_white_noise_over_an_integrator_has_half_the_inverse_window_as_bandwidth(tmp_path):
    white_spectrum(tmp_path / "white.txt", 40e-9)
    frequency, density = comparator.read_spectrum(tmp_path / "white.txt")
    assert comparator.integrated_noise(frequency, density, 1e-9) == pytest.approx(40e-9 * np.sqrt(0.5e9), rel=0.02)
    assert comparator.integrated_noise(frequency, density, 4e-9) == pytest.approx(40e-9 * np.sqrt(0.125e9), rel=0.02)


def test_the_second_stage_is_referred_through_the_gain():
    assert comparator.total_noise(300e-6, 600e-6, 4) == pytest.approx(np.hypot(300e-6, 150e-6))
    assert comparator.total_noise(600e-6, 300e-6, 4) == pytest.approx(np.hypot(600e-6, 75e-6))
    with pytest.raises(measure.MeasureError):
        comparator.total_noise(300e-6, 600e-6, 0)


def test_a_garbled_spectrum_fails(tmp_path):
    (tmp_path / "spectrum.txt").write_text("1e3 4e-8\n1e4 nan\n")
    with pytest.raises(measure.MeasureError):
        comparator.read_spectrum(tmp_path / "spectrum.txt")


def test_the_whole_bench_reports_both_stages(tmp_path):
    write_waveform(tmp_path / "comparator.txt", *waveform(gain=6.0))
    for name in comparator.COMMON_MODES:
        white_spectrum(tmp_path / f"noise_first_{name}.txt", 10e-9)
    white_spectrum(tmp_path / "noise_second.txt", 40e-9)
    status, figures, text = run_post(tmp_path, "all")
    assert status == 0, text
    first = 10e-9 * np.sqrt(1 / (2 * DECISION))
    second = 40e-9 * np.sqrt(1 / (2 * (DECISION - THRESHOLD / RAMP))) / 6
    assert figures["noise_first_0v25_uv"] == pytest.approx(first * 1e6, rel=0.02)
    assert figures["noise_second_0v25_uv"] == pytest.approx(second * 1e6, rel=0.03)
    assert figures["noise_worst_uv"] == pytest.approx(np.hypot(first, second) * 1e6, rel=0.03)
    assert "estimates from .noise" in text


def test_a_missing_stage_2_spectrum_fails(tmp_path):
    write_waveform(tmp_path / "comparator.txt", *waveform())
    for name in comparator.COMMON_MODES:
        white_spectrum(tmp_path / f"noise_first_{name}.txt", 10e-9)
    status, _, text = run_post(tmp_path, "all")
    assert status != 0 and "noise_second.txt" in text


# MODEL
def model_folder(folder, gain):
    data, names = waveform(gain=gain, length=analysis.NOISE_SEGMENT, cycles=analysis.NOISE_OVERDRIVE_CYCLES)
    write_waveform(folder / "comparator_noise.txt", data[data[:, 0] < 3 * analysis.NOISE_SEGMENT], names)
    white_spectrum(folder / "noise_second.txt", 40e-9)
    (folder / "comparator_noise.log").write_text(f"reading supply {VDD}\nreading noise_bias 0.54\n")


def test_the_model_takes_both_stages(tmp_path):
    model_folder(tmp_path, 4.0)
    first = {0.5: 300e-6, 0.25: 200e-6, 0.0: 100e-6}
    totals, gains, seconds = analysis.two_stage_noise(first, tmp_path / "comparator_noise.log", tmp_path)
    second = 40e-9 * np.sqrt(1 / (2 * (DECISION - THRESHOLD / RAMP))) / 4
    assert gains[0.25] == pytest.approx(4.0, rel=0.01)
    assert seconds[0.0] == pytest.approx(second, rel=0.03)
    assert totals[0.5] == pytest.approx(np.hypot(300e-6, second), rel=0.02)
    assert totals[0.0] == pytest.approx(np.hypot(100e-6, second), rel=0.02)


def test_the_model_refuses_a_missing_stage_2_spectrum(tmp_path):
    model_folder(tmp_path, 4.0)
    (tmp_path / "noise_second.txt").unlink()
    with pytest.raises(analysis.AnalysisError, match="noise_second"):
        analysis.two_stage_noise({0.5: 1e-4, 0.25: 1e-4, 0.0: 1e-4}, tmp_path / "comparator_noise.log", tmp_path)


def test_the_model_refuses_an_inverted_gain(tmp_path):
    model_folder(tmp_path, -4.0)
    with pytest.raises(analysis.AnalysisError, match="gain"):
        analysis.two_stage_noise({0.5: 1e-4, 0.25: 1e-4, 0.0: 1e-4}, tmp_path / "comparator_noise.log", tmp_path)
