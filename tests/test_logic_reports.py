import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

import logic_report

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

specification = importlib.util.spec_from_file_location("flow_report", ROOT / "flow" / "report.py")
flow_report = importlib.util.module_from_spec(specification)
specification.loader.exec_module(flow_report)


def case(name):
    return (CASES / name).read_text()


def run(*arguments):
    done = subprocess.run([sys.executable, *map(str, arguments)], cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return done.returncode, figures, done.stdout


# TESTBENCH LOGS
def test_failures_are_counted_and_listed():
    count, items = logic_report.read_count(case("logic_failures.txt"), "failures")
    assert count == 2
    assert [item.split(":")[1] for item in items] == [" frame 37, position 5, time 148060 ns"] * 2
    assert "unit_p_b" in items[0] and "unit_n_b" in items[1]


def test_unknown_outputs_are_counted_and_named():
    count, items = logic_report.read_count(case("logic_reset_unknown.txt"), "unknown_outputs")
    assert count == 3
    assert [item.split()[3] for item in items] == ["code[0]", "track_b", "pointer[2]"]


def test_a_figure_that_disagrees_with_its_items_fails():
    text = case("logic_failures.txt").replace("failures = 2", "failures = 1")
    with pytest.raises(logic_report.ReportError, match="2 lines name an item"):
        logic_report.read_count(text, "failures")


def test_a_log_cut_short_fails():
    with pytest.raises(logic_report.ReportError, match="simulator error"):
        logic_report.read_count(case("logic_cut_short.txt"), "failures")
    text = case("logic_failures.txt").replace("failures = 2\n", "")
    with pytest.raises(logic_report.ReportError, match="0 lines of failures"):
        logic_report.read_count(text, "failures")


@pytest.mark.parametrize("edit", [("failures = 2", "failures = two"), ("failures = 2", "failures = -2"),
                                  ("checks = 83699", "checks = 0"), ("checks = 83699\n", ""),
                                  ("failures = 2", "failures = 2\nfailures = 2")])
def test_a_garbled_log_fails(edit):
    with pytest.raises(logic_report.ReportError):
        logic_report.read_count(case("logic_failures.txt").replace(*edit), "failures")


def test_icarus_and_verilator_errors_are_refused():
    for line in ("FATAL: benches/logic_tb.sv:200: more frames", "[12000] %Error: logic_tb.sv:3: Assertion failed"):
        with pytest.raises(logic_report.ReportError, match="simulator error"):
            logic_report.read_count(case("logic_failures.txt") + line + "\n", "failures")


def test_the_script_adds_lint_failures_and_fails_without_a_log(tmp_path):
    status, figures, text = run("benches/logic_report.py", "failures", CASES / "logic_failures.txt", "--extra", 1)
    assert status == 0, text
    assert figures == {"failures": 3}
    assert text.count("failure: ") == 2
    status, figures, text = run("benches/logic_report.py", "failures", tmp_path / "missing.log")
    assert status != 0 and figures == {}
    status, figures, text = run("benches/logic_report.py", "failures", CASES / "logic_cut_short.txt")
    assert status != 0 and figures == {}


# FLOW REPORTS
def test_route_violations_come_from_the_last_iteration_and_the_last_antenna_check():
    assert flow_report.read_route_log(case("flow_route.txt")) == (3, 2)


def test_an_unfinished_or_garbled_route_fails():
    text = case("flow_route.txt")
    with pytest.raises(flow_report.ReportError, match="did not complete"):
        flow_report.read_route_log(text.replace("[INFO DRT-0198] Complete detail routing.\n", ""))
    with pytest.raises(flow_report.ReportError, match="antenna"):
        flow_report.read_route_log(text.split("Took 296")[0])
    garbled = text.replace("Number of violations = 238.", "Number of violations = many.")
    garbled = garbled.replace("Number of violations = 130.", "Number of violations = ?.")
    garbled = garbled.replace("Number of violations = 3.", "Number of violations = three.")
    with pytest.raises(flow_report.ReportError, match="violation count"):
        flow_report.read_route_log(garbled)


def test_timing_logs_give_setup_and_hold_with_their_signs():
    assert flow_report.read_timing_log(case("flow_timing_slow.txt"), "slow") == (23.3612, 0.3481)
    assert flow_report.read_timing_log(case("flow_timing_fast.txt"), "fast") == (24.8020, -0.0420)


@pytest.mark.parametrize("edit", [("corner slow", "corner fast"), ("worst slack max 23.3612", "worst slack max abc"),
                                  ("worst slack min 0.3481\n", ""), ("worst slack max 23.3612", "worst slack max INF"),
                                  ("worst slack min 0.3481", "worst slack min 0.3481\nworst slack min 0.1")])
def test_a_garbled_timing_log_fails(edit):
    with pytest.raises(flow_report.ReportError):
        flow_report.read_timing_log(case("flow_timing_slow.txt").replace(*edit), "slow")


@pytest.mark.parametrize("slow, fast", [((1.0, 0.5), (2.0, 0.25)), ((2.0, 0.25), (1.0, 0.5))])
def test_the_worst_corner_is_taken_for_each_check_in_either_order(slow, fast):
    assert flow_report.worst({"slow": slow, "fast": fast}) == (1.0, 0.25)


def test_a_missing_corner_fails():
    with pytest.raises(flow_report.ReportError, match="fast"):
        flow_report.worst({"slow": (1.0, 0.5)})


def test_the_flow_script_prints_the_three_figures(tmp_path):
    logs = tmp_path / "orfs/logs" / flow_report.DESIGN
    logs.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(case("flow_route.txt"))
    for corner in flow_report.CORNERS:
        (tmp_path / f"timing_{corner}.log").write_text(case(f"flow_timing_{corner}.txt"))
    status, figures, text = run("flow/report.py", tmp_path)
    assert status == 0, text
    assert figures == {"route_violations": 5, "setup_slack_ns": 23.3612, "hold_slack_ns": -0.042}
    (tmp_path / "timing_fast.log").unlink()
    status, figures, text = run("flow/report.py", tmp_path)
    assert status != 0 and figures == {}
