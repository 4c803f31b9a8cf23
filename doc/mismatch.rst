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
measures. The samples of the CI run took 4 to 6 runs each.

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

The input stages of taps 0 to 7 were checked with ``python3 bench/lanes.py --input-stages``, run on
sample 1's header and cell netlist as written by the 2-sample taps run below, with the ``SIGNOFF_``
variables set by hand. After the lanes deck it runs the same deck again with the 32 input stages
placed after the four lanes, so that the lanes keep their draws, and prints the largest move of a
timed tap-8 edge between the two runs (``edge_shift`` of the edge measurements). That run used the
earlier six-period deck timed from the third period.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - sample 1 (band 1, code 66)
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

The 2-sample runs of each bench were made with six-period decks timed from the third period
(``signoff sim signoff/rubato.toml taps --corner tt --samples 2 -j 2``, and ``lanes`` with ``-j
1``). In those runs the first cycle comes from lines that stood still. Its spacings differ from the
later ones by up to 4.3 ps, its skew by up to 2.3 ps and its last-tap error by 30 and 31 ps. From
the second cycle on each spacing agrees within 0.12 ps, each skew within 0.01 ps and the replica's
last-tap error within 0.4 ps. The decks were then cut to four periods timed from the second. Samples
1 and 2 of the 20-sample runs gave the same spacing errors and skews within 0.01 ps, and last-tap
errors 0.18 and 0.19 ps closer to zero.

Results: taps
-------------

From ``signoff sim signoff/rubato.toml taps --corner tt --samples 20 -j 2`` on this revision
(schematic, 500 MHz, two samples side by side, 41 min of wall time and 4,608 s of processor time in
all). Every sample bracketed one period (``period_in_reach = 1``), in band 0 or 1, with the main
line's first edge 2000.3 to 2007.5 ps at the lock code. Error is ``spacing_error_ps``, last tap is
``replica_last_tap_error_ps``, and the wall time is that of the lock search and of the replica run.
Every sample peaked at 1,463 MB.

======  ====  ====  ========  ========  =========  ========  =========
sample  band  code  error     tap 0-1   last tap   wall (s)  processor
                    (ps)      (ps)      (ps)                 (s)
======  ====  ====  ========  ========  =========  ========  =========
1       1     66    52.90     302.9     -29.35     160 + 61  221
2       0     67    42.39     292.4     -15.56     168 + 63  231
3       1     66    38.51     288.5     -36.13     131 + 67  181
4       1     56    55.16     305.1     -26.89     155 + 70  202
5       1     75    39.77     289.8     -26.74     179 + 77  221
6       0     82    43.49     293.5     -24.12     200 + 66  236
7       1     66    42.46     292.4     -27.48     151 + 72  208
8       0     59    50.73     300.7     -24.14     186 + 65  239
9       1     69    58.72     308.7     -18.99     157 + 67  221
10      0     82    39.41     289.4     -21.29     179 + 73  248
11      0     79    48.19     298.2     -18.21     190 + 81  251
12      0     83    36.78     286.8     -25.30     213 + 77  254
13      1     56    46.41     296.4     -28.73     198 + 86  253
14      1     77    42.74     292.7     -14.57     191 + 67  244
15      1     55    47.59     297.6     -35.73     180 + 69  242
16      0     82    49.44     299.4     -12.32     166 + 79  240
17      1     55    52.22     302.2     -26.44     175 + 54  227
18      0     69    46.86     296.8     -14.56     143 + 58  200
19      1     70    52.34     302.3     -18.01     159 + 79  238
20      1     59    52.66     302.6     -29.27     176 + 59  235
======  ====  ====  ========  ========  =========  ========  =========

Row tap_spacing is missed in every sample, at 36.78 to 58.72 ps against 12 ps. The worst pair is tap
0 to tap 1 in all 20 samples, at 286.8 to 308.7 ps. Tap 0 comes from the input stage, whose sharp
edge makes its tap buffer faster than a buffer on a starved unit's edge. The loop trims tap 0 to tap
8 to one period, so the eight units are trimmed short by that difference and phase 0 sits apart
(failure notes).

