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
state or the ramp of the unit. Outputs swing from ``vss`` to the ``vdd`` parameter of the
deck. The cells draw no supply current, so the power figures of a behavioural cell are zero.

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
