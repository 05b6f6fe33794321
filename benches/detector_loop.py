#!/usr/bin/env python3
"""Detector loop gain by double injection."""
import os
import re
import subprocess
import sys
from pathlib import Path

# Rectifier current drawn at the hold with boost low, then boost without and with leak code 3
CURRENTS = [("3 pA", "3p", 0, 0), ("30 pA", "30p", 0, 0), ("0.3 nA", "0.3n", 0, 0),
            ("1 nA", "1n", 0, 0), ("3 nA", "3n", 0, 0), ("10 nA", "10n", 0, 0),
            ("boost", "0", 1, 0), ("boost and leak code 3", "0", 1, 1)]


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


def deck(header, netlist):
    text = [f"detector loop gain\n.include {header}\n.include {netlist}",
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

* input at mid-supply, digital controls through 10k
vin in_src 0 dc 0.6
rin in_src in 10k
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

* 1G from the input holds each dc point in the tracking state; it carries under 1 pA
rdc_peak in peak 1G
rdc_trough in trough 1G

* a 10 Tohm shunt on every node lets the dc solution converge; it adds under 0.1 pA
.option rshunt=1e13

* the hold carries pA, so junctions get 0.01 pS of gmin instead of the default 1 pS
.option gmin=1e-14

.control
set num_threads=1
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
            level = "$high" if leak else "0"
            text.append(f"alter vleak0 dc = {level}\nalter vleak1 dc = {level}")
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
        for side in ("p", "t"):
            text.append(f"""let tv_{side} = -{voltage}.v(gate_{side})/{voltage}.v(gate_rect_{side})
let il_{side} = -i(vinj_{side})
let ti_{side} = -(il_{side} - 1)/il_{side}
let loop_{side} = (tv_{side}*ti_{side} - 1)/(tv_{side} + ti_{side} + 2)
let mag_{side} = abs(loop_{side})
let phase_{side} = 180/pi*cph(loop_{side})
let peak_gain_{side} = vecmax(mag_{side})
if peak_gain_{side} > 1
  meas ac fc_{side} when mag_{side}=1 fall=last
  meas ac pc_{side} find phase_{side} at=fc_{side}
  let pm_{side} = 180 + pc_{side}
else
  echo "note: no unity-gain crossing on side {side} at {name}, the loop is open there, scored as a failure at 0 deg"
  let fc_{side} = 0
  let pm_{side} = 0
end
set pm_{side}{index} = $&pm_{side}""")
        text.append("print fc_p pm_p fc_t pm_t")
    text.append("\n* worst current of each detector\nlet peak_pm_deg = $pm_p0\nlet trough_pm_deg = $pm_t0")
    for index in range(1, len(CURRENTS)):
        for side, figure in (("p", "peak_pm_deg"), ("t", "trough_pm_deg")):
            text.append(f"if $pm_{side}{index} < {figure}\n  let {figure} = $pm_{side}{index}\nend")
    text.append("print peak_pm_deg\nprint trough_pm_deg\n.endc\n.end\n")
    return "\n".join(text)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    path = folder / "detector_loop.sp"
    path.write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    print(f"detector_loop: running {path}")
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / "detector_loop.log").write_text(run.stdout + run.stderr)
    figures = dict(re.findall(r"^((?:peak|trough)_pm_deg) = (\S+)$", run.stdout, re.M))
    failed = run.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted", run.stdout + run.stderr, re.M)
    if failed or len(figures) != 2:
        sys.exit(f"detector_loop: simulation failed, see {folder / 'detector_loop.log'}")
    for line in re.findall(r"^(?:(?:fc|pm)_[pt] = |note: ).*$", run.stdout, re.M):
        print(line)
    for name in ("peak_pm_deg", "trough_pm_deg"):
        print(f"{name} = {float(figures[name]):.4g}")


if __name__ == "__main__":
    main()
