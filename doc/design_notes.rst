Design notes
============

Each entry gives a design failure that was met while the channel was built, its
cause and the fix. Where a limit is still missed, the attempts at it are listed
with what each gave. Every figure names the run that made it; all are schematic
simulations unless an entry says otherwise.

Amplifier
---------

Gate tunnelling of the input pair sets the lower corner
   The kit models gate tunnelling. A 400 um2 sg13_lv PMOS input device leaks
   about 13 pA at tt and 30 to 370 pA over the corners, and that current must
   flow through the pseudo-resistor on its input. The incremental resistance
   of a pseudo-resistor that carries a current I is at most about n UT / I,
   so with 100 fF of feedback the lower corner rose to 2 to 3 kHz. A DC bench
   of gate current against W and L showed that the current scales with area,
   not with W, so a long and narrow device does not help. The fix scales both
   capacitors tenfold (112 pF input, 1 pF feedback) with an input pair of
   200 um2, since reshaped to 50/4 um (below). The cost is area, about
   149,000 um2 of MIM for the input capacitors.

Spike-mode noise at 70 C (limit 9 uV)
   #. 10/1 inputs with 10 pF and 100 fF: 19.6 uV at tt, 21.8 uV at ff_hot.
   #. 60/2 inputs with 1 pF feedback: 8.15 uV at tt, 10.74 uV at ff_hot.
   #. 100/2 inputs with 1 pF feedback: 7.35 uV at tt, 10.04 uV at ff_hot.
      A mirror ratio of 1 with a 1.44 uA tail gave 10.26 uV, and 0.5 pF of
      feedback 10.20 uV.
   #. The OTA at 5.15 uA in spike mode (270 nA into the bias bank's LNA
      branch instead of 150 nA) and the regulated-cascode boosters at 1/40
      instead of 1/5 (kept): 6.86 uV at tt, 6.54 uV at ss_cold and 7.82 uV
      at ff_hot. At 1/5 the bottom mirror drains sat at 0.13 to 0.21 V at
      ff_hot, in triode, so the boosters put their noise into the output;
      at 1/40 the drains sit near 0.26 V. With 180 nA of bias the figure at
      ff_hot was 8.82 uV, too near the limit.

   The higher current needs a wider PMOS output mirror (8/24 instead of
   4/24), because at 1.5 uA the 4/24 device pulled its gate node to 0.29 V
   at ss_cold and ``psrr_spike`` fell to 36.8 dB there. Figures from
   ``signoff sim signoff/baftrack.toml noise_spike`` and ``psrr`` at each
   corner, schematic, with the amplifier loaded by the real detector and
   comparator inputs.

LFP lower corner (limit 10 Hz)
   #. ctl tied to the mid-supply node: the operating point fails.
   #. 0.39 nA of pseudo-resistor bias: 18 Hz at tt, 66 Hz at ff_hot.
   #. 4.5 nA: 3.4 Hz at tt, 11.2 Hz at ss_cold, 33.3 Hz at ff_hot.
   #. About 0.3 nA into the narrow replica of the spike-mode fix below:
      4.2 Hz at tt, 3.3 Hz at ss_cold, 37.8 Hz at ff_hot.
   #. The input pair reshaped to 50/4 um (below) and the LFP bias at about
      0.2 nA (a 0.15/900 um mirror, kept): 2.73 Hz at tt, 2.44 Hz at
      ss_cold and 9.18 Hz at ff_hot. A 0.15/1200 um mirror gave 8.5 Hz at
      ff_hot but lost the LFP operating point at ss_cold.

   The input gate current sets a floor on the pseudo-resistor conductance in
   both modes, so the LFP corner at ff_hot follows the pair's gate current
   more than its bias.

Input pair shaped for gate current
   The net gate current of a thin-oxide PMOS has a source part (overlap and
   channel tunnelling) that grows steeply with the source-gate voltage, and
   a drain-overlap part of the other sign that grows with the gate-drain
   voltage and with width. ``benches/lna_gate.sp`` prints it at the real
   bias in both modes (a review deck, not a row). At the same 200 um2 of
   flicker area:

   ==========  =========================  =========================
   Corner      100/2 um, spike / LFP      50/4 um, spike / LFP
   ==========  =========================  =========================
   tt          +8.7 / -0.37 pA            +21.0 / +1.36 pA
   ss_cold     +4.0 / +1.05 pA            +9.7 / +1.48 pA
   ff_hot      +15.0 / -7.4 pA            +42.9 / -1.68 pA
   ==========  =========================  =========================

   The 50/4 pair holds the LFP mode within 1.7 pA at every corner, where the
   pseudo-resistors are weakest and the gate current sets the corner, and
   leaves 10 to 43 pA in spike mode, where the stronger bias absorbs it.
   The drain voltage that nulls the current moves the other way over the
   corners from the NMOS load's drain, so one pair shape and one load
   cannot hold both modes within 2 pA. PMOS cascodes on the pair drains,
   biased from a diode stack, were bistable and are not kept.

   The capacitors are not reduced. A pseudo-resistor carrying a current I
   has an incremental conductance of at least I / (n UT), so the lower
   corner cannot fall below Ig / (2 pi n UT Cf). At ff_hot a 10 Hz LFP
   corner with 0.2 pF of feedback (20 pF inputs) needs under about 0.5 pA.
   With 0.5 pF of feedback and 56 pF inputs ``f_low_lfp`` rose to 18.3 Hz
   at ff_hot (``f_low_spike`` 255 to 378 Hz, ``gain_200p_db`` 38.3 to
   39.0 dB against 40.2 to 40.5 dB with 1 nF), so the capacitors stay at
   1 pF and 112 pF. With a 200 pF electrode the gain is 37.2, 36.9 and
   37.5 dB at tt, ss_cold and ff_hot, about 3 dB below the 1 nF gain.

Amplifier benches share one front end
   ``benches/frontend.sp`` holds the electrode models, the bias bank,
   ``vref_gen``, the amplifier and its real loads: both detectors (boosted,
   as in IDLE) and the comparator on ``amp_out``, 0.5 pF of reader and
   100 fF on each hold. The real loads lowered ``f_high_spike`` at tt from
   10.9 to 9.8 kHz with the old OTA. They also made the DC solution
   fragile, so the front end sets nodesets at mid-supply on ``vref``,
   ``amp_out``, the holds and the amplifier inputs, near the boosted levels
   on the rectifier gates, and on the three bias-bank cascode sources that
   float while their branch is off.

   The threshold caused the remaining failures. Plain Newton turns the
   whole solution into NaN within its first iterations, so every operating
   point comes from gmin stepping, which starts near 0 V. On that path
   ``amp_out`` rises through a fixed threshold, the comparator's Schmitt
   trigger regenerates and folds the path, and the stepping stalls. The LFP
   rest level spreads by about 20 mV with mismatch, so with ``vthr`` fixed
   10 mV below mid-supply 8 of 21 ``psrr`` operating points at tt fell back
   to ngspice's transient operating point (12 of 20 seeds at 4 mV).
   Removing the comparator, or a threshold at 0 V, made every one converge.
   The front end therefore sets ``vthr`` 10 mV below ``amp_out`` through a
   DC-only low-pass, far below the lowest AC frequency, as the channel decks
   set it from their own operating point. Every one of the 21 ``psrr``
   operating points at tt and 20 at ff_hot now converge by gmin stepping.
   In LFP mode at ss_cold 9 of 20 seeds still fall back to the transient
   operating point, by another path: the picoampere input nodes are pulled
   low during the stepping and the boosted detectors follow ``amp_out``.
   Signoff runs mismatch at tt only, so no row carries this, and it is not
   fixed.

Gain from the pins above the band of ``gain_spike``
   Every gain, band and noise figure is taken from the source through the
   electrode model of ``benches/frontend.sp`` (20 kOhm in series with 1 nF,
   10 GOhm across it), and the README and datasheet did not say so. The
   1 nF divides against the 112 pF input capacitor, so from the ``elec`` and
   ``ref`` pins the gain is higher: a copy of ``ac_spike`` with 1 F in place
   of both 1 nF capacitors (``signoff sim`` outside the configuration,
   schematic, circuit of 04d6a14) gave 41.02, 41.08 and 40.89 dB at 1 kHz at
   tt, ss_cold and ff_hot, against 40.10, 40.07 and 40.05 dB with 1 nF. The
   specification takes the gain through its electrode model, so the row is
   met; the documents now name the electrode and give the gain from the
   pins.

LFP operating point lost
   The first bias bank switched its mode branches with series switches, which
   left the cascode drains with no DC path in LFP mode. The branches are now
   switched at the bottom mirror gate.

Pseudo-resistor with a floating middle node
   A series pair of PMOS devices kept the operating point from converging at
   weak bias. Each pseudo-resistor is now one 0.15/40 um device.

