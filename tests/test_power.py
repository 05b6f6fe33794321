"""Power bench measurement"""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "power"
SPEC = importlib.util.spec_from_file_location("power", ROOT / "benches" / "power.py")
power = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(power)

SUPPLY = 1.2
EDGES = [(0.518e-3, 1), (0.799e-3, -1), (1.451e-3, 1)]
EVENT = 2.5125e-3


def uneven_time(stop=3e-3):
    """A time grid with steps from 10 ns to 5 us, as a transient gives."""
    steps = np.tile([1e-8, 1e-7, 5e-6, 2e-6, 3e-8], 2000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.concatenate((time[time < stop], [stop]))


def ramps(rises, falls, stop, edge=2e-9):
    """Corner points of a 0 to SUPPLY wave with ramps of length edge centred on each rise and fall."""
    points, levels = [0.0], [0.0]
    for at, high in sorted([(at, 1) for at in rises] + [(at, 0) for at in falls]):
        points += [at - edge / 2, at + edge / 2]
        levels += [SUPPLY * (1 - high), SUPPLY * high]
    return points + [stop], levels + [levels[-1]]


def trapezoid(time, rises, falls, edge=2e-9):
    """The wave of ramps() on time, with its corners added to the grid."""
    points, levels = ramps(rises, falls, time[-1], edge)
    grid = np.union1d(time, points)
    return grid, np.interp(grid, points, levels)


def channel_record(path, current=-7.02e-6, valid=(EVENT,), stop=3e-3):
    """Write a channel record with the cross edges of EDGES and a 30 us valid at each time in valid."""
    cross = ramps([at for at, direction in EDGES if direction > 0], [at for at, direction in EDGES if direction < 0], stop)
    level = ramps(list(valid), [at + 30.5e-6 for at in valid], stop)
    time = np.union1d(uneven_time(stop), cross[0] + level[0])
    columns = [time, np.interp(time, *cross), np.interp(time, *level), np.full_like(time, SUPPLY),
               np.full_like(time, current), np.full_like(time, SUPPLY)]
    np.savetxt(path, np.column_stack(columns), header=" ".join(power.CHANNEL_COLUMNS), comments="")
    return path


def logic_record(path, current=-37e-9, valid=(EVENT,), edges=EDGES):
    """Write a logic record with the cross edges given and a one-cycle valid at each time in valid."""
    cross = ramps([at for at, direction in edges if direction > 0], [at for at, direction in edges if direction < 0], 3e-3)
    level = ramps(list(valid), [at + 30.5e-6 for at in valid], 3e-3)
    time = np.union1d(uneven_time(), cross[0] + level[0])
    columns = [time, np.interp(time, *cross), np.interp(time, *level), np.full_like(time, SUPPLY),
               np.full_like(time, current)]
    np.savetxt(path, np.column_stack(columns), header=" ".join(power.LOGIC_COLUMNS), comments="")
    return path


def test_crossings_in_order_with_direction():
    print("crossings: rising and falling edges of a synthetic wave, in order")
    time, wave = trapezoid(uneven_time(), [0.518e-3, 1.451e-3], [0.799e-3])
    found = power.crossings(time, wave, SUPPLY / 2)
    assert [direction for _, direction in found] == [1, -1, 1]
    assert [at for at, _ in found] == pytest.approx([0.518e-3, 0.799e-3, 1.451e-3], abs=1e-12)
    inverted = power.crossings(time, SUPPLY - wave, SUPPLY / 2)
    assert [direction for _, direction in inverted] == [-1, 1, -1]


def test_crossing_interpolates_between_points():
    print("crossings: a level between two points falls between their times")
    found = power.crossings(np.array([0.0, 1e-6, 2e-6]), np.array([0.0, 0.3, 1.2]), 0.6)
    assert found == [(pytest.approx(1e-6 + 1e-6 / 3, rel=1e-9), 1)]


def test_edges_in_window_and_level_at_start():
    print("edges: only those inside the window, with the level at its start")
    time, wave = trapezoid(uneven_time(), [0.05e-3, 1.451e-3], [0.799e-3])
    high, edges = power.edges_in(time, wave, SUPPLY / 2, 0.1e-3, 3e-3)
    assert high
    assert [direction for _, direction in edges] == [-1, 1]
    high, edges = power.edges_in(time, wave, SUPPLY / 2, 0.9e-3, 3e-3)
    assert not high and len(edges) == 1
    with pytest.raises(power.MeasurementError, match="outside the record"):
        power.edges_in(time, wave, SUPPLY / 2, 0.1e-3, 4e-3)


def test_first_rise_skips_falls():
    print("first rise: a fall before it is not taken")
    time, wave = trapezoid(uneven_time(), [2.5e-3], [0.3e-3])
    wave = np.where(time < 0.3e-3, SUPPLY, wave)
    assert power.first_rise(time, wave, SUPPLY / 2, "valid") == pytest.approx(2.5e-3, abs=1e-12)
    with pytest.raises(power.MeasurementError, match="valid never rises"):
        power.first_rise(time, np.zeros_like(time), SUPPLY / 2, "valid")


def test_average_is_weighted_by_time():
    print("average: a ramp and a 25 % pulse on an uneven grid")
    time = uneven_time()
    assert power.average(time, time, 0.1e-3, 3e-3) == pytest.approx(1.55e-3, rel=1e-9)
    assert power.average(time, time, 0.1234567e-3, 0.2e-3) == pytest.approx((0.1234567e-3 + 0.2e-3) / 2, rel=1e-9)
    points, levels = ramps([1e-3], [1.75e-3], 3e-3, edge=1e-12)
    grid = np.union1d(np.union1d(time, points), np.linspace(1e-3, 1.75e-3, 20000))
    pulse = np.interp(grid, points, levels)
    assert power.average(grid, pulse, 0, 3e-3) == pytest.approx(SUPPLY / 4, rel=1e-6)


def test_average_window_must_lie_in_record():
    print("average: a window past the end or an empty one fails")
    time = uneven_time(2e-3)
    with pytest.raises(power.MeasurementError, match="outside the record"):
        power.average(time, time, 0.1e-3, 3e-3)
    with pytest.raises(power.MeasurementError, match="empty window"):
        power.average(time, time, 1e-3, 1e-3)


def test_supply_power_sign_and_scale():
    print("supply power: a source that delivers current is a load, the other sign fails")
    time = uneven_time()
    record = {"time": time, "v(vdda)": np.full_like(time, SUPPLY), "i(vdda)": np.full_like(time, -7e-6)}
    watts, amperes = power.supply_power(record, "vdda", 0.1e-3, 3e-3)
    assert watts == pytest.approx(8.4e-6, rel=1e-9)
    assert amperes == pytest.approx(7e-6, rel=1e-9)
    record["i(vdda)"] = -record["i(vdda)"]
    with pytest.raises(power.MeasurementError, match="not a load"):
        power.supply_power(record, "vdda", 0.1e-3, 3e-3)


def test_cross_source_repeats_edges():
    print("cross source: each ramp centred on its edge, starting at the level given")
    text = power.cross_source(False, EDGES, "{vddd}", 2e-9)
    values = text[4:-1].split()
    points = [(float(values[k]), values[k + 1]) for k in range(0, len(values), 2)]
    assert points[0] == (0.0, "0")
    assert [at for at, _ in points[1:]] == pytest.approx(
        [at + shift for at, _ in EDGES for shift in (-1e-9, 1e-9)], abs=1e-15)
    assert [level for _, level in points[1:]] == ["0", "{vddd}", "{vddd}", "0", "0", "{vddd}"]
    assert power.cross_source(True, EDGES[1:], "1.2", 2e-9).startswith("pwl(0 1.2 ")


def test_cross_source_rejects_bad_edges():
    print("cross source: edges out of turn or closer than a ramp fail")
    with pytest.raises(power.MeasurementError, match="two rising edges"):
        power.cross_source(True, EDGES, "1.2", 2e-9)
    with pytest.raises(power.MeasurementError, match="within"):
        power.cross_source(False, [(1e-3, 1), (1e-3 + 1e-9, -1)], "1.2", 2e-9)


def test_channel_record_measured(tmp_path):
    print("channel: power, event and cross edges of a synthetic record")
    watts, amperes, event, high, edges = power.measure_channel(channel_record(tmp_path / "channel.txt"))
    assert watts == pytest.approx(8.424e-6, rel=1e-9)
    assert amperes == pytest.approx(7.02e-6, rel=1e-9)
    assert event == pytest.approx(EVENT, abs=1e-12)
    assert not high
    assert edges == [(pytest.approx(at, abs=1e-12), direction) for at, direction in EDGES]


def test_channel_record_with_two_events_fails(tmp_path):
    print("channel: a second valid is a wrong state")
    with pytest.raises(power.MeasurementError, match="rose 2 times"):
        power.measure_channel(channel_record(tmp_path / "channel.txt", valid=(1.2e-3, EVENT)))


def test_stopped_run_fails(tmp_path):
    print("channel: a record that ends before the window fails")
    with pytest.raises(power.MeasurementError, match="outside the record"):
        power.measure_channel(channel_record(tmp_path / "channel.txt", stop=2.8e-3))


def test_logic_record_measured(tmp_path):
    print("logic: power of a synthetic record, with its valid at the co-simulated one")
    watts, amperes, event = power.measure_logic(logic_record(tmp_path / "logic.txt"), EVENT + 20e-9, EDGES)
    assert watts == pytest.approx(44.4e-9, rel=1e-9)
    assert amperes == pytest.approx(37e-9, rel=1e-9)
    assert event == pytest.approx(EVENT, abs=1e-12)


def test_logic_record_wrong_state_fails(tmp_path):
    print("logic: a missing, late or second valid fails")
    with pytest.raises(power.MeasurementError, match="never rises"):
        power.measure_logic(logic_record(tmp_path / "logic.txt", valid=()), EVENT, EDGES)
    with pytest.raises(power.MeasurementError, match="not at the clock edge"):
        power.measure_logic(logic_record(tmp_path / "logic.txt", valid=(EVENT + 30.518e-6,)), EVENT, EDGES)
    with pytest.raises(power.MeasurementError, match="rose 2 times"):
        power.measure_logic(logic_record(tmp_path / "logic.txt", valid=(EVENT, 2.8e-3)), EVENT, EDGES)


def test_logic_record_wrong_cross_fails(tmp_path):
    print("logic: a cross that misses an edge or switches late fails")
    with pytest.raises(power.MeasurementError, match="co-simulated edges"):
        power.measure_logic(logic_record(tmp_path / "logic.txt", edges=EDGES[:2]), EVENT, EDGES)
    late = [(at + 10e-9, direction) for at, direction in EDGES]
    with pytest.raises(power.MeasurementError, match="co-simulated edges"):
        power.measure_logic(logic_record(tmp_path / "logic.txt", edges=late), EVENT, EDGES)


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "garbled.txt", "short_row.txt", "swapped.txt",
                                  "not_finite.txt"])
