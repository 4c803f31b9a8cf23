Phase-domain model
==================

The model steps the loop one logic cycle at a time (eight reference cycles)
and takes every detector decision from a table of line delays. It follows the
coarse lock, modified binary search and lock of "A Low-Jitter Harmonic-Free
All-Digital Delay-Locked Loop for Multi-Channel Vernier TDC" (Sensors, 2022),
Sections 2.3 to 2.5, with the first-edge measurement of this design and the
sequence of the logic. The code is in ``model/delay_table.py`` and
``model/dll_model.py``. Times are in picoseconds and frequencies in hertz.

Line
----

The line delay D(b, c) from tap 0 to tap 8 is a table over band b (0 to 3,
band 0 the fastest) and code c (0 to 127). The eight units are taken as equal,
so tap k lies at

.. math::

   D_k(b, c) = \frac{k}{8}\, D(b, c)

The line benches write the table as CSV with the header ``band,code,delay_ps``
and one row for each of the 512 band and code pairs. ``DelayTable.from_csv``
rejects a file with a missing, repeated or non-numeric row, and
``DelayTable.from_dict`` takes ``{band: 128 delays}``.

``synthetic()`` gives a linear bank, which the logic bench and the unit tests
use:

.. math::

   D(b, c) = D_0\, r^b \left(1 + (s - 1)\,\frac{c}{127}\right)

.. list-table::
   :header-rows: 1

   * - symbol
     - value
     - meaning
   * - D\ :sub:`0`
     - 1270 ps
     - band 0, code 0
   * - s
     - 1.8
     - span D(b, 127) / D(b, 0)
   * - r
     - 1.13
     - ratio of adjacent bands
   * - step
     - 8.0 to 11.5 ps
     - (s - 1) D\ :sub:`0` r\ :sup:`b` / 127, band 0 to band 3

Decision
--------

Every decision is a first-edge decision. The main line passes one reference
edge E0, and detector k (taps 5, 6, 7 and 8) compares the first edge at its
tap with the next reference edge E1. The detector reports early when

.. math::

   j_0 + D_k(b, c) + \sum_{i=1}^{k} u_i + o_k + n_k \;<\; T + j_1

.. list-table::
   :header-rows: 1

   * - term
     - distribution
     - parameter (default)
   * - T
     - 10\ :sup:`12` / f\ :sub:`ref`
     - reference period
   * - j\ :sub:`0`, j\ :sub:`1`
     - N(0, σ\ :sub:`ref`), independent for each edge
     - ``reference_jitter`` (2 ps)
   * - u\ :sub:`i`
     - N(0, σ\ :sub:`line` / √8) for each unit
     - ``line_jitter``, rms at tap 8 (0 ps)
   * - o\ :sub:`k`
     - fixed, positive when the tap arrives late
     - ``detector_offset``, taps 5 to 8 (0 ps)
   * - n\ :sub:`k`
     - N(0, σ\ :sub:`det`), independent for each detector
     - ``detector_noise`` (0 ps)

All four detectors decide on the same pair of reference edges, so the
reference jitter is common to them. A detector never compares against a later
reference edge, so the model cannot lock to a harmonic.

Tables from the schematic
-------------------------

The model bench (``bench/model.py``, bench ``model`` in
``signoff/rubato.toml``, run alone by ``make model CORNER=X``) measures its own
tables on every run and keeps none. The tables give the first
edge of taps 5, 6, 7 and 8 of the main line after tap 0, from an empty line, as
a first-edge decision sees it. The deck holds the main line with the core's
loads on every tap (a gate held off and a lane input stage on taps 0 to 4, the
detector gate on ``launch`` with its detector and a lane input stage on taps 5
to 8), the launch and arm flops on the reference buffer, and the real bias
generator. The reference paths are left out, because they do not load the main
line. A 500 MHz reference drives the reference buffer through 50 ohm.

