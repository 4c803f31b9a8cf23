Closure: design failures
========================

Behavioural cells too slow to simulate
--------------------------------------

Seen: the first behavioural cells took 100 s for 40 ns of one line with its loads, about
11 ms for each time point, so a cold start of the core would have run for days.

Cause: every B-source was written against ``v(x, vss)`` and ``v(vdd, vss)`` with products of
several ``tanh`` terms. ngspice builds a derivative tree for each node that an expression
reads, so the cost grows with the number of nodes and factors in one expression. A source
with three nodes cost 1.7 us an iteration against 0.4 us for the same function of one node.

Fix: every expression reads ground-referenced nodes and the ``vdd`` parameter, each input
is sensed once into its own node, state currents are plain products of those nodes, the bank
code is summed by linear G-sources, and outputs that need no squaring are E-sources of the
state. The core now costs about 0.35 ms an iteration, and most of that is the 20 units and
32 input stages.

Unit delay short and unequal for rise and fall
----------------------------------------------

Seen: the behavioural line ran 4.5 % fast, and rising and falling edges differed by up to
160 ps over eight units.

Cause: the switch from the slow ramp to the fast finish was centred too close to mid-scale,
so the ramp already ran faster before it crossed 0.5. The drive ``tanh((d - u)/w)`` also
moved the ramp quickly toward a half-switched input decision, which started each edge early.

Fix: the drive is linear in the input decision and clamped only at the rail it moves toward,
and the fast finish starts at 0.45 or 0.55 with a 10 mV-wide switch. A line now matches
``8 * d0 * (1 + 0.8 * code / 127)`` within 0.3 %, rise and fall within 3 ps.

Delay scatter with long time steps
----------------------------------

Seen: with a largest step of 8 to 20 ps the eight-unit delay scattered by 3 to 40 ps from edge
to edge, although the behavioural line has no noise.

Cause: a step that straddles an input edge integrates the ramp current with the trapezoidal
average of its end points, which moves the start of the ramp by up to half a step. The local
truncation error test does not catch it with the default ``trtol``.

Fix: the largest step is 5 ps (``--step``). The line then repeats to 0.01 ps, and larger steps
were not faster because they need more Newton iterations per point.

Slow unit output edges delayed the next unit
--------------------------------------------

Seen: once the unit outputs became the ramp itself, without a squaring ``tanh``, the line ran
3.7 % slow.

Cause: the input decision was 100 mV wide, which on the ramp's slow edge lasts about 40 ps.
While it was half switched the clamp term that holds the ramp at its rail worked against the
drive and held the ramp back.

Fix: the unit senses its differential input over 10 mV, so the decision switches within a
picosecond of the crossing.

Cold start at 420 MHz stopped in the band search
------------------------------------------------

Seen: the first cold start at 420 MHz ended at 1200 cycles in the second band's settling time,
after a bias wait of 96 logic cycles instead of 24.

Cause: ``BIAS_WAIT`` in ``rtl/rubato_logic.sv`` had gone from 24 to 96 logic cycles between the
500 MHz run and this one, and the stop time had been set from the shorter wait.

Fix: the default stop of a cold start is computed from ``BIAS_WAIT`` as read from the RTL, and
each result names the ``BIAS_WAIT`` it ran with.

Numerical scatter with a loose tolerance
----------------------------------------

Seen: with ``--reltol 1e-2`` the static error of the 580 MHz cold start scattered over 7.3 ps
from cycle to cycle, and the tracking result moved between codes 44 and 45 although the line
puts code 44 about 6 ps early.

Cause: the looser Newton tolerance lets each edge's crossing move by a few picoseconds in the
full deck, although a single line with the same tolerance repeated exactly.

Fix: none needed for the result (lock held, replica still), but precision runs keep the default
``reltol`` of 1e-3, which gave 0.3 ps of spread at 500 MHz.

Swap runs lost without output
-----------------------------

Seen: the chain of swap runs stopped during the ``ref_buf`` run, with an empty output file and
no ngspice log, and the ``div8`` and ``dff`` runs never started.

Cause: not found. The chain script and its ngspice process were gone while other simulations
were using about 3 GB each on the machine.

Fix: the ``ref_buf`` and ``div8`` runs were started again on their own. The ``dff`` run was dropped
for lack of time.
