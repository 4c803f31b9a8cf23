code_latch
==========

Every unit of every line has a ``code_latch`` between its bank and the code. The latch is a
transmission gate and two inverters a bit, clocked by the unit's own outputs, so that every unit
output of the main line, the replica and the lanes carries the same load. The latch is open while
the unit's ``outp`` is low. On a running line each unit's bank therefore changes just after the
unit's falling edge, with ``outp`` low and ``outn`` high, which is the state in which the main
line takes a new code while it is empty.

The cell has no pulse generator. ``ck`` (the unit's ``outp``) and ``ckb`` (its ``outn``) each
drive one minimum inverter, whose outputs drive the nfet and the pfet gates of the seven
transmission gates. The gate passes the code of the unit before into a store inverter, and an
output inverter drives the bank and the next latch. A bit is dynamic while the latch is shut,
which is half a period on a running line and the time from a launch to the fall of ``launch``
on the main line (under one logic cycle). If a lane's clock stops with a unit's ``outp`` high,
that unit's bits decay until the clock returns; this was not simulated.

The line register is the static ``code_register``: the same gate and inverters a bit, with a
feedback gate that closes the loop while ``load`` is low, since ``code_rep`` may stay still for
as long as the loop holds lock.

Ports
-----

``code_latch``:

========  =========  ==========================================================
port      direction  function
========  =========  ==========================================================
ck        in         the unit's ``outp``; the latch is open while it is low
ckb       in         the unit's ``outn``; the same load as ``ck``
d0 .. d6  in         code from the latch before, from the register, or ``code_main``
b0 .. b6  out        code to the unit's bank and to the next latch
vdd, vss  supply
========  =========  ==========================================================

``code_register``:

========  =========  ==========================================================
port      direction  function
========  =========  ==========================================================
load      in         high: the register is open
d0 .. d6  in         ``code_rep``
b0 .. b6  out        code to the first unit's latch
vdd, vss  supply
========  =========  ==========================================================

The plan gives the latch ``ck d0 … d6 b0 … b6``. ``ckb`` is added so that both unit outputs
carry the same load.

Lines
-----

The block netlist ``netlist/replica_line.spice`` holds both lines, built from the same cells in
the same order: the input stage, eight units each with its latch, a tap buffer on every tap, and
a two-flop synchroniser (``dff``) clocked by its own ``tap_buf`` on the input stage's outputs, so
that tap 0 carries the same load as every other tap. The lines of the core and the lanes do not
carry the latches yet.

===============  ===========================  ===================  ===================
line             latch 1 takes                register             synchroniser input
===============  ===========================  ===================  ===================
main             ``code_main``                none                 tied low
replica, lanes   the register's output        open while ``load``  ``rep_req``
===============  ===========================  ===================  ===================

An empty main line holds every ``outp`` low, so every latch is open and a new code ripples
through all eight while the line is empty. The launched edge shuts each latch as it passes, and
the latches open again when ``launch`` falls and the line empties. A code that the logic changes
while the line still holds its edge therefore reaches the banks when the line empties.

On the replica and the lanes, latch k is open from unit k's falling edge to its rising edge and
takes the code of latch k - 1, which changed just after unit k - 1's falling edge, one unit delay
earlier. The code thus travels down the line behind one falling edge, and the rising edge after
it sees the new code in every unit.

Handshake
~~~~~~~~~

``code_rep`` crosses from ``clk_logic`` into each replica and lane line through a four-phase
handshake:

#. the logic drives ``code_rep[6:0]`` while ``rep_req`` and ``rep_ack`` are low, then raises
   ``rep_req``;
#. the line's two flops, clocked on the falling edge of the copy of tap 0, bring ``rep_req`` to
   ``load``;
#. while ``load`` is high the register is open. ``load`` rises at a fixed time after a falling
   edge of tap 0 (about 0.28 ns at tt), so the register's output changes just after unit 1's
   latch has opened, and latch 1 passes it about 0.34 ns after unit 1's falling edge (tt,
   band 0, code 63, schematic, exploratory deck of the failure notes, made on an earlier
   revision, commit f8d1a71). Each later latch passes it about 0.2 to 0.3 ns after its own
   unit's falling edge;
#. ``rep_ack`` is the replica's ``load``. The logic lowers ``rep_req`` once it sees ``rep_ack``
   high, and changes ``code_rep`` again only after ``rep_ack`` has fallen.

``code_rep`` is still while ``load`` is high, so a skew between its bits never reaches a unit.

Devices
-------

Widths in um, every device 0.15 um long. The latch has 46 devices against the unit's 48.

