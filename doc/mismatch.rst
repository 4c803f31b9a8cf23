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
draws match. In the clean-clone CI run of this revision ``vbn`` of the samples of one band spread
over 1.9 mV (2 samples in band 0) and 30.6 mV (18 samples in band 1), but 10 of the 154 pairs of
samples in one band lie within 1 mV of each other, so the check catches most draws that do not
match, not every one.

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

The input stages of taps 0 to 7 were checked on an earlier revision (commit a775859, before the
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

   * - sample 1 (band 1, code 66), revision a775859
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

The 2-sample runs of each bench were made on an earlier revision (commit a775859, before the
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

The figures below come from the clean-clone CI run of this revision (schematic, 500 MHz, five bench
runs at a time). Every sample bracketed one period (``period_in_reach = 1``), in band 0 or 1,
with the main line's first edge 2000.2 to 2008.4 ps at the lock code. Error is
``spacing_error_ps``, last tap is ``replica_last_tap_error_ps``, and the wall time is that of the
lock search and of the replica run. Every sample peaked at 1,523 or 1,524 MB.

======  ====  ====  ========  ========  =========  ========  =========
sample  band  code  error     tap 0-1   last tap   wall (s)  processor
                    (ps)      (ps)      (ps)                 (s)
======  ====  ====  ========  ========  =========  ========  =========
1       1     62    40.90     290.9     4.58       31 + 65   95
2       1     57    38.14     288.1     -15.73     39 + 70   109
3       1     64    47.33     297.3     3.33       49 + 54   102
4       1     66    41.79     291.8     -4.49      41 + 54   94
5       1     68    40.40     290.4     2.65       29 + 51   79
6       1     58    46.50     296.5     7.77       31 + 45   76
7       1     79    41.97     292.0     -0.79      26 + 44   69
8       0     66    42.21     292.2     -11.22     28 + 43   71
9       1     65    42.89     292.9     14.73      27 + 39   65
10      1     62    37.83     287.8     -1.51      32 + 42   74
11      1     60    39.28     289.3     4.78       28 + 39   66
12      1     60    36.06     286.1     -5.76      29 + 40   68
13      1     65    35.81     285.8     0.04       23 + 43   65
14      1     72    35.86     285.9     -5.09      24 + 44   68
15      1     64    31.12     281.1     -12.98     28 + 42   70
16      1     58    45.64     295.6     3.02       25 + 41   66
17      1     58    40.93     290.9     -1.60      24 + 43   66
18      0     74    40.13     290.1     -6.13      29 + 42   70
19      1     64    44.29     294.3     4.61       21 + 37   58
20      1     70    41.84     291.8     -7.25      23 + 36   58
======  ====  ====  ========  ========  =========  ========  =========

Row tap_spacing is missed in every sample, at 31.12 to 47.33 ps against 12 ps. The worst pair is tap
0 to tap 1 in all 20 samples, at 281.1 to 297.3 ps. Tap 0 comes from the input stage, whose sharp
edge makes its tap buffer faster than a buffer on a starved unit's edge. The loop trims tap 0 to tap
8 to one period, so the eight units are trimmed short by that difference and phase 0 sits apart
(failure notes).

The pairs after it also spread more than the budget allows. Over the 20 samples each of pairs 1 to 7
has a standard deviation of 3.0 to 5.6 ps (4.4 ps over the 140 spacings of the seven pairs taken
together), against about 3 ps from the mismatch budget's unit σ of 2 ps and tap buffer σ of 1.5 ps.
Within each sample, the worst of pairs 1 to 7 lies 3.3 to 10.3 ps from the mean of those seven
pairs, under 12 ps in all 20 samples. With tap 0 in step, the spread of pairs 1 to 7 alone would
therefore not miss the row in these samples, though sample 1 comes within 1.7 ps of it. Tap 7 to
tap 8 (236.8 to 253.1 ps) lies within the spread of the other pairs, so the dummy unit after unit 8
gives unit 8 its load.

On an earlier revision (commit a775859, before the reference core and the delay unit's base load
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
     - 290.5
     - 242.9
     - 244.8
     - 244.9
     - 242.2
     - 243.7
     - 243.9
     - 245.8
   * - standard deviation
     - 4.0
     - 3.9
     - 5.6
     - 4.2
     - 3.6
     - 3.0
     - 4.4
     - 5.1

The replica's last-tap error with the code found on the sample's own main line has a mean of -1.35
ps and a standard deviation of 7.43 ps over the 20 samples (-15.73 to 14.73 ps). The mean is small
because the delay unit's finishing devices make a running line start its edges close to where a
line that stood still does. The spread is the mismatch of the replica against the main line, with
the code's quantisation. Measured against the main line's first edge at the same code in place of
the period, the replica's tap 0 to tap 8 has a mean of -6.08 ps and a standard deviation of 7.59 ps.
This lead of 6.08 ps is 2.8 ps short of the running replica's lead over the first edge in the model
bench's table of the same run at tt and 25 C (8.89 to 10.48 ps at band 1, codes 61 to 67). The
shortfall is less than twice the standard error of a mean over 20 samples (1.7 ps).

Results: lanes
--------------

The figures below come from the clean-clone CI run of this revision (schematic, 500 MHz, five bench
runs at a time). Each sample found the same band and lock code as in the taps run, and every sample
peaked at 2,220 MB.

======  ====  ====  ========  =====================================  =========  =========
sample  band  code  skew      first timed tap-8 edge, lanes 0 to 3   wall (s)   processor
                    (ps)      (ps after the start)                              (s)
======  ====  ====  ========  =====================================  =========  =========
1       1     62    13.47     4540.9, 4536.3, 4549.8, 4548.4         22 + 68    89
2       1     57    11.49     4543.8, 4532.3, 4534.7, 4534.9         26 + 67    92
3       1     64    12.03     4544.0, 4539.6, 4551.7, 4543.8         23 + 66    88
4       1     66    11.85     4538.9, 4537.0, 4548.8, 4543.3         25 + 65    90
5       1     68    8.36      4544.3, 4541.0, 4542.6, 4549.3         28 + 65    93
6       1     58    12.58     4541.2, 4539.1, 4540.1, 4551.7         26 + 57    83
7       1     79    5.56      4540.2, 4545.8, 4543.4, 4544.7         24 + 65    89
8       0     66    6.15      4542.9, 4539.9, 4541.0, 4536.8         25 + 65    90
9       1     65    20.03     4546.5, 4544.6, 4564.6, 4552.5         24 + 64    87
10      1     62    10.26     4536.8, 4540.4, 4541.7, 4531.5         25 + 66    90
11      1     60    9.27      4541.6, 4540.7, 4535.3, 4544.6         24 + 66    89
12      1     60    18.08     4536.1, 4527.1, 4536.1, 4545.2         25 + 65    90
13      1     65    6.94      4545.0, 4544.5, 4542.4, 4549.3         24 + 64    88
14      1     72    13.98     4539.9, 4548.5, 4552.3, 4553.9         20 + 68    87
15      1     64    10.38     4538.5, 4539.9, 4536.0, 4546.3         25 + 68    92
16      1     58    8.53      4546.2, 4551.9, 4545.4, 4543.4         24 + 72    96
17      1     58    11.79     4548.6, 4541.0, 4550.6, 4552.7         25 + 72    96
18      0     74    1.53      4536.0, 4537.2, 4537.5, 4536.6         23 + 77    99
19      1     64    9.15      4542.2, 4544.5, 4544.6, 4535.4         24 + 69    92
20      1     70    8.58      4540.8, 4533.9, 4540.9, 4532.3         26 + 156   113
======  ====  ====  ========  =====================================  =========  =========

Row lane_skew is met in every sample, at 1.53 to 20.03 ps against 30 ps. The four lanes' first timed
tap-8 edges spread about their sample's mean with a pooled standard deviation of 5.0 ps, below the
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
     - taps, revision a775859
     - lanes, revision a775859
   * - lock search (wall)
     - 21 to 49 s
     - 20 to 28 s
     - 131 to 213 s
     - 119 to 193 s
   * - replica or lanes deck (wall)
     - 36 to 70 s
     - 57 to 156 s
     - 54 to 86 s
     - 73 to 114 s
   * - processor time
     - 58 to 109 s
     - 83 to 113 s
     - 181 to 254 s
     - 205 to 269 s
   * - peak memory
     - 1,523 to 1,524 MB
     - 2,220 MB
     - 1,463 MB
     - 2,103 MB
   * - kit instances in the replica or lanes deck
     - about 2,400
     - about 3,700
     - about 2,400
     - about 3,700

The columns for this revision come from its clean-clone CI run, with the predicted search and five
bench runs at a time. Its 20 taps samples took 1,489 s of processor time and its 20 lanes samples
1,833 s, about 6.9 minutes of the machine's eight cores if nothing else ran.

The columns for revision a775859 come from runs of
``signoff sim signoff/rubato.toml taps --corner tt --samples 20 -j 2``, and the same for ``lanes``,
made on an earlier revision (commit a775859, before the reference core and the delay unit's base
load changed) with the bisecting search and two samples side by side. They took 41 min of wall time
each and 9,383 s of processor time for the two benches, and the lock search was about two thirds of
a sample. These runs have not been repeated on this revision.

On an earlier revision, whose lock search made nine ngspice runs and whose decks ran without KLU for
six periods, a sample took about 16 minutes (taps) and 25 minutes with 4 GB (lanes). In CI, where
``signoff run`` takes five bench runs at a time, five lanes samples side by side need about
11 GB.

Runs of 200 samples
-------------------

``make mismatch-200`` runs both benches on 200 samples at tt, beyond the specification's 20, with
two samples side by side (``MISMATCH_JOBS``). It has not been run. At the sample times of the
clean-clone CI run of this revision it takes about 9.2 hours of processor time.
