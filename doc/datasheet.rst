baftrack datasheet
==================

baftrack is one neural recording channel for IHP SG13G2, built from sg13_lv
devices for 1.14 to 1.32 V and 0 to 70 C. A capacitive-feedback amplifier of
40 dB drives a peak detector, a trough detector and a level comparator. A small
sequencer turns every crossing of the threshold into one event, so that a
recorder sends a peak, a trough and a crossing time per spike.

Every figure in this document is a simulation with ``signoff sim`` or
``signoff run`` on ``signoff/baftrack.toml``. Both detectors are drawn, and
every bench that holds them simulates their extracted netlists; the other
blocks are schematics. Each figure says which. The Verilog-A model is not built
yet.

Operation
---------

In IDLE both detectors are boosted and follow ``amp_out``. When ``amp_out``
falls below ``vthr`` the comparator raises ``cross``, which drops ``boost`` at
once and sets a crossing latch in the sequencer. The latch keeps ``boost`` off
until CAPTURE starts, two to three clock cycles later, so a crossing shorter
than a cycle still gives an event. CAPTURE lasts 63 cycles and ends 65 to 66
clock periods (1.984 to 2.014 ms) after the crossing. VALID then lasts one cycle with ``valid`` and
``freeze`` high, and you must sample ``peak`` and ``trough`` during it. RESET
boosts both detectors for four cycles. If ``cross`` rose again after CAPTURE
ended, the sequencer goes straight to CAPTURE, otherwise to IDLE. The dead time
after a crossing is about 2.17 ms.

A crossing during VALID or in the first two cycles of RESET restarts CAPTURE
at the end of RESET, and that window ends 63 periods later. A crossing in the
last two cycles of RESET reaches the state machine only after RESET has
ended. The latch then keeps ``boost`` off through one or two cycles of IDLE,
so the holds still capture from the end of RESET, and the window ends 65 to 66
periods after the crossing, as from IDLE. A ``cross`` that stays high from
the previous spike through RESET starts no event until its next rising edge.

``rst_n`` resets the sequencer at once, and a synchroniser releases it on the
second rising clock edge after ``rst_n`` rises. A crossing before that edge
starts no event.

After any change of ``mode`` the sequencer blanks crossings for 1024 cycles
(31 ms) with ``boost`` on. After a change to spike mode ``amp_out`` comes back
near its rest inside the blanking, but not always above a threshold 4 mV under
rest. At ff_hot it can stay just under such a threshold after the blanking
ends. ``cross`` then stays high, and the first spike after the blanking loses
its trough and peak (see "Masking after a large spike"), a case that fails.
After a change to LFP mode the amplifier has not settled when the blanking
ends: ``amp_out`` is still far below its new rest, ``cross`` stays high, and
spikes start no event until it has settled. In a whole-channel run at tt
(schematic with the extracted detectors, the sequencer's RTL co-simulated,
``vthr`` 4 mV under each mode's rest, a deck outside the project's benches)
``amp_out`` was 109 mV under its LFP rest when the blanking ended and rose by
under 1 mV per ms, and an 800 uV spike 35 ms after the change started no event.
Back in spike mode it was within 5 mV of rest 2.4 ms after the change.

Event timing
------------

