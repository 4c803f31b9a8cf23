Harmonic bench: failures
========================

Verilator options taken by ngspice
----------------------------------

Seen: the first build of the bench's library printed "ngspice: invalid option -- 'G'" for every
letter of the parameter overrides, and Verilator ran without them.

Cause: ``ngspice vlnggen`` passes on only the arguments that follow ``--``. Before it, ngspice reads
them as its own options.

Fix: the bench calls ``ngspice vlnggen -- -GBIAS_WAIT=1 -GBAND_WAIT=1 --top-module harmonic_cosim``
followed by the sources.

Four minutes of set-up for ten nanoseconds
------------------------------------------

Seen: the first deck ran 62 ns at 1000 MHz in 18 minutes. Cut to 10 ns, it spent 181 s expanding
subcircuits and 60 s parsing, then 105 s on 991 time points (256 rejected), with the Sparse solver.

Cause: three things. The bench's decks were run with ``ngspice -b -n``, which skips the folder's
``.spiceinit``, so ``ng_nomodcheck`` was not set and every kit fet's model was checked. The
XSPICE bridges make ngspice cut ``trtol`` from 7 to 1 ("Reducing trtol to 1 for xspice 'A'
devices"), which more than doubles the time points against the detect bench's decks. And the
deck did not ask for KLU.

Fix: the bench writes a ``.spiceinit`` with ``ngbehavior=hsa`` and ``ng_nomodcheck`` into every
run folder and runs ngspice without ``-n``, and the deck sets ``klu`` and ``xtrtol=7``. The same
10 ns then took 18 s of expansion, 6 s of parsing and 409 time points (12 rejected). The
transient itself stayed near 7 s of wall time per nanosecond at 1000 MHz on a machine loaded by
about eleven processes on eight cores, because device evaluation dominates.

Bias waits longer than the run
------------------------------

Seen: with the logic's waits (``BIAS_WAIT`` 96, ``BAND_WAIT`` 43) the search to the flag takes
150 to 190 logic cycles, 1.5 us at 1000 MHz and 4 us at 300 MHz, which at the rate above is
hours.

Cause: the waits cover the bias generator's settling after enable and after a band change, and
they are counted in logic cycles, which are 26.7 ns long at 300 MHz.

Fix: the bench's wrapper sets both waits to one cycle, and the bias generator is enabled from the
operating point. Band changes still happen in the run with no time to settle, so every decision
prints the bias error at its launch and the first-edge delay of tap 8, which shows how far the
decision lies from one period.

300 MHz run past the bench's time
---------------------------------

Seen: the first whole run at tt took 1346 s of wall time against 20 minutes. The 1000 MHz run
(145 ns, 5754 time points) took 796 s and the 300 MHz run (478 ns) 1318 s.

Cause: both runs span about 145 reference periods, but at 300 MHz the half periods between edges
are 1.67 ns long and were paced by the 40 ps largest step.

Fix: the largest step is now 100 ps, since the steps at the edges are set by the truncation error.
The rerun made the same 1000 MHz decisions in 23 minutes, but its 300 MHz run had not finished
after the bench's 30-minute time-out, with 13 to 18 other processes on the machine's eight cores
against about eleven in the first run. The gain is not measured, the bench's time-out is now 60
minutes, and the wall time stays open.

Line reaches one period at 300 MHz
----------------------------------

Seen: in the first whole run at tt, the 300 MHz search kept band 3 and read tap 8 late at code 127
(first edge 1.033 periods, 3.44 ns, after tap 0). The reach check passed, the logic started the
locking search (codes 103 and 115 read early) and no flag was raised, so ``wrong_outcomes`` was 1.
1000 MHz gave ``oor_hi`` with no lock.

Cause: the present delay unit's slowest setting (band 3, code 127) is slower than 3.33 ns at tt,
so the first-edge check finds the reference in reach and the loop would lock on the fundamental.
This is a lock at 300 MHz, not a harmonic one, but the row requires the flag there.

Fix: not made in this bench. The row holds only when the main line's first edge at band 3, code
127 stays below 3.33 ns at tt, which the redesigned delay unit has to meet.