Every run starts in the launched state with the line empty: ``launch_req`` is
high, the launch flop and the input stage's enable latch hold ``launch`` high,
the stage has not fired and every unit's ``p`` output is low. The reference
starts low and its first rising edge, 0.1 ns into the run, fires the line.
The run stops once tap 8 has risen. The operating point is pinned by ``.ic``
values of that state. Every node of the deck has a DC path, so the operating
point comes from Newton's direct iteration or, where that fails (at -40 C), from
dynamic gmin stepping, never from ngspice's transient fallback, whose end state
does not hold the launched state in every run. The bench fails unless vbn and
vbp lie between the rails 10 ps into every run, which an earlier bias generator
missed at ff_cold on a second DC solution (model failure notes). It also fails
unless tap 0 rose within 10 ps of the same instant in every run at a
temperature, over all its decks, which a run that fired on another reference
edge would miss by a period.

The deck includes ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` at the corner's
process and supply and sets its own temperature with a ``.temp`` card after the
header, which replaces the header's. The runs of -40, 25 and 125 C are dealt
over three to nine decks, which run side by side on one ngspice thread each,
with KLU (run time below). The bench fails unless every run's log reports its
deck's temperature, and it prints the temperature of each table.

Each temperature takes 27 transistor runs. The fit needs 23 of them: codes 0
and 127 in every band, in band 1 each of bits 0 to 3 alone, the seven levels
16, 32, ... 112 of bits 4 to 6 and code 63, and code 64 in bands 0, 2 and 3. A
cell's weight grows with the load beside it (delay unit page), so codes with
several bits set are slower than a smooth curve through the single bits' steps,
and band 1 measures the levels M(u) of the upper bits outright. The lower bits
add S(u)F(l), where F(l) shares their whole step by their own single steps. Their
whole step S(u) grows with the level, so it is taken as the sum of their single
steps on level 0, measured on level 3 (code 63 against 48) and at the top (code
127 against 112), and interpolated linearly in u between them:

.. math::

   D_k(1, 16u + l) = M_k(u) + S_k(u) F_k(l)

Band 1's share s(c) of its whole step carries a bit of the wrong weight into
every band. A slower band carries less current and its delay bends more with
the load, so band b warps that share by its own k(b), which meets its own code
64, and its own codes 0 and 127 fix its ends:

.. math::

   D_k(b, c) = D_k(b, 0) + \left(D_k(b, 127) - D_k(b, 0)\right) \left(s + k(b)\, s (1 - s)\right)

Four codes measured outright check the fit: band 0 code 85, band 1 code 95,
band 2 code 42 and band 3 code 106. The bench prints the worst difference at any
tap and fails if it exceeds 5 ps, half the line step budget.

Between the three temperatures the delay is interpolated linearly
(``TapTables.taps``), and outside them the tables refuse to answer. The
tables are written to ``first_edge_tables.csv`` in the run folder as a record,
with the header ``temperature_c,band,code,tap,delay_ps``, and
``TapTables.from_csv`` reads such a file back and rejects a missing, repeated
or garbled row.

Environment of the scenarios
----------------------------

``Environment`` in ``model/environment.py`` is what the machine's detectors
see. It answers ``early(band, code, time_s)`` with the first-edge decision
given under Decision, taking D\ :sub:`k` from the tables at the temperature of that instant,
and gives ``period(time_s)`` and ``pclk_hz``. Temperature and period are
functions of time (``piecewise``, ``ramp``).

.. list-table::
   :header-rows: 1
   :widths: 24 26 50

   * - term
     - value
     - source
   * - reference jitter
     - 2 ps rms on each edge
     - the specification's replica row, from a seeded ``numpy`` generator
   * - line noise
     - 3 ps rms at tap 8, independent for each unit
     - a bound, not a measurement: the specification's limit on the random
       jitter added at the last tap. It stands for the detectors' own noise
       too. The bench cannot measure it, because ngspice's devices are silent
       in a transient and benches share no results
   * - detector offset
     - +3 ps and -3 ps on all four detectors
     - a bound, not a measurement: the plan's budget for the detector and its
       gate. Every scenario runs at both signs and the worse result is taken
   * - ``pclk``
     - 100 MHz
     - the register clock of the frequency monitor

The bench prints the three figures (``reference_jitter_ps``,
``line_noise_ps``, ``detector_offset_ps``) with its results.
``tests/test_scenarios.py`` checks the decision against its known answer: a
tap one standard deviation early, sqrt(2 x 2\ :sup:`2` + 9k/8) ps at tap k,
must read early in 84.1 % of 20000 decisions within 1.2 %, which a factor of
2 on the reference jitter or on the line noise moves to between 73 and 90 %.

Running replica
---------------

The replica runs on every reference edge, and a running line is faster than
the first edge of a line that stood still: a unit's outputs have not reached
their rails half a period after each edge, its bank's released nodes sit where
the edges leave them rather than where leakage puts them, and the running line
loads the bias. So the ramp's last-tap error is not read from the first-edge
table. The replica copies ``code_rep`` and never feeds the detectors, so the
ramps' paths (band, replica code, temperature and period on every logic cycle)
do not depend on its delays. The bench runs the ramps on the first-edge tables,
collects every band and code that a path visits, and measures the replica line
at exactly those points at -40, 25 and 125 C (``measure_running``), in one deck a
temperature, because they come when the other benches of a sign-off run have grown and must
leave room for the code bench's decks.

The running deck holds the replica line as the core has it (``launch`` high and
``once`` low, a tap load on every tap) on the same reference buffer and bias
generator as the first-edge deck, on a continuous 500 MHz reference. Each run
starts from a still line, halts at the first edge at tap 8, and runs on for
three more periods (``stop when`` and ``resume``). The delay is tap 8 after
tap 0 on the fourth rising edge, and the bench fails unless the third edge
gives the same delay within 1 ps, so that the line has settled into running.
``PointTable`` holds these delays and interpolates linearly between the three
temperatures; it refuses a point that was not measured. The tables are written
to ``running_tables.csv`` beside the first-edge tables, and the bench prints
the running replica against the first edge at every point and temperature.

The slow part of the running line's load on the bias, which settles with the
filter's time constant of about 0.5 us (bias generator page), is not in a run
of four periods.

Scenarios
---------

``model/scenarios.py`` drives the machine ``Dll`` of ``model/dll_model.py``
through the interface ``Dll(environment, seed, parameters)``, ``step()`` and
``Cycle``, with the machine's register defaults. The bench refuses a machine
that does not follow it. The band and replica code of a lock are read eight
logic cycles after lock, once the replica has taken the lock result.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - figure
     - row
     - scenario
   * - ``replica_changes``
     - replica_still, at most 0
     - At the corner's temperature, a first run at 500 MHz gives the band and
       code of lock. The reference period is then set to that code's tap 8
       delay plus the detector offset, so the code reads early and late with
       equal odds and the results dither between it and the next code. A run
       from reset locks there and is watched for 4096 reference cycles. Every
       replica code change counts, and so does a loss of lock. Four seeds, at
       both offsets. ``replica_hold_margin_codes`` is the closest that the
       replica's average came to a move level in any of the eight runs.
   * - ``replica_boundary_changes``
     - replica_still_boundary, at most 0
     - At the corner's temperature with 2 ps rms reference jitter alone (no
       line noise, no detector offset), a first run at 500 MHz gives the band
       and code of lock. The reference period is then set to that code's tap 8
       delay plus 0, 0.3 or 0.6 ps either way, so the results dither between
       it and the next code with nearly equal odds. Sixteen runs from reset at
       each period lock there and are watched for 4096 reference cycles, and
       the figure is the sum of their replica code changes, a loss of lock
       counting as one. ``replica_boundary_moved_runs`` counts the runs that
       changed and ``replica_boundary_hold_margin_codes`` is the closest
       approach to a move level.
   * - ``ramp_lol_flags``, ``ramp_error_ps``
     - ramp_lol, at most 0, and ramp_error, at most 25 ps
     - 500 MHz. The loop locks at -40 C, then the temperature goes to 125 C
       and back in 200 us. The same again locked at 125 C. The band is the
       machine's choice at lock. Flags are rises of ``lol`` and falls of
       ``lock``, summed over the four runs (two ends, two offsets), and a run that
       never locks counts one. The error
       is replica tap 8 minus tap 0 minus one period on every logic cycle,
       from the running replica's table (Running replica, below) at that
       instant's temperature and the replica code, and the figure is the
       largest magnitude. ``ramp_error_margin_ps`` is 25 ps less that figure,
       and ``ramp_error_first_edge_table_ps`` reads the same paths on the main
       line's first-edge table, which the replica does not follow.
   * - ``range_errors``
     - range, at most 0
     - From reset at 250 to 1250 MHz in 10 MHz steps (300, 390, 400, 600, 610,
       1000 and 1250 MHz among them), at the corner's temperature, for 100 us,
       two windows of the frequency monitor and a margin. From 400 to 600 MHz
       the run must end locked with no flag, outside it flagged and unlocked.
       A lock on any cycle with tap 8 beyond 1.5 periods is a harmonic lock.
       Each frequency and offset that breaks a rule counts once.
   * - ``lock_cycles``
     - lock_time (stretch), at most 600
     - Reference cycles from reset to the first lock at 400, 500 and 600 MHz
       with band 0 forced (``force_band``) and the period set so that tap 8
       of band 0's lock code lies on E1. Where band 0 cannot hold the
       frequency the count is made with the band search free. The same counts
       with the band search free at the nominal frequency are printed too,
       and the figure is the worst of all.

Every scenario is seeded, and every run is limited by a count of logic cycles.
The scenarios run in a pool of as many processes as there are decks, once the
tables are measured.

Results
-------

The figures below come from the model on first-edge tables from the schematic,
with the ramp error from the running replica's table, in the model bench of the
clean-clone CI run of this revision (``.ci/run``),
with the machine's replica rule of the logic page (one code of hold, averaging
step 1/8). Other bench runs shared the machine.

.. list-table:: Tables
   :header-rows: 1
   :widths: 46 18 18 18

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - worst fit error against the four check codes, any tap and temperature
     - 0.79 ps (band 3 code 106, 25 C)
     - 1.37 ps (band 3 code 106, 125 C)
     - 0.53 ps (band 3 code 106, 125 C)
   * - tap 8, band 0 code 0, at -40, 25 and 125 C
     - 1311.3, 1331.4, 1339.8 ps
     - 1590.2, 1598.5, 1578.4 ps
     - 1136.2, 1163.6, 1226.1 ps
   * - tap 8, band 3 code 127, at -40, 25 and 125 C
     - 3195.0, 3172.2, 3063.2 ps
     - 3973.0, 3919.1, 3726.1 ps
     - 2698.9, 2685.2, 2610.9 ps
   * - tap 8 delay change of band 1 code 64 from -40 to 125 C
     - -1.8 %
     - -4.4 %
     - +1.5 %
   * - largest step of tap 8 between adjacent codes, band 0 and band 3, at 25 C
     - 10.09 and 14.17 ps
     - 14.62 and 20.28 ps
     - 7.06 and 10.07 ps

.. list-table:: Scenarios
   :header-rows: 1
   :widths: 24 10 22 22 22

   * - figure
     - limit
     - tt
     - ss_hot
     - ff_cold
   * - ``replica_changes``
     - 0
     - 0 (band 1, codes 61 to 63, eight runs)
     - 0 (band 0, codes 46 to 48, eight runs)
     - 0 (band 2 codes 71 to 73 and band 3 code 55, eight runs)
   * - ``replica_hold_margin_codes``
     -
     - 0.617
     - 0.414
     - 0.566
   * - ``replica_boundary_changes``
     - 0
     - 0 (band 1, codes 61 and 62, 80 runs)
     - 0 (band 0, codes 46 and 47, 80 runs)
     - 0 (band 2, codes 72 and 73, 80 runs)
   * - ``replica_boundary_hold_margin_codes``
     -
     - 0.074
     - 0.195
     - 0.074
   * - ``ramp_lol_flags``
     - 0
     - 0
     - 0
     - 0
   * - ``ramp_error_ps``
     - 25 ps
     - 24.50 (offset +3 ps, band 1, locked at -40 C on code 62 and at 125 C on code 67)
     - 24.84 (locked at 125 C, offset +3 ps, band 0 code 46)
     - 16.63 (offset +3 ps, band 2, locked at -40 C on code 72 and at 125 C on code 71)
   * - ``ramp_error_margin_ps``
     -
     - 0.50
     - 0.16
     - 8.37
   * - ``ramp_error_first_edge_table_ps``
     -
     - 15.29
     - 17.73
     - 14.77
   * - running replica less the first edge, tap 8, widest at the codes the ramps visit
     -
     - -13.73 ps (7 codes)
     - -11.92 ps (8 codes)
     - -14.18 ps (3 codes)
   * - ``range_errors``
     - 0
     - 0 of 202
     - 0 of 202
     - 0 of 202
   * - ``lock_cycles`` (stretch)
     - 600
     - 3260 (400 MHz band search free, and 500 MHz)
     - 3612 (500 MHz, band search free)
     - 3932 (500 MHz, band search free)

From -40 to 125 C band 1 code 64 gets 1.8 and 4.4 % faster at tt and ss_hot
and 1.5 % slower at ff_cold. In the replica-still runs the average stayed at
least 0.41 codes inside the replica's move levels. At ff_cold one of them
(offset -3 ps, seed 3) locked in band 3 rather than band 2. In the boundary
runs the average came closest, 0.074 to 0.195 codes, and no run moved the
replica. These margins hold at the lock points run. ``make replica-sweep``
spreads the lock point over a code step either side of the lock code's delay,
and on the tables of the clean-clone CI run of 5ec6286 it moved the replica
once in 2,016 runs at tt and at ss_hot, where lock had taken the code above
the one under the settled average; a run like those at a lock point that a
row ran would fail that row (logic failure notes). The bench prints the closest approach of each corner but not the run
that gave it. The ramp error is largest with the detector offset at +3 ps at
every corner. It meets its limit with 0.50 ps to spare at tt and 0.16 ps at
ss_hot, because the running replica is 8.5 to 14.2 ps faster than the main
line's first edge at the points that the ramps visit, which adds to the 14.8 to
17.7 ps that the same paths give on the first-edge table. At the loop bench's
lock code at tt (band 1 code 62, 25 C) the running replica of the model bench's
deck is 4.53 ps short of one period, against the loop bench's static error of
3.21 ps (loop page). Every lock count is over 600 reference cycles chiefly
because the enable wait of 221 logic cycles is 1768 reference cycles on its
own.

.. list-table:: Time, one deck a temperature, an earlier revision (19 runs a temperature)
   :header-rows: 1
   :widths: 40 20 20 20

   * - part
     - tt
     - ss_hot
     - ff_cold
   * - one deck at each of -40, 25 and 125 C, side by side
     - 383, 300, 263 s
     - 206, 206, 199 s
     - 313, 185, 182 s
   * - scenarios, three processes
     - 56 s
     - 33 s
     - 33 s
   * - whole run, wall
     - 442 s
     - 241 s
     - 348 s
   * - whole run, processor (user and system)
     - 728 s
     - 666 s
     - 772 s

The -40 C deck is the slowest at tt and ff_cold, because every operating point
there takes dynamic gmin stepping after the direct iteration fails.

The bench deals the 27 runs of each temperature in turn over several decks and
runs all decks side by side. The number of decks is the memory free when
the bench starts (``MemAvailable`` in ``/proc/meminfo``) less a reserve of 4 GB,
divided by 1.3 GB a deck and held between 3 and 9. One deck peaked at 1.12 GB
resident (1,172,164 kB in the tt run with one deck each). ``MODEL_PROCESSES`` sets the number instead, within
the same range. The decks are shared evenly over the temperatures, and any left
over go to -40 C first and then to 25 C. The scenario pool has the same number
of processes, and the bench prints it as ``deck_processes``. Three decks, one a
temperature and the coldest first, start at once. Each further deck starts only
8 s after the deck before it, once that one has expanded, and only while the
memory free still exceeds the reserve by a deck, so model benches that start
together at several corners do not all count the same free memory. Otherwise it
waits for a deck of its own bench to end.

On an earlier revision, with 19 runs a temperature, the bench at tt took
118 s of wall time with 9 decks (``signoff sim signoff/rubato.toml model
--corner tt``, schematic, with three other ngspice processes on the machine).
In the clean-clone CI run of this revision the three corners took 9, 9 and 6
first-edge decks (tt, ss_hot, ff_cold), with 16.7, 16.7 and 12.6 GB of memory
free at the start, and 486, 493 and 479 s of wall time (``wall_total_s``)
beside other bench runs, of which the running replica's three decks took 158,
163 and 83 s, and gave the figures above.

The operating point of a run does not depend on the run before it in its deck,
so the split changes no figure. The bench fails unless the decks of a
temperature hold each of its runs exactly once. On that earlier revision at tt
the split run gave the same initial transient solution at every node of all 57
runs, the same 399 measures and the same table file
(``first_edge_tables.csv``) as the run with one deck at each temperature, and so
every figure other than the times. The two ff_cold runs agreed in the same way.

.. list-table:: Run time, one deck at each temperature against the split
   :header-rows: 1
   :widths: 28 8 24 12 14 14

   * - run
     - decks
     - slowest deck at -40, 25 and 125 C
     - scenarios
     - whole run, wall
     - whole run, processor
   * - tt, one deck each
     - 3
     - 211, 162, 147 s
     - 32 s
     - 246 s
     - 615 s
   * - tt, split
     - 8
     - 94, 74, 87 s
     - 17 s
     - 112 s
     - 613 s
   * - ff_cold, one deck each
     - 3
     - 338, 159, 161 s
     - 33 s
     - 373 s
     - 755 s
   * - ff_cold, split
     - 8
     - 128, 87, 103 s
     - 15 s
     - 144 s
     - 733 s
   * - tt, bank fault, split
     - 8
     - 83, 65, 76 s
     - 12 s
     - 96 s
     - 573 s

Every run is one ``signoff sim signoff/rubato.toml model --corner X`` alone
(model on first-edge tables from the schematic), timed with ``/usr/bin/time``
(processor time is user and system time of the run and its children). The
one-deck runs used the revision before the split. The split runs set
``MODEL_PROCESSES=8`` to leave room for other simulations, one or two of which
shared the machine whenever it was checked during these runs. With the 20 GB
free at their start the bench would have chosen 9 decks. The fault run used
a copy of the project with ``tests/faults/bank_bit5_one_cell.patch`` applied
and failed ramp_error with 155.45 ps. Nine decks, ss_hot and ``signoff run``
were not run with the split.

A bank bit of the wrong weight
------------------------------

``tests/faults/bank_bit5_one_cell.patch`` builds bank bit 5 of the delay unit
with one cell, the weight of bit 4, on both outputs. Its ``[[fault]]`` entry in
``signoff/rubato.toml`` runs the block bench ``bank_weights`` (``make block
BLOCK=bank_weights CORNER=tt``), which times the main line's first edge at
band 1 and 25 C with none and each of bits 4, 5 and 6 set alone, and fails
unless each of those steps is 1.6 to 2.4 times the one before it. Clean, the
ratios are 2.02 and 2.03 at tt, 2.03 and 2.04 at ss_hot and 2.02 and 2.03 at
ff_cold (``python3 bench/blocks/bank_weights.py build/models/X.spice``,
schematic). The fault's check in the clean-clone CI run of this revision ran it
on the patched copy at tt, where bit 5 weighs 1.00 of bit 4 and the bench
prints "bank bit 5 weighs". The ramp error cannot show this fault, because it
is read at the codes that the ramps visit and its margin is thin.

Limits of the tables and scenarios
----------------------------------

The running replica's table holds the four periods after a still line, not the
slow part of the running line's load on the bias. The first-edge deck leaves
out the running replica and the reference paths beside the main line on the
bias. Each band other than
band 1 takes band 1's shape of the bank and its own bend at code 64. The detector offset and the line noise are
bounds, not measurements (see the environment above). The ramp runs on the band the machine
chooses at lock, and neither each candidate band forced in turn nor a table
with the largest step at the lock code is run. Every run fires from the
launched state on the first reference edge rather than after a running
reference, which moved tap 8 by 0.25 ps on three points at tt and 25 C.

Fit used by the loop bench
--------------------------

The loop bench compares its settling run with the machine on the same fit.
Once its line runs have chosen the band and the lock code, it runs the
first-edge deck of ``bench/model.py`` at the corner's temperature on that
band's codes 0 and 127 and each bit alone (nine runs), fits them with
``fit_band`` of ``model/delay_table.py``, and runs the machine on tap 8 of that
table. ``fit_band`` takes the delay as X + βX\ :sup:`1.5` of the bank load X,
with each bit's weight c\ :sub:`i` from its own step,
s\ :sub:`i` = c\ :sub:`i` + βc\ :sub:`i`\ :sup:`1.5`, and β from the whole
bank's step. In the clean-clone CI run of this revision its table put the lock
code where the search's own runs did at every corner (codes 62, 47 and 72 at
tt, ss_hot and ff_cold). Away from the lock code it misses codes with several
upper bits set, as the single-bit curve does (model failure notes). Its
behavioural delay unit is linear in the code, so the unit's delay at code 0
and its slope are taken from the chord of the same table between eight codes
below and eight codes above the lock code, the tracking window.

One loop bench run at tt on an earlier revision (``signoff sim signoff/rubato.toml
loop --corner tt``, schematic, 1003 s of wall time and 1528 s of processor
time) chose band 1 and lock code 61. The fit's tap 8 lay within 1.9 ps of the
search's own runs at the codes that both ran (1754.6 against 1752.8 ps at code
31, 2007.8 against 2006.7 ps at code 61). model_match was missed there: the
settling run settled in 497 stepped reference cycles against the machine's 628
(26.3 % against 20 %), both ending on code 57. The fit puts the lock point
0.05 codes above the boundary of codes 60 and 61 (tap 8 at 1999.6 ps on code
60). The machine's replica took code 61 at lock, while the settling run's
replica held code 60 at the step and had one code less to travel (model
failure notes). The bench was not run at ss_hot and ff_cold.

Quantisation
------------

Without noise, a search returns the smallest late code

.. math::

   c^* = \min \{\, c : D(b, c) + o_8 \ge T \,\}

or 127 when no code is late. The static error of a line on code c is
D(b, c) - T, which lies between 0 and one line step at c*.

Machine
-------

``Dll`` in ``model/dll_model.py`` is the loop logic as a machine, cycle for
cycle the same as the RTL. ``step()`` makes one ``clk_logic`` edge and returns
a ``Cycle`` with the outputs after it. The logic's own page describes the
sequence (two-cycle decisions, the two-probe band search, the reach check with
the coarse taps, the locking search, tracking rounds, lock, the replica's
averaging rule and handshake, loss of lock, the frequency monitor and the
watchdog). The machine holds every flop of both clock domains that reaches an
output, and the logic bench requires the RTL to give the machine's outputs on
every edge for the machine's detector answers and clock edges.

Time 0 is the release of ``rst_n``. The first ``clk_logic`` edge comes four
reference periods later and each next edge eight periods after the last, with
the period taken from the environment at the last edge. ``pclk`` rises at
(j + 1/2) of its period. Both are kept in integer picoseconds. A ``pclk`` edge
at the same instant as a ``clk_logic`` edge samples the ``clk_logic`` flops
before that edge, and the other way round, as nonblocking assignments do. The
replica and lane lines are taken to answer ``rep_req`` within one logic cycle,
because their tap 0 runs eight times faster than ``clk_logic``.
``Dll.replica_levels(code, hold, anchor)`` gives the average at which the
replica moves down or up from a code, centred half a code above the code, or
on the anchor where one is given, and ``hold`` either way. Each ``Cycle``
carries the levels in force on that cycle (logic page), and the replica-still
scenarios measure their margin against them.

The environment is the caller's. It gives ``period(time_s)`` (s),
``early(band, code, time_s)`` (four booleans for taps 5 to 8, asked once at
each launch with the band and code of that launch) and ``pclk_hz``. Line
delays, offsets, noise and jitter stay in the environment. ``TableEnvironment``
is one built from a delay table with the decision of the section above.

.. list-table:: Fields of ``Parameters``
   :header-rows: 1
   :widths: 35 20 45

   * - field
     - default
     - meaning
   * - ``enable``, ``monitor_open``
     - True, False
     - register bits
   * - ``force_band``, ``force_code``
     - None
     - forced band or replica code, None when not forced
   * - ``window_log2``, ``average_shift``, ``lol_rounds``
     - 4, 3, 4
     - tracking window 2\ :sup:`n`, averaging step 2\ :sup:`-m`, misses to loss of lock
   * - ``high_set``, ``high_clear``, ``low_set``, ``low_clear``
     - 3074, 3058, 2046, 2056
     - monitor limits in ``clk_logic`` cycles a window
   * - ``bias_wait``, ``band_wait``, ``retry_wait``
     - 221, 45, 1024
     - logic cycles; the first two are read from ``rtl/rubato_logic.sv``
   * - ``replica_hold``
     - 256
     - the replica's hysteresis either way in 1/256 code, read from
       ``rtl/rubato_logic.sv``
   * - ``replica_settle``
     - 2
     - s of the 2\ :sup:`m + s` results after lock before the anchor is
       taken, read from ``rtl/rubato_logic.sv``
   * - ``probe_code``, ``segments``
     - 54, (0, 30), (12, 68), (44, 104), (80, 127)
     - codes
   * - ``monitor_window``, ``watchdog``
     - 4096, 256
     - pclk cycles
   * - ``preset``
     - None
     - (band, code) of a preset start
   * - ``writes``
     - ()
     - host writes after reset, (pclk edge, address, data), the edge counted
       from the release of ``rst_n``; the other register fields are the values
       written before the release

.. list-table:: Fields of ``Cycle``
   :header-rows: 1
   :widths: 35 65

   * - field
     - meaning
   * - ``index``, ``time_s``
     - edge number from the release of ``rst_n`` (the first is 1), its time
   * - ``band``, ``code_main``, ``code_rep``, ``launch_req``, ``rep_req``, ``bias_en``
     - outputs of the logic
   * - ``average``
     - the replica's average in 1/256 code, which the logic does not bring out
   * - ``lock``, ``lol``, ``oor_hi``, ``oor_lo``
     - lock, sticky loss of lock, range flags
   * - ``state``
     - sequencer state (``RESET``, ``BAND``, ``CHECK``, ``LOCKING``, ``TRACKING``, ``OOR_WAIT``)

With no noise, the synthetic table locks at 500 MHz in band 1 on code 63 on
edge 304 (2432 reference cycles), checked by ``tests/test_model.py``: four
edges of reset and start, the bias wait of 221, the first probe, the band wait
of 45, the second probe, two decisions of the code 0 check and the code 127
read, six search decisions and two tracking rounds of eight.

.. list-table:: Functions
   :header-rows: 1
   :widths: 45 55

   * - function
     - result
   * - ``Dll(environment, seed, parameters=None)``, ``step()``
     - the machine and one edge of it; ``answers`` keeps the detector answers
       and ``periods_ps`` the ``clk_logic`` periods
   * - ``run(environment, seed, parameters=None, cycles=1000)``
     - the machine and its list of ``Cycle``
   * - ``TableEnvironment(table, frequency, seed, reference_jitter=2.0, detector_offset=(0, 0, 0, 0), detector_noise=0.0, line_jitter=0.0, pclk_hz=100e6)``
     - environment from a delay table; ``frequency`` in hertz or a function of time
   * - ``pick_band(table, f_ref, offset=0.0, probe_code=54)``
     - band of a noise-free two-probe band search
   * - ``lock_code(table, band, f_ref, offset=0.0)``
     - c* in that band
   * - ``phase_error(table, band, code, f_ref)``
     - D(b, c) - T in ps

Limits of the machine
---------------------

``TableEnvironment`` takes one table of equal units at one temperature. The
scenarios use ``Environment`` on the first-edge tables instead. A decision with
no valid detector output is not modelled, because the model always decides.
