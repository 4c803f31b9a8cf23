jitter: bench failures
======================

A 1 ps time step on the whole line
----------------------------------

Seen: a replica line with a tap load on every tap, run at ss_hot with a 1 ps maximum step, simulated
about 21 ns in 9 minutes on the shared machine, so the kicked runs alone would have taken most of
an hour.

Cause: the step bounds every time point, and nine tap loads add about 270 devices that carry no
kick and time nothing.

Fix: the pilot and bias offset runs use a 10 ps step (as the line bench does), the kicked runs
2.5 ps, and only taps 0 and 8 carry a tap load. The kicked runs compare two decks with the same
steps, and the unkicked edge before the first kick differs between them by a few femtoseconds.

Kicks on every other unit
-------------------------

Seen: in a trial at tt (band 0, code 64, two instants a node) the kicks went into the odd or the
even units of a period and each unit's shift was read at the tap after the next unit. A kick on
unit 3 late in its edge moved tap 4 by 0.05 ps and tap 8 by 0.40 ps.

Cause: a kick changes the shape of the edge as well as its time, and the shape takes more than
one unit to settle, so the shift read one unit later was not yet the shift at tap 8.

Fix: each period kicks every third unit, and a unit's shift is read two units later, the last
unit of a group at tap 8 itself. The bench prints the ratio of tap 8 to tap 5 for a kick on unit 3
at its 50 % point.

Linearity check at the edge of the window
-----------------------------------------

Seen: the same trial failed its linearity check, with twice the charge giving -0.56 times the
shift.

Cause: the check kick sat at the last instant of the window, where the sensitivity is near zero
and the shift is mostly second-order residue.

Fix: the check kicks unit 3's ``outp`` at its 50 % point, where the shift is large.

Window of a falling output
--------------------------

Seen: in the same trial the last kick on a falling output (``outn``, one transition width after
its 90 % point) still moved tap 8 by a third as much as the first.

Cause: a falling output drives the pfet switch of the next unit, whose rising output is slower,
so charge on it counts until that output has risen.

Fix: a node's window runs to the 90 % point of the output that it drives, or half a transition
past its own, whichever is later.
