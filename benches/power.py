#!/usr/bin/env python3
"""Channel power in spike mode."""
import os
import re
import subprocess
import sys
from pathlib import Path
from time import monotonic

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ROOT / "benches" / "channel_harness.sp"
START, STOP = 0.1e-3, 3e-3
CROSS_EDGE = 2e-9
CLOCK_PERIOD = 30.518e-6
CHANNEL_COLUMNS = ["time", "v(cross)", "v(valid)", "v(vdda)", "i(vdda)", "v(vddd)"]
LOGIC_COLUMNS = ["time", "v(cross)", "v(valid)", "v(vddd)", "i(vddd)"]
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small"
                     r"|Unable to open input file|no such command|is not a valid .* line|^Undefined parameter", re.M)


class MeasurementError(Exception):
    """A record that cannot be measured."""


def read_record(path, columns):
    """Return the columns of one wrdata record as a dict of arrays, checked by name."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise MeasurementError(f"record {path} missing: {error}") from error
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 3:
        raise MeasurementError(f"record {path} is empty")
    if [name.lower() for name in rows[0]] != columns:
        raise MeasurementError(f"record {path} has columns {' '.join(rows[0])}, expected {' '.join(columns)}")
    if any(len(row) != len(columns) for row in rows[1:]):
        raise MeasurementError(f"record {path} has rows of unequal length")
    try:
        table = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise MeasurementError(f"record {path} holds a value that is not a number") from error
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"record {path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasurementError(f"record {path} has times that fall")
    return {name: table[:, index] for index, name in enumerate(columns)}


def crossings(time, signal, level):
    """Return [(time, +1 rising or -1 falling)] where signal passes level, in order."""
    above = np.asarray(signal) >= level
    result = []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (level - signal[k]) / (signal[k + 1] - signal[k])
        result.append((float(time[k] + fraction * (time[k + 1] - time[k])), 1 if above[k + 1] else -1))
    return result


def edges_in(time, signal, level, start, stop):
    """Return (level high at start, [(time, direction)] between start and stop)."""
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    high = bool(np.interp(start, time, signal) >= level)
    return high, [(at, direction) for at, direction in crossings(time, signal, level) if start <= at <= stop]


def first_rise(time, signal, level, name):
    """Return the time of the first rising edge of signal through level; fail without one."""
    rises = [at for at, direction in crossings(time, signal, level) if direction > 0]
    if not rises:
        raise MeasurementError(f"{name} never rises")
    return rises[0]


def count_rises(time, signal, level):
    return sum(direction > 0 for _, direction in crossings(time, signal, level))


def average(time, values, start, stop):
    """Return the time average of values from start to stop, linear between points."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if not start < stop:
        raise MeasurementError(f"empty window {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2 / (stop - start))


def supply_power(record, supply, start, stop):
    """Return (power in W, current in A) that the source named supply delivers over the window."""
    current = -record[f"i({supply})"]
    power = average(record["time"], current * record[f"v({supply})"], start, stop)
    if power <= 0:
        raise MeasurementError(f"{supply} delivers {power:.4g} W on average, which is not a load")
    return power, average(record["time"], current, start, stop)


def cross_source(high, edges, level, edge):
    """Return a pwl source text that repeats the edges, each ramp of length edge centred on its time."""
    if any(second[0] - first[0] <= edge for first, second in zip(edges, edges[1:])):
        raise MeasurementError(f"two edges of cross lie within {edge:g} s of each other")
    if edges and edges[0][0] <= edge:
        raise MeasurementError("cross has an edge at the start of the run")
    state = high
    points = [f"0 {level if state else 0}"]
    for at, direction in edges:
        if (direction > 0) == state:
            raise MeasurementError(f"cross has two {'rising' if state else 'falling'} edges in a row at {at:g} s")
        points.append(f"{at - edge / 2:.12g} {level if state else 0}")
        state = not state
        points.append(f"{at + edge / 2:.12g} {level if state else 0}")
    return "pwl(" + " ".join(points) + ")"


def harness(folder):
    """Return the harness text with its includes made absolute and its Verilog linked into folder.

    ngspice lowers the case of a path in sim_args, so each compiled file is linked beside the
    deck and named relative to it.
    """
    text = HARNESS.read_text()

    def include(match):
        path = Path(match[2])
        return f"{match[1]}{path if path.is_absolute() else ROOT / path}"

    def link(match):
        target = ROOT / match[2]
        if not target.exists():
            sys.exit(f"power: {target} not found; run make logic")
        place = folder / target.name.lower()
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f'{match[1]}./{place.name}"'

    text = re.sub(r"(?im)^(\.include\s+)(\S+)", include, text)
    text, linked = re.subn(r'(sim_args\s*=\s*\[\s*")(?:\$ROOT|\$\{ROOT\})/([^"]+)"', link, text)
    if linked == 0:
        sys.exit(f"power: no sim_args on $ROOT in {HARNESS}")
    return text


def channel_deck(header, netlist, folder, record):
    return f"""power, channel with one 800 uV spike
.include {header}
.include {netlist}
{harness(folder)}
* one event: capture, valid and reset all fall inside the average
bsrc src 0 v = spike(time - 0.5m, 800u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(amp_out) v(cross) v(valid) v(vdda) i(vdda) v(vddd)

* threshold 4 mV below the settled amp_out
stop when time = 1u
tran 5u {STOP:g}
let rest_v = v(amp_out)[length(v(amp_out)) - 1]
let thr = rest_v - 4m
alter vset dc = $&thr
resume
print rest_v

wrdata {record} {' '.join(CHANNEL_COLUMNS[1:])}
.endc
.end
"""


def logic_deck(header, netlist, record, cross):
    return f"""power, sequencer cells alone
.include {header}
.include {netlist}

vddd vddd 0 {{vddd}}

* inputs through 1k
* The clock is a pulse source with 100 ps edges: ngspice puts a breakpoint at
* each corner, so no step takes a cell's switching in one solve.
vclk clk_src 0 pulse(0 {{vddd}} 10u 100p 100p 15.2589u {CLOCK_PERIOD:g})
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 50u 0 50.0001u {{vddd}})
rrst rst_src rst_n 1k
vmode mode_src 0 {{vddd}}
rmode mode_src mode 1k
vcross cross_src 0 {cross}
rcross cross_src cross 1k

xseq clk rst_n cross mode boost freeze valid vddd 0 sequencer

* output loads
cboost boost 0 20f
cfreeze freeze 0 20f
cvalid valid 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(cross) v(valid) v(vddd) i(vddd)
tran 5u {STOP:g}
wrdata {record} {' '.join(LOGIC_COLUMNS[1:])}
.endc
.end
"""


def run(folder, name, text):
    """Write and run one deck and print its run time. A failed run exits."""
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    print(f"power: running {deck}", flush=True)
    began = monotonic()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    seconds = monotonic() - began
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or FAILURE.search(done.stdout + done.stderr):
        found = FAILURE.search(done.stdout + done.stderr)
        cause = found.group(0).strip() if found else f"exit code {done.returncode}"
        sys.exit(f"power: {name} failed ({cause}), see {log}")
    print(f"power: {name} ran in {seconds:.0f} s", flush=True)


def measure_channel(path):
    """Return (analog power, analog current, event time, high at start, cross edges)."""
    record = read_record(path, CHANNEL_COLUMNS)
    time, half = record["time"], float(np.median(record["v(vddd)"])) / 2
    event = first_rise(time, record["v(valid)"], half, "valid of the co-simulated channel")
    events = count_rises(time, record["v(valid)"], half)
    if events != 1:
        raise MeasurementError(f"valid of the co-simulated channel rose {events} times, expected one event")
    power, current = supply_power(record, "vdda", START, STOP)
    high, edges = edges_in(time, record["v(cross)"], half, START, STOP)
    if not edges:
        raise MeasurementError("cross never switches in the co-simulated channel")
    return power, current, event, high, edges


def measure_logic(path, event, edges):
    """Return (logic power, logic current, event time) and fail on a wrong input or state."""
    record = read_record(path, LOGIC_COLUMNS)
    time, half = record["time"], float(np.median(record["v(vddd)"])) / 2

    # Check the driven cross
    _, driven = edges_in(time, record["v(cross)"], half, START, STOP)
    if [direction for _, direction in driven] != [direction for _, direction in edges] \
            or any(abs(at - wanted) > CROSS_EDGE for (at, _), (wanted, _) in zip(driven, edges)):
        raise MeasurementError("cross of the sequencer cells does not switch at the co-simulated edges")

    # Check the event against the co-simulated one
    found = first_rise(time, record["v(valid)"], half, "valid of the sequencer cells")
    events = count_rises(time, record["v(valid)"], half)
    if events != 1:
        raise MeasurementError(f"valid of the sequencer cells rose {events} times, expected one event")
    if abs(found - event) > CLOCK_PERIOD / 2:
        raise MeasurementError(f"valid of the sequencer cells rose at {found * 1e3:.4f} ms, "
                               f"not at the clock edge of the co-simulated one ({event * 1e3:.4f} ms)")
    power, current = supply_power(record, "vddd", START, STOP)
    return power, current, found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    channel_record, logic_record = folder / "channel.txt", folder / "logic.txt"

    # Clear old records
    for path in (channel_record, logic_record):
        path.unlink(missing_ok=True)

    # Run the co-simulated channel
    run(folder, "channel", channel_deck(header, netlist, folder, channel_record.name))
    try:
        analog, analog_current, event, high, edges = measure_channel(channel_record)
    except MeasurementError as error:
        sys.exit(f"power: {error}")
    print(f"power: co-simulated valid at {event * 1e3:.4f} ms", flush=True)
    print(f"power: cross {'high' if high else 'low'} at {START * 1e3:g} ms", flush=True)
    for at, direction in edges:
        print(f"power: cross {'rises' if direction > 0 else 'falls'} at {at * 1e3:.6f} ms", flush=True)

    # Run the sequencer cells on the same edges of cross
    try:
        cross = cross_source(high, edges, "{vddd}", CROSS_EDGE)
    except MeasurementError as error:
        sys.exit(f"power: {error}")
    run(folder, "logic", logic_deck(header, netlist, logic_record.name, cross))
    try:
        logic, logic_current, logic_event = measure_logic(logic_record, event, edges)
    except MeasurementError as error:
        sys.exit(f"power: {error}")
    print(f"power: sequencer cells valid at {logic_event * 1e3:.4f} ms", flush=True)

    # Print the figures
    print(f"power_uw = {(analog + logic) * 1e6:.6g}")
    print(f"analog_uw = {analog * 1e6:.6g}")
    print(f"logic_uw = {logic * 1e6:.6g}")
    print(f"analog_ua = {analog_current * 1e6:.6g}")
    print(f"logic_ua = {logic_current * 1e6:.6g}")
    print(f"event_ms = {event * 1e3:.6g}")


if __name__ == "__main__":
    main()
