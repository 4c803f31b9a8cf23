Code latch failures
===================

Synchroniser clocked from tap 0 would have loaded tap 0
-------------------------------------------------------

Seen: the first netlist clocked the replica's two synchroniser flops from tap 0's buffer output.
Each flop's clock input adds about 8 fF to a tap that carries about 20 fF, so tap 0 of every line
would have been later than the reference tap, which is matched to the main line's tap 0 without
flops, and the static phase error would have moved by the same amount.

Cause: the flops sat on a timed tap.

Fix: the flops have their own ``tap_buf`` on the input stage's outputs, in every line, and each
reference path carries the same extra buffer, so every input stage and every tap sees the same
load. Found in review of the netlist before any run.

Bench decks held every node
---------------------------

Seen: the first deck of the code bench (main and replica lines, 36 ns) was killed by the system
after about five minutes, with no ngspice error.

Cause: without a ``save`` line ngspice keeps every node of both lines at every time point, and the
machine ran out of memory.

Fix: each deck saves only the taps and ``load`` it measures.

The latch pulse was ended from the other unit output
----------------------------------------------------

Seen: in the first transistor runs no unit latch of the replica ever opened. The latches kept the
codes of the operating point, the replica at code 32 ran 2.71 ns against 2.11 ns for the main line,
and every handshake threw the edges of units 3 and 4 up to 160 ps early for one cycle.

Cause: the pulse was the nor of the inverted ``ck`` and a copy of the inverted ``ckb`` four
inverters later. A unit's ``outn`` falls up to 150 ps before its ``outp`` rises, so the end of the
pulse came almost with its start, and the pulse stayed below 0.05 V. In units 3 and 4 it opened
the pass gates a little and disturbed the stored bits while the code at their inputs changed.

Fix: the pulse is timed from ``ck`` alone (two inverters to its start, three more to its end), and
the ``ckb`` input drives a copy of the first stage, so both unit outputs keep the same load. Each
bit got its own feedback inverter, so the pulse need only outlast the pass gate and one inverter.

A code step moved the falling edge after it by about 50 ps a unit
------------------------------------------------------------------

Seen: on the running replica at tt (bench ``code``, schematic) every move from 63 to 64 delayed
the next falling edge by about 50 ps in each unit, 393 ps at tap 8, and the rising edge after it
by up to 37 ps. The moves from 64 to 63 moved no edge by more than a few ps. The code itself
arrived whole: code 64 ran 7 ps slower than 63 once the move had passed.

Cause, not yet confirmed by a run: the latch changes the bank about 400 ps after its unit's
``outp`` has crossed, while ``outp`` is high. Bits 0 to 5 are released there with their plates
at ground, and the equaliser pfets of the bank (0.42 um, "about 5 ns" in the delay unit's page)
cannot bring the plates up to ``outp`` in the 600 ps before the unit's next falling edge, so the
released cells act as still switched in on that edge, together with the new bit 6.

Fix, not made: change the bank earlier after the edge, and give the delay unit equalisers that
settle within a third of the time between edges (the delay unit is being redesigned, and this
figure is its requirement). Until then ``code_change`` is unmet.
