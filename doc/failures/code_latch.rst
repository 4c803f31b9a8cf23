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

Second attempt: a bank change on a running line still moves the next edge
--------------------------------------------------------------------------

Seen: the second latch has no pulse. It is open while its unit's ``outp`` is low, so each bank
changes about 0.2 to 0.35 ns after its unit's falling edge, with ``outp`` low and ``outn`` high
as on an empty main line, and has the rest of the half period to settle. On the running replica at
tt (bench ``code_change``, schematic, the move deck of the run recorded in the code latch page)
every move still made the rising edge after it early, by about 4 ps a unit: 36.1 ps at tap 8
against a bound of 15, with the step of the move 8.4 ps. Moves from 63 to 64 made the tap 0 to
tap 8 delay of that cycle 22 to 24 ps short of its trend, and moves from 64 to 63 32 to 37 ps.
Falling edges moved by at most 10.6 ps at tap 8.

Two exploratory decks made from the bench's own functions (one replica line, one move each way,
tt, schematic, not kept in the repository) separated the causes:

=================================================  ======================  ===================
unit                                               rising edge at tap 8    released plate and
                                                   after a move (ps)       ``outn`` before it
=================================================  ======================  ===================
present unit (equalisers 0.42 um)                  -48 to -46, +49 to +51  not equalised
equalisers and divider matches twice as wide       -33 to -32, +35 to +37  within 10 mV
=================================================  ======================  ===================

Cause: a bit set while its side's output is high must put the full supply across its cells, and
that charge comes through the unit's starved pull-up. Setting bit 6 (four cells) on ``outn``
pulled it down by about 0.2 V, and the starved pull-up, in triode near the rail, brought it back
with a time constant of about 150 ps, so ``outn`` was still about 30 mV low when its next falling
edge began (1.790 V against 1.819 V at the same point of an earlier cycle, unit 3, in the deck
with the wider equalisers). The edge then crossed early. Released cells cost little charge, and a stronger equaliser settles them in time,
but a set bit's charge has no other path than the output. Whatever the latch's timing, one of the
two outputs is high when the code changes, and half a period is too short for its recovery.

The stronger equalisers also cost span: with 0.84 um equalisers and 1.8 um divider matches the
unit delay at code 0 rose from 185.9 to 197.3 ps and the span D(127)/D(0) fell from 1.746 to
1.660 (``bench/blocks/unit_current.py``, tt, schematic, 0.5 mA, codes 0, 2^k and 127). The weight of
each bit, D(2^k) - D(0) a unit, stayed about binary:

===============================  =====  =====  =====  =====  ======  ======  ======
unit delay step (ps)             bit 0  bit 1  bit 2  bit 3  bit 4   bit 5   bit 6
===============================  =====  =====  =====  =====  ======  ======  ======
equalisers 0.42, matches 0.9     1.0    2.1    4.2    8.7    16.5    33.4    68.2
equalisers 0.84, matches 1.8     0.9    2.0    4.1    8.3    15.5    31.4    64.1
===============================  =====  =====  =====  =====  ======  ======  ======

The wider devices were taken back out, since they did not mend the edge move and cost the span
that its own row already misses. The delay unit was left as it was then.

Fix, tried in an exploratory deck only: each side's bank changes while its own output is low,
where a released or a set cell moves no charge. The delay unit's ``outn`` bank and its four bit
inverters took bits of their own (``nb0`` to ``nb6``), and each latch got a second stage, a
transmission gate open while ``outp`` is high with a store inverter and an output inverter
(n 0.84, p 1.68), which passes the latch's code to them. On one replica line at tt (schematic,
one move from 63 to 64 and one back, no bit skew, the bench's line, sources and bias otherwise)
no tap edge moved by more than 5.2 ps from one period after the edge before it (tap 8, rising),
against 51 ps for the one-stage latch on the same unit (first exploratory deck above). The edge
between the two changes sees half the step. The split unit and the second stage were not made in
the cells, since the delay unit's ports change with them (seven more bits in every line), and
each latch grows to 88 devices.

Second attempt: the main line's first edge is faster than the running replica
------------------------------------------------------------------------------

Seen: with equal latches on both lines, the main line's first edge at band 0, code 32 took
1573.7 ps from tap 0 to tap 8 against a mean of 1596.1 ps for the running replica from 14 to
26 ns (bench ``code_change``, match deck, tt, schematic), 22.3 ps apart against 2. The replica's
own delay was 1599.8 ps at 5 ns and rose by 0.33 ps a cycle to 1602.4 ps at 21 ns, and in the
cycle in which the main line's edge ran (tap 0 at 23 ns) it fell to 1567.6 ps.

Cause: both lines share the filtered ``vbn`` and ``vbp``. The main line's edge kicks them through
the starving devices' gate capacitance as it travels, and both lines' edges in that cycle run
about 35 ps faster. The main line's edge is always such an edge, the replica's mean is not. The
slow rise of the replica's delay is the filter recovering from the replica's start at 0 ns, with
its time constant of about 1 us. Neither comes from the latches.

Fix, tried in an exploratory deck only: ``vbn`` and ``vbp`` need decoupling of their own. The
bench's match deck with about 20 pF of ``cap_mim_m3_1`` (eleven 30 by 30 um cells) from ``vbn``
to ground and from ``vbp`` to the supply, and nothing else changed, gave 1.19 ps at tt
(main 1663.16 ps, replica 1661.97 ps). The replica's delay then stayed within 0.02 ps from 7 to
21 ns, and the main line's edge still made the replica's edge of its cycle 7.3 ps faster, which
is most of what is left in the mean. The decoupling belongs to the bias generator and was not
added to its cell here.
