Clocking cell failures
======================

tap_buf followed the falling input
----------------------------------

Seen: the first cut of ``tap_buf`` used 0.3 um pfets in its input inverters. At tt
the delay from the input crossing was 274 ps rising and 241 ps falling, and the
latch nodes did not move until ``inn`` had fallen to about 0.4 V.

Cause: in these models a pfet_01v8 of 0.3 um or longer conducts only 3 uA per 2 um
at 1.0 V of gate drive, against 37 uA at 0.15 um, so its threshold is close to 1 V.
The inverters tripped far below mid-supply and the edge waited for the falling
input.

Fix: the input pfets are 0.15 um long and twice the nfet width, which puts the trip
point near mid-supply. The delay fell to 210 ps with rise and fall within 3 ps.

in_stage rise and fall delays differed by 38 ps
-----------------------------------------------

Seen: the first cut gave 168 ps rising and 206 ps falling from ``in`` to ``outp``
at tt.

Cause: the nand that gates the clock had 1.5 um pfets, so ``g`` rose 30 ps slower
than it fell through the series nfets.

Fix: 3 um pfets and 2 um nfets in the nand, with the pass gate and the ``gn``
inverter scaled to match. The difference is now 2 ps at tt and 12 ps at ss_hot.

in_stage enable fell slowly through the pass gate
-------------------------------------------------

Seen: at ss_hot, when ``launch`` had fallen while ``in`` was high, the latch node
``m`` took 400 ps to fall after ``in`` went low and kicked the flop-sized
``launch`` driver up to 0.3 V.

Cause: ``m`` carried both nand gates (5 um of gate) and was discharged through a
minimum pass gate and the driver of ``launch``.

Fix: the nand gates hang on a separate enable inverter driven from ``mb``, so
``m`` carries one minimum inverter and the keeper only.

in_stage first edge looked slower than the steady edges
-------------------------------------------------------

Seen: the first edge after an empty line came 3 to 4 ps later than the edges of
a running line in ``bench/blocks/in_stage.py`` at tt.

Cause: the stand-in for the ``delay_unit`` input drove 115 fF through 0.5 um
pfets, which did not settle within a half period. Its Miller load therefore
differed between an idle line and a running one. The same effect appeared earlier
with a starved stand-in whose 2 um long starving pfet barely conducted.

Fix: the stand-in output node is 40 fF, so it settles within a half period as a
working unit does. The first edge and the steady edges now agree within 0.2 ps.
The real ``delay_unit`` must be checked for the same effect once it exists, and
the dummy unit on the reference path, whose bias is off, loads its ``in_stage``
differently from the working first unit of the main line.

div8 seemed to move in reset
----------------------------

Seen: at 300 to 500 MHz the output rose before ``rst_n`` was taken as released.

Cause: the testbench released ``rst_n`` while the clock was high. The first
stage then toggles at once and the ripple carries through all three stages, which
is correct behaviour, but the check window still counted it as reset.

Fix: the testbench releases ``rst_n`` in a low phase of the clock. Release in a
high phase is harmless and only starts the count half a cycle earlier.

tap_buf testbench drivers were too slow
---------------------------------------

Seen: bench-side current-starved drivers with a 34 by 1 um starving pfet gave
550 to 850 ps input edges into 100 fF, far slower than the 150 to 300 ps edges of
a unit.

Cause: the same high pfet threshold at long channel lengths.

Fix: the drivers are plain inverters with 0.3 um devices, scaled to give about
270 ps edges at tt.

in_stage with one edge: the series pfet slowed the falling output
-----------------------------------------------------------------

Seen: ``bench/blocks/in_stage.py`` at tt, ``once`` low, after the ``fired`` pfet went in series with
the 3 um ``in`` pfet: ``in`` falling to ``outp`` took 205.7 ps against 177.2 ps rising (3.2 ps
apart before), which would move every tap's duty by about 1.4 % at 500 MHz.

Cause: ``g`` rises through two pfets in series where one 3 um pfet was before.

