import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.fixture
def configuration():
    return datasheet.read_configuration(CASES / "datasheet_config.toml")


def rows_by_name(configuration):
    return {row.name: row for row in configuration.rows}


def run_folder(tmp_path, values="datasheet_values.csv", report="datasheet_report.json"):
    (tmp_path / "spec").mkdir()
    if values:
        shutil.copy(CASES / values, tmp_path / "spec" / "values.csv")
    if report:
        shutil.copy(CASES / report, tmp_path / "report.json")
    return tmp_path


def reversed_values(tmp_path):
    header, *lines = (CASES / "datasheet_values.csv").read_text().splitlines()
    path = tmp_path / "reversed.csv"
    path.write_text("\n".join([header, *reversed(lines)]) + "\n")
    return path


# CONFIGURATION
def test_configuration_reads_the_included_limits_as_locked(configuration):
    rows = rows_by_name(configuration)
    assert configuration.kind == "models"
    assert configuration.corners == {"tt": 1.2, "slow_cold": 1.08, "fast_hot": 1.32}
    assert rows["ramp_code_error"].locked and not rows["comparator_noise"].locked
    assert rows["model_sndr"].minimum == 56 and rows["model_sndr"].maximum is None
    assert rows["model_sndr_ecg"].stretch


def test_configuration_that_is_missing_or_garbled_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_configuration(tmp_path / "none.toml")
    broken = tmp_path / "broken.toml"
    broken.write_text('kind = "models"\n[[spec]\nname = "x"\n')
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_configuration(broken)


# WORST VALUE
@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_worst_of_a_max_row_is_its_largest_value(configuration, tmp_path, order):
    path = CASES / "datasheet_values.csv" if order == "as written" else reversed_values(tmp_path)
    values = datasheet.read_values(path)
    rows = rows_by_name(configuration)
    assert datasheet.worst(rows["ramp_code_error"], values["ramp_code_error"]) == (2.471, "slow_cold")
    assert datasheet.worst(rows["comparator_noise"], values["comparator_noise"]) == (439.6, "fast_hot")


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_worst_of_a_min_row_is_its_smallest_value(configuration, tmp_path, order):
    path = CASES / "datasheet_values.csv" if order == "as written" else reversed_values(tmp_path)
    values = datasheet.read_values(path)
    row = rows_by_name(configuration)["model_sndr"]
    assert datasheet.worst(row, values["model_sndr"]) == (56.4, "slow_cold sample 1")


def test_worst_of_a_row_with_no_value_fails(configuration):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst(rows_by_name(configuration)["logic_bench"], [])


