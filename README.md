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

RESULTS_TABLE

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