Reference sagged under its own gate current
   The first ``vref_gen`` filtered the divider through a 0.15/1000 um PMOS
   with its gate at vss. That device drew 0.4 nA (tt) to 1.2 nA (ff_hot) from
   its channel into its gate, so ``vref`` sat 65 to 165 mV below the divider,
   and a second DC solution with ``vref`` near vss appeared. This was the
   cause of the amplifier's fragile operating point. The drop of a
   strong-inversion filter device grows with the square of its length and
   falls with the square of the filter capacitance, so the filter is now a
   0.15/130 um PMOS with 20 pF. In a block bench with a 10 pA load on ``vref``
   (not committed) it gave a corner of 54 Hz (ss_cold), 169 Hz (tt) and
   313 Hz (ff_hot) and a drop of at most 3.8 mV (ff_hot), and 16.6 dB of
   extra rejection at 1 kHz. The plan's corner under 5 Hz is not kept: with a
   resistance low enough for a few millivolts of drop it would need hundreds
   of picofarads, and the 1 kHz supply rejection only needs the corner well
   below 1 kHz. ``ac_spike`` now prints the rest level: 0.5994 V at tt,
   0.5695 V at ss_cold and 0.6732 V at ff_hot against ``vdda/2`` of 0.6,
   0.57 and 0.66 V (``signoff sim ... ac_spike`` at each corner).

Supply ripple moves the reference
   The ripple stretch row is missed at ss_cold (3.61 mV against 2 mV, with
   1.77 mV at tt and 0.20 mV at ff_hot, ``ripple`` at each corner on the
   schematic detectors). Under ripple the amplifier's own trough dips 5.4 mV
   deeper during the 150 uV spike and the held trough follows it by 4.1 mV,
   so the shift comes from ``amp_out``, not from a detector. The node that
   rectifies is ``vref``: in a 1 ms run of the ripple deck at tt (10 us
   averages) ``vref`` rose from 0.5941 to 0.5972 V while the amplifier
   inputs moved 0.06 mV and the divider tap 0.2 mV. The likely mechanism,
   not examined, is the 0.15/130 um PMOS filter device, whose conductance
   and well voltage both move with ``vdda``. The ripple deck now starts its
   spikes 3 ms after the ripple, when the drift has slowed to 0.1 to 0.5 mV
   per millisecond. Nothing was changed in ``vref_gen`` for this row.

Spike-mode lower corner
   The spike mode did not high-pass (3.2 Hz at tt). Raising the replica
   current of the old 150/20 um replica gave a corner that grew faster than
   the current and spread widely over the corners, because the wide replica
   ran in moderate inversion and the narrow pseudo-resistors do not share its
   threshold. Runs of ``ac_spike`` at tt, ss_cold and ff_hot:

   #. 40 nA into the wide replica: 934, 1004 and 1064 Hz.
   #. 10 nA into the wide replica: 85, 52 and 224 Hz.
   #. 20 nA into the wide replica: 255, 208 and 439 Hz.
   #. 10 nA into 400 devices of 0.15/40 um: 236, 280 and 259 Hz.
   #. 10 nA into 640 devices of 0.15/40 um (kept): 154, 185 and 194 Hz.

   The LFP branch then needed far less current. About 0.9 nA (a 0.15/200 um
   mirror) gave 10.0, 7.3 and 43 Hz, and about 0.3 nA (0.15/600 um, kept)
   gave 4.2, 3.3 and 37.8 Hz. At ff_hot the input pair's gate current, not
   the bias, sets the conductance of the pseudo-resistors, so ``f_low_lfp``
   is still missed there.

Operating point of the whole channel
   With the reference repaired, the analog channel converges by dynamic gmin
   stepping at tt, but the whole channel with its sequencer still failed every
   DC method, and the solver returned NaN on every node, also from a nodeset
   of every analog node taken from a converged run. Cutting one connection at
   a time showed the cause. The channel converges without the comparator's
   link to the sequencer, and with the link when ``vthr`` is 0 V, but not
   with ``vthr`` at 0.3 V or 4 mV under ``amp_out``. A standard-cell input on
   the comparator output, with the comparator's input pair on, is enough to
   break it. The channel decks therefore start the threshold at 0 V and ramp
   it to its level within 20 us, before reset is released. The operating
   point then converges by dynamic gmin stepping in about 15 s at tt and
   ff_hot.

   At ss_cold it still fails, so ``channel`` has no figure there. The analog
   channel without the sequencer converges at ss_cold, but with the sequencer
   every method fails, also with the sequencer's ``cross`` input tied to an
   ideal source, with its ``boost`` and ``freeze`` outputs cut from the
   detectors, and with nodesets at mid-supply on the amplifier and hold
   nodes. The cause is still open.

Detectors
---------

Gate current of the sensing pairs on the rectifier drain
   The 47 um2 input devices leaked 5 to 12 pA at ff_hot onto the drain that
   the OTA senses. Wide NMOS devices at a low gate voltage, PMOS bulks at vdda
   and balanced input geometries bring the net to within about 2 pA.

Output swing limited by an input device on the OTA output
   All four input halves now fold through mirrors into the output, with a
   standing 25 nA branch, so the swing no longer depends on the input common
   mode. Weak-inversion PMOS loads give the NMOS pair headroom at 0.89 V and
   ss_cold.

Phase margin
   The well capacitance of the lower rectifier device on the middle node gave
   43 degrees at 30 pA, fixed by tying its bulk to vdda. With boost on the
   loop had only 28 to 45 degrees, so a switch ties the OTA output to a
   replica of the boosted rectifier gate while boost is high, which lowers the
   loop gain there without moving the hold. A first loop measurement from the
   closed-loop response read about 10 degrees high because of input
   feedforward, and the bench now injects at the rectifier gate of a probed
   copy of the cell.

Trough undershoot
   The nFET rectifier still conducted at the OTA's soft low rail of about
   0.1 V, and the hold undershot by 4 to 10 mV. A follower shift on the outer
   gate fixes it.

Loop margin at high rectifier current
   With the sweep extended to 3 nA and 10 nA and a missing unity-gain
   crossing scored as a failure (``detector_loop``), the trough loop had
   26.7 degrees at 10 nA at tt and 4.9 degrees at ss_cold, with the crossing
   near 1 MHz. By estimate, the 300 kohm zero resistor and the 0.5 pF of sensing
   gates on the rectifier drain make a pole, and the 10 nA shift follower a
   second one. Attempts, worst of the three corners at 10 nA, each from
   ``signoff sim`` of ``detector_loop`` at tt, ss_cold and ff_hot:

   1. follower at 40 nA with a four times wider device: 14.3 degrees
      (ss_cold)
   2. and the zero resistor at 0.5/55 um: 43.2 degrees (ss_cold); at
      0.5/30 um: 38.8 degrees (ff_hot); at 0.5/40 um: 44.0 degrees (ff_hot)
   3. and the zero resistor at 0.5/45 um, about 125 kohm: 46.2 degrees
      (ff_hot), 47.3 (ss_cold), 49.5 (tt), kept

   ``detect`` at tt with the new trough detector gave pt_150 0.168, pt_800
   0.013, and 0.407 and 0.289 over the 20 seeds. In the clean-clone
   ``.ci/run`` that followed, pt_150 at ff_hot rose from 0.754 to 0.912,
   still within its limit of 1 but with less room; the cause of the rise
   was not examined.

   The peak loop then had no unity-gain crossing at 3 pA at ff_hot and
   43.3 degrees at 10 nA there. Zero-resistor attempts (``detector_loop`` at
   the three corners) moved ff_hot and ss_cold against each other: at
   0.5/60 um ff_hot fell to 37.9 degrees, at 0.5/50 um to 33.4; at
   0.5/100 um ff_hot rose to 48.4 but ss_cold fell to 37.1, and at
   0.5/130 um to 23.9.

Peak loop open at 3 pA
   At ff_hot the rectifier was off with 3 pA drawn. About 4.7 pA of leakage
   reached the rectifier drain, more than the current drawn, mostly the
   gate-drain overlap tunnelling of the 12/4 NMOS sensing device, whose drain
   sits near 1.1 V on its diode load (-3.96 pA). At the same 48 um2, 4/12
   turned the net into a 3.6 pA sink through channel tunnelling, and 6/8
   (kept) leaves the rectifier carrying 0.7 pA with nothing drawn, so 3 pA
   has a crossing (58 degrees at 7 kHz, ff_hot). The margin at 10 nA came
   from the pole on the mirror node ``pd``: at ff_hot 8/2 mirror devices
   gave 42.2 degrees, 4/2 46.9, 3/2 48.4 (kept, for offset) and 2/2 50.2.
   In the trough detector the load went from 2/12 to 1/8 (10 nA at ff_hot
   from 46.1 to 54.0 degrees), its rectifier guard from 0.45/10 to 1.5/10,
   and its outer rectifier device from 0.15/20 to 0.15/40, which passed
   1.3 nA at ff_hot with its gate near 30 mV and left the OTA output at its
   low rail at picoampere currents (``pt_150`` at ff_hot from 0.965 through
   0.638 to 0.438). A longer outer peak rectifier device, 0.15/40, lowered
   the high-current crossings into the region where both integrators act,
   and the peak fell to 22.6 degrees at ff_hot, so it was not kept. The
   compensation is unchanged.

   On the schematic the worst margins are now 49.4 degrees (peak) and 54.1
   degrees (trough), both at 10 nA and ff_hot, over 3 pA, 30 pA, 0.3 nA,
   1 nA, 3 nA, 10 nA, boost and boost with leak code 3
   (``signoff sim signoff/baftrack.toml detector_loop --schematic`` at each
   corner). ``detector_loop`` now computes the margin in Python from the
   recorded injections (Middlebrook's combination, the last fall of the loop
   gain through 1), and a point with no crossing scores 0 degrees.

