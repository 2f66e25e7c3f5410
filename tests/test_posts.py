import re
from pathlib import Path

import numpy as np
import pytest

import measure
import records
from records import run_post

CASES = Path(__file__).resolve().parent / "cases"


def ramp_case(deviation_frame=None, deviation=0, frames=16):
    inputs = -0.85 + 1.7 * np.arange(frames) / (frames - 1)
    codes = np.round(512 + inputs * 480).astype(int)
    if deviation_frame is not None:
        codes[deviation_frame - 1:deviation_frame + 2] += [deviation, -2 * deviation, deviation]
    return list(inputs), list(codes)


# A dead, an inverted and a half-scale converter, each of which must fail every code-error measure.
BROKEN = {"constant": lambda level: 512 + 0 * level, "inverted": lambda level: 512 - 480 * level,
          "half": lambda level: 512 + 240 * level}


def converted(inputs, transfer):
    return [int(code) for code in np.round(transfer(np.array(inputs)))]


def edit_column(path, name, value):
    """Sets every value of a record's column, or drops the column where value is None."""
    rows = [line.split() for line in path.read_text().splitlines()]
    column = rows[0].index(name)
    for row in rows[1:]:
        row[column] = value
    kept = [[word for word in row if word is not None] for row in rows]
    if value is None:
        kept[0].pop(column)
    path.write_text("\n".join(" ".join(row) for row in kept) + "\n")


# RAMP
def test_ramp_reports_the_known_error(tmp_path):
    inputs, codes = ramp_case(7, 2)
    records.write(tmp_path / "ramp.txt", codes, inputs)
    status, figures, text = run_post(tmp_path, "benches/ramp.py")
    assert status == 0, text
    assert figures["code_error_lsb"] == pytest.approx(4.0, abs=0.6)


def test_ramp_reports_the_full_scale_of_its_gain(tmp_path):
    inputs, codes = ramp_case()
    records.write(tmp_path / "ramp.txt", codes, inputs)
    status, figures, text = run_post(tmp_path, "benches/ramp.py")
    assert status == 0, text
    assert figures["full_scale_vpp"] == pytest.approx(1024 / 480, abs=0.005)


def test_ramp_prints_each_pointer(tmp_path):
    inputs, codes = ramp_case()
    records.write(tmp_path / "ramp.txt", codes, inputs, pointers=[3 * index % 31 for index in range(16)])
    status, _, text = run_post(tmp_path, "benches/ramp.py")
    assert status == 0, text
    rows = [line.split() for line in text.splitlines() if line.strip()[:1].isdigit()]
    assert [int(row[4]) for row in rows] == [3 * index % 31 for index in range(16)]
    assert [int(row[3]) for row in rows] == codes


def test_ramp_fails_without_its_record(tmp_path):
    status, figures, _ = run_post(tmp_path, "benches/ramp.py")
    assert status != 0 and "code_error_lsb" not in figures


def test_ramp_fails_on_a_garbled_record(tmp_path):
    (tmp_path / "ramp.txt").write_text((CASES / "garbled_record.txt").read_text())
    status, figures, _ = run_post(tmp_path, "benches/ramp.py")
    assert status != 0 and "code_error_lsb" not in figures


def test_ramp_fails_on_a_missing_frame(tmp_path):
    inputs, codes = ramp_case()
    records.write(tmp_path / "ramp.txt", codes[:15], inputs[:15])
    status, figures, _ = run_post(tmp_path, "benches/ramp.py")
    assert status != 0 and "code_error_lsb" not in figures


@pytest.mark.parametrize("broken", BROKEN)
def test_ramp_fails_a_broken_converter(tmp_path, broken):
    inputs, _ = ramp_case()
    records.write(tmp_path / "ramp.txt", converted(inputs, BROKEN[broken]), inputs)
    status, figures, text = run_post(tmp_path, "benches/ramp.py")
    assert status != 0 and "code_error_lsb" not in figures
    assert "gain" in text


# DECISIONS
def test_ramp_finds_no_wrong_decision_in_a_clean_record(tmp_path):
    inputs, codes = ramp_case()
    records.write(tmp_path / "ramp.txt", codes, inputs)
    status, figures, text = run_post(tmp_path, "benches/ramp.py")
    assert status == 0, text
    assert "checked 160 decisions" in text
    assert figures["wrong_decisions"] == 0


