import math
import subprocess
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


def array_case(caps_p, caps_n, total_p, total_n):
    return {"p": {"caps": caps_p, "total": total_p}, "n": {"caps": caps_n, "total": total_n}}


def test_array_figures_give_the_unit_spread_and_the_shares():
    cells = np.array([16] * 31 + [8, 4, 2, 1], dtype=float)
    caps_p = cells * 4.0e-15
    caps_p[7] *= 1.01                       # one unit 1 % high
    caps_n = cells * 4.0e-15
    caps_n[34] *= 1.05                      # D0 5 % high
    figures = analysis.array_figures(array_case(caps_p, caps_n, 2.1e-12, 2.1e-12))
    assert figures["unit_spread_p_percent"] == pytest.approx(1.0, rel=0.01)
    assert figures["unit_spread_n_percent"] == pytest.approx(0.0, abs=1e-9)
    assert figures["share_error_n_percent"] == pytest.approx(5.0, rel=1e-6)
    # the high unit lifts the mean, so every fixed group reads low by its share
    assert figures["share_error_p_percent"] == pytest.approx(100 * (1 - 1 / (1 + 0.01 / 31)), rel=1e-3)
    assert figures["top_plate_difference_ff"] == 0


def test_array_figures_take_the_plate_difference_in_either_order():
    caps = np.array([16] * 31 + [8, 4, 2, 1], dtype=float) * 4.0e-15
    for total_p, total_n in ((2.1000e-12, 2.1006e-12), (2.1006e-12, 2.1000e-12)):
        figures = analysis.array_figures(array_case(caps, caps, total_p, total_n))
        assert figures["top_plate_difference_ff"] == pytest.approx(0.6, rel=1e-6)
        assert figures["top_plate_p_ff"] == pytest.approx(total_p * 1e15)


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


# SAMPLING READINGS
def flat_cdac(parasitic_p=0.1e-12, parasitic_n=0.05e-12):
    """An array of 2.0 pF a side with a constant parasitic, as cdac_parameters gives it."""
    caps = np.full(35, 2.0e-12 / 35)
    return {side: {"caps": caps, "dummy": 0.0, "parasitic": np.full(5, parasitic)}
            for side, parasitic in (("p", parasitic_p), ("n", parasitic_n))}


def test_sampling_readings_give_the_delay_after_track_b():
    # P: 1 kOhm, held 4.0 ns before TRACK_B, 2.1 pF; N: 1.5 kOhm, 5.0 ns before, 2.05 pF
    result = analysis.sampling_parameters(CASES / "model_sampling.txt", flat_cdac())
    assert result["source_resistance"] == pytest.approx(1000)
    assert result["p"]["resistance"] == pytest.approx(np.full(5, 1000))
    assert result["n"]["resistance"] == pytest.approx(np.full(5, 1500))
    assert result["p"]["delay"] == pytest.approx(np.full(5, -4.0e-9))
    assert result["n"]["delay"] == pytest.approx(np.full(5, -5.0e-9))
    assert result["p"]["lag"] == pytest.approx(np.full(5, 4.2e-9))
    assert result["p"]["aperture"] == pytest.approx(np.full(5, 0.2e-9), abs=1e-15)
    assert result["n"]["aperture"] == pytest.approx(np.full(5, 0.125e-9), abs=1e-15)
    assert result["p"]["pedestal"] == pytest.approx(np.full(5, -1e-3))
    assert result["n"]["pedestal"] == pytest.approx(np.full(5, 0.5e-3))


def test_sampling_delay_reaches_the_parameter_file(tmp_path):
    sampling = analysis.sampling_parameters(CASES / "model_sampling.txt", flat_cdac())
    cdac = flat_cdac()
    for side in ("p", "n"):
        cdac[side]["pedestal"] = np.zeros(5)
    comparator = {"offset": {0.0: 0, 0.25: 0, 0.5: 0}, "noise": {0.0: 0, 0.25: 0, 0.5: 0}}
    leakage = {(vin, vtop): 0.0 for vin in analysis.LEAKAGE_KNOTS for vtop in analysis.LEAKAGE_KNOTS}
    parameters = analysis.build_parameters(cdac, comparator, leakage, 27, sampling)
    assert parameters["sampling_delay_p_0v50"] == pytest.approx(0.2e-9)
    assert parameters["sampling_delay_n_1v00"] == pytest.approx(0.125e-9)
    assert parameters["switch_resistance_n_0v25"] == pytest.approx(1500)


