Loop logic
==========

The loop logic is synchronous SystemVerilog in ``rtl/``, written for
sky130_fd_sc_hd. The loop runs on ``clk_logic`` (the ``div8`` output, 50 to
75 MHz in range) and the register block on the host's APB clock ``pclk``,
which is unrelated to the reference. Every measurement the loop makes is a
first-edge decision of the detectors on taps 5, 6, 7 and 8. From reset it
enables the bias, finds the band with two probes, checks that the band
reaches the reference and picks a segment of the code range from the
coarse-lock taps, runs a binary search over that segment and then tracks with
short searches around the last result. The replica code follows the average
of the locked results, after the scheme of "A Low-Jitter Harmonic-Free
All-Digital Delay-Locked Loop for Multi-Channel Vernier TDC" (Sensors, 2022),
Sections 2.3 to 2.5, with the changes of the design review.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - module
     - function
   * - ``rubato_logic``
     - top level, reset synchronisers, flags and ``lock``
   * - ``sequencer``
     - state, ``bias_en``, ``band``, decisions, band search, reach check,
       coarse lock, binary search, tracking, lock and loss of lock
   * - ``replica``
     - replica averaging rule, ``code_rep`` and its handshake
   * - ``frequency_monitor``
     - ``clk_logic`` count over a ``pclk`` window, ``oor_hi`` and ``oor_lo`` of the monitor
   * - ``clock_watch``
     - monitor window and ``clk_logic`` watchdog on ``pclk``
   * - ``register_block``
     - APB registers and the crossings between ``pclk`` and ``clk_logic``
   * - ``synchroniser``
     - two-flop synchroniser
   * - ``rubato_cosim``
     - d_cosim wrapper with one input and one output vector

Decisions
---------

A decision takes two logic cycles. The next code (and band, when it
changes) is applied on the edge that lowers ``launch_req``, and
``launch_req`` rises on the following edge, so the main line is empty and
its code has settled for one logic cycle before the launch. The result is
read on the next edge, which also applies the code of the next decision.
Both possible outcomes of a search step (next code, end of the search,
agreement with the last results, the window around the result) are prepared
from the flops while the decision runs and held from the launch, so tap 8
only selects one at the read. A change of the ``window`` field therefore
applies to the results of decisions launched after it.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - edge
     - action
   * - A
     - result of the previous decision read, ``code_main`` (and ``band``)
       applied, ``launch_req`` falls
   * - A + 1
     - ``launch_req`` rises, unless a bias wait is running
   * - A + 2
     - ``up_n`` and ``dn_n`` read, next code applied, ``launch_req`` falls

A detector has decided when exactly one of its two outputs is low. Only the
detectors that the step needs are checked (tap 8 for the probes, the code 0
check and the searches, all four for the code 127 check). When any of them has
not decided, the same code is launched again two cycles later and the
saturating ``retries`` counter counts it. Between ``launch_req`` rising and the
read there are eight reference cycles, while the launch and arm flops and the
detectors need about three.

When the band changes, the launch waits ``BAND_WAIT`` logic cycles after the
change instead of one, and after ``bias_en`` rises it waits ``BIAS_WAIT``
cycles. Both are counted at 600 MHz (13.3 ns a cycle).

Sequence
--------

The ``state`` output carries the sequencer state.

.. list-table::
   :header-rows: 1
   :widths: 8 14 78

   * - code
     - state
     - action
   * - 0
     - reset
     - after the reset and while ``enable`` is low; enables the bias and
       selects the cold or the preset start
   * - 1
     - band
     - two band probes of tap 8 at ``PROBE_CODE``
   * - 2
     - check
     - tap 8 at code 0, then taps 5 to 8 at code 127
   * - 3
     - locking
     - binary search over the coarse segment
   * - 4
     - tracking
     - tracking rounds, with and without lock
   * - 5
     - oor wait
     - a range flag stands; the band search is retried after ``RETRY_WAIT`` cycles

Band search
   The bias is enabled with band 2 selected, and the first probe reads tap 8
   at code 54 in band 2. An early probe moves to band 3, a late one to band 1,
   and the second probe reads that band. The kept band is the probed one if it
   read early, otherwise the next faster one (band 2 after band 3, band 0 after
   band 1), so the slowest band still early at code 54 is kept, or band 0 when
   none is. The bands are monotonic, so two probes decide among four bands.
   A kept band that differs from the probed one costs a third band wait.

