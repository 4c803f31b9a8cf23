Mismatch benches
================

The benches ``taps`` (``bench/taps.py``) and ``lanes`` (``bench/lanes.py``) measure rows tap_spacing
and lane_skew on mismatch samples at tt, where the rows are judged. Each run of either bench is one
sample: ``signoff`` writes the ``tt_mm`` models and the sample's seed into ``$SIGNOFF_HEADER``, and
no deck sets a seed of its own. A sample first finds its own band and lock code on its own main
line, as the loop would, and then runs the replica line or four lane lines at that point on a
continuous 500 MHz clock. Both benches are listed in ``signoff/rubato.toml``, so CI runs the
specification's 20 samples of each.

.. list-table::
   :header-rows: 1
   :widths: 20 30 20 30

   * - row
     - figure
     - limit
     - samples
   * - tap_spacing
     - ``taps.spacing_error_ps``
     - at most 12 ps
     - 20 at tt, every sample
   * - lane_skew
     - ``lanes.last_tap_skew_ps``
     - at most 30 ps
     - 20 at tt, every sample

Lock search
-----------

``search`` in ``bench/lock_search.py`` applies the loop's first-edge rule to the sample's main line,
with the same search as the loop bench. One ngspice session holds the main line with its one-edge
input stage, the real ``bias_gen`` and ``ref_buf``, and every tap loaded as in the core, and takes
its first-edge runs one at a time. A run reads early when the first edge from tap 0 to tap 8 is
under one period. The band comes from the logic's two probes at code 54 (band 2, then band 3 or
band 1), the slowest band still early (band 0 if none). The lock code, the smallest late code of
that band, is predicted on a straight line between code 54 and the far end of the band and
confirmed by the code below it, with bisection inside what the runs bound where the prediction
misses twice. Every decision is read from the run's waveforms and checked against ngspice's own
measures. The samples of the clean-clone CI run of this revision took 5 or 6 runs each.

The search returns the band, the code, the measured delays and whether the period is bracketed (the
code reads late and the code below it early). When no code brackets one period, the code is 0 when
every code reads late and 127 when none does. The benches then run at that
code and print ``period_in_reach = 0``, so the figures are those of a loop that cannot lock.

One sample, one draw
--------------------

ngspice draws the mismatch of each device as it expands the deck, instance by instance in the order
of the deck. Every deck of a sample therefore begins with the reference buffer and the bias
generator (``shared_instances``), as the search deck does, so that they carry the draws they had in
the lock search and the lines share one bias as in the chip. The first line after them takes the
main line's draws.

The replica deck puts the main line there (the first instance of ``main_line_instances``), empty
with ``launch`` low as between decisions, so that the replica draws mismatch of its own as a
separate line of the chip does. The main line's tap loads are left out, because its taps do not
switch.

The lanes deck has no main line, so lane 0 carries exactly the main line's mismatch and lanes 1 to 3
carry mismatch of their own. The skew compares the four lanes with one another, and four independent
draws give the same statistics whichever draw lane 0 shares. Note that lane 0 is not a line of its
own beside the main line, so the lanes deck says nothing about the main line against a lane.

Each bench compares ``vbn`` at the operating point of its deck with ``vbn`` at the last operating
point of the lock search and fails when they differ by 1 mV or more. They agree within 1 uV when the
draws match, and two samples differ by tens of mV.

taps
----

The replica line at the sample's band and lock code runs from the reference buffer, fed through 50
ohm with 100 ps edges, with ``launch`` high and ``once`` low as in the core. Every tap drives the
core's tap load (one ``gate`` held off and one lane ``in_stage``), and ``ck`` carries the core's 20
fF wire estimate. The run lasts four periods (KLU, trap, 5 ps largest step), and the rising edges at
half supply from the second period on are timed.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - figure
     - meaning
   * - ``spacing_error_ps``
     - row tap_spacing: the largest ``|spacing - 250 ps|`` over the eight adjacent tap pairs of
       taps 0 to 8 and every timed cycle, untrimmed (``tap_spacing_error`` of the edge
       measurements)
   * - ``spacing_K_L_ps``
     - tap L minus tap K, the mean over the timed cycles (``tap_spacings``)
   * - ``worst_pair_from_tap``
     - K of the pair with the largest error
   * - ``replica_last_tap_error_ps``
     - the replica's tap 8 minus tap 0 minus one period, the mean over the timed cycles
       (``static_error``), with the code found on the sample's own main line
   * - ``band``, ``lock_code``, ``period_in_reach``
     - the lock search's result
   * - ``main_first_edge_at_lock_ps``
     - the main line's first edge at the lock code, from the lock search
   * - ``wall_search_s``, ``wall_replica_s``
     - wall time of the lock search and of the replica run
   * - ``processor_s``, ``peak_memory_mb``
     - processor time of the sample's ngspice runs, and the largest resident memory of one of them