Leak codes reach the drain
   Every leak branch ended on ``smid``, which reached the rectifier drain
   only through the boost switch, so with boost low the guard follower
   supplied the leak and code 3 drifted like code 0. Each detector now has a
   leak switch of its own on the drain (0.15/0.5 um, the lower half of a
   guarded pair), enabled by a NOR of the two code bits, whose source
   ``lmid`` the guard follower drives at code 0. In the peak detector an off
   branch leaked hundreds of picoamperes at ff_hot, where the 3 nA NMOS
   diode sits at 24 mV, which swamped code 1. Attempts at code 1 at ff_hot
   (``detect`` with ``--at leak_case=1``): branches switched at the gate
   like the trough's, 621 V/s; 0.15 um fingers throughout, 4667 V/s;
   grounded gates with foot switches, 258 V/s; the foot of an off branch
   pulled to vdda, 40 V/s with four 0.15/100 um devices and 24 V/s with
   four 0.15/150 um (kept). Decay rates with the rectifiers frozen and
   boost low, in V/s (designed 0, 10, 100 and 1000), from ``detect`` at
   each corner:

   ====  =====================  =====================
   Code  Peak, tt/ss_cold/ff    Trough, tt/ss_cold/ff
   ====  =====================  =====================
   0     0.09 / -0.06 / 1.38    0.26 / 0.17 / -0.25
   1     15.6 / 13.3 / 24.1     11.1 / 7.5 / 23.0
   2     118 / 90 / 189         90 / 61 / 149
   3     940 / 633 / 1679       1051 / 1115 / 968
   ====  =====================  =====================

   The codes are set by mirror ratios alone and spread 1.2 to 3.1 times over
   the corners, untrimmed. These are schematic figures from before the
   detectors were drawn.

Benches that measured an unsettled amplifier
   ``detect``, ``coupling`` and ``ripple`` now give no figure unless the
   amplifier's own swing is at least half of 100 times the source's and
   ``amp_out`` moves less than 1 mV in the millisecond before each spike,
   and they print both checks. To settle, ``detect`` moved its second spike
   from 3 to 4 ms (the tail of the first moved ``amp_out`` by 1.1 mV), each
   ``coupling`` polarity became a run of its own from its own operating
   point, and ``ripple`` starts its spikes at 3 and 6 ms, because the
   ripple moves ``vref`` for about 2 ms after it starts.

Guard current
   A fixed 2 nA guard source gave a dead zone and a snap of the middle node at
   turn-on that stopped the simulation. An off-current-scaled limiter replaces
   it, fed from vdda, because a PMOS limiter fed from the guard collapses when
   the hold is below the PMOS threshold at ff_hot.

Loop margin over the input range
   ``detector_loop`` now runs each current at an input of 0.25 V, 0.6 V and
   0.25 V below ``vdd`` and scores the worst point. On the extracted cells
   (``signoff sim signoff/detectors.toml detector_loop`` at each corner) the
   trough loop had 30.8 degrees at 0.25 V and 10 nA at ss_cold (48.1 at tt),
   the peak loop had no crossing at 0.25 V and 3 pA at ff_hot, and the trough
   loop none at 1.07 V and 3 pA at ff_hot.

   Two causes. Below about 0.35 V only the trough's PMOS pair works, and the
   inner rectifier device, its gate 0.37 V above the drain, sits in triode, so
   ``rmid`` stays on the drain. At 0.6 V ``rmid`` follows the gate, and the
   current into its capacitance cancels the lag of the 0.15/40 outer device
   (25 degrees at 500 kHz at ss_cold). At 0.25 V that lag remains. The
   missing crossings are gate tunnelling of the sensing devices. Their
   drains sat at fixed potentials (the peak's NMOS drain near ``vdda``, the
   trough's PMOS drain on an NMOS diode near 0.2 V), so the overlap current
   swings with the level. With 3 pA drawn at ff_hot the net current into the
   rectifier drain was +8.9, -0.6 and -14.2 pA (peak) and +11.2, -1.5 and
   -16.6 pA (trough) at 0.25, 0.6 and 1.07 V. A tunnelling path to a fixed
   node always has this slope, so sizing alone trades overlap against
   channel tunnelling (the peak's NMOS pair at 2/24 gave -4.5 pA at 0.25 V
   and -20 pA at 0.6 V).

   The sensing devices' drains are now held near the input by cascodes: the
   peak's NMOS pair (12/4) by 1/1 NMOS cascodes gated by ``tailp``, the
   trough's PMOS pair (5/3) by 10/1 PMOS cascodes gated by ``tailn``, and the
   trough's NMOS pair (9/5.4) by 1/1 cascodes gated by ``tailp``. Both PMOS
   pairs, and the trough's cascodes, have their bulk on ``tailp``. The net
   drain current at ff_hot is now +1.5, -1.9 and -10.7 pA (peak) and +2.5,
   +0.1 and -3.2 pA (trough), and the rectifier conducts 4.2 pA (peak,
   0.25 V) and 1.4 pA (trough, 1.07 V) with 3 pA drawn. These currents come
   from the operating point of the ``detector_loop`` deck with a 0 V source
   in each device terminal on the drain, run by hand.

   With the leakage balanced, the peak had 36.1 degrees at 0.25 V and 3 pA at
   ff_hot (crossing 4.5 kHz). The 0.45/10 guard limiter passes 310 pA there,
   because its source on the guard has little body effect at 0.25 V, and all
   of it flows through the outer rectifier device. The gain into ``rmid``
   then has a pole at the inner device's picoampere transconductance and a
   zero at the outer device's, around the crossing. A 0.45/50 limiter gave
   44.9 degrees, two 0.45/50 in series 78.6 degrees (kept). The cost is at
   ff_hot, where the outer device still passes tens of picoamperes after a
   peak while the amplifier output creeps toward its soft upper rail. The
   weaker limiter no longer drains that current, and the hold rises about
   1.4 mV after the peak. ``detect`` at ff_hot gave ``pt_150`` 0.305 with
   the 0.45/10 limiter, 0.470 with 0.45/50 and 0.560 with the kept one
   (0.349 before this change), and ``pt_800`` 0.047, 0.093 and 0.116 (0.053
   before). A follower shift on the outer device, as in the trough, would
   cut that current. On the extracted netlist with a hand-added follower the
   peak lost its crossing at 0.25 V and 3 pA at ff_hot and had 41.8 degrees
   at 0.89 V and 10 nA at ss_cold, so it was not drawn.

   Attempts, ``signoff sim`` of ``detector_loop`` on the extracted cells at
   the three corners:

   1. the cascodes and limiter above, tails unchanged: peak 42.9 degrees at
      0.89 V and 10 nA at ss_cold, trough 44.7 at 0.25 V and 10 nA at ss_cold
   2. and the peak's NMOS tail at 70 nA, the trough's PMOS tail at 25 nA and
      the trough's output load at 0.7/5.6: peak 48.1 degrees (1.07 V, 10 nA,
      ff_hot), trough 50.4 (0.25 V, 10 nA, ss_cold), but ``pt_150_mismatch``
      rose to 0.935 over the 20 seeds
   3. the load back at 1/8 (kept): peak 48.1 degrees, trough 47.9, and
      ``pt_150_mismatch`` 0.708, ``pt_800_mismatch`` 0.392

   The lower tails lower the 10 nA crossing where one pair works alone. With
   the wells on ``tailp``, the cascodes and the limiter row the cells grew to
   10,266 um2 (peak) and 9,383 um2 (trough).

Layout of the detectors
-----------------------

``layout/detectors.py`` reads both detector subcircuits and draws every
device with the kit's PCells in rows that follow a placement plan at the top
of the script. Each MOS row has its tap, and a routing channel above it holds
one Metal3 track per net, with Metal4 columns between rows. The input pairs
are common-centroid with dummies, and the hold capacitor lies over the top
rows with its grounded bottom plate as a shield. The hold runs between ground
tracks, the rectifier drain and OTA output keep an empty track on either
side, and the switching lines take the far side of each channel. A device
that the plan does not name goes into an extra row, and the script says so.
Both cells pass the kit's KLayout DRC and LVS against their subcircuits, and
the capacitance-only extraction replaces the estimated wire loads, which the
drawn subcircuits no longer carry.

