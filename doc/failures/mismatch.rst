Mismatch benches: design failures
=================================

Last unit of a line faster than the others
------------------------------------------

Seen: in the taps bench at tt (``signoff sim`` with 2 samples, schematic), the spacings from
tap 0 to tap 8 of sample 1 (band 0, code 17) were 253.0, 244.6, 252.9, 263.3, 249.4, 261.4,
258.9 and 203.4 ps, so the spacing error was 46.65 ps against the specification's 12 ps, nearly
all of it on the last pair. Sample 2 was the same with 198.5 ps.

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

Fix: both decks start with the reference buffer and the bias generator, and the replica deck
puts the main line with its loads, empty, in front of the replica, in the first-edge deck's
order. Each bench fails when its ``vbn`` at the operating point differs from the lock search's
by 1 mV or more.

Lock search cost
----------------

Seen: the lock search took 644 and 630 s in the two samples of the taps bench at tt, about 70 s
for each of its nine ngspice runs, of which some 50 s is netlist expansion.

Cause: the loop bench's first-edge function writes and runs its whole deck for a fixed list of
points, so each step of a bisection is a new ngspice run and a new expansion of the kit's
models for about 1,300 devices.

Fix: none yet. A deck builder split from the loop bench's first-edge function would let one
ngspice run make the whole search interactively, with one expansion, and cut the search to
about 5 minutes a sample.

Lanes deck killed for memory
----------------------------

Seen: in the first lanes run at tt (``signoff sim`` with 2 samples, schematic), the kernel's
out-of-memory killer stopped ngspice on sample 2's lanes deck at 9.76 ns of 12 ns, 23 minutes in,
with 4.9 GB resident, while other simulations shared the machine's 23 GB.

Cause: the kit's transistor models are subcircuits that carry every size bin and the mismatch
parameters, so each of the deck's 5,700 devices held about 0.85 MB of model data.

Fix: the lanes deck no longer carries a copy of the main line in front of the lanes, which takes
away 1,300 devices. Lane 0 then takes the main line's draws, which leaves the skew as random as
before. A lanes sample still needs about 4 GB, so three side by side need 12 GB.