The window is counted in whole clock periods from an asynchronous crossing,
so its end moves over one period with the crossing's phase. The sequencer's
bench (``logic_sim`` in the clean-clone run of ``.ci/run`` on commit 99484d9,
Icarus, the same on the RTL and on the flow's gate-level netlist) gives:

.. list-table::
   :header-rows: 1

   * - Crossing before the next clock edge (us)
     - Crossing to ``valid`` (ms)
   * - 1.907
     - 1.985550
   * - 5.722
     - 1.989365
   * - 9.537
     - 1.993179
   * - 13.351
     - 1.996994
   * - 17.166
     - 2.000809
   * - 20.981
     - 2.004623
   * - 24.796
     - 2.008438
   * - 28.610
     - 2.012253

Over all phases the window ends 65 to 66 periods (1.9836 to 2.0142 ms) after
the crossing. That is within half a period of the software's 2.0 ms window,
except for a crossing less than 1.10 us before a clock edge, which ends it up
to 1.10 us earlier (by analysis). The comparator delay (about 1 us) comes on
top when you count from the crossing of ``amp_out`` itself.

Masking after a large spike
---------------------------

The spike-mode high-pass leaves ``amp_out`` under its rest level after a spike.
While ``amp_out`` stays under ``vthr``, ``cross`` stays high, and a spike that
arrives then starts no event of its own. Its event starts at the next rising
edge of ``cross``, which usually comes from its own undershoot, and in IDLE the
holds follow the signal again once ``cross`` falls, so the spike's trough and
peak are lost. With the threshold 4 mV under rest, the 800 uV test spike gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Undershoot (mV)
     - ``amp_out`` under ``vthr`` after the spike ends (ms)
   * - tt
     - 10.1
     - 0.83
   * - ss_cold
     - 8.8
     - 0.95
   * - ff_hot
     - 14.0
     - 1.03

These are ``undershoot_800_mv`` and ``masked_800_ms`` of the ``channel`` bench
(amplifier schematic, detectors extracted). A spike that starts within about
1.8 ms (tt) to 2.0 ms (ff_hot) of the start of an 800 uV spike is therefore
masked, which lies within the 2.17 ms dead time of the sequencer. A threshold
deeper than the undershoot is not masked at all, and a smaller spike masks for
a shorter time. In ``channel_train`` at tt a 400 uV spike 2.25 ms after the
crossing of an 800 uV spike starts its own event (error ratio 0.096). Before
the feedback path had its tracking pseudo-resistor, the undershoot held
``amp_out`` under the threshold for 1.2 to 1.9 ms, and that event was lost
(error ratio 3.30).

Detector loops
--------------

Both detector loops keep at least 45 degrees of phase margin from 3 pA of
rectifier current to boost, at inputs of 0.25 V, 0.6 V and 0.25 V below
``vdd`` (``detector_loop``, extracted): the worst points are 48.1 degrees
(peak, 10 nA at the top of the range, ff_hot) and 47.9 degrees (trough, 10 nA
at 0.25 V, ss_cold). The sensing pairs' drains are cascoded to the input level,
so their gate current into the rectifier drain stays within a few pA. At
ff_hot the held peak rises about 1.4 mV after a peak, because the outer peak
rectifier device still passes tens of picoamperes near the amplifier's upper
swing (``pt_150`` 0.56 there).

Slow waves in spike mode
------------------------

The spike mode's first-order high-pass passes slow field potentials with this
attenuation against the midband gain (``atten_10hz_db``, ``atten_20hz_db`` and
``atten_50hz_db`` of ``ac_spike``, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - 10 Hz (dB)
     - 20 Hz (dB)
     - 50 Hz (dB)
   * - tt
     - 25.8
     - 20.0
     - 12.3
   * - ss_cold
     - 23.2
     - 17.3
     - 9.8
   * - ff_hot
     - 28.2
     - 22.6
     - 14.8

A field potential of 0.5 mV at 20 Hz therefore reaches ``amp_out`` as about
5.0 mV of amplitude at tt and 6.8 mV at ss_cold, which crosses a threshold
4 mV under rest and starts an event with no spike in it. Set ``vthr`` further
under rest than both the slow-wave amplitude that you expect and the
undershoot after your largest spike (previous section). For 0.5 mV at 20 Hz
and spikes up to 800 uV that is about 14 mV, which only a test spike of about
240 uV or more crosses (estimated from the midband gain, not simulated).

Large spikes
------------

The feedback path's fixed-gate pseudo-resistor still conducts exponentially on
a large positive lobe, which compresses a large spike and deepens the
undershoot after it; the tracking device beside it conducts on the negative
lobe. The review bench ``large_signal`` (amplifier schematic with its loads,
``signoff sim``) gives, for spikes of 1, 2 and 3 mV of the test shape:

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak-to-trough / (100 x source): 1, 2, 3 mV
     - ``amp_out`` from rest 1 ms after the spike (mV)
   * - tt
     - 0.934, 0.878, 0.796
     - -3.8, -10.0, -15.7
   * - ss_cold
     - 0.938, 0.890, 0.813
     - -5.1, -14.8, -25.4
   * - ff_hot
     - 0.911, 0.874, 0.827
     - -3.1, -7.6, -12.0

The detectors compare against the amplifier's own output, so the compression
does not enter the detector rows, but a spike of 2 mV or more leaves
``amp_out`` under a threshold 4 mV under rest for more than 1 ms after it
ends, and masks the next spike for that time.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Description
   * - ``elec``, ``ref``
     - analog in
     - electrode and reference electrode, capacitively coupled. Gain, band
       and noise are taken from the source through 20 kOhm in series with
       1 nF on each input. From the ``elec`` and ``ref`` pins the gain is
       about 0.9 dB higher (the 1 nF against the 112 pF input capacitor),
       41.02 dB at tt and 41.08 dB at ss_cold (``ac_spike`` with 1 F in
       place of the 1 nF, schematic, outside the configuration). With a
       smaller electrode it is lower, about 3 dB lower with 200 pF.
   * - ``amp_out``
     - analog out
     - amplifier output, non-inverting from ``elec``
   * - ``peak``, ``trough``
     - analog out
     - hold nodes for a reader of at most 100 fF and no DC load
   * - ``vthr``
     - analog in
     - comparator threshold, ``cross`` is high while ``amp_out`` is below it
   * - ``iref``
     - current in
     - 100 nA sourced from ``vdda``
   * - ``mode``
     - digital in
     - 1 for spike mode, 0 for LFP mode
   * - ``leak1``, ``leak0``
     - digital in
     - programmed decay of both holds, code 0 for none; a nonzero code also
       acts during CAPTURE
   * - ``clk``, ``rst_n``
     - digital in
     - 32.768 kHz clock, active-low reset
   * - ``cross``, ``valid``, ``boost``, ``freeze``
     - digital out
     - comparator output, sample strobe, decay boost, rectifier freeze
   * - ``vdda``, ``vddd``, ``vss``
     - supply
     - analog and digital supplies of the same range, common ground

Leak codes
----------

With ``freeze`` high and the rectifiers off, ``leak1`` and ``leak0`` select a
programmed decay of each hold toward the other rail. The designed rates are
about 10, 100 and 1000 V/s. The measured rates (``leak_peak_v_per_s`` and
``leak_trough_v_per_s`` of ``detect`` run at each code with ``--at
leak_case=1,2,3``, extracted detectors, no mismatch) are:

.. list-table::
   :header-rows: 1

   * - Code
     - Peak hold, V/s (ss_cold, tt, ff_hot)
     - Trough hold, V/s (ss_cold, tt, ff_hot)
   * - 1
     - 13.0, 20.3, 35.8
     - 5.7, 8.4, 18.1
   * - 2
     - 44.8, 68.3, 122
     - 46.2, 68.2, 114
   * - 3
     - 467, 712, 1303
     - 840, 792, 731

Code 1 runs about twice as fast on the peak hold as on the trough hold, and
codes 2 and 3 run at 0.45 to 1.3 times their designed rates over the corners;
the cause of the spread was not traced.

Bias currents
-------------

``bias_bank`` mirrors the 100 nA reference into one branch for each consumer.

.. list-table::
   :header-rows: 1

   * - Branch
     - Current
     - Direction
   * - ``ib_lna``
     - 300 nA in spike mode, 30 nA in LFP mode
     - sunk from the amplifier's PMOS diode
   * - ``ib_peak``, ``ib_trough``
     - 100 nA each
     - sunk from each detector's PMOS diode
   * - ``ileak_peak``, ``ileak_trough``
     - 2.9 nA into the peak detector and 3.4 nA from the trough detector,
       at tt
     - sourced into the peak detector, sunk from the trough detector
   * - ``iboost_peak``, ``iboost_trough``
     - 10 nA each
     - sourced into the peak detector, sunk from the trough detector
   * - ``ib_comp``
     - 100 nA
     - sourced into the comparator's NMOS diode
   * - ``ctl``
     - 5.6 nA in spike mode, 0.16 nA in LFP mode, at tt
     - through the pseudo-resistor replica, 640 devices of 0.15/40 um with
       their well on their source
   * - ``ctn``
     - the shifter current of the tracking pseudo-resistor in spike mode;
       pulled to ``vdda`` in LFP mode
     - sunk from the shifter diode on ``amp_out``

Design values
-------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - amplifier capacitors
     - 112 pF input and 1 pF feedback cap_cmim on each side, 2 pF load
   * - amplifier input pair
     - PMOS 50/4 um in five fingers, 5.15 uA of OTA current in spike mode
       and 0.54 uA in LFP mode at tt
   * - reference
     - four-diode divider filtered by a 0.15/130 um PMOS and 20 pF, 54 to
       313 Hz over the corners
   * - pseudo-resistors
     - input path one 0.15/55 um PMOS, well on the input node; feedback path
       a fixed-gate and a tracking 0.15/40 um PMOS, wells on ``amp_out``
   * - amplifier rest level
     - 22 mV above ``vdda/2`` at tt, 8 mV at ss_cold, 46 mV at ff_hot
       (``rest_v`` of ``ac_spike``, schematic)
   * - spike-mode lower corner
     - 197 Hz at tt, 145 Hz at ss_cold, 267 Hz at ff_hot (``ac_spike``,
       schematic)
   * - detector hold
     - 4 pF cap_cmim behind a zero resistor of 0.5/75 um (peak) and
       0.5/45 um (trough) of rhigh
   * - boost
     - 10 nA, which slews a 4 pF hold by about 305 mV within RESET
   * - comparator
     - NMOS 16/2 um input pair, common-source second stage, Schmitt-trigger
       output with 1 pF, 0.94 to 1.15 us for 5 mV of overdrive
       (``comparator``, schematic)
   * - sequencer
     - 25 flops of the sg13g2 library with a reset synchroniser, placed and
       routed by the stock OpenROAD flow (Logic implementation)

Power
-----

The channel draws 8.62 uW in spike mode at tt over one 800 uV spike and its
event (``power``, limit 12 uW). The analog supply, with the 100 nA reference,
gives 8.57 uW (7.14 uA at 1.2 V) in the co-simulated channel. The sequencer's
cells as transistors, clocked at 32.768 kHz and driven with the same crossings,
give 0.047 uW (0.039 uA), with the reset synchroniser. The detectors are
extracted and the other blocks are schematics. These figures come from the
clean-clone run of ``.ci/run`` on commit 99484d9.

Layout
------

``layout/detectors.py`` draws both detectors with the kit's PCells. Both pass
the kit's KLayout DRC and LVS against their subcircuits (``signoff run
signoff/detectors.toml``). The peak detector is 104.3 x 98.4 um (10,266 um2)
and the trough detector 102.9 x 91.2 um (9,383 um2), bounding boxes, about
4 times the plan's 2,500 um2 each. The plots below are drawn by ``make
plots`` (``layout/plot.py``) from those layouts, with the kit's layer colours;
the hold capacitor lies over the upper rows.

.. figure:: img/peak_detector_layout.png

   Peak detector, as ``layout/detectors.py`` draws it.

.. figure:: img/trough_detector_layout.png

   Trough detector, as ``layout/detectors.py`` draws it.

Logic implementation
--------------------

The sequencer goes through the kit's stock OpenROAD flow (``flow/``, ``make
flow``) and is timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty corners with a 5 % derate on the routed parasitics. In the
clean-clone run of ``.ci/run`` on commit 99484d9 (``logic_flow``) it gave 120
cells without fill in a core of 100.8 x 93.6 um (9,435 um2, set by the power
ring) and a die of 140 x 140 um, a worst setup slack of 8.79 ns (slow), a worst
hold slack of 0.120 ns (fast), and no routing or antenna violation, and the
flow took 109 s on 4 cores. The constraints bound
every asynchronous path on purpose: ``cross`` clocks the crossing latch in a
clock group of its own, and the latch's clear, the first flops of both
synchronisers, the reset synchroniser and the path from ``cross`` to
``boost`` each get a 10 ns bound.