Reach check and coarse lock
   In the kept band, tap 8 must read early at code 0. Otherwise ``oor_hi`` is
   raised (the reference is faster than the line can reach). Then one launch at
   code 127 reads all four detectors. Tap 8 must read late, otherwise
   ``oor_lo`` is raised. The number of early taps among 5, 6 and 7 (0 to 3)
   selects the segment. A count is used rather than the pattern, so a bubble
   cannot leave the segment undefined. A passing check clears both reach flags.

Locking search
   The binary search over the segment keeps the invariant that the upper
   bound reads late. Each decision tests the middle code, and the result is
   the smallest code that reads late. A segment of up to 64 codes takes six
   decisions.

Tracking
   After every result the next round opens on the same edge, over the window
   of 2\ :sup:`n` codes from result - (2\ :sup:`n-1` - 1) to result +
   2\ :sup:`n-1`, with n from the ``window`` field (default 4, so 7 below and
   8 above). Near the ends the window is moved to stay inside 0 to 127 rather
   than cut, so a round is always n decisions (eight logic cycles by default)
   and its first decision is at the last result.

Lock
   ``lock`` rises when three consecutive results (the locking result counts)
   are equal. It never stands with ``oor_hi`` or ``oor_lo``.

Replica
   The replica follows an exponential average of the search results, kept in
   1/256 of a code with a step of 2\ :sup:`-m` of the difference (m from the
   ``average`` field, default 3), each step rounded away from zero. A result
   is taken one cycle after it is found and the step is added a cycle later,
   which the results, at least four cycles apart, allow. The first result
   after a start or a loss of lock sets the average, and every later result
   steps it, before lock as well as after.

   At lock ``code_rep`` takes the code under the average (its whole part)
   when the average lies within one code of the agreed result, and otherwise
   the agreed result, which then also sets the average again. Once the average
   has settled, ``code_rep`` moves one code up when the average reaches
   ``code_rep`` + 1/2 + h and one code down when it reaches ``code_rep`` + 1/2
   - h, with h from ``REPLICA_HOLD`` (256, one code). The levels sit half a
   code above the code because a result is the smallest late code, so results
   that dither between two codes average half a code above the lower one, and
   the lower one is where the line delay meets the period. The replica
   therefore keeps the code under the average with one code of hysteresis
   each way.

   The code taken at lock comes from an average of a few results, which can
   lie half a code or more from the mean that the average settles to. For
   2\ :sup:`m + s` results after lock (s from ``REPLICA_SETTLE``, 2, so 32
   results at m = 3) the levels therefore lie h outside the code, at
   ``code_rep`` - h and ``code_rep`` + 255/256 + h. The average at the end of
   that time, kept within ``code_rep`` to ``code_rep`` + 255/256, is the
   anchor, and until the first move after lock the levels are the anchor plus
   and minus h. Any move that is not the lock's own, a forced one included,
   returns the replica to the levels of its code. A lock point that stays
   where the average settled leaves it a whole code from either first level,
   wherever that point lies within a code, and a step during the settling
   still moves the replica once the average has left the code by h.

   With the results steady on a whole code at lock, the first move comes once
   a rise of two codes is half covered (7 rounds at m = 3, 12 at m = 4) or a
   fall of one code is wholly covered (31 or 53 rounds), which the rounding
   away from zero lets the average reach. From code 64 with the results
   steady on 65, a rise of two codes moves it up once a quarter is covered (4
   or 6 rounds) and a fall of two codes moves it down once three quarters are
   covered (11 or 21 rounds) (``tests/test_model.py``).

   Before the first lock of a cold start ``code_rep`` holds 0, and after a
   loss of lock it keeps its code until the next lock.

Replica handshake
   ``code_rep`` reaches each replica and lane line by a four-phase handshake.
   The logic changes ``code_rep`` only while ``rep_req`` and its synchronised
   ``rep_ack`` are both low, and raises ``rep_req`` on the next edge. Each line
   synchronises ``rep_req`` with two flops on its own tap 0. Their output is
   ``load``, during which the line register takes ``code_rep``, and is
   returned as ``rep_ack``. The logic synchronises ``rep_ack`` with two flops,
   lowers ``rep_req`` when it sees it high and may change ``code_rep`` again
   once it sees it low. Tap 0 runs eight times faster than ``clk_logic``, so a
   move takes eight logic cycles and the replica moves at most one code a
   round.

