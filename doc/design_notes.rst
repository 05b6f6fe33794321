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