lanes
-----

Four lane lines (``lanes`` in ``netlist/lanes.spice``) share the reference buffer, the bias
generator and the sample's band and lock code. Each lane line (``lane_line``) is a ``line`` with its
input stage on ``ck``, ``launch`` high and ``once`` low, eight units and a tap buffer on every tap.
In the chip every tap drives one lane ``in_stage``. The deck keeps only the one on tap 8, because
the input stages on taps 0 to 7 load only their own tap buffers' outputs, which the path to tap 8
does not pass through (see the check below).

The run lasts four periods (KLU, trap, 5 ps largest step). ``last_tap_skew_ps`` (row lane_skew) is
the largest spread, latest minus earliest, of one tap-8 edge across the four lanes over the cycles
from the second period on (``skew`` of the edge measurements). The bias drift while the lines start
is common to the four lanes, so it leaves the skew alone. The bench also prints each lane's first
timed tap-8 edge, the lock search's figures, wall times, processor time and memory as ``taps`` does.

The input stages of taps 0 to 7 were checked on the previous revision (commit a775859, before the
reference core and the delay unit's base load changed) with
``python3 bench/lanes.py --input-stages``, run on sample 1's header and cell netlist as written by
that revision's 2-sample taps run (see Run length), with the ``SIGNOFF_`` variables set by hand.
After the lanes deck it runs the same deck again with the 32 input stages placed after the four
lanes, so that the lanes keep their draws, and prints the largest move of a timed tap-8 edge between
the two runs (``edge_shift`` of the edge measurements). That run used the earlier six-period deck
timed from the third period. The check has not been repeated on this revision.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - sample 1 (band 1, code 66), previous revision
     - without the 32 input stages
     - with them
   * - ``last_tap_skew_ps``
     - 15.72
     - 15.72
   * - largest move of a timed tap-8 edge
     -
     - 0.0040 ps
   * - lanes deck wall time
     - 129 s
     - about 270 s
   * - peak memory
     - 2,102 MB
     - 3,110 MB

The move is under the 0.1 ps allowed, so the input stages stay out.

Run length
----------

The 2-sample runs of each bench were made on the previous revision (commit a775859, before the
reference core and the delay unit's base load changed) with six-period decks timed from the third
period (``signoff sim signoff/rubato.toml taps --corner tt --samples 2 -j 2``, and ``lanes`` with
``-j 1``). In those runs the first cycle comes from lines that stood still. Its spacings differ from
the later ones by up to 4.3 ps, its skew by up to 2.3 ps and its last-tap error by 30 and 31 ps.
From the second cycle on each spacing agrees within 0.12 ps, each skew within 0.01 ps and the
replica's last-tap error within 0.4 ps. The decks were then cut to four periods timed from the
second. Samples 1 and 2 of that revision's 20-sample runs gave the same spacing errors and skews
within 0.01 ps, and last-tap errors 0.18 and 0.19 ps closer to zero. These comparisons have not been
repeated on this revision.

Results: taps
-------------

The figures below come from the clean-clone CI run of this revision (schematic, 500 MHz, seven bench
runs at a time). Every sample bracketed one period (``period_in_reach = 1``), in band 0, 1 or 2,
with the main line's first edge 2000.7 to 2010.7 ps at the lock code. Error is
``spacing_error_ps``, last tap is ``replica_last_tap_error_ps``, and the wall time is that of the
lock search and of the replica run. Every sample peaked at 1,463 or 1,464 MB.

======  ====  ====  ========  ========  =========  ========  =========
sample  band  code  error     tap 0-1   last tap   wall (s)  processor
                    (ps)      (ps)      (ps)                 (s)
======  ====  ====  ========  ========  =========  ========  =========
1       1     66    51.41     301.4     -9.61      62 + 81   78
2       1     56    54.96     304.9     -54.21     54 + 79   79
3       1     69    49.18     299.2     -26.91     63 + 87   76
4       1     60    57.87     307.8     -42.04     52 + 56   70
5       1     69    51.47     301.5     -35.59     41 + 54   68
6       1     56    48.98     299.0     -11.78     47 + 53   70
7       2     65    60.06     310.0     -31.97     43 + 50   71
8       0     66    47.54     297.5     -41.68     45 + 48   76
9       1     71    53.11     303.1     -39.89     47 + 45   75
10      1     65    51.27     301.3     -30.62     39 + 41   68
11      1     57    58.37     308.4     -54.79     29 + 39   66
12      1     59    59.62     309.6     -34.30     27 + 41   68
13      0     78    46.77     296.8     -21.33     31 + 41   71
14      1     70    48.08     298.1     -24.51     27 + 41   67
15      1     72    49.78     299.8     -23.02     28 + 39   66
16      0     74    43.36     293.3     -35.91     32 + 37   69
17      1     66    51.57     301.5     -43.30     25 + 37   61
18      1     65    59.55     309.5     -30.78     25 + 37   62
19      1     59    48.72     298.7     -48.76     25 + 36   61
20      1     57    64.68     314.6     -12.21     25 + 40   64
======  ====  ====  ========  ========  =========  ========  =========

Row tap_spacing is missed in every sample, at 43.36 to 64.68 ps against 12 ps. The worst pair is tap
0 to tap 1 in all 20 samples, at 293.3 to 314.6 ps. Tap 0 comes from the input stage, whose sharp
edge makes its tap buffer faster than a buffer on a starved unit's edge. The loop trims tap 0 to tap
8 to one period, so the eight units are trimmed short by that difference and phase 0 sits apart
(failure notes).

The pairs after it also spread more than the budget allows. Over the 20 samples each of pairs 1 to 7
has a standard deviation of 5.3 to 7.4 ps (7.1 ps pooled over the seven pairs), against about 3 ps
from the mismatch budget's unit σ of 2 ps and tap buffer σ of 1.5 ps. Within each sample, the worst
of pairs 1 to 7 lies 5.4 to 17.6 ps from the mean of those seven pairs, and more than 12 ps in 10 of
the 20 samples, so the row would still be missed in some samples with tap 0 in step. Tap 7 to tap 8
(229.5 to 252.3 ps) lies within the spread of the other pairs, so the dummy unit after unit 8 gives
unit 8 its load.

On the previous revision (commit a775859, before the reference core and the delay unit's base load
changed), the spread was found to arise after the units' outputs. The replica deck of that revision
was run again on samples 1 and 19 with each unit's ``outp`` and ``outn`` saved as well (outside
the bench, on the samples' headers and cell netlists from that revision's 20-sample run, at their
band and code). Timed where ``outp`` crosses ``outn``, units 2 to 8 were spaced with a
standard deviation of 1.81 and 1.49 ps. From that crossing to the tap output at half supply, tap
buffers 1 to 8 took 222.7 to 239.7 ps in sample 1 and 223.4 to 256.6 ps in sample 19 (standard
deviations 6.42 and 10.35 ps), and tap buffer 0 on the input stage's edge took 138.2 and 142.0 ps.
On that revision the tap buffer's delay on a starved edge therefore carried most of the spacing
error, both through tap 0 and through the mismatch of buffers 1 to 8. This run has not been
repeated on this revision. Note that the crossing is only a reference point, since a tap buffer
weighs its two inputs unequally, so a unit whose two outputs differ in slope shows up here as tap
buffer delay.

.. list-table:: Spacing of each tap pair over the 20 samples (ps)
   :header-rows: 1

   * - pair
     - 0-1
     - 1-2
     - 2-3
     - 3-4
     - 4-5
     - 5-6
     - 6-7
     - 7-8
   * - mean
     - 302.8
     - 231.0
     - 240.4
     - 239.5
     - 235.9
     - 239.0
     - 238.0
     - 240.8
   * - standard deviation
     - 5.5
     - 6.6
     - 5.3
     - 6.4
     - 7.2
     - 7.1
     - 5.6
     - 7.4

The replica's last-tap error with the code found on the sample's own main line has a mean of -32.66
ps and a standard deviation of 13.15 ps over the 20 samples (-54.79 to -9.61 ps). The mean is of the
size of a running line's lead over the first edge of a line that stood still (about 30 ps, delay
unit failure notes). The spread is the mismatch of the replica against the main line, with the
code's quantisation. Measured against the main line's first edge at the same code in place of the
period, the replica's tap 0 to tap 8 has a mean of -38.40 ps and a standard deviation of 12.43 ps.

