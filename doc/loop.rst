Closed-loop bench
=================

``bench/loop.py`` is the sign-off bench ``loop``. It runs at one corner and 500 MHz, and prints the
figures of rows lock_typical, lock, static_phase_error, power and model_match, with the power of
every block on its own supply.

Why the loop runs split
-----------------------

The whole transistor core holds the main line, the replica, four reference paths and every tap load.
On an earlier revision (commit a775859, before the reference core and the delay unit's base load
changed), its flattened netlist contained 3,485 kit fets (1,737 nfet_01v8 and 1,748 pfet_01v8),
644 MIM cells (cap_mim_m3_1) and 7 resistors (three res_high_po and four res_xhigh_po). Counted with
their ``m`` multipliers they stood for 6,351 fets and 1,886 MIM cells. These counts come from
ngspice's expanded listing (``listing e``) of the loop bench's transistor deck at tt on that
revision (schematic), and they were not taken again on this revision. With the co-simulated logic
that core ran at about 7 s of wall time per nanosecond of simulated time on one ngspice thread and
the sparse solver, after about 270 s of netlist expansion.

From a preset start three codes off, the logic declares lock after three agreeing tracking rounds of
four first-edge decisions (about 440 ns). After a 2 % frequency step the replica code settles about
1,010 reference cycles later, about 16 tracking rounds (settling run at tt in the clean-clone CI run
of this revision, below), so a settling run of about 1,400 cycles on transistors would take about
five and a half hours at one corner at the rate above. The loop bench therefore makes the two runs
that the specification allows in its place, and every figure it prints names its run.
``make loop-whole`` measures the rate of the whole deck over 20 reference cycles.

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - run
     - what it does
   * - line
     - The main line alone on transistors (``line`` with its tap loads, the real ``bias_gen`` and
       ``ref_buf``), in one ngspice process that expands the deck once and takes one first-edge
       run at a time on a pipe. The lock search below picks every band and code from the runs
       before it, usually five runs in all.
   * - table
     - Nine first-edge runs of the band on transistors in the model bench's deck (codes 0 and 127
       and each bit alone), fitted as the model bench fits them. The settling run's behavioural
       line and the model comparison both take this table (below).
   * - calibration
     - First-edge decisions of the behavioural main line, reference paths and detectors, which
       fit the behavioural unit to the table (below), usually eight short runs in two decks.
   * - settling
     - Every cell behavioural, with the calibrated unit, and the logic co-simulated through
       d_cosim with ``pclk`` at 100 MHz. The logic starts in tracking mode from the preset band
       and the lock code plus three. At 256 reference cycles after reset release, after lock,
       the reference frequency steps up by 2 % without a phase step. The run ends 48 cycles (the
       hold) plus 64 cycles (one tracking round) after the model's settling point on the table,
       and at most 2,048 cycles after the step.
   * - transistors
     - The whole core on transistors alone, started in lock: bias enabled, the replica on the
       lock code, the main line three codes late, and one launch from the bench. It lasts 32
       reference cycles. Its deck is expanded while the search runs, and it runs beside the
       settling run.

Lock search
-----------

``bench/lock_search.py`` finds the band and the lock code by the logic's own rule, from first-edge
runs of the transistor main line. The loop, taps, lanes and jitter benches all call
``lock_search.search``.

A first-edge run sets the band and the code, starts with the line empty and the reference low, and
fires on the first rising reference edge at 0.1 ns. ngspice stops the run once tap 8 has crossed
half the supply (``stop when``). The delay is tap 8 minus tap 0 at half the supply, read from the
run's saved waveforms, and ngspice's own measures of both crossings must agree with them within
0.1 ps. A delay under one period reads early. A run whose tap 8 has not risen 4 periods after the
first reference edge (8.1 ns) reads late and gives no delay.

The band comes from the two probes of the logic (``rtl/sequencer.sv``, and ``pick_band`` in the
model). Band 2 is run at code 54, then band 3 if that was early and band 1 if it was late. The
band of the second probe is kept if it reads early, and the band below it is taken if it reads
late.

The lock code is the smallest late code of that band. The search needs code 54 of the band (a
probe has run it unless the band is 0) and the end that the logic checks, code 127 when code 54
is early and code 0 when it is late. A straight line between the nearest early run and the nearest
late run gives the predicted code, the first code at or above one period. The predicted code must
read late and the code below it early. When the prediction reads early, or the code below it reads
late, these runs bound the lock code more tightly and a second prediction is made inside the new
bound. Bisection inside the bound takes over when the second prediction misses too, when the
delays of the band's runs do not rise with the code, or when the end run gave no delay. The result
is always a late code whose lower neighbour has been run and read early.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - case
     - runs
     - result
   * - prediction confirmed
     - 5 (6 in band 0)
     - lock code, ``period_in_reach = 1``
   * - prediction early, the code above it late
     - 5 (6 in band 0)
     - lock code, ``period_in_reach = 1``
   * - prediction and the code below it late, second prediction confirmed
     - 6 or 7 (one more in band 0)
     - lock code, ``period_in_reach = 1``
   * - second prediction missed, delays not rising, or no delay at the end
     - bisection inside the bound, at most 7 more
     - lock code, ``period_in_reach = 1``
   * - code 127 early
     - 3 (4 in band 0)
     - code 127, ``period_in_reach = 0``
   * - code 0 of band 0 late
     - 4
     - code 0, ``period_in_reach = 0``

