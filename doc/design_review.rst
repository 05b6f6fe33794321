Design review
=============

The channel plan was reviewed against the specification before any circuit was
drawn, and again by reading the sequencer cases below. Each finding is kept here
with its failing case, its severity, the fix that the design carries and the
test or run that covers it. The figures in the right-hand column are given in the
datasheet and in ``signoff/pending``, with the run that produced them.

Plan findings
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An off sg13_lv device leaks 10 to 400 pA at ff and 70 C. At 20 pA net on
       the 3 pF hold, ``detect`` errs by 11.9 mV against 7.5 mV at 150 uV and
       ``channel`` by 27 mV over its 3.6 ms span. Gate tunnelling is modelled.
     - blocks ``pt_150``, ``coupling``, ``channel`` at ff_hot
     - Every device on a hold is the lower half of a series pair whose middle
       node is driven by a follower of the hold while the pair is off. Leak code
       0 has no programmed leak.
     - ``detect`` (``drift_v_per_s``), ``coupling`` and ``channel`` at ff_hot
   * - R2
     - The offset line took the median of the worst of 20 seeds, not a bound, so
       ``pt_150_mismatch`` would fail on its fixed seeds with 30 to 60 %
       probability.
     - likely blocks ``pt_150_mismatch``
     - The peak-to-trough offset is budgeted at 3 sigma, at most 1.1 mV per
       detector including the summing mirrors.
     - ``pt_150_mismatch``, ``pt_800_mismatch``; ``detect`` prints ``offset_mv``
   * - R3
     - A capacitor at the detector OTA output leaves about 10 degrees of margin
       with boost on. A capacitor from the OTA output to the hold couples about
       10 mV of gate swing onto it.
     - blocks the detector phase-margin rows
     - A series resistor with the hold capacitor puts a zero at or below the OTA
       output pole. The OTA senses the rectifier drain, where leak and boost are
       injected, and nothing else joins the OTA output to the hold.
     - ``peak_phase_margin``, ``trough_phase_margin`` swept from 3 pA to boost
       plus leak code 3; ``coupling``
   * - R4
     - The comparator bench timed the edge that starts every event (``cross``
       rising) at 20 mV of overdrive only, where weak-inversion drive is 3.9
       times stronger than at 5 mV.
     - blocks ``comparator_delay`` (mis-measured)
     - Two steps, each ending 5 mV past the threshold, and the worse delay is
       printed.
     - ``comparator_delay``
   * - R5
     - With inverting wiring, a negative-going spike shows its peak before the
       crossing, boost drags the peak hold down, and the ``channel`` reference
       window lost the same extreme.
     - blocks ``channel``, ``channel_typical``
     - The amplifier is non-inverting from ``elec``. The ``channel`` reference
       runs from 1 ms before to 2.0 ms after each crossing.
     - ``ac_spike`` (``phase_deg``), ``channel``, ``channel_typical``
   * - R6
     - A window of 66 cycles after the synchroniser ended 2.08 to 2.11 ms after
       the crossing, and the holds stayed live during VALID, so a close second
       spike was merged into the first.
     - blocks ``channel_typical`` for close spikes
     - CAPTURE of 63 cycles, ``freeze`` during a one-cycle VALID, a four-cycle
       RESET. The dead time of about 2.17 ms is listed in the datasheet.
     - ``channel_typical`` (a spike 2.25 ms after the previous crossing);
       ``logic_sim`` cases ``crossing_in_valid``, ``crossing_in_reset_early``
       and ``crossing_in_reset_late``
   * - R7
     - A change of mode leaves ``amp_out`` tens of millivolts low for up to
       13 ms, which would make a false event, and ``vref_gen`` settles slowly
       after power-up.
     - misbehaviour outside the locked rows
     - After a change of ``mode`` the sequencer blanks crossings for 1024 cycles
       with boost on.
     - ``logic_sim`` cases ``mode_to_lfp`` and ``mode_to_spike`` (blanking
       counted at 1024 cycles, a crossing inside it starts no event). The
       amplifier fails: after a change to LFP mode ``amp_out`` is still far
       below its new rest when the blanking ends, ``cross`` stays high and
       spikes start no event (whole-channel run at tt, design notes); after a
       return to spike mode at ff_hot ``amp_out`` can stay under a threshold
       4 mV under rest after the blanking, and the first spike then loses its
       trough and peak, a case that fails (both listed under ``review-R27``)
   * - R8
     - The noise lines missed the second electrode resistor and the
       pseudo-resistors at 70 C.
     - margin
     - Budget corrected to 7.0 uV at 70 C.
     - ``noise_spike``
   * - R9
     - Area left out the 2 pF load and the ``vref`` filter.
     - cosmetic
     - MOS divider, area corrected to about 28,000 um2.
     - area of the drawn detectors, still to come