def test_sampling_readings_refuse_swapped_tracks_and_garbled_logs(tmp_path):
    lines = (CASES / "model_sampling.txt").read_text().splitlines()
    # rising and falling tracks of P swapped: the switch would open 8.2 ns after TRACK_B
    swapped = []
    for line in lines:
        words = line.split()
        if words[1] == "held" and words[2] in ("0", "1"):
            words[2] = "1" if words[2] == "0" else "0"
        swapped.append(" ".join(words))
    path = tmp_path / "sampling.log"
    path.write_text("\n".join(swapped) + "\n")
    result = analysis.sampling_parameters(path, flat_cdac())
    assert result["p"]["aperture"][0] == pytest.approx(8.2e-9)
    # a source off its level as TRACK_B rose, a failed measure, a missing track
    path.write_text("\n".join(line.replace("reading held 4 0.5 0.5", "reading held 4 0.51 0.5") for line in lines) + "\n")
    with pytest.raises(analysis.AnalysisError, match="source"):
        analysis.sampling_parameters(path, flat_cdac())
    path.write_text("\n".join(lines + ["Error: measure  held_p  find(AT) : out of interval"]) + "\n")
    with pytest.raises(analysis.AnalysisError):
        analysis.sampling_parameters(path, flat_cdac())
    path.write_text("\n".join(line for line in lines if not line.startswith("reading held 9")) + "\n")
    with pytest.raises(analysis.AnalysisError, match="held"):
        analysis.sampling_parameters(path, flat_cdac())
    with pytest.raises(analysis.AnalysisError):
        analysis.sampling_parameters(tmp_path / "absent.log", flat_cdac())


def test_a_switch_that_opens_far_from_track_b_fails(tmp_path):
    lines = (CASES / "model_sampling.txt").read_text().splitlines()
    # no lag at all would put the P switch 4 ns before TRACK_B
    path = tmp_path / "sampling.log"
    path.write_text("\n".join(line.replace("reading setup 1500000 1e-05 1000", "reading setup 1500000 1e-05 0")
                              for line in lines) + "\n")
    with pytest.raises(analysis.AnalysisError, match="opens"):
        analysis.sampling_parameters(path, flat_cdac(parasitic_p=-1.0e-12))


# TONE LEVEL
def test_tone_amplitude_is_taken_from_the_measured_full_scale():
    assert analysis.tone_amplitude(2.0, -1) == pytest.approx(0.891250938)
    assert analysis.tone_amplitude(1.97, -1) == pytest.approx(0.877882174)
    assert analysis.tone_amplitude(1.97, -6.0206) == pytest.approx(0.4925, rel=1e-4)
    with pytest.raises(analysis.AnalysisError):
        analysis.tone_amplitude(0.0, -1)
    with pytest.raises(analysis.AnalysisError):
        analysis.tone_amplitude(1.97, 1)


def test_amplitude_command_reads_the_cdac_log(tmp_path, capsys):
    cells = [16] * 31 + [8, 4, 2, 1]
    caps = np.array(cells) * 4.0e-15
    ground, coupling = 2080e-15, 1.5e-15
    cdac_log(tmp_path / "cdac.log", ground, coupling, caps, caps)
    assert analysis.main(["amplitude", str(tmp_path), "--dbfs", "-1"]) == 0
    full_scale = 2 * (caps.sum() + 4.0e-15) / (ground + 2 * coupling) / 0.999
    assert float(capsys.readouterr().out) == pytest.approx(full_scale / 2 * 10 ** (-1 / 20), rel=1e-6)
    (tmp_path / "cdac.log").unlink()
    assert analysis.main(["amplitude", str(tmp_path), "--dbfs", "-1"]) != 0


# NYQUIST BIN
def test_sndr_counts_the_half_rate_bin_once():
    # tone power 100^2 / 2 against a component of 1 at fs/2, whose power is 1
    samples = np.arange(64)
    record = 100 * np.sin(2 * np.pi * 7 * samples / 64 + 0.3) + (-1.0) ** samples
    assert analysis.sndr_db(record, 7) == pytest.approx(10 * np.log10(5000), abs=1e-9)
    # the same power one bin lower, where both signs of frequency share it
    lower = 100 * np.sin(2 * np.pi * 7 * samples / 64 + 0.3) + np.sqrt(2) * np.cos(np.pi * 31 * samples / 32)
    assert analysis.sndr_db(lower, 7) == pytest.approx(10 * np.log10(5000), abs=1e-9)


def test_spectrum_reads_a_half_rate_component_by_its_power():
    samples = np.arange(4096)
    codes = 512 + 64 * (-1.0) ** samples
    # power 64^2 against 512^2 / 2 of a full-scale sine
    assert analysis.spectrum_db(codes)[2048] == pytest.approx(10 * np.log10(2 * 64 ** 2 / 512 ** 2), abs=1e-9)


