detector: design failures
=========================

Slow flop let launch miss E0
----------------------------

Seen: in the first ``detect`` runs at tt, ``launch`` rose 335 ps after the falling
edge of ``ck``. At 1061 MHz it came 138 ps before the rising edge that should
have been E0, so the main input stage passed a runt that died in the line. At
1212 MHz it came after that edge, the main line took the next edge, and ``arm``
(one period after ``launch``) let the reference gates pass the same edge. The
reference gate then fired 0.76 periods before E1, which is the aliasing case of
the design review: a tap delay under one period would have read late.

Cause: the first ``dff`` had minimum clock inverters, an input inverter and two
output inverters, so clock to q took five gate delays, and its 1.5/3 um output
stage drove about 60 fF of ``launch`` (the main input stage, four gate enables,
the ``arm`` flop and wire) with a 100 ps edge. Clock to q was 323 ps at tt and
417 ps at ss_hot.

Fix: ``clk`` itself drives half of the pass gates and one local inverter the
rest, the master takes ``d`` directly, and ``q`` comes from the slave node
through one 3/6 um inverter. Clock to q fell to 145 ps at tt and 182 ps at
ss_hot on the same load (rising ``q``). The margin left for the input stage is
printed by ``detect`` for every round.

Offset bench over time and memory
---------------------------------

Seen: the first DR3 deck put twenty detectors in one transient. It ran for over
20 minutes at tt without finishing and held 4 GB.

Cause: every node was saved, and every offset brought its own edges, so the time
step stayed short for the whole circuit. Six copies took 208 s where two took
48 s.

Fix: only the measured nodes are saved, and each deck holds one pair of offsets
of equal size. A corner takes about 8 minutes.

Gates and flops set at the operating point
------------------------------------------

Seen: the first DR3 deck measured both gate outputs rising within 3 ns of the
start, long before E1, and a ``detect`` round showed an edge at tap 8 before E0
had left tap 0.

Cause: the operating point may leave a gate's fire latch or the ``launch`` flop
set. A set ``launch`` lets a pulse into the line that is still travelling when
the real ``launch`` rises, and it reached tap 8 40 ps after the feedback gate
had armed.

Fix: the benches clear the masters of the ``launch`` and ``arm`` flops with
``.ic``, so the line starts empty and every gate and pd starts reset. Edge
measures start half a period before E1.

Reset check taken too early
---------------------------

Seen: a ``detect`` run at tt counted 12 decisions wrong, each with the right sign
and held, but not reset at the end of the round. After a first fix, a run at
ss_hot counted the four decisions of one round wrong in the same way.

Cause: the check came three periods after ``launch_req`` fell, then two periods
and 1.5 ns after. When ``launch_req`` falls just after a sampling edge,
``launch`` falls one period later than planned, and at ss_hot a gate takes
0.65 ns to clear after its enable falls and the pd 0.5 ns to reset after both
inputs are low, through its series 0.3 um pfets.

Fix: the round runs two periods plus 2.5 ns past the fall of ``launch_req``, and
the check is taken 0.2 ns before the end.

Core deck spent minutes in netlist expansion
--------------------------------------------

Seen: a deck of the whole core spent 250 s expanding subcircuits and 50 s parsing
before its transient started.

Cause: without ``ng_nomodcheck`` ngspice checks the model of every kit fet
instance.

Fix: every run folder of these benches gets a ``.spiceinit`` with
``set ngbehavior=hsa`` and ``set ng_nomodcheck``. The same deck parses in 14 s.

Time step stalled at the first clock edge
-----------------------------------------

Seen: a ``detect`` round at 823 MHz stopped at 1.822 ns with "timestep too small".

Cause: the ``rst_n`` source released at 1.5 periods, written with six digits,
and the clock source started its falling edge at 1.5 periods, computed exactly.
The two corners were 0.3 ps apart.

Fix: ``rst_n`` is released at 1.3 periods, away from every clock corner, and
source times are written with nine digits.
