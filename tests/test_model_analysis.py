import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import analysis  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def quantised_sine(amplitude, cycles=2039, count=4096, bits=10):
    half = 2 ** (bits - 1)
    phase = 2 * np.pi * cycles * np.arange(count) / count + 0.1
    return np.clip(np.floor(half + half * amplitude * np.sin(phase)), 0, 2 * half - 1)


# SNDR
def test_ideal_full_scale_sine_gives_the_quantisation_limit():
    codes = quantised_sine(1 - 1e-9)
    assert analysis.sndr_db(codes, 2039) == pytest.approx(61.96, abs=0.15)


def test_sndr_follows_the_tone_level_and_the_resolution():
    assert analysis.sndr_db(quantised_sine(10 ** (-1 / 20)), 2039) == pytest.approx(60.96, abs=0.2)
    nine_bits = 2 * quantised_sine(1 - 1e-9, bits=9)
    assert analysis.sndr_db(nine_bits, 2039) == pytest.approx(55.94, abs=0.2)


def test_sndr_counts_added_noise():
    rng = np.random.default_rng(5)
    phase = 2 * np.pi * 2039 * np.arange(4096) / 4096
    clean = 512 * 10 ** (-1 / 20) * np.sin(phase)
    noisy = clean + rng.normal(0, 1.0, 4096)
    # tone power 0.5 * A^2 against a noise power of 1
    expected = 10 * np.log10(0.5 * (512 * 10 ** (-1 / 20)) ** 2)
    assert analysis.sndr_db(noisy, 2039) == pytest.approx(expected, abs=0.2)


