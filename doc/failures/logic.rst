Logic failures
==============

Reset never reached the logic in the bench
------------------------------------------

Seen
   In the first ``logic_tb`` run the first case kept band 3 and locked at code
   18 at 500 MHz, and ``retries`` read unknown. Later cases were correct.

Cause
   The bench declared ``rst_n`` low, which gives no falling edge, and its
   ``div8`` model holds ``clk_logic`` still during reset as the transistor
   divider does. The flops saw neither an asynchronous nor a clocked reset and
   started from unknown values.

Fix
   The bench drops ``rst_n`` after time zero. The logic already depends on the
   asynchronous assertion, which the documentation now states. The reset value
   of ``band`` was changed from 3 to 0 so that every reset value is 0, and a
   Verilator model, whose state starts at zero with no reset edge, starts in
   the reset state.

Lock delayed on a code boundary
-------------------------------

Seen
   The preset case 60 codes above the lock point did not lock within 300 logic
   cycles, though the window had reached the lock point. The results
   alternated between 66 and 67.

Cause
   With the first line base delay (1.25 ns) the 500 MHz lock point sat 0.2 ps
   from the boundary between codes 66 and 67, and the 2 ps rms decision jitter
   made each result a coin toss. Seventeen tosses hold no three equal in a row
   about 4 % of the time. The rule of three agreeing results is slow on a
   boundary, which is the case that design review finding DR9 describes for
   the replica.

Fix
   The bench line base moved to 1.24 ns so that its 500 MHz cases do not sit on
   a boundary. A fixed limit of 400 cycles for cases with jitter failed again
   once two more cases shifted the random stream (the 400 MHz slow-line case
   took 404). Cases with jitter now wait up to 1500 cycles for lock, and only
   the cases without jitter hold the exact lock time. The replica averaging
   rule, not yet built, is the design fix for the replica.

Preset code wrapped in the bench
--------------------------------

Seen
   After the line base change the "60 codes above" preset case passed while
   testing a preset code of 0.

Cause
   The ideal code plus 60 was 128, which the 7-bit cast wrapped to 0.

Fix
   The bench clips the preset code to 0 to 127, and the two far presets are
   now named by their codes (127 and 0). A check that each tracking round opens
   at the last result was added, and it catches a window shifted by one code at
   either end.

Co-simulated logic acted one cycle early and 1 ns late
------------------------------------------------------

Seen
   In the first preset d_cosim deck ``bias_en`` rose at 83 ns, one logic cycle
   earlier than expected and 1 ns after the clock edge.

Cause
   The deck released ``rst_n`` on a clock edge, so the synchroniser took it one
   cycle early, and the ``delay`` parameter of d_cosim defaults to 1 ns.

Fix
   ``rst_n`` is released between clock edges and the model has ``delay=10p``.
   ``bias_en`` then rose 98.1 ns into the run, on the third edge after release.

Verilator stopped on bench warnings
-----------------------------------

Seen
   Verilator refused to build ``logic_tb`` with TIMESCALEMOD and ZERODLY
   warnings.

Cause
   The RTL has no timescale while the bench does, and the bench has delays
   computed at run time.

Fix
   The build passes ``--timescale 1ns/1ps`` and ``--no-sched-zero-delay``. The
   RTL stays without a timescale.

Replica average could not reach the code above
-----------------------------------------------

Seen
   While the averaging rule was written, before its first run, the step of
   the average was computed for a lock point that moves up one code.
   With an arithmetic shift the step is rounded down, so an average less than
   2\ :sup:`m` / 256 of a code below the next code never moved again, and
   ``code_rep`` could never move up. Downward steps did reach the code below.

Cause
   An arithmetic right shift rounds towards minus infinity, which favours one
   direction.

Fix
   The step is rounded away from zero in both directions, in ``replica`` and
   in the machine. ``tests/test_model.py`` moves the lock point up by one code
   and checks the time the replica takes for two averaging lengths.

Enable copied across clock domains without a synchroniser
----------------------------------------------------------

Seen
   In the first draft of the register block the loop copied every register
   field directly from the ``pclk`` domain on each cycle of the reset state, so
   that the machine could start from the register values. A host write of
   ``enable`` while the loop waited in the reset state could then be caught
   between its old and new values by the flop that lets the loop start. It was
   found by reading the draft before its first run.

Cause
   A direct copy is only safe while the source holds still, which is true
   across the release of ``rst_n`` but not while the loop is disabled.

Fix
   The direct copy is made on the first edge after ``rst_n`` only. Every later
   change travels on the handshake bus, which holds still until the copy is
   acknowledged.

Stale configuration replayed after reset
----------------------------------------

Seen
   Reading the same draft: a write before the release of ``rst_n`` started a
   transfer that the stopped loop could not acknowledge. A second write then
   left the bus one write behind. After the release the loop copied the
   latest registers directly, then the stale bus, then the latest again.

Cause
   The ``pclk`` side of the crossing was reset by ``presetn`` only, so a
   transfer could be in flight across the loop's reset.

Fix
   The ``pclk`` side of the crossing is reset by ``rst_n`` (through its own
   synchroniser), so no transfer is in flight when the loop starts, and one
   transfer of the current registers follows the release.

