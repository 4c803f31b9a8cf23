Mismatch benches: design failures
=================================

Tap 0 apart from taps 1 to 8
----------------------------

Seen: in every sample of the taps bench at tt on this revision (``signoff sim`` with 20 samples,
schematic) the worst pair is tap 0 to tap 1, at 286.8 to 308.7 ps against 250 ps, so the spacing
error of row tap_spacing is 36.78 to 58.72 ps against 12 ps. In a rerun of the replica deck on
samples 1 and 19 with the unit outputs saved, tap buffer 0 took 138.2 and 142.0 ps from its inputs'
crossing to its output, and tap buffers 1 to 8 took 222.7 to 256.6 ps.

Cause: tap 0 is taken from the input stage. Its tap buffer sees the input stage's sharp edge and is
faster than a buffer on a starved unit's edge, while every other tap buffer sees a unit's edge. The
main line is built the same way and the loop trims tap 0 to tap 8 to one period, so the eight units
are trimmed to one period less that difference and phase 0 sits apart.

Fix: not made yet. A dummy unit 0 on the same bias ahead of unit 1 in every line and reference path
(or an input stage that ends in a starved stage) would give every tap buffer a unit's edge. Its
power must then be counted. Row tap_spacing stays pending.

Tap buffer spread on starved edges
----------------------------------

Seen: in the same run, pairs 1 to 7 spread with a standard deviation of 8.2 ps over the 20 samples,
against about 3 ps in the mismatch budget, and the worst of them lies more than 12 ps from its
sample's mean in 9 samples. In a rerun of the replica deck on samples 1 and 19 with the unit outputs
saved, the units' own spacings spread by 1.81 and 1.49 ps and the delays of tap buffers 1 to 8 by
6.42 and 10.35 ps.

Cause: not analysed further. The spread lies between a unit's output crossing and its tap buffer's
output, so it is the tap buffer's mismatch on a slow starved edge, or a difference between a unit's
two output slopes that the tap buffer weighs unequally.

Fix: none yet. Row tap_spacing stays pending for this as well as for tap 0.

Last unit of a line faster than the others
------------------------------------------

Seen: on the previous delay unit the taps bench at tt (``signoff sim`` with 2 samples, schematic)
gave 203.4 and 198.5 ps for tap 7 to tap 8, about 50 ps short of the other pairs.

Cause: units 1 to 7 each drive the next unit's input and a tap buffer, while unit 8 drove its tap
buffer alone.

Fix: every line now has a dummy unit with its tap buffer after unit 8. On this revision the last
pair is 232.6 to 260.5 ps in the 20 samples, within the spread of the other unit pairs.

Multiplied kit devices with the mismatch of one device
------------------------------------------------------

Seen: a second mismatch sample's main line ran 54 % slower than nominal, and no band reached one
period at tt.

Cause: the kit's mismatch divides by the square root of l·w·mult, and ngspice's ``m=N`` on a
subcircuit instance does not set the model's ``mult``. A device written with ``m=N`` alone drew the
mismatch of one device, √N too large. The bias generator's core nfet (0.6 by 0.15 um, ``m=40``) gave
40 mV of threshold spread over eight seeds, and 6 mV with ``m=40 mult=40``.

Fix: every kit device with ``m=N`` in the bias generator and the delay unit also carries ``mult=N``.
Every sample of this revision's runs finds a bracketed lock code.

A replica that copied the main line's mismatch
----------------------------------------------

Seen: while the replica deck was planned, an operating-point test showed that two decks with the
same seed give equal ``vbn`` (within 1 uV) when the reference buffer and the bias generator come
first in both, whatever follows, and 38 mV apart between two samples.

Cause: ngspice draws the mismatch instance by instance in the order of the deck. A replica deck with
only the bias generator in front would have given the replica line exactly the main line's draws,
and one without the bias generator first would have given the bias another draw than the lock search
had.

Fix: both decks start with the reference buffer and the bias generator, and the replica deck puts
the main line, empty, in front of the replica. Each bench fails when its ``vbn`` at the operating
point differs from the lock search's by 1 mV or more.

Lock search cost
----------------

Seen: on the previous revision the lock search took 644 and 630 s in the two samples of the taps
bench at tt, about 70 s for each of its nine ngspice runs, of which some 50 s was netlist expansion.

Cause: each step of the bisection was a new ngspice run and a new expansion of the kit's models for
about 1,300 devices.

Fix: the search is now one ngspice run that makes the band probes and the bisection inside ngspice,
with one expansion. It took 119 to 213 s a sample in this revision's runs.

Lanes deck killed for memory
----------------------------

Seen: in the first lanes run at tt (``signoff sim`` with 2 samples, schematic), the kernel's
out-of-memory killer stopped ngspice on sample 2's lanes deck at 9.76 ns of 12 ns, 23 minutes in,
with 4.9 GB resident, while other simulations shared the machine's 23 GB.

Cause: the kit's transistor models are subcircuits that carry every size bin and the mismatch
parameters, so each of the deck's 5,700 devices held about 0.85 MB of model data.

Fix: the lanes deck no longer carries a copy of the main line, and each lane keeps only the input
stage on its tap 8, which takes away 1,300 and 1,280 kit instances. Left out, the input stages of
taps 0 to 7 moved tap 8 by 0.004 ps at most (mismatch page). A lanes sample now peaks at
2,103 MB.