The pairs after it also spread more than the budget allows. Over the 20 samples each of pairs 1 to 7
has a standard deviation of 6.3 to 9.4 ps (8.2 ps pooled over the seven pairs), against about 3 ps
from the mismatch budget's unit σ of 2 ps and tap buffer σ of 1.5 ps. Within each sample, the worst
of pairs 1 to 7 lies 6.3 to 26.7 ps from the mean of those seven pairs, and more than 12 ps in 9 of
the 20 samples, so the row would still be missed in some samples with tap 0 in step. Tap 7 to tap 8
(232.6 to 260.5 ps) lies within the spread of the other pairs, so the dummy unit after unit 8 gives
unit 8 its load.

The spread arises after the units' outputs. The replica deck was run again on samples 1 and 19 with
each unit's ``outp`` and ``outn`` saved as well (outside the bench, on the samples' headers and cell
netlists from the 20-sample run, at their band and code). Timed where ``outp`` crosses ``outn``,
units 2 to 8 are spaced with a standard deviation of 1.81 and 1.49 ps. From that crossing to the tap
output at half supply, tap buffers 1 to 8 take 222.7 to 239.7 ps in sample 1 and 223.4 to 256.6 ps
in sample 19 (standard deviations 6.42 and 10.35 ps), and tap buffer 0 on the input stage's edge
takes 138.2 and 142.0 ps. The tap buffer's delay on a starved edge therefore carries most of the
spacing error, both through tap 0 and through the mismatch of buffers 1 to 8. Note that the crossing
is only a reference point, since a tap buffer weighs its two inputs unequally, so a unit whose two
outputs differ in slope shows up here as tap buffer delay.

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
     - 296.9
     - 236.2
     - 238.9
     - 244.3
     - 235.3
     - 243.8
     - 238.0
     - 242.9
   * - standard deviation
     - 6.1
     - 8.5
     - 7.8
     - 8.0
     - 9.4
     - 6.3
     - 6.7
     - 6.3

The replica's last-tap error with the code found on the sample's own main line has a mean of -23.69
ps and a standard deviation of 6.82 ps over the 20 samples (-36.13 to -12.32 ps). The mean is of the
size of a running line's lead over the first edge of a line that stood still (about 30 ps, delay
unit failure notes). The spread is the mismatch of the replica against the main line, with the
code's quantisation. Measured against the main line's first edge at the same code in place of the
period, the replica's tap 0 to tap 8 has a mean of -28.00 ps and a standard deviation of 7.49 ps.

Results: lanes
--------------

From ``signoff sim signoff/rubato.toml lanes --corner tt --samples 20 -j 2`` on this revision
(schematic, 500 MHz, two samples side by side, 41 min of wall time and 4,775 s of processor time in
all). Each sample found the same band and lock code as in the taps run, and every sample peaked at
2,103 MB.

======  ====  ====  ========  =====================================  =========  =========
sample  band  code  skew      first timed tap-8 edge, lanes 0 to 3   wall (s)   processor
                    (ps)      (ps after the start)                              (s)
