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
     - 96, 43, 1024
     - logic cycles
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
   * - ``lock``, ``lol``, ``oor_hi``, ``oor_lo``
     - lock, sticky loss of lock, range flags
   * - ``state``
     - sequencer state (``RESET``, ``BAND``, ``CHECK``, ``LOCKING``, ``TRACKING``, ``OOR_WAIT``)

With no noise, the synthetic table locks at 500 MHz in band 1 on code 63 on
edge 177 (1416 reference cycles), checked by ``tests/test_model.py``: four
edges of reset and start, the bias wait of 96, the first probe, the band wait
of 43, the second probe, two decisions of the code 0 check and the code 127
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

Limits of the first cut
-----------------------

The model does not yet hold temperature, a table for each corner and
temperature or unequal units. The scenarios of the specification's
model rows (replica still for 4096 cycles, temperature ramp, range sweep) are
not built. A decision with no valid detector output is not modelled, because
the model always decides.