# 0.8 mV and -3 mV decided against their sign count, 0.3 mV is inside the 0.5 mV margin.
def test_ramp_counts_wrong_decisions_of_either_sign(tmp_path):
    inputs, codes = ramp_case()
    planted = {(2, 5): (0.8e-3, -1), (9, 11): (-3e-3, 1), (4, 7): (0.3e-3, -1)}
    records.write(tmp_path / "ramp.txt", codes, inputs, decisions=planted)
    status, figures, text = run_post(tmp_path, "benches/ramp.py")
    assert status == 0, text
    assert figures["wrong_decisions"] == 2
    assert "held +0.800 mV, decided -1" in text and "held -3.000 mV, decided +1" in text


def test_ramp_counts_an_unresolved_latch_as_wrong(tmp_path):
    inputs, codes = ramp_case()
    planted = {(3, 6): (4e-3, 0), (3, 7): (-0.2e-3, 0)}
    records.write(tmp_path / "ramp.txt", codes, inputs, decisions=planted)
    status, figures, text = run_post(tmp_path, "benches/ramp.py")
    assert status == 0, text
    assert figures["wrong_decisions"] == 1


def offset_decisions(offset, frames=16, scale=1):
    """Held differences of -8 to +8 mV times scale, each decided against a comparator threshold at offset."""
    planted = {}
    for frame in range(frames):
        for cycle in range(4, 14):
            held = scale * (-8 + 16 * ((frame * 10 + cycle - 4) % 37) / 36) * 1e-3
            planted[(frame, cycle)] = (held, 1 if held > offset else -1)
    return planted


# A +3 mV threshold puts decisions against the held difference but explains every one of them.
@pytest.mark.parametrize("offset", [3e-3, -3e-3])
def test_ramp_explains_an_offset_comparator_by_its_threshold(tmp_path, offset):
    inputs, codes = ramp_case()
    records.write(tmp_path / "ramp.txt", codes, inputs, decisions=offset_decisions(offset))
    status, figures, text = run_post(tmp_path, "benches/ramp.py")
    assert status == 0, text
    assert figures["wrong_decisions"] >= 10
    assert figures["unexplained_decisions"] == 0
    assert figures["decision_threshold_mv"] == pytest.approx(offset * 1e3, abs=0.3)


def test_ramp_finds_a_decision_that_no_threshold_explains(tmp_path):
    inputs, codes = ramp_case()
    planted = offset_decisions(3e-3)
    planted[(5, 9)] = (-6e-3, 1)
    records.write(tmp_path / "ramp.txt", codes, inputs, decisions=planted)
    status, figures, text = run_post(tmp_path, "benches/ramp.py")
    assert status == 0, text
    assert figures["unexplained_decisions"] == 1


# Held levels of -40 to +40 mV all decided one way fit a threshold outside every level.
@pytest.mark.parametrize("stuck", [1, -1])
def test_ramp_fails_a_stuck_comparator(tmp_path, stuck):
    inputs, codes = ramp_case()
    planted = {key: (held, stuck) for key, (held, _) in offset_decisions(0, scale=5).items()}
    records.write(tmp_path / "ramp.txt", codes, inputs, decisions=planted)
    status, figures, text = run_post(tmp_path, "benches/ramp.py")
    assert status != 0 and "code_error_lsb" not in figures and "wrong_decisions" not in figures
    assert "threshold" in text


def test_ramp_fails_without_the_comparator_probes(tmp_path):
    inputs, codes = ramp_case()
    records.write(tmp_path / "ramp.txt", codes, inputs)
    edit_column(tmp_path / "ramp.txt", "v(xmacro.xcore.top_n)", None)
    status, figures, _ = run_post(tmp_path, "benches/ramp.py")
    assert status != 0 and "wrong_decisions" not in figures


def test_ramp_fails_when_the_comparator_never_clocks(tmp_path):
    inputs, codes = ramp_case()
    records.write(tmp_path / "ramp.txt", codes, inputs)
    edit_column(tmp_path / "ramp.txt", "v(xmacro.xcore.comp_clk_b)", "0")
    status, figures, text = run_post(tmp_path, "benches/ramp.py")
    assert status != 0 and "wrong_decisions" not in figures
    assert "no comparator decision" in text


# FUNCTION
def function_case(ramp_deviation, sine_deviation, ramp_transfer=None, sine_transfer=None):
    inputs, codes = ramp_case(4, ramp_deviation, frames=8)
    if ramp_transfer:
        codes = converted(inputs, ramp_transfer)
    starts = [records.FIRST_FRAME + records.FRAME * index for index in range(24)]
    samples = np.array(starts[8:]) + 4 * 250e-9
    sine_inputs = 0.85 * np.sin(2 * np.pi * 46875 * (samples - 34e-6))
    sine_codes = np.round(512 + sine_inputs * 480).astype(int)
    sine_codes[5] += sine_deviation
    if sine_transfer:
        sine_codes = converted(sine_inputs, sine_transfer)
    return inputs + list(sine_inputs), codes + list(sine_codes)