Sequencer cases
---------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A crossing shorter than the synchroniser delay (a 52 us ``cross`` pulse
       from a spike whose trough barely passes ``vthr``) let boost return in
       IDLE before CAPTURE, which erased the held trough, and a pulse shorter
       than 30.5 us could fall between clock edges and give no event.
     - blocks ``channel`` for spikes near the threshold
     - A latch set by the rising edge of the raw ``cross`` holds boost off and
       requests CAPTURE, and CAPTURE clears it.
     - ``logic_sim`` case ``short_crossing`` (a 5 us crossing between clock
       edges); a barely-crossing spike in a transistor bench is still to come
       (``signoff/pending``)
   * - S2
     - A restart that looked only at the level of ``cross`` after RESET made a
       second event on the trailing edge of a spike that crossed inside the
       first window, and a slow LFP wave below ``vthr`` gave an event every
       2.2 ms.
     - wrong events, outside the locked rows
     - After RESET the sequencer goes straight to CAPTURE only if ``cross`` rose
       after the previous CAPTURE ended, which the latch records.
     - ``logic_sim`` cases ``held_cross`` and ``chatter``, and the three
       restart cases
   * - S3
     - A boost of 2 nA slews the 3 pF hold by 81 mV in the 122 us of RESET, but
       a full-range spike leaves a hold 320 mV from rest.
     - wrong trough after a large spike
     - Boost is 10 nA, which slews 320 mV in RESET, and the detector loop is
       checked up to that current.
     - ``detector_loop``; a full-range spike followed by a small one in a
       transistor bench is still to come (``signoff/pending``)
   * - S4
     - A nonzero leak code decays both holds between the crossing and ``valid``
       (19 mV at code 1 on an 800 uV spike), and code 3 exceeds the old boost.
     - three of four leak settings unusable
     - The programmed leak flows only while boost is on, so it is off from the
       crossing until ``valid`` ends.
     - ``detector_loop`` to boost plus code 3; ``channel`` at a nonzero code is
       still to come (``signoff/pending``)
   * - S5
     - Every flop took ``rst_n`` directly. A release that reached the settle
       count on one clock edge and the mode pipeline on the next (a skew of a
       few ns across an edge) read as a change of ``mode`` and blanked
       crossings for 1024 cycles (31 ms) after the reset. Found by reading the
       flow's reset tree against its constraints; a zero-delay simulation
       cannot skew the release.
     - events lost for 31 ms after a reset, rarely
     - A two-flop reset synchroniser: ``rst_n`` asserts at once and releases
       the other flops on the second clock edge, and the flow times that
       release's recovery and removal at both corners.
     - ``logic_flow`` (recovery and removal in the slack); ``logic_sim`` case
       ``reset_in_capture`` (a crossing in the first cycle after the release)
   * - S6
     - A crossing in the last two cycles of RESET reaches the state machine
       only after RESET has ended, so the sequencer passes one or two cycles
       in IDLE instead of going straight to CAPTURE (``logic_sim`` case
       ``crossing_in_reset_late``, first cut of the bench).
     - low, timing of a restarted window
     - Kept. The latch holds ``boost`` off through those cycles, so the holds
       capture from the end of RESET as in a straight restart, and the window
       ends 65 to 66 periods after the crossing, as from IDLE. The datasheet
       states which crossings restart straight.
     - ``logic_sim`` case ``crossing_in_reset_late``