Decision path far longer than a logic cycle
-------------------------------------------

Seen
   A rough timing check of the first complete logic (Yosys mapping to the ss,
   100 C, 1.60 V Liberty, OpenSTA without placement, ``clk_logic`` at 6.4 ns)
   gave 22.6 ns on the longest path into the sequencer's registers, and
   13.7 ns through the replica's average. After OpenROAD's buffering and sizing
   the worst slack was still -1.29 ns.

Cause
   The read edge ran the whole search step in series after tap 8: the middle
   code, the next bounds, the end test, the window around the result with its
   clamps, and the middle of the new window. The replica subtracted, rounded,
   shifted and added the average in the same cycle as the result.

Fix
   Both outcomes of a search step, with the window around either result, are
   prepared from the flops during the decision and held from the launch, so
   tap 8 only selects one. The window edges come from two flags (every answer
   early, every answer late) instead of comparisons with the result, and the
   three window outcomes are formed side by side from half the window, carried
   one-hot across the crossing. The replica takes a result a cycle after it is
   found and adds the step a cycle later, with the rounding folded into a
   carry. The machine follows the replica's two stages and takes a result's
   window size at the launch, as the RTL now does. The same check then gave
   +0.02 ns (-1.03 ns before OpenROAD's timing repair).

Four wrong designs passed the bench
-----------------------------------

Seen
   Design review finding DR21 found that the logic bench passed four wrong
   designs: the reach check raising ``oor_hi`` where it must raise ``oor_lo``,
   the monitor's ``oor_lo`` tied off, a first probe that never moves to band
   3, and a forced band ignored.

Cause
   Every case ran at 500 MHz or above, or with a line that no band reaches,
   so no case read a failed code-127 check, the monitor's low flag, an early
   first probe or a forced band.

Fix
   Five cases were added: a line too fast for 380 MHz, 390 MHz, 402 MHz
   (band 3 kept), 430 MHz (band 2 kept after a probe of band 3) and band 3
   forced at 500 MHz. Each of the four edits, applied to a copy of the
   project, then failed the bench (logic page).


Replica stepped once after a lock on a code's delay
---------------------------------------------------

Seen
   With 2 ps rms reference jitter alone and the period within 0.6 ps of the
   lock code's first-edge delay, the replica code changed once within 4096
   reference cycles of lock in 15, 6 and 11 of 80 runs at tt, ss_hot and
   ff_cold (bench model's replica_still_boundary scenario on the first-edge
   tables of the model bench runs of the revision before the fix, model).
   Row replica_still, whose lock points sat mid-way between the levels, never
   showed it.

Cause
   At lock the replica took the code under an average of the few results
   since the start, and its levels sat half a code above that code, one code
   either way. Where the lock point lies on a code's delay the results dither
   between two codes and their mean settles near the upper edge of the lower
   code, so a lock-time average a little above it put the replica one code
   high with the mean just past its lower level.

Fix
   Three tries, each on the same tables (model). The sweeps of tries 1 and 2
   were exploratory scripts of the boundary scenario, not kept.

   1. Levels centred on the average at lock until the first move. The
      boundary runs held, but a sweep across a whole code at tt moved the
      replica in 12 of 1056 runs with the lock point mid-code, because the
      lock-time average still carries the approach from the first search
      result, up to a code from the agreed one.
   2. No move at all for 2\ :sup:`m + 2` results after lock, then levels
      centred on the settled average kept within the code. Three of 3104
      sweep runs moved, but the loop bench's step response on the tt table
      (the machine's settling run, noise-free) settled 2036 cycles after the
      step instead of 1012 and ended on 60 rather than 58, because the 2 %
      step lands inside the hold.
   3. Kept: for those results the levels lie a whole code outside the code
      and any move ends the hold, then the anchored levels of try 2. The
      step response settles 1012 cycles after the step as before, the ramp
      errors stay at 24.51, 24.86 and 15.86 ps, and the row's 80 runs a
      corner hold, those that locked one code above the code under the
      settled mean (the case that failed) with 0.074 to 0.27 codes to spare
      (bench model at each corner on 39f8a43, model).

   ``bench/replica_sweep.py`` on the same tables, 21 periods across a code step
   either side of the lock code's delay with 96 seeds each (2016 runs a
   corner, where ``make replica-sweep`` runs 32), moved the replica in one run
   at each corner. In each the loop had locked on three results of a code
   that later results seldom give (65 where they average 64.2 at tt), and the
   replica returned to the code under the average once that left its code by
   a whole code. The median of the closest approach to a level was 0.72 to
   0.74 codes, and the least in a run that held 0.016 codes. On the tables of
   the clean-clone CI run of 5ec6286, where band 2 carries less current, the
   same sweep moved the replica in one run at tt and one at ss_hot and in
   none at ff_cold, and the least margin in a run that held was 0.027 codes.
   Both moves are of the same kind: lock took 65 at tt where the average
   settled at 64.3, and 48 at ss_hot where it settled at 47.2, and the
   replica stepped down once (periods 1.8 ps under code 64's delay and
   3.5 ps under code 47's). The row's lock points do not show it, so the
   figure of the row holds only at the lock points run.
