Mismatch benches: design failures
=================================

Last unit of a line faster than the others
------------------------------------------

Seen: in a 16-period run of the replica deck (tt sample 1, band 0, code 17), the spacings from
tap 0 to tap 8 were 253.7, 245.1, 253.5, 263.9, 250.0, 261.9, 259.5 and 203.8 ps, so the
spacing error was 46.7 ps against the specification's 12 ps, nearly all of it on the last pair.

Cause: units 1 to 7 each drive the next unit's input and a tap buffer, while unit 8 drives its
tap buffer alone. Its output node is lighter by one unit input, and it switches about 50 ps
sooner. The main line is built the same way, so the lock search takes this into account and the
last-tap error stays small; only the spacing of the last pair shows it.

Fix: not in the benches. The line needs the missing load on unit 8 (a dummy unit with its bias
off, as the reference path has behind its input stage), in ``line`` and so in every line. Row
tap_spacing stays pending with this figure.

A replica that copied the main line's mismatch
----------------------------------------------

Seen: while the replica deck was planned, an operating-point test showed that two decks with
the same seed give equal ``vbn`` (within 1 uV) when the reference buffer and the bias generator
come first in both, whatever follows, and 38 mV apart between two samples.

Cause: ngspice draws the mismatch instance by instance in the order of the deck. A replica deck
with only the bias generator in front would have given the replica line exactly the main line's
draws, and one without the bias generator first would have given the bias another draw than
the lock search had.

Fix: the replica and lane decks start with the first-edge deck's instances in its order (the
main line, empty, included), and each bench fails when its ``vbn`` at the operating point
differs from the lock search's by 1 mV or more.

Lock search cost
----------------

Seen: the lock search took 656 s for sample 1 at tt, about 73 s a probe over nine ngspice runs,
of which some 50 s is netlist expansion.

Cause: the loop bench's first-edge function writes and runs its whole deck for a fixed list of
points, so each step of a bisection is a new ngspice run and a new expansion of the kit's
models for about 1,300 devices.

Fix: none yet. A deck builder split from the loop bench's first-edge function would let one
ngspice run make the whole search interactively, with one expansion, and cut the search to
about 5 minutes a sample.