Loop margin lost on the extracted detectors
   With the first drawing, ``signoff run signoff/detectors.toml`` gave the
   peak loop 42.4 degrees and the trough loop no unity-gain crossing at
   ff_hot. Removing the extracted capacitance of one net at a time showed
   three causes. The trough's 4/12 NMOS sensing device drew 3.2 pA of gate
   current from the rectifier drain, which with the drawn junctions turned
   the rectifier off at 3 pA (6/8 at the same area restores 98.5 degrees).
   5.9 fF of wiring on the peak's ``rmid`` cost 34 degrees at 3 pA, fixed
   by a 0.45/10 um guard device. The wiring on the peak's OTA output (20 fF)
   and on ``pd`` cost 6 and 2.6 degrees at 10 nA, because a lower crossing
   takes less lead from the hold's zero. Placing the rectifier devices side
   by side cut that wiring to 17.3 fF, but left 43.0 degrees. A larger zero
   resistor moved ff_hot and ss_cold against each other (0.5/105 um gave
   32.7 degrees at ss_cold), so both holds are now 4 pF, which adds lead at
   the ff_hot crossing without moving the ss_cold one. The extracted worst
   margins are 48.6 degrees (peak, 10 nA, ss_cold) and 62.0 degrees
   (trough, 10 nA, ff_hot), and the cells are 9,627 um2 (peak) and
   8,429 um2 (trough), against about 2,500 um2 each in the plan. The long
   leak devices are split into 50 um segments so the leak rows are no wider
   than the others; six 0.15/50 um segments give code 1, since twelve gave
   only 1.3 V/s and eight lost the channel's operating point at ss_cold.
   With the 4 pF holds every code decays about 0.75 times as fast as the
   3 pF figures under "Leak codes reach the drain", and code 1 of the peak
   runs 1.5 to 2.4 times faster than the trough's. Figures from
   ``signoff sim`` of ``detector_loop`` and ``detect`` on the extracted
   cells.

Comparator
----------

Offset sigma close to the limit
   A first 8/2 input pair with 2/5 loads gave 2.14 mV of offset sigma over 20
   seeds, with its upper bound near 3 mV. Doubling both areas gave 1.04 mV over
   20 seeds with the bias bank (``signoff sim ... comparator --samples 20``),
   and the delay rose from 0.58 to 0.78 us at tt.

Tail current high
   The tail runs about 23 % above its 100 nA reference, because drain voltage
   raises the current of a 4/4 sg13_lv NMOS. The budget has room for it.

