Loop bench: design failures
===========================

Whole transistor deck too slow for a settling run
-------------------------------------------------

Seen: the whole core with the co-simulated logic ran 46 ns of simulated time in 322 s of transient
analysis after 268 s of netlist expansion at tt (about 5,000 time points, 15,700 equations), so a
settling run of about 1 us from a preset start would take about two hours a corner.

Cause: about 2,900 BSIM4 devices with continuous activity on the replica, the four reference paths
and the clock tree keep the time step short, and device evaluation dominates the time a point.

Fix: the loop bench makes the specification's split run (see the loop bench page); the whole-deck
rate stays measurable with ``make loop-whole``.

A line delay taken modulo the period
------------------------------------

Seen: the first line runs gave 360 ps at code 54 and 986 ps at code 127.

Cause: with a running clock, the last rise of tap 8 minus the last rise of tap 0 is the line delay
modulo one period, and the line delay is close to one period.

Fix: the line runs measure the first edge from an empty line, tap 0 to tap 8, which is also the
delay that a first-edge decision compares with the period.

Straight-line bracket of the lock code
--------------------------------------

Seen: a straight line through codes 0, 54 and 127 missed the lock code, because the first-edge delay
at code 127 was 4.95 ns against 3.26 ns at code 126 (tt, band 0).

Cause: the delay unit's last code was far off its trend (see the delay unit's failure notes).

Fix: the bench bracketed the period with a grid of codes 16 apart and then ran every code of the
bracket. It now bisects (see the next note), which needs only a delay that rises with the code,
as the mended unit's does up to code 127.
The predicted search of the present bench uses a straight line again, but only as a guess that
two runs must confirm, with bisection inside the bound behind it (loop bench page).

Loop bench runs made one after another
--------------------------------------

Seen: on a clean clone CI took 41 minutes, because the loop bench made its line runs, its
settling run and its transistor run one after another (647, 1,049 and 635 s at tt). The line
runs were three decks of 6 ns runs: four band probes, a grid of nine codes and every code of the
bracket, each deck with its own netlist expansion of about 40 s.

Cause: every code of the bracket was run although the logic itself needs seven decisions for
128 codes, and each run lasted three periods although the decision is taken one period after
tap 0.

Fix: one deck holds the band probes and the bisection, with ngspice choosing each next band or
code from the last result, and every run ends 1.6 periods after the reference's first edge. At tt
that is eleven runs (four band probes and seven codes), which took 171 s in a trial run outside
the bench and 257 s in the bench at tt on a busy machine. The transistor deck is expanded in a
second ngspice process while they run, and waits on a pipe for the lock code. The settling run and
the transistor run then go side by side. The bench still took 58 minutes at tt on that machine,
because the settling run, which now carries the frequency step, lasts 1.57 us (see the loop page).

Static error read while the bias settled
----------------------------------------

Seen: the 20-cycle transistor run at tt printed -3.65 ps, the mean of its last 16 cycles, while the
error of each cycle went from -8.9 ps at cycle 3 to -2.4 ps at cycle 19 and still moved 0.06 to
0.15 ps a cycle at the end.

Cause: the bias starts from its operating point with every line still, and the switching of the
replica moves it. A run of the replica line with ``ref_buf``, ``div8`` and the bias alone (tt,
schematic, 20 ns, outside the bench) showed ``vbn`` fall from 1.2396 to 1.2359 V, by a ratio of
about 0.9 every cycle, a time constant of about ten cycles.

Fix: the transistor run lasts 48 cycles, and the static error is judged only when a straight
line through its last 16 cycles moves by less than 0.05 ps a cycle (``static_drift_ps``); an
error that still drifts gets no figure, so its row fails.

Divider count judged on the reset edge
--------------------------------------

Seen: the transistor run reported a wrong divider count although ``clk_logic`` had a period of 16 ns.

Cause: ``div8`` drives its output high once as ``rst_n`` releases, and that edge was counted as a
period.

