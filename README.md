# baftrack

baftrack is a neural recording channel for a wearable recorder on IHP SG13G2. A
40 dB capacitive-feedback amplifier feeds a peak detector, a trough detector and
a level comparator, and a small sequencer turns each threshold crossing into one
event. The recorder's radio then sends a peak, a trough and a crossing per spike
instead of the raw waveform. Every analog block is a hand-written SPICE
subcircuit of sg13_lv devices and kit passives, and the sequencer is
synthesisable SystemVerilog mapped to the kit's standard cells. In the
whole-channel benches every analog block is transistors and the sequencer's RTL
runs in the same ngspice simulation through XSPICE `d_cosim` under Icarus; its
synthesised cells are simulated as transistors for the logic's supply current.

```
 source - Re - Ce -> elec -+
 source - Re - Ce -> ref  -+    +-----+ amp_out +-----------------+
                           +--->| lna +----+--->| peak_detector   +--> peak
                  vref_gen ---->+-----+    +--->| trough_detector +--> trough
                                           |    +--------^--------+
                        vthr -->+------------+ cross     | boost, freeze
                                | comparator +---->+-----------+
                                +------------+     | sequencer +--> valid, cross
 iref, mode --> bias_bank --> a current for each block   clk, rst_n, mode
```

The detectors close an OTA loop through a common-source rectifier (a pFET
pulling the peak hold up, an nFET pulling the trough hold down), so the
rectifier adds no threshold drop. Every device on a hold is the lower half of a
series pair whose middle node follows the hold while the pair is off, and the
loop is compensated by a resistor in series with the 4 pF hold capacitor. The
datasheet is `doc/datasheet.rst`, the design review `doc/design_review.rst` and
the design notes `doc/design_notes.rst`.

## Results

