Harmonic bench
==============

The harmonic bench (``bench/harmonic.py``, bench ``harmonic``) closes the loop on the transistor
detection path at two references outside the range, 1000 and 300 MHz, with the frequency monitor
opened. The monitor's flags are then ignored, so only the first-edge decisions of the band search
and the reach check can refuse lock. The outcome must be the range flag of the reach check with no
lock: ``oor_hi`` at 1000 MHz and ``oor_lo`` at 300 MHz. A lock claimed at any time, or a flag
missing at the end of the run, counts as a wrong outcome in ``wrong_outcomes``.

Expected outcome
----------------

Every decision lets exactly one edge (E0) into the empty main line, and each detector compares its
tap's first edge with the next reference edge (E1). A tap delay of 1.5 or 2 periods therefore reads
late, as any delay over one period does, and no decision can alias to a harmonic. The band search
keeps the slowest band that reads early at code 54, or band 0 when none does. The reach check then
launches at code 0 and at code 127 of the kept band.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - reference
     - decisions
     - outcome
   * - 1000 MHz
     - tap 8 needs more than one period (1 ns) at code 0 of every band, so both probes read late,
       band 0 is kept and tap 8 reads late at code 0
     - ``oor_hi``, the loop waits in state 5
   * - 300 MHz
     - tap 8 needs less than one period (3.33 ns) at code 127 of every band, so both probes read
       early, band 3 is kept, and tap 8 reads early at code 0 and at code 127
     - ``oor_lo``, the loop waits in state 5

The row therefore holds only while the main line's first-edge delay from tap 0 to tap 8 stays above
1 ns at code 0 of band 0 and below 3.33 ns at code 127 of band 3, at tt. A line that reaches 3.33 ns
passes the reach check at 300 MHz and starts locking on the fundamental, which the row counts as a
wrong outcome (within the bench's run, as a flag missed).

Deck
----

The deck holds the ``detection`` subcircuit of ``netlist/core.spice`` with the blocks that feed and
load it in the core, all on transistors (schematic).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - part
     - in the deck
   * - reference
     - pulse source with 80 ps edges behind 50 ohm, ``ref_buf``, 20 fF of wire on ``ck``
   * - divider
     - ``div8`` on ``ck``, ``rst_n`` from a source behind 50 ohm
   * - detection
     - launch and arm flops, the main line with a gate and a lane input stage on every tap, the
       four reference paths and the four detectors with their decision flops
   * - other loads on ``ck``
     - five ``in_stage`` inputs held empty, for the replica and the lanes
   * - bias
     - ``bias_gen`` on its own supply with ``en`` tied high, band from the logic, 20 fF of wire on
       ``vbn`` and ``vbp``
   * - logic
     - ``rubato_logic`` in the bench's wrapper, co-simulated by d_cosim (Verilator, built by
       ``ngspice vlnggen`` in the run folder), input bridges at half the supply with 1 ps delay,
       output bridges with 100 ps edges, model delay 10 ps
   * - host
     - ``pclk`` at 100 MHz, ``presetn`` released at 0.5 ns, one APB write

The replica and lane lines are not in the deck, so ``vbn`` and ``vbp`` carry the main line's eight
units only. Both frequencies run side by side in two ngspice processes, with ``klu``, ``xtrtol=7``
and a time step of at most 100 ps (the steps at the edges are set by the truncation error).

Wrapper
-------

``bench/harmonic_cosim.sv`` instantiates ``rubato_logic`` for the bench. It keeps the vectors of
``rubato_cosim`` and adds two bits above them.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - item
     - use
   * - ``in_vec[22]``
     - ``presetn``, the APB reset, separate from ``rst_n``
   * - ``out_vec[28]``
     - ``monitor_open`` as the loop holds it
   * - ``BIAS_WAIT``, ``BAND_WAIT``
     - parameters passed to ``rubato_logic``, set to 1 by the bench

After ``presetn`` is released, the wrapper writes ``CONTROL`` once on the third ``pclk`` edge
(21 ns) with ``enable`` and ``monitor_open`` set and every other field at its reset value, so the
write neither restarts the loop nor forces a band or a code. ``rst_n`` is released at the first
reference period after 25 ns plus 0.3 of a period. The loop copies the registers on its third edge
after the release and leaves the reset state on the fourth, so the monitor is open before the
first decision.

The monitor's window is 4096 ``pclk`` cycles and its first verdict comes two windows after reset
(81.92 us), so in these runs it could not have raised a flag even if it were not opened. Every
flag seen here is the reach check's.

Bias waits
----------

The logic's waits (``BIAS_WAIT`` 221 and ``BAND_WAIT`` 45 logic cycles) make the search to the flag
take about 280 to 320 logic cycles by the count, 2.6 us at 1000 MHz and 7.4 us at 300 MHz, which the transistor deck
cannot run in the bench's time. The bench therefore sets both waits to one logic cycle, so a band
change is launched on the next edge like any other code change, and enables the bias generator
from the operating point before ``rst_n`` is released. The decisions are neither shortened nor
skipped. The bias is settled for band 0 at the start, but the band changes of the search (to band
2 when the search starts, then to the probed bands) are launched before the bias has settled,
while the logic's own waits cover the generator's settling of a few hundred nanoseconds after a
band change. Each decision prints the bias error at its launch, against the settled ``vbn`` and
``vbp`` of its band from an operating point of the bias generator, and the first-edge delay of
tap 8 in periods, so the margin of each decision to one period can be read beside it.