.. list-table::
   :header-rows: 1

   * - device
     - width
     - reason
   * - clock inverters on ``ck`` and ``ckb``
     - n 0.42, p 0.84
     - about 1.5 fF on each unit output, trip near mid-supply
   * - transmission gate
     - n 0.42, p 0.42
     - minimum; a driven node on each side
   * - store inverter
     - n 0.42, p 0.84
     - minimum
   * - output inverter
     - n 1, p 2
     - bit 0 drives about 20 fF of bank gates and the next latch
   * - wire estimates
     -
     - 1 fF on each clock input, 3 fF on each output

The register adds a minimum ``load`` inverter and a minimum feedback gate a bit; its output
inverters are minimum, since they drive one latch.

Bench
-----

``bench/code_change.py`` (bench ``code_change`` of ``signoff/rubato.toml``, rows main_replica,
code_change and code_settling at every corner) runs three cases on
transistors, each line biased by ``bias_gen`` in band 0, clocked at 500 MHz from a 50 ohm source
through ``ref_buf``, with a ``tap_load`` (a gate and a lane input stage) on every tap. Codes come
from PWL sources with 100 ps edges behind 1 kohm, and ``launch`` and ``rep_req`` behind 50 ohm.
The decks run side by side, at most ``RUBATO_JOBS`` at a time (2 unless set).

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
                  one code counts as its step and a one-cycle glitch counts in full. The bench fails
                  if ``load`` does not rise and fall once inside each move's window, or if a move
                  does not reach bit 6 of the last unit's latch exactly once. It prints the step
                  from code 63 to 64 as ``code_step_ps`` and does not check it
code settling     a main line launched three times, 20 ns apart, with the code changed one logic
                  cycle (16 ns) before the second and the third launch and 1 ns before ``launch``
                  falls: 0, 127, 0 in one deck and 63, 64, 63 in another. Each first edge after a
                  change is compared with the same launch of a deck that holds that code from the
                  operating point, so both edges follow the same launches and the same drift of the
                  filtered bias. ``settle_error_ps`` is the largest difference
================  ==================================================================================

The held decks hold their code from the operating point, which stands for a code held for at
least 100 ns.

Results
-------

Schematic, from bench ``code_change`` in the clean-clone CI run of this revision (rows
main_replica, code_change and code_settling of ``signoff/rubato.toml``).

==================================  ======  ======  =======  =====
figure                              tt      ss_hot  ff_cold  limit
==================================  ======  ======  =======  =====
``main_replica_ps``                 0.205   6.387   0.7081   2
``edge_move_ps``                    12.62   236.8   8.339    15
``code_step_ps``                    5.346   -112.5  3.948
``settle_error_ps``                 2.287   2.534   1.352    1
==================================  ======  ======  =======  =====

At code 32 the main line's first edge is 1552.20 ps against the replica's 1552.00 ps at tt,
1842.22 against 1835.84 ps at ss_hot and 1312.26 against 1312.97 ps at ff_cold. At ss_hot code 64
makes the replica faster than code 63, and neither that step nor the largest edge move there is
run down.

Settling decks at tt (first edge, tap 0 to tap 8, at the launch after the change):

================  ==================  =====================
code              after a change      held (ps)
================  ==================  =====================
127 after 0       2315.965            2315.965
0 after 127       1309.072            1311.358
64 after 63       1803.799            1805.640
63 after 64       1800.369            1800.941
================  ==================  =====================

A held code's first edge moves by up to 1.3 ps from one launch to the next (code 0: 1312.68,
1311.40, 1311.36 ps), as the filtered bias drifts from the operating point, so a comparison with
the first launch alone would have read that drift as settling.

On the earlier revision of commit f8d1a71, with the delay unit's base load and the previous
reference core, the same bench at tt gave 22.33, 36.09, 8.36 and 0.87 ps for the four figures.

On the earlier revision the main line's edge was faster than the running replica, because both
share the filtered bias, which the main line's edge kicks. The delay unit's finishing devices bring
each output nearer its rail within half a period, so the running replica starts its edges nearer
where the still main line does. On this revision the main line is slower at tt and ss_hot and
faster at ff_cold, and why it is slower at ss_hot by more than the limit is not run down.
Every move on the replica makes the rising edge after it early, because a set bit pulls the high
output down. The failure notes give both causes and the exploratory decks that mend them (1.19 ps
for the first with about 20 pF on ``vbn`` and ``vbp``, 5.2 ps for the second with a bank on each
output changed while that output is low), made on the earlier revision of commit f8d1a71
(schematic, tt). On this revision the largest move is on a rising edge at tt and ss_hot but on a
falling edge at ff_cold, which the second cause does not explain.