def test_bad_record_fails(name):
    print(f"record: {name} must fail")
    with pytest.raises(power.MeasurementError):
        power.read_record(CASES / name, power.CHANNEL_COLUMNS)


def test_record_without_valid_fails():
    print("record: a run that crosses and raises no valid fails")
    with pytest.raises(power.MeasurementError, match="never rises"):
        power.measure_channel(CASES / "no_valid.txt")


def test_harness_links_verilog_and_includes(tmp_path, monkeypatch):
    print("harness: includes made absolute, compiled Verilog linked beside the deck")
    root, folder = tmp_path / "Project", tmp_path / "run"
    (root / "benches").mkdir(parents=True)
    (root / "build" / "logic").mkdir(parents=True)
    (root / "build" / "logic" / "Sequencer.vvp").write_text("compiled\n")
    folder.mkdir()
    (root / "benches" / "channel_harness.sp").write_text(
        "* harness\n.include circuits/lna.sp\n.include /kit/models.lib\nr1 a b 1k\n"
        '.model rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/Sequencer.vvp"] delay=10n\n')
    monkeypatch.setattr(power, "ROOT", root)
    monkeypatch.setattr(power, "HARNESS", root / "benches" / "channel_harness.sp")
    text = power.harness(folder)
    assert f".include {root}/circuits/lna.sp\n" in text
    assert ".include /kit/models.lib\n" in text
    assert 'sim_args=["./sequencer.vvp"]' in text
    assert "r1 a b 1k\n" in text
    assert (folder / "sequencer.vvp").read_text() == "compiled\n"