# A lone bad sine code keeps about 80 % of its error after a 3-parameter fit of 16 codes.
@pytest.mark.parametrize("ramp_deviation, sine_deviation, worst, low, high", [(3, 0, "ramp", 5.5, 6.5), (0, 7, "sine", 5.0, 7.0)])
def test_function_takes_the_worse_of_ramp_and_sine(tmp_path, ramp_deviation, sine_deviation, worst, low, high):
    inputs, codes = function_case(ramp_deviation, sine_deviation)
    records.write(tmp_path / "function.txt", codes, inputs)
    status, figures, text = run_post(tmp_path, "benches/function.py")
    assert status == 0, text
    assert figures["code_error_lsb"] == figures[f"{worst}_error_lsb"]
    assert low < figures["code_error_lsb"] < high
    gain, lag = re.search(r"sine fit: gain (\S+) of ideal, lag (\S+) degrees", text).groups()
    assert float(gain) == pytest.approx(480 / 512, abs=0.002)
    assert abs(float(lag)) < 0.2


@pytest.mark.parametrize("part", ["ramp", "sine"])
@pytest.mark.parametrize("broken", BROKEN)
def test_function_fails_a_broken_converter_in_either_part(tmp_path, broken, part):
    transfers = {f"{part}_transfer": BROKEN[broken]}
    inputs, codes = function_case(0, 0, **transfers)
    records.write(tmp_path / "function.txt", codes, inputs)
    status, figures, text = run_post(tmp_path, "benches/function.py")
    assert status != 0 and "code_error_lsb" not in figures
    assert "gain" in text or "lag" in text


# POWER
def supplies(vdda_amps, vref_amps, vddd_amps=lambda time: np.zeros_like(time)):
    def columns(time):
        return {"v(vdda)": np.full_like(time, 1.2), "i(vdda)": -vdda_amps(time),
                "v(vref)": np.full_like(time, 1.0), "i(vref_source)": -vref_amps(time),
                "v(vddd)": np.full_like(time, 1.2), "i(vddd)": -vddd_amps(time)}
    return columns


PPG_HZ = 117187.5


def ppg_case(frames=6, transfer=lambda level: 512 + 480 * level):
    """A 0.85 V sine at 15/32 of the sample rate, read at each frame's sampling instant."""
    samples = records.FIRST_FRAME + records.FRAME * np.arange(frames) + 4 * measure.CYCLE
    inputs = 0.85 * np.sin(2 * np.pi * PPG_HZ * samples)
    return list(inputs), converted(inputs, transfer)


def ppg_supplies():
    # 5 uA on VDDA in the first frame only, 1 uA after, 2 uA on VREF and 0.5 uA on VDDD throughout
    vdda = lambda time: np.where(time < 7.25e-6, 5e-6, 1e-6)
    vref = lambda time: np.full_like(time, 2e-6)
    vddd = lambda time: np.full_like(time, 0.5e-6)
    return supplies(vdda, vref, vddd)


def test_power_ppg_averages_whole_frames_after_the_first(tmp_path):
    inputs, codes = ppg_case()
    records.write(tmp_path / "power_ppg.txt", codes, inputs, extra=ppg_supplies())
    status, figures, text = run_post(tmp_path, "benches/power.py", "ppg")
    assert status == 0, text
    assert figures["vdda_power_uw"] == pytest.approx(1.2, rel=0.01)
    assert figures["vref_power_uw"] == pytest.approx(2.0, rel=0.01)
    assert figures["analog_power_uw"] == pytest.approx(3.2, rel=0.01)
    assert figures["vddd_power_uw"] == pytest.approx(0.6, rel=0.01)
    assert figures["code_error_lsb"] < 0.5


def test_power_ppg_reports_a_bad_sine_code(tmp_path):
    inputs, codes = ppg_case(frames=8)
    codes[4] += 6
    records.write(tmp_path / "power_ppg.txt", codes, inputs, extra=ppg_supplies())
    status, figures, text = run_post(tmp_path, "benches/power.py", "ppg")
    assert status == 0, text
    assert 3 < figures["code_error_lsb"] < 6


@pytest.mark.parametrize("broken", BROKEN)
def test_power_ppg_fails_a_broken_converter(tmp_path, broken):
    inputs, codes = ppg_case(transfer=BROKEN[broken])
    records.write(tmp_path / "power_ppg.txt", codes, inputs, extra=ppg_supplies())
    status, figures, text = run_post(tmp_path, "benches/power.py", "ppg")
    assert status != 0 and "code_error_lsb" not in figures