Loss of lock
   While locked, a result on an edge of its round's window, or on code 0 or
   127, counts a miss and any other result clears the count. ``lol_rounds``
   consecutive misses (default 4, 0 turns the check off) drop ``lock``, set the
   sticky ``lol`` bit and restart the loop at the band search. So does a
   stopped ``clk_logic``. The watchdog on ``pclk`` raises ``stopped`` when the
   logic's heartbeat (``clk_logic`` divided by 8) has not changed for
   ``WATCHDOG`` pclk cycles, and the restart takes effect once ``clk_logic``
   runs again. ``lol`` is cleared only by a write of 1 to its status bit or by
   reset.

Frequency monitor
   ``clock_watch`` toggles a window bit every ``MONITOR_WINDOW`` pclk cycles
   (4096, 40.96 us at the stated default pclk of 100 MHz). The monitor counts
   ``clk_logic`` edges between the synchronised toggles and compares the count
   with the limit registers. The first, partial window after reset is not
   judged. A count above ``high_set`` raises the monitor's ``oor_hi``, which
   clears only below ``high_clear``. A count below ``low_set`` raises its
   ``oor_lo``, which clears only above ``low_clear``. At pclk = 100 MHz the
   count is 4096 f\ :sub:`ref` / (8 x 100 MHz), 2560 at 500 MHz, and the
   defaults below put the flags at 600.6 and 399.6 MHz with 0.5 % hysteresis.
   For another pclk the limits are rescaled by the host.

Range flags
   ``oor_hi`` and ``oor_lo`` are the reach flags of the last band check ored
   with the monitor's flags. While a monitor flag stands the sequencer leaves
   any search for the oor wait, ``lock`` falls and the search is retried only
   when the flag has cleared at the end of a 1024-cycle wait. After a failed
   reach check the search is retried every 1024 cycles. The ``monitor_open``
   bit ignores the monitor's flags, so the first-edge test alone must refuse
   lock (the harmonic bench). The monitor needs a whole window before its first
   verdict, so out of range a lock can be claimed for up to two windows after
   reset before ``oor_hi`` or ``oor_lo`` takes it away.

Preset start
   When ``preset_en`` is high on the edge that leaves the reset state, the
   bias is enabled, ``band`` takes ``preset_band``, ``code_rep`` takes
   ``preset_code`` and tracking starts at once with its window around
   ``preset_code``. There is no bias wait, because the loop bench starts from
   preset bias voltages. ``lock`` stays low until three results agree. The
   preset inputs must hold their value for the first four edges after the
   reset is released. This is how the loop bench starts in tracking mode.

Reset
   ``rst_n`` resets every flop of the loop asynchronously, and is released
   through a two-flop synchroniser in each clock domain. The asynchronous
   assertion is needed because ``div8`` stops ``clk_logic`` while ``rst_n`` is
   low. The loop's side of ``pclk`` (window, watchdog, crossings) is reset by
   ``rst_n`` too, and the APB registers by ``presetn``. After the two edges of
   the reset synchroniser, the next edge copies the registers and the one
   after it leaves the reset state.

Timing
------

Cycle counts are from the release of ``rst_n``, with no detector noise and the
synthetic delay table of the model, run by ``tests/test_model.py`` and
``model/dll_model.py``. The RTL gives the same counts, because the logic bench
replays these runs.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - sequence
     - logic cycles
   * - reset synchroniser, register copy, start
     - 4
   * - enable to the first launch
     - ``BIAS_WAIT`` (221)
   * - band change to the next launch
     - ``BAND_WAIT`` (45)
   * - decision
     - 2
   * - tracking round (16-code window)
     - 8
   * - cold start to lock at 400 or 500 MHz (band 3 or 1 kept, six-decision segment)
     - 304
   * - cold start to lock at 600 MHz (band 0 kept after band 1, third band wait)
     - 348
   * - the same with the plan's waits of 23 and 12
     - 73 and 84
   * - preset start to lock, preset three codes above the lock point
     - 28

