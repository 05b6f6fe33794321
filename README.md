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
loop is compensated by a resistor in series with the 3 pF hold capacitor. The
datasheet is `doc/datasheet.rst`, the design review `doc/design_review.rst` and
the design notes `doc/design_notes.rst`.

## Results

All figures are schematic simulations from the clean-clone run of `.ci/run`
(`signoff run signoff/baftrack.toml`), at the worst corner over tt, ss_cold and
ff_hot unless the row says otherwise. No block is drawn yet, so no row comes
from an extracted layout, and no row comes from the model, which is not built
yet. That run took 12.4 minutes on 8 cores and 46 minutes of CPU time (its
whole-channel runs stopped early, see below), and it ended SIGNOFF OPEN (18 of
30 rows met): every row that it did not meet is listed in `signoff/pending`.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| gain_spike | 39 to 41 dB | 40.05 to 40.14 dB | all | met |
| f_low_spike | at most 300 Hz | 192.3 Hz (153.7 Hz at tt) | ff_hot | met |
| f_high_spike | at least 7 kHz | 10.10 kHz | ff_hot | met |
| f_low_lfp | at most 10 Hz | 37.8 Hz (4.2 Hz at tt, 3.3 Hz at ss_cold) | ff_hot | pending |
| f_high_lfp | at least 150 Hz | 2.11 kHz | ss_cold | met |
| noise_spike | at most 9 uV | 10.07 uV | ff_hot | pending |
| psrr_spike | at least 50 dB | 55.1 dB | ff_hot | met |
| psrr_spike_mismatch | at least 50 dB, 20 seeds | 61.8 dB | tt | met |
| psrr_lfp | at least 50 dB | 55.5 dB | ff_hot | met |
| psrr_lfp_mismatch | at least 50 dB, 20 seeds | 63.3 dB | tt | met |
| pt_150 | at most 1 | 0.912 | ff_hot | met |
| pt_800 | at most 1 | 0.233 | ff_hot | met |
| pt_150_mismatch | at most 1, 20 seeds | 0.407 | tt | met |
| pt_800_mismatch | at most 1, 20 seeds | 0.289 | tt | met |
| coupling | at most 3 mV | 0.56 mV | ff_hot | met |
| range_low | at most 0.25 V | 0.162 V | ff_hot | met |
| range_high | at least 0.89 V | 0.975 V | ss_cold | met |
| comparator_delay | at most 20 us | 0.99 us | ss_cold | met |
| power | at most 12 uW | no figure: the run stops at 0.796 ms | tt | pending |
| channel_typical | at most 1 | no figure: first event 0.024, then the run stops at 3.249 ms | tt | pending |
| channel | at most 1 | no figure: the runs stop at 1.261 ms (tt) and 1.280 ms (ff_hot), no operating point at ss_cold | all | pending |
| lna_phase_margin | at least 45 deg | 90.4 deg | tt | met |
| peak_phase_margin | at least 45 deg | 0 deg: no unity-gain crossing at 3 pA (43.3 deg at 10 nA) | ff_hot | pending |
| trough_phase_margin | at least 45 deg | 46.2 deg (at 10 nA) | ff_hot | met |
| model_agreement | at most 5 % | not built | tt | pending |
| logic_bench | 0 failures | not built | tt | pending |
| logic_reset | 0 unknowns | not built | tt | pending |
| logic_setup_slack | at least 0 ns | not built | tt | pending |
| logic_hold_slack | at least 0 ns | not built | tt | pending |
| logic_route | 0 violations | not built | tt | pending |
| ripple (stretch) | at most 2 mV | 3.64 mV (0.25 mV at best) | ss_cold | missed, gates nothing |
| noise_lfp (stretch) | at most 5 uV | 8.57 uV | ff_hot | missed, gates nothing |

The amplifier rests at `vdda/2` within 13 mV at every corner (`rest_v` of
`ac_spike`), and the operating point of every bench but the whole channel
at ss_cold converges by gmin stepping without the transient fallback. The
whole-channel runs (`channel`, `channel_train`, `power`) start from the
converged operating point. With the clock now a pulse source of 100 ps edges
they pass the clock edges, and `channel_train` at tt measured its first event
(held peak 0.628 V, trough 0.554 V, 73.5 mV against the amplifier's own
73.8 mV, error ratio 0.024, valid at 3.214 ms). Every run still stops with
"timestep too small" near a crossing or just after VALID (0.796 ms in `power`,
1.261 and 1.280 ms in `channel`, 3.249 ms in `channel_train`), and at ss_cold
the channel's operating point with the sequencer does not converge. The kit's
PSP model has no voltage limiting, so a step that takes a switching cell or the
comparator's Schmitt trigger in one solve can drive a Newton iteration to NaN,
from which ngspice does not recover. `make channel` therefore ends with the
run's error, and the first event is only in the run's log. The design notes give
the cause and the attempts. The detector loops are swept from 3 pA to boost: the
trough loop keeps 46.2 degrees, while the peak loop is open at 3 pA at ff_hot.
The planted fault (`tests/faults/half_feedback_cap.patch`, the feedback
capacitor at half its area) is caught by `gain_spike`.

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
slow and cold at high supply) and writes `build/crossings/summary.txt`; its last
results are in the design notes. While you design, `signoff sim signoff/baftrack.toml BENCH --corner tt`
runs one bench at one corner.

## Tools

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45
with the kit's OSDI models, Yosys with `read_slang`, Python 3 with pytest, GNU
make, and `signoff`, the project's sign-off tool. `.ci/run` checks for each of
them and installs pytest.

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`,
which CI prints, and this release is therefore not signed off.
