Model bench: failures
=====================

An .options line that did not set the temperature
-------------------------------------------------

Seen: a deck that included the corner's model header (``.temp 125``) and then ``.options temp=-40``
ran at 125 C, as the log's "Doing analysis at TEMP" line and the drain current of a test nfet showed.

Cause: ngspice keeps the ``.temp`` card over a later ``.options temp``. A second ``.temp`` card does
replace the first, and gives the same current as a header written for -40 C.

Fix: each first-edge deck puts its own ``.temp`` after the header, and the bench reads every
"Doing analysis at TEMP" line of the log and fails unless each names the table's temperature.

First-edge deck too slow for three tables a corner
--------------------------------------------------

Seen: the core's detection block (main line, four reference paths, detectors and flops) with the
bias generator took 122 s of subcircuit expansion and about 6 s of transient analysis a simulated
nanosecond at the slow corner. Nineteen points at three temperatures, run to a fixed stop time,
would have taken over an hour a corner.

Cause: expansion time grows with every kit device instance, and the reference paths, which do not
load the main line, switched on every reference edge.

Fix: the deck keeps the main line with exactly the core's loads on its taps, the launch and arm
flops and the bias generator, and leaves out the reference paths. One deck holds all points of one
temperature (``alter`` between runs, so the expansion is paid once), and each run stops as soon as
tap 8 has risen (``stop when``).

The replica code read on the lock edge
--------------------------------------

Seen: the first replica-still run placed its code boundary at 785 MHz instead of near 500 MHz.

Cause: the machine raises lock on one edge and the replica takes the lock result a cycle later, so
the replica code read on the lock edge was still the reset value 0.

Fix: every scenario reads the band and replica code eight logic cycles after lock.

A fit linear in the bank's load
-------------------------------

Seen: the first fit took each band's delay as linear in the sum of the single bits' steps, scaled
to the band's codes 0 and 127. On the first-edge decks of this bench at tt (run with the bench's
own measuring functions before the bench was complete), it missed band 3 code 64 by 9.2 ps at
-40 C and 9.5 ps at 25 C at tap 8, over the 5 ps bound. In band 1 the single bits' steps summed to
1452 ps at 25 C against 1470 ps for code 127.

Cause: the delay grows slightly faster than the load, so the single bits' steps add up short of
the whole bank's, and a linear share puts the middle codes too slow.

Fix: the fit takes the delay as X + βX² of the bank load, with the bits' weights and β from band
1's single bits and code 127. The same runs then missed by at most 2.2 ps (-40 C) and 2.3 ps
(25 C), both at band 1 code 63.

An idle line that started full at 125 C
---------------------------------------

Seen: at tt and 125 C the first-edge deck stopped at its first time point and every measure of
the run failed, while the same deck at -40 and 25 C ran.

Cause: the operating point of an idle main line is not unique. At 125 C it settled with the input
stage's fired latch set and every tap high, so tap 8 was above half the supply from the start.