def test_spectrum_reads_the_tone_in_dbfs():
    spectrum = analysis.spectrum_db(quantised_sine(10 ** (-1 / 20)))
    assert spectrum[2039] == pytest.approx(-1.0, abs=0.05)
    assert spectrum[2039 // 2] < -80


def test_sndr_refuses_a_record_that_is_not_coherent():
    with pytest.raises(analysis.AnalysisError):
        analysis.sndr_db(quantised_sine(0.9, cycles=2048), 2048)
    with pytest.raises(analysis.AnalysisError):
        analysis.sndr_db(quantised_sine(0.9, cycles=1024), 1024)
    with pytest.raises(analysis.AnalysisError):
        analysis.sndr_db([1, 2, 3], 1)


# CODE-DENSITY INL
def histogram_from_transitions(inl, hits_per_code=1000):
    """Hits of a ramp whose code k + 1 starts at k + 1 + inl[k - 1], ends pinned."""
    transitions = np.arange(1, 1024) + np.concatenate([[0.0], inl, [0.0]])
    ramp = np.arange(-5.0 * hits_per_code, 1029.0 * hits_per_code) / hits_per_code
    codes = np.searchsorted(transitions, ramp, side="right")
    return np.bincount(codes, minlength=1024)


def test_inl_recovers_a_known_pattern():
    codes = np.arange(1, 1022)
    pattern = 0.4 * np.sin(2 * np.pi * codes / 1022) + 0.2 * (codes == 300)
    hits = histogram_from_transitions(pattern)
    dnl, inl = analysis.code_density_inl(hits)
    # index k - 1 holds code k, whose upper transition the pattern moved
    assert np.max(np.abs(inl[:-1] - pattern)) < 0.005
    assert inl[-1] == pytest.approx(0, abs=1e-12)
    assert inl[300 - 1] == pytest.approx(pattern[299], abs=0.005)
    assert dnl[300 - 1] == pytest.approx(pattern[299] - pattern[298], abs=0.005)


def test_inl_sign_follows_the_transition():
    late = np.zeros(1021)
    late[500] = 0.5
    early = -late
    _, inl_late = analysis.code_density_inl(histogram_from_transitions(late))
    _, inl_early = analysis.code_density_inl(histogram_from_transitions(early))
    assert inl_late[500] == pytest.approx(0.5, abs=0.005)
    assert inl_early[500] == pytest.approx(-0.5, abs=0.005)


def test_inl_counts_a_missing_code_as_a_step():
    pattern = np.zeros(1021)
    pattern[399:] = -1.0
    hits = histogram_from_transitions(pattern)
    assert hits[400] == 0
    dnl, inl = analysis.code_density_inl(hits)
    assert dnl[399] == pytest.approx(-1, abs=0.01)
    assert np.ptp(inl) == pytest.approx(1, abs=0.01)


def test_inl_refuses_an_unreached_end():
    hits = histogram_from_transitions(np.zeros(1021))
    short = hits.copy()
    short[1023] = 0
    with pytest.raises(analysis.AnalysisError):
        analysis.code_density_inl(short)


def test_pooled_sigma_pools_variances_about_each_mean():
    first = np.array([1.0, -1.0] * 50) + 7
    second = np.array([3.0, -3.0] * 50) - 2
    expected = math.sqrt((100 * 1 + 100 * 9) / (99 + 99))
    assert analysis.pooled_sigma([first, second]) == pytest.approx(expected)
    assert analysis.pooled_sigma([second, first]) == pytest.approx(expected)
    with pytest.raises(analysis.AnalysisError):
        analysis.pooled_sigma([])


# FILES
def test_histogram_file_round_trip_and_garbled_input(tmp_path):
    path = tmp_path / "histogram.txt"
    path.write_text("".join(f"{code} {code % 7 + 1}\n" for code in range(1024)))
    assert analysis.read_histogram(path)[13] == 7
    with pytest.raises(analysis.AnalysisError):
        analysis.read_histogram(CASES / "model_garbled_histogram.txt")
    with pytest.raises(analysis.AnalysisError):
        analysis.read_histogram(tmp_path / "absent.txt")


def test_frame_file_needs_every_frame(tmp_path):
    path = tmp_path / "frames.txt"
    path.write_text("0 4.13e-06 0.1 563 14\n1 8.13e-06 -0.1 460 28\n")
    frames = analysis.read_frames(path, 2)
    assert list(frames["code"]) == [563, 460]
    with pytest.raises(analysis.AnalysisError):
        analysis.read_frames(path, 3)
    path.write_text("0 4.13e-06 0.1 563 14\n2 8.13e-06 -0.1 460 28\n")
    with pytest.raises(analysis.AnalysisError):
        analysis.read_frames(path, 2)
    path.write_text("0 4.13e-06 0.1 five 14\n")
    with pytest.raises(analysis.AnalysisError):
        analysis.read_frames(path, 1)


def test_parameter_file_round_trip_and_garbled_input(tmp_path):
    path = tmp_path / "parameters.txt"
    analysis.write_parameters({"cap_p_u0": 6.4e-14, "offset_0v25": -1.5e-3}, path)
    assert analysis.read_parameters(path) == pytest.approx({"cap_p_u0": 6.4e-14, "offset_0v25": -1.5e-3})
    path.write_text("cap_p_u0 6.4e-14 extra\n")
    with pytest.raises(analysis.AnalysisError):
        analysis.read_parameters(path)
    path.write_text("cap_p_u0 6.4e-14\ncap_p_u0 6.5e-14\n")
    with pytest.raises(analysis.AnalysisError):
        analysis.read_parameters(path)


# CDAC READINGS
def cdac_log(path, ground, coupling, caps_p, caps_n, vref=1.0, error_line=None, pedestal=(-1e-3, -2e-3)):
    """Readings that an array of the given capacitances would give, in the deck's order.
    The pedestal rises linearly from pedestal[0] at 0 V to pedestal[1] at 1.0 V."""
    q = analysis.CHARGE_STEP
    lines = [f"reading vref {vref}"]
    for level, volts in enumerate((0.0, 0.25, 0.5, 0.75, 1.0)):
        held = pedestal[0] + (pedestal[1] - pedestal[0]) * volts
        lines.append(f"reading sample {level} {volts} {held:.9g} {held:.9g}")
    matrix = np.array([[ground + coupling, -coupling], [-coupling, ground + coupling]])
    for level, volts in enumerate((1.0, 0.75, 0.5, 0.25, 0.02)):
        after_p = np.linalg.solve(matrix, [q, 0])
        after_n = after_p + np.linalg.solve(matrix, [0, q])
        after_both = after_n - q / ground
        lines.append(f"reading level {level} {volts} {volts}")
        for step, values in enumerate((after_p, after_n, after_both), 1):
            lines.append(f"reading charge {level} {step} {values[0]:.9g} {values[1]:.9g}")
    plate = 1.0
    for group, (cap_p, cap_n) in enumerate(zip(caps_p, caps_n)):
        # both sides step together, so the coupling carries no charge
        drop_p, drop_n = cap_p * vref / ground, cap_n * vref / ground
        lines.append(f"reading group {group} {plate} {plate} {drop_p:.9g} {drop_n:.9g}")
        plate -= drop_p
    if error_line:
        lines.insert(3, error_line)
    path.write_text("\n".join(lines) + "\n")


def test_cdac_readings_give_the_capacitances_and_the_differential_parasitic(tmp_path):
    cells = [16] * 31 + [8, 4, 2, 1]
    caps_p = np.array(cells) * 4.0e-15
    caps_n = caps_p * 1.002
    ground, coupling = 2080e-15, 1.5e-15
    path = tmp_path / "cdac.log"
    cdac_log(path, ground, coupling, caps_p, caps_n)
    result = analysis.cdac_parameters(path)
    assert result["p"]["caps"] == pytest.approx(caps_p, rel=1e-6)
    assert result["n"]["caps"] == pytest.approx(caps_n, rel=1e-6)
    assert result["p"]["dummy"] == pytest.approx(4.0e-15, rel=1e-6)
    # a step on one side sees the coupling twice in the difference
    expected = ground + 2 * coupling - caps_p.sum() - 4.0e-15
    assert result["p"]["parasitic"] == pytest.approx(np.full(5, expected), rel=1e-4)
    assert result["p"]["coupling"] == pytest.approx(coupling, rel=1e-3)
    assert result["n"]["pedestal"] == pytest.approx([-1e-3, -1.25e-3, -1.5e-3, -1.75e-3, -2e-3])
    assert analysis.sampling_gain(result) == pytest.approx(0.999)
    assert analysis.full_scale_vpp(result) == pytest.approx(
        2 * (caps_p.sum() + 4.0e-15) / (ground + 2 * coupling) / 0.999, rel=1e-6)


def test_cdac_readings_refuse_a_failed_run_or_a_short_log(tmp_path):
    caps = np.array([16] * 31 + [8, 4, 2, 1]) * 4.0e-15
    path = tmp_path / "cdac.log"
    cdac_log(path, 2080e-15, 1e-15, caps, caps, error_line="Error: measure  p  find(AT) : out of interval")
    with pytest.raises(analysis.AnalysisError):
        analysis.cdac_parameters(path)
    with pytest.raises(analysis.AnalysisError):
        analysis.cdac_parameters(CASES / "model_cdac_short.txt")


# COMPARATOR READINGS
def white_spectrum(path, density):
    frequency = np.logspace(3, 11, 161)
    np.savetxt(path, np.column_stack([frequency, np.full_like(frequency, density)]))


def test_noise_estimate_integrates_a_white_density(tmp_path):
    # the integral of sinc^2(f t) over f is 1/(2 t)
    tint = 2e-9
    density = 20e-9
    path = tmp_path / "noise.txt"
    white_spectrum(path, density)
    expected = density * math.sqrt(1 / (2 * tint))
    assert analysis.noise_estimate(path, tint) == pytest.approx(expected, rel=0.02)
    assert analysis.noise_estimate(path, tint / 4) == pytest.approx(2 * expected, rel=0.02)


def write_comparator_logs(folder, trips, tints=(2.4e-9, 1.7e-9, 1.5e-9)):
    lines = [f"reading trip {copy} {trip}" for copy, trip in enumerate(trips)]
    lines += [f"reading tint {copy} {tint}" for copy, tint in enumerate(tints)]
    (folder / "comparator.log").write_text("\n".join(lines) + "\n")
    (folder / "comparator_noise.log").write_text("reading noise_bias 0.54\n")
    for name in ("0v50", "0v25", "0v00"):
        white_spectrum(folder / f"noise_{name}.txt", 20e-9)


def test_comparator_offset_is_the_negative_trip_point(tmp_path):
    write_comparator_logs(tmp_path, (1e-3, -2e-3, 0.5e-3))
    result = analysis.comparator_parameters(tmp_path / "comparator.log",
                                            tmp_path / "comparator_noise.log", tmp_path)
    assert result["offset"] == pytest.approx({0.5: -1e-3, 0.25: 2e-3, 0.0: -0.5e-3})
    # copy 0 holds 0.5 V and the longest integration, so the lowest noise
    assert result["noise"][0.5] < result["noise"][0.0]


def test_comparator_readings_refuse_a_failed_search(tmp_path):
    write_comparator_logs(tmp_path, (1.0, 0.0, 0.0))
    with pytest.raises(analysis.AnalysisError):
        analysis.comparator_parameters(tmp_path / "comparator.log",
                                       tmp_path / "comparator_noise.log", tmp_path)
    write_comparator_logs(tmp_path, (0.0, 0.0, 0.0))
    (tmp_path / "noise_0v25.txt").unlink()
    with pytest.raises(analysis.AnalysisError):
        analysis.comparator_parameters(tmp_path / "comparator.log",
                                       tmp_path / "comparator_noise.log", tmp_path)


# LEAKAGE READINGS
def test_leakage_table_needs_every_knot(tmp_path):
    path = tmp_path / "leakage.log"
    rows = [f"reading leakage {vin} {vtop} {(vin - vtop) * 1e-12}"
            for vtop in analysis.LEAKAGE_KNOTS for vin in analysis.LEAKAGE_KNOTS]
    path.write_text("\n".join(rows) + "\n")
    table = analysis.leakage_parameters(path)
    assert table[(1.0, 0.0)] == pytest.approx(1e-12)
    assert table[(0.0, 1.0)] == pytest.approx(-1e-12)
    path.write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(analysis.AnalysisError):
        analysis.leakage_parameters(path)