Findings on the first landing
-----------------------------

The first landing was reviewed again by reading every netlist, bench and run
log, with short runs to confirm the worst cases. The table gives each finding
with the state of its fix. A finding marked open is listed in
``signoff/pending`` under its own key.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - Gate tunnelling of the 200 um2 input pair drove the input capacitors to
       112 pF (about 149,000 um2 of MIM). With a 200 pF electrode the gain at
       tt falls from 40.18 to 37.28 dB.
     - area, gain across electrodes, ``f_low_lfp``
     - Partly fixed. The input pair is 50/4 um (200 um2), which holds the
       net gate current within 1.7 pA in LFP mode at every corner but leaves
       10 to 43 pA in spike mode. The capacitors stay at 1 pF and 112 pF,
       because the lower corner cannot fall below Ig / (2 pi n UT Cf) and
       0.5 pF already put ``f_low_lfp`` at 18.3 Hz at ff_hot. The gain with
       a 200 pF electrode is 36.9 to 37.5 dB (design notes, "Input pair
       shaped for gate current").
     - ``ac_spike`` prints ``gain_200p_db``; ``benches/lna_gate.sp`` prints
       the gate current; the capacitor size stays open (``review-R10``)
   * - R11
     - The spike mode did not high-pass: its lower corner was 3.2 Hz at tt and
       2.1 Hz at ss_cold, so a local field potential reached the threshold.
     - the channel's function, ``channel``
     - The pseudo-resistor bias is now a replica of 640 narrow 0.15/40 um
       devices fed with 10 nA in spike mode and about 0.3 nA in LFP mode. The
       wide 150/20 um replica ran in moderate inversion and did not track the
       narrow pseudo-resistors.
     - ``ac_spike`` and ``ac_lfp`` at every corner (``f_low_hz``)
   * - R12
     - ``vref`` sat 65 to 165 mV below its divider, because the 0.15/1000 um
       filter device drew 0.4 to 1.2 nA into its own gate. This was the cause of
       the failed operating point of the amplifier.
     - ``amp_out`` near mid-supply, every bench's operating point
     - The filter is a 0.15/130 um PMOS in strong inversion with 20 pF. Its own
       gate current drops at most 3.8 mV (ff_hot), and the corner lies between
       54 and 313 Hz.
     - ``ac_spike`` prints ``rest_v``; ``psrr``
   * - R13
     - The channel runs started from initial conditions with a threshold fixed
       from the tt operating point, while the amplifier settled over tens of
       milliseconds, so no event was found.
     - ``channel``, ``channel_typical``, CI time
     - The channel decks start from the converged operating point with the
       sequencer in reset and boost asserted, set ``vthr`` 4 mV below their own
       settled ``amp_out``, and start the first spike 1.15 ms after reset is
       released. The threshold ramps from 0 V during the first 20 us, because
       the operating point does not converge with the comparator near its trip
       point.
     - ``channel`` at every corner, ``channel_typical``, ``power``. These
       runs now start from the operating point, and ``channel_train`` at tt
       ran both events of ``channel`` at ff_hot (error ratio 0.309), but at
       tt and ss_cold the runs stop at their first crossing or leave the
       sequencer in a wrong state there, so ``channel_typical`` and
       ``power`` have no figure yet (listed under the rows in
       ``signoff/pending``). The operating point at ss_cold converges.
   * - R14
     - ``detect`` at ss_cold and in 9 of 20 seeds measured an amplifier that had
       not settled.
     - ``pt_150``, ``pt_800`` and the mismatch rows unproven
     - ``detect``, ``coupling`` and ``ripple`` give no figure unless the
       amplifier's swing is at least half of 100 times the source's and
       ``amp_out`` moves less than 1 mV in the millisecond before each
       spike. ``detect`` moved its second spike to 4 ms, ``coupling`` runs
       each polarity from its own operating point, and ``ripple`` starts
       its spikes 3 ms after the ripple.
     - ``detect``, ``coupling``, ``ripple`` (``amp_swing_ratio_*`` and
       ``baseline_drift_mv_*``) at every corner and over 20 seeds
   * - R15
     - The leak codes never reach the holds while ``boost`` is low.
     - the programmable leak
     - Each detector has a guarded leak switch of its own on the rectifier
       drain, enabled by any nonzero code, and an off branch has its foot
       lifted to the supply. Codes 1 to 3 decay at 7.5 to 24, 61 to 189 and
       633 to 1679 V/s over the corners (schematic).
     - ``detect`` prints ``leak_peak_v_per_s`` and ``leak_trough_v_per_s``
       at code 3 with the rectifiers frozen
   * - R16
     - ``detector_loop`` skips 3 nA and 10 nA, where the peak loop has 46.2 and
       43.3 degrees at ff_hot, and scores a missing crossing as 90 degrees.
     - ``peak_phase_margin``
     - The sweep holds 3 pA, 30 pA, 0.3 nA, 1 nA, 3 nA, 10 nA, boost, and
       boost with leak code 3, and a point without a unity-gain crossing
       scores 0 degrees. The peak loop was open at 3 pA at ff_hot because
       4.7 pA of overlap tunnelling from its 12/4 sensing device kept the
       rectifier off; a 6/8 device and smaller mirrors give 49.4 degrees at
       worst on the schematic, and the trough loop 54.1 (design notes,
       "Peak loop open at 3 pA"). On the extracted detectors the margins
       are lower and listed in ``signoff/pending``.
     - ``detector_loop`` at every corner; ``peak_phase_margin`` is listed in
       ``signoff/pending``
   * - R17
     - The amplifier benches load ``amp_out`` with 60 fF instead of the
       detector and comparator input devices.
     - margin of ``f_high_spike``
     - Every amplifier bench includes ``benches/frontend.sp``, which loads
       ``amp_out`` with both detectors, the comparator and 0.5 pF of reader.
       ``detect``, ``coupling`` and ``ripple`` still carry their own copy of
       the front end, with 20 fF in place of the comparator's input devices
       (``detector-bench-harness`` in ``signoff/pending``).
     - ``ac_spike``, ``ac_lfp``, ``noise_spike``, ``noise_lfp``, ``psrr``,
       ``lna_loop``
   * - R18
     - 20 mV of 100 kHz supply ripple moved the held peak-to-trough by 117 mV
       at tt.
     - the channel beside switching logic
     - The gigaohm ``vref`` node of R12 is gone. The node that still
       rectifies is ``vref``, which rises about 3 mV in the first
       millisecond of ripple at tt; its filter device was not changed, and
       the stretch row misses at ss_cold (3.61 mV).
     - ``ripple`` at every corner
   * - R19
     - CI took 50 minutes and 200 minutes of CPU time on a clean clone.
     - CI
     - The timestep collapsed where a step took a switching standard cell or
       the comparator's Schmitt trigger in one Newton solve, because the kit's
       PSP model has no voltage limiting (design notes, "Standard cells stop
       ngspice at clock edges"). The whole-channel runs now co-simulate the
       sequencer's RTL (R24) and take 30 to 48 s each, and the comparator's
       output carries 1 pF (C2). ``power`` takes 258 to 356 s, most of it for
       the sequencer's cells alone. The clean-clone CI took 9.6 minutes and
       55 minutes of CPU time (7.3 and 44 minutes in an earlier run of the
       same benches). With the logic's bench and flow, the clean-clone runs of
       commits 4df58f2 and 99484d9 took 27.2 and 23.9 minutes, and 138 and
       122 minutes of CPU time, over the 120 minutes of the plan
       (``ci-time``).
     - ``.ci/run`` wall time and CPU time in the README
   * - R20
     - ``psrr`` printed 639 dB for ``vddd`` in LFP mode, where nothing of the
       amplifier is on ``vddd``. CAPTURE ends 1.953 to 1.984 ms after the
       crossing.
     - low
     - ``psrr`` no longer computes a ``vddd`` figure in LFP mode. The
       synchroniser was already counted. A short Icarus run of
       ``rtl/sequencer.sv`` at eight crossing phases (not kept in the
       repository) put ``valid`` 1.987 to 2.010 ms after the crossing,
       because CAPTURE starts on the third clock edge, not the second, so
       the window ends 65 to 66 clock periods after the crossing, 1.984 to
       2.014 ms. A window counted in whole periods of
       the 30.518 us clock cannot fit the 30 us range, so its last 4.2 us
       stay open.
     - ``psrr``; ``channel`` prints ``window1_ms`` and ``window2_ms``; the
       window's range is replaced by R26

Findings on the drawn detectors
-------------------------------

The landing with the drawn detectors was reviewed by reading every netlist,
bench, run log and the rendered layout, with short runs of the loops at both
ends of the range, of the amplifier on large spikes and at power-up, and of
the whole channel with the sequencer's RTL co-simulated. A finding marked open
is listed in ``signoff/pending`` under its own key.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - ``detector_loop`` holds its input at 0.6 V only. At 0.25 V the trough
       loop has 30.8 deg at 10 nA at ss_cold, and the peak loop has no
       unity-gain crossing at 3 pA at ff_hot. At 0.89 V the trough loop has
       no crossing at 3 pA at ff_hot.
     - blocks ``peak_phase_margin``, ``trough_phase_margin`` over the range
     - Fixed. ``detector_loop`` runs 0.25 V, 0.6 V and 0.25 V below ``vdd``
       at each current and scores the worst point; a point without a
       crossing fails. The sensing pairs' drains are cascoded to the input
       level, the PMOS pairs' wells sit on their tail, the tails are 70 nA
       (peak NMOS) and 25 nA (trough PMOS), and the peak guard limiter is two
       0.45/50 um devices. Worst margins 48.1 deg (peak, 10 nA, top of the
       range, ff_hot) and 47.9 deg (trough, 10 nA, 0.25 V, ss_cold), every
       3 pA point crossing. Cost: ``pt_150`` at ff_hot rose from 0.35 to
       0.56 (design notes).
     - ``detector_loop`` at every corner over level and current (extracted);
       ``detect``, ``range``, ``coupling``
   * - R22
     - No bench drives the amplifier beyond 800 uV. A 3 mV spike at ss_cold
       gives 0.82 of the linear peak-to-trough and leaves ``amp_out`` 59 mV
       under rest more than 1 ms later, because a single-device
       pseudo-resistor conducts at that swing.
     - function on large spikes
     - Partly fixed. ``large_signal`` (review bench, every corner) prints the
       amplifier's own peak-to-trough against 100 times the source and the
       distance of ``amp_out`` from rest 1 ms after spikes of 1, 2 and 3 mV.
       With a single device it was 0.92, 0.88 and 0.85, and 7.5, 25.4 and
       53.6 mV under rest at tt. The feedback path now has a tracking
       pseudo-resistor beside the fixed-gate one: 0.934, 0.878 and 0.796, and
       3.8, 10.0 and 15.7 mV at tt (14.8 mV at 2 mV, ss_cold, is the worst).
       A linear 170 Hz high-pass alone is 3.0, 6.0 and 9.0 mV under rest at
       tt, so the 5 mV aim at 2 mV cannot be met at this corner frequency,
       and the 5 % aim is still missed (design notes, ``channel_train``).
     - ``large_signal`` at every corner; the pseudo-resistor still to come
       (``review-R22``)
   * - R23
     - The second event of ``channel_train`` was never read. After the
       800 uV spike ``amp_out`` stays under the threshold until 3.76 ms at
       tt, so the 400 uV spike at 3.46 ms starts no event, and its event
       starts at the next rising edge of ``cross`` (4.43 ms).
     - blocks ``channel_typical``
     - The record runs to 6.8 ms, past the second ``valid``. The second
       event captures only the undershoot after its spike and gives 3.30, so
       ``channel_typical`` is open. ``channel`` prints the undershoot after
       800 uV and the time it holds ``amp_out`` under the threshold, for the
       datasheet. The undershoot is about twice that of a linear high-pass,
       which points at R22. Fixed by the tracking pseudo-resistor on the
       feedback path with its wells moved (attempts 2 and 3, design notes):
       the 400 uV spike starts its own event and ``channel_typical`` gives
       0.078 at tt (``signoff sim``, schematic amplifier, extracted
       detectors).
     - ``channel_train`` at tt; ``channel`` at every corner
       (``undershoot_800_mv``, ``masked_800_ms``)
   * - R24
     - With the sequencer as standard cells, the kit's PSP model (no voltage
       limiting) stops the whole-channel runs at a crossing or leaves a flop
       in a wrong state, so ``channel``, ``channel_typical`` and ``power``
       have no figure at every corner.
     - blocks three rows and CI time
     - The whole-channel decks co-simulate the sequencer's RTL under Icarus
       (``d_cosim``) with every analog block as transistors, behind bridges
       with one threshold, ``boost`` inverted through the operating point,
       one analysis a deck and integration of order 2. ``power`` adds the
       logic's supply from its cells as transistors. The comparator output
       carries 1 pF so that its regeneration is resolved in time (change C2).
     - ``channel`` at every corner, ``channel_train`` and ``power`` at tt;
       ``.ci/run`` time in the README
   * - R25
     - The bias bank's comments on its pseudo-resistor replica and leak
       reference do not match the simulated drives. Leak code 1 runs at
       20 V/s (peak) and 8.4 V/s (trough) against 10 V/s designed. The LFP
       lower corner is 9.69 Hz at ff, 70 C and 1.14 V.
     - low
     - Fixed. The bias bank's comments give the simulated currents and the
       replica's drive against the feedback devices, and the datasheet gives
       each code's measured rate for both holds at every corner (code 1 at
       tt: 20.3 V/s peak, 8.4 V/s trough).
     - ``detect`` at each code; ``make crossings`` (``review-R25``)
   * - R26
     - A window counted in whole periods of the 30.518 us clock from an
       asynchronous crossing spreads its end over one period, so the 30 us
       range asked for in R20 cannot be met.
     - low, in the plan
     - The window must end within half a period (15.26 us) of 2.0 ms at
       every phase of the crossing. It ends 65 to 66 periods after the
       crossing, 1.9836 to 2.0142 ms, so a crossing less than 1.10 us before
       a clock edge ends it up to 1.10 us short of that range. An end on the
       falling edge for crossings in the second half of a period would close
       it, and is not built.
     - ``logic_sim`` at eight phases, 1.9 to 28.6 us before the edge: 1.98555
       to 2.01225 ms on the RTL and the flow's netlist (``review-R26``)
   * - R27
     - With the supplies ramped in 100 us and reset released at 1.1 ms,
       ``amp_out`` is within 5 mV of rest only after 145 ms, a spurious event
       fires at 2.9 ms and ``cross`` then stays high. A mode change jumps
       ``amp_out`` by 212 mV.
     - start-up and mode change
     - No fast settle is built. In spike mode ``amp_out`` crosses rest near
       295 ms, falls to 36.6 mV under it at 0.72 s and is within 5 mV only
       after 1.16 s; spurious events fire at 5.4 and 330 ms.
     - ``make powerup`` (``benches/records.toml``), outside CI, and its
       spike-mode deck run to 1.25 s (``review-R27``)
   * - R28
     - In spike mode a 0.5 mV, 20 Hz field potential reaches ``amp_out`` as
       about 6 mV and fires an event at a threshold 4 mV under rest. Supply
       ripple of 20 mV at 100 kHz makes ``cross`` toggle.
     - low
     - Fixed in the datasheet. ``ac_spike`` prints the spike mode's
       attenuation at 10, 20 and 50 Hz (25.8, 20.0 and 12.3 dB at tt, 17.3 dB
       at 20 Hz and ss_cold), ``channel`` the undershoot after 800 uV, and the
       datasheet gives the threshold that both need. The comparator has no
       input hysteresis, so supply ripple at 100 kHz still toggles
       ``cross``.
     - ``ac_spike`` (``atten_*_db``, printed for review); datasheet, "Slow
       waves in spike mode"; the ``ripple`` stretch row
   * - R29
     - Co-simulated runs printed "Error: time reversal ... in Icarus Shim
       VPI" at a rising edge of ``cross``, with the analog time about 1 ns
       behind the Verilog time, and ``signoff`` voids such a run.
     - voids ``channel`` runs by chance
     - ``d_cosim`` answers at once and asks ngspice to redo a step that ran
       past its delay, and a redo cut short lands behind Icarus. A narrow
       spike at ff_hot reproduced it with a 1 ns delay, 1 ns clock edges and
       the comparator without its output capacitor. Each of ``delay=10n``, a
       10 ns Verilog precision and the 1 pF output removed it. The harness
       keeps ``delay=10n``, the 1 pF output and 10 ns clock edges at 1 ps
       precision (design notes, "Time reversal in the co-simulation").
     - the narrow spike as the third event of ``channel`` at every corner

