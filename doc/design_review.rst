Design review
=============

The architecture was reviewed by reading and calculation before any circuit work, and again by a second
reading of the plan. Each finding below gives the failing case, its severity, the fix taken into the design,
and the test or run that covers it. "Not covered yet" means that no committed test or run shows the fix
working; such items are also on the pending list (``signoff/pending``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - One gated input stage fed the whole core, so emptying the main line stopped the logic clock and
       the replica.
     - breaks function
     - ``div8``, the reference paths, the replica and the lanes run from the ungated ``ref_buf``; only the
       main line's ``in_stage`` is gated by ``launch``, and it passes one edge after each rise of
       ``launch`` and holds it until ``launch`` falls.
     - The loop bench's transistor run and bench ``detect``: ``div8``, the replica and the reference paths run from ``ref_buf`` while ``launch`` holds the main line empty.
   * - DR2
     - A first-edge decision lasted half a period; at 1000 MHz, ss_hot, a reset at the reference's fall let a
       late tap read "early", so 915 to 1220 MHz ended in a harmonic lock.
     - breaks harmonic freedom
     - One-shot ``gate`` cells on both detector inputs pass exactly one edge each and hold high, so the
       detector holds its first decision until the logic drops ``launch``.
     - Bench ``detect`` (row first_edge, tap delay 0.8 to 2.6 periods, every corner).
   * - DR3
     - Decision flops on the reference edge sampled the detector in reset.
     - breaks function
     - Decision flops sample on the falling edge of the reference while the decision is held.
     - Detector and flop run ``make dr3`` (offset swept over half a period each way at 400 and 600 MHz, every corner); result in the detector page.
   * - DR4
     - A gate and extra load sat on one detector input only (about 100 ps of static error).
     - blocks static_phase_error
     - Identical ``gate`` and ``tap_buf`` on both inputs with equal loads; each detector has its own
       reference path built like the main line's input.
     - Path-offset run ``make dr4`` (both inputs from one edge, every corner); result in the detector page. The loop bench prints the static error that the paths leave.
   * - DR5
     - The out-of-range flags measured the line's reach, not the frequency range.
     - blocks range, harmonic
     - Frequency monitor on ``pclk`` beside the reach test.
     - The frequency monitor is in the logic (logic bench, a 650 MHz case), the model's range sweep (row range, every corner) and bench ``harmonic`` (tt) judge it.
   * - DR6
     - A bank LSB of one MIM cell needed a 1.8 pF node; mixed cell sizes made the code non-monotonic.
     - blocks static_phase_error
     - Every bit from the 2 by 2 um cell; bits 0 to 3 as capacitive dividers.
     - Bench ``line`` prints monotonicity and the step at the lock code at every corner. In the clean-clone CI run of this revision the line is monotonic at tt and ff_cold but not at ss_hot (codes 15 to 16, -0.9 ps), and the step at the lock code is 4.85 to 8.89 ps; the carries stand on the pending list.
   * - DR7
     - A 1.55:1 bank with four bands could not cover the corners.
     - blocks band_cover, band_overlap
     - Span 1.75 to 1.85, band ratio at most 1.14, corner spread at most 1.6:1.
     - Bench ``line`` (rows band_cover, band_overlap), met at every corner with 0.15 um switches and bands that move the delay.
   * - DR8
     - The temperature ramp pinned the code with the band kept.
     - blocks ramp rows
     - Drift at most 15 %; band chosen by the room it leaves.
     - Bench ``model`` (rows ramp_lol and ramp_error, every corner, locked at each end of the ramp). Forcing each candidate band in turn is not run yet.
   * - DR9
     - The replica rule traded ramp_error against replica_still.
     - blocks ramp_error or replica_still
     - Replica follows the average of the search results and moves one code when the average leaves
       levels centred half a code above its code by one code either way (DR21).
     - The rule is in the logic and the model machine (logic bench, dither and far-segment cases);
       bench ``model`` judges replica_still and ramp_error at every corner in CI with the lock
       point on a code boundary.
   * - DR10
     - The mismatch budget failed lane_skew on its own numbers.
     - blocks lane_skew
     - Unit sigma at most 2 ps; large starving devices; long switching devices.
     - Benches ``taps`` and ``lanes``, 20 samples at tt in CI. lane_skew is met (3.93 to 23.05 ps);
       tap_spacing is missed (43.36 to 64.68 ps), by tap 0 (DR30) and by a spread of 7.1 ps in
       pairs 1 to 7, and stands on the pending list.
   * - DR11
     - The loop bench would overrun the CI budget.
     - blocks lock rows by time-out
     - Tracking-mode start from preset codes; wall time printed by every loop run.
     - The loop bench prints the wall time of each of its runs; the whole-deck rate is in the loop page.
   * - DR12
     - Crowbar current left little power margin.
     - costs margin
     - Tap buffer's first stage sized for the slow edge; power measured per block.
     - The loop bench prints the power of every block on its own supply.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the line free-running and tap 8 leading by 200 ps at 500 MHz, the detector releases its decision at the reference fall, when the flop samples it, so the search can discard the right half.
     - breaks function
     - Every decision is a first-edge decision. One-shot gates hold both detector inputs high after their first edge, so the decision holds until the logic drops ``launch``.
     - Fixed. Bench ``detect`` checks that every decision holds until it is read and resets after, with taps on both sides of one period; in its first round tap 5 leads E1 by 40 % of a period.
   * - R2
     - ``launch`` and ``arm`` came from logic clocked at one eighth of the reference with no retiming, so in_stage and the arm gate could select edges that are not adjacent, and a tap delay of 1.5 periods could read as under one.
     - breaks harmonic freedom
     - ``launch`` is retimed by a flop on the falling reference edge and ``arm`` by a second flop one reference cycle later, both in the core.
     - Fixed. Bench ``detect`` raises ``launch_req`` at three phases of the reference period (0.1, 0.55, where the flop samples, and 0.8) and prints the margin left before E0 for each.
   * - R3
     - Moving the live replica code from 63 to 64 changes all seven bits while edges are in the line. Skewed bits can give a unit code 0 for a moment (up to 80 ps on one edge, against 25 ps).
     - blocks ramp_error
     - Latch replica and lane codes at each unit from its own tap, so that all bits change between its edges.
     - Still open, and on the pending list (``replica_code_retiming``), with its transistor bench.
   * - R4
     - The shared bias drives about 27 pF; 80 ns of start-up and 48 ns a band were too short, so the band search judged tap 8 on a moving bias.
     - breaks function
     - The logic waits ``BIAS_WAIT`` logic cycles after enable and ``BAND_WAIT`` after every band change. With its filter capacitors the bias generator needs a boost while it settles; boosted, it settled to 0.5 % in 2.35 us after enable and 470 ns after a band change at ss_hot (reduced settling deck with the 48 units' starving devices, schematic), so ``BIAS_WAIT`` is 221 cycles and ``BAND_WAIT`` 45, both counted at 600 MHz with 25 % margin; the model uses the same waits.
     - Fixed in the logic and the model. The settling is measured by the bias generator bench; a transistor cold start with lanes attached is not run yet.
   * - R5
     - At a 1000 to 1250 MHz reference the logic clock is 125 to 156 MHz, while the flow would be constrained for 75 MHz, and div8 was specified only to 600 MHz.
     - blocks range
     - div8 divides correctly from 300 to 1250 MHz at every corner (and at 2000 MHz at ss_hot). The flow is to be constrained to 6.4 ns.
     - Partly fixed: the div8 bench covers the divider. The flow constraint is on the pending list (``logic_flow``).
   * - R6
     - Two yes/no results per band (codes 0 and 127) cannot tell which band leaves the most room, so a fast part can lock with 1 % of room.
     - blocks ramp rows
     - Tap 8 is measured in each band at code 54; the slowest band still early there is taken (band 0 if none), and codes 0 and 127 are checked in that band only.
     - Fixed in the logic and the model; the logic bench checks the band of every cold start.

Review of the revision after the first loop
-------------------------------------------

The first loop on transistors locked at tt and ff_cold but not at ss_hot. The revised plan
(minimum-length switches, starving devices that set the current, code latches, bias settling,
a decision every two logic cycles) was read once more by calculation. Its five findings, and the
repairs that the review of the first loop asked for, are below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR13
     - Code latches on the replica and lanes but not on the main line make the replica about 30 ps
       slower than the main line at one code.
     - blocks static_phase_error
     - A ``code_latch`` at every unit of every line, so all unit outputs carry the same load.
     - Not covered yet. The latch and the code bench were built twice at block level (main against
       replica 18.2 ps and then 22.33 ps at tt on two earlier units, limit 2 ps) and are
       kept out of the lines until their rows are met; see the pending list
       (``replica_code_retiming``). Apart from the latches, the main line's first edge was about
       30 ps slower than the running replica at one code, because a starved output still lacks
       about 25 mV of its rail half a period after its edge (edge train deck, delay unit failure
       notes); finishing devices tried in the unit cut that to 4 to 10 ps and are not in the cell
       yet.
   * - DR14
     - Latches clocked at eight phases can catch a half-changed code, and phases 5 to 8 jump
       79 ps for a cycle.
     - breaks function
     - A line register on tap 0 takes ``code_rep`` through a four-phase handshake, and each unit's
       latch takes the previous unit's code on its own edge.
     - The logic drives ``rep_req`` and reads ``rep_ack`` (logic bench). The transistor case of the
       code bench moved edges by 393 ps and then 36.09 ps on a 63 to 64 change at tt on two
       earlier units (limit 15 ps), because a bit set while its output is high pulls that
       output down; not covered yet, on the pending list.
   * - DR15
     - The bias generator's noise is common to every unit and adds linearly, about 6 ps against 3.
     - blocks jitter
     - ``vbn`` and ``vbp`` filtered by res_high_po resistors into MIM capacitors of 50 and 100 pF,
       with a self-timed bypass and boost while the bias settles; the estimate runs on a whole line
       with the real bias generator.
     - Bench ``jitter`` (row jitter, ss_hot, in CI) prints the common and the own parts apart:
       0.703 ps rms in the clean-clone CI run of this revision (own 0.409, common 0.572,
       schematic), an estimate from simulated sensitivities and device noise.
   * - DR16
     - Span, D(0) window and band ratio did not close at their own limits.
     - blocks band_cover or static_phase_error
     - Span 1.75 to 1.78, bands 1.11 to 1.12 apart, one band's corner spread at most 1.5:1, band 0
       at ss_hot early at code 54 at 500 MHz.
     - Bench ``line`` prints span, band ratios, D(0) of every band and whether band 0 is early at
       code 54, at every corner. band_cover and band_overlap are met at every corner and at the
       four crossings, and the step at the lock code (8.1 to 9.6 ps); the span (1.78 to 1.95, above
       the plan's range since DR32), the band ratios at ss_hot and ff_cold, and band 0 early at
       code 54 at ss_hot are not, and stand on the pending list.
   * - DR17
     - The lock budget was exactly 600 cycles and undercounted its steps.
     - blocks lock_time (stretch)
     - A band wait apart from the enable wait, the code-127 check read with the coarse taps, the
       count made in the model with band 0 chosen and the lock point on a code boundary.
     - Bench ``model`` prints lock_cycles at 400, 500 and 600 MHz. The count is over 600 because
       the bias waits follow the bias generator's measured settling; printed as unmet.
   * - L1
     - Rows logic and logic_reset were also asserted by the project's own tests.
     - duplicate judge
     - The two tests were removed; the Verilator run of the logic bench stays as a test.
     - ``tests/test_rtl.py``.
   * - L2
     - The replica line and lanes carry a continuous clock, but the line bench swept only at 250 MHz.
     - blocks duty
     - The line bench runs the chosen band at 400 MHz where the line gives 2.5 ns and at 600 MHz
       where it gives 1.667 ns, and prints the duty of every tap.
     - Bench ``line`` (stretch row duty), every corner.
   * - L3
     - ``code_main`` changed on the edge that raised ``launch_req``, about 2 ns before the edge
       entered the line.
     - costs static error
     - The logic applies ``code_main`` one logic cycle before ``launch_req`` rises.
     - Logic bench (every decision). The transistor comparison against a code held 100 ns is in
       the code bench, not yet in the lines (pending list).
   * - L4
     - The static error was averaged while still settling (-8.9 ps at cycle 3, -2.4 ps at
       cycle 19).
     - costs margin
     - The transistor run lasts 48 cycles; the error is judged only when its cycle-to-cycle drift
       is under 0.05 ps, and the drift is printed with it.
     - Bench ``loop`` (``static_drift_ps``), every corner.
   * - L5
     - Every tap's period alternated by about 0.55 ps although the source was exact.
     - deterministic jitter
     - The divider's first stage loaded ``ck`` differently on alternate cycles. Two inverters now
       isolate it.
     - Bench ``loop`` (``period_alternation_ps``) and the div8 block bench.
   * - L6
     - CI took 41 minutes because the loop bench ran its runs one after another.
     - blocks CI
     - The settling and transistor runs go side by side. The lock code now comes from a predicted
       search in one ngspice session (DR23).
     - Bench ``loop`` prints the wall time of each run.
   * - L7
     - On a filter held only by the lines' gates, a running replica moved the idle main line by
       54 ps at tt, so the loop's transistor run read a decision wrong and lock_typical was missed.
     - breaks lock
     - MIM capacitors of their own on ``vbn`` and ``vbp`` (about five times the lines' gates), the
       filter resistors cut to a tenth, and the unit current raised 11 % to return the speed that
       the lines' own kicks had given them.
     - Block bench ``bias_activity`` at tt (``make block BLOCK=bias_activity``) and bench ``loop``
       (``transistor_wrong_decisions``, ``main_first_edge_in_core_ps``).

Review of the corners
---------------------

The second revision locked at every corner, and the plan was read once more against its runs, with
short decks on the schematic where a finding needed a figure. The findings that concern the
benches, the model and the logic are below. Those of the launch, the tap 0 path and the code
latches (DR18 to DR20, DR25 to DR28) are not taken into the design yet and stand on the pending
list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR21
     - The replica's hold rule left half a code of margin against dither (18 of 60 model runs moved
       it on an ff_cold-like table), the model used a constant 3 ps line noise and detector offset,
       and the logic bench passed four wrong designs.
     - blocks replica_still
     - The average runs on every result from the start, the replica takes its whole part at lock,
       and the move levels are centred half a code above the replica code, one code either way.
       Line noise and detector offset are set to the specification's 3 ps jitter limit and the
       plan's 3 ps detector budget as bounds, and stated. Logic bench cases at 380, 390, 402 and
       430 MHz and with a forced band.
     - Bench ``model`` at every corner in CI, rows replica_still and ramp_error (model page). Each
       of the four wrong designs fails the logic bench (logic page).
   * - DR22
     - Mismatch between the main and the replica line was in no row.
     - hides a risk
     - The taps bench prints the replica's last-tap error for each sample with the code found on the
       sample's own main line.
     - Bench ``taps``, 20 samples at tt in CI: mean -1.35 ps, standard deviation 7.43 ps (mismatch
       page).
   * - DR23
     - Rows judged outside CI were never met, and CI took 65 minutes without them.
     - blocks sign-off of seven rows
     - KLU on every transient deck, never on ``.noise``; lock points predicted from the bench's own
       first-edge runs and confirmed by the code below (4 to 6 runs against 10 or 11); the model
       bench's decks split by the free memory; the jitter bench at 50 kicks; a count-only divider
       bench for the divider fault; five bench runs at a time.
     - The clean-clone CI run of this revision judges every row built so far in 48 min 26 s on 8
       cores (README).
   * - DR29
     - The harmonic bench was estimated at about 90 minutes of processor time.
     - refuted
     - None. It starts from a preset band with the monitor opened and short waits.
     - Bench ``harmonic`` took 523 s in the clean-clone CI run of this revision.
   * - DR30
     - Tap 0 comes from the input stage, whose sharp edge makes its tap buffer about 100 ps faster
       than one on a starved unit's edge, so phase 0 sits apart.
     - blocks tap_spacing
     - A dummy unit 0 on the same bias in every line and reference path. Not built yet.
     - Not covered yet. Bench ``taps`` shows it in every sample (tap 0 to tap 1 at 281.1 to
       297.3 ps); pending list.
   * - DR31
     - Kit devices written with ``m=N`` carried the mismatch of one device, since the kit's mismatch
       divides by the square root of l·w·mult.
     - makes mismatch rows pessimistic
     - ``mult=N`` beside every ``m=N`` in the bias generator and the delay unit, with the same
       nominal.
     - Benches ``taps`` and ``lanes``: every one of the 20 samples brackets one period in band 0
       or 1 at codes 57 to 79, with the main line's first edge at the lock code 2000.2 to
       2008.4 ps (taps).
   * - DR32
     - Passives against transistors: no band covered the period (-70 and -36 codes).
     - blocks band_cover
     - Triode nfet in the reference core, no base load, bands 1.14 apart.
     - Bench ``crossings`` in CI, with the finishing devices (DR33) and band 2 placed (DR36).
   * - DR33
     - The ramp error came from the first-edge table; the running replica missed by 56 to 82 ps.
     - blocks ramp_error
     - Finishing devices in each unit half; the model reads a running replica table.
     - Bench ``model``: 24.50, 24.84 and 16.63 ps.
   * - DR34
     - Released ``outp`` divider nodes leave the rails by 0.73 V; bank devices carry 2.62 V.
     - exceeds device range
     - None; the best try worsened the static error by over a tenth.
     - Bench ``bank``, rows bank_device_voltage and bank_node_excursion (pending).
   * - DR35
     - A lock point on a code's delay moved the replica after lock in up to 6 of 16 runs.
     - blocks replica_still
     - Levels a code outside the code while the average settles, then centred on it.
     - Bench ``model``, row replica_still_boundary. ``make replica-sweep`` still moves it once in 2,016 runs at tt and ss_hot.
   * - DR36
     - At ff, 1.71 V, 125 C with low passives the finishing devices' load left 3 codes.
     - blocks crossing_band_cover
     - Band 2 cut to 1.11 times band 3's current, into that window.
     - Bench ``crossings``: 7, 9, 4 and 14 codes.