When no code of the band reaches one period the loop cannot lock, so the settling run is not made.

Every run is printed as a comment line with its band, code, delay and reading, and ``line_runs``
gives their number. All runs of a sample are made in one ngspice process, so they share its
mismatch draws. The deck keeps its instance order (reference buffer, bias generator, main line,
tap loads), so the taps and lanes decks take the same draws and ``check_same_draw`` still holds
them to the lock search's ``vbn``. The settling run and the model comparison do not use these
runs. They take the table below.

Behavioural line
----------------

The settling run and the model comparison share one table of the band, the tap 8 delay at every
code. It is made as the model bench makes its tables: the bench's first-edge deck of the main line
on transistors (``bench/model.py``) runs codes 0 and 127 of the band and each bank bit alone, nine
runs at the corner's temperature, and ``delay_table.fit_band`` fits the bank's shape to them.

The behavioural unit's delay follows this table code by code. Its code factor, which in
``cells/behavioural/delay_unit.spice`` is linear, is replaced in the run's copy of the cells by a
piecewise-linear table of the code (``fitted_cells``), so the behavioural line steps as unevenly
as the fit does. An eighth of the table's tap 8 delay in each unit is only a first guess, for two
reasons:

- The behavioural cells follow their own formulas only within about 0.3 %. At tt, converged runs of
  the line gave 2.3 ps more tap 8 delay than eight units of the formula.
- Detector 8 turns over 3.3 ps before tap 8 minus tap 0 reaches the period. Its reference gate is
  armed while the reference tap is still falling from the cycle before, so the gate's hold node
  starts at about 0.04 of its swing and passes E1 sooner than the main gate passes tap 8.

The bench therefore calibrates the line at the codes either side of the table's lock point before
and after the step (``decision_codes``, four codes at most). A calibration deck holds the
behavioural ``detection`` block of the core with its reference buffer and bias, raises
``launch_req`` once, and reads when the main and reference gates of detector 8 pass their edges.
The delay at which the detector would turn over is the period less the lead of the main gate's
edge over the reference gate's. Every round moves each unit by an eighth of the miss at each code,
joined linearly between the codes run and held beyond them, until every code is within 0.05 ps
of the table, with three rounds at most. The calibration runs use a largest time step of 0.5 ps,
with which they come within 0.04 ps of runs at 0.25 ps. The delay does not depend on the period,
since runs of the same code at the period and at the stepped period differ by 0.012 ps.

The settling run's copy of the behavioural bias generator has a filter of 1 kΩ instead of
10 kΩ. With the preset start the logic launches eight reference cycles after ``bias_en``, and with
10 kΩ and the units' loads the bias settles with about 6 ns, so the first launch at tt came 154 ps
late and the second 0.77 ps late. The model's line has no bias to settle.

The behavioural divider's stages decide their inputs at mid-scale, so ``clk_logic`` follows each
rising edge of ``ck`` by the same 164 ps and every launch comes at the same point of its reference
cycle (failure notes).

Solver
------

The search deck, the table's first-edge deck, the settling run's closed-loop deck and the
transistor deck run on KLU (``.options method=trap klu``). The calibration deck, whose cells are
all behavioural, runs on the default sparse solver. The check at tt against a copy of the decks
of that time on the sparse solver is under Results.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 30 16 54

   * - figure
     - run
     - rule
   * - ``band``, ``lock_code``, ``period_in_reach``
     - line
     - as in Lock search
   * - ``line_runs``
     - line
     - first-edge runs that the search made
   * - ``table_lock_code``, ``table_lock_code_after_step``
     - table
     - the smallest code whose tap 8 delay in the table reaches the period, and the stepped period
   * - ``table_margin_ps``
     - table
     - how near the table comes to either period at the decision codes
   * - ``unit_delay_code0_ps``, ``unit_span``
     - calibration
     - the calibrated unit's delay at code 0, and its delay at code 127 over that at code 0
   * - ``calibration_rounds``, ``settling_line_error_ps``
     - calibration
     - rounds of the calibration, and the largest miss of the last round at the decision codes
   * - ``settling_lock_held``
     - settling
     - ``lock`` rises once, before the step, and stays high to the end
   * - ``settling_code_rep``
     - settling
     - ``code_rep`` just before the step, which must be within one of ``lock_code``
   * - ``settling_cycles``
     - settling
     - reference cycles from the step to the settled point (below)
   * - ``settling_run_cycles``
     - settling
     - reference cycles from reset release to the end of the run
   * - ``settling_tap8_decisions``, ``settling_decisions_off_table``
     - settling
     - tap 8 decisions of the run, and those that differ from the table at their period (E0 to
       E1) or that the detector did not hold
   * - ``model_settling_cycles``, ``settling_mismatch_pct``
     - model
     - the model's settling time by the same rule, and its difference from ``settling_cycles``
       in per cent of ``settling_cycles``; ``model_step_settled = 0`` when the model does not
       settle in the record
   * - ``model_code_rep_after_step``
     - model
     - the model's ``code_rep`` at the end of its record
   * - ``transistor_wrong_decisions``
     - transistors
     - taps 5, 6 and 7 must read early and tap 8 late (the correction of the right sign)
   * - ``transistor_divider_count_right``
     - transistors
     - every ``clk_logic`` period after the fourth reference cycle is eight reference periods
   * - ``static_error_ps``, ``static_drift_ps``
     - transistors
     - replica tap 8 minus tap 0 minus one period, mean of the last 16 cycles without its sign
       (``static_error_signed_ps`` keeps the sign), and the slope of a straight line fitted to
       those 16 cycles in ps a cycle
   * - ``period_alternation_ps``
     - transistors
     - half the mean difference between successive periods taken with alternating sign, over the
       last 16 periods of ``ph0`` and of ``ph8``, the larger of the two
   * - ``power_mw``
     - transistors
     - average of each supply over cycles 2 to 32, lane input stages on ``vdd_lane`` excluded

