#!/usr/bin/env python3
"""Sequencer place and route with sign-off timing."""
import argparse
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
RESULTS = Path("results/ihp-sg13g2/sequencer/base")
LOGS = Path("logs/ihp-sg13g2/sequencer/base")
CORNERS = ("slow", "fast")
# Leave the rest of the shared machine free
MAX_CORES = 4
FLOW_MINUTES = 15
SCRIPT_MINUTES = 5
# OpenSTA reports a slack of 1e30 s where no path is timed
NO_PATH = 1e20

DESIGN_TCL = """\
# Read the final design
read_db $::env(FLOW_ODB)
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]

# Count the instances
set instances 0
set logic 0
foreach inst [$block getInsts] {
  incr instances
  if {![regexp {^(CORE_SPACER|CORE_WELLTAP|ENDCAP)} [[$inst getMaster] getType]]} { incr logic }
}
puts "figure instances $instances"
puts "figure instances_without_fill $logic"

# Measure core and die
foreach {name rect} [list core [$block getCoreArea] die [$block getDieArea]] {
  puts "figure ${name}_area_um2 [expr {double([$rect dx]) * [$rect dy] / $micron / $micron}]"
}

# Check antennas on the final routing
check_antennas
puts "script done"
"""

TIMING_TCL = """\
# Read the routed design at one corner
foreach file $::env(FLOW_LIBERTY) { read_liberty $file }
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# Derate early and late paths by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# List driver pins that have no net, which the SPEF cannot annotate
foreach inst [[ord::get_db_block] getInsts] {
  foreach term [$inst getITerms] {
    if {[$term isOutputSignal] && [$term getNet] eq "NULL"} {
      puts "floating [$inst getName]/[[$term getMTerm] getName]"
    }
  }
}
report_parasitic_annotation -report_unannotated

# Check the constraints and take the worst slacks
puts "figure check_setup [check_setup -verbose]"
puts "figure setup_slack [sta::worst_slack_cmd max]"
puts "figure hold_slack [sta::worst_slack_cmd min]"
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3
puts "script done"
"""


class FlowError(Exception):
    """A flow run or report that gives no figure."""


def finite(name, value):
    """Return value as a float, or fail if it is not a finite number."""
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise FlowError(f"{name} is not a number: {value!r}") from error
    if not math.isfinite(number):
        raise FlowError(f"{name} is not finite: {value!r}")
    return number


def whole(name, value):
    """Return value as a count, or fail if it is not a whole number."""
    if not re.fullmatch(r"\d+", str(value)):
        raise FlowError(f"{name} is not a count: {value!r}")
    return int(value)


def library_files(text, corner):
    """Return the Liberty files of a corner from the flow's print-<CORNER>_LIB_FILES output."""
    key = f"{corner.upper()}_LIB_FILES"
    match = re.search(rf"^{key}:(.*)$", text, re.M)
    if not match or not match.group(1).split():
        raise FlowError(f"the flow names no {key}")
    return match.group(1).split()


def route_drc(text):
    """Return the violation count of the detailed router's last finished run from its log."""
    end = text.rfind("[INFO DRT-0198] Complete detail routing.")
    if end < 0:
        raise FlowError("the detailed-route log shows no finished run")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", text[:end], re.M)
    if not counts:
        raise FlowError("the detailed-route log holds no violation count")
    return whole("detailed-route violations", counts[-1])


def antenna_violations(text):
    """Return the nets that check_antennas finds in violation."""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\S+) net violations\.", text)
    if len(counts) != 1:
        raise FlowError(f"expected one antenna net count, found {len(counts)}")
    return whole("antenna violations", counts[0])


def run_problems(text):
    """Return the warning and error lines of an OpenROAD run."""
    return [line for line in text.splitlines()
            if re.match(r"\s*(\[(WARNING|ERROR)\b|Warning:|Error:)", line)]


def figures(text):
    """Return the 'figure NAME VALUE' lines of an OpenROAD run as a dict of finite numbers."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "figure":
            continue
        if len(fields) != 3:
            raise FlowError(f"unparsable figure line: {line!r}")
        if fields[1] in found:
            raise FlowError(f"figure {fields[1]} given twice")
        found[fields[1]] = finite(fields[1], fields[2])
    if "script done" not in text:
        raise FlowError("the OpenROAD script stopped before its end")
    return found


def unannotated(text):
    """Return the driver pins that the parasitics leave out, other than those without a net."""
    floating = set(re.findall(r"^floating (\S+)$", text, re.M))
    listed = re.search(r"^Found (\d+) unannotated drivers\.\n((?:\s+\S+\n)*)", text, re.M)
    partial = re.search(r"^Found (\d+) partially unannotated drivers\.", text, re.M)
    if not listed or not partial:
        raise FlowError("no parasitic annotation report")
    drivers = listed.group(2).split()
    if len(drivers) != int(listed.group(1)):
        raise FlowError(f"annotation report counts {listed.group(1)} drivers and lists {len(drivers)}")
    missing = [pin for pin in drivers if pin not in floating]
    if int(partial.group(1)):
        missing.append(f"{partial.group(1)} partially annotated")
    return missing


def slack_ns(found, kind):
    """Return a timing run's worst setup or hold slack in ns; no timed path fails."""
    if kind not in found:
        raise FlowError(f"no {kind} figure")
    seconds = found[kind]
    if abs(seconds) >= NO_PATH:
        raise FlowError(f"no path is timed for {kind}")
    return seconds * 1e9


def rounded_down(value, digits=4):
    """Return value rounded towards minus infinity, so that a slack never rounds up to zero."""
    scale = 10 ** digits
    return math.floor(value * scale) / scale