``BIAS_WAIT`` covers the bias generator's settling to 0.5 % after enable, but
only when ``en`` has been low long enough to discharge the enable window's rc
delay, and ``BAND_WAIT`` its settling to 0.5 % after a band change, each at the worst
corner (ss_hot) with 25 % margin and counted at 600 MHz: 2.35 us and 470 ns,
so 2.93 us and 588 ns. These figures come from a reduced settling deck of the
schematic at ss_hot, run with the previous reference core (a threshold
difference over res_high_po alone). The block bench with 48 delay units, run at
ss_hot afterwards on the same core and the unit with its base load (before the
finishing devices), gave 2.20 us and 412 ns, so the waits
hold 34 % and 46 % over it. With this revision's core only the enable step was
run again, on the reduced deck, and the block bench was not run (bias generator
page, Settling). The plan's targets are 300 ns to 0.5 % after enable and 150 ns to
2 % after a band change, and the waits shrink with them. A lock point within about the
detector jitter of a code boundary makes the results dither by one code, so
three equal results can take several more rounds.

After a short disable the enable window is short or absent, so the generator
settles later than ``BIAS_WAIT`` at every corner and the first band probes are
made on an unsettled bias. The low time that is long enough has not been
measured.

Parameters
----------

The parameters are set in ``rubato_logic`` alone. ``sequencer`` and
``replica`` declare theirs without defaults, and the model machine reads
``BIAS_WAIT``, ``BAND_WAIT``, ``REPLICA_HOLD`` and ``REPLICA_SETTLE`` from
``rubato_logic.sv``.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - parameter
     - default
     - meaning
   * - ``BIAS_WAIT``
     - 221
     - logic cycles from ``bias_en`` to the first launch
   * - ``BAND_WAIT``
     - 45
     - logic cycles from a band change to the next launch
   * - ``RETRY_WAIT``
     - 1024
     - logic cycles of the oor wait
   * - ``PROBE_CODE``
     - 54
     - code of the band probes
   * - ``SEGMENT0_LOW``, ``SEGMENT0_HIGH``
     - 0, 30
     - segment for no early tap
   * - ``SEGMENT1_LOW``, ``SEGMENT1_HIGH``
     - 12, 68
     - segment for one early tap (tap 5)
   * - ``SEGMENT2_LOW``, ``SEGMENT2_HIGH``
     - 44, 104
     - segment for two early taps
   * - ``SEGMENT3_LOW``, ``SEGMENT3_HIGH``
     - 80, 127
     - segment for three early taps
   * - ``MONITOR_WINDOW``
     - 4096
     - pclk cycles of a monitor window
   * - ``REPLICA_HOLD``
     - 256
     - hysteresis of the replica's move levels either way, in 1/256 code
   * - ``REPLICA_SETTLE``
     - 2
     - results after lock before the anchor is taken, as 2\ :sup:`m + s`
       with m from the ``average`` field
   * - ``WATCHDOG``
     - 256
     - pclk cycles without a heartbeat edge that count as a stopped ``clk_logic``

Registers
---------

The registers are 32 bits wide at word addresses on APB (``paddr[4:0]``).
``pready`` is always high and ``pslverr`` always low. Unused bits read 0, and
an unused address reads 0.

