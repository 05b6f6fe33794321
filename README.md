# baftrack

baftrack is a neural recording channel for a wearable recorder on IHP SG13G2. A
40 dB capacitive-feedback amplifier feeds a peak detector, a trough detector and
a level comparator, and a small sequencer turns each threshold crossing into one
event. The recorder's radio then sends a peak, a trough and a crossing per spike
instead of the raw waveform. Every analog block is a hand-written SPICE
subcircuit of sg13_lv devices and kit passives, and the sequencer is
synthesisable SystemVerilog mapped to the kit's standard cells, so the whole
channel, logic included, runs as transistors in one ngspice simulation.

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

The figures come from the clean-clone run of `.ci/run` on commit 3cd6595
(`signoff run` on `signoff/baftrack.toml` and `signoff/detectors.toml`), at the
worst corner over tt, ss_cold and ff_hot unless the row says otherwise. Both
detectors are drawn, so every bench that holds them simulates their extracted
netlists; the other blocks are schematics, and no row comes from the model,
which is not built yet. That run took 26.3 minutes on 8 cores and 106 minutes
of CPU time. `signoff/detectors.toml` ended SIGNOFF PASS (DRC, LVS, extraction
and both loop rows on the extracted detectors), and `signoff/baftrack.toml`
ended SIGNOFF OPEN with 21 of 30 rows met: every row that it did not meet is
listed in `signoff/pending`.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| gain_spike | 39 to 41 dB | 40.03 to 40.22 dB | all | met |
| f_low_spike | at most 300 Hz | 190.3 Hz (128.4 Hz at ff_hot) | ss_cold | met |
| f_high_spike | at least 7 kHz | 12.11 kHz | ff_hot | met |
| f_low_lfp | at most 10 Hz | 9.18 Hz | ff_hot | met |
| f_high_lfp | at least 150 Hz | 1.875 kHz | tt | met |
| noise_spike | at most 9 uV | 7.82 uV | ff_hot | met |
| psrr_spike | at least 50 dB | 57.3 dB | ff_hot | met |
| psrr_spike_mismatch | at least 50 dB, 20 seeds | 62.0 dB | tt | met |
| psrr_lfp | at least 50 dB | 57.4 dB | ff_hot | met |
| psrr_lfp_mismatch | at least 50 dB, 20 seeds | 64.5 dB | tt | met |
| pt_150 | at most 1 | 0.302 (extracted detectors) | ff_hot | met |
| pt_800 | at most 1 | 0.062 (extracted detectors) | ss_cold | met |
| pt_150_mismatch | at most 1, 20 seeds | 0.846 (extracted detectors) | tt | met |
| pt_800_mismatch | at most 1, 20 seeds | 0.432 (extracted detectors) | tt | met |
| coupling | at most 3 mV | 1.23 mV (extracted detectors) | ff_hot | met |
| range_low | at most 0.25 V | 0.155 V (extracted detectors) | ff_hot | met |
| range_high | at least 0.89 V | 0.99 V (extracted detectors) | all | met |
| comparator_delay | at most 20 us | 0.99 us | ss_cold | met |
| power | at most 12 uW | no figure: no event at tt (8.77 uW averaged over the run without it) | tt | pending |
| channel_typical | at most 1 | no figure: both crossings found, no `valid` | tt | pending |
| channel | at most 1 | 0.309 at ff_hot; the runs at tt and ss_cold stop at their first crossing | all | pending |
| lna_phase_margin | at least 45 deg | 90.3 deg | tt | met |
| peak_phase_margin | at least 45 deg | 48.6 deg (extracted, at 10 nA) | ss_cold | met |
| trough_phase_margin | at least 45 deg | 62.0 deg (extracted, at 10 nA) | ff_hot | met |
| model_agreement | at most 5 % | not built | tt | pending |
| logic_bench | 0 failures | not built | tt | pending |
| logic_reset | 0 unknowns | not built | tt | pending |
| logic_setup_slack | at least 0 ns | not built | tt | pending |
| logic_hold_slack | at least 0 ns | not built | tt | pending |
| logic_route | 0 violations | not built | tt | pending |
| ripple (stretch) | at most 2 mV | 5.48 mV (2.36 mV at best) | ss_cold | missed, gates nothing |
| noise_lfp (stretch) | at most 5 uV | 6.69 uV | ff_hot | missed, gates nothing |

The drawn detectors are 9,627 um2 (peak) and 8,429 um2 (trough), bounding
boxes. The amplifier rests within 1 mV of `vdda/2` at every corner (`rest_v` of
`ac_spike`), and every bench's operating point converges by gmin stepping
without the transient fallback, the whole channel at ss_cold included. At
ff_hot the whole channel with its logic ran both of its events (held
peak-to-trough 16.3 and 75.1 mV against the amplifier's own 14.1 and 75.9 mV,
windows of 1.989 and 2.008 ms). At tt and ss_cold the `channel` runs stop with
"timestep too small" at their first crossing (1.255 and 1.250 ms): the kit's
PSP model has no voltage limiting, so a step that takes the comparator's
Schmitt trigger or a standard cell through its switching point in one solve
can drive a Newton iteration to NaN, from which ngspice does not recover. At tt
`power` and `channel_train` ran to their ends, found their crossings and
raised no `valid`, which is not explained yet. The design notes give the
causes and the attempts. The planted fault
(`tests/faults/half_feedback_cap.patch`, the feedback capacitor at half its
area) is caught by `gain_spike`.

## Use

Two commands cover normal work:

- `make channel` simulates the whole channel at typical on a short spike train
  (the `channel_train` bench) and prints each event with its time, held peak,
  held trough and the amplifier's own peak-to-trough.
- `make check` builds everything from source (the sequencer netlist), runs the
  Python tests and then `signoff run` on each configuration in `signoff/`.

`make` alone synthesises the sequencer with Yosys and writes
`build/logic/sequencer.spice`, checking each cell's port order against the kit's
SPICE, and draws both detectors with `layout/detectors.py` into `build/layout/`.
`make crossings` runs the short bench of each block outside the three
signed-off corners (slow and hot, fast and hot at low supply, fast and cold,
slow and cold at high supply, and passives against transistors, from
`benches/crossings.toml`) and writes `build/crossings/summary.txt`; its last
results are in the design notes. While you design, `signoff sim signoff/baftrack.toml BENCH --corner tt`
runs one bench at one corner.

## Tools

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45
with the kit's OSDI models, Yosys with `read_slang`, Python 3 with pytest, a
Python with KLayout's `klayout` module for the layout script (`$PYTHON_EXE`,
or `python3`), KLayout, Magic and Netgen for the checks of the drawn
detectors, GNU make, and `signoff`, the project's sign-off tool. `.ci/run`
checks for the commands among them and installs pytest.

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`,
which CI prints, and this release is therefore not signed off.
