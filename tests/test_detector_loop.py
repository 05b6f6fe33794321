"""Detector loop measurement"""
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "detector_loop"
SPEC = importlib.util.spec_from_file_location("detector_loop", ROOT / "benches" / "detector_loop.py")
detector_loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(detector_loop)

FREQUENCY = np.logspace(0, 9, 361)


def integrator_with_pole(crossing, pole):
    """Loop gain of an integrator crossing near CROSSING with one pole at POLE, both in Hz."""
    s = 1j * FREQUENCY
    return (crossing / s) / (1 + s / pole)


def injections(gain, ratio):
    """Voltage and current runs of a probe whose source-to-load impedance ratio is RATIO."""
    voltage_ratio = gain * (1 + ratio) + ratio
    current_ratio = gain * (1 + 1 / ratio) + 1 / ratio
    probe = np.ones_like(gain)
    output = -voltage_ratio * probe
    current = 1 / (current_ratio + 1)
    return output, probe, current


def exact_margin(crossing, pole):
    """Phase margin and crossing of integrator_with_pole, solved directly."""
    unity = crossing / math.sqrt(0.5 * (1 + math.sqrt(1 + 4 * (crossing / pole) ** 2)))
    return unity, 90 - math.degrees(math.atan(unity / pole))


def write_record(path, gain_p, gain_t, ratio=0.3 + 0.1j):
    """Write a record in the column order that the deck's wrdata gives."""
    columns = [FREQUENCY]
    for gain in (gain_p, gain_t):
        for part in injections(gain, ratio):
            columns += [part.real, part.imag]
    table = np.column_stack(columns)
    header = " ".join(detector_loop.COLUMNS)
    np.savetxt(path, table, header=header, comments="")


def test_loop_gain_recovers_known_loop():
    print("loop gain: known loop through an unequal probe")
    gain = integrator_with_pole(1e5, 3e5)
    for ratio in (0.01, 0.3 + 0.1j, 30):
        recovered = detector_loop.loop_gain(*injections(gain, ratio))
        assert np.allclose(recovered, gain, rtol=1e-9)


def test_margin_of_integrator_with_pole():
    print("phase margin: integrator with one pole, against the closed form")
    for crossing, pole in ((1e5, 1e5), (1e4, 1e6), (3e5, 1e5)):
        unity, margin = exact_margin(crossing, pole)
        found_crossing, found_margin = detector_loop.phase_margin(FREQUENCY, integrator_with_pole(crossing, pole))
        assert found_crossing == pytest.approx(unity, rel=0.01)
        assert found_margin == pytest.approx(margin, abs=0.3)


def test_margin_catches_factor_two_and_sign():
    print("phase margin: a doubled gain or a flipped sign moves the figure")
    gain = integrator_with_pole(1e5, 1e5)
    _, margin = detector_loop.phase_margin(FREQUENCY, gain)
    _, doubled = detector_loop.phase_margin(FREQUENCY, 2 * gain)
    assert margin == pytest.approx(51.8, abs=0.5)
    assert doubled < margin - 8
    _, flipped = detector_loop.phase_margin(FREQUENCY, -gain)
    assert abs(flipped - margin) > 90


def test_no_crossing_raises():
    print("phase margin: a loop below unity everywhere has no crossing")
    with pytest.raises(detector_loop.MeasurementError, match="no unity-gain crossing"):
        detector_loop.phase_margin(FREQUENCY, 0.5 * integrator_with_pole(1e-3, 1e5))


def test_last_fall_is_taken():
    print("phase margin: with two falls through unity the last one counts")
    s = 1j * FREQUENCY
    gain = 2 / (1 + s / 10) * (1 + s / 100) ** 2 / (1 + s / 1e4) ** 3
    crossing, _ = detector_loop.phase_margin(FREQUENCY, gain)
    assert crossing > 1e3


def test_worst_in_both_orders():
    print("worst: the smallest margin, in either order")
    assert detector_loop.worst([62.0, 48.5]) == 48.5
    assert detector_loop.worst([48.5, 62.0]) == 48.5
    assert detector_loop.worst([0.0, 62.0]) == 0.0
    with pytest.raises(detector_loop.MeasurementError):
        detector_loop.worst([])


def test_record_measured_per_side(tmp_path):
    print("record: each side measured from its own columns, a missing crossing scored 0")
    path = tmp_path / "loop.txt"
    write_record(path, integrator_with_pole(1e5, 1e5), 0.5 * integrator_with_pole(1e-3, 1e5))
    result = detector_loop.measure(path)
    assert result["p"][1] == pytest.approx(51.8, abs=0.5)
    assert result["t"] == (0.0, 0.0)
    write_record(path, integrator_with_pole(1e4, 1e6), integrator_with_pole(1e5, 1e5))
    result = detector_loop.measure(path)
    assert result["p"][1] > 80
    assert result["t"][1] == pytest.approx(51.8, abs=0.5)