.. list-table::
   :header-rows: 1
   :widths: 9 13 12 34 12 20

   * - address
     - register
     - bits
     - field
     - reset
     - access
   * - 0x00
     - ``ID``
     - 31:0
     - identifier
     - 0x52420100
     - read
   * - 0x04
     - ``CONTROL``
     - 0
     - ``enable``: the loop runs
     - 1
     - read, write
   * -
     -
     - 1
     - ``restart``: band search again
     - 0
     - write 1, reads 0
   * -
     -
     - 2
     - ``monitor_open``: monitor flags ignored
     - 0
     - read, write
   * -
     -
     - 4
     - ``force_band_en``: probes skipped, band forced
     - 0
     - read, write
   * -
     -
     - 6:5
     - ``force_band``
     - 0
     - read, write
   * -
     -
     - 7
     - ``force_code_en``: ``code_rep`` forced
     - 0
     - read, write
   * -
     -
     - 14:8
     - ``force_code``
     - 0
     - read, write
   * - 0x08
     - ``TRACKING``
     - 2:0
     - ``window``: n of a 2\ :sup:`n`-code window, 2 to 6
     - 4
     - read, write
   * -
     -
     - 6:4
     - ``average``: m of the averaging step 2\ :sup:`-m`
     - 3
     - read, write
   * -
     -
     - 11:8
     - ``lol_rounds``: misses to loss of lock, 0 off
     - 4
     - read, write
   * - 0x0C
     - ``MONITOR_HIGH``
     - 15:0
     - ``high_set``
     - 3074
     - read, write
   * -
     -
     - 31:16
     - ``high_clear``
     - 3058
     - read, write
   * - 0x10
     - ``MONITOR_LOW``
     - 15:0
     - ``low_set``
     - 2046
     - read, write
   * -
     -
     - 31:16
     - ``low_clear``
     - 2056
     - read, write
   * - 0x14
     - ``STATUS``
     - 0
     - ``lock`` (low while ``stopped``)
     - 0
     - read
   * -
     -
     - 1
     - ``lol``, sticky
     - 0
     - read, write 1 to clear
   * -
     -
     - 2
     - ``oor_hi``
     - 0
     - read
   * -
     -
     - 3
     - ``oor_lo``
     - 0
     - read
   * -
     -
     - 4
     - ``stopped``: watchdog
     - 0
     - read
   * -
     -
     - 5
     - configuration crossing busy
     - 0
     - read
   * -
     -
     - 11:8
     - ``state``
     - 0
     - read
   * - 0x18
     - ``CODES``
     - 6:0
     - ``code_main``
     - 0
     - read
   * -
     -
     - 14:8
     - ``code_rep``
     - 0
     - read
   * -
     -
     - 17:16
     - ``band``
     - 0
     - read

A window field outside 2 to 6 acts as the nearest of them. A forced band
skips the two probes and keeps the reach check and the coarse lock. A
forced code holds ``code_rep`` whatever the loop does, and the loop goes on
tracking the main line.

Clock-domain crossings
----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - signal
     - direction
     - scheme
   * - control, tracking and monitor fields, restart and lol clear (93 bits,
       half the window as one-hot)
     - pclk to clk_logic
     - bus register held until a toggle request, synchronised in two flops, is
       acknowledged; restart and lol clear travel as toggles on the bus
   * - the same, at the first edge after ``rst_n``
     - pclk to clk_logic
     - copied directly, a quasi-static path; the host must not write the
       registers across the release of ``rst_n``
   * - ``lock``, ``lol``, ``oor_hi``, ``oor_lo``
     - clk_logic to pclk
     - two flops each
   * - ``state``, ``band``, ``code_main``, ``code_rep``
     - clk_logic to pclk
     - snapshot register held until a toggle request is acknowledged
   * - monitor window, watchdog restart
     - pclk to clk_logic
     - toggles, two flops and an edge detector
   * - heartbeat
     - clk_logic to pclk
     - two flops
   * - ``rep_req``, ``rep_ack``
     - clk_logic and tap 0
     - four-phase handshake, two flops on each side

