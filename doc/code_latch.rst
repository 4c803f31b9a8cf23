code_latch
==========

Every unit of every line has a ``code_latch`` between its bank and the code. The latch is
clocked by the unit's own outputs, so the main line, the replica and the lanes carry the same
load on every unit output, and on the replica and the lanes each unit's bank changes only in the
quiet time after its own edge.

The cell has one clock generator and seven latches. ``ck`` (the unit's ``outp``) and ``ckb``
(its ``outn``) each drive one minimum inverter, and the gates behind the ``ck`` inverter are
copied behind the ``ckb`` one, so both outputs of the unit see the same load. The pulse is timed
from ``ck`` alone: ``late`` follows ``ck`` five inverters later, two of them with 0.3 um nfets on
their falling outputs, and one complex gate gives ``open = follow or (ck and not late)``. Each bit
is a pass gate into a store inverter, a feedback inverter and a hold gate that close the loop
while the latch is shut, and an output inverter that drives the bank and the next latch.

Ports
-----

========  =========  ==========================================================
port      direction  function
========  =========  ==========================================================
ck        in         the unit's ``outp``; the latch opens just after it rises
ckb       in         the unit's ``outn``; the same load as ``ck``, otherwise unused
follow    in         high: the latch is open (main line and line register)
d0 .. d6  in         code from the unit before, or from the line register
b0 .. b6  out        code to the unit's bank and to the next latch
vdd, vss  supply
========  =========  ==========================================================

The plan gives the cell ``ck d0 … d6 b0 … b6``. ``ckb`` was added because the unit's other
output needs the same load, and ``follow`` because the main line carries no edge between
decisions that could clock its latches.

Lines
-----

All lines are built from the same cells in the same order (``netlist/line.spice``): the input
stage, a line register (a ``code_latch`` with its clock inputs tied off), eight units each with
its latch, a tap buffer on every tap, and a two-flop synchroniser (``dff``) clocked by its own
``tap_buf`` on tap 0. The synchroniser has its own buffer so that tap 0 carries the same load as
every other tap. The reference paths of the detectors carry the same extra buffer, so the input
stage of a reference path sees the load of a line's input stage.

===============  ============================  ================  ===================
line             unit latches (``follow``)     register opens    synchroniser input
===============  ============================  ================  ===================
main             open                          always            tied low
replica, lanes   pulse after the rising edge   while ``load``    ``rep_req``
===============  ============================  ================  ===================

Main line
~~~~~~~~~

Every latch of the main line is open, so ``code_main`` ripples through the register and the
eight latches as soon as the logic changes it. The logic changes
``code_main`` only between decisions and one logic cycle before ``launch`` rises, so the bank is
settled when the launched edge enters the line. The latches still switch their clock generators
on every edge, as on the replica.

Replica and lanes
~~~~~~~~~~~~~~~~~

The latch at unit k opens just after unit k's ``outp`` rises and takes the code of unit k - 1.
That code changed one unit delay earlier, after unit k - 1's own rising edge, so it is settled
when latch k opens. A new code therefore travels down the line with one rising edge: that edge
sees the old code in every unit, and the falling edge after it and every later edge see the new
code in every unit. No edge sees a code that is partly old and partly new. The latch depends
only on its own unit's edges, so the same timing holds for any unit delay and clock, as long as
the bank has settled before the unit's next edge arrives at its input, half a period minus one
unit delay after its own crossing (750 ps at tt and 500 MHz, 625 ps at lock and 600 MHz).

The bank is not settled in time. In a probe run at tt of the previous clock generator (one more
stage before the pulse) the bank of unit 3 changed 440 ps after its ``outp`` crossed, and the
equalisers of the released cells then have a few hundred ps before the next falling edge, far
less than they need (see the results). The final generator was not probed.

Handshake
~~~~~~~~~

``code_rep`` crosses from ``clk_logic`` into each replica and lane line through a four-phase
handshake:

#. the logic drives ``code_rep[6:0]`` while ``rep_req`` and its synchronised ``rep_ack`` are low,
   then raises ``rep_req``;
#. the line's two flops, clocked by tap 0 (falling edge), bring ``rep_req`` to ``load``;
#. while ``load`` is high the line register is open, and ``code_rep`` passes to latch 1 once,
   just after ``load`` rises (270 ps after tap 0 falls at tt and 500 MHz, so about 1 ns before
   latch 1 next opens);
#. ``rep_ack`` is the replica's ``load``. The logic lowers ``rep_req`` once it sees ``rep_ack``
   high, and changes ``code_rep`` again only after ``rep_ack`` has fallen.

``code_rep`` is static while ``load`` is high, so a skew between its bits never reaches a unit.
Each lane has its own synchroniser and takes the code within a tap-0 cycle of the replica.

Devices
-------

Widths in um, every device 0.15 um long unless the table says otherwise.

.. list-table::
   :header-rows: 1

   * - device
     - width
     - reason
   * - ``ck``, ``ckb`` inverters
     - n 0.42, p 0.84
     - about 1.5 fF on each unit output, trip near mid-supply
   * - copies on ``ckb``
     - as on ``ck``
     - keep the Miller load of both inputs equal
   * - five delay inverters
     - n 0.42, p 0.84
     - two falling outputs through 0.3 um nfets set the pulse width; pfets stay at 0.15 um, where their threshold is normal
   * - ``open`` gate
     - n 1.68, p 1.68, 3.36
     - drives seven pass gates and the ``open_bar`` inverter; ``ck`` reaches it through one inverter
   * - ``open_bar`` inverter
     - n 0.84, p 1.68
     - seven pass gates
   * - pass and hold gates
     - n 0.42, p 0.42
     - minimum; the previous latch drives them
   * - store and feedback inverters
     - n 0.42, p 0.84
     - minimum; the pulse need only outlast them
   * - output inverter
     - n 1, p 2
     - bit 0 drives about 25 fF of bank switches
   * - wire estimates
     -
     - 1 fF on each clock input, 3 fF on each output

Bench
-----

``bench/code_change.py`` (bench ``code``) runs three cases on transistors, each line biased by
``bias_gen`` in band 0, clocked at 500 MHz from a 50 ohm source through ``ref_buf``, with a
``tap_load`` (a gate and a lane input stage) on every tap. Codes come from PWL sources with
100 ps edges behind 1 kohm, and ``launch`` and ``rep_req`` behind 50 ohm. The decks run side by
side, at most ``RUBATO_JOBS`` at a time (3 unless set).

================  ==================================================================================
case              what is run and what is printed
================  ==================================================================================
main against      a main line and a replica line on one bias generator, both at code 32. The main
replica (DR13)    line's first edge after ``launch`` rises at 21.9 ns, tap 0 to tap 8, against the
                  replica's mean tap 0 to tap 8 delay from 14 to 26 ns; ``main_replica_ps`` is the
                  absolute difference
code change       a replica line on a continuous clock. ``code_rep`` moves 63 to 64 and back at
(DR14)            eight instants spread over one period (one eighth of a period apart), each
                  through the whole handshake; bit 6 arrives 400 ps ahead of bits 0 to 5 at four
                  instants and 400 ps behind them at the other four, so each direction meets each
                  skew twice. ``edge_move_ps`` is the largest difference between one period and
                  the time from one rising (or falling) edge of a tap to the next, so a move of
                  one code counts as its step, a one-cycle glitch counts in full, and the drift
                  of the bias counts too. The bench fails if ``load`` does not
                  rise and fall once inside each move's window, or if code 64 is not slower than
                  code 63 by less than 30 ps
code settling     a main line that starts at one code, launches once, then gets the other code
                  16 ns (one logic cycle) before its next launch and 1 ns before ``launch`` falls,
                  and then the first code again in the same way, for 0 and 127, 127 and 0, 63 and
                  64, 64 and 63. ``settle_error_ps`` is the largest difference between the first
                  edge after a change and the first edge of the same code at the operating point
================  ==================================================================================

The held code of the settling case is the code of the operating point, that is the line's DC
state at that code. It stands for a code held for 100 ns; a 100 ns hold was not simulated,
because every nanosecond of an idle line costs as much as a running one at the 10 ps time step.

Results
-------

Schematic, tt only. The match and move decks ran inside ``signoff sim signoff/rubato.toml code
--corner tt`` (two decks at a time), which reached its 30 minute limit before the settling decks
started; their waves were measured afterwards with the bench's own functions. The settling decks
were then run two at a time from ``bench/code_change.py`` with the same header and cells. ss_hot and
ff_cold were not run.

==================================  ==========  ======  ==========================================
figure                              tt          limit   run
==================================  ==========  ======  ==========================================
``main_replica_ps``                 18.2        2       match deck: main 2106.6 ps, replica 2088.4
``edge_move_ps``                    393         15      move deck
code 64 minus code 63, settled      6 to 7 ps           move deck, tap 8 minus tap 0
``settle_error_ps``                 2.99        1       settling decks (64 after 63)
==================================  ==========  ======  ==========================================

The replica's line delay at code 32 rose by 0.4 ps a cycle over the window, as the bias moved
with the running line, so ``main_replica_ps`` depends a little on the window. The handshake
worked every time: ``load`` rose 2.3 to 4.1 ns after ``rep_req`` rose and fell 2.3 to 4.1 ns after it fell, and
the replica's delay followed the code (63: 2410.1 to 2411.3 ps, 64: 2416.0 to 2418.2 ps).

Every large move in the move deck follows a move from 63 to 64: the first falling edge after the
code has passed is late by 12 ps at tap 1, 37 at tap 2, 86 at tap 3 and 393 ps at tap 8, at
all four such moves, with bit 6 first and with bit 6 last, and the
rising edge after it is late by up to 37 ps. Moves from 64 to 63 and the skew of the bits changed
nothing that shows, since the handshake holds ``code_rep`` still while the register is open. The
failure notes give the cause.

Settling decks at tt (first edge, tap 0 to tap 8):

==========================  ===========  ===========================  ===========================
code                        held (ps)    after a change, deck 1 (ps)  after a change, deck 2 (ps)
==========================  ===========  ===========================  ===========================
0 (after 127)               1753.10      1750.71                      1750.57
127 (after 0)               3173.27      3174.47                      3174.54
63 (after 64)               2451.41      2453.24                      2453.13
64 (after 63)               2464.86      2461.87                      2462.05
==========================  ===========  ===========================  ===========================

The held edge is the first edge after the operating point, 5.9 ns into the run, and the changed
edges follow earlier edges in the same line. Part of the difference may therefore be the line's
first edge after the operating point rather than the settling of the bank; no run separates the
two.