# VALUES AND REPORT
def test_values_keep_the_order_written():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert [where for _, where in values["ramp_code_error"]] == ["tt", "slow_cold", "fast_hot"]
    assert "logic_bench" not in values


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.read_values(tmp_path / "values.csv")
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.read_values(CASES / "datasheet_garbled_values.csv")
    headless = tmp_path / "headless.csv"
    headless.write_text("ramp_code_error,tt,0.584,LSB,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="header"):
        datasheet.read_values(headless)
    short = tmp_path / "short.csv"
    short.write_text("row,where,value,unit,netlist\nramp_code_error,tt\n")
    with pytest.raises(datasheet.DatasheetError, match="fields"):
        datasheet.read_values(short)


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.read_report(tmp_path / "report.json")
    cut = tmp_path / "cut.json"
    cut.write_text((CASES / "datasheet_report.json").read_text()[:300])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_report(cut)
    empty = tmp_path / "empty.json"
    empty.write_text('{"name": "x", "verdict": "PASS", "checks": {}}')
    with pytest.raises(datasheet.DatasheetError, match="not a signoff report"):
        datasheet.read_report(empty)


# TABLE LINES
def test_lines_give_worst_status_and_source(configuration, tmp_path):
    verdict, lines = datasheet.result_lines(configuration, run_folder(tmp_path))
    found = {line.row.name: line for line in lines}
    assert verdict == "FAIL"

    missed = found["ramp_code_error"]
    assert (missed.worst, missed.where, missed.status) == ("2.471 LSB", "slow_cold", "not met")
    assert missed.limit == "≤ 2 LSB" and missed.source == datasheet.TRANSISTORS

    sndr = found["model_sndr"]
    assert (sndr.worst, sndr.where, sndr.status, sndr.limit) == ("56.4 dB", "slow_cold sample 1", "met", "≥ 56 dB")
    assert sndr.source.startswith("model")

    assert (found["logic_bench"].worst, found["logic_bench"].status, found["logic_bench"].source) == ("", "not run", "RTL")
    assert found["model_sndr_ecg"].status == "not met (stretch)"
    assert found["comparator_noise"].source == "schematic"


def test_a_row_whose_run_failed_says_so(configuration, tmp_path):
    folder = run_folder(tmp_path)
    report = (folder / "report.json").read_text().replace("there is no [[bench]] named logic yet", "ngspice: timestep too small")
    (folder / "report.json").write_text(report)
    _, lines = datasheet.result_lines(configuration, folder)
    assert [line.status for line in lines if line.row.name == "logic_bench"] == ["run failed"]


def test_a_row_with_figures_but_no_report_item_fails(configuration, tmp_path):
    folder = run_folder(tmp_path)
    report = (folder / "report.json").read_text().replace('"name": "power_ppg"', '"name": "power_ppg_old"')
    (folder / "report.json").write_text(report)
    with pytest.raises(datasheet.DatasheetError, match="power_ppg"):
        datasheet.result_lines(configuration, folder)


def test_a_row_that_the_configuration_lacks_fails(configuration, tmp_path):
    folder = run_folder(tmp_path)
    with open(folder / "spec" / "values.csv", "a") as handle:
        handle.write("retired_row,tt,1.0,,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="retired_row"):
        datasheet.result_lines(configuration, folder)


def test_missing_run_files_fail(configuration, tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="values.csv"):
        datasheet.result_lines(configuration, run_folder(tmp_path, values=None))


def test_sources_follow_the_bench_and_the_drawn_configuration(configuration):
    rows = rows_by_name(configuration)
    drawn = datasheet.Configuration("cdac_side", "analog", {}, [])
    assert datasheet.source_of(drawn, rows["comparator_noise"]) == datasheet.DRAWN
    unknown = datasheet.Row("mystery", "mystery.figure", maximum=1)
    with pytest.raises(datasheet.DatasheetError, match="mystery"):
        datasheet.source_of(configuration, unknown)


# MODEL RECORDS
def test_columns_are_read_by_name_after_a_hash(tmp_path):
    path = tmp_path / "inl_fixed.txt"
    path.write_text("# inl_lsb code, histogram_dem0_07.txt\n0.5 1\n-0.25 2\n")
    columns, remark = datasheet.read_columns(path, ["code", "inl_lsb"])
    assert np.array_equal(columns["code"], [1, 2])
    assert np.array_equal(columns["inl_lsb"], [0.5, -0.25])
    assert remark == "histogram_dem0_07.txt"


def test_missing_or_garbled_records_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.read_columns(tmp_path / "spectrum.txt", ["frequency_hz"])
    path = tmp_path / "spectrum.txt"
    path.write_text("frequency_hz power_dbfs\n0 -90\n61.0 oops\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_columns(path, ["frequency_hz", "power_dbfs"])
    path.write_text("frequency_hz level\n0 -90\n61.0 -91\n")
    with pytest.raises(datasheet.DatasheetError, match="no column power_dbfs"):
        datasheet.read_columns(path, ["frequency_hz", "power_dbfs"])
    path.write_text("frequency_hz power_dbfs\n0 nan\n61.0 -91\n")
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.read_columns(path, ["frequency_hz", "power_dbfs"], infinite=True)


def test_an_empty_bin_is_accepted_only_where_asked(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text("# frequency_hz power_dbfs\n0 -inf\n61.0 -91\n")
    columns, _ = datasheet.read_columns(path, ["frequency_hz", "power_dbfs"], infinite=True)
    assert columns["power_dbfs"][0] == -np.inf
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.read_columns(path, ["frequency_hz", "power_dbfs"])


def write_inl(folder, shuffled_seed, fixed_seed):
    for name, seed, level in (("inl_dem.txt", shuffled_seed, 0.05), ("inl_fixed.txt", fixed_seed, 0.3)):
        (folder / name).write_text(f"# code inl_lsb, histogram_{name[4:-4]}_{seed:02d}.txt\n1 {level}\n2 {-level}\n")


def test_inl_curves_of_one_seed(tmp_path):
    write_inl(tmp_path, 3, 3)
    curves, seed = datasheet.inl_curves(tmp_path)
    assert seed == 3
    assert np.array_equal(curves["shuffled"]["inl_lsb"], [0.05, -0.05])
    assert np.array_equal(curves["fixed"]["inl_lsb"], [0.3, -0.3])


@pytest.mark.parametrize("seeds", [(1, 2), (2, 1)])
def test_inl_curves_of_two_seeds_fail(tmp_path, seeds):
    write_inl(tmp_path, *seeds)
    with pytest.raises(datasheet.DatasheetError, match="seed"):
        datasheet.inl_curves(tmp_path)


def test_a_missing_inl_curve_fails(tmp_path):
    write_inl(tmp_path, 1, 1)
    (tmp_path / "inl_fixed.txt").unlink()
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.inl_curves(tmp_path)


def test_figure_is_the_last_one_printed(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("sndr_nyquist_db = 55.0\nsndr_nyquist_db_estimate = 1\nsndr_nyquist_db = 58.25\n")
    assert datasheet.read_figure(log, "sndr_nyquist_db") == 58.25
    log.write_text("sndr_ecg_db = 58.0\n")
    with pytest.raises(datasheet.DatasheetError, match="no figure"):
        datasheet.read_figure(log, "sndr_nyquist_db")


# LABEL
@pytest.mark.parametrize("label", ["", "   "])
def test_an_empty_run_label_is_refused(label):
    with pytest.raises(datasheet.DatasheetError, match="label"):
        datasheet.main(["--label", label])