Stop at fast, hot and low supply
   The ``comparator`` bench at ff with 1.14 V and 70 C once stopped with
   "timestep too small" at 1.088 ms, while the slow ramp that measures the
   offset passed the threshold and the Schmitt trigger regenerated, the same
   simulator failure as in the whole channel (under "Standard-cell sequencer
   in the channel runs"). After the bias bank's amplifier branch was changed,
   the same case ran through (0.834 us in ``make crossings``), so whether it
   stops is a matter of where the steps fall. The comparator's output now
   carries 1 pF, which slows the regeneration (entry "Comparator edge stopped
   the co-simulated runs" under "Whole channel").

Corners outside the three
-------------------------

``make crossings`` runs each block's short bench once outside the three
signed-off corners, with ``signoff sim ... --corner CORNER --at ...``, and
writes ``build/crossings/summary.txt``. It runs ``benches/crossings.toml``,
the channel's configuration with two more corners that set passives against
transistors. Four crossings keep a signed-off corner's process and passives
and change supply or temperature. Schematic figures from the run of the
target on commit 31e627e (the amplifier of the last clean-clone CI, the
detectors before their repair over the input range), with
``ac_lfp`` run by hand at the same settings:

=======================  ===========  ===========  ==========  ==========
Bench and figure         ss, 70 C,    ff, 70 C,    ff, 0 C,    ss, 0 C,
                         1.14 V       1.14 V       1.32 V      1.32 V
=======================  ===========  ===========  ==========  ==========
``gain_spike``           40.07 dB     39.98 dB     40.01 dB    40.06 dB
``f_low_spike``          123.5 Hz     294.4 Hz     310.4 Hz    157.6 Hz
``f_high_spike``         10.84 kHz    12.38 kHz    14.94 kHz   12.71 kHz
``f_low_lfp``            3.73 Hz      7.85 Hz      0.56 Hz     5.48 Hz
``psrr_spike``           46.4 dB      57.9 dB      55.2 dB     63.5 dB
``psrr_lfp``             69.8 dB      60.2 dB      56.5 dB     67.9 dB
``comparator_delay``     1.079 us     0.900 us     0.969 us    1.177 us
``peak_phase_margin``    59.8 deg     51.8 deg     53.7 deg    46.9 deg
``trough_phase_margin``  63.7 deg     62.1 deg     64.9 deg    68.8 deg
=======================  ===========  ===========  ==========  ==========

The loop margins come from the extracted detectors, the other figures from the
schematic. The two corners of passives against transistors, from the same run:

=======================  ==========================  ==========================
Bench and figure         ss, 0 C, 1.14 V, fast       ff, 70 C, 1.32 V, slow
                         passives                    passives
=======================  ==========================  ==========================
``gain_spike``           40.21 dB                    39.96 dB
``f_low_spike``          176.2 Hz                    219.1 Hz
``f_high_spike``         14.86 kHz                   10.71 kHz
``f_low_lfp``            8.52 Hz                     7.62 Hz
``psrr_spike``           65.8 dB                     58.0 dB
``psrr_lfp``             71.8 dB                     59.1 dB
``comparator_delay``     1.107 us                    0.972 us
``peak_phase_margin``    55.3 deg                    56.8 deg
``trough_phase_margin``  60.3 deg                    74.2 deg
=======================  ==========================  ==========================

Spike-mode lower corner at fast and cold
   ``f_low_spike`` misses at ff, 0 C and 1.32 V (310 Hz against 300 Hz),
   where the spike-mode replica current conducts most per finger and the
   input pair's gate current least. The signed-off corners give 145 to
   267 Hz. Not mended, and listed in ``signoff/pending``. The LFP corner of
   0.56 Hz there comes from the same sweep and was not looked into further.

Spike-mode supply rejection at slow and hot
   ``psrr_spike`` misses at ss, 70 C and 1.14 V (46.4 dB against 50 dB; 46.3 dB
   with one pseudo-resistor per path).
   There ``ctl``, the pseudo-resistor bias, carried half of the ``vdda``
   ripple (-5.8 dB, measured on the circuit with one pseudo-resistor per
   path), because the replica's source sits on the mid-supply
   divider, and the amplifier's inverting input carries 18 dB more ripple
   than the non-inverting one. The ripple therefore enters through the
   pseudo-resistors, whose current is the input pair's gate current, largest
   when hot. A replica referred to the filtered ``vref`` would not follow
   the supply, but it would load ``vref``. Not mended, and listed in
   ``signoff/pending``.

Sequencer
---------

The sequencer's own bench (``tb/sequencer_tb.sv``) and reset test
(``tb/sequencer_reset_tb.sv``) run in Icarus on the RTL and on the stock
flow's gate-level netlist with the kit's cell models (``logic_sim``). The flow
(``flow/``) places and routes it on ihp-sg13g2 and times it at the slow and
fast Liberty corners with a 5 % derate (``logic_flow``).

Reset released without a synchroniser
   Every flop took ``rst_n`` as its asynchronous reset, and the flow bounded
   only the spread of its release (10 ns). A release that reached the settle
   count on one clock edge and the first flop of the mode pipeline on the
   next would, with ``mode`` high, read as a change of ``mode`` three cycles
   later and blank crossings for 1024 cycles. Found by reading the routed
   reset tree against the constraints; zero-delay simulation cannot skew
   the release. A two-flop reset synchroniser now releases every other flop
   on the second clock edge after ``rst_n`` rises, and the flow times that
   release's recovery and removal like any path. Crossings during reset and
   until that edge start no event.

Crossing late in RESET
   The first cut of the bench expected every crossing during VALID or RESET
   to start CAPTURE at the end of RESET and to end its window 63 periods
   later, as the plan words it. A crossing in the last two cycles of RESET
   reaches the state machine through the synchroniser only after RESET has
   ended (case ``crossing_in_reset_late``, 2.5 periods into RESET: ``valid``
   64 periods after RESET, on the RTL and on both netlists). The sequencer
   is kept as it is, because the latch holds ``boost`` off through the one
   or two cycles of IDLE, so the holds capture from the end of RESET as in a
   straight restart, and the window then ends 65 to 66 periods after the
   crossing, as for a crossing in IDLE. The bench now expects that window for
   the late case, and the datasheet states which crossings restart straight.

Crossing latch unknown in RTL simulation
   The latch clears on an edge of its clear. A bench that held ``rst_n`` low
   from time 0 without an edge left the latch and ``boost`` unknown until the
   first crossing (case ``idle_crossing``, first cut), while the gate-level
   netlist was clean. Both benches drive ``rst_n`` from X to 0 at time 0.

Window at eight phases
   ``logic_sim`` crosses at eight phases, (k + 0.5)/8 of a period before a
   clock edge. The window ends 1.985550, 1.989365, 1.993179, 1.996994,
   2.000809, 2.004623, 2.008438 and 2.012253 ms after the crossing, the same
   on the RTL and on the flow's netlist, all within half a period of 2.0 ms.
   A crossing less than 1.10 us before an edge (not among the eight) ends it
   up to 1.10 us earlier than that, by analysis (``review-R26``).

Clock groups dropped the bounds
   With plain ``set_clock_groups -asynchronous`` between ``clk`` and
   ``cross``, OpenSTA let the groups override ``set_max_delay`` between
   registers, so the synchroniser and latch-clear paths showed as
   unconstrained and only the comparator-to-``boost`` bound held. The groups
   now take ``-allow_paths``. Input and output delays of 1000 ns at first
   made every bound fail by about 990 ns, because OpenSTA adds a port's delay
   into ``set_max_delay``, so the asynchronous ports have zero delay. The
   two ``clkload`` cells of the clock tree drive no net and have no
   parasitics, and the timing script allows only such drivers to be
   unannotated.

Older Icarus on the system path
   ``/usr/bin`` holds Icarus 12, which leaves the cell models' delayed
   timing-check nets undriven, so every gate-level flop stays unknown, and
   which aborted on a fork inside an automatic task. The bench avoids that
   fork, and ``logic_sim`` prints the Icarus version and stops when the
   compiler warns of undriven nets. The tools on ``PATH`` are Icarus 13.

Whole channel
-------------

Sequencer co-simulated in the whole-channel runs
   The whole-channel decks (``channel``, ``channel_train`` and the analog part
   of ``power``) hold every analog block as transistors and run the
   sequencer's RTL in the same ngspice process, through XSPICE ``d_cosim``
   under Icarus. ``make`` compiles ``rtl/sequencer_cosim.sv``, a wrapper with
   one input and one output vector, and ``rtl/sequencer.sv`` into
   ``build/logic/sequencer.vvp``. The shared harness
   ``benches/channel_harness.sp`` joins the ``channel`` subcircuit to it
   through an ``adc_bridge`` with one threshold at ``vddd/2`` and a
   ``dac_bridge`` with 1 ns edges on ``vddd``. Facts that shaped the harness:

   - An ``adc_bridge`` gives X between ``in_low`` and ``in_high``, and Verilog
     counts a clock that passes through X as two edges, so both thresholds
     are the same.
   - ``d_cosim`` holds its outputs at 0 through the operating point, and
     ``boost`` must be high at t = 0. The wrapper gives ``boost`` inverted and
     the output bridge inverts it back.
   - Icarus runs once per ngspice process, so a deck holds one analysis. The
     decks stop at 1 us, set ``vset`` 4 mV below ``amp_out`` with ``alter``
     and resume. ngspice then prints "doAnalyses: Too many iterations without
     convergence" at the stop. This is the last message of the dynamic gmin
     stepping of the operating point, printed again in place of "pause
     requested", and it marks no failure.
   - The shim takes its time step from the Verilog precision, and with no
     ``timescale`` Icarus counts in seconds. The wrapper sets 1 ns / 1 ps.
   - With XSPICE bridges and ``maxord=1``, ngspice 45 writes past the end of
     an array after the operating point. Under valgrind a 30 us run of the
     co-simulated channel at ff_hot gave five invalid writes of 8 bytes just
     after the operating point at ``maxord=1`` and none at order 2. Every
     bench now integrates with second-order Gear. XSPICE also lowers
     ``trtol`` to 1 for the whole circuit in these decks.

   With the sequencer in RTL a run takes 30 to 48 s on one thread in the two
   clean-clone ``.ci/run`` of this change, against 34 to 48 minutes with the
   standard cells, which never ran through every corner.

Comparator edge stopped the co-simulated runs
   The first co-simulated ``channel`` run at ss_cold stopped with "timestep
   too small" at 1.4553 ms, where ``cross`` was about to fall after the first
   spike, while tt and ff_hot ran. With the logic in RTL the only fast
   switching stage left in the run is the comparator's Schmitt trigger, whose
   regeneration of a few nanoseconds was taken inside one long step (the
   failure described under "Standard-cell sequencer in the channel runs"). A
   capacitor on the comparator output bounds the first Newton move of the
   output stage, which is its current times the step over the node
   capacitance. With 1 pF and with 2 pF on ``cross`` (bench copies) the same
   run passed all three events at ss_cold and ff_hot with equal figures to
   four digits, so the comparator now carries 1 pF of cap_cmim on its output.
   The delay for 5 mV of overdrive moved from 0.87 to 0.99 us to 0.94 to
   1.15 us (``comparator`` at each corner, schematic), and ``cross`` now rises
   in 152 ns and falls in 51 ns, 10 to 90 % (a copy of the ``comparator`` deck
   at ss_cold with two added measures).

Time reversal in the co-simulation
   The Icarus shim prints "Error: time reversal" when the analog time falls
   behind the Verilog time by more than one tick of the Verilog precision
   (1 ps here). ``d_cosim`` gives Icarus an input at the time of its event.
   When the answer comes at once (``boost`` falls with ``cross``) and the
   accepted analog step ends more than ``d_cosim``'s ``delay`` later, it asks
   for a breakpoint at the event time plus a third of ``delay`` and ngspice
   redoes the step. A redo that is cut short lands before the Verilog time.
   ``channel`` runs of a narrow spike (0.15 ms trough and 0.35 ms peak of
   400 uV, alone in a 3.6 ms record at ff_hot, bench copies) gave this
   matrix. Each cell is the number of reversals in two runs with the spike at
   1.2153 and 1.2229 ms.

   ===============================  ==========  ===========  ==========
   Comparator output                ``delay``   clock edges  reversals
   ===============================  ==========  ===========  ==========
   no capacitor                     1 ns        1 ns         2
   no capacitor                     10 ns       1 ns         0
   no capacitor, 10 ns / 10 ns      1 ns        1 ns         0
   1 pF                             1 ns        1 ns         0
   1 pF                             1 ns        10 ns        0
   1 pF (the harness)               10 ns       10 ns        0
   ===============================  ==========  ===========  ==========

   The two reversals put the analog time 0.66 and 0.12 ns behind Icarus, at
   the rising edge of ``cross``. The same spike at 1.2 and 1.2077 ms gave
   none. Each remedy removes the reversal on its own here. The harness keeps
   all three that cost nothing in resolution: ``delay=10n`` on ``d_cosim``,
   the slower ``cross`` edge, and 10 ns clock edges (a clock edge shorter
   than ngspice's minimum breakpoint spacing is not a breakpoint, and the
   bridge may then see it up to a step late). The 1 ps precision is kept. The
   narrow spike stays in ``channel`` as its third event at every corner, and
   no run of the two clean-clone ``.ci/run`` of this change printed a
   reversal.

Second event of ``channel_train`` masked
   ``channel_train`` at tt, run to 6.8 ms so that its second ``valid`` is
   read, gives 3.30 for its second event (held 6.7 mV against the amplifier's
   own 39.5 mV) and 0.005 for its first. The 800 uV spike leaves ``amp_out``
   under the threshold from 2.15 to 3.76 ms, so the 400 uV spike at 3.46 ms
   starts no event. When ``cross`` falls at 3.76 ms in IDLE, ``boost`` comes
   back on and the holds follow ``amp_out`` through the spike's positive lobe.
   The event starts at 4.43 ms, when the undershoot after the second spike
   raises ``cross``, and captures only that undershoot. The sequencer does
   what the plan asks, and the error is counted because the reference window
   (1 ms before to 2 ms after the crossing) holds the whole second spike.

   The undershoot is larger and longer than the high-pass alone gives. A
   first-order high-pass at 150 Hz of the 800 uV test spike (numerical,
   outside the benches) is 5.9 mV under rest at the end of the spike and back
   above 4 mV under rest 0.4 ms later. The amplifier is 10.9 mV under rest at
   the end of the spike and still 4.9 mV under 1.1 ms later (the run above),
   and ``channel`` prints
   an undershoot of 11.6 to 13.6 mV that stays under the threshold for 1.21
   to 1.94 ms after the spike ends (``undershoot_800_mv`` and
   ``masked_800_ms``, every corner). The excess is most likely the
   pseudo-resistor conducting at the output swing, which the large-signal
   work on the amplifier addresses (review row R22). Attempt 1 is the run
   above.

   Attempt 2 is a tracking pseudo-resistor on the feedback path
   (``circuits/tracking_res.sp``). Beside the fixed-gate 0.15/40 um device a
   second 0.15/40 um device has its gate one replica gate-source voltage below
   ``amp_out``: a diode-connected shifter hangs from ``amp_out`` and carries a
   current that a copy in the bias bank draws at the replica's own gate-source
   voltage. That device's current is bounded while ``amp_out`` is above the
   input node and grows the other way, so the two together conduct alike for
   either sign of the swing. In LFP mode a thick-oxide switch pulls the
   shifter's node to ``vdda`` and the device is off. With every well at
   ``vdda`` and the spike-mode replica current at 5 nA it met the row
   (``channel_train`` at tt 0.076, schematic, ``signoff sim``), with
   ``ac_spike`` lower corners of 150, 170 and 182 Hz (ss_cold, tt, ff_hot),
   but ``psrr_lfp_mismatch`` then missed at tt: seed 13 of 20 found no
   LFP-mode operating point (next entry). Two sizings before it failed: the
   tracking device alone, with no fixed-gate device beside it, gave 89, 188
   and 291 Hz (its current grows with the input pair's gate current, 10 to
   43 pA over corners), and a thin-oxide 0.15/40 um mirror for the shifter's
   current sat at 12 mV at ff_hot and ran 3.4 times high (416 Hz).

   Attempt 3, in the product, moves the wells off ``vdda`` (next entry). The
   input's pseudo-resistor has its well on the input node and is 0.15/55 um;
   the feedback path's two devices have their wells on ``amp_out``, and the
   bias bank's replica its well on its source. The shifter and its copy keep
   their wells at ``vdda``, so they still match each other, and are 0.6/2 um
   fingers (eight and four) to win back the current that the replica's
   smaller gate-source voltage costs them (two 0.15/8 um fingers carried
   4.5 pA at tt). The spike-mode replica current is 4 nA and the LFP-mode one
   about 0.1 nA. Schematic runs (``signoff sim``, one bench and corner each):
   ``channel_train`` at tt 0.078 (0.004 and 0.078 for the two events), met;
   ``channel`` 0.189, 0.073 and 0.369 (tt, ss_cold, ff_hot), with the 800 uV
   spike's undershoot at 10.1, 8.8 and 14.0 mV and under the threshold for
   0.84, 0.95 and 1.01 ms after the spike; ``ac_spike``
   lower corners 145, 197 and 267 Hz and ``rest_v`` 8, 22 and 46 mV above
   ``vdda/2`` (ss_cold, tt, ff_hot); ``ac_lfp`` lower corners 7.2, 5.1 and
   9.3 Hz; ``psrr`` tt met with all 20 seeds. A whole ``make check`` on the
   same circuit with a 0.15/60 um input device met every built row
   (LFP corner 8.77 Hz and spike corner 287 Hz at ff_hot); 0.15/55 was then
   taken because 0.15/60 left ``amp_out`` 50.3 mV above ``vdda/2`` at ff_hot.
   A plot of ``amp_out``, both holds, ``vthr`` and ``valid`` of
   ``channel_train`` at tt (``make channel``, written out with ``wrdata``,
   not kept) shows the 800 uV spike's undershoot under ``vthr`` from about
   2.2 to 3.4 ms and back above it before the 400 uV spike at 3.46 ms; each
   hold flattens at its spike's extreme and is reset at its ``valid``.
   Sizings on the way that failed: the input's well on its node at 0.15/40
   lifted the LFP corner at ff_hot to 13.8 Hz, because in LFP mode at ff_hot
   the input pair's gate current (1.3 to 2.7 pA into the gates) follows the
   level of the inputs and this device sets that level; 0.15/80 gave 8.7 Hz
   there but 10.8 and 13.5 Hz at tt and ss_cold and a 388 Hz spike corner;
   every well on the input side (the feedback devices' too) gave 16.7 Hz;
   halving the LFP replica current alone took 13.8 to 11.9 Hz, and a quarter
   of it lost the LFP corner at tt (no roll-off above 0.01 Hz); a 5 nA
   spike-mode replica current with the 0.15/60 input device gave 304 Hz at
   ff_hot.

LFP-mode operating point lost in some mismatch seeds
   ``psrr`` solves the LFP-mode operating point of every mismatch seed from
   scratch. With every pseudo-resistor's well at ``vdda``, no method
   converged in some seeds: dynamic gmin stepping failed at its first steps
   near 0.01 S, true gmin stepping and source stepping failed too, and
   ngspice fell back to its transient operating point, which left ``vref``
   near 0 V and ``amp_out`` near 0.1 V, so the seed read 15 to 50 dB. The
   circuit before the tracking pseudo-resistor failed at seeds 24, 38 and 42
   of 1 to 60, and with it at 13, 18, 42, 44 and 52 (an LFP-mode ``op`` of
   the ``psrr`` deck per seed, outside signoff). Tried without effect:
   nodesets from the nominal LFP solution on 43 nodes, a nodeset on
   ``iref``, other nodesets on ``ctn``, ``ctl`` and the off cascode sources,
   ``gminfactor``, ``gminsteps``, ``srcsteps``, ``itl1`` (10, 50, 500),
   ``noopiter``, other ``gmin``, ``gshunt``, ``reltol``, ``vntol`` and
   ``abstol``, a clamp diode from ``iref`` to ``vdda``, and the LFP current
   mirror built from three devices in series; ``pivrel`` and ``pivtol``
   only changed which seeds failed. A solution existed in each failing seed:
   a DC sweep of ``mode`` from spike to LFP mode reached it, and an ``op``
   with that sweep's end as nodesets converged.

   The failures follow the input node. It has no DC path but the input
   pseudo-resistor, whose p+ diffusion on that node faced a well at
   ``vdda`` (or, tried next, at ``vref``). With the input pseudo-resistors
   replaced by linear 100 GOhm resistors, all 60 seeds converged; with the
   input device's well on the input node, 60 of 60 converged at 0.15/40 and
   0.15/55 um and 59 (all but seed 56) at 0.15/60 um; with its well on
   ``vref``, 4 of 60 still failed. That points at Newton steps on the input
   node through that junction, which the kit's models do not limit, but it
   is not proven. The input pseudo-resistor's well now sits on the input
   node, and the product converges in all of seeds 1 to 60 (per-seed LFP
   ``op`` outside signoff, 0.15/55 um input device). What the well costs is
   in the entry above.

Power-up record ends before the amplifier settles
   ``make powerup`` ramps both supplies and the reference current from 0 in
   100 us and releases reset at 1.1 ms, with the sequencer co-simulated and the
   threshold 4 mV under the rest level of the same corner and mode (tt). Its
   settle time is the last time outside the 5 mV band within the record. In
   spike mode the 300 ms record gave 251.5 ms, one event with no spike, and
   ``cross`` high for 15.7 ms in all, and the documents took 251.5 ms as the
   time to settle with a single spurious event. That was wrong: the record ends
   too early to show what follows. The same deck run to 1.25 s (``signoff sim
   benches/records.toml powerup --corner tt`` with ``--at record=1.25``, rest
   0.62185 V from ``powerup_rest``, circuit of 04d6a14, 73 minutes on one
   thread, a copy of the deck that also writes its waveform) printed
   ``settle_ms`` 1163.2, ``events`` 2 and ``cross_high_ms`` 902.8, and its
   waveform shows the rest: after a swing below rest in the first 20 ms (the
   first event) ``amp_out`` comes down from above, enters the 5 mV band at
   251 ms, crosses rest at 294.7 ms, falls to 36.6 mV under rest at 0.72 s and
   is back within 5 mV at 1.163 s. The events fire at 5.4 ms and 330 ms, and
   ``cross`` is high from 328 ms to 1.215 s, so spikes start no event in that
   time. A first correction of the documents said that ``amp_out`` passes its
   rest near 250 ms, which the waveform does not bear out; that is where it
   enters the band. The cause of the fall below rest was not traced. The
   documents now say that ``amp_out`` has not settled by the end of the record
   and that the sequencer must be held in reset until it has; no fast settle is
   built (next entry, ``review-R27``). The input nodes start near 0 V and reach
   their level only through the pseudo-resistors, the input one with its
   113 pF. In LFP mode, where they conduct about 35 times less, ``amp_out`` is
   still 58.8 mV above rest at the end of the 600 ms record and falls by
   0.52 mV in its last 10 ms, so the LFP-mode power-up takes well over a
   second; no event fires there. The bench's records were not made longer,
   because the co-simulated clock holds the step to a few microseconds (600 ms
   in LFP mode took about 50 minutes, 1.25 s in spike mode 73).

Pseudo-resistors driven hard on do not settle the amplifier fast
   A fast settle that pulls the pseudo-resistor bias ``ctl`` to ground in
   reset was tried on the amplifier's own front end (the ``ac_spike`` deck at
   tt, an ideal switch from ``ctl`` to ground until 1 ms, transient to
   600 ms, run by hand, no sequencer). With the devices hard on, the inputs
   sit at ``vref`` and ``amp_out`` at 0.598 V. After release the input
   pseudo-resistor carries only the input pair's gate current, so the input
   node, with its 113 pF, climbs back by the device's drop of about 37 mV at
   that current's rate: ``amp_out`` was 0.599 V at 5 ms, 0.608 V at 100 ms
   and 0.619 V at 300 ms against 0.622 V settled, and within 5 mV of it only
   after 235 ms. Hard on therefore leaves the channel no faster than it comes
   up from 0 V, and no fast settle is built; a settle would have to leave the
   inputs at their own drops, or the input path would need a conductance
   that does not set the inputs' level (``review-R27``).

Mode change stops a transient at ``iref``
   A transient that switches ``mode`` from spike to LFP, with the mode
   source ramped over 0.1 or 1 ms, stops with "timestep too small ...
   trouble with node iref" within 0.5 ms of the ramp's start, in the
   committed circuit at tt without mismatch (front end of ``ac_spike``, run
   by hand). So no bench records a mode change yet (review row R27). A
   whole-channel run at tt with the sequencer co-simulated did run through
   both changes of mode (next entry).

Blanking ends before the amplifier settles after a change to LFP mode
   The sequencer blanks crossings for 1024 cycles (31 ms) with ``boost`` on
   after any change of ``mode``, and the documents said that the amplifier
   settles at its new corner within it. A whole-channel run at tt (the
   channel decks' harness with ``mode`` and ``vset`` switched by 10 ns steps,
   schematic with the extracted detectors, the sequencer's RTL co-simulated,
   a deck outside the project's benches, run with ``signoff sim``) changed
   ``mode`` from spike to LFP mode at 1 ms and back at 40 ms, with ``vthr``
   4 mV under each mode's own rest (0.62185 V and 0.63669 V from
   ``powerup_rest``) and an 800 uV test spike 35 ms after each change. At
   the change to LFP mode ``amp_out`` fell to 144 mV under its LFP rest. When
   the blanking ended at 32.3 ms it was still 109 mV under it, rising by
   under 1 mV per ms, with ``cross`` high, so the spike at 36 ms started no
   event. Back in spike mode ``amp_out`` was within 5 mV of rest at 42.4 ms
   and the spike at 75 ms gave its event (``valid`` at 77.0 ms): one event
   for two spikes. The blanking is too short for the amplifier's settling in
   LFP mode. Not fixed: the documents state the behaviour and the case is
   listed under ``review-R27``.

First spike after a return to spike mode loses its trough and peak at ff_hot
   The datasheet said that after a change to spike mode ``amp_out`` is back
   within 5 mV of its rest inside the blanking. That came from the mode-change
   run above at tt, and it did not say whether ``amp_out`` is back above a
   threshold 4 mV under rest, the threshold used throughout the datasheet. At
   ff_hot ``amp_out`` comes back near its spike-mode rest but can stay just
   under such a threshold after the blanking ends. ``cross`` then stays high,
   the first spike after the blanking starts no event of its own, and its
   event starts at the next rising edge of ``cross``, after the spike's trough
   and peak, so the held peak-to-trough is far under the spike's (the masking
   the datasheet describes under "Masking after a large spike"). The project's
   mode-change deck was run at tt only, so no figure for ff_hot here comes from
   the project's runs. Not fixed: no fast settle after a change of mode is
   built. The datasheet now says that the case fails, and it is listed under
   ``review-R27``.

Channel runs stopped or found no event
   The first channel runs started from initial conditions with a threshold
   fixed from the tt operating point of ``ac_spike``. ``amp_out`` settled
   elsewhere over tens of milliseconds, so at tt and ff_hot no crossing was
   found, and at ss_cold the run stopped with "timestep too small". The decks
   now start from the operating point and set the threshold from their own
   ``amp_out``.

Event count never checked
   The line ``let extra_events = valid3 > 0`` in the channel decks was read
   by ngspice as ``let extra_events = valid3`` with its output redirected to
   a file named ``0``, so a third event was never counted. The decks now use
   ``gt``.

Standard-cell sequencer in the channel runs
-------------------------------------------

Until the sequencer's RTL was co-simulated, the whole-channel runs held the
sequencer as standard cells of the kit. These entries record why that never ran
through a crossing at every corner. The channel runs no longer hold the cells;
``power`` still simulates them as transistors for the logic's own supply.

Flops toggled on both clock edges
   A single ``sg13g2_dfrbpq_1`` wired as a divider, clocked straight from a
   20 ns bench edge, changed state on some falling edges as well. With a slow
   edge at its own clock inverter the flop keeps master and slave open
   together for a moment. The synthesis script now buffers every clock pin
   (``clkbufmap`` with ``sg13g2_buf_4``), and a divider behind such a buffer
   counted correctly over 2 ms.

Runs stopped with "timestep too small"
   Standard-cell counters stopped at a clock edge with a timestep of 1e-18 s
   in most combinations of integration method and tolerance that were tried
   (trapezoidal and Gear at reltol 1e-3 to 3e-5, gmin 1e-13 to 1e-15, itl4 up
   to 100, rshunt, vntol). A 4-bit counter ran for 6 ms without a fault only
   with backward-Euler integration (``method=gear maxord=1``, reltol 1e-4)
   and source edges that ngspice steps through in short pieces. The decks
   then wrote each 10 ns digital edge as a piecewise-linear ramp of ten 1 ns
   segments. The cause was found later and the clock was changed (the entry
   "Standard cells stop ngspice at clock edges" below).

   A charge tolerance of 1e-13 (``chgtol``) ran a 4-bit counter in a third
   of the time, but the whole channel then stopped with "timestep too small"
   at 2.45 ms, at its first event, in ``channel``, ``power`` and
   ``channel_train`` alike. The default charge tolerance is kept.

Integration through the first crossing
   From the operating point, every setting tried except backward Euler at
   reltol 1e-4 stopped with "timestep too small" within a few nanoseconds of
   the first crossing (at 364 us in a short test run with the spike at
   0.3 ms): second-order Gear at reltol 1e-3, 3e-4 and 1e-4, backward Euler
   at 1e-3 and 3e-4, and Gear at 1e-3 with itl4=50, abstol 1e-15 or 1e-10,
   gmin 1e-12, chgtol 1e-16, or 1 pF and 10 pF on ``iref``. A run that
   switched to backward Euler at 1e-4 with ``stop`` and ``resume`` 3 us before
   the crossing still stopped at the same time point. The
   same run passed the crossing with the detectors held in boost, and failed
   with an ideal crossing edge driving the sequencer, so the failure needs
   the sequencer's cells and the detectors' boost switches together. Clock
   edges from a pulse source stop the sequencer alone in the same way, while
   ten 1 ns segments per edge carry it through. With the Schmitt-trigger
   comparator output described below, Gear at reltol 1e-3 still stops at the
   first crossing (0.5215 ms in a short ``power`` run at tt).

   Backward Euler at reltol 1e-4 runs at about 10 minutes per simulated
   millisecond at tt, and the sequencer alone takes about 85 % of it
   (0.7 ms of the sequencer alone: 394 s and 10,530 time points). The
   channel decks therefore keep the simulator options of the other benches,
   limit the step to 5 us, and use records no longer than their events: 5.7
   and 5.6 ms for ``channel`` and ``channel_train`` (two spikes, the second
   2.25 ms after the first crossing) and 3 ms for ``power``.

Slow comparator edge stopped the runs
   With backward Euler at reltol 1e-4 the first clean-clone runs from the
   operating point passed the first crossing and then stopped with "timestep
   too small" when ``cross`` fell again as ``amp_out`` rose back above the
   threshold: ``power`` at 0.796 ms, ``channel_train`` at 1.498 ms,
   ``channel`` at 2.05 ms (ff_hot) and 2.85 ms (tt). The comparator's plain
   output inverter followed ``o2``, which slews for microseconds near its trip
   point, so the sequencer's input buffer and the clock pin of the crossing
   latch saw an edge of microseconds. The output stage is now a Schmitt
   trigger, which regenerates and switches ``cross`` in nanoseconds. A short
   ``power`` run to 0.95 ms at tt then passed the falling edge. The delay for
   5 mV of overdrive rose from 0.75 to 0.84 us to 0.87 to 0.99 us
   (``comparator`` at each corner).

Runs stop during CAPTURE
   With the Schmitt-trigger output every whole-channel run passed both edges
   of its first crossing, but then stopped with "timestep too small" at a
   clock edge in CAPTURE, 0.8 to 1.6 ms after the crossing: ``channel`` at
   2.055 ms (tt) and 2.116 ms (ff_hot), ``channel_train`` at 2.116 ms and
   ``power`` at 2.177 ms (clean-clone ``.ci/run``). A short channel run at tt
   with an 800 uV spike at 0.3 ms, which wrote the sequencer's state, stopped
   the same way at 1.933 ms, on the rising clock edge of count 49 in CAPTURE.
   Nothing in the channel was out of place there: ``amp_out`` 0.592 V,
   ``vref`` 0.599 V, both holds steady, the count advancing once a cycle.

   The same run shows a second crossing of the threshold during CAPTURE. The
   spike-mode high-pass makes ``amp_out`` undershoot its rest level by 11 mV
   about 1 ms after the spike, so ``cross`` rises again at 1.3 ms and stays
   high to the end of CAPTURE. The crossing latch is held clear during
   CAPTURE, so this does not start an event, but a threshold 4 mV below rest
   sits inside the undershoot of a large spike.

Standard cells stop ngspice at clock edges
   The stops do not need the analog blocks. The sequencer alone
   (``build/logic/sequencer.spice`` at tt, a 32.768 kHz clock with 10 ns
   edges, reset released at 50 us, one crossing from 100 to 160 us, a 3 ms
   record) stopped with "timestep too small" under every setting that was
   tried. Each line gives the setting and where the run stopped:

   - the project's options (backward Euler, reltol 1e-4, gmin 1e-14): 86 us;
     ngspice's defaults (trapezoidal, reltol 1e-3, gmin 1e-12): 56 us
   - gmin 1e-12, 1e-10: 239 us, 56 us; reltol 1e-2: 50 us
   - second-order Gear at reltol 1e-3: 102 us; with itl4 100 or 500: 102 us,
     117 us; backward Euler with itl4 100 or 500: 86 us, 117 us
   - a maximum step of 20 ns, 100 ns or 1 us, with either method: 56 to
     269 us
   - trtol 1, 100 or 1e4: 2.05 ms, 56 us, 330 us; chgtol 1e-12: 56 us;
     vntol 1e-4 with abstol 1e-9: 56 us
   - cshunt 1e-17, 1e-16, 1e-15 F: 605 us, 147 us, 254 us
   - 1 fF on every net between cells: 239 us; 1 fF on every internal node
     of each flop: 407 us
   - flops mapped to ``sg13g2_dfrbp_1`` instead of ``sg13g2_dfrbpq_1``:
     86 us; the tie cell replaced by the supply: 117 us; ideal sources
     without their 1 kohm: 147 us
   - each clock edge written as ten 1 ns segments, as the decks do: 2.60 ms
   - the crossing latch removed: 300 us; it and the crossing buffers
     removed: 208 us; every combinational cell removed and each flop's D tied
     to its own Q: no stop in a 0.6 ms record

   In the whole channel KLU, pivrel 0.1, pivtol 1e-20, rshunt 1e12 and
   abstol 1e-11 stopped as well (56 to 239 us with a 10 ns clock edge).
   A ring of 23 ``sg13g2_dfrbpq_1`` stopped at 971 us; the same ring ran
   5 ms without a stop with ``sg13g2_dfrbp_1`` or with 1 fF on each flop's
   internal nodes, and a single flop ran 1 ms. The node that ngspice names
   (``rst_n``, ``iref``, ``e1``) is only the first node in its list that
   failed to converge, and it moves when the netlist order changes. Ten
   stops that were examined for it, under the settings above and the
   piecewise-linear clocks tried later, came at a clock edge or within 4 ns
   after one.

   Cause. A diagnostic build of the kit's own PSP 103 Verilog-A source,
   compiled with the installed OpenVAF and made to print every evaluation
   with a terminal voltage beyond 3 V or a NaN result (outside the
   repository, only to find the cause), showed what happens at a stop. The
   kit's PSP model has no voltage limiting, unlike ngspice's built-in MOS
   models. When a time step takes a high-gain transition in one step, a
   Newton iteration overshoots: at the first clock edge a flop's internal
   clock inverter was driven to about -9 V. Most such iterations recover.
   When one runs on to 1e7 V, the junction current of the model is NaN, and
   ngspice retries the point with smaller steps from the last iterate
   instead of the last accepted solution (in ngspice's source the OSDI load
   starts from the previous Newton solution), so every retry is NaN down to
   6e-18 s and the run stops. The named node is only the first in the list.

   The overshoots came where a step crossed an edge that no breakpoint
   resolved: the 10 ns ramps of the clock, reset and crossing, and the later
   edges of a piecewise-linear clock repeated with ``r=``, which ngspice
   crossed in one 55 ns step at 40.518 us (0.1 ns edges). With a pulse-source
   clock of 100 ps edges and 100 ps edges on reset and the crossing, a 0.5 ms
   run of the sequencer alone had no evaluation beyond 3 V, at reltol 1e-3
   and 1e-4, against 184 to 8,684 with the repeated piecewise-linear clock.

   Fix for the clock. The harness now drives the clock from a pulse source
   with 100 ps edges, as from a clock buffer, and releases reset with a
   100 ps edge; ngspice puts a breakpoint at every corner of a pulse, so the
   step is in picoseconds while the cells switch. The 0.5 ms runs of the
   sequencer alone with this clock took 115 s at reltol 1e-3 (2,329
   accepted and 834 rejected points, 12,931 iterations) and 286 s at reltol
   1e-4 (6,608 and 4,651 points, 38,424 iterations). At reltol 1e-3 the
   sequencer alone then ran 5.7 ms, as long as ``channel``, without a stop,
   on its own bench with a crossing of 100 ps edges
   (759 s, 22,275 accepted and 7,291 rejected points). Backward Euler at
   reltol 1e-4 had been chosen from runs that stopped or passed by chance at
   these overshoots, so the project's options now use reltol 1e-3. The
   transient rows at tt moved little from the clean-clone run at reltol
   1e-4: pt_150 0.16767 against 0.16763, pt_800 0.01326 against 0.01321,
   coupling 0.4005 against 0.4004 mV, comparator_delay 0.9275 against
   0.9265 us, range unchanged, and the ripple stretch figure 2.13 against
   2.50 mV (``signoff sim`` at tt, schematic).

   Still open: the crossing. The comparator's Schmitt trigger regenerates at
   a time that no breakpoint marks, and a step of microseconds takes the
   whole regeneration in one Newton solve. The runs at reltol 1e-3 with the
   new clock stopped there: ``power`` at 0.796 ms (the falling edge of
   ``cross`` after its spike) and, with the diagnostic model, at 0.5206 ms
   (the first crossing, with Newton iterations of 3 to 5 V in the Schmitt
   trigger and in the sequencer's input buffer); ``channel_train``
   ran its first event and stopped at 3.249 ms. Six attempts at the
   crossing, each a ``power`` or ``channel_train`` run at tt:

   - a charge tolerance of 3e-15 (``chgtol``): ``channel_train`` stopped at
     1.497 ms, and the diagnostic ``power`` run overshot at the first
     crossing;
   - a charge tolerance of 1e-16: the first crossing passed with no
     overshoot, the falling edge overshot (a node of the sequencer's input
     buffer at about -42 V at 0.801 ms), and the sequencer alone ran 5 times slower (574 s
     for 0.5 ms), too slow for the run-time budget;
   - 2 pF on ``cross``, only in a bench copy: the Schmitt trigger no longer
     overshot, but the slower edge moved the overshoot into the sequencer's
     input buffer at the first crossing (0.521 ms).
   - afterwards, a truncation-error tolerance seven times tighter
     (``trtol`` 1): the diagnostic ``power`` run still overshot in the
     comparator at the first crossing (0.521 ms). A tighter step control
     acts only after a step has converged, and the failing step is the first
     one that takes the regeneration.
   - afterwards, three plain inverters (0.5/0.5 um NMOS, 1/0.5 um PMOS) in
     place of the Schmitt trigger, only in a copy, so that nothing
     regenerates: ``power`` stopped at 0.5199 ms and ``channel_train`` at
     1.2193 ms, both at their first crossing. With the diagnostic model the
     first Newton iteration of that step put the second inverter's output at
     about 70 V and ``cross`` at -8.8 V. A stage whose input passes its trip
     point within one step moves its output by about its current times the
     step over its node capacitance in the first iteration, and a step of
     tens of nanoseconds is enough for tens of volts, with or without
     feedback. The same copy passed the ``comparator`` bench at ff with
     1.14 V and 70 C, where the Schmitt trigger stops (below), with delays
     of 0.74 to 0.85 us. The Schmitt trigger is kept, because the inverters
     stop the whole channel at the same crossing.
   - afterwards, steps held under 1 ns around each edge of ``cross``, only
     in a copy of the ``power`` deck at tt: the deck stopped the transient
     when the comparator's ``o2`` began to move, gave a bench pulse source
     with no load a 1 ns period so that its breakpoints bound the step, and
     resumed, then restored the source once ``cross`` had switched. The
     first stop was followed by a point that did not converge, the second
     flop of the synchroniser still toggled at 0.5182 and 0.5185 ms with no
     clock edge (steps down to 5.7 ps), and the run stopped with "timestep
     too small" at 0.605 ms. A retry that starts from a failed iterate can
     converge to the other state of a flop, so small steps alone do not
     make the crossing safe.

   The clean-clone ``.ci/run`` with the new clock and reltol 1e-3 (commit
   "Drive the channel clock from a pulse source with 100 ps edges and run at
   reltol 1e-3") took 12.4 minutes and 46 minutes of CPU time. Its
   ``channel_train`` at tt measured the first event of the whole channel
   with its logic (held peak 0.628 V and trough 0.554 V, 73.5 mV against the
   amplifier's own 73.8 mV, error ratio 0.024, ``valid`` at 3.214 ms) and
   stopped at 3.249 ms, 4 us after the clock edge that ends VALID; what
   switched there was not examined. ``power`` stopped at 0.796 ms and
   ``channel`` at 1.261 ms (tt) and 1.280 ms (ff_hot), during their first
   spike, and at ss_cold the channel found no operating point. A diagnostic
   run of the same ``channel_train`` deck at tt stopped instead at its
   first crossing (1.2198 ms): the first overshoot was in the comparator's
   Schmitt trigger, in a step of 0.6 us, so where a run stops near a
   crossing is a matter of chance.

   Not tried: a kit model with voltage limiting, or a simulator that
   restarts a rejected point from its last accepted solution; both are
   outside the project. ``channel``, ``channel_typical`` and ``power`` keep
   no figure and stay in ``signoff/pending`` with this record.

Crossing step leaves the sequencer in a wrong state
   In the clean-clone ``.ci/run`` of commit 3cd6595, ``channel`` at ff_hot
   ran both of its events (error ratio 0.309), while ``power`` and
   ``channel_train`` at tt ran to their ends, found their crossings and
   raised no ``valid``, and ``channel`` at tt and ss_cold stopped at its
   first crossing. The whole channel at ss_cold now has an operating point.
   A 3 ms run of the ``power`` deck at tt that wrote the sequencer's state
   showed the cause: ``cross`` rose at 0.5187 ms, the crossing latch set and
   ``boost`` fell, and CAPTURE began at 0.5593 ms, but the second flop of
   the synchroniser toggled at 0.5182 and 0.5185 ms, inside the step that
   took the crossing and away from any clock edge, and CAPTURE never ended.
   A flop is bistable, and a Newton solve that takes its input through a
   switching point in one long step can settle in the wrong one of its two
   states, here most likely in a bit of the CAPTURE count. This is the same
   failure as the stops, a wrong solution instead of a NaN. It leaves no
   figure for ``power`` and ``channel_typical``; the 8.77 uW that the
   ``power`` run averaged over 3 ms came without its event.