Findings while building
-----------------------

Found in the project's own runs rather than at a review. A finding marked open is
listed in ``signoff/pending`` under its own key.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The LFP-mode operating point of ``psrr`` had no converging method in
       some mismatch seeds (seeds 24, 38 and 42 of 1 to 60 with one
       pseudo-resistor per path; 13, 18, 42, 44 and 52 with the tracking
       pseudo-resistor, so that one of signoff's 20 seeds failed); gmin
       stepping failed near 0.01 S, and the transient fallback then read 15
       to 50 dB.
     - blocks changes to the amplifier and bias bank
     - Fixed. The failures follow the input pseudo-resistor's p+ diffusion on
       the input node facing a well elsewhere: with its well on the input
       node, seeds 1 to 60 all converge (design notes). That well lifts the
       inputs' level, and the input device is 0.15/55 um to keep the LFP
       lower corner under 10 Hz at ff_hot.
     - ``psrr`` LFP mismatch (20 seeds); a per-seed LFP operating point of
       seeds 1 to 60 outside signoff

Changes after the first landing
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The hold capacitors grew from 3 pF to 4 pF for the extracted peak
       loop's margin at ff_hot. Boost now slews 2.5 mV/us, and in the
       122 us of RESET it moves a hold 305 mV, against the 320 mV that a
       full-range spike can leave (S3). Every leak code decays 0.75 times
       as fast.
     - margin, outside the locked rows
     - None yet.
     - a full-range spike followed by a small one, still to come
       (``channel-full-range`` in ``signoff/pending``)

   * - C2
     - The comparator output carries 1 pF of cap_cmim. Its Schmitt trigger
       regenerated in a few nanoseconds, and a step that took that in one
       Newton solve stopped the co-simulated ``channel`` at ss_cold. The edge
       on ``cross`` now rises in 152 ns and falls in 51 ns (10 to 90 % at
       ss_cold), and the delay for 5 mV of overdrive is 0.94 to 1.15 us over
       the corners.
     - margin, outside the locked rows
     - Kept, because the delay stays far inside its 20 us limit. The cost is
       about 650 um2 of MIM.
     - ``comparator`` and ``channel`` at every corner
