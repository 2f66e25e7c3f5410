import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "crossed" / "supply_offset.py"


def check(path, expected_mv):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), str(expected_mv)],
                            capture_output=True, text=True)
    return result.returncode, result.stdout


def write_log(path, vdda, vddd, offset):
    path.write_text("No. of Data Rows : 1\n"
                    f"vdda_v = {vdda}\nvddd_v = {vddd}\nvddd_offset_mv = {offset}\n"
                    "Note: Simulation executed from .control section\n")
    return path


def test_split_corner_passes_at_its_own_offset(tmp_path):
    log = write_log(tmp_path / "run.log", 1.32, 1.27, -50)
    status, output = check(log, -50)
    assert status == 0
    assert "-50 mV" in output


def test_tied_corner_passes_at_zero(tmp_path):
    log = write_log(tmp_path / "run.log", 1.08, 1.08, 0)
    assert check(log, 0)[0] == 0


@pytest.mark.parametrize("expected", [50, -100, -25, 0])
def test_wrong_sign_scale_or_missing_offset_fails(tmp_path, expected):
    log = write_log(tmp_path / "run.log", 1.32, 1.27, -50)
    assert check(log, expected)[0] == 1


def test_offset_that_disagrees_with_the_supplies_fails(tmp_path):
    log = write_log(tmp_path / "run.log", 1.08, 1.03, 50)
    status, output = check(log, 50)
    assert status == 1
    assert "differ by -50.000 mV" in output


def test_missing_garbled_or_repeated_figures_fail(tmp_path):
    assert check(tmp_path / "absent.log", 0)[0] == 1

    log = tmp_path / "run.log"
    log.write_text("vdda_v = 1.2\nvddd_v = 1.2\n")
    assert check(log, 0)[0] == 1

    log.write_text("vdda_v = 1.2\nvddd_v = 1.2x\nvddd_offset_mv = 0\n")
    assert check(log, 0)[0] == 1

    log.write_text("vdda_v = 1.2\nvddd_v = 1.2\nvddd_offset_mv = 0\nvddd_offset_mv = 0\n")
    assert check(log, 0)[0] == 1

    log.write_text("vdda_v = 1.2\nvddd_v = nan\nvddd_offset_mv = 0\n")
    assert check(log, 0)[0] == 1