Fix: only edges after the first four reference cycles are counted.

Inner node probed but not saved
-------------------------------

Seen: every loop run failed at the transistor run with "no such vector as v(xcore.xdetection.m0)".

Cause: the deck's ``save`` list named only the outer nets, so the main line's tap nodes that the new
measures probe were not kept.

Fix: the two tap nodes are in the ``save`` list.

Slow corner past the measure window
-----------------------------------

Seen: at ss_hot the line run stopped with "out of interval" at code 80 of band 0.

Cause: tap 8 did not rise within three periods of the first edge.

Fix: a tap 8 that has not risen within the run counts as later than one period, and a band that
cannot reach one period is reported (``period_in_reach = 0``, no lock) instead of voiding the run.

Running clock in the main line at the slow corner
-------------------------------------------------

Seen: bench ``detect`` at ss_hot, 924 MHz, band 0, code 0: taps 6 and 8 never rose and tap 5 rose
3.3 periods after E0 instead of 1.27. Every decision still read late and held, but the detectors
had not reset by the end of the round, so four decisions counted wrong.

Cause: once ``launch`` is high the main ``in_stage`` passes the running clock. At ss_hot a unit's
edges take about 400 ps, so 540 ps pulses shrink along the line and the falling edge catches E0.

Fix: the main ``in_stage`` passes exactly one edge and holds its output high until ``launch``
falls (its ``once`` port), as the plan has it, so the line never carries a pulse train during a
decision. The ``detect`` bench also judged the reset 1.5 ns after ``arm`` fell, while the gates
take 0.65 ns to clear and the pd 0.5 ns to reset at ss_hot; it now judges it when the logic may
raise ``launch_req`` again, eight periods after it fell, and checks there that the main line's taps
are low too. With both, bench ``detect`` gives 0 wrong of 12 at tt, ss_hot and ff_cold, and the
first edge reaches every tap within 0.03 periods of its calibrated delay (ss_hot, round 1: tap 5
at 1.29 periods against 1.28 calibrated, where its first edge came at 3.30 before).

Logic held in reset in the settling run
---------------------------------------

Seen: after the logic with the register block and the replica handshake came in, a behavioural
run of 130 reference cycles from the preset never raised ``bias_en``, ``launch_req`` or a code,
although ``clk_logic`` ran and ``rst_n`` was released. The machine raises ``bias_en`` on the third
``clk_logic`` edge and launches within 44 cycles.

Cause: the deck held ``pclk`` low. The registers take their reset values on an edge of ``presetn``
or of ``pclk`` during reset, and in the co-simulation ``presetn`` (tied to ``rst_n``) starts low
without an edge, so ``enable`` kept the simulator's initial 0. The replica handshake would then
have stalled too, since the core has no ``rep_ack`` port yet and the deck left that input open.

Fix: the deck runs ``pclk`` at 100 MHz from time 0, rising half a period after the release of
``rst_n`` as in the machine, and the logic reads its own ``rep_req`` back as ``rep_ack`` until the
core has the port.

Settling run sized from the model too short
-------------------------------------------

Seen: at tt the settling run, 933 cycles long, moved ``code_rep`` from 26 to 25 1.3 cycles
before its end, so the step counted as not settled and row model_match had no figure.

Cause: the run ends 112 cycles after the machine's settling point on the first-edge table (564
cycles after the step, on 26), but the loop's code moved faster than the machine's and went on
to 25 at 676 cycles after the step.

