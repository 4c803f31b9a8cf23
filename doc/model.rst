Phase-domain model
==================

The model steps the loop one logic cycle at a time (eight reference cycles)
and takes every detector decision from a table of line delays. It follows the
coarse lock, modified binary search and lock of "A Low-Jitter Harmonic-Free
All-Digital Delay-Locked Loop for Multi-Channel Vernier TDC" (Sensors, 2022),
Sections 2.3 to 2.5, with the first-edge measurement of this design and the
sequence of the logic's first cut. The code is in ``model/delay_table.py`` and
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

Until the line benches exist, ``synthetic()`` gives a linear bank:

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

Quantisation
------------

Without noise, a search returns the smallest late code

.. math::

   c^* = \min \{\, c : D(b, c) + o_8 \ge T \,\}

or 127 when no code is late. The static error of a line on code c is
D(b, c) - T, which lies between 0 and one line step at c*.

Sequence
--------

A decision takes three logic cycles. The sequence from reset is:

#. Enable the bias and wait ``bias_wait`` logic cycles. The same wait follows
   every band change.
#. Band search. Decide tap 8 at code ``band_code`` in bands 0 to 3 and keep
   the slowest band that is early there (band 0 if none is).
#. Range check in that band. Tap 8 must be early at code 0 and late at code
   127. Otherwise ``oor`` is raised, and after ``retry_wait`` logic cycles the
   band search starts again from band 0.
#. Coarse lock. One decision at code 127. The number n of early taps among
   5, 6 and 7 selects segment n of ``segments``.
#. Locking mode. A binary search over the segment for the smallest late code
   gives the first result.
#. Tracking mode. Each round searches codes L to L + 15, with
   L = min(max(r - 7, 0), 112) and r the previous result, in four decisions.
   The window is moved, not shortened, at the ends of the code range, so every
   round takes four decisions.
#. Lock. When ``agree`` consecutive results are equal, lock is declared and
   the replica code takes that result. After lock the replica moves only to a
   result that ``agree`` consecutive results give.

Starting from a preset (``preset_en`` in the logic) skips steps 2 to 5. The
preset code counts as the first result, and the replica starts on it.

.. list-table:: Parameters of the sequence
   :header-rows: 1

   * - parameter
     - default
     - unit
   * - ``bias_wait``
     - 4
     - logic cycles
   * - ``band_code``
     - 54
     - code
   * - ``segments``
     - (0, 30), (12, 68), (44, 104), (80, 127)
     - codes
   * - ``window_below``, ``window_above``
     - 7, 8
     - codes
   * - ``agree``
     - 3
     - results
   * - ``retry_wait``
     - 1024
     - logic cycles

With the defaults and no noise, the synthetic table at 500 MHz locks in band 1
on code 63 after 83 logic cycles (664 reference cycles), checked by
``tests/test_model.py``:

.. list-table::
   :header-rows: 1

   * - step
     - logic cycles
   * - bias
     - 4
   * - band search, four decisions and three band changes
     - 24
   * - change to band 1
     - 4
   * - range check, two decisions
     - 6
   * - coarse lock
     - 3
   * - locking mode over (44, 104), six decisions
     - 18
   * - two tracking rounds
     - 24

Functions
---------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - function
     - result
   * - ``cold_start(table, f_ref, seed, parameters=None, max_cycles=8192)``
     - ``Run`` from reset until lock, or until ``max_cycles`` logic cycles
   * - ``track_from_preset(table, f_ref, preset_code, seed, band=None, parameters=None, rounds=32, tolerance=1)``
     - ``Run`` of ``rounds`` tracking rounds from the preset; ``band=None``
       takes the band of a noise-free band search
   * - ``pick_band(table, f_ref, offset=0.0, band_code=54)``
     - band of a noise-free band search
   * - ``lock_code(table, band, f_ref, offset=0.0)``
     - c* in that band
   * - ``phase_error(table, band, code, f_ref)``
     - D(b, c) - T in ps

.. list-table:: Fields of ``Run``
   :header-rows: 1

   * - field
     - meaning
   * - ``locked``, ``oor``
     - lock declared, out-of-range flag at the end of the run
   * - ``band``, ``code``, ``code_rep``
     - band, last result, replica code (``None`` before lock in a cold start)
   * - ``lock_cycles``
     - reference cycles from reset to lock (``None`` if not locked)
   * - ``results``, ``result_cycles``, ``replica``
     - every result, the reference cycle at which it was read, and the replica
       code after it
   * - ``replica_changes``
     - replica moves after lock
   * - ``decisions``
     - every decision: logic cycle of the read, band, code, early flags of taps
       5 to 8
   * - ``target``, ``settling_cycles``
     - from ``track_from_preset``: c*, and the reference cycle from reset at
       which the results enter and stay within ``tolerance`` codes of c*
       (``None`` if the last result is outside)

Limits of the first cut
-----------------------

The model does not yet hold temperature, a table for each corner and
temperature, unequal units, a frequency step, loss of lock, the frequency
monitor or the replica's averaging. The scenarios of the specification's
model rows (replica still for 4096 cycles, temperature ramp, range sweep) are
not built. A decision with no valid detector output is not modelled, because
the model always decides.