Limits of this release
----------------------

The amplifier's input pair leaks picoamperes through gate tunnelling, and this
current must flow through the pseudo-resistors. It lowers their resistance, so
the input and feedback capacitors were scaled up tenfold to keep the lower
corner. The input capacitors alone take about 149,000 um2, far above the plan's
13,500 um2, and with a 200 pF electrode the gain is about 3 dB below its value
with 1 nF.

The reference is filtered at 54 to 313 Hz instead of the planned 5 Hz, which
gives the 1 kHz supply rejection with a drop of at most 3.8 mV from the
filter's own gate current.

After power-up (supplies from 0 in 100 us, reset released at 1.1 ms, tt,
spike mode, ``vthr`` 4 mV under rest) ``amp_out`` swings below its rest level
in the first 20 ms, then comes down to it from above, crosses it near 295 ms
and falls below it, to 36.6 mV under rest at 0.72 s. It is back within 5 mV
of rest only at 1.16 s. A spurious event fires at 5.4 ms and a second at
330 ms, and ``cross`` then stays high until 1.22 s, so spikes start no event
until then. These figures come from the power-up deck of ``make powerup`` run
to 1.25 s instead of its 300 ms record (``signoff sim``, schematic with the
extracted detectors, circuit of 04d6a14). In LFP mode ``amp_out`` is still
58.8 mV above rest 600 ms after power-up (``make powerup``), and takes well
over a second. Hold the sequencer in reset until ``amp_out`` has settled.
The pseudo-resistors have no fast settle: driving them hard on leaves the
inputs at ``vref`` instead of their own level, and they climb back from there
no faster than from 0 V (design notes).

The channel benches start from the converged operating point with the
sequencer in reset. The comparator threshold ramps up from 0 V in the first
20 us of those runs, because the operating point of the channel does not
converge with the comparator near its trip point. In those benches the
sequencer runs as RTL under Icarus beside the analog transistors, because the
kit's PSP model has no voltage limiting and stops long runs with standard cells
at a crossing. The logic's gates are therefore not in the channel runs. They
are checked by ``logic_sim`` on the flow's gate-level netlist, and their share
of ``power`` comes from the synthesised cells as transistors over the same
sequence of crossings.

``channel_typical`` is missed, because the second spike of its train arrives
while the first one's undershoot still holds ``cross`` high (see "Masking after
a large spike"). The open items, with their best figures, are listed in
``signoff/pending`` and in the results table of ``README.md``.
