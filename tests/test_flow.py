"""Flow script figures"""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
SPEC = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def test_route_count_is_the_last_finished_one():
    print("route: the count of the last iteration before the router finished")
    assert flow.route_drc(case("route.log")) == 2


@pytest.mark.parametrize("name", ["route_stopped.log", "route_garbled.log"])
def test_bad_route_log_fails(name):
    print(f"route: {name} must fail")
    with pytest.raises(flow.FlowError):
        flow.route_drc(case(name))


def test_design_figures():
    print("design: cell counts, areas and antenna nets, not pins")
    text = case("design.log")
    assert flow.figures(text) == {"instances": 2151, "instances_without_fill": 133,
                                  "core_area_um2": pytest.approx(9434.88, rel=1e-9),
                                  "die_area_um2": pytest.approx(19600.0, rel=1e-9)}
    assert flow.antenna_violations(text) == 3


@pytest.mark.parametrize("name", ["design_garbled.log", "design_not_finite.log", "design_stopped.log"])
def test_bad_design_log_fails(name):
    print(f"design: {name} must fail")
    with pytest.raises(flow.FlowError):
        flow.figures(case(name))


def test_antenna_count_missing_fails():
    print("design: a run without check_antennas fails")
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.antenna_violations(case("design_stopped.log"))


def test_slacks_in_ns_with_sign():
    print("timing: a negative setup slack stays negative, seconds become ns")
    found = flow.figures(case("timing_slow.log"))
    assert flow.slack_ns(found, "setup_slack") == pytest.approx(-1.2345, rel=1e-9)
    assert flow.slack_ns(found, "hold_slack") == pytest.approx(0.29747621, rel=1e-6)
    assert found["check_setup"] == 1
    fast = flow.figures(case("timing_fast.log"))
    assert flow.slack_ns(fast, "hold_slack") == pytest.approx(-0.041, rel=1e-9)


def test_no_timed_path_fails():
    print("timing: OpenSTA's 1e30 for no path is not a slack")
    found = flow.figures(case("timing_no_path.log"))
    with pytest.raises(flow.FlowError, match="no path"):
        flow.slack_ns(found, "setup_slack")
    with pytest.raises(flow.FlowError, match="no recovery_slack"):
        flow.slack_ns(found, "recovery_slack")


def test_worst_slack_in_both_orders():
    print("worst: the lower slack wins whichever corner comes first")
    assert flow.worst({"slow": -0.2, "fast": 0.3}) == (-0.2, "slow")
    assert flow.worst({"fast": 0.3, "slow": -0.2}) == (-0.2, "slow")
    assert flow.worst({"slow": 8.875, "fast": 0.1255}) == (0.1255, "fast")
    assert flow.worst({"fast": 0.1255, "slow": 8.875}) == (0.1255, "fast")
    with pytest.raises(flow.FlowError):
        flow.worst({})


def test_worst_from_parsed_corners():
    print("worst: setup from the fast log, hold from the slow one")
    slow, fast = flow.figures(case("timing_slow.log")), flow.figures(case("timing_fast.log"))
    setup = {"slow": flow.slack_ns(slow, "setup_slack"), "fast": flow.slack_ns(fast, "setup_slack")}
    hold = {"slow": flow.slack_ns(slow, "hold_slack"), "fast": flow.slack_ns(fast, "hold_slack")}
    assert flow.worst(setup) == (pytest.approx(-1.2345), "slow")
    assert flow.worst(hold) == (pytest.approx(-0.041), "fast")


def test_annotation_allows_pins_without_a_net():
    print("parasitics: only drivers without a net may lack them")
    assert flow.unannotated(case("timing_slow.log")) == []
    assert flow.unannotated(case("timing_unannotated.log")) == ["_093_/Y"]
    assert flow.unannotated(case("timing_partial.log")) == ["3 partially annotated"]


def test_missing_annotation_report_fails():
    print("parasitics: a run without the annotation report fails")
    with pytest.raises(flow.FlowError, match="annotation"):
        flow.unannotated(case("timing_no_spef.log"))


def test_run_warnings_found():
    print("openroad: an unmatched SDC name and check_setup's warnings are caught")
    problems = flow.run_problems(case("timing_warnings.log"))
    assert problems == ["[WARNING STA-0363] pin 'seen_q*/RESET_B' not found.",
                        "Warning: There are 2 input ports missing set_input_delay."]
    assert flow.run_problems(case("timing_slow.log")) == []


def test_library_files_per_corner():
    print("libraries: each corner's files from the flow's print targets")
    text = case("libraries.txt")
    assert flow.library_files(text, "slow") == ["/kit/lib/stdcell_slow_1p08V_125C.lib"]
    assert flow.library_files(text, "fast") == ["/kit/lib/stdcell_fast_1p32V_m40C.lib",
                                                "/kit/lib/io_fast_1p32V_m40C.lib"]
    with pytest.raises(flow.FlowError, match="FAST_LIB_FILES"):
        flow.library_files(case("libraries_empty.txt"), "fast")
    with pytest.raises(flow.FlowError, match="TYP_LIB_FILES"):
        flow.library_files(text, "typ")


def test_numbers_checked():
    print("numbers: not finite or not a count fails")
    assert flow.finite("slack", "-1.5e-9") == -1.5e-9
    for value in ("nan", "inf", "-inf", "1.2ns", None):
        with pytest.raises(flow.FlowError):
            flow.finite("slack", value)
    assert flow.whole("violations", "12") == 12
    for value in ("-1", "2.5", "many", ""):
        with pytest.raises(flow.FlowError):
            flow.whole("violations", value)


def test_missing_report_fails(tmp_path):
    print("reports: a missing file fails")
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read(tmp_path / "5_2_route.log")


def test_failed_flow_fails(tmp_path):
    print("flow: a failing make and a run past its time both fail")
    with pytest.raises(flow.FlowError, match="status 3"):
        flow.run_flow(["sh", "-c", "echo 'Running synth.tcl, stage 1_synth'; exit 3"], tmp_path / "flow.log", 1)
    assert "stage 1_synth" in (tmp_path / "flow.log").read_text()
    with pytest.raises(flow.FlowError, match="ran past"):
        flow.run_flow(["sh", "-c", "sleep 30"], tmp_path / "slow.log", 0.02)


def test_slack_rounds_down():
    print("rounding: a slack just under zero stays negative when printed")
    assert f"{flow.rounded_down(-0.00004):.4f}" == "-0.0001"
    assert f"{flow.rounded_down(0.12559):.4f}" == "0.1255"
    assert f"{flow.rounded_down(-1.23456):.4f}" == "-1.2346"
