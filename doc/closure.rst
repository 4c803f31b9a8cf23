Loop closure
============

The closure bench ``bench/closure.py`` runs the whole core of ``netlist/core.spice`` in ngspice
with the logic of ``rtl/`` co-simulated through d_cosim (Verilator). Any leaf cell can be the
transistor schematic in ``cells/`` or its behavioural stand-in in ``cells/behavioural/``, so the
loop can be closed first on stand-ins and then with transistor cells swapped in one by one.

Behavioural cells
-----------------

Each stand-in has exactly the ports of its transistor cell and keeps the measurement protocol:
one-shot gates, detector decisions held until both inputs are low, flops that sample on the
falling clock edge, and a launch latch that is transparent only while ``in`` is low. States
are 1 pF nodes driven by B-source currents, so a delay is ``ln 2 * tau`` of a first-order
state or the ramp of the unit. For speed every expression reads ground-referenced nodes and
the ``vdd`` parameter of the deck, so ``vss`` must be at ground. The cells draw no supply
current, so the power figures of a behavioural cell are zero.

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - cell
     - delay
     - model
   * - ``ref_buf``
     - 60 ps
     - first-order state, squared output
   * - ``in_stage``
     - 60 ps
     - launch latch transparent while ``in`` is low, state of ``in`` and the latch,
       exponential output edges
   * - ``delay_unit``
     - ``d0 * (1 + 0.8 * code / 127)``
     - ramp from rail to mid-scale in one unit delay, five times faster beyond 0.55;
       ``d0`` = 190 ps at ``vbn`` = 0.75 V and 1.13 times longer for every 50 mV less;
       stopped below ``vbn`` = 0.4 V; bits read at ``vdd / 2``
   * - ``tap_buf``
     - 80 ps
     - first-order state of the differential input
   * - ``gate``
     - 60 ps
     - armed while ``en`` is high and ``in`` is low, set by the next rising edge, held until
       ``en`` falls
   * - ``pd``
     - 80 ps
     - two cross-blocking decision states cleared only while both inputs are low
   * - ``dff``
     - 100 ps
     - master tracking while ``clk`` is high, slave while it is low
   * - ``div8``
     - 150 ps
     - four-stage Johnson counter on rising edges, held at zero while ``rst_n`` is low
   * - ``bias_gen``
     - 5 ns
     - ``vbn`` = 0.80 V minus 50 mV a band, ``vbp`` = ``vdd`` - ``vbn``, 0 and ``vdd`` with
       ``en`` low

With these values band 1 gives a 1.52 to 2.74 ns line, and the four bands cover 1.34 to 3.49 ns.
A behavioural line matches ``8 * d0 * (1 + 0.8 * code / 127)`` within 0.3 % and repeats to
0.01 ps from edge to edge with time steps of at most 5 ps.

Testbench
---------