Fix: the ``in`` pfet is 4 um and the ``fired`` pfet 8 um. Rising and falling now differ by
0.04 ps at tt (185.8 ps each), 9.7 ps at ss_hot and 1.7 ps at ff_cold (``bench/blocks/in_stage.py``,
schematic). Wider pairs (5 and 8 um, 6 and 6 um, 6 and 9 um) made the rising edge slower than
the falling one by 12 to 26 ps at tt. The input capacitance of ``in`` rose from 9.0 to 10.1 fF.

in_stage testbench judged the release of the held edge too early
----------------------------------------------------------------

Seen: ``bench/blocks/in_stage.py`` at ss_hot failed "edge passed while launch was low" for the stage
with ``once`` high: ``outp`` was still at 0.8 V 0.6 ns after ``launch`` fell.

Cause: the bench looked for an empty output from a fixed time. At ss_hot the ``launch`` driver,
the enable latch and the ``en`` buffer take 474 ps from ``launch`` falling to ``outp`` falling, so
the held edge was still ending.

Fix: the bench prints that release delay and looks for an empty output from 0.3 ns after the
release. Nothing in the cell changed: the next ``launch`` comes a logic cycle (eight periods)
later.

in_stage fired latch came up set with once low
----------------------------------------------

Seen: bench ``detect`` at tt and ff_cold stopped with "no E1 at the reference tap of detector 5":
the reference paths' taps never rose.

Cause: the first ``fired`` latch was ``fired_n = not(en and (gn and once or fired))``. Its hold
branch did not include ``once``, so with ``launch`` tied high from the start (the reference paths,
the replica, the lanes) the operating point could settle with ``fired`` high, and ``g`` then stayed
low for good. The ``in_stage`` bench had not shown it because its stages under test start with
``launch`` low; its eight load stages had been stuck the same way, which made ``ck`` look lighter.

Fix: ``fired_n = not(en and once and (gn or fired))``, with a pfet on ``once`` that holds
``fired_n`` high, so a stage with ``once`` low cannot hold ``fired``. Benches that tie ``launch``
high with ``once`` high (the loop bench's first-edge line run) raise ``once`` 10 ps into the run,
so the stage starts with nothing passed, as after a ``launch`` that rises from low in the core.
The behavioural stand-in had the same hold term and now takes ``once`` into it too. The
``in_stage`` bench now counts the edges of a load stage with ``launch`` tied high and ``once`` low;
it missed 7 of 7 with the first latch (run on a copy at tt) and none with the present one at tt
and ss_hot.

div8 made every reference period alternate
------------------------------------------

Seen: in the loop bench's 20-cycle transistor run at tt, with an exact source, every tap's period
alternated from cycle to cycle (``ph0``: 2000.53 and 1999.45 ps). A run of the replica line with
``ref_buf``, ``div8`` and the bias alone (tt, schematic, 20 ns, outside the bench) gave the same on
``ck`` itself: 0.50 ps of alternation on ``ck``, 0.56 ps on ``ph0`` and 0.54 ps on ``ph8``.

Cause: the first toggle stage of ``div8`` hung four clock devices (6 um of gate) on ``ck``. Their
gate capacitance depends on the stage's state, which changes on every cycle, so the load on
``ck`` alternated and ``ref_buf`` delayed every other edge.

Fix: two inverters (0.84/0.42 um, then 2/1 um) between ``ck`` and the first stage. ``ck`` sees the
same small inverter on every edge, and the state-dependent load sits behind both inverters.
With the divider alone on ``ref_buf`` (``bench/blocks/div8.py``, tt, 500 MHz, schematic) the alternation
of ``ck`` fell from 0.47 ps to under 0.001 ps, and in the loop bench's transistor run at tt the
periods of ``ph0`` over the last 16 cycles are 1999.999 to 2000.000 ps
(``period_alternation_ps = 0.000``). The inverters add about 90 ps to the divider's first edge
and 23 uW at 500 MHz.
