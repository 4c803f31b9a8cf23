Closed-loop bench
=================

``bench/loop.py`` is the sign-off bench ``loop``. It runs at one corner and 500 MHz, and prints the
figures of rows lock_typical, lock, static_phase_error and power, with the power of every block
on its own supply.

Why the loop runs split
-----------------------

The whole transistor core (about 2,900 BSIM4 devices with the replica, four reference paths and
every tap load) with the co-simulated logic runs at about 7 s of wall time per nanosecond of
simulated time on one ngspice thread, after about 270 s of netlist expansion. The figures come
from the loop bench's whole-deck mode at tt over 20 reference cycles (``make loop-whole``). From a preset start three codes off, the logic needs three tracking rounds of four
first-edge decisions (about 580 ns) to declare lock, and one more round to show that lock holds,
so a settling run on transistors would take about two hours at one corner. The loop bench
therefore makes the two runs that the specification allows in its place, and every figure it
prints names its run.

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - run
     - what it does
   * - line
     - The main line alone on transistors (``line`` with its tap loads, the real ``bias_gen`` and
       ``ref_buf``), first edge from an empty line, tap 0 to tap 8. Code 54 in every band picks
       the band by the logic's rule, a grid of codes in that band brackets one period, and every
       code of the bracket gives the lock code (the smallest late code).
   * - settling
     - Every cell behavioural, with the unit delay fitted to the line run's codes of the bracket
       (offset and slope of a straight line), and the logic co-simulated through d_cosim. The
       logic starts in tracking mode from the preset band and the lock code plus three. The run
       lasts 480 reference cycles; lock must rise before the last 96 and hold, with one replica
       code, to the end, and that code must be within one of the transistor lock code.
   * - transistors
     - The whole core on transistors alone, started in lock: bias enabled, the replica on the
       lock code, the main line three codes late, and one launch from the bench. It lasts 20
       reference cycles. Taps 5, 6 and 7 must read early and tap 8 late (the correction of the
       right sign), the logic clock must have a period of exactly eight reference cycles (the
       right count), the static phase error is replica tap 8 minus tap 0 minus one period over
       the last 16 cycles, and the power is the average of each supply over the last 19 cycles.

``lock_held`` is 1 only when the settling run locks and holds on a code within one of the
transistor lock code, and the transistor run has no wrong decision and the right count.
The power excludes the lane input stages on ``vdd_lane``. The power of the logic is not in
``power_mw``, since the logic is not synthesised yet.

Results
-------

LOOP_RESULTS
