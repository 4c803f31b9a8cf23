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

Seen: at ss_hot the convex fit puts band 1 code 63 too fast by 5.9 ps at 125 C and 5.3 ps at 25 C
(tap 8), over the bench's 5 ps bound, so the bench stops there with an error after measuring. At
tt and ff_cold the same fit stays within 2.34 ps.

Cause: not found yet. The middle of the bank at ss_hot is slower than a curve through the single
bits and code 127 gives, and no mid code is measured in any band to pin it.

Fix: not made. The bound stays at 5 ps. A mid code measured in every band (code 64, three more
runs a temperature) with its own check codes is the next step, within the bench's time budget.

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