def worst(by_corner):
    """Return the lowest slack of {corner: slack} and its corner."""
    if not by_corner:
        raise FlowError("no corner timed")
    corner = min(by_corner, key=by_corner.get)
    return by_corner[corner], corner


def run_flow(command, log, minutes):
    """Run the flow, print each stage as it starts, and return the run time in seconds."""
    start = time.monotonic()
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, start_new_session=True)
    seen = 0
    while True:
        try:
            process.wait(timeout=2)
            finished = True
        except subprocess.TimeoutExpired:
            finished = False
        lines = log.read_text(errors="replace").splitlines()
        for line in lines[seen:]:
            match = re.match(r"Running \S+, stage (\S+)", line)
            if match:
                print(f"flow: stage {match.group(1)}", flush=True)
        seen = len(lines)
        if finished:
            break
        if time.monotonic() - start > minutes * 60:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise FlowError(f"the flow ran past {minutes} minutes, see {log}")
    if process.returncode:
        tail = "\n".join(lines[-15:])
        raise FlowError(f"the flow failed with status {process.returncode}, see {log}\n{tail}")
    return time.monotonic() - start


def openroad(script, log, environment):
    """Run OpenROAD on one script and return its output; errors and warnings fail."""
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(script)]
    try:
        result = subprocess.run(command, env={**os.environ, **environment}, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=SCRIPT_MINUTES * 60)
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"{script.name} ran past {SCRIPT_MINUTES} minutes") from error
    log.write_text(result.stdout)
    if result.returncode:
        raise FlowError(f"{script.name} failed with status {result.returncode}, see {log}")
    problems = run_problems(result.stdout)
    if problems:
        raise FlowError(f"{log} has warnings or errors:\n" + "\n".join(problems))
    return result.stdout


def read(path):
    """Return the text of a flow output; a missing one fails."""
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"{path} missing: {error}") from error


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    default = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    parser.add_argument("--work", type=Path, default=default, help="work folder of the flow")
    work = parser.parse_args().work.resolve()

    # Find the tools
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name OpenROAD-flow-scripts")
    for tool in ("make", "openroad", "yosys"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} not found")
    cores = min(MAX_CORES, len(os.sched_getaffinity(0)))
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={cores}"]

    # Run the flow from a clean folder
    work.mkdir(parents=True, exist_ok=True)
    print(f"flow: cleaning {work}", flush=True)
    cleaned = subprocess.run(make + ["clean_all"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if cleaned.returncode:
        raise FlowError(f"make clean_all failed:\n{cleaned.stdout[-2000:]}")
    print(f"flow: running on {cores} cores, log {work / 'flow.log'}", flush=True)
    seconds = run_flow(make, work / "flow.log", FLOW_MINUTES)
    print(f"flow: finished in {seconds:.0f} s", flush=True)

    results = work / RESULTS
    for name in ("6_final.odb", "6_final.spef", "6_final.v"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {results / name}")
    drc = route_drc(read(work / LOGS / "5_2_route.log"))

    # Check the final design
    timing = work / "timing"
    timing.mkdir(exist_ok=True)
    (timing / "design.tcl").write_text(DESIGN_TCL)
    (timing / "timing.tcl").write_text(TIMING_TCL)
    odb = str(results / "6_final.odb")
    print("flow: counting cells and antenna violations", flush=True)
    text = openroad(timing / "design.tcl", timing / "design.log", {"FLOW_ODB": odb})
    design = figures(text)
    antennas = antenna_violations(text)

    # Time each corner
    printed = subprocess.run(make + [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS],
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if printed.returncode:
        raise FlowError(f"the flow's Liberty files cannot be listed:\n{printed.stdout[-2000:]}")
    setup, hold = {}, {}
    for corner in CORNERS:
        print(f"flow: timing the {corner} corner", flush=True)
        environment = {"FLOW_LIBERTY": " ".join(library_files(printed.stdout, corner)), "FLOW_ODB": odb,
                       "FLOW_SDC": str(SDC), "FLOW_SPEF": str(results / "6_final.spef")}
        text = openroad(timing / "timing.tcl", timing / f"{corner}.log", environment)
        missing = unannotated(text)
        if missing:
            raise FlowError(f"parasitics miss {len(missing)} drivers at {corner}: {' '.join(missing[:10])}")
        found = figures(text)
        if found.get("check_setup") != 1:
            raise FlowError(f"check_setup fails at {corner}, see {timing / f'{corner}.log'}")
        setup[corner] = slack_ns(found, "setup_slack")
        hold[corner] = slack_ns(found, "hold_slack")
        print(f"flow: {corner} setup slack {setup[corner]:.4f} ns, hold slack {hold[corner]:.4f} ns", flush=True)

    # Report
    setup_worst, setup_corner = worst(setup)
    hold_worst, hold_corner = worst(hold)
    print(f"flow: worst setup at {setup_corner}, worst hold at {hold_corner}", flush=True)
    print(f"setup_slack_ns = {rounded_down(setup_worst):.4f}")
    print(f"hold_slack_ns = {rounded_down(hold_worst):.4f}")
    print(f"route_violations = {drc + antennas}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {rounded_down(setup[corner]):.4f}")
        print(f"hold_slack_{corner}_ns = {rounded_down(hold[corner]):.4f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antennas}")
    for name in ("instances", "instances_without_fill", "core_area_um2", "die_area_um2"):
        if name not in design:
            raise FlowError(f"no {name} figure")
        print(f"{name} = {design[name]:.6g}")
    print(f"flow_seconds = {seconds:.0f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