The figures come from the clean-clone run of `.ci/run` on commit 99484d9
(`signoff run` on `signoff/baftrack.toml` and `signoff/detectors.toml`), at the
worst corner over tt, ss_cold and ff_hot unless the row says otherwise.
Gain, band and noise are taken from the source through 20 kOhm in series with
1 nF (10 GOhm across it) on each input, the electrode model of
`benches/frontend.sp`. From the `elec` and `ref` pins the gain is about 0.9 dB
higher (the 1 nF against the 112 pF input capacitor): 41.02 dB at tt,
41.08 dB at ss_cold and 40.89 dB at ff_hot at 1 kHz, just over the 39 to 41 dB
of `gain_spike` at the first two (a copy of `ac_spike` with 1 F in place of
the electrode's 1 nF, schematic, run with `signoff sim` outside the
configuration). With a smaller electrode it is lower, about 3 dB lower with
200 pF (`gain_200p_db` of `ac_spike`). Both
detectors are drawn, so every bench that holds them simulates their extracted
netlists; the other blocks are schematics, and no row comes from the model,
which is not built yet. In the whole-channel rows the sequencer runs as RTL
beside the analog transistors, and `power` adds the supply of its cells as
transistors. The logic rows come from Icarus on the sequencer's RTL and on
the stock flow's gate-level netlist (`logic_sim`), and from OpenSTA on the
routed sequencer (`logic_flow`). That run took 23.9 minutes on 8 cores and
122 minutes of CPU time, over the plan's 120 minutes (`ci-time` in
`signoff/pending`), and the run of 4df58f2 with the same benches and figures
took 27.2 and 138 minutes. The run of commit 425dc2d, without the logic's benches,
took 12.0 minutes and 66 minutes of CPU time; the added flow runs and logic
simulations take about 10 minutes of CPU, and the cause of the rest of the
difference was not traced.
`signoff/detectors.toml` ended SIGNOFF PASS (DRC, LVS, extraction and both loop
rows on the extracted detectors), and `signoff/baftrack.toml` ended SIGNOFF OPEN
with 29 of 30 rows met: every row that it did not meet is listed in
`signoff/pending`.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| gain_spike | 39 to 41 dB | 40.05 to 40.10 dB | all | met |
| f_low_spike | at most 300 Hz | 267.0 Hz (144.5 Hz at ss_cold) | ff_hot | met |
| f_high_spike | at least 7 kHz | 12.40 kHz | ff_hot | met |
| f_low_lfp | at most 10 Hz | 9.33 Hz | ff_hot | met |
| f_high_lfp | at least 150 Hz | 1.913 kHz | tt | met |
| noise_spike | at most 9 uV | 7.81 uV | ff_hot | met |
| psrr_spike | at least 50 dB | 56.4 dB | ff_hot | met |
| psrr_spike_mismatch | at least 50 dB, 20 seeds | 60.7 dB | tt | met |
| psrr_lfp | at least 50 dB | 57.1 dB | ff_hot | met |
| psrr_lfp_mismatch | at least 50 dB, 20 seeds | 63.5 dB | tt | met |
| pt_150 | at most 1 | 0.560 (extracted detectors) | ff_hot | met |
| pt_800 | at most 1 | 0.116 (extracted detectors) | ff_hot | met |
| pt_150_mismatch | at most 1, 20 seeds | 0.708 (extracted detectors) | tt | met |
| pt_800_mismatch | at most 1, 20 seeds | 0.392 (extracted detectors) | tt | met |
| coupling | at most 3 mV | 0.744 mV (extracted detectors) | ff_hot | met |
| range_low | at most 0.25 V | 0.156 V (extracted detectors) | ff_hot | met |
| range_high | at least 0.89 V | 0.98 V (extracted detectors) | ss_cold | met |
| comparator_delay | at most 20 us | 1.15 us | ss_cold | met |
| power | at most 12 uW | 8.62 uW (8.57 uW analog, 0.047 uW logic) | tt | met |
| channel_typical | at most 1 | 0.096 (first event 0.016) | tt | met |
| channel | at most 1 | 0.590 (0.217 at tt, 0.118 at ss_cold) | ff_hot | met |
| lna_phase_margin | at least 45 deg | 90.2 deg | tt | met |
| peak_phase_margin | at least 45 deg | 48.1 deg (extracted, 10 nA, top of the range) | ff_hot | met |
| trough_phase_margin | at least 45 deg | 47.9 deg (extracted, 10 nA, 0.25 V) | ss_cold | met |
| model_agreement | at most 5 % | not built | tt | pending |
| logic_bench | 0 failures | 0 of 269 checks (RTL and the flow's netlist) | one run | met |
| logic_reset | 0 unknowns | 0 of 195 samples (RTL and the flow's netlist) | one run | met |
| logic_setup_slack | at least 0 ns | 8.79 ns (slow Liberty, 5 % derate) | one run | met |
| logic_hold_slack | at least 0 ns | 0.120 ns (fast Liberty, 5 % derate) | one run | met |
| logic_route | 0 violations | 0 | one run | met |
| ripple (stretch) | at most 2 mV | 4.90 mV | tt | missed, gates nothing |
| noise_lfp (stretch) | at most 5 uV | 6.70 uV | ff_hot | missed, gates nothing |

The drawn detectors are 10,266 um2 (peak) and 9,383 um2 (trough), bounding
boxes (plots in the datasheet, from `make plots`). The undrawn blocks hold
176,113 um2 of capacitor plates and device gates (`make area`: amplifier
154,333 um2, of which 149,058 um2 are its two input capacitors, bias bank
7,587 um2, reference 13,400 um2, comparator 794 um2), so the channel needs at
least 0.20 mm2 before wiring and spacing, without the sequencer's cells. `amp_out` rests 22 mV above
`vdda/2` at tt, 8 mV at ss_cold and 46 mV at ff_hot (`rest_v` of `ac_spike`),
because the input's pseudo-resistor drops more than the feedback path's under
the input pair's gate current. Every bench's operating point converges by gmin
stepping without the transient fallback, and so does the LFP-mode operating
point of `psrr` in each of seeds 1 to 60 (outside signoff), since the input
pseudo-resistor has its well on the input node (design review, B1). The whole
channel ran all three events of `channel` (150 uV, 800 uV and a narrow 400 uV
spike) at every corner, with windows of about 1.99 to 2.01 ms from crossing to
`valid`; no run printed an ngspice error or a co-simulation time reversal.
`channel_train` at tt reads both of its events, and the 400 uV spike that
follows the 800 uV spike by 2.26 ms starts its own event, because the feedback
path's tracking pseudo-resistor shortens the undershoot after the large spike
(datasheet, "Masking after a large spike"). `power` took 402 s, most of it for
the sequencer's cells as transistors. The design notes give the causes and the
attempts. The planted faults are caught: `tests/faults/half_feedback_cap.patch`
(the feedback capacitor at half its area) by `gain_spike`,
`tests/faults/hold_via_missing.patch` (the via from the hold capacitor's top
plate left out of the drawing) by LVS of both detectors, and
`tests/faults/sync_stage_missing.patch` (IDLE reads the first flop of the
crossing synchroniser, so every window ends one period early) by
`logic_bench`.

## Sequencer

The sequencer's self-checking bench `tb/sequencer_tb.sv` drives it through a
behavioural model of the comparator and both holds: a crossing in IDLE, one
shorter than a clock cycle, crossings during VALID and early and late in
RESET, `cross` held high through RESET, a chattering comparator, a change of
`mode` in each direction with its 1024 cycles of blanking, reset in the middle
of CAPTURE, and the window's end at eight phases of the crossing. The reset
test `tb/sequencer_reset_tb.sv` counts every unknown or floating output during
and after reset. `logic_sim` (`benches/logic_sim.py`) runs both in Icarus on the
RTL and on the flow's gate-level netlist with the kit's cell models, and
prints the worse of the two runs. The stock OpenROAD flow (`flow/config.mk`,
`flow/constraint.sdc`) places and routes the sequencer on the ihp-sg13g2
platform, and `flow/run.py` times the routed design with its parasitics at the
slow and fast Liberty corners with a 5 % derate, which is `logic_flow`. In
the run above it gave 120 cells without fill (2,142 with fill), a core of
9,435 um2 in a die of 140 x 140 um, and the flow took 109 s on 4 cores.

The review bench `large_signal` (schematic, `signoff sim signoff/baftrack.toml
large_signal --corner C`) drives the amplifier with spikes of 1, 2 and 3 mV of
the test shape:

| Corner | peak-to-trough / (100 x source), 1, 2, 3 mV | `amp_out` from rest 1 ms after, mV |
|---|---|---|
| tt | 0.934, 0.878, 0.796 | -3.8, -10.0, -15.7 |
| ss_cold | 0.938, 0.890, 0.813 | -5.1, -14.8, -25.4 |
| ff_hot | 0.911, 0.874, 0.827 | -3.1, -7.6, -12.0 |

With a single pseudo-resistor on the feedback path it was 0.920, 0.878 and
0.845, and -7.5, -25.4 and -53.6 mV, at tt. A linear high-pass of the same
corner gives 0.968 and -3.0, -6.0 and -9.0 mV at tt (the earlier deck with both
pseudo-resistors replaced by 0.94 GOhm, run by hand), so the aim of 5 % and
5 mV up to 2 mV is still missed (design review, R22).

## Use

Two commands cover normal work:

- `make channel` simulates the whole channel at typical on a short spike train
  (the `channel_train` bench) and prints each event with its time, held peak,
  held trough and the amplifier's own peak-to-trough. It took 56 s on a
  loaded machine (one thread).
- `make check` builds everything from source (the sequencer netlist and its
  routed layout), runs the Python tests and then `signoff run` on each
  configuration in `signoff/`.

`make` alone synthesises the sequencer with Yosys and writes
`build/logic/sequencer.spice`, checking each cell's port order against the kit's
SPICE, compiles its RTL with Icarus into `build/logic/sequencer.vvp` for the
co-simulated benches, runs the stock flow on it into `build/flow/` (`make
flow`), and draws both detectors with `layout/detectors.py` into
`build/layout/`. `python3 benches/logic_sim.py` runs the sequencer's bench and
reset test on the RTL and on `build/flow`'s netlist.
`make crossings` runs the short bench of each block outside the three
signed-off corners (slow and hot, fast and hot at low supply, fast and cold,
slow and cold at high supply, and passives against transistors, from
`benches/crossings.toml`) and writes `build/crossings/summary.txt`; its last
results are in the design notes. `make powerup` records the channel's power-up
at tt in both modes (`benches/records.toml`, outside CI) and writes
`build/powerup/summary.txt`. Its settle time is the last time outside the
5 mV band within the record, so it can't show what follows the record. In
spike mode `amp_out` has not settled by the end of the 300 ms record. The same
deck run to 1.25 s (`signoff sim benches/records.toml powerup --corner tt`
with `--at spike_mode=1 --at rest_level=0.62185 --at record=1.25`, circuit of
04d6a14, 73 minutes) shows `amp_out` swinging below its rest level in the
first 20 ms, then coming down to it from above, crossing it near 295 ms and
falling to 36.6 mV under it at 0.72 s; it is back within 5 mV only at 1.16 s. A
spurious event fires at 5.4 ms and a second at 330 ms, and `cross` then stays
high until 1.22 s, so spikes start no event until then. Hold the sequencer in
reset until `amp_out` has settled. In LFP mode the last run, on the circuit of
914b364, left 58.8 mV still to go after 600 ms, where the co-simulated record
took about 50 minutes. `make plots` renders both drawn detectors into
`doc/img/`, and `make area` counts the undrawn blocks' area. While you design, `signoff sim signoff/baftrack.toml BENCH --corner tt`
runs one bench at one corner.

## Tools

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45
with the kit's OSDI models and its Icarus shim for `d_cosim` (`ivlng.so`),
Icarus Verilog 13 built with its `libvvp` library, Yosys with `read_slang`,
OpenROAD and OpenROAD-flow-scripts with its ihp-sg13g2 platform (`$FLOW_HOME`,
default `/opt/orfs/flow`; its `make lvs` is not used),
Python 3 with numpy and pytest, a
Python with KLayout's `klayout` module for the layout script (`$PYTHON_EXE`,
or `python3`), KLayout, Magic and Netgen for the checks of the drawn
detectors, GNU make, and `signoff`, the project's sign-off tool. `.ci/run`
checks for the commands among them and installs pytest.

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`,
which CI prints, and this release is therefore not signed off.
