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

All figures are schematic simulations from `signoff run signoff/baftrack.toml`
(the run that `.ci/run` makes), at the worst corner over tt, ss_cold and ff_hot
unless the row says otherwise. The rows `channel` and `channel_typical` have no
figure yet. With a charge tolerance of 1e-13 (since removed) their runs stopped
at the first event, and without it `channel` at tt ran its 5 ms but found no
crossing of the fixed threshold. `power` is from the same whole-channel
netlist, started from the same initial conditions, and ran its 5 ms. No block is drawn yet, so no row comes from an
extracted layout, and no row comes from the model, which is not built yet.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| gain_spike | 39 to 41 dB | 40.18 dB (40.12 to 40.18) | tt | met |
| f_low_spike | at most 300 Hz | 85.4 Hz | ff_hot | met |
| f_high_spike | at least 7 kHz | 9.98 kHz | ff_hot | met |
| f_low_lfp | at most 10 Hz | 33.3 Hz (11.2 Hz at ss_cold) | ff_hot | pending |
| f_high_lfp | at least 150 Hz | 2.12 kHz | tt | met |
| noise_spike | at most 9 uV | 10.04 uV | ff_hot | pending |
| psrr_spike | at least 50 dB | 61.1 dB | ff_hot | met |
| psrr_spike_mismatch | at least 50 dB, 20 seeds | 15.2 dB (6 seeds lose the operating point) | tt | pending |
| psrr_lfp | at least 50 dB | 65.7 dB | ff_hot | met |
| psrr_lfp_mismatch | at least 50 dB, 20 seeds | 23.0 dB (1 seed loses the operating point) | tt | pending |
| pt_150 | at most 1 | 0.775 | ff_hot | met, see note |
| pt_800 | at most 1 | 0.166 | ff_hot | met, see note |
| pt_150_mismatch | at most 1, 20 seeds | 0.599 | tt | met, see note |
| pt_800_mismatch | at most 1, 20 seeds | 0.983 | tt | met, see note |
| coupling | at most 3 mV | 20.4 mV (0.52 mV at tt) | ss_cold | pending |
| range_low | at most 0.25 V | 0.162 V | ff_hot | met |
| range_high | at least 0.89 V | 0.97 V | ss_cold | met |
| comparator_delay | at most 20 us | 0.84 us | ss_cold | met |
| power | at most 12 uW | 5.86 uW (4.85 uA from vdda with iref, 0.035 uA from vddd) | tt | met |
| channel_typical | at most 1 | no figure: the run stopped at 2.60 ms | tt | pending |
| channel | at most 1 | no figure: the run stopped at 2.45 ms, and without the tighter charge tolerance it found no crossing | tt | pending |
| lna_phase_margin | at least 45 deg | no value at ss_cold (90.4 deg at tt) | ss_cold | pending |
| peak_phase_margin | at least 45 deg | 54.2 deg | ff_hot | met |
| trough_phase_margin | at least 45 deg | 85.0 deg | tt | met |
| model_agreement | at most 5 % | not built | tt | pending |
| logic_bench | 0 failures | not built | tt | pending |
| logic_reset | 0 unknowns | not built | tt | pending |
| logic_setup_slack | at least 0 ns | not built | tt | pending |
| logic_hold_slack | at least 0 ns | not built | tt | pending |
| logic_route | 0 violations | not built | tt | pending |
| ripple (stretch) | at most 2 mV | 117 mV (0.53 mV at ff_hot) | tt | missed, gates nothing |
| noise_lfp (stretch) | at most 5 uV | 8.57 uV | ff_hot | missed, gates nothing |

The detector rows are met, but at ss_cold and in several mismatch seeds the
operating point of the `detect` bench converged only through ngspice's
transient fallback, which signoff notes, so those figures can rest on a node
that has not settled. The same weakness of the amplifier's operating point
makes `coupling` and `ripple` fail where it is lost, and it is the first item
to fix. The planted fault (`tests/faults/half_feedback_cap.patch`, the
feedback capacitor at half its area) is caught by `gain_spike` at 46.0 dB.

## Use

Two commands cover normal work:

- `make channel` simulates the whole channel at typical on a short spike train
  (the `channel_train` bench) and prints each event with its time, held peak,
  held trough and the amplifier's own peak-to-trough.
- `make check` builds everything from source (the sequencer netlist), runs the
  Python tests and then `signoff run` on each configuration in `signoff/`.

`make` alone synthesises the sequencer with Yosys and writes
`build/logic/sequencer.spice`, checking each cell's port order against the kit's
SPICE. While you design, `signoff sim signoff/baftrack.toml BENCH --corner tt`
runs one bench at one corner.

## Tools

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45
with the kit's OSDI models, Yosys with `read_slang`, Python 3 with pytest, GNU
make, and `signoff`, the project's sign-off tool. `.ci/run` checks for each of
them and installs pytest.

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`,
which CI prints, and this release is therefore not signed off.