Fix: the deck sets ``.ic`` values of an emptied line (launch and arm low, the input stage not
fired, every unit's outputs low and high), which the operating point then holds.

The fit over its bound at ss_hot
--------------------------------

Seen: at ss_hot the fit put band 1 code 63 too fast by 5.9 ps at 125 C and 5.3 ps at 25 C
(tap 8, previous delay unit), over the bench's 5 ps bound, so the bench stopped there with an
error after measuring. On this revision the same fit missed by 5.45 ps at 125 C (``signoff sim
signoff/rubato.toml model --corner ss_hot``, schematic), and at tt by up to 3.60 ps. Every
check code came out too fast, at every corner and temperature, most of all in the middle of the
bank.

Cause: the fit took the delay as X + βX² of the bank load. The delay does grow faster than the
load, but by less than a square, so the curve through the single bits and code 127 sagged in the
middle.

Fix: the fit takes X + βX\ :sup:`1.5`. On the decks of the same two runs every check code but
one then lies within 0.7 ps. The one left is band 3 code 64, which the fit misses by 3.26, 3.85
and 4.55 ps at -40, 25 and 125 C at ss_hot (1.96, 2.49 and 3.60 ps at tt), whatever the curve,
because code 64 is bit 6 alone and its share of band 3's span differs from its share of band 1's.
The bound stays at 5 ps. A bit 6 step measured in every band is the next step if the bound is
missed.

Input stage fired at the operating point
----------------------------------------

Seen: with the delay unit of 0.15 um switches, the first-edge deck at tt and 125 C came up with
the main line full (every unit's ``p`` output high) although its initial conditions empty it, and
every measure of the first run failed (``signoff sim signoff/rubato.toml model --corner tt``).

Cause: the reference started high, so the input stage's enable latch was opaque at the operating
point. Its keeper and the fired latch are bistable there, and the solution settled with the stage
fired.

Fix: the reference starts low. The enable latch is then transparent at the operating point and
takes ``launch`` low, which clears the fired latch and empties the line. The same deck then started
empty and gave tap 8 at 1.27 ns after tap 0 at band 0, code 0 (one run of that deck outside the
bench, tt, 125 C).

Operating points that fell back to a transient solution
-------------------------------------------------------

Seen: at tt on this revision the -40 C deck stopped at the first time point of every run, with
tap 8 already above half the supply, and every measure failed. The 25 C deck fired its first
run on the second rising reference edge (tap 0 at 2759 ps) and the other 18 on the first (tap 0
at 759 ps). Every deck's log showed "singular matrix" at ``xmain.xu1.base_p``, then failed gmin
and source stepping, then a transient operating point (``signoff sim bench/long.toml model
--corner tt``, before this fix).

Cause: the node between each unit's two series base cells has only capacitors on it, so the
operating point had no solution and ngspice fell back to a transient one, whose state follows
the last run's solution. The launch flop's master was not set either, so a run could start
launched or not.

Fix: every run starts in the launched state (the launch flop and the input stage's enable latch
holding ``launch`` high, the stage not fired, the line empty), with ``.ic`` values of that state
and of the emptied line's charge on the base nodes, and fires on the first rising reference
edge. The operating point then converges in every run (with gmin stepping at -40 C at tt and
ff_cold), and the
bench fails unless tap 0 rose within 10 ps of the same instant in every run of a deck. On three
points at tt and 25 C, this start moved tap 8 by +0.25 ps against a start one reference cycle
before firing, and a launch half a period before the firing edge against one 0.5 ns before it
moved tap 8 by under 0.01 ps.

A corner over its fifteen minutes
---------------------------------

Seen: the bench ran outside CI, because one temperature's deck took about 12 minutes on a
loaded machine. On this revision, before the fixes below, the tt decks took 7.5, 10 and over 13
minutes at 25, 125 and -40 C on a machine shared with other runs, and the -40 C deck failed.

Cause: the runs were long and the solver slow. A run that started launched fired at 0.76 ns, one
that did not at 2.76 ns, and tap 8 follows 1.3 to 3.5 ns later. Each transient cost about 5.5 s
of wall time per simulated nanosecond with the Sparse solver. The failing operating point at
-40 C added a transient solution to every run.

Fix: KLU (the same delays to the printed digits on three points at tt and 25 C, and 57 s against
90 s for the deck), every run fired on the first reference edge 0.1 ns in (tap 0 at 0.56 ns),
and an operating point that converges. A largest step of 20 ps would have saved another 30 %,
but it moved tap 8 by up to 1.1 ps on the same points, so it stays at 10 ps. A whole corner then
took 6.9 minutes at tt, 6.3 minutes at ss_hot and 10.2 minutes at ff_cold (``signoff sim
signoff/rubato.toml model`` in a copy of the project that held the bench, load average 9 to 17
on eight cores). At tt and ff_cold the -40 C deck is the slowest (509 s against 270 s at
ff_cold), because its operating point needs gmin stepping in every run there. Skipping the direct Newton attempt
there (``noopiter``) gave the same delays in 12 % less time on two points, and is not applied.

Runs of the -40 C deck that fired a reference edge late
-------------------------------------------------------

Seen: on the revision that gave the bias generator's filter capacitors of their own and added the
dummy unit after unit 8, runs of the -40 C deck at tt and ff_cold fired on the second rising
reference edge instead of the first (tap 0 at 2559.2 against 558.4 ps in the first run at tt,
``signoff sim bench/long.toml model --corner tt``), and the bench's start check stopped it. A run
of the first point made and dropped before the measured ones still left 7 of 19 runs at tt late
(tap 0 at 2542 against 542 ps), and ``.ic`` values on the input stage's other latch nodes stopped
the first run at 125 C from firing.

Cause: the ``.ic`` values of the base nodes between each unit's two series base cells covered
units 1 to 8, and the dummy unit came in with the filter capacitors. The dummy unit's base nodes
had no DC path, so every run's operating point stopped on a singular matrix at
``xmain.xu9.base_n``, failed gmin and source stepping and fell back to ngspice's transient
operating point. That solution did not hold the launched state of the ``.ic`` values in every
run, and the launch flop came up empty in some. The filter capacitors were not the cause.

Fix: the delay unit's half cell of base load is now one cell to ground (delay unit failure
notes), so no node of the deck floats, and the deck sets no ``.ic`` on base nodes. The bench's
first-edge deck, run alone at -40 C (schematic), then fired all 19 runs on the first edge at tt
(tap 0 at 541.96 to 542.68 ps) and at ff_cold (472.19 to 473.94 ps). Every operating point there
was solved by dynamic gmin stepping after the direct Newton iteration, with no transient
operating point in the log.

A second operating point of the bias generator at ff_cold
---------------------------------------------------------

Seen: with every node on a DC path, the first run of the bench at ff_cold (``signoff sim
signoff/rubato.toml model --corner ff_cold``, schematic) missed all four of its rows
(replica_changes 1, ramp_lol_flags 2, ramp_error_ps 933.60, range_errors 6). Its tables were out
of band order: at 25 C tap 8 at code 0 came at 1346.3, 1539.1, 1063.4 and 1459.4 ps in bands 0 to
3, and band 2 at 125 C and band 3 at -40 C were as fast. At tt and ss_hot the bands were in
order.

Cause: ngspice's direct Newton iteration converged on a second solution of the bias generator.
A deck of the bias generator alone at ff_cold gave vbn at 7.87 V with ``set_n`` at -2.85 V in
band 2 at 25 C, vbp at -3.73 V in band 3 at 25 C and vbn at 8.65 V in band 2 at 125 C. The filter
capacitors (0.5 us through the filter resistors) held that bias through each run. Before the
base node was mended, every operating point came from the transient fallback, which ramps the
supplies and so reached the physical solution.

Fix, first attempt: the deck gave Newton a starting guess (``.nodeset``) of half the supply on
vbn and ``set_n`` and a third of the supply on vbp and ``set_p``, which it drops once the
solution has converged. The bias generator alone then solved at the physical point in all 36
cases of three corners, three temperatures and four bands (vbn 0.86 to 1.07 V, vbp 0.28 to
0.81 V). The bench now reads vbn and vbp 10 ps into every run and fails unless both lie between
the rails. In the bench at ff_cold (same command, 650 s) the 25 and 125 C decks then came out
right, but the -40 C deck, whose direct iteration fails and goes on to gmin stepping, still
started the three band 3 runs with vbn at 7.922 V, and the new check stopped the bench.

Fix: the deck also sets ``gminsteps=0``, so a failed direct iteration goes on to source
stepping, which ramps the supplies as the transient fallback did. On the -40 C deck at ff_cold
with band 3 and band 2 at code 0 (the bench's deck run alone, schematic) both operating points
came from source stepping, vbn started at 0.860 and 0.878 V, and tap 8 followed tap 0 by 2101.6
and 1833.2 ps (1181.4 ps in band 3 before), in 49 s against 98 s with gmin stepping. The
bench at ff_cold (same command, 827 s) then started every run with vbn and vbp between the
rails, its -40 C operating points all came from source stepping, its bands came out in order at
every temperature, and it met ramp_lol (0 flags), ramp_error (21.42 ps) and range (0 of 202).

With the present bias generator, whose filter resistors on res_high_po removed the second
solution, the guess and ``gminsteps=0`` were taken out and the bench was run once at ff_cold
(``signoff sim signoff/rubato.toml model --corner ff_cold``, schematic, 324 s). Every -40 C
operating point came from dynamic gmin stepping after the direct iteration, vbn and vbp started
between 0.55 and 0.97 V in every run at every temperature, and tap 8 at code 0 came at
1413.9, 1621.5, 1833.4 and 2101.6 ps in bands 0 to 3 at -40 C, in order and equal to the
source-stepping run above in band 3. The deck therefore sets neither, and the bench keeps its
check of vbn and vbp.

A replica code change at ff_cold
--------------------------------

Seen: in both runs at ff_cold above, one of the eight replica-still runs (offset +3 ps, seed 3,
band 0 code 79, reference at 497.81 MHz) moved its replica code once in 4096 reference cycles,
so replica_still is missed there (1 change against 0). The other seven runs at ff_cold and all
eight at tt and ss_hot made no change. The ff_cold run of the present bias generator above gave
the same miss.

Cause: the replica took the agreed result at lock and moved when the average of the locked
results reached the next code either way. On a boundary the results dither between two codes
and average half a code above the lower one, and the agreed result is either of them, so the
average sat half a code from a move level whichever code the replica took. At ff_cold the
line step at code 79 is about 7 ps against 4.1 ps rms of decision noise (2 ps on each reference
edge and the 3 ps bound of the line), and the average came within reach of the level. With the
bench's replica-still scenario run on that run's tables with seeds 1 to 30 at both offsets
(the scenario functions of ``model/scenarios.py`` driven outside the bench), 18 of the 60 runs
moved the replica. A wider hold or a longer average traded one row against the other: a hold
of 1.25 codes held all 60 but took ramp_error to 25.38 ps at tt and 25.65 ps at ss_hot on the
tables of the tt and ss_hot runs, and an average of 16 results left 3 of 200 runs moving at
ff_cold with ramp_error up to 25.65 ps at ss_hot.

Fix, second attempt: the average runs on every result from the first one after a start, the
replica takes the code under the average at lock, and its move levels sit half a code above the
code, one code either way (logic page). On a boundary the average then lies half a code inside
either level of the code the replica takes. The same outside runs of the scenarios, on the
tables of this revision's three bench runs, gave no move in 100 runs at each corner, with the
average never nearer than 0.23 codes to a level, and ramp_error of at most 18.8 ps over five
seeds. The bench itself met replica_still at every corner (model page).

Settling run against the machine at tt after the replica rule changed
---------------------------------------------------------------------

Seen: with the replica taking the code under its average and the loop bench running the machine
on the model bench's fit, the loop bench at tt (``signoff sim signoff/rubato.toml loop --corner
tt``, schematic) missed model_match: 497 stepped reference cycles in the settling run against
628 in the machine, 26.3 % against 20 %. Both replicas ended on code 57. The same bench met it
on the previous revision (816 against 820 cycles).

Cause, in part: the fitted table puts tap 8 of code 60 at 1999.6 ps, 0.4 ps under the period,
so the lock point lies 0.05 codes above the boundary of codes 60 and 61. The machine, without
noise, found 61 on every round and its replica took 61 at lock, while the settling run's replica
held 60 at the step. From 60 the replica has one code less to travel, and its last move within
the record came about two rounds earlier. Why the settling run's replica held 60 was not traced:
the chord that sets its units lies at 1997.1 ps on code 60, under the period, and the run's own
decisions were not read back. Near a boundary the settling figure depends on which of the two
codes the replica starts from.

Fix: none yet. This is the first recorded attempt. A comparison that does not depend on the
starting code (the machine started from the settling run's own code at the step, or a lock
point placed away from a boundary) is the next step; it needs the loop bench's comparison, not
the model.


The table fit missed codes with several upper bits set
------------------------------------------------------

Seen: with the delay unit's base load taken out, the model bench at ss_hot refused its table:
band 3 code 64, the check code of the fit on band 1's single bits, missed by 7.98 ps at 125 C
against the 5 ps bound. With a curvature of its own in every band the check at band 3 code 96
still missed by 5.41 ps. A first-edge deck of the bench's form at ss_hot and 125 C, run on
codes 0, 16, ... 112 and 127 of every band, showed the single-bit fit 2.9 to 6.5 ps too fast at
codes 48, 80, 96 and 112 of band 1 itself, and 10.9 ps in band 3 at code 112. The previous cell
gave 7.8 ps there, where no check code looked.

Cause: a cell's weight grows with the load beside it, because its switch hides less of it behind
a slower edge, so codes with several bits set are slower than a smooth curve through the single
bits gives. No curvature of one exponent fits both the single bits and their sums.

Fix: band 1 measures the eight levels of bits 4 to 6 outright and the whole step of bits 0 to 3
on level 3 (code 63), and each other band warps band 1's share by its own code 64 (model page).
A first form that took the lower bits' step from the upper bits' own steps refused the table of
the bank fault at ss_hot (10.30 ps at band 3 code 106), so the step is measured. In the
clean-clone CI run of ce3f5e1 the fit met every check within 1.91 ps at every corner and
temperature, and the bank fault's tables failed ramp_error at every corner.


The ramp error read from the first-edge table
---------------------------------------------

Seen: bench ``model`` gave ramp_error 13.49, 15.93 and 15.37 ps at tt, ss_hot and ff_cold, while
the loop bench gave a static error of 27 to 42 ps, replica against the reference, at constant
temperature.

Cause: the error in the ramp was replica tap 8 less one period from the main line's first-edge
table. The replica runs on every reference edge, and a running line is faster than the first edge
of a line that stood still (delay unit failure notes), so that offset was never in the figure.

Fix: the bench measures the running replica at every band and code that the ramps visit, at the
three temperatures of the tables, and reads the error there (model page). On the unit without
finishing devices it gave 60.83, 55.97 and 81.61 ps (``signoff sim`` at each corner, schematic),
and the same paths on the first-edge table 13.49, 15.93 and 15.37 ps. The row then missed at
every corner until the finishing devices were added to the unit. The bank fault's entry, which
named this row, runs the block bench ``bank_weights`` instead, because the clean copy missed the
row too.


Running decks ran a CI run out of memory
----------------------------------------

Seen: the clean-clone CI run of 1cbba71 ended SIGNOFF OPEN, but the kernel killed the code bench's
tt deck for memory, so rows main_replica, code_change and code_settling had no figure at tt. At
that instant ten model-bench decks of about 1.1 GB ran: the running decks of tt and ss_hot (four
and five) and one first-edge deck of ff_cold, beside the code, lanes and taps decks.

Cause: the running decks were dealt over as many decks as the first-edge tables, chosen from the
memory free when the bench started. They start once the other benches of the run have grown.

Fix: the running replica takes one deck a temperature, which the admission lets in without free
memory anyway. The runs of 5a4cc0e and d3c6839 had no kill, and the memory in use, read every 30 s
over ten minutes of the 5a4cc0e run, reached 23.5 of 24.1 GB.

