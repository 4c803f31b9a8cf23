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
4 ps, and only taps 0 and 8 carry a tap load. The two kicked runs are the same deck but for the
kicks' sign, and the bench prints how far their last unkicked edge differs.

Kick shifts read at the wrong tap
---------------------------------

Seen: in a trial at tt (band 0, code 64, two instants a node) the kicks went into the odd or the
even units of a period and each unit's shift was read at the tap after the next unit. The first
ss_hot run then read every third unit two units later and gave 0.50 ps (own 0.29, common
0.41 ps), but its check kick on unit 3 moved tap 8 1.43 times as far as tap 5. In that run a
2 fC kick on unit 1's ``outp`` moved taps 1, 2 and 3 by -4.08, -5.60 and -4.10 ps.

Cause: the line is two single-ended chains that cross at every unit (``outp`` follows ``inn`` of
the unit before), and a tap buffer weighs its ``inp`` and ``inn`` unequally. A kick moves one
chain only, so a tap reads it through ``inp`` at odd taps and through ``inn`` at even taps, or
the reverse, while the shift along the chain stays the same.

Fix: a shift is read at an even tap, where each chain drives the same input of the tap buffer as at
tap 8: the first even tap at least two units after the kicked unit, or tap 8. Each period kicks
two units four apart (1 and 5, 2 and 6, 3 and 7, 4 and 8), and the check compares tap 8 with
tap 6 for a kick on unit 3.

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

Window start and kick size
--------------------------

Seen: in the first ss_hot run the sensitivity at the first instant of a window was up to 0.83 of
the node's largest, and a 2 fC kick moved tap 8 by up to 16.6 ps, with twice the charge giving
2.6 % more than twice the shift.

Cause: before a node moves, the device that holds it at its rail takes some 100 ps to remove a
kick's charge, so a kick well before the transition still counts. At about 2.5 ps/fC, 2 fC is
not a small kick.

Fix: the window starts one and a half transitions before the node's 10 % point, at six instants,
and the kick is 1 fC.

Stand-in of the other parity
----------------------------

Seen: the first run with 50 kicks kicked units 1 and 5 and units 4 and 8, and let units 2 and 3
take unit 4's tables and units 6 and 7 unit 5's. At ss_hot (band 0, code 69) it stopped on its
own check, with unit 3 1.258 times as sensitive as unit 4 at the same instant of its window.

Cause: the two chains cross at every unit, so a kick on an odd unit reaches tap 8 through the
other input of tap buffer 8 than a kick on an even unit. The same run gave -0.88 and -1.01 ps/fC
at the peaks of the rising outputs of units 1 and 5 against -0.77 and -0.84 ps/fC for units 4 and
8, and unit 3's check kick read -0.97 ps/fC.

Fix: a unit takes a kicked unit of its own parity (units 2 and 6 take unit 4, units 3 and 7 take
unit 5). The check then read unit 3 at 0.962 times unit 5.

The other half counted twice through the finishing devices
----------------------------------------------------------

Seen: with the finishing devices in the unit, bench ``jitter`` in the clean-clone CI run of
f789b61 gave 4.392 ps at ss_hot against 0.723 ps before, own 4.354 ps, with every kicked unit
near 1.6 ps. In the pinned ``.noise`` deck of ``outp`` the starving nfet of the ``outn`` half gave
3.65e-21 A2/Hz at one instant, a hundred times any device of the ``outp`` half, which before gave
nothing into ``outp``.

Cause: both outputs were pinned through 1e9 H, open at every analysed frequency. The finishing
devices of the ``outp`` half take ``outn`` at their gates, so the ``outn`` half's noise reached
``outp`` through them, with the static impedance of a floating ``outn``. Its effect on the edge
is already in the ``outn`` tables, which the kicks measure in the running line.

Fix: the deck of each output holds the other output with its source directly. On the unit before
the finishing devices the bench gives 0.723 ps either way, with every share the same (``signoff
sim signoff/rubato.toml jitter --corner ss_hot``, schematic). With the finishing devices it gives
0.703 ps. The finishing devices are now a class of their own among the shares.