Results: lanes
--------------

The figures below come from the clean-clone CI run of this revision (schematic, 500 MHz, seven bench
runs at a time). Each sample found the same band and lock code as in the taps run, and every sample
peaked at 2,103 or 2,104 MB.

======  ====  ====  ========  =====================================  =========  =========
sample  band  code  skew      first timed tap-8 edge, lanes 0 to 3   wall (s)   processor
                    (ps)      (ps after the start)                              (s)
======  ====  ====  ========  =====================================  =========  =========
1       1     66    23.05     4505.2, 4500.4, 4523.4, 4519.2         28 + 58    85
2       1     56    8.87      4500.8, 4496.0, 4494.9, 4503.8         32 + 58    89
3       1     69    20.92     4506.2, 4523.3, 4512.1, 4502.4         26 + 57    82
4       1     60    13.54     4507.3, 4503.8, 4507.2, 4517.3         25 + 57    82
5       1     69    22.34     4511.6, 4515.7, 4493.4, 4511.5         26 + 56    82
6       1     56    13.10     4504.9, 4515.2, 4502.1, 4513.4         27 + 57    82
7       2     65    3.93      4503.2, 4503.1, 4505.5, 4507.0         26 + 56    81
8       0     66    17.55     4512.5, 4510.3, 4507.0, 4495.0         31 + 58    89
9       1     71    18.15     4516.2, 4513.6, 4503.4, 4498.0         29 + 57    85
10      1     65    22.80     4512.3, 4505.4, 4528.2, 4519.3         24 + 56    79
11      1     57    4.90      4501.2, 4502.4, 4498.9, 4497.5         25 + 57    82
12      1     59    12.59     4502.4, 4499.8, 4510.0, 4497.4         25 + 56    80
13      0     78    13.22     4514.8, 4513.1, 4520.7, 4507.4         28 + 55    82
14      1     70    6.41      4507.2, 4510.1, 4503.6, 4507.7         24 + 55    79
15      1     72    7.16      4521.5, 4514.3, 4516.7, 4521.1         25 + 56    80
16      0     74    8.08      4512.0, 4515.5, 4509.2, 4507.4         29 + 57    85
17      1     66    9.49      4503.0, 4509.0, 4499.5, 4505.1         25 + 61    81
18      1     65    7.76      4506.0, 4511.0, 4512.5, 4504.7         24 + 89    82
19      1     59    14.24     4508.5, 4494.3, 4494.7, 4496.3         25 + 92    82
20      1     57    14.55     4496.4, 4510.9, 4509.8, 4505.4         25 + 123   85
======  ====  ====  ========  =====================================  =========  =========

