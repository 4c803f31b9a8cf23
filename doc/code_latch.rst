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
ckb       in         the unit's ``outn``; the same gate as ``ck``, and the end of the pulse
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

===============  ==========================  ================  ===================
line             unit latches (``follow``)   register opens    synchroniser input
===============  ==========================  ================  ===================
main             open                        always            tied low
replica, lanes   pulse after the rising edge  while ``load``    ``rep_req``
===============  ==========================  ================  ===================

Main line
~~~~~~~~~

Every latch of the main line is open, so ``code_main`` ripples through the register and the
eight latches (about 0.6 ns at tt) as soon as the logic changes it. The logic changes
``code_main`` only between decisions and one logic cycle before ``launch`` rises, so the bank is
settled when the launched edge enters the line. The latches still switch their clock generators
on every edge, as on the replica.

Replica and lanes
~~~~~~~~~~~~~~~~~

The latch at unit k opens for about 100 to 200 ps just after unit k's ``outp`` rises, and takes
the code of unit k - 1. That code changed one unit delay earlier, after unit k - 1's own rising
edge, so it is settled when latch k opens. A new code therefore travels down the line with one
rising edge: that edge sees the old code in every unit, and the falling edge after it and every
later edge see the new code in every unit. No edge sees a code that is partly old and partly new.

The bank of unit k changes about 100 ps after unit k's output has crossed. Its next edge arrives
at its input half a period after its last one, that is three unit delays later when the line is
locked, or at least 350 ps before lock (unit delay 480 ps against a 833 ps half-period at
600 MHz). The change must be complete by then and its charge disturbance (a bank bit that
connects while its output is high pulls the output down through the cell) must have recovered.
The latch depends only on its own unit's edges, so it serves unit delays of 180 to 320 ps and
400 to 600 MHz alike.

Handshake
~~~~~~~~~

``code_rep`` crosses from ``clk_logic`` into each replica and lane line through a four-phase
handshake:

#. the logic drives ``code_rep[6:0]`` while ``rep_req`` and its synchronised ``rep_ack`` are low,
   then raises ``rep_req``;
#. the line's two flops, clocked by tap 0 (falling edge), bring ``rep_req`` to ``load``;
#. while ``load`` is high the line register is open, and ``code_rep`` passes to latch 1 once,
   about half a period after a tap-0 edge, well clear of latch 1's pulse;
#. ``rep_ack`` is the replica's ``load``. The logic lowers ``rep_req`` once it sees ``rep_ack``
   high, and changes ``code_rep`` again only after ``rep_ack`` has fallen.

``code_rep`` is static while ``load`` is high, so a skew between its bits never reaches a unit.
Each lane has its own synchroniser and takes the code within a tap-0 cycle of the replica.

Devices
-------

=============================  ===============  ==================================================
device                         W / L (um)       reason
=============================  ===============  ==================================================
``ck``, ``ckb`` inverters      0.42 / 0.84 n/p  about 1.5 fF on each unit output, trip near mid-supply
copies on ``ckb``              as on ``ck``     keep both inputs' Miller load equal
five delay inverters           0.42 n, 0.84 p;  two falling outputs through 0.3 um nfets set the
                               two nfets 0.3    pulse width; pfets stay at 0.15 um, where their
                               long             threshold is normal
``open`` gate                  1.68 n, 1.68 and drives seven pass gates and the ``open_bar``
                               3.36 p           inverter; ``ck`` reaches it through one inverter
``open_bar`` inverter          0.84 / 1.68      seven pass gates
pass, hold gates               0.42 / 0.15      minimum; the previous latch drives them
store, feedback inverters      0.42 / 0.84      minimum; the pulse need only outlast them
output inverter                1 / 2            bit 0 drives about 25 fF of bank switches, edge
                                                under 60 ps
wire estimate                  1 fF per clock input, 3 fF per output
=============================  ===============  ==================================================
