Design notes
============

Each entry gives a design failure that was met while the channel was built, its
cause and the fix. Where a limit is still missed, the attempts at it are listed
with what each gave. Every figure names the run that made it; all are schematic
simulations unless an entry says otherwise.

Sequencer in ngspice
--------------------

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
   therefore write each 10 ns digital edge as a piecewise-linear ramp of ten
   1 ns segments, which keeps the edge physically the same and gives the
   simulator a breakpoint every nanosecond.

   A charge tolerance of 1e-13 (``chgtol``) ran a 4-bit counter in a third
   of the time, but the whole channel then stopped with "timestep too small"
   at 2.45 ms, at its first event, in ``channel``, ``power`` and
   ``channel_train`` alike. The default charge tolerance is kept.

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
   capacitors tenfold (112 pF input, 1 pF feedback) and uses a 100/2 um input
   pair of 200 um2. The cost is area, about 149,000 um2 of MIM for the input
   capacitors.

Spike-mode noise at 70 C (limit 9 uV, still missed at ff_hot)
   #. 10/1 inputs with 10 pF and 100 fF: 19.6 uV at tt, 21.8 uV at ff_hot.
   #. 60/2 inputs with 1 pF feedback: 8.15 uV at tt, 10.74 uV at ff_hot.
   #. 100/2 inputs with 1 pF feedback (kept): 7.35 uV at tt, 10.04 uV at
      ff_hot. A mirror ratio of 1 with a 1.44 uA tail gave 10.26 uV, and
      0.5 pF of feedback 10.20 uV.

   Temperature alone moves the tt figure from 7.35 to 8.96 uV, and an ideal
   vref or ctl changes nothing, so what is left is the OTA's own thermal and
   flicker noise at 70 C within about 3 uA. Figures from
   ``signoff sim signoff/baftrack.toml noise_spike`` at each corner.

LFP lower corner (limit 10 Hz, still missed at ss_cold and ff_hot)
   #. ctl tied to the mid-supply node: the operating point fails.
   #. 0.39 nA of pseudo-resistor bias: 18 Hz at tt, 66 Hz at ff_hot.
   #. 4.5 nA (kept): 3.4 Hz at tt, 11.2 Hz at ss_cold, 33.3 Hz at ff_hot.

   Bias of 1.5, 3 and 6 nA either missed or lost the operating point at one
   corner. The input gate current sets a floor on the pseudo-resistor
   conductance in both modes.

LFP operating point lost
   The first bias bank switched its mode branches with series switches, which
   left the cascode drains with no DC path in LFP mode. The branches are now
   switched at the bottom mirror gate.

Pseudo-resistor with a floating middle node
   A series pair of PMOS devices kept the operating point from converging at
   weak bias. Each pseudo-resistor is now one 0.15/40 um device.

Operating point of the whole channel
   The amplifier's operating point converges only through gmin stepping, and
   adding the comparator, the detectors or the sequencer to the same netlist
   makes every stepping method fail. The failed solutions show ``vref`` near
   0 V and ``ctl`` near 1.1 V, which is no DC solution. Nodesets of all
   amplifier and bias nodes, taken from the ``ac_spike`` operating point,
   let the amplifier with the comparator converge, but not the whole channel.
   Tighter or looser gmin, abstol, pivrel and up to 5000 DC iterations did not
   help, nor did a plain diode in place of the cascoded reference diode. The
   channel benches therefore start from initial conditions of the
   high-impedance amplifier nodes (``uic``), scaled from the tt operating
   point, and the cause is still open.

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

Guard current
   A fixed 2 nA guard source gave a dead zone and a snap of the middle node at
   turn-on that stopped the simulation. An off-current-scaled limiter replaces
   it, fed from vdda, because a PMOS limiter fed from the guard collapses when
   the hold is below the PMOS threshold at ff_hot.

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

Whole channel
-------------

Channel runs stop at the first event
   Started from initial conditions with the supplies stepped to their full
   value, the first timepoint did not converge (``trouble with node iref``),
   because every node but the few with initial conditions starts at 0 V. The
   supplies now ramp up over 20 us and the reference current source has 1 pF
   of source capacitance. The runs then went through reset and the first
   spike, but ``channel`` at tt stopped with "timestep too small" at 2.45 ms
   and ``power`` at 2.12 ms, both near VALID and RESET of the first event,
   where ``freeze`` and ``boost`` switch the detectors. With the charge
   tolerance of 1e-13 removed (the simulator options above) the same run went
   through all 5 ms, but ``amp_out`` never fell below the threshold, which is
   set 4 mV under the tt operating point of ``ac_spike`` (0.5638 V), so no
   event was found and the row still has no figure. Either the amplifier
   settles elsewhere from its initial conditions or the spikes were lost;
   ``amp_out`` was not saved in that run, so the cause is still open. The fix
   of the amplifier's operating point should remove the initial conditions
   and the fixed threshold together.
