Mismatch benches
================

The benches ``taps`` (``bench/taps.py``) and ``lanes`` (``bench/lanes.py``) measure rows
tap_spacing and lane_skew. Each run of either bench is one mismatch sample: ``signoff`` writes
the ``tt_mm`` models and the sample's seed into ``$SIGNOFF_HEADER``, and no deck sets a seed of
its own. A sample first finds its own lock point, as the loop would, on its own main line, and
then runs the replica line or four lane lines at that point on a continuous 500 MHz clock. The
rows are judged at tt only, where the samples are drawn.

Twenty samples of both benches take hours on this machine (see the run times below), so they
run outside CI from ``bench/mismatch.toml``: ``make mismatch`` runs the specification's 20
samples of each, and ``make mismatch-200`` runs 200. Rows tap_spacing and lane_skew stand on the
pending list with the figures below until the benches fit CI.

Lock search
-----------

``bench/lock_search.py`` applies the loop's first-edge rule to the sample's main line through
the loop bench's own search (``lock_point`` in ``bench/loop.py``). One ngspice run holds every
probe: the main line with its one-edge input stage, ``once`` high, the real ``bias_gen`` and
``ref_buf``, and every tap loaded as in the core. A probe reads early when the first edge from tap
0 to tap 8 from an empty line is under one period. The band is the slowest band still early at
code 54 (band 0 if none), and the code the smallest late code of that band, found by bisection in
seven probes.

The search returns the band, the code, the measured delays and whether the period is bracketed
(the code reads late and the code below it early). When no code brackets one period, the code
is where the bisection ends: 0 when every code reads late, 127 when none does. The benches then
run at that code and print ``period_in_reach = 0``, so the figures are those of a loop that
cannot lock.

One sample, one draw
--------------------

ngspice draws the mismatch of each device as it expands the deck, instance by instance in the
order of the deck. Every deck of a sample therefore begins with the reference buffer and the bias
generator, as the first-edge deck does, so that they carry the draws they had in the lock search
and the lines share one bias as in the chip. The first line after them takes the main line's
draws. The replica deck puts the main line with its tap loads there, empty (``launch`` low) as it
is between decisions, so that the replica draws mismatch of its own, as a separate line of the
chip does. The lanes deck leaves the main line out to save memory, so lane 0 carries the main
line's mismatch. The skew depends only on the lanes' draws against each other, which that leaves
as random as before.