Row lane_skew is met in every sample, at 3.93 to 23.05 ps against 30 ps. The four lanes' tap-8 edges
spread about their sample's mean with a pooled standard deviation of 6.5 ps, a little above the
budget's line σ of 6 ps. Lane 0 carries the main line's draws (see above), so these figures compare
the main line's mismatch with that of three other lines.

Run time
--------

``signoff`` runs a command bench once for each sample, each run in its own folder with its own
header (the ``tt_mm`` models and ``.option seed=N`` for sample N). Each sample starts one ngspice
run at a time. ``minutes`` in ``signoff/rubato.toml`` bounds each sample's run at 30.

.. list-table:: One sample in the 20-sample runs
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - part of a sample
     - taps, this revision
     - lanes, this revision
     - taps, previous revision
     - lanes, previous revision
   * - lock search (wall)
     - 25 to 63 s
     - 24 to 32 s
     - 131 to 213 s
     - 119 to 193 s
   * - replica or lanes deck (wall)
     - 36 to 87 s
     - 55 to 123 s
     - 54 to 86 s
     - 73 to 114 s
   * - processor time
     - 61 to 79 s
     - 79 to 89 s
     - 181 to 254 s
     - 205 to 269 s
   * - peak memory
     - 1,463 to 1,464 MB
     - 2,103 to 2,104 MB
     - 1,463 MB
     - 2,103 MB
   * - kit instances in the replica or lanes deck
     - about 2,300
     - about 3,600
     - about 2,400
     - about 3,700

The columns for this revision come from its clean-clone CI run, with the predicted search and seven
bench runs at a time. Its 20 taps samples took 1,386 s of processor time and its 20 lanes samples
1,654 s, about 6 minutes of the machine's eight cores if nothing else ran.

The columns for the previous revision come from runs of
``signoff sim signoff/rubato.toml taps --corner tt --samples 20 -j 2``, and the same for ``lanes``,
made on the previous revision (commit a775859, before the reference core and the delay unit's base
load changed) with the bisecting search and two samples side by side. They took 41 min of wall time
each and 9,383 s of processor time for the two benches, and the lock search was about two thirds of
a sample. These runs have not been repeated on this revision.

On an earlier revision, whose lock search made nine ngspice runs and whose decks ran without KLU for
six periods, a sample took about 16 minutes (taps) and 25 minutes with 4 GB (lanes). In CI, where
``signoff run`` takes seven bench runs at a time, seven lanes samples side by side need about 15 GB.

Runs of 200 samples
-------------------

``make mismatch-200`` runs both benches on 200 samples at tt, beyond the specification's 20, with
two samples side by side (``MISMATCH_JOBS``). It has not been run. At the sample times of the
clean-clone CI run of this revision it takes about 8 hours of processor time.
