"""Logic simulation summaries"""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic_sim"
SPEC = importlib.util.spec_from_file_location("logic_sim", ROOT / "benches" / "logic_sim.py")
logic_sim = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_sim)

WINDOWS = [1.985550, 1.989365, 1.993179, 1.996994, 2.000809, 2.004623, 2.008438, 2.012253]


def read(name):
    return (CASES / name).read_text()


def test_bench_known_answer():
    print("bench: failures, checks and window ends of a failing run")
    figures = logic_sim.parse_bench(read("bench_failing.log"), "bench")
    assert figures["failures"] == 2
    assert figures["checks"] == logic_sim.CHECKS == 269
    assert figures["windows"] == pytest.approx(WINDOWS, abs=1e-9)


def test_bench_without_a_window_keeps_the_others():
    print("bench: a phase with no event leaves its window out and keeps the failures")
    figures = logic_sim.parse_bench(read("bench_no_window.log"), "bench")
    assert figures["failures"] == 10
    assert figures["windows"][0] is None
    assert figures["windows"][1:] == pytest.approx(WINDOWS[1:], abs=1e-9)


def test_reset_known_answer():
    print("reset test: unknown outputs and samples")
    assert logic_sim.parse_reset(read("reset_unknowns.log"), "reset") == {"reset_unknowns": 3,
                                                                          "reset_samples": 195}


@pytest.mark.parametrize("name, message", [
    ("bench_doubled.log", "2 summary lines"),
    ("bench_stopped.log", "no summary line"),
    ("bench_garbled.log", "garbled summary"),
    ("bench_swapped.log", "short of 269"),
    ("bench_cases_short.log", "ran 9 of 18 cases"),
])
def test_bad_bench_summary_fails(name, message):
    print(f"bench: {name} must fail")
    with pytest.raises(logic_sim.LogError, match=message):
        logic_sim.parse_bench(read(name), "bench")


def test_extra_checks_fail():
    print("bench: more checks than the script expects fails")
    text = read("bench_failing.log").replace("checks = 269", "checks = 270")
    with pytest.raises(logic_sim.LogError, match="more than the 269"):
        logic_sim.parse_bench(text, "bench")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("window phase 3: crossing 13.351 us before the edge, window 1.996994 ms\n", ""),
     "7 phases"),
    (lambda text: text.replace("window phase 4:", "window phase 3:"), "phase 3 repeated"),
    (lambda text: text.replace("window 2.008438 ms", "window 2.008438"), "garbled window"),
])
def test_bad_window_lines_fail(change, message):
    print(f"bench: window lines that must fail ({message})")
    with pytest.raises(logic_sim.LogError, match=message):
        logic_sim.parse_bench(change(read("bench_failing.log")), "bench")


@pytest.mark.parametrize("name, message", [
    ("reset_short.log", "took 120 samples"),
    ("reset_stopped.log", "no summary line"),
])
def test_bad_reset_summary_fails(name, message):
    print(f"reset test: {name} must fail")
    with pytest.raises(logic_sim.LogError, match=message):
        logic_sim.parse_reset(read(name), "reset")


def test_worse_run_in_both_orders():
    print("worse: each figure from the run that is worse in it, whichever comes first")
    rtl = {"failures": 0, "reset_unknowns": 3, "checks": 269}
    gate = {"failures": 2, "reset_unknowns": 1, "checks": 269}
    assert logic_sim.worse(rtl, gate) == {"failures": 2, "reset_unknowns": 3}
    assert logic_sim.worse(gate, rtl) == {"failures": 2, "reset_unknowns": 3}


def test_worse_window_is_farther_from_aim():
    print("worse: the window end farther from 2.0 ms, none where a run had none")
    first, second = [1.9856, 2.0121, None], [1.9860, 2.0125, 2.0]
    assert logic_sim.worse_windows(first, second) == [1.9856, 2.0125, None]
    assert logic_sim.worse_windows(second, first) == [1.9856, 2.0125, None]


def test_netlist_wrapped_in_2005_keywords(tmp_path):
    print("netlist: wrapped so that an unescaped cross port compiles")
    netlist = tmp_path / "6_final.v"
    netlist.write_text("module sequencer (clk, cross);\n  input clk;\n  input cross;\nendmodule\n")
    wrapped = logic_sim.wrap_netlist(netlist, tmp_path).read_text().splitlines()
    assert wrapped[0] == '`begin_keywords "1364-2005"'
    assert wrapped[-1] == "`end_keywords"
    assert "module sequencer (clk, cross);" in wrapped


def test_missing_or_wrong_netlist_fails(tmp_path):
    print("netlist: a missing file or one without the sequencer fails")
    with pytest.raises(SystemExit, match="not found"):
        logic_sim.wrap_netlist(tmp_path / "none.v", tmp_path)
    other = tmp_path / "other.v"
    other.write_text("module counter (clk);\nendmodule\n")
    with pytest.raises(SystemExit, match="no module sequencer"):
        logic_sim.wrap_netlist(other, tmp_path)


def test_compile_with_undriven_cell_nets_fails():
    print("compile: undriven timing-check nets in the cell models fail, the ifnone warnings do not")
    with pytest.raises(logic_sim.LogError, match="undriven"):
        logic_sim.check_compile(read("compile_undriven.log"), "gate")
    logic_sim.check_compile(read("compile_sorry.log"), "gate")