Fix: the difference was traced to the behavioural line and divider (Settling run against the
machine's table and Behavioural divider off its clock edge, below). With both mended the settling
run makes the machine's launches on the machine's codes at every corner, so a length taken from
the machine's settling point holds the loop's last move too. The length still rests on the machine.

Main line faster in the core than in the search deck
----------------------------------------------------

Seen: with the delay unit of 0.15 um switches and the filtered bias, the loop bench's transistor
run at tt read one decision wrong and the loop did not hold lock (``lock_held = 0``,
``transistor_wrong_decisions = 1``, CI run of this revision). The main line's first edge in the
whole core at code 63 of band 1 was 1973.5 ps, while the lone main-line deck of the lock-code
search gave 2027.5 ps at the same band and code. The static error did not settle either (-13.07 ps,
moving 0.43 ps a cycle at the end of the 48 cycles).

Cause: the filtered ``vbn`` and ``vbp`` were held only by the lines' gates, and the running
replica's edges moved them by about 12 mV each (bias generator failure notes).

Fix: the filter has MIM capacitors of its own. In the loop bench at tt (``signoff sim
signoff/rubato.toml loop --corner tt``, schematic, this revision) the main line's first edge in the
core is 2022.1 ps at code 64, three codes above the lock code, where the search deck gives 2024.0 ps
at code 63. The transistor run reads every decision right, and lock_typical is met.

Static error of the running replica
-----------------------------------

Seen: with the bias filter mended, the same tt run settles (drift 0.019 ps a cycle over the last 16
cycles) at a static error of -20.21 ps against 15, and the runs at ss_hot and ff_cold settle at
-30.34 and -19.90 ps. The main line's first edge at the lock code 61 is
2006.7 ps, so the running replica at the same code is about 27 ps faster than the idle main line's
first edge. The run before the filter was mended gave -13.07 ps, still moving 0.43 ps a cycle, so
this is the second recorded attempt.

Cause: not yet run down. The replica runs on a continuous clock while the main line carries one
edge into a line that has stood still. The released cells of bits 4 to 6 are held to their output
only by a minimum pfet, which passes a high level and not a low one, so their plates take a
different state in a running line than in one that has stood still. In the transistor run the main
line is at code 64, where it gives 2022.1 ps in the core against about 2032 ps in the search deck, so
the shared bias accounts for about 10 ps and the rest, about 17 ps, is between the two lines.

Fix: none yet. The main line's first edge must be timed in the state that a running line is in, or
the released cells must be held at both levels.

Static error with the finishing devices
---------------------------------------

Seen: this is the third recorded attempt on the static error. The edge train deck
(``bench/blocks/edge_train.py``, schematic) showed that most of the difference between the main line's
first edge and the running replica lies in each unit's output, which does not reach its rail
within half a period at 500 MHz (delay unit failure notes). With finishing devices tried in the
unit the first edge and the third edge of a 500 MHz train, tap 0 to tap 8, are:

=========  ===============  ==========  =========  =================  ====================
corner     band, code       first (ps)  third      difference (ps)    before the fix
=========  ===============  ==========  =========  =================  ====================
tt         1, 58            2001.99     1995.97    6.02               29.8 (code 61)
ss_hot     0, 69            2010.12     2000.09    10.03              31.8 (units 0 to 8)
ff_cold    0, 79            1975.46     1971.32    4.14               30.51
=========  ===============  ==========  =========  =================  ====================

The first edge is launched by the input stage's running path after the line has stood still for
10 ns. Through the main line's one-edge path (``once`` high, launch from the operating point) the
first edge at tt, band 1, code 58 is 2003.08 ps, so the input stage adds 1.1 ps and the main line
against the running replica is 7.1 ps there.

The loop bench at tt (``signoff sim signoff/rubato.toml loop --corner tt``, schematic, the unit
with the finishing devices and the series base cells) settles at a static error of -6.31 ps (drift 0.015 ps a cycle over the last 16 of 32
cycles), within the specification's 15 ps, with no wrong decision in the transistor run. It did so
in band 3 at code 10, not in band 1: the first run of the lock search read band 3 early at code 54
(1312.0 ps, against 2442.3 ps for the same band and code in the line bench), so the search took
band 3 and bisected to code 10 (2000.4 ps). The settling run on behavioural cells fitted to that
band (unit span 1.035) did not lock, so lock_typical and lock are missed at tt and model_match has
no figure. The main line's first edge in the core at code 13 was 2025.2 ps. At the loop's own
band and code (band 3, code 10) the edge train deck gives 1998.35 ps for the first edge and
1992.79 ps for the running line, 5.56 ps apart, which with the input stage's one-edge path agrees
with the static error of the transistor run.

Cause: the static error that is left is the 6 ps by which the running line is still faster than
the first edge, against the plan's 2 ps. The wrong band comes from the operating point of the
search deck's first run. Newton fails on the series base node of every unit, which has no DC path
(``singular matrix: check node xline.xu2.base_n``), gmin and source stepping fail too, and
ngspice's transient operating point ends with the bias generator's ``set_p`` at 4.09 V and
``vbp`` at -3.53 V. The filter then holds ``vbp`` far too low for the whole first run, so the line
is fast. The later runs start from the solution before and have ``vbp`` at 0.5505 V.

Fix: partly at that time. The finishing devices cut the error from -20.21 to -6.31 ps
at tt. A copy of the search deck with each series base pair replaced by one cell of 1.4 by 1.4 um
to ground (exploratory) solved its operating point by Newton with ``vbp`` at 0.5505 V and read
bands 3 and 2 late at code 54; the unit of that revision took such a single base cell (delay unit
failure notes). The unit without base load then took the static error back to -27.34, -41.74 and
-31.82 ps without finishing devices. With the finishing devices in that unit (delay unit failure
notes, running replica without the base load) the clean-clone CI run of f789b61 gave -3.21, -3.21
and +2.13 ps at tt, ss_hot and ff_cold, at the lock codes that the search predicts (band 1 code 62,
band 0 code 47, band 2 code 78), within the specification's 15 ps.

The model's settling against the loop's
---------------------------------------

Seen: at ss_hot and ff_cold the settling times agree (19.1 and 0.4 %), but in the tt run the
settling run settles 561 reference cycles after the 2 % step
(``code_rep`` 60, 59, 58, 57) and the machine on the same first-edge table 820 cycles (61, 60, 59,
58, 57), 46.1 % apart against 20 %.

Cause: before the step the machine's ``code_rep`` rests one code above the loop's (61 against 60),
so it makes one more move of the averaging rule, and each move takes 130 to 320 reference cycles.
The same difference comes out on the straight line that the behavioural cells are fitted to
(820 cycles), so it is not the table. The behavioural core's detectors decide about one code lower
than the first-edge table says, most likely through the reference path's fixed behavioural delays
against the transistor tap-to-tap rule.

Fix: the behavioural line is now calibrated against the table through the detector itself
(Settling run against the machine's table, below).

Settling run after the predicted lock search
--------------------------------------------

Seen: with the predicted lock search the settling run at tt left ``code_rep`` on 57 after the
2 % step and settled 625 cycles after it, while the machine on the same first-edge table settled
in 820 cycles (31.2 %, row model_match missed). The previous bench gave 56 and 816 cycles (0.5 %)
on the same circuits (loop bench at tt, ``signoff sim``, schematic, both runs on the loop page).

Cause: the settling run fits its behavioural line with a straight line through the first-edge runs
of the band. The bisection ran codes 31 to 63, and the predicted search runs codes 54, 60, 61 and
127, so the fit moved from 186.22 ps and a span of 1.722 to 184.95 ps and 1.742. The two fits differ
by at most 1.1 ps of line delay over codes 54 to 64, which the run visits, yet the move from 58 to
57 came at cycle 869 instead of 744 after reset release, and the move to 56 did not come before the
end of the run. This was not traced further. The last move appears to sit on a decision boundary,
where the behavioural detectors decide about one code below the table (previous note). The solver is
not the cause: each of the two settling decks gives the same lock cycle, codes and settling count on
KLU and on the sparse solver. Note that the previous bench's 0.5 % compared the loop's settling to
56 with the machine's to 57.

Fix: made with the calibrated behavioural line (next note).

Settling run against the machine's table
----------------------------------------

Seen: after the loop took its table from the model bench's fit and gave the behavioural unit the
chord of that fit over 8 codes either side of the lock code, the tt run settled 497 cycles after
the step against the machine's 628 (26.3 %, ``signoff sim`` of bench ``loop``, schematic). Its
``code_rep`` rested on 60 before the step, the machine's on 61, and both ended on 57. An earlier
state of the same revision gave 31.2 % (625 against 820 cycles).

Cause: the settling run's tap 8 decisions did not follow the table. The table puts code 60 of
band 1 at 1999.55 ps, 0.45 ps under the period, and the settling run read it late in every round,
so its results were 60 where the machine's were 61. A copy of the settling deck that also saved
``up8``, ``dn8``, taps 0 and 8 and both gates of detector 8, set against the machine's launches on
the same table, and first-edge runs of the behavioural main line and of its detection block at
the codes around both lock points, gave four effects:

- Detector 8 turned over 3.3 ps early. Its reference gate passed E1 57.7 ps after its input and
  the main gate passed tap 8 61.0 ps after its input, because ``arm`` rises while the reference tap
  is still falling from the cycle before, and the gate's hold node starts at about 0.04 of its swing.
- At a converged step (0.5 ps) the behavioural line was 2.3 ps slower than eight units of its
  formula, and the chord ran up to 2.7 ps below the fit around the lock code, because the fit
  steps unevenly with the bank's bits.
- The first decisions came before the behavioural bias had settled. With a preset the logic
  launches eight reference cycles after ``bias_en``, and the behavioural bias settles with about
  6 ns, so the first launch (code 64) came 154 ps late and the second (code 60) 0.77 ps late. With
  the other effects removed, this alone read code 60 late in the first round, lock came one round
  later, after the step, and ``settling_lock_held`` was 0 (diagnostic copy of the deck).
- The time step moved decisions by tenths of a picosecond. First-edge runs of the line alone
  moved by up to 15 ps at a largest step of 10 ps without XSPICE devices (``trtol`` 7), and by
  0.06 to 0.22 ps in the detection deck at the settling run's 20 ps and ``trtol`` 1.

Fix: the behavioural unit follows the table code by code, and detection runs of the behavioural
core calibrate it at the codes either side of both lock points until detector 8 turns over within
0.05 ps of the table. At tt the first guess missed by 5.61 to 5.69 ps and one correction left 0.01
ps. The settling run's behavioural bias filter is 1 kΩ. The bench prints every tap 8 decision that
differs from the table. With these changes all 61 decisions of a tt run agreed with the table, the
run's launches and codes were those of the machine, and the two settled within 0.5 % (625 against
628 cycles).

Behavioural divider off its clock edge
--------------------------------------

Seen: in that tt run two ``clk_logic`` edges after the step came about 0.6 reference cycles early
(at cycles 289.8 and 673.2 after reset release, diagnostic copy of the deck), and every later
launch with them. The first run of the bench at ss_hot with the calibrated line stopped on its
own check: ``launch_req`` rose at 554.38 ns, 0.50 of a period after its reference edge, where the
launch flop can take either falling edge.

Cause: the behavioural ``div8``'s stages only followed their inputs, so a level between the rails
went round the Johnson ring for good. A deck of ``ref_buf`` and ``div8`` alone with the settling
run's stepped reference showed stages at 0.50, 0.85 and 0.97 of the supply and ``clk_logic``
rising 9 to 721 ps after ``ck`` instead of about 150 ps, and 21 of its 50 periods were more than
0.01 of a reference period off eight periods of their reference. Where the level reached the last stage, the output crossed half the supply at whatever
time that level set.

Fix: each master tracks its input decided at mid-scale, so every stage is at a rail after one
clock. In the same deck ``clk_logic`` then rises 164 ps after ``ck`` at every edge, and only the
period across the step is off eight periods (7.94). The next tt run settled in 627 cycles against
the machine's 628 (0.2 %), and every launch came 0.17 of a period after its reference edge.