Run length
----------

The run stops a count of logic cycles after the release of ``rst_n``. With waits of one cycle the
longest search raises ``oor_hi`` on edge 10 (a band change before each probe and before the check
at code 0) and ``oor_lo`` on edge 12 (the check at code 127 after it). The run continues for four
more logic cycles (``HOLD_CYCLES``), in which the expected flag must stand and the other flag must
stay low. After the flag the logic waits 1024 cycles before it searches again, with no launch, so
the four cycles show the flag held. A decision that is repeated because a detector had not decided
delays the flag past the end of the run, which then counts as a flag missed.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - figure
     - meaning
   * - ``wrong_outcomes``
     - the number of the two frequencies with a lock claimed after the release of ``rst_n``, or
       without the expected flag standing (and the other low) on the last four edges
   * - ``band_F``
     - band of the reach check at F MHz (the band chosen), -1 if there was no check
   * - ``decisions_F``
     - launches read by the logic
   * - ``undecided_F``
     - decisions in which a detector that the step needs had not decided
   * - ``oor_hi_F``, ``oor_lo_F``
     - the flags on the last edge of the run
   * - ``flag_cycle_F``
     - first edge, counted from the release of ``rst_n``, with the expected flag high
   * - ``lock_F``
     - 1 if ``lock`` was high at any time after the release
   * - ``monitor_open_cycle_F``
     - first edge with ``monitor_open`` held by the loop
   * - ``bias_error_mv_F``
     - largest bias error at a launch, ``vbn`` or ``vbp`` against its settled value for the band

Each decision is also printed as a comment line with its edge, state, band, code, the four
detectors (E for an early output low, L for a late output low), the tap 8 delay and the bias error.
The bench exits non-zero when a simulation fails, a vector is missing or a waveform cannot be read.
``tests/test_harmonic.py`` checks the reading against ``tests/cases/harmonic_1000.txt``.

Results
-------

From bench ``harmonic`` in the clean-clone CI run of this revision (``signoff run``, schematic,
every block on transistors, the logic co-simulated, tt at 1.80 V and 25 C), with the two
references side by side beside other bench runs on the eight cores. The bench took 523 s.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - figure
     - 1000 MHz
     - 300 MHz
   * - band chosen (``band_F``)
     - 0
     - 1
   * - decisions, undecided
     - 3, 0
     - 4, 0
   * - ``oor_hi``, ``oor_lo`` on the last edge
     - 1, 0
     - 0, 1
   * - first edge with the expected flag
     - 11
     - 13
   * - lock after the release
     - 0
     - 0
   * - ``monitor_open`` held from edge
     - 4
     - 4
   * - largest bias error at a launch
     - 145.7 mV
     - 88.9 mV
   * - wall time of the run
     - 270 s
     - 514 s
   * - outcome
     - right
     - right

``wrong_outcomes`` = 0. The decisions, with the first-edge delay of tap 8 from tap 0 and the bias
error at the launch:

.. list-table::
   :header-rows: 1
   :widths: 11 7 11 8 8 28 12 15

   * - reference
     - edge
     - state
     - band
     - code
     - taps 5, 6, 7, 8
     - tap 8 (periods)
     - bias error (mV)
   * - 1000 MHz
     - 6
     - band
     - 2
     - 54
     - late, late, late, late
     - 2.204
     - 10.7
   * -
     - 8
     - band
     - 1
     - 54
     - late, late, late, late
     - 3.126
     - 102.4
   * -
     - 10
     - check
     - 0
     - 0
     - late, late, late, late
     - 2.248
     - 145.7
   * - 300 MHz
     - 6
     - band
     - 2
     - 54
     - early, early, early, late
     - 1.016
     - 88.9
   * -
     - 8
     - band
     - 1
     - 54
     - early, early, early, early
     - 0.694
     - 63.3
   * -
     - 10
     - check
     - 1
     - 0
     - early, early, early, early
     - 0.453
     - 17.7
   * -
     - 12
     - check
     - 1
     - 127
     - early, early, early, early
     - 0.783
     - 5.8

At 1000 MHz every tap reads late in every decision, band 0 is kept and ``oor_hi`` rises on edge
11, as expected.

At 300 MHz the outcome is right, but the band search did not decide on a settled bias. The probe
of band 2 at code 54 read late (tap 8 at 1.016 periods) with ``vbn`` 88.9 mV from its settled value,
because the bench shortens the bias waits (see Bias waits), so band 1 was kept, and both its codes
read early, so ``oor_lo`` rose. On a settled bias band 2 at code 54 would read early (tap 8 at
2161.4 ps at 25 C in the model bench's table of the same run), and the search would keep band 3,
whose tap 8 at code 127 is 3172.2 ps in that table, against the period of 3333 ps, so ``oor_lo``
would rise there as well, with 161 ps to spare. The shortened waits are on the pending list
(``harmonic_bias_waits``).

Limits
------

* The bias is not settled at the launches that follow a band change (see Bias waits).
* ``vbn`` and ``vbp`` carry the main line alone, not the replica and lane lines.
* The row is judged at tt only.
* The bench's time-out is 60 minutes, for a machine under load.
