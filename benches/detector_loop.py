#!/usr/bin/env python3
"""Detector loop gain by double injection."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

# Rectifier current drawn at the hold with boost low, then boost without and with leak code 3
CURRENTS = [("3 pA", "3p", 0, 0), ("30 pA", "30p", 0, 0), ("0.3 nA", "0.3n", 0, 0),
            ("1 nA", "1n", 0, 0), ("3 nA", "3n", 0, 0), ("10 nA", "10n", 0, 0),
            ("boost", "0", 1, 0), ("boost and leak code 3", "0", 1, 1)]
SIDES = {"p": "peak", "t": "trough"}
# Input levels: the low end of the range, mid-supply and 0.25 V below the corner's supply
LOW_LEVEL = 0.25
MID_LEVEL = 0.6
HEADROOM = 0.25
SUPPLY_RANGE = (1.0, 1.5)
COLUMNS = ["frequency"] + [f"{part}_{name}_{side}" for side in SIDES
                           for name in ("output", "probe", "current") for part in ("re", "im")]


class MeasurementError(Exception):
    """A loop record that cannot be measured."""


def probe_copy(netlist, name):
    """Return the subcircuit NAME as NAME_probe with its rectifier gates on port gate_rect.

    The loop runs from the amplifier output through the rectifier to the drain it senses, all
    inside the cell, so the probe goes into a copy of the cell that signoff supplied.
    """
    match = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        sys.exit(f"detector_loop: subcircuit {name} not found in the netlist")
    ports, body = match.group(1).split(), match.group(2)
    lines, moved = [], 0
    for line in body.splitlines():
        fields = line.split()
        # transistor instance: x<name> d g s b model
        if len(fields) >= 6 and fields[0].lower().startswith("x") and fields[5].startswith("sg13_lv_") \
                and fields[2] == "gate":
            fields[2] = "gate_rect"
            line = " ".join(fields)
            moved += 1
        lines.append(line)
    if moved != 2:
        sys.exit(f"detector_loop: expected the two rectifier gates on node gate in {name}, found {moved}")
    print(f"detector_loop: {name} probed at its rectifier gate")
    return f".subckt {name}_probe {' '.join(ports)} gate gate_rect\n" + "\n".join(lines) + f"\n.ends {name}_probe\n"


def loop_gain(output, probe, current):
    """Return the loop gain from the two injections (Middlebrook).

    output and probe are the voltages on both sides of the injecting source in the voltage
    run, current is the current into the loop side of the probe in the current run.
    """
    voltage_ratio = -output / probe
    current_ratio = -(current - 1) / current
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, gain):
    """Return (crossing in Hz, phase margin in degrees) at the last fall of |gain| through 1.

    A loop whose gain never falls through 1 has no crossing and raises MeasurementError.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or len(frequency) < 2 or len(gain) != len(frequency):
        raise MeasurementError("loop record has fewer than two points or unequal columns")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise MeasurementError("loop record holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("loop record frequencies are not positive and rising")
    if np.any(gain == 0):
        raise MeasurementError("loop record holds a zero gain")
    level = np.log(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    falls = np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
    if len(falls) == 0:
        raise MeasurementError("no unity-gain crossing")
    k = falls[-1]
    fraction = level[k] / (level[k] - level[k + 1])
    crossing = math.exp(math.log(frequency[k]) + fraction * (math.log(frequency[k + 1]) - math.log(frequency[k])))
    return crossing, 180 + phase[k] + fraction * (phase[k + 1] - phase[k])


def read_record(path):
    """Return the columns of one wrdata record as a dict of arrays."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise MeasurementError(f"loop record {path} missing: {error}") from error
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 3:
        raise MeasurementError(f"loop record {path} is empty")
    names = rows[0]
    if len(names) != len(COLUMNS):
        raise MeasurementError(f"loop record {path} has {len(names)} columns, expected {len(COLUMNS)}")
    try:
        table = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise MeasurementError(f"loop record {path} holds a value that is not a number") from error
    if table.ndim != 2 or table.shape[1] != len(COLUMNS):
        raise MeasurementError(f"loop record {path} has rows of unequal length")
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


def measure(path):
    """Return {side: (crossing, margin)} for one record; a missing crossing gives (0, 0)."""
    record = read_record(path)
    result = {}
    for side in SIDES:
        parts = [record[f"re_{name}_{side}"] + 1j * record[f"im_{name}_{side}"]
                 for name in ("output", "probe", "current")]
        with np.errstate(divide="ignore", invalid="ignore"):
            gain = loop_gain(*parts)
        try:
            result[side] = phase_margin(record["frequency"], gain)
        except MeasurementError as error:
            if str(error) != "no unity-gain crossing":
                raise MeasurementError(f"{path}: {error}") from error
            result[side] = (0.0, 0.0)
    return result


def worst(margins):
    """Return the smallest margin of a list."""
    if not margins:
        raise MeasurementError("no margins to compare")
    return min(margins)


def levels(supply):
    """Return [(tag, name, volts)] of the input levels for the supply given as text.

    The supply comes from the environment, so a missing or unreadable value raises
    MeasurementError rather than leaving a level out.
    """
    if supply is None or not str(supply).strip():
        raise MeasurementError("no supply voltage given (SIGNOFF_VDD)")
    try:
        vdd = float(supply)
    except ValueError as error:
        raise MeasurementError(f"supply voltage {supply!r} is not a number") from error
    if not (math.isfinite(vdd) and SUPPLY_RANGE[0] <= vdd <= SUPPLY_RANGE[1]):
        raise MeasurementError(f"supply voltage {supply!r} lies outside {SUPPLY_RANGE[0]} to {SUPPLY_RANGE[1]} V")
    high = round(vdd - HEADROOM, 6)
    return [("mid", f"{MID_LEVEL:g} V", MID_LEVEL), ("low", f"{LOW_LEVEL:g} V", LOW_LEVEL),
            ("high", f"{high:g} V", high)]


def worst_point(points):
    """Return the (level, current, margin) of a list of them with the smallest margin."""
    if not points:
        raise MeasurementError("no margins to compare")
    for point in points:
        if len(point) != 3 or not isinstance(point[2], (int, float)) or not math.isfinite(point[2]):
            raise MeasurementError(f"margin point {point!r} is not (level, current, margin)")
    lowest = worst([point[2] for point in points])
    return next(point for point in points if point[2] == lowest)


def record_path(folder, tag, index):
    return folder / f"loop_{tag}_{index}.txt"


def deck(header, netlist, folder, tag="mid", level=MID_LEVEL):
    text = [f"detector loop gain at {level:.6g} V input\n.include {header}\n.include {netlist}",
            probe_copy(Path(netlist).read_text(), "peak_detector"),
            probe_copy(Path(netlist).read_text(), "trough_detector"),
            """
* supplies and bias currents
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ib_peak ib_p 0 100n
ileak_peak vdda ileak_p 3n
iboost_peak vdda iboost_p 10n
ib_trough ib_t 0 100n
ileak_trough ileak_t 0 3n
iboost_trough iboost_t 0 10n
""",
            f"* input level, digital controls through 10k\nvin in_src 0 dc {level:.6g}",
            """rin in_src in 10k
vboost boost_src 0 0
rboost boost_src boost 10k
vleak0 leak0_src 0 0
rleak0 leak0_src leak0 10k
vleak1 leak1_src 0 0
rleak1 leak1_src leak1 10k
rfreeze freeze 0 10k

xpeak in peak boost freeze leak0 leak1 ib_p ileak_p iboost_p vdda 0 gate_p gate_rect_p peak_detector_probe
xtrough in trough boost freeze leak0 leak1 ib_t ileak_t iboost_t vdda 0 gate_t gate_rect_t trough_detector_probe
chold_peak peak 0 100f
chold_trough trough 0 100f

* probes: 0 V from the amplifier output to the rectifier gates, current injected at the output
vinj_p gate_rect_p gate_p dc 0 ac 0
iinj_p 0 gate_p dc 0 ac 0
vinj_t gate_rect_t gate_t dc 0 ac 0
iinj_t 0 gate_t dc 0 ac 0

* rectifier current drawn at the hold, which is the rectifier drain at dc
iset_peak peak 0 dc 3p
iset_trough vdda trough dc 3p

* 1G from the input holds each dc point in the tracking state; it carries a few pA at most
rdc_peak in peak 1G
rdc_trough in trough 1G

* a 10 Tohm shunt on every node lets the dc solution converge; it adds under 0.1 pA
.option rshunt=1e13

* the hold carries pA, so junctions get 0.01 pS of gmin instead of the default 1 pS
.option gmin=1e-14

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
op
let vddd_value = v(vddd)
set high = $&vddd_value
"""]
    plot = 0
    boost_now, leak_now = 0, 0
    for index, (name, current, boost, leak) in enumerate(CURRENTS):
        text.append(f"\n* {name}")
        if boost != boost_now:
            text.append(f"alter vboost dc = {'$high' if boost else '0'}")
            boost_now = boost
        if leak != leak_now:
            code = "$high" if leak else "0"
            text.append(f"alter vleak0 dc = {code}\nalter vleak1 dc = {code}")
            leak_now = leak
        text.append(f"alter iset_peak dc = {current}\nalter iset_trough dc = {current}")
        # voltage injection, then current injection
        text.append("alter vinj_p acmag = 1\nalter vinj_t acmag = 1\nalter iinj_p acmag = 0\nalter iinj_t acmag = 0")
        text.append("ac dec 40 1 1e9")
        plot += 1
        voltage = f"ac{plot}"
        text.append("alter vinj_p acmag = 0\nalter vinj_t acmag = 0\nalter iinj_p acmag = 1\nalter iinj_t acmag = 1")
        text.append("ac dec 40 1 1e9")
        plot += 1
        vectors = []
        for side in SIDES:
            text.append(f"let output_{side} = {voltage}.v(gate_{side})\n"
                        f"let probe_{side} = {voltage}.v(gate_rect_{side})\n"
                        f"let current_{side} = -i(vinj_{side})")
            vectors += [f"output_{side}", f"probe_{side}", f"current_{side}"]
        text.append(f"wrdata {record_path(folder, tag, index)} {' '.join(vectors)}")
    text.append(".endc\n.end\n")
    return "\n".join(text)


def simulate(header, netlist, folder, tag, level):
    """Write and run the deck of one input level; exit on a failed simulation."""
    path = folder / f"detector_loop_{tag}.sp"
    for index in range(len(CURRENTS)):
        record_path(folder, tag, index).unlink(missing_ok=True)
    path.write_text(deck(header, netlist, folder, tag, level))
    print(f"detector_loop: running {path}")
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = folder / f"detector_loop_{tag}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted", run.stdout + run.stderr, re.M):
        sys.exit(f"detector_loop: simulation at {level:g} V failed, see {log}")


def collect(folder, sweep):
    """Return {side: [(level, current, margin)]} from the records of every level and current.

    A record that is missing or cannot be read raises MeasurementError; a loop without a
    unity-gain crossing is scored as 0 deg.
    """
    points = {side: [] for side in SIDES}
    for tag, level, _ in sweep:
        for index, (current, *_) in enumerate(CURRENTS):
            result = measure(record_path(folder, tag, index))
            for side, (crossing, margin) in result.items():
                if crossing == 0:
                    print(f"note: no unity-gain crossing on the {SIDES[side]} loop at {level} and {current}, "
                          "scored as 0 deg")
                print(f"detector_loop: {SIDES[side]} at {level}, {current}: crossing {crossing:.4g} Hz, "
                      f"margin {margin:.4g} deg")
                points[side].append((level, current, margin))
    return points


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        sweep = levels(os.environ.get("SIGNOFF_VDD"))
    except MeasurementError as error:
        sys.exit(f"detector_loop: {error}")

    # Run each level from its own operating point
    for tag, _, volts in sweep:
        simulate(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder, tag, volts)

    # Score the worst point of each loop over level and current
    try:
        points = collect(folder, sweep)
        worst_of = {side: worst_point(points[side]) for side in SIDES}
    except MeasurementError as error:
        sys.exit(f"detector_loop: {error}")
    for side, (level, current, margin) in worst_of.items():
        print(f"detector_loop: worst {SIDES[side]} point at {level}, {current}: {margin:.4g} deg")
    print(f"peak_pm_deg = {worst_of['p'][2]:.4g}")
    print(f"trough_pm_deg = {worst_of['t'][2]:.4g}")


if __name__ == "__main__":
    main()
