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