Each bench compares ``vbn`` at the operating point of its deck with ``vbn`` at the operating
point of the lock search's last probe (its run at the chosen band) and fails when they differ by 1 mV or more. They agree
within 1 uV when the draws match, and samples 1 and 2 differ by 38 mV at band 0 (operating-point
decks run on the samples' headers outside the benches).

taps
----

The replica line at the sample's band and lock code runs from the reference buffer, fed through
50 ohm with 100 ps edges, with ``launch`` high and ``once`` low as in the core. Every tap drives
the core's tap load (one ``gate`` held off and one lane ``in_stage``), and ``ck`` carries the
core's 20 fF wire estimate. The run lasts six periods with a 5 ps time step, and the rising
edges at half supply from the third period on are timed.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - figure
     - meaning
   * - ``spacing_error_ps``
     - row tap_spacing: the largest ``|spacing - 250 ps|`` over the eight adjacent tap pairs of
       taps 0 to 8 and every timed cycle, untrimmed (``tap_spacing_error`` of the edge
       measurements)
   * - ``replica_last_tap_error_ps``
     - the replica's tap 8 minus tap 0 minus one period, the mean over the timed cycles
       (``static_error``). It carries the main line against the replica, since the code comes
       from the main line
   * - ``band``, ``lock_code``, ``period_in_reach``
     - the lock search's result
   * - ``main_first_edge_at_lock_ps``
     - the main line's first edge at the lock code, from the lock search
   * - ``wall_search_s``, ``wall_replica_s``
     - wall time of the lock search and of the replica run

The bias generator moves with the replica's activity for some 30 ns. Over that time the last tap
moves by about 5 ps and each spacing by under 0.5 ps (a 16-period run of the replica deck on
sample 1's header, run outside the bench while it was written), so the
short run serves the spacing, and the last-tap error is read as that of the first 12 ns.

lanes
-----

Four lane lines (``lanes`` in ``netlist/lanes.spice``) share the reference buffer, the bias
generator and the sample's band and lock code. Each lane line (``lane_line``) is a ``line`` with
its input stage on ``ck``, ``launch`` high and ``once`` low, eight units and a tap buffer on every
tap, and each tap drives one lane ``in_stage``. The ``line`` instance inside ``lane_line`` is the
one place where a lane names its line subcircuit. The run lasts six periods with a 5 ps time
step, and ``last_tap_skew_ps`` (row lane_skew) is the largest spread, latest minus earliest, of
one tap-8 edge across the four lanes over the cycles from the third period on (``skew`` of the
edge measurements). The bias drift while the lines start is common to the four lanes, so it
leaves the skew alone. The bench also prints the lock search's figures and wall times as
``taps`` does.

Results
-------

From ``signoff sim signoff/rubato.toml taps --corner tt --samples 2 -j 1`` on the previous delay unit (0.3 um switches), made while the bench was listed there (schematic, 500 MHz,
2 samples). The samples locked on band 0 at codes 17 and 23 with the main line's first edge
2004.2 and 2006.3 ps there.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - sample 1
     - sample 2
     - limit
   * - ``spacing_error_ps``
     - 46.65
     - 51.49
     - at most 12
   * - ``replica_last_tap_error_ps``
     - -12.56
     - -2.35
     -
   * - spacings from tap 0 to tap 8, first timed cycle (ps)
     - 253.0, 244.6, 252.9, 263.3, 249.4, 261.4, 258.9, 203.4
     - 238.7, 258.6, 256.8, 259.0, 250.0, 265.0, 270.6, 198.5
     -

Row tap_spacing is missed. The last pair is about 50 ps short in both samples, because unit 8
drives its tap buffer alone while every other unit also drives the next unit's input. Without it
the spacings of taps 0 to 7 spread with a standard deviation of 6.7 and 10.3 ps, against the
budget's unit σ of 2 ps, so the row would still be missed on the present unit. The replica's
last-tap error, -12.56 and -2.35 ps, is of the size that the design review expects between the
main line and the replica of one part (about 12 ps rms).

Every line now has a dummy unit with its tap buffer after unit 8, so that unit 8 drives the same
load as the others. The taps bench has not been run with it.

From ``signoff sim signoff/rubato.toml lanes --corner tt --samples 2 -j 1`` on the previous delay unit (0.3 um switches), made while the bench was listed there (schematic, 500 MHz),
sample 2 only: the run was stopped while sample 1 was in its lock search, so the run gave no
verdict. Sample 2 locked on band 0 at code 23, as in the taps run, and its four lanes' tap-8
edges came 6538.4, 6540.8, 6545.1 and 6537.8 ps after the start in the first timed cycle.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - sample 2
     - limit
   * - ``last_tap_skew_ps``
     - 7.28
     - at most 30

One sample shows neither that the row holds nor that it fails over 20 samples.

Run time
--------

``signoff`` runs a command bench once for each sample, each run in its own folder with its own
header (the ``tt_mm`` models and ``.option seed=N`` for sample N), and starts the runs side by
side up to the cores that ``-j`` allows. ``minutes`` in ``signoff/rubato.toml`` bounds each run.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - part of a sample
     - taps
     - lanes
   * - lock search (nine ngspice runs)
     - 644 s, 630 s
     - 695 s
   * - replica or lanes deck
     - 326 s, 329 s (about 2,600 devices)
     - 818 s (about 4,400 devices)
   * - memory of the largest run, from the 0.85 MB a device of the lanes deck's first cut
     - about 2 GB
     - about 3.7 GB

These are the wall times of the runs in Results, one process at a time on a machine shared with
other simulations. At 20 samples with three runs side by side, ``taps`` takes about 7 rounds of
16 minutes and ``lanes`` about 7 rounds of 25 minutes, some 4.5 hours for both
against the 12 minutes aimed at. The rows stay in CI at that cost. Most of a sample is the lock
search, whose nine runs each expand the kit's models for 1,300 devices (about 50 s) before 6 ns
of simulation.

Runs of 200 samples
-------------------

``make mismatch-200`` runs both benches on 200 samples at tt, outside CI, on ``JOBS`` cores
(all of them by default). It has not been run.