The bench also prints the wall time and the processor time of the line runs, the settling run
and the transistor run, and both times of the whole bench. The logic is compiled while the search
runs, so its processor time counts with the settling run and its wall time with neither.

``lock_held`` is 1 only when the settling run locks and holds with ``settling_code_rep`` within
one of the transistor lock code, and the transistor run has no wrong decision and the right count.
The power of the logic is not in ``power_mw``, since the logic is not synthesised yet.

The static error counts only once it has settled. The bias starts from its operating point with
the lines still, and the switching of the replica moves it over the first few tens of cycles. The
bench prints ``static_error_ps`` only when ``static_drift_ps`` is below 0.05 ps a cycle. Otherwise
it prints the same mean as ``static_error_unsettled_ps``, and row static_phase_error has no figure
and fails.

The loop has settled after the step at the last change of ``code_rep`` after the step, provided
that ``code_rep`` then holds for at least 48 reference cycles to the end of the run, ``lock``
stays high, and the final code is within one of ``table_lock_code_after_step``.
``settling_cycles`` counts stepped reference cycles from the first stepped edge to that change.
``code_rep`` moves by one code at a time and at most once a tracking result (Run lengths). A run
that does not settle prints ``settling_step_settled = 0`` and no ``settling_cycles``, so row
model_match fails.

The model machine (``Dll``) runs without noise on the table of the band (``TableEnvironment``),
from the same preset on its preset inputs, with ``pclk`` at 100 MHz and the reference stepped by
2 % at the same instant after reset release as in the settling run. Its settling time is taken by
the same rule over a record that ends where the settling run ends. The same machine, over a record
of 2,048 cycles after the step, gives the settling point that sets the length of the settling run.

A tap 8 decision of the settling run is read from ``up8`` and ``dn8`` just before ``launch_req``
falls, as the logic reads it. Its E0 is the first reference edge after ``launch_req`` rises,
because the launch flop takes the falling edge between, and its period runs from E0 to the next
edge of the stepped reference. Every decision must agree with the table at that period, since the
machine decides on the table in the same way.

Run lengths
-----------

The logic claims lock after three agreeing tracking results, and it takes its first result one
tracking round after the preset is loaded, so a start on the lock code locks at the same cycle
as a start three codes late (cycle 220 after reset release in the machine, with ``code_rep`` on
the lock code at cycle 236). A step response started in lock would therefore be as long as the
settling run itself, and the bench keeps one settling run. The step comes at cycle 256 instead
of 336.

The replica code follows a running average of the search results, which every result moves by
1/8 of its distance from the average. The average runs from the first result after the start, and
at lock the replica takes its whole part. The results are the smallest late code, so their mean
lies half a code above the point where the line delay equals the period. The replica therefore
moves down by one code when the average falls to its code minus one half, and up when the
average rises to its code plus one and a half (``REPLICA_HOLD`` 256, in 1/256 code, in
``rtl/rubato_logic.sv``). For 32 results after lock its levels lie a whole code outside its code,
and until its first move after that they are centred on the settled average (logic page), so a
step soon after lock moves the replica once the average has left its code by a whole code.