# SIGMA INL SPREAD
def test_run_sigmas_and_their_spread_in_either_order():
    small = np.array([1.0, -1.0] * 50)
    large = np.array([3.0, -3.0] * 50) + 5
    sigmas = analysis.run_sigmas([small, large])
    assert sigmas == pytest.approx([math.sqrt(100 / 99), 3 * math.sqrt(100 / 99)])
    for order in ([0.1, 0.3, 0.2], [0.3, 0.2, 0.1]):
        low, high, deviation = analysis.spread(order)
        assert (low, high) == pytest.approx((0.1, 0.3))
        assert deviation == pytest.approx(0.1)
    with pytest.raises(analysis.AnalysisError):
        analysis.spread([0.2])
    with pytest.raises(analysis.AnalysisError):
        analysis.run_sigmas([np.array([1.0])])


def test_inl_command_prints_the_spread_beside_the_pooled_figure(tmp_path, capsys):
    codes = np.arange(1, 1022)
    for run, scale in enumerate((0.05, 0.15), 1):
        for dem, factor in ((1, 1.0), (0, 3.0)):
            pattern = scale * factor * np.sin(2 * np.pi * codes / 1022)
            hits = histogram_from_transitions(pattern, hits_per_code=300)
            (tmp_path / f"histogram_dem{dem}_{run:02d}.txt").write_text(
                "".join(f"{code} {count}\n" for code, count in enumerate(hits)))
    assert analysis.main(["inl", str(tmp_path), "--shuffled", "histogram_dem1_*.txt",
                          "--fixed", "histogram_dem0_*.txt", "--runs", "2"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    figures = {name: float(value) for name, value in figures.items()}
    # a sine of amplitude a has a sigma of a / sqrt(2) over whole periods
    assert figures["sigma_inl_dem_min_lsb"] == pytest.approx(0.05 / math.sqrt(2), rel=0.05)
    assert figures["sigma_inl_dem_max_lsb"] == pytest.approx(0.15 / math.sqrt(2), rel=0.05)
    assert figures["sigma_inl_fixed_max_lsb"] == pytest.approx(0.45 / math.sqrt(2), rel=0.05)
    # two runs 0.1 / sqrt(2) apart have a standard deviation of 0.1 / 2
    assert figures["sigma_inl_dem_std_lsb"] == pytest.approx(0.05, rel=0.05)
    assert figures["sigma_inl_dem_min_lsb"] < figures["sigma_inl_dem_lsb"] < figures["sigma_inl_dem_max_lsb"]
    (tmp_path / "histogram_dem0_02.txt").write_text("garbled\n")
    assert analysis.main(["inl", str(tmp_path), "--shuffled", "histogram_dem1_*.txt",
                          "--fixed", "histogram_dem0_*.txt", "--runs", "2"]) != 0


# SAMPLING INSTANT IN THE MODEL
MODEL = Path(__file__).resolve().parent.parent / "build" / "model" / "clearshuffle_model"


def first_code(tmp_path, parameters, source_resistance):
    """Frame 0 of the model on a differential ramp of 8 LSB per 10 ns, 10.25 LSB at TRACK_B."""
    assert MODEL.is_file(), f"{MODEL} is missing: run make model"
    slope = 8 / 512 / 10e-9
    edge = 4.125e-6 + 5e-9
    points = []
    for time in (0.0, 10e-6):
        vdiff = 10.25 / 512 + slope * (time - edge)
        points.append(f"{time:.12e} {0.5 + vdiff / 2:.12f} {0.5 - vdiff / 2:.12f}")
    (tmp_path / "ramp.txt").write_text("\n".join(points) + "\n")
    (tmp_path / "parameters.txt").write_text("".join(f"{name} {value}\n" for name, value in parameters.items()))
    done = subprocess.run([str(MODEL), "--pwl", str(tmp_path / "ramp.txt"), "--frames", "1",
                           "--track-delay", "5e-9", "--source-resistance", str(source_resistance),
                           f"+parameters={tmp_path / 'parameters.txt'}", "+noise=0"],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return int(done.stdout.split()[3])


def test_model_holds_the_input_at_its_sampling_instant(tmp_path):
    delay = {f"sampling_delay_{side}_{knot}": 10e-9 for side in "pn" for knot in ("0v00", "0v25", "0v50", "0v75", "1v00")}
    assert first_code(tmp_path, {"temperature": 0}, 0) == 522
    # 10 ns later on a rising input is 8 LSB higher
    assert first_code(tmp_path, delay, 0) == 530
    # 1 kOhm into 512 cells of 4 fF lags 2.048 ns, 1.64 LSB lower
    assert first_code(tmp_path, {"temperature": 0}, 1000) == 520
    resistance = {f"switch_resistance_{side}_{knot}": 1000 for side in "pn" for knot in ("0v00", "0v25", "0v50", "0v75", "1v00")}
    assert first_code(tmp_path, {**delay, **resistance}, 1000) == 526