The reference enters the core's ``refclk`` from a pulse source with 60 ps edges behind 50 ohm,
and ``rst_n`` is released at 10 ns through 50 ohm. Each of the 13 supplies of ``core`` has its
own source, and its average power over the last 150 reference cycles is printed. The logic
is built with ``ngspice vlnggen`` in the run folder from all of ``rtl/*.sv`` and sits behind
bridges with 10 ps delays.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - connection
     - bridge
   * - ``clk_logic``, ``rst_n``, ``up5`` to ``up8``, ``dn5`` to ``dn8``
     - ``adc_bridge``, threshold ``vdd / 2``
   * - ``bias_en``, ``band0``, ``band1``, ``cm0`` to ``cm6``, ``cr0`` to ``cr6``, ``launch_req``
     - ``dac_bridge``, 100 ps edges
   * - ``preset_en``, ``preset_band``, ``preset_code``
     - ``d_pullup`` and ``d_pulldown``

The transient uses the trapezoidal method with one thread and a 5 ps largest step. After the
run the script prints one row for each decision the logic reads (time, state, band,
``code_main``, ``code_rep``, the early or late result of taps 5 to 8, ``lock``), then
``lock_held``, the lock time from the release of ``rst_n``, the final band and codes, the
static phase error and the power of each supply. The static phase error is replica tap 8
minus replica tap 0 minus one period, from the rising edges of ``ph0`` and ``ph8`` over the
last 150 cycles. ``lock_held`` is 1 when ``lock`` rose before that window and stayed high.

In the preset mode without ``--band`` and ``--code`` the script first runs a free-running main
line with the same cells. It takes the slowest band whose tap 8 is early at code 54 (as the
logic does) and the smallest late code by a binary search, and starts the loop
``--offset`` codes (3) above it.

Commands
--------

.. code-block:: sh

   python3 bench/closure.py --mode cold --frequency 500e6 --folder RUN
   python3 bench/closure.py --mode preset --transistor delay_unit,bias_gen \
       --header "$SIGNOFF_HEADER" --folder RUN

``--transistor all`` takes every cell from ``cells/``. ``--stop`` sets the end of the run. From a
cold start the default is ``8 * (4 * BIAS_WAIT + 80)`` reference cycles plus the window, with
``BIAS_WAIT`` read from ``rtl/rubato_logic.sv``, because the band search from band 3 to band 0
waits four times for the bias. From a preset the default is 640 cycles. ``--window`` sets the
cycles used for the static error and power (150), ``--step`` the largest time step (5 ps) and
``--reltol`` the ngspice tolerance (1e-3). The script exits with 0 when lock is held, 2 when it
is not, and 1 when a run fails.

Behavioural cold starts
-----------------------

Every cell behavioural, tt, no model header. The 500 MHz run was made while ``BIAS_WAIT`` in
``rtl/rubato_logic.sv`` was 24 logic cycles, the 420 and 580 MHz runs with the present 96. Lock
time is counted in reference cycles from the release of ``rst_n``. The static error is the mean
over the window, and the spread is its largest minus smallest cycle.

.. list-table:: Behavioural cold starts (bench ``closure``, behavioural cells, tt)
   :header-rows: 1

   * - reference
     - ``BIAS_WAIT``
     - band
     - ``code_rep``
     - lock (cycles)
     - static error (ps)
     - spread (ps)
     - wall time
   * - 500 MHz
     - 24
     - 0
     - 77
     - 1336
     - +0.15
     - 0.31
     - 34 min
   * - 420 MHz
     - 96
     - 2
     - 61
     - 2034
     - -0.01
     - 1.70
     - 27 min
   * - 580 MHz
     - 96
     - 0
     - 45
     - 3626
     - +5.25
     - 7.26
     - 41 min

.. code-block:: sh

   python3 bench/closure.py --mode cold --frequency 500e6 --stop 3.81e-6 --folder RUN
   python3 bench/closure.py --mode cold --frequency 420e6 --stop 5.367e-6 --window 100 --reltol 1e-2 --folder RUN
   python3 bench/closure.py --mode cold --frequency 580e6 --stop 6.475e-6 --window 100 --reltol 1e-2 --folder RUN

Every run goes through the whole sequence and holds lock with the replica on the locked code.
At 500 MHz the band search reads tap 8 late at code 54 in bands 3, 2 and 1 and early in band 0,
then early at code 0 and late at code 127. The coarse decision at code 127 finds taps 5 and 6
early, which selects segment 2 (codes 44 to 104). The locking search reads codes 74, 89, 82, 78,
76 and 77 and returns 77, the smallest late code, and two tracking rounds (77, 73, 75, 76) agree.

.. list-table:: Sequence of the 500 MHz cold start (cycles from reset release)
   :header-rows: 1

   * - state
     - from
     - decisions
   * - settle
     - 19
     - none (bias wait)
   * - band, settle
     - 211 to 881
     - band 3, 2 and 1 at code 54, each followed by a bias wait
   * - band
     - 881
     - band 0 at codes 54, 0 and 127
   * - coarse
     - 960
     - code 127, taps 5 to 7
   * - locking
     - 992
     - six decisions over codes 44 to 104
   * - tracking
     - 1144
     - rounds of four decisions; lock and replica handoff at 1336

The lock time is set by the bias waits. From band 3 down to band 0 the logic waits four times,
768 reference cycles each with ``BIAS_WAIT`` = 96, so a cold start at 500 or 580 MHz locks after
about 3600 cycles against the stretch target of 600. At 420 MHz band 2 is taken after two waits.

The 420 and 580 MHz runs used ``--reltol 1e-2`` to save time. That tolerance adds numerical
scatter to the edges of the full deck (1.7 ps and 7.3 ps of spread in the static error, against
0.3 ps at 1e-3), and at 580 MHz the tracking result moved between codes 44 and 45 although the
behavioural line puts code 44 about 6 ps early. Precision runs keep the default of 1e-3.

Preset start
------------

From the preset band 0 and code 80 (three above lock) at 500 MHz, the first tracking round
returns 77 and lock is declared after the third round, 314 cycles after reset, with the replica
at 77 and a static error of +0.14 ps (spread 0.29 ps). The run of 1.29 us took 10.5 minutes.

.. code-block:: sh

   python3 bench/closure.py --mode preset --band 0 --code 80 --frequency 500e6 --folder RUN

Transistor cells swapped in
---------------------------

Each run takes one cell type from ``cells/`` (schematic, tt header) and keeps the others
behavioural, starting from the preset band 0 and code 80 at 500 MHz and stopping at 0.87 us,
with the static error and power over the last 60 cycles. Lock is held when ``lock`` rose
before that window and stayed high.

.. code-block:: sh

   python3 bench/closure.py --mode preset --band 0 --code 80 --stop 0.87e-6 --window 60 \
       --transistor CELL --header "$SIGNOFF_HEADER" --folder RUN

.. list-table:: One transistor cell type at a time (bench ``closure``, schematic and behavioural, tt, 500 MHz)
   :header-rows: 1

   * - transistor cell
     - instances
     - lock held
     - lock (cycles)
     - ``code_rep``
     - static error (ps)
     - power of the cell's supplies (mW)
     - wall time
   * - ``tap_buf``
     - 22
     - yes
     - 314
     - 80
     - +1.08
     - 1.39 (main 0.45, replica 0.65, ref 0.29)
     - 31 min
   * - ``pd``
     - 4
     - yes
     - 314
     - 77
     - +0.14
     - 0.007
     - 11 min
   * - ``ref_buf``
     - 1
     - yes
     - 299
     - 77
     - +0.15
     - 0.23
     - 8 min
   * - ``div8``
     - 1
     - yes
     - 313
     - 77
     - +0.16
     - 0.03
     - 10 min

Every swapped cell keeps the loop locked. With transistor tap buffers the lock moves from code
77 to 80. The tap buffer is about 25 ps faster on a unit's ramp (taps 1 to 8) than on an input
stage's edge (tap 0 and the ref tap), and the loop adds three codes to make up for it. The
replica has the same difference between ``ph0`` and ``ph8``, so the static error stays at
+1.08 ps. The main line's nine tap buffers drew 0.45 mW in these runs because the main input
stage then passed the running clock while ``launch`` was high. It now passes one edge a decision
(the clocking page), and these swap runs were not repeated with it. Nor was the ``div8`` swap
repeated after the divider gained its two-inverter clock input.

Not run yet: ``delay_unit`` with ``bias_gen``, ``in_stage``, ``gate`` and ``dff``, and the
whole transistor core. From the ``tap_buf`` run (352 transistors, 31 minutes) a preset run
costs about 4 minutes for every 60 transistors, so ``dff`` (240) needs about 20 minutes,
``gate`` (440) 35, ``in_stage`` (896) 70, and ``delay_unit`` with ``bias_gen`` (912) about
70 minutes for 0.87 us. The transistor ``bias_gen`` takes about 0.5 to 1 us to settle after
``en`` rises, so that run needs 1.5 to 2 us.

The preset search of the script (no ``--band`` or ``--code``) was checked with behavioural
cells at 500 MHz. It picks band 0 and puts the smallest late code of the free-running line at
78 (1999.4 ps at code 77), one above the code the closed loop settles on.