The watchdog needs pclk above 19 MHz, twice the heartbeat's 9.4 MHz at a
600 MHz reference. The quasi-static path and every synchroniser's first flop are timing
exceptions for the flow.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 60

   * - port
     - dir
     - bits
     - function
   * - ``clk``
     - in
     - 1
     - ``clk_logic``
   * - ``rst_n``
     - in
     - 1
     - loop reset, active low, asynchronous assertion
   * - ``up_n``
     - in
     - 4
     - decision flops, "early", index 0 to 3 for taps 5 to 8
   * - ``dn_n``
     - in
     - 4
     - decision flops, "late", same order
   * - ``preset_en``
     - in
     - 1
     - preset start
   * - ``preset_band``
     - in
     - 2
     - band of the preset start
   * - ``preset_code``
     - in
     - 7
     - code of the preset start
   * - ``rep_ack``
     - in
     - 1
     - acknowledge of the replica and lane lines
   * - ``pclk``, ``presetn``
     - in
     - 1 each
     - APB clock and register reset
   * - ``psel``, ``penable``, ``pwrite``
     - in
     - 1 each
     - APB control
   * - ``paddr``
     - in
     - 5
     - APB address
   * - ``pwdata``
     - in
     - 32
     - APB write data
   * - ``bias_en``
     - out
     - 1
     - bias generator enable
   * - ``band``
     - out
     - 2
     - band of every line
   * - ``code_main``
     - out
     - 7
     - code of the main line
   * - ``code_rep``
     - out
     - 7
     - code of the replica and lane lines
   * - ``rep_req``
     - out
     - 1
     - request of the replica handshake
   * - ``launch_req``
     - out
     - 1
     - to the launch flop
   * - ``lock``
     - out
     - 1
     - three results agreed and no range flag
   * - ``lol``
     - out
     - 1
     - sticky loss of lock
   * - ``oor_hi``, ``oor_lo``
     - out
     - 1 each
     - reference above or below the range
   * - ``oor``
     - out
     - 1
     - ``oor_hi`` or ``oor_lo``
   * - ``state``
     - out
     - 4
     - sequencer state
   * - ``retries``
     - out
     - 8
     - decisions repeated since reset, saturating at 255
   * - ``prdata``, ``pready``, ``pslverr``
     - out
     - 32, 1, 1
     - APB read data and response

Co-simulation
-------------

``rubato_cosim`` packs the ports into ``in_vec[21:0]`` and ``out_vec[27:0]``,
because vlnggen reorders the ports of a module. The first-cut bits keep their
places and the new signals sit above them. ``pclk`` is an input bit. The
registers are held at their reset values (``presetn`` is ``rst_n``, no APB
access), and ``retries`` is not brought out. The loop and closure benches run
``pclk`` at 100 MHz, so the monitor and the watchdog act in their runs too.

.. list-table::
   :header-rows: 1
   :widths: 15 35 15 35

   * - in_vec
     - signal
     - out_vec
     - signal
   * - 0
     - ``clk``
     - 0
     - ``bias_en``
   * - 1
     - ``rst_n``
     - 2:1
     - ``band``
   * - 5:2
     - ``up_n[3:0]``
     - 9:3
     - ``code_main``
   * - 9:6
     - ``dn_n[3:0]``
     - 16:10
     - ``code_rep``
   * - 10
     - ``preset_en``
     - 17
     - ``launch_req``
   * - 12:11
     - ``preset_band``
     - 18
     - ``lock``
   * - 19:13
     - ``preset_code``
     - 19
     - ``oor``
   * - 20
     - ``rep_ack``
     - 23:20
     - ``state``
   * - 21
     - ``pclk``
     - 24
     - ``rep_req``
   * -
     -
     - 25
     - ``oor_hi``
   * -
     -
     - 26
     - ``oor_lo``
   * -
     -
     - 27
     - ``lol``

