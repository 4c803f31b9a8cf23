Detector path
=============

Each of the four detectors compares the first edge of a main-line tap (5, 6, 7 or 8) with the
reference edge E1. Both inputs pass identical one-shot ``gate`` cells, the ``pd`` decides and holds,
and two ``dff`` cells sample its outputs on falling edges of ``ck`` until the logic reads them. The
same ``dff`` retimes ``launch`` and ``arm`` in the core.

Cells
-----

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - cell
     - ports
     - design
   * - ``pd``
     - ``ref fb up_n dn_n vdd vss``
     - Symmetric latch after the paper's Section 2.1. The input that rises first pulls its own node
       low through a device enabled by the other node, and the winner holds the other node high.
       Both nodes precharge only while both inputs are low, so the first decision holds as long as
       either input stays high. Input and cross pairs are 1/0.3 um for matching, and two inverters
       buffer each node so that flop kickback stays off the latch.
   * - ``gate``
     - ``in en out vdd vss``
     - An arm latch is set by ``en`` and a low ``in``, and cleared by ``en`` low. A fire latch, enabled
       by the arm latch, is set by the next rising ``in`` and holds ``out`` high until ``en`` falls.
       The timed path (``in`` to ``fire_n`` to ``out``) uses 0.3 um devices and does not pass through
       the arm latch, so the delay does not depend on when ``en`` rose.
   * - ``dff``
     - ``d clk q qb vdd vss``
     - Master-slave flop on the falling edge of ``clk``. ``clk`` drives half of the pass gates directly,
       and ``q`` comes from the slave through one inverter, for a clock-to-output time of 145 ps at tt
       and 182 ps at ss_hot into the 60 fF of ``launch``.

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - run
     - what it shows
     - result (schematic)
   * - ``make dr3`` (bench ``pd_offset.py``)
     - ``pd`` and its flops through the protocol, offset of fb from ref swept over half a period each
       way at 400 and 600 MHz, every offset of 5 ps or more must read with the right sign
     - no wrong sign at tt, ss_hot and ff_cold, and the decision threshold lies within 0.72 ps
       (ss_hot) and 0.47 ps (ff_cold) of zero. At tt an earlier run gave 0.02 ps, and a run with
       the cells of an earlier revision (commit a775859, before the reference core and the delay
       unit's base load changed) gave 0.47 ps with KLU and with the sparse solver alike, which is
       the grid of the fine offsets
   * - ``make dr4`` (bench ``path_offset.py``)
     - both detector inputs driven from one edge through identical ``tap_buf`` and ``gate`` paths
       with their real loads, arrival difference at the ``pd``
     - 0.05 ps (tt), 0.04 ps (ss_hot), 0.01 ps (ff_cold), against 3 ps
   * - bench ``detect`` (row first_edge)
     - With band and code forced to the fastest (band 0, code 0) and the slowest (band 3, code 127) line,
       the reference frequency is set so that tap 8 lies 0.96, 2.0 and 4.16 periods after E0, so the four
       detectors see about 0.6 to 4.2 periods on both sides of one period and at 1.5 and 2 periods.
       ``launch_req`` rises at 0.1, 0.55 and 0.8 of a period, and a tap within 20 ps of one period is
       not judged. A decision is wrong if its sign is wrong, if it does not hold until read, or if the
       gates, the pd and the main line's taps are not back low (pd outputs high) eight periods after
       ``launch_req`` falls, when the logic may raise it again.
     - 0 wrong of 12 at tt, ss_hot and ff_cold (bench ``detect`` at each corner in the clean-clone
       CI run of this revision, with the one-edge main ``in_stage``). The first edge reached every
       tap within 0.03 periods of its calibrated delay. At tt and ff_cold the clock stops at
       1.25 GHz, so in the last round tap 8 lies at 3.96 periods at tt and at 3.37 at ff_cold, and
       tap 5 at 2.50 and 2.14 periods.

The DR3 runs at ss_hot and ff_cold and the earlier run at tt were made before the last change of
the ``dff`` (its clock-to-output path), and those at ss_hot and ff_cold were not repeated after
it. The DR4 runs used the present cells except the main ``in_stage``, which then had no ``once``
port. In that bench it only loads ``ck`` and ``launch``, and the runs were not repeated. The DR3
and DR4 decks hold neither the delay unit nor the bias generator, and neither bench was run on
this revision.

The decks of bench ``detect`` run with KLU. ``signoff sim signoff/rubato.toml detect --corner tt``
with the cells of an earlier revision (commit a775859, before the reference core and the delay
unit's base load changed) gave 0 wrong of 12 in 287 s of wall time and 287 s of processor time.
The bench without KLU (the bench's earlier configuration, run right after it from a copy) printed
the same calibrated delays and decisions in 462 s of wall time and 463 s of processor time. The
bench runs one ngspice process at a time, and the machine was loaded to 6 to 8 on eight cores
during both runs.