def test_wrdata_case_is_read():
    print("record: a record written by ngspice's wrdata")
    result = detector_loop.measure(CASES / "wrdata.txt")
    for side in ("p", "t"):
        crossing, margin = result[side]
        assert crossing > 0
        assert 0 < margin < 180


@pytest.mark.parametrize("name", ["missing.txt", "truncated.txt", "garbled.txt", "short_row.txt", "empty.txt"])
def test_bad_record_fails(name):
    print(f"record: {name} must fail")
    with pytest.raises(detector_loop.MeasurementError):
        detector_loop.measure(CASES / name)


def test_falling_frequencies_fail():
    print("phase margin: frequencies that do not rise must fail")
    with pytest.raises(detector_loop.MeasurementError):
        detector_loop.phase_margin(FREQUENCY[::-1], integrator_with_pole(1e5, 1e5))


def test_levels_follow_the_supply():
    print("levels: 0.25 V, 0.6 V and 0.25 V below the supply")
    assert [volts for *_, volts in detector_loop.levels("1.14")] == pytest.approx([0.6, 0.25, 0.89])
    assert [volts for *_, volts in detector_loop.levels(" 1.32\n")] == pytest.approx([0.6, 0.25, 1.07])
    tags = [tag for tag, *_ in detector_loop.levels("1.2")]
    assert len(set(tags)) == 3


@pytest.mark.parametrize("supply", [None, "", "  ", "1.2 V", "one", "nan", "inf", "-1.2", "12", "0.7"])
def test_missing_or_garbled_supply_fails(supply):
    print(f"levels: supply {supply!r} must fail")
    with pytest.raises(detector_loop.MeasurementError):
        detector_loop.levels(supply)


def test_worst_point_over_level_and_current():
    print("worst point: the smallest margin over level and current, in either order")
    points = [("0.6 V", "10 nA", 56.2), ("0.25 V", "10 nA", 30.8), ("0.89 V", "3 pA", 48.1)]
    assert detector_loop.worst_point(points) == ("0.25 V", "10 nA", 30.8)
    assert detector_loop.worst_point(points[::-1]) == ("0.25 V", "10 nA", 30.8)
    pair = [("0.25 V", "3 pA", 61.0), ("0.89 V", "3 pA", 47.5)]
    assert detector_loop.worst_point(pair) == ("0.89 V", "3 pA", 47.5)
    assert detector_loop.worst_point(pair[::-1]) == ("0.89 V", "3 pA", 47.5)


@pytest.mark.parametrize("points", [[], [("0.25 V", "3 pA", float("nan"))], [("0.25 V", "3 pA")],
                                    [("0.25 V", "3 pA", "48")]])
def test_worst_point_of_bad_points_fails(points):
    print(f"worst point: {points!r} must fail")
    with pytest.raises(detector_loop.MeasurementError):
        detector_loop.worst_point(points)


def test_missing_crossing_at_one_level_fails_the_figure(tmp_path):
    print("collect: a loop with no crossing at one level sets the worst to 0 deg")
    sweep = detector_loop.levels("1.32")
    for tag, *_ in sweep:
        for index in range(len(detector_loop.CURRENTS)):
            gain_t = integrator_with_pole(1e5, 1e5)
            if tag == "high" and index == 0:
                gain_t = 0.5 * integrator_with_pole(1e-3, 1e5)
            write_record(detector_loop.record_path(tmp_path, tag, index), integrator_with_pole(1e4, 1e6), gain_t)
    points = detector_loop.collect(tmp_path, sweep)
    assert len(points["t"]) == len(sweep) * len(detector_loop.CURRENTS)
    assert detector_loop.worst_point(points["t"]) == ("1.07 V", "3 pA", 0.0)
    assert detector_loop.worst_point(points["p"])[2] > 80


def test_missing_level_record_fails(tmp_path):
    print("collect: a level whose records are missing must fail")
    sweep = detector_loop.levels("1.2")
    for tag, *_ in sweep[:2]:
        for index in range(len(detector_loop.CURRENTS)):
            write_record(detector_loop.record_path(tmp_path, tag, index), integrator_with_pole(1e5, 1e5),
                         integrator_with_pole(1e5, 1e5))
    with pytest.raises(detector_loop.MeasurementError, match="missing"):
        detector_loop.collect(tmp_path, sweep)


def test_main_without_supply_exits(monkeypatch, tmp_path):
    print("main: no supply in the environment stops the bench before any run")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(SystemExit) as stop:
        detector_loop.main()
    assert stop.value.code not in (0, None)