vlnggen names the library after its first argument that ends in ``.v``, so the
sources are joined into one ``rubato_cosim.v`` in the run folder. The build
takes about 17 s and leaves ``rubato_cosim.so`` and ``rubato_cosim_obj_dir``
in the current folder, which must be a run folder outside the repository::

   cat RTL/*.sv > rubato_cosim.v
   TMPDIR=/tmp ngspice vlnggen -- --top-module rubato_cosim -Wno-fatal rubato_cosim.v

In a d_cosim port list the first node of each vector is its most significant
bit. The instance therefore lists the inputs from ``pclk`` down to ``clk``
and the outputs from ``lol`` down to ``bias_en``. The model's own output delay
defaults to 1 ns and is set to 10 ps, like the bridges::

   acore [pclk rep_ack pc6 pc5 pc4 pc3 pc2 pc1 pc0 pb1 pb0 pen dn3 dn2 dn1 dn0 up3 up2 up1 up0 rstn clk]
   + [lol oor_lo oor_hi rep_req st3 st2 st1 st0 oor lock launch rep6 rep5 rep4 rep3 rep2 rep1 rep0
   +  main6 main5 main4 main3 main2 main1 main0 band1 band0 bias] rubato
   .model rubato d_cosim simulation="./rubato_cosim.so" delay=10p

One deck was run outside the project with this library, a 62.5 MHz
``clk_logic``, ``rst_n`` released at 50 ns and every detector output high.
``bias_en`` rose on the fourth edge after the release (104 ns) and the first
launch came 96 cycles later (1640 ns), the ``BIAS_WAIT`` that the logic had
when that deck was run. The shim
keeps its output history in static storage, so one deck can hold only one
instance of a given library.

Verification
------------

The logic bench (``bench/logic.py``, bench ``logic``) closes its loops around
the model machine of ``model/dll_model.py``. For each case Python runs the
machine against a reference and main line built from the model's synthetic
delay table, with 2 ps rms of seeded reference jitter, and writes the edge
times of ``clk_logic``, the pclk period, the detector answers in launch order,
the register writes (before the release of ``rst_n``, or on a given pclk edge
after it) and the expected outputs of every cycle. The
SystemVerilog bench ``tests/rtl/logic_tb.sv`` replays them into
``rubato_logic`` in Icarus, answers each launch from the list, models the
replica line's synchroniser on a reference clock eight times ``clk_logic``,
and requires ``code_main``, ``code_rep``, ``band``, ``state``, ``launch_req``,
``rep_req``, ``bias_en``, ``lock``, ``lol``, ``oor_hi`` and ``oor_lo`` to
equal the machine's on every edge. It also counts as a failure a band or code
that moves with the launch, a ``code_rep`` that moves during the handshake,
``lock`` with a range flag, and a launch count that differs from the
machine's. In the cases without writes after reset the bench also reads
``ID``, ``CODES`` and ``STATUS`` over APB every 100 pclk cycles or so, and
each field read must equal the loop's output on one of the last 32 edges (the
lock bit must be low while ``stopped`` is set). Python checks what each case
must show on the machine.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - case
     - run
     - must show
   * - ``lock_500``
     - cold start at 500 MHz, 1200 cycles
     - lock held, kept band and ``code_rep`` within one code of the ideal
   * - ``preset_500``
     - preset band 1, code 66, 600 cycles
     - the same
   * - ``drift``
     - 500 to 510 MHz from 4 to 44 us, 4000 cycles
     - lock held through the drift, ``code_rep`` moved and ends within one code
   * - ``dither``
     - reference on the boundary of codes 63 and 64 of band 1, 4000 cycles
     - the main code dithers, ``code_rep`` never moves after lock
   * - ``outside_650``
     - 650 MHz, 9000 cycles
     - ``oor_hi``, no lock from then on, oor wait
   * - ``open_650``
     - 650 MHz with ``monitor_open`` written over APB, 9000 cycles
     - lock held, no flag
   * - ``lol_step``
     - ``lol_rounds`` 2 written before reset, reference stepped from 500 to 560 MHz at 8 us, 2000 cycles
     - ``lol`` within 1 us of the step, lock again in the new band
   * - ``no_band``
     - line 1.65 times slower (code 0 of band 0 at 2.1 ns) at 500 MHz, 3000 cycles
     - ``oor_hi``, never lock, search retried
   * - ``clock_stop``
     - ``clk_logic`` stopped for 5 us after lock, 1200 cycles
     - ``lol`` set, lock again
   * - ``host``
     - the stop above, then writes at 17 to 76 us: lol clear, window 5,
       average 2 and ``lol_rounds`` 2, restart, forced code 20, release,
       disable, enable, ``high_set`` of 2000; 5400 cycles
     - ``lol`` cleared, band search after the restart, ``code_rep`` 20 while
       forced and back after, on the lock code or the code under it, reset
       state while disabled, lock after enable, ``oor_hi`` at the end
   * - ``reach_380``
     - a line 1.27 times faster (code 127 of band 3 at 2597 ps) at 380 MHz,
       5000 cycles
     - ``oor_lo`` from the reach check before the monitor's first verdict,
       never ``oor_hi``, never lock, search retried
   * - ``monitor_390``
     - 390 MHz, which the line reaches (band 3 kept), 5000 cycles
     - lock, then ``oor_lo`` from the monitor at the end of its second window
       (81.9 us), no lock after it, never ``oor_hi``
   * - ``band3_402``
     - 402 MHz, 1200 cycles
     - first probe early, band 3 kept, lock held within one code of the ideal
   * - ``band2_430``
     - 430 MHz, 1200 cycles
     - probes of bands 2 and 3, band 2 kept, lock held within one code of the
       ideal
   * - ``far_segment``
     - 500 MHz with taps 5 to 7 read early at every launch, so the coarse
       lock picks the top segment and the tracking rounds walk down to the
       lock point, 1200 cycles
     - lock held within one code of the ideal; at lock the average lies more
       than a code from the agreed result, so the replica takes the result and
       the average starts again there
   * - ``forced_band``
     - band 3 forced over APB before the release of ``rst_n``, 500 MHz, 1200
       cycles
     - no probe, band 3 on every launch, lock within one code of band 3's
       lock code (the search would keep band 1)

``bench/logic.py`` also runs the reset test ``tests/rtl/reset_tb.sv`` in
Icarus: 4000 cycles over a cold and a preset start, with random detector
answers that read unknown until the first launch, line flops without reset,
and APB reads of every address, with all 70 output bits checked on every
cycle. ``tests/test_rtl.py`` runs the ``lock_500`` replay in Verilator and
the synthesis, and fails when a tool is missing.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - test
     - what it runs
     - result (``signoff sim signoff/rubato.toml logic`` on this machine)
   * - ``logic_tb``
     - the sixteen cases, 54200 cycles
     - ``failures = 0``, 13 s of wall time with the reset test
   * - ``reset_tb``
     - cold and preset start
     - ``unknown_outputs = 0``
   * - synthesis (Yosys)
     - ``read_slang``, ``synth -top rubato_logic``, ``check -assert``, no latch
     - 3099 generic cells, 610 flops (Yosys run alone on this revision)

Four wrong designs were each tried once, as an edit applied to a copy of
the project, and each made the bench fail. None of them is in the product or
in ``tests/faults/``. The logic fault ``band_search_wrong_half`` (the first
probe keeps the wrong half of the bands) was run the same way on the present
logic. Every figure is ``failures`` from ``bench/logic.py`` on the copy,
against 0 on the clean project.

.. list-table::
   :header-rows: 1
   :widths: 30 36 12 22

   * - wrong design
     - edit
     - failures
     - cases that failed
   * - reach check with the wrong flag
     - the failed code-127 check raises ``reach_hi`` instead of ``reach_lo``
     - 4725
     - ``reach_380``
   * - low monitor flag tied off
     - ``monitor_lo`` tied to 0 in ``frequency_monitor``
     - 1996
     - ``reach_380``, ``monitor_390``
   * - first probe never moves to band 3
     - an early first probe moves to band 2 instead of band 3
     - 11453
     - ``reach_380``, ``monitor_390``, ``band3_402``, ``band2_430``
   * - forced band ignored
     - the start band is band 2 whatever ``force_band`` holds
     - 1197
     - ``forced_band``
   * - ``band_search_wrong_half``
     - the patch in ``tests/faults/``
     - 48705
     - 14 of the sixteen cases

Design review finding DR21 found that the bench passed all four edits
before the five cases below 400 MHz, at 402 and 430 MHz and with a forced
band were added, because no case read the reach check's low flag, the
monitor's low flag, an early first probe or a forced band. The ``[[fault]]`` entry of ``band_search_wrong_half`` is checked
by ``signoff run`` with the other faults. In the clean-clone CI run of this
revision it was caught by row logic with 48705 failures.

Limits
------

The synthetic table stands in for the line benches' tables, so the bench
checks the logic and the machine, not a corner. The readback of status and
codes is checked against the loop's recent outputs, not cycle for cycle.
``BAND_WAIT`` uses the 0.5 % settling figure for every band change. The plan
lets the two probes wait only to 2 % (370 ns at ss_hot on the same reduced
deck, 35 cycles with the margin), but the logic has a single band wait.

The stock flow has not been run. A rough timing check was run once outside
the project: Yosys mapping (``abc -D 6400``) to the ss, 100 C, 1.60 V Liberty,
then OpenROAD ``repair_design`` and ``repair_timing`` without placement or
wire parasitics, with ``clk_logic`` at 6.4 ns, no derate and ``up_n`` taken
as arriving at the clock edge. The worst slack was +0.02 ns (-1.03 ns before
``repair_timing``), on the replica's difference after tap 8 and on the wait
counter. The flow's 5 % derate and wires will need more margin than that.