def test_power_ppg_fails_without_the_interface_supply(tmp_path):
    inputs, codes = ppg_case()
    records.write(tmp_path / "power_ppg.txt", codes, inputs, extra=ppg_supplies())
    edit_column(tmp_path / "power_ppg.txt", "i(vddd)", None)
    status, figures, text = run_post(tmp_path, "benches/power.py", "ppg")
    assert status != 0 and "analog_power_uw" not in figures
    assert "i(vddd)" in text


ECG_STARTS = [3.13e-6, 7.13e-6, 11.13e-6, 15.13e-6, 515.13e-6]
ECG_INPUTS = [-0.75, -0.25, 0.25, 0.75, -0.5]


def ecg_supplies():
    # 1 uA on VDDA up to 15 us and 50 nA after, 20 nA on VREF and 30 nA on VDDD throughout
    vdda = lambda time: np.where(time < 15e-6, 1e-6, 50e-9)
    vref = lambda time: np.full_like(time, 20e-9)
    vddd = lambda time: np.full_like(time, 30e-9)
    return supplies(vdda, vref, vddd)


def test_power_ecg_uses_the_last_period(tmp_path):
    codes = converted(ECG_INPUTS, lambda level: 512 + 480 * level)
    records.write(tmp_path / "power_ecg.txt", codes, ECG_INPUTS, frame_starts=ECG_STARTS,
                  extra=ecg_supplies(), step=50e-9)
    status, figures, text = run_post(tmp_path, "benches/power.py", "ecg")
    assert status == 0, text
    assert figures["analog_power_nw"] == pytest.approx(80.0, rel=0.02)
    assert figures["vddd_power_nw"] == pytest.approx(36.0, rel=0.02)
    assert figures["code_error_lsb"] == pytest.approx(0, abs=1e-6)


# Fitted through all five frames, a 3 LSB ECG error would read about 2.1 LSB.
@pytest.mark.parametrize("deviation", [3, -3])
def test_power_ecg_judges_the_ecg_code_against_the_ppg_fit(tmp_path, deviation):
    codes = converted(ECG_INPUTS, lambda level: 512 + 480 * level)
    codes[4] += deviation
    records.write(tmp_path / "power_ecg.txt", codes, ECG_INPUTS, frame_starts=ECG_STARTS,
                  extra=ecg_supplies(), step=50e-9)
    status, figures, text = run_post(tmp_path, "benches/power.py", "ecg")
    assert status == 0, text
    assert figures["code_error_lsb"] == pytest.approx(3.0, abs=1e-6)
    assert figures["ppg_fit_error_lsb"] == pytest.approx(0, abs=1e-6)


def test_power_ecg_reports_the_ppg_fit_error_apart(tmp_path):
    codes = converted(ECG_INPUTS, lambda level: 512 + 480 * level)
    codes[1:3] = [codes[1] + 1, codes[2] - 1]
    records.write(tmp_path / "power_ecg.txt", codes, ECG_INPUTS, frame_starts=ECG_STARTS,
                  extra=ecg_supplies(), step=50e-9)
    status, figures, text = run_post(tmp_path, "benches/power.py", "ecg")
    assert status == 0, text
    # residuals of -0.3, +0.9, -0.9, +0.3 LSB, and the fitted line moves 0.2 LSB at -0.5 V
    assert figures["ppg_fit_error_lsb"] == pytest.approx(0.9, abs=1e-6)
    assert figures["code_error_lsb"] == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("broken", BROKEN)
def test_power_ecg_fails_a_broken_converter(tmp_path, broken):
    codes = converted(ECG_INPUTS, BROKEN[broken])
    records.write(tmp_path / "power_ecg.txt", codes, ECG_INPUTS, frame_starts=ECG_STARTS,
                  extra=ecg_supplies(), step=50e-9)
    status, figures, text = run_post(tmp_path, "benches/power.py", "ecg")
    assert status != 0 and "code_error_lsb" not in figures


def test_power_ecg_fails_without_its_ecg_frame(tmp_path):
    codes = converted(ECG_INPUTS, lambda level: 512 + 480 * level)
    records.write(tmp_path / "power_ecg.txt", codes[:4], ECG_INPUTS[:4], frame_starts=ECG_STARTS[:4],
                  extra=ecg_supplies(), step=50e-9)
    status, figures, _ = run_post(tmp_path, "benches/power.py", "ecg")
    assert status != 0 and "code_error_lsb" not in figures


def test_power_refuses_an_unknown_mode(tmp_path):
    status, _, _ = run_post(tmp_path, "benches/power.py", "idle")
    assert status != 0
