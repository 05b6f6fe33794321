#!/usr/bin/env python3
"""Sequencer logic simulation in Icarus."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb" / "sequencer_tb.sv"
RESET_TEST = ROOT / "tb" / "sequencer_reset_tb.sv"
RTL = ROOT / "rtl" / "sequencer.sv"
FLOW_NETLIST = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "sequencer" / "base" / "6_final.v"
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")

CASES = 18
CHECKS = 269
RESET_SAMPLES = 195
PHASES = 8

BENCH_SUMMARY = re.compile(r"summary: failures = (\d+), checks = (\d+), cases = (\d+) of (\d+)")
RESET_SUMMARY = re.compile(r"summary: reset_unknowns = (\d+), samples = (\d+)")
WINDOW = re.compile(r"window phase (\d+): (?:crossing [0-9.]+ us before the edge, window ([0-9.]+) ms|no window)")


class LogError(Exception):
    """A simulation log that cannot be read as a complete run."""


def summary_numbers(text, pattern, name):
    """Return the numbers of the one summary line of a log; a missing, repeated or garbled one fails."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith("summary:")]
    if not lines:
        raise LogError(f"{name}: no summary line, the simulation stopped early")
    if len(lines) > 1:
        raise LogError(f"{name}: {len(lines)} summary lines, expected one")
    match = pattern.fullmatch(lines[0])
    if not match:
        raise LogError(f"{name}: garbled summary line '{lines[0]}'")
    return [int(value) for value in match.groups()]


