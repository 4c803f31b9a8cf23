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

From ``signoff sim`` of bench ``loop`` at each corner on this revision, with the one-edge main
``in_stage`` (schematic, 500 MHz). Wall times are those of these runs, made side by side with up
to seven other benches on 8 cores.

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
     - 1, 62
   * - main line first edge at the lock code (line)
     - 2003.6 ps
     - 2166.7 ps (code 0)
     - 2005.1 ps
   * - settling lock held, lock time (settling)
     - 1, 629 ns
     - not run
     - 1, 629 ns
   * - replica code at the end (settling)
     - 28
     - not run
     - 61
   * - wrong decisions, divider count (transistors)
     - 0, right
     - 0, right
     - 0, right
   * - main line first edge in the core at lock + 3 (transistors)
     - 2034 ps
     - 2209 ps (code 3)
     - 2019 ps
   * - lock_held
     - 1
     - 0
     - 1
   * - static error, tap 8 minus tap 0 minus one period (transistors)
     - -3.65 ps
     - +143.48 ps
     - +6.32 ps
   * - power without lanes (transistors)
     - 5.45 mW
     - 4.88 mW
     - 6.05 mW
   * - wall time: line, settling, transistors
     - 503 s, 689 s, 605 s
     - 261 s, none, 699 s
     - 500 s, 665 s, 627 s

Power by block at tt (transistors, mW): replica units 2.39, replica tap buffers 0.82, reference
input stages 0.70, clock buffer and divider 0.39, bias 0.34, reference tap buffers 0.32, replica
input stage 0.22, detectors 0.13, main line units 0.06, main tap buffers 0.03, launch and arm
flops 0.03, main input stage 0.01; lane input stages 0.52 (excluded). The main line carries one
edge in the 20 cycles and then holds it, as it does for each decision in the loop, so its share is
small. The previous revision's main input stage passed the running clock while ``launch`` was
high, and the same run gave 8.51 mW at tt, 2.23 mW of it in the main line's units.

The static error at tt has tap 8 early: the replica's running delay at code 28 is about 4 ps under
one period, while the main line's first edge at the same code is 2003.6 ps, just late. At ff_cold
the settling run ended on replica code 61, one under the transistor lock code, and the transistor
run, which starts the replica on code 62, has tap 8 6.3 ps late.
