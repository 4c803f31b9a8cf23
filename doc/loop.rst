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
from one run of the whole deck at tt over 20 reference cycles, made while the bench was written;
``make loop-whole`` repeats that run with the bench's present whole-deck mode, which has not been run since. From a preset start three codes off, the logic needs three tracking rounds of four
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

From one ``signoff run`` of this revision (schematic, 500 MHz). Wall times are those of that run,
with the other benches running beside it on 8 cores.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure (run)
     - tt
     - ss_hot
     - ff_cold
   * - band, lock code (line)
     - 0, 28
     - 0, none (2.17 ns at code 0)
     - 1, 63
   * - settling lock held, lock time (settling)
     - 1, 629 ns
     - not run
     - 1, 629 ns
   * - replica code at the end (settling)
     - 28
     - not run
     - 62
   * - wrong decisions, divider count (transistors)
     - 0, right
     - 0, right
     - 0, right
   * - main line first edge in the core at lock + 3 (transistors)
     - 2033 ps
     - 2209 ps (code 3)
     - 2024 ps
   * - lock_held
     - 1
     - 0
     - 1
   * - static error, tap 8 minus tap 0 minus one period (transistors)
     - -6.99 ps
     - +141.45 ps
     - +2.07 ps
   * - power without lanes (transistors)
     - 8.51 mW
     - 7.48 mW
     - 9.60 mW
   * - wall time: line, settling, transistors
     - 841 s, 764 s, 624 s
     - 405 s, none, 924 s
     - 1078 s, 640 s, 657 s

Power by block at tt (transistors, mW): main line units 2.23, replica units 2.39, replica tap
buffers 0.81, main tap buffers 0.76, reference input stages 0.69, clock buffer and divider 0.38,
bias 0.34, reference tap buffers 0.31, replica input stage 0.21, main input stage 0.20, detectors
0.16, launch and arm flops 0.03; lane input stages 0.53 (excluded). The main line runs for the
whole transistor run because ``launch`` stays high after the one launch, while in the loop it runs
for about two of every three logic cycles, so its share is over-counted.

The static error at tt has tap 8 early: the replica's running delay at code 28 is about 7 ps under
one period, while the main line's first edge at the same code is 2001 ps, just late.