======  ====  ====  ========  =====================================  =========  =========
1       1     66    15.71     4516.0, 4514.2, 4500.3, 4505.2         136 + 90   225
2       0     67    7.25      4515.3, 4516.5, 4522.5, 4519.0         150 + 88   238
3       1     66    12.94     4514.4, 4507.7, 4520.7, 4510.9         142 + 83   224
4       1     56    9.50      4519.4, 4515.5, 4516.8, 4525.0         160 + 96   255
5       1     75    8.87      4516.1, 4522.9, 4514.0, 4519.5         146 + 84   229
6       0     82    16.36     4519.9, 4525.2, 4516.1, 4508.9         172 + 88   261
7       1     66    14.74     4516.4, 4526.3, 4515.1, 4511.6         119 + 86   205
8       0     59    17.11     4505.8, 4506.2, 4520.8, 4523.0         129 + 97   225
9       1     69    18.36     4508.1, 4526.4, 4510.8, 4508.9         143 + 97   240
10      0     82    10.71     4516.5, 4514.4, 4507.2, 4517.9         175 + 89   263
11      0     79    10.54     4517.7, 4518.0, 4507.8, 4507.4         147 + 99   246
12      0     83    7.07      4509.8, 4514.7, 4516.8, 4512.6         159 + 99   258
13      1     56    7.56      4515.6, 4510.7, 4515.5, 4508.0         155 + 91   246
14      1     77    6.16      4518.2, 4523.4, 4520.5, 4517.2         134 + 96   229
15      1     55    10.38     4521.6, 4511.2, 4514.2, 4513.6         156 + 114  269
16      0     82    15.77     4514.3, 4521.4, 4518.4, 4530.1         193 + 77   269
17      1     55    13.40     4507.9, 4502.8, 4516.2, 4505.0         131 + 73   205
18      0     69    9.76      4508.4, 4517.8, 4518.2, 4511.3         128 + 77   205
19      1     70    11.59     4511.2, 4518.7, 4522.8, 4522.5         125 + 96   220
20      1     59    8.56      4508.1, 4504.6, 4513.2, 4509.4         148 + 98   245
======  ====  ====  ========  =====================================  =========  =========

Row lane_skew is met in every sample, at 6.16 to 18.36 ps against 30 ps. The four lanes' tap-8 edges
spread about their sample's mean with a pooled standard deviation of 5.6 ps, against the budget's
line σ of 6 ps. Lane 0 carries the main line's draws (see above), so these figures compare the main
line's mismatch with that of three other lines.

Run time
--------

``signoff`` runs a command bench once for each sample, each run in its own folder with its own
header (the ``tt_mm`` models and ``.option seed=N`` for sample N). Each sample starts one ngspice
run at a time. ``minutes`` in ``signoff/rubato.toml`` bounds each sample's run at 30.

.. list-table:: One sample in the 20-sample runs, two samples side by side
   :header-rows: 1
   :widths: 40 30 30

   * - part of a sample
     - taps
     - lanes
   * - lock search (wall)
     - 131 to 213 s
     - 119 to 193 s
   * - replica or lanes deck (wall)
     - 54 to 86 s
     - 73 to 114 s
   * - processor time
     - 181 to 254 s
     - 205 to 269 s
   * - peak memory
     - 1,463 MB
     - 2,103 MB
   * - kit instances in the replica or lanes deck
     - about 2,400
     - about 3,700

In the clean-clone CI run of this revision, with the predicted search and seven bench runs at a
time, every sample found the same band and lock code and gave the same spacing error, last-tap
error and skew as in the runs above. The 20 taps samples took 1,859 s of processor time (71 to
111 s a sample, 72 to 197 s of wall time) and the 20 lanes samples 2,582 s (92 to 162 s a sample,
93 to 284 s of wall time), at the same peak memory.

The runs above, made with the bisecting search, took 9,383 s of processor time for 20 samples each, about 20 minutes of the
machine's eight cores if nothing else ran. On the previous revision a sample took about 16 minutes
(taps) and 25 minutes with 4 GB (lanes), when the lock search made nine ngspice runs and the decks
ran without KLU for six periods. The lock search is now about two thirds of a sample. In CI, where
``signoff run`` takes seven bench runs at a time, seven lanes samples side by side need about 15 GB.

Runs of 200 samples
-------------------

``make mismatch-200`` runs both benches on 200 samples at tt, beyond the specification's 20, with
two samples side by side (``MISMATCH_JOBS``). It has not been run. At the sample times of the CI
run below it takes about 12 hours of processor time.