The average approaches the results geometrically, so the last move of a step response comes
late. On the tt table of this revision the machine locks on 62, and its move to 58, the lock code
at the stepped period, comes 1,012 cycles after the step (bench loop in the clean-clone CI run of
this revision). The model's record runs 2,048 cycles after the step, well past that move and the
48-cycle hold after it, and the settling run ends 112 cycles after the machine's settling point,
1,381 reference cycles after reset release at every corner. On the tt table of an earlier revision
(commit a775859, before the reference core and the delay unit's base load changed) the machine
locked on 61 and reached 57, one code above the lock code at the stepped period, 628 cycles after
the step. With a record of 1,024 cycles both runs of that revision stopped on 57 and were timed to
that move (627 against 628 cycles at every corner, in the ``signoff sim`` runs under Results),
which the step response had not finished.

The behavioural deck keeps its largest time step of 20 ps. Its unit ramps, tap buffers and
bridges have edges of 100 ps and more, and ngspice takes its steps from the truncation error of
those ramps, which it holds to a tolerance of 1 (``trtol``) whenever XSPICE devices are in the
deck. In trials of the settling deck from the preset with the logic held in reset (see the
failure notes), on the shared machine, 60 reference cycles took 59, 55 and 53 s of processor time
at a largest step of 20, 50 and 100 ps, so the step limit costs little. Over 130 cycles a
tolerance of 7 (``xtrtol``) took 71 s against 96 s. It is not used, because its effect on the
decisions near lock has not been measured.

A decision of the settling run carries some time-step error. On an earlier revision (commit
a775859), the calibration deck run with the settling deck's step and tolerance gave delays 0.06 to
0.22 ps above its 0.5 ps runs, over eight shifts of the reference by 1.37 ps, at codes 56 and 60 of
that revision's tt table. A relative tolerance of 1e-4 held that spread within 0.01 ps and 3e-4
within 0.05 ps. On copies of that revision's tt settling deck, 1e-4 took 918 s against 491 s for the
default tolerance run beside it, and 3e-4 had covered 97 % of the run after about 610 s, when the
default run beside it had finished in 475 s. Neither is used. The bench prints ``table_margin_ps``
and ``settling_decisions_off_table`` at every corner instead, so a decision that the time step turns
over shows as a miss.

The replica line's input stage is unpowered in the settling run, so the replica stands still. Its
edges cost most of the run's time steps, the run reads no figure from them, and behavioural units
share no bias, so the main line's edges do not depend on it. ``code_rep`` is read from the logic's
outputs as before.

Until the core has the ``rep_req`` and ``rep_ack`` ports, the logic in the settling run reads its
own ``rep_req`` back as ``rep_ack``. The line's synchroniser answers within a logic cycle, so the
handshake takes the same number of ``clk_logic`` edges as in the machine.

Results
-------

This revision
~~~~~~~~~~~~~

From bench ``loop`` in the clean-clone CI run of this revision (``signoff run``, schematic,
500 MHz), which ran five bench runs at a time on the eight cores, with the calibrated behavioural
line, the divider that decides at mid-scale and the model's record of 2,048 cycles after the step.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - figure (run)
     - tt
     - ss_hot
     - ff_cold
   * - band, lock code, first-edge runs (line)
     - 1, 62, 5
     - 0, 47, 6
     - 2, 72, 5
   * - main line first edge at the lock code (line)
     - 2003.1 ps
     - 2005.5 ps
     - 2000.8 ps
   * - lock code of the table before and after the step, ``table_margin_ps`` (table)
     - 62 and 58, 3.24 ps
     - 47 and 43, 0.62 ps
     - 72 and 68, 1.94 ps
   * - calibrated unit at code 0, ``unit_span`` (calibration)
     - 181.68 ps, 1.780
     - 196.53 ps, 1.773
     - 174.66 ps, 1.763
   * - rounds, ``settling_line_error_ps`` (calibration)
     - 2, 0.010 ps
     - 2, 0.011 ps
     - 2, 0.007 ps
   * - lock held, lock time from reset release (settling)
     - 1, 438.4 ns
     - 1, 438.4 ns
     - 1, 438.4 ns
   * - ``code_rep`` before the step and after it (settling)
     - 62, 58
     - 47, 43
     - 72, 68
   * - tap 8 decisions, those off the table (settling)
     - 86, 0
     - 86, 3
     - 86, 0
   * - ``settling_cycles``, ``model_settling_cycles``, ``settling_mismatch_pct``
     - 1011, 1012, 0.1 %
     - 883, 1012, 14.6 %
     - 1011, 1012, 0.1 %
   * - ``model_code_rep_after_step``
     - 58
     - 43
     - 68
   * - wrong decisions, divider count right (transistors)
     - 0, right
     - 0, right
     - 0, right
   * - main line first edge in the core at lock + 3 (transistors)
     - 2022.1 ps
     - 2028.2 ps
     - 2018.8 ps
   * - ``lock_held``
     - 1
     - 1
     - 1
   * - ``static_error_ps``, ``static_drift_ps`` (transistors)
     - 3.21 ps, 0.014 ps a cycle
     - 3.20 ps, 0.007 ps a cycle
     - 5.38 ps, 0.026 ps a cycle
   * - ``power_mw`` (transistors)
     - 7.421 mW
     - 6.996 mW
     - 7.869 mW
   * - wall time: line, settling, transistors, whole bench
     - 57, 775, 576, 832 s
     - 61, 763, 565, 824 s
     - 58, 643, 457, 701 s
   * - processor time: line, settling, transistors, whole bench
     - 31, 666, 468, 1171 s
     - 35, 659, 461, 1161 s
     - 53, 647, 467, 1172 s

The settling share of the times includes the table's nine first-edge runs on transistors, the
calibration and the logic's compilation. Every row of the bench is met at every corner. The static
error is small because the delay unit's finishing devices bring each output near its rail within
half a period, so the running replica starts its edges close to where the still main line starts
its first edge. The replica's tap 8 comes early at every corner (``static_error_signed_ps``).

At every corner the table puts the lock on the search's code, so ``code_rep`` rests on
``lock_code`` before the step. At tt and ff_cold every tap 8 decision of the settling run agrees
with the table. At ss_hot, where the table comes nearest the period at the decision codes, three
decisions differ from it and the settling run settles before the machine, within the
specification's 20 %. Those three decisions have not been examined further. At every corner both
step responses end on the lock code of the table at the stepped period. The settling run at tt of
that run is drawn in ``doc/figures/lock_tt.png``.

The bench does not print the miss of the first guess of the calibration. On an earlier revision
(commit a775859, before the reference core and the delay unit's base load changed), ``signoff sim
signoff/rubato.toml loop --corner X`` runs of the same decks with the record of 1,024 cycles gave a
miss of 5.6 to 5.7 ps at tt, 6.1 to 6.2 ps at ss_hot and 5.2 to 5.3 ps at ff_cold. Those runs
stopped both step responses one code above the lock code of the table at the stepped period and
gave 627 against 628 cycles (0.2 %) at every corner, with the lock, static error and power of that
revision's clean-clone CI run. Earlier runs on that revision at tt missed model_match, by 26.3 %
(497 against 628 cycles) with the table's chord as the behavioural line, and by 31.2 % (625 against
820) with a straight line through the search's runs (below). A run with the calibrated line and the
previous divider met it by 0.5 % (625 against 628), and the first run at ss_hot with that divider
stopped on a launch at the falling reference edge (failure notes). None of these runs was repeated
on this revision.

Predicted search and KLU at tt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These runs were made before the table came from the model bench, while the settling run still
fitted a straight line through the search's first-edge runs. From ``signoff sim
signoff/rubato.toml loop --corner tt`` (schematic, 500 MHz), on the shared machine at a load
average of 6 to 8 on its eight cores. The circuits are those of an earlier revision (commit
a775859, before the reference core and the delay unit's base load changed), as in the clean-clone
CI run below. Only the lock search and the solver differ. An earlier run of the same decks at a load
average of 7 to 11 gave the same figures and the same settling waveforms.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - figure (run)
     - tt
   * - band, lock code, first-edge runs (line)
     - 1, 61, 5
   * - first-edge runs in order: band and code, delay (line)
     - 2 and 54, 2172.9 ps (late); 1 and 54, 1945.6 ps (early); 1 and 127, 2576.8 ps (late);
       1 and 61, 2006.7 ps (late); 1 and 60, 1998.6 ps (early)
   * - fitted unit delay at code 0, span from code 0 to 127 (line)
     - 184.95 ps, 1.742
   * - lock held, lock time from reset release (settling)
     - 1, 438.3 ns
   * - ``code_rep`` before the step, after it, fitted lock code at the stepped frequency (settling)
     - 60, 57, 56
   * - ``settling_cycles``, ``model_settling_cycles``, ``settling_mismatch_pct``
     - 625, 820, 31.2 %
   * - wrong decisions, divider count right (transistors)
     - 0, right
   * - main line first edge in the core at lock + 3 (transistors)
     - 2023.4 ps
   * - ``lock_held``
     - 1
   * - static error, last 16 cycles, and its drift (transistors)
     - -20.36 ps, 0.018 ps a cycle
   * - power without lanes (transistors)
     - 7.358 mW

The search predicted code 61 from the runs at codes 54 and 127 of band 1, and the two confirming
runs held it. The bisection of the previous bench found the same band and code in ten runs, and
the delays of the codes that both made agree to 1 fs.

Row model_match was missed at tt (31.2 % against at most 20). That settling run fitted its
behavioural line through codes 54, 60, 61 and 127 instead of the bisection's 31 to 63, and after
the step ``code_rep`` stopped on 57 instead of 56 (failure notes). The same deck on the sparse
solver gave the same figures, so KLU was not the cause.

The next table gives the bench's time before and after the change, from one run each at tt on the
same machine within the same hour. The run before is the previous bench (a bisecting search of ten
runs on the sparse solver), run by ``signoff sim`` from an exported copy of the revision that carried
it, at a load average of 7 to 11. The earlier run of the predicted search, at the same load, took
643 s of wall time and 1,115 s of processor time.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - time (s)
     - previous bench
     - predicted search
   * - first-edge runs of the search
     - 10
     - 5
   * - wall: line, settling, transistors, whole bench
     - 149, 639, 1030, 1179
     - 46, 520, 535, 581
   * - processor: line, settling, transistors, whole bench
     - 149, 540, 946, 1640
     - 45, 524, 548, 1125

The settling figures include the logic's compilation in both runs, except the wall time of the
predicted search, in which the logic compiles during the search. The transistor run now ends before
the settling run, so the bench's wall time is the search plus the settling run. Any further saving
has to come from the settling deck, which KLU does not speed up (below).

The last table compares KLU with the sparse solver at tt on the bench's decks. The first-edge rows
come from two batch copies of the predicted search's deck with one run at band 1, code 61, with
and without ``klu``. The sparse settling run is a local copy of that bench's settling deck with
``klu`` taken out of the ``.options`` line, and the KLU settling run with the previous bench's fit
is that bench's own deck with ``klu`` added, both run alone with ngspice in batch mode. The
transistor rows compare the two bench runs above, whose transistor decks and commands differ only
in the solver.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - run and figure
     - KLU
     - sparse
   * - first edge, band 1 code 61: delay
     - 2006.662 ps
     - 2006.662 ps
   * - first edge: transient analysis, wall, processor
     - 10.7 s, 17.2 s, 11.3 s
     - 15.8 s, 22.8 s, 18.8 s
   * - settling: lock time, ``code_rep`` before and after the step, ``settling_cycles``
     - 438.3 ns (cycle 219.2), 60, 57, 625
     - 438.3 ns (cycle 219.2), 60, 57, 625
   * - settling: wall, processor
     - 520 s, 524 s (bench, processor with the compilation)
     - 609 s, 553 s
   * - settling with the previous bench's fit: lock time, ``code_rep``, ``settling_cycles``
     - 438.3 ns, 60 and 56, 816
     - 438.3 ns, 60 and 56, 816
   * - settling with the previous bench's fit: wall, processor
     - 632 s, 576 s
     - 639 s, 540 s (bench, both with the compilation)
   * - transistors: static error, drift, power, main line first edge
     - -20.36 ps, 0.018 ps a cycle, 7.358 mW, 2023.4 ps
     - -20.36 ps, 0.018 ps a cycle, 7.357 mW, 2023.4 ps
   * - transistors: wall, processor
     - 535 s, 548 s
     - 1030 s, 946 s

KLU took 33 % off the transient analysis of a first-edge run and 42 % off the processor time of
the transistor run, with the same figures. The settling deck, whose cells are behavioural and
XSPICE, runs about as fast on either solver, and its figures do not change.

Clean-clone CI run of the previous bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From the loop bench of the clean-clone CI run (``.ci/run``, ``signoff run``) made before the
predicted search, on the circuits of an earlier revision (commit a775859, before the reference
core and the delay unit's base load changed), schematic, at 500 MHz, with the 32-cycle transistor
run, five benches at a time on eight cores. Those circuits had the delay unit's half base in one
cell, and the bias generator with its settling boost and filter resistors on res_high_po.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - figure (run)
     - tt
     - ss_hot
     - ff_cold
   * - band, lock code, first-edge runs (line)
     - 1, 61, 10
     - 0, 69, 11
     - 0, 79, 11
   * - main line first edge at the lock code (line)
     - 2006.7 ps
     - 2005.1 ps
     - 2003.9 ps
   * - ``code_rep`` before the step, after it, fitted lock code at the stepped frequency (settling)
     - 60, 56, 56
     - 68, 64, 64
     - 78, 74, 74
   * - ``settling_cycles``, ``model_settling_cycles``, ``settling_mismatch_pct``
     - 816, 820, 0.5 %
     - 816, 820, 0.5 %
     - 817, 820, 0.4 %
   * - wrong decisions (transistors)
     - 0
     - 0
     - 0
   * - main line first edge in the core at lock + 3 (transistors)
     - 2023.4 ps
     - 2026.8 ps
     - 2012.6 ps
   * - ``lock_held``
     - 1
     - 1
     - 1
   * - static error, last 16 cycles, and its drift (transistors)
     - -20.36 ps, 0.018 ps a cycle
     - -27.55 ps, 0.003 ps a cycle
     - -22.45 ps, 0.035 ps a cycle
   * - power without lanes (transistors)
     - 7.357 mW
     - 7.558 mW
     - 7.864 mW
   * - wall time: line, settling, transistors, whole bench
     - 304 s, 1123 s, 1619 s, 1923 s
     - 348 s, 1133 s, 1617 s, 1965 s
     - 514 s, 904 s, 1634 s, 2148 s

On the revision with the series base cells the settling run at tt moved ``code_rep`` from 60 to 57
after the step and settled in 561 cycles, against the machine's 820, so model_match was missed at
tt (table below). On the circuits of commit a775859 it went on to 56, the fitted lock code at the
stepped frequency, as the machine did, and the two settled within 0.5 % of each other at every
corner. That run's static error is that of a delay unit without the finishing devices.

Revision with the series base cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From ``signoff sim`` of bench ``loop`` on the revision with the series base cells in the delay unit
and the bias generator without its settling boost (schematic, 500 MHz, delay unit of
0.15 um switches, bias filter with its own MIM capacitors, dummy unit after unit 8), one corner at
a time on a machine loaded to 8 to 16 by other simulations. The tt run had a 48-cycle transistor
run, the ss_hot and ff_cold runs the present 32 cycles; the tt figures over the last 16 of the
first 32 cycles are -20.44 ps and 0.0193 ps a cycle.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - figure (run)
     - tt
     - ss_hot
     - ff_cold
   * - band, lock code, first-edge runs (line)
     - 1, 61, 10
     - 0, 69, 11
     - 0, 79, 11
   * - main line first edge at the lock code (line)
     - 2006.7 ps
     - 2002.2 ps
     - 2006.3 ps
   * - lock held, lock time from reset release (settling)
     - 1, 438.3 ns
     - 1, 438.3 ns
     - 1, 438.3 ns
   * - ``code_rep`` before the step, after it, fitted lock code at the stepped frequency (settling)
     - 60, 57, 56
     - 68, 65, 64
     - 78, 74, 74
   * - ``settling_cycles``, ``model_settling_cycles``, ``settling_mismatch_pct``
     - 561, 820, 46.1 %
     - 688, 820, 19.1 %
     - 817, 820, 0.4 %
   * - wrong decisions, divider count right (transistors)
     - 0, right
     - 0, right
     - 0, right
   * - main line first edge in the core at lock + 3 (transistors)
     - 2022.1 ps
     - 2024.4 ps
     - 2017.3 ps
   * - ``lock_held``
     - 1
     - 1
     - 1
   * - static error, last 16 cycles, and its drift (transistors)
     - -20.21 ps, 0.019 ps a cycle
     - -30.34 ps, 0.005 ps a cycle
     - -19.90 ps, 0.035 ps a cycle
   * - ``period_alternation_ps`` (transistors)
     - 0.000 ps
     - 0.001 ps
     - 0.001 ps
   * - power without lanes (transistors)
     - 7.365 mW
     - 7.615 mW
     - 7.982 mW
   * - wall time: line, settling, transistors, whole bench
     - 265 s, 2606 s, 4293 s, 4558 s
     - 257 s, 1136 s, 1851 s, 2107 s
     - 942 s, 1121 s, 2188 s, 3130 s
   * - processor time: line, settling, transistors, whole bench
     - 217 s, 1190 s, 2664 s, 4082 s
     - 252 s, 1026 s, 1756 s, 3045 s
     - 920 s, 1028 s, 2102 s, 4061 s

Power by supply at tt (mW): replica units 3.96, replica tap buffers 0.89, reference input stages
0.75, bias 0.55, clock buffer and divider 0.41, reference tap buffers 0.32, replica input stage
0.23, detectors 0.13, main line 0.11, the rest under 0.03. The bias generator's share grew with
the mirror ratio of 4.45, and the replica's with its 11 % more current and the dummy unit.

The settling run with its replica standing still took 1,190 s of processor time for 1,189 cycles,
against 2,218 s for 933 cycles with the replica running.

Earlier revision
~~~~~~~~~~~~~~~~

From ``signoff sim`` of bench ``loop`` at tt on the revision with 0.3 um switches (schematic, 500 MHz), started with a
load average of about 12 on the eight cores from other simulations, which fell to about 6 during
the run. The other benches were not idle.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - figure (run)
     - tt
   * - band, lock code, first-edge runs (line)
     - 0, 28, 11
   * - main line first edge at the lock code (line)
     - 2003.6 ps
   * - fitted unit delay at code 0, span from code 0 to 127 (line)
     - 211.42 ps, 1.837
   * - run length from reset release (settling)
     - 933 cycles
   * - lock held, lock time from reset release (settling)
     - 1, 438.3 ns
   * - ``code_rep`` before the step (settling)
     - 28
   * - ``code_rep`` at the end, and the fitted lock code at the stepped frequency (settling)
     - 25, 25
   * - step settled (settling)
     - 0
   * - ``settling_cycles`` (settling)
     - none, the step did not settle within the run
   * - ``model_settling_cycles``, ``settling_mismatch_pct`` (model)
     - not made, since the settling run did not settle
   * - ``model_code_rep_after_step`` (model)
     - not made
   * - wrong decisions, divider count right (transistors)
     - 0, right
   * - main line first edge in the core at lock + 3 (transistors)
     - 2034.5 ps
   * - ``lock_held``
     - 1
   * - static error, tap 8 minus tap 0 minus one period, last 16 of 48 cycles (transistors)
     - -1.64 ps
   * - ``static_drift_ps`` (transistors)
     - 0.018 ps a cycle
   * - ``period_alternation_ps`` (transistors)
     - 0.000 ps
   * - power without lanes (transistors)
     - 5.381 mW
   * - wall time: line, settling, transistors, whole bench
     - 341 s, 2289 s, 2156 s, 2630 s
   * - processor time: line, settling, transistors, whole bench
     - 223 s, 2218 s, 2127 s, 4585 s

The bench took 2,630 s of wall time (3,472 s before) and 4,585 s of processor time, so it is not
under 20 minutes. The transistor run (2,127 s of processor time for 48 cycles) and the settling
run (2,218 s for 933 cycles) each take about as long as the other.

The settling run locked at 438.3 ns after reset release with ``code_rep`` on 28, as the machine
predicts. After the step ``code_rep`` moved to 27, 26 and 25 at cycles 430.8, 618.9 and 931.7
after reset release, that is 175, 363 and 676 cycles after the step. The machine on the same
first-edge table settles 564 cycles after the step on 26, so the run, sized from it, ended 1.3
cycles after the last move and the step counts as not settled. ``settling_cycles`` and the model
comparison have no figure from this run, and row model_match is not measured. Both the fit and
the first-edge table put the lock at the stepped frequency on 25. The machine's average approaches
25 from above and leaves the code on 26, while the loop's code moved faster and reached 25, so
the two do not follow the same results after the step. The cause has not been traced yet.

The errors of the 48-cycle transistor run give the drift that a shorter run would show over its
own last 16 cycles: 0.047 ps a cycle at 32 cycles, 0.034 at 36, 0.025 at 40 and 0.018 at 48
(means -2.01, -1.84, -1.72 and -1.64 ps). A run of 40 cycles would meet the 0.05 ps limit with
margin and save about a sixth of the transistor run; the bench still runs 48.

A trial of the first 303 cycles of the same settling deck (schematic, behavioural cells fitted at
tt, run beside the bench) locked at cycle 219.2 after reset release and moved ``code_rep``
to the preset 31 at cycle 43.2 and to 28 at cycle 235.2. The machine on the same table gives
220, 44 and 236, so the two timelines agree to within a cycle. It took 787 s of wall time, about
1.2 s of processor time per nanosecond, against 0.82 s for the logic of the previous revision.

First revision
~~~~~~~~~~~~~~

From ``signoff sim`` of bench ``loop`` at tt on the first revision (schematic, 500 MHz, the
logic before the register block and the replica handshake), on a machine shared with other
simulations.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - figure (run)
     - tt
   * - band, lock code, first-edge runs (line)
     - 0, 28, 11
   * - main line first edge at the lock code (line)
     - 2003.6 ps
   * - fitted unit delay at code 0, span from code 0 to 127 (line)
     - 211.42 ps, 1.837
   * - lock held, lock time from reset release (settling)
     - 1, 628.7 ns
   * - ``code_rep`` before the step (settling)
     - 28
   * - ``code_rep`` after the step, and the fitted lock code at the stepped frequency (settling)
     - 24, 25
   * - ``settling_cycles`` (settling)
     - 266
   * - ``model_settling_cycles``, ``settling_mismatch_pct`` (model)
     - 266, 0.1 %
   * - wrong decisions, divider count (transistors)
     - 0, right
   * - main line first edge in the core at lock + 3 (transistors)
     - 2034.5 ps
   * - ``lock_held``
     - 1
   * - static error, tap 8 minus tap 0 minus one period, last 16 of 48 cycles (transistors)
     - -1.64 ps
   * - ``static_drift_ps`` (transistors)
     - 0.018 ps a cycle
   * - ``period_alternation_ps`` (transistors)
     - 0.000 ps
   * - power without lanes (transistors)
     - 5.381 mW
   * - wall time: line, settling, transistors, whole bench
     - 257 s, 3194 s, 3215 s, 3472 s

The settling run locks 628.7 ns after reset release with ``code_rep`` on 28, and the step comes
21 reference cycles later. Three tracking rounds later the results agree on 24, and ``code_rep``
moves there 266 stepped cycles after the step. The model, on the same first-edge table and with its
step at the same distance from its own lock, settles in 266 cycles too. Its figure is exact to the
cycle because the model and the logic run the same schedule of rounds and decisions. ``code_rep``
ends on 24 where the fitted line puts the lock at 25. The behavioural line matches its fit only
within 0.3 % (the closure page), about half a code here.

The static error settles as the bias does. The errors of the 48-cycle run go from -5.87 ps at
cycle 5 to -2.52 ps at cycle 20 and -1.52 ps at cycle 48. Over cycles 5 to 20, the window of the
earlier 20-cycle run, the same run gives -3.75 ps with a drift of 0.21 ps a cycle; from the last 16
cycles it gives -1.64 ps with 0.018 ps a cycle, which leaves a few tenths of a picosecond still to
come. The periods of ``ph0`` over the last 16 cycles are 1999.999 to 2000.000 ps. With the
divider of the previous revision the same run alternated by 0.54 ps (``ph0``: 2000.53 and
1999.45 ps). The clocking failure notes give the cause.

Power by block at tt (transistors, mW): replica units 2.39, replica tap buffers 0.82, reference
input stages 0.70, clock buffer and divider 0.41, bias 0.34, reference tap buffers 0.32, replica
input stage 0.22, detectors 0.12, main line units 0.03, launch and arm flops 0.02, main tap
buffers 0.01, main input stage 0.01, and lane input stages 0.52 (excluded). The main line carries
one edge in the run and then holds it, as it does for each decision in the loop, so its share is
small.

The bench ran with load averages of 9 to 17 on eight cores, and each of its two long ngspice
processes got about 2,400 s of processor time in its 3,200 s. The settling run is now the longest
part. It simulates 1.57 us of the behavioural core, which alone on a quieter machine ran at
0.82 s of processor time per nanosecond, so about 21 minutes. The earlier bench made its line,
settling and transistor runs one after another (647, 1,049 and 635 s at tt), with a settling run
of 480 cycles and no frequency step.

ss_hot was not run on the previous revision. A run at ff_cold was stopped unfinished after its line
runs, with a load average of 28 on the eight cores. Its line runs gave band 1 and lock code 62
(2005.1 ps, ten first-edge runs), as the previous revision's did. The previous revision's runs
gave no lock at ss_hot (2166.7 ps at band 0, code 0) and lock on code 62 at ff_cold.