def window_ends(text, name):
    """Return the window end in ms at each phase, None where the bench had no window."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("window phase"):
            continue
        match = WINDOW.fullmatch(line.strip())
        if not match:
            raise LogError(f"{name}: garbled window line '{line.strip()}'")
        phase = int(match[1])
        if phase in found or phase >= PHASES:
            raise LogError(f"{name}: window phase {phase} repeated or out of range")
        found[phase] = float(match[2]) if match[2] else None
    if sorted(found) != list(range(PHASES)):
        raise LogError(f"{name}: window ends at {len(found)} phases, expected {PHASES}")
    return [found[phase] for phase in range(PHASES)]


def parse_bench(text, name):
    """Return failures, checks and window ends of a bench log; an incomplete run fails."""
    failures, checks, cases, planned = summary_numbers(text, BENCH_SUMMARY, name)
    if planned != CASES or cases != CASES:
        raise LogError(f"{name}: ran {cases} of {planned} cases, expected all {CASES}")
    if checks < CHECKS:
        raise LogError(f"{name}: made {checks} checks, short of {CHECKS}")
    if checks > CHECKS:
        raise LogError(f"{name}: made {checks} checks, more than the {CHECKS} that this script expects")
    return {"failures": failures, "checks": checks, "windows": window_ends(text, name)}


def parse_reset(text, name):
    """Return the unknown outputs and samples of a reset test log; a short one fails."""
    unknowns, samples = summary_numbers(text, RESET_SUMMARY, name)
    if samples != RESET_SAMPLES:
        raise LogError(f"{name}: took {samples} samples, expected {RESET_SAMPLES}")
    return {"reset_unknowns": unknowns, "reset_samples": samples}


def check_compile(text, name):
    """Fail a compile whose cell models would simulate with undriven timing-check nets."""
    undriven = [line for line in text.splitlines() if "will not be driven" in line]
    if undriven:
        raise LogError(f"{name}: this Icarus leaves the cell models' delayed timing-check nets undriven, "
                       f"so every flop stays unknown (Icarus 13 drives them): {undriven[0].strip()}")


def worse(first, second):
    """Return the worse figures of two runs."""
    return {name: max(first[name], second[name]) for name in ("failures", "reset_unknowns")}


def worse_windows(first, second):
    """Return at each phase the window end farther from 2.0 ms, None where either run had none."""
    return [None if a is None or b is None else max(a, b, key=lambda end: abs(end - 2.0))
            for a, b in zip(first, second)]


def fail(message):
    sys.exit(f"logic_sim: {message}")


def wrap_netlist(netlist, folder):
    """Copy the netlist into folder inside Verilog-2005 keywords, since OpenROAD writes cross unescaped."""
    try:
        text = netlist.read_text()
    except OSError as error:
        fail(f"netlist {netlist} not found ({error.strerror}); run the flow or give --netlist")
    if not re.search(r"^\s*module\s+sequencer\b", text, re.M):
        fail(f"netlist {netlist} holds no module sequencer")
    wrapped = folder / "gate_netlist.v"
    wrapped.write_text(f'`begin_keywords "1364-2005"\n{text}\n`end_keywords\n')
    return wrapped


def compile_top(folder, run, top, sources):
    """Compile one top module with Icarus and return the compiled file; a failed compile exits."""
    compiled, log = folder / f"{run}_{top}.vvp", folder / f"{run}_{top}_compile.log"
    compiled.unlink(missing_ok=True)
    print(f"logic_sim: {run}: compiling {top}", flush=True)
    done = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(compiled), *map(str, sources)],
                          cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not compiled.exists():
        errors = [line for line in (done.stdout + done.stderr).splitlines() if "error" in line.lower()]
        fail(f"{run}: compiling {top} failed ({errors[0] if errors else f'exit code {done.returncode}'}), see {log}")
    try:
        check_compile(done.stdout + done.stderr, f"{run} {top}")
    except LogError as error:
        fail(f"{error}, see {log}")
    return compiled


def simulate(folder, run, compiled):
    """Run one compiled top with vvp, echo its lines and return its output; a failed run exits."""
    log = folder / f"{compiled.stem}.log"
    print(f"logic_sim: {run}: simulating {compiled.name}", flush=True)
    lines = []
    with subprocess.Popen(["vvp", "-n", str(compiled)], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            lines.append(line)
            if not line.startswith("summary:"):
                print(f"logic_sim: {run}: {line.rstrip()}", flush=True)
    log.write_text("".join(lines))
    if process.returncode != 0:
        fail(f"{run}: {compiled.name} stopped with exit code {process.returncode}, see {log}")
    return "".join(lines)


def run_design(folder, run, design):
    """Compile and run the bench and the reset test on one design; return its figures."""
    bench = simulate(folder, run, compile_top(folder, run, "sequencer_tb", [BENCH, *design]))
    reset = simulate(folder, run, compile_top(folder, run, "sequencer_reset_tb", [RESET_TEST, *design]))
    try:
        figures = {**parse_bench(bench, f"{run} bench"), **parse_reset(reset, f"{run} reset test")}
    except LogError as error:
        fail(str(error))
    print(f"logic_sim: {run}: {figures['failures']} failures in {figures['checks']} checks, "
          f"{figures['reset_unknowns']} unknown of {figures['reset_samples']} reset samples", flush=True)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=FLOW_NETLIST, help="gate-level netlist of the sequencer")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_sim").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = args.netlist if args.netlist.is_absolute() else Path.cwd() / args.netlist
    models = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"

    # Check tools and sources
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found on PATH")
    for path in (BENCH, RESET_TEST, RTL, *(models / name for name in CELL_MODELS)):
        if not path.is_file():
            fail(f"{path} not found")
    version = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout.splitlines()
    print(f"logic_sim: {version[0] if version else 'iverilog printed no version'}", flush=True)

    # Check the netlist before the long runs
    gate_design = [wrap_netlist(netlist, folder), *(models / name for name in CELL_MODELS)]

    # Run on the RTL, then on the gate-level netlist
    rtl = run_design(folder, "rtl", [RTL])
    print(f"logic_sim: gate: netlist {netlist}", flush=True)
    gate = run_design(folder, "gate", gate_design)

    # Print the figures
    for name, value in worse(rtl, gate).items():
        print(f"{name} = {value}")
    for run, figures in (("rtl", rtl), ("gate", gate)):
        for name in ("failures", "checks", "reset_unknowns", "reset_samples"):
            print(f"{run}_{name} = {figures[name]}")
    for phase, end in enumerate(worse_windows(rtl["windows"], gate["windows"])):
        if end is None:
            print(f"logic_sim: no window end at phase {phase}")
        else:
            print(f"window_ms_phase{phase} = {end:.6f}")


if __name__ == "__main__":
    main()
