delay_unit: design failures
===========================

Long-channel pfets as the starving devices
------------------------------------------

Seen: with a 10/3.5 um starving pfet the unit took about 1 ns at any usable current, and the
diode-connected fixture pfet needed a gate below ground to carry 100 uA.

Cause: a pfet_01v8 longer than about 0.5 um has a threshold near 1 V at tt, so at 1.8 V there is
almost no overdrive left. A 1/1 um device carries only 22 uA with its gate at ground.

Fix: the starving pfet is 68/0.5 um, which keeps the 34 um2 area and carries 1 mA with its gate
near 0.36 V at tt.

Switching devices of 0.3 um and the unit delay
----------------------------------------------

Seen: with 0.3 um switching devices the code-0 unit delay stayed near 300 ps in a four-unit
chain, against a target of 176 to 203 ps, and rose only 10 % slower for 35 % less current.
The same cell with 0.15 um switches ran at about 170 ps with a span of 2.

Cause: the starved output edge is slow, and the 0.3 um pfet switch of the next unit only
conducts once its gate is about 1 V below its source. Its gate capacitance is also a large part
of the node. A wider switch adds as much load as it adds current.

Fix: partly mended. The bank switches were made smaller (their junctions were 10 fF of the
node), the wire estimate was cut to 3 fF, and the starving devices were made wide enough to
starve lightly. The unit then reaches 190 to 200 ps at tt and at ff_cold, but not at ss_hot
(about 230 ps at 2 mA). The switches keep the 0.3 um length, and the miss stands in
``doc/delay_unit.rst``.

Released bank plates clamped on the first edge
----------------------------------------------

Seen: the first rising edge after the code was set was up to 20 % slower than the falling edge
that followed, and only when bank bits were off. With no bank the two edges were equal.

Cause: a bit released while its output is high leaves the free plate at ground with the output
at vdd. On the next falling edge the plate is pushed about one divider step (bits 0 to 3) or a
whole swing (bits 4 to 6) below ground, and the off switch conducts and clamps it, so the bit
acts as if it were on for that edge. The main line is held with outn high while codes change,
so every decision after a code change would have seen it.

Fix: bits 4 to 6 have a pfet from the plate to the output, on while the bit is low, so a
released cell is shorted and its plate follows the output. On the outn side one ground cell of
each divider returns to the inverted bit, whose rising edge at release puts back the charge
that the grounded middle node was missing. Rise and fall now agree within 1 ps a line.

Carries of bits 4 to 6 out of step
----------------------------------

Seen: with one 0.42 um equaliser on every bit, the line went down by 3.5 ps from code 15 to 16
and up by 21 ps from code 63 to 64 at tt.

Cause: the equaliser and the switch perimeters are a fixed load per bit, about 9 % of a cell,
while bits 5 and 6 carry two and four cells. The dividers had no such load, so bit 4 fell
behind bits 0 to 3 and bit 6 ran ahead of bits 4 and 5.

Fix: every bank device is now a multiple (``m=``) of one switch and one equaliser per cell, and
each divider middle node carries an off pfet per unit of n + 1 sized so that the carry steps
are close to one code.

Span low in the real line
-------------------------

Seen: with a 12 um pull-up switch the line span was 1.71 to 1.74 at tt, against 1.75 at least.

Cause: the switch gates of the next unit are a fixed load that does not scale with the code,
and a wider switch adds more load than speed once its input edge is slow.

Fix: the pull-up switch is 8 um. The span at tt is now 1.83 to 1.84, at the cost of about 2 %
more delay at code 0.

Pulses lost at the slowest setting
----------------------------------

Seen: on a continuous 500 MHz clock at ss_hot, band 0, code 127, unit 8 crossed zero several
times per edge and tap 8 stopped toggling.

Cause: at that setting the unit output edges are longer than half a period, so each unit
shortens the pulse until it no longer reaches the switching point of the next.

Fix: none in the cell (no lock uses that setting at 500 MHz). The line bench sweeps the bands
on a 250 MHz clock and follows each edge through the unit outputs.

First edge lost at the top codes
--------------------------------

Seen: in the loop bench's first-edge line run at tt, band 0 (empty line, 500 MHz clock passed by
the main ``in_stage``), the delay rose by about 11 ps a code up to code 126, and code 127 gave
4.95 ns against 3.26 ns. The steps grew from code 120 (7, 22, 33, 55 and 110 ps). Runs of the
same deck made while the cause was sought lost the first edge in band 3 from code 112 at tt and
in band 0 from code 96 at ss_hot.

Cause: the main ``in_stage`` passed the running clock, so the first edge was the leading edge of
a 1 ns pulse. The two halves of the line are two chains of starved inverters; on a rising input
every ``outp`` rises through its 0.3 um switch pfet, which turns on about 0.4 V later than the
nfet. Each unit shortened the high pulse, and the first one shortened most, because every node
starts from a rail. At code 127 the pulse no longer reached the switching point of unit 8, and the
bench timed the next edge.

Fix: the main ``in_stage`` now passes one edge after each rise of ``launch`` and holds it until
``launch`` falls (its ``once`` port), so the first edge is a single step and no pulse can shrink.
The loop bench's first-edge line run, called for these codes at tt, now gives 3.017, 3.037,
3.059, 3.082, 3.093, 3.105 and 3.115 ns at codes 118, 120, 122, 124, 125, 126 and 127 of band 0,
and 3.403, 3.428 and 3.440 ns at codes 124, 126 and 127 of band 3; at ss_hot, band 0, it gives
3.501, 3.636, 3.752, 3.887, 4.002 and 4.111 ns at codes 88, 96, 104, 112, 120 and 127
(schematic). The unit itself
did not change. Wider switch pfets in their own n-well were tried first; at 12 to 16 um they kept
the first edge to code 127 in band 3 at tt but cut the span to 1.74 and 1.67, and were dropped.
The replica and the lanes still carry pulses, so the pulses lost at the slowest setting (above)
still limit a running line there.

Minimum-length switches too narrow to let the starving devices set the edge
---------------------------------------------------------------------------

Seen: with 0.15 um switches the unit delay moved too little with the starving current. Unit
delay against current (``bench/blocks/unit_current.py`` in an earlier form, tt, schematic, a code-latch
input on every output, fixture diodes fed by an ideal bench current), exponent of the delay
against current at code 0 and span D(127)/D(0):

=====  ====================  ==============  ============  ==================
try    switch n / p (um)     base cells      exponent      span
=====  ====================  ==============  ============  ==================
1      2 / 4                 none            0.37, 0.20    2.26 to 2.13
2      4 / 8                 none            0.60          2.15 to 2.03
3      4 / 8                 3               0.54          1.70
4      6 / 12                2               0.65          1.70
5      6 / 12                1               0.69          1.80 to 1.82
6      8 / 16                1               0.76          1.72 to 1.74
7      7.5 / 15              1               0.72          1.74 to 1.79
=====  ====================  ==============  ============  ==================

The exponents are taken between 0.3 and 0.8 mA (try 1: 0.3 to 0.5 and 0.5 to 0.8 mA) and
between 0.4 and 0.65 mA for tries 3 to 7.

Cause: a starved edge is slow, so the next unit's switch is only partly on while the output
moves. A narrow switch then carries less than the starving current, and the delay follows the
switch rather than the bias.

Fix: switches of 7.5 um (n) and 15 um (p). Their gate load is part of the base load, which the
base cells complete.

Span outside 1.75 to 1.78
-------------------------

Seen: with one base cell the line span was 1.809 to 1.813 in every band at tt (line bench, band
sweeps only, schematic). With one and a half cells and 3 % more band current it was 1.723 to
1.735 at tt, 1.725 to 1.741 at ss_hot and 1.649 to 1.692 at ff_cold.

Cause: the part of the delay that does not scale with the node capacitance (the time the next
unit's switches take to turn on) is larger at ss_hot, at 1.71 V and 125 C, so the span falls
there while the bank follows the capacitor corner.

Fix: none at the time. Half a base cell less would bring tt and ss_hot near 1.77 but leave
ff_cold near 1.70, so the window cannot be met at every corner by the base load alone. The base
load was later taken out altogether so that the bands cover the crossings (bias_gen failure
notes), and the span now lies above the plan's window (cell's page).

A base node without a DC path
-----------------------------

Seen: with the half cell of base load built as two 2 by 2 um cells in series, the node between
them (``base_p``, ``base_n``) carried only capacitors. In the line bench's logs at tt (previous
revision) and in the model bench's -40 C deck the operating point stopped on a singular matrix at
such a node, failed gmin and source stepping, and ngspice fell back to its transient operating
point. In the model bench's first-edge deck the
dummy unit's base nodes were the ones left without ``.ic`` values, and runs of its -40 C deck at
tt and ff_cold started with the line not launched (model failure notes).

Cause: a capacitor divider has no DC solution of its own. Pinning the node by ``.ic`` mended one
deck at a time and left the others to the transient fallback.

Fix: the half cell is one cell to ground, 1.37 by 1.37 um. In the kit's model (AC run of one
cell against the pair with the corner's header) it gives 4.621 fF against 4.623 fF for the pair
at tt, 5.816 against 5.620 fF on the high capacitor corner and 3.615 against 3.758 fF on the
low one. The line bench at tt (``signoff sim signoff/rubato.toml line --corner tt``, schematic)
then solved every operating point by Newton's direct iteration, with no gmin or source stepping
and no transient fallback in any of its eight logs, and gave band_cover 8 and band_overlap 93
codes (8 and 93 before), span 1.712 to 1.743 (1.714 to 1.745 before) and a lock code of 61 in
band 1 (61 before). Without the transient fallback, Newton's direct iteration and gmin stepping
found a second solution of the bias generator at ff_cold in some bands, with vbn near 8 V (model
failure notes). This revision's bias generator, with its filter resistors on res_high_po, does not
show it. An operating-point
deck of ``bias_gen`` with one unit, made outside the benches with this revision's cells, solved
by Newton's direct iteration at the physical point at tt, ss_hot and ff_cold, at -40, 25 and
125 C and in every band (vbn 0.86 to 1.07 V, vbp 0.28 to 0.81 V), where the previous bias
generator with the same unit gave vbn at 7.89 V in band 2 and vbp at -3.73 V in band 3 at ff_cold
and 25 C.

Starved outputs short of their rail after half a period
-------------------------------------------------------

Seen: on the edge train deck (``bench/blocks/edge_train.py``, tt, band 1, code 61, schematic, the line
with its real ``bias_gen`` and tap loads, standing still for 10 ns before launch) the first edge
took 2004.0 ps from tap 0 to tap 8, the next falling edge 1976.0 ps and every later rising edge
1974.2 to 1974.3 ps on a 500 MHz clock. On a 250 MHz clock every edge took 2005.5 to 2006.0 ps.
Every unit was about 4 ps faster from the second edge on, so the change was complete within one
period and was not a drift of the bias.

Cause: an output rising through the starving pfet approaches vdd with a time constant of about
170 ps, against about 120 ps for a fall through the starving nfet. At unit 4, 600 ps after the
input crossing, 89 mV of the remaining 120 mV lay across the starving pfet. At 500 MHz the next
edge reaches a unit 1 ns after the last one, while the high output still lacks about 25 mV
(1.735 V at the input crossing of the third edge, against 1.758 V before the first edge), and
the output of the next unit still lacks about 95 mV. The falling half of each unit's
differential edge then starts lower and crosses 7.3 ps earlier, the rising half 1.4 ps earlier.
A line that stood still starts every edge from the rails, so the main line's first edge was about
30 ps slower than the replica running at the same code.

The exploratory variants of the same deck ruled out the other suspects (first edge minus the
third edge, from output 0 to output 8 of the units):

==============================================================  ========  ===========
variant                                                         first     difference
==============================================================  ========  ===========
this revision                                                   1914.2    31.4
ideal vbn and vbp at their operating point (exploratory)        1918.5    29.0
lane input stage taken out of the tap loads                     1914.1    31.4
released cells of bit 6 taken out                               1840.8    25.3
series base cells taken out                                     1837.0    25.7
divider of bit 1 taken out                                      1777.1    21.6
all three of the above taken out                                1625.9    13.6
ss_hot, band 0, code 69                                         1921.8    31.8
==============================================================  ========  ===========

The supplies of the deck are ideal, so neither the bias nor the supply carries the difference.
Taking bank devices out makes the line faster and leaves more of the period to settle in, so the
difference falls with the line delay, but no single bank node carries it. Two ways of restoring
the rail were tried before the fix:

==============================================================  ========  ===========
try (both halves)                                               first     difference
==============================================================  ========  ===========
cross-coupled pfet from vdd to each output, 0.42 um             1950.0    27.7
the same, 0.84 um                                               1988.3    25.2
the same, 1.68 um                                               2068.7    22.8
pfet from vdd to the upper node, gate the other output, 0.42    1917.7    29.1
the same, 0.84 um                                               1922.1    27.0
the same, 2.5 um                                                1939.8    21.4
the same, 5 um                                                  1968.7    17.4
5 um pfet and 2.5 um nfet to the lower node                     1918.3    10.5
10 um pfet and 5 um nfet (fix)                                  1960.5    6.6
10 um pfet and 10 um nfet                                       1964.9    6.4
20 um pfet and 10 um nfet                                       2091.8    5.6
10 um pfet and 5 um nfet, bit 6 released cells taken out        1893.1    5.3
10 um pfet and 5 um nfet, equalisers with an nfet as well       2036.4    8.4
==============================================================  ========  ===========

The cross-coupled devices fight the start of every edge and slow the line as much as they restore
the rail. The released cells of bit 6, whose pfet equaliser passes only a high level, carry about
1 ps of what is left.

Fix: partly, on the unit of that time, and the cell did not take the devices then. With a
finishing pfet (10/0.15 um) from vdd to its upper node and a finishing nfet (5/0.15 um) from its
lower node to ground in each half, both gated by the other output, the devices conduct once the
other output has switched, which is about when the timed crossing is made, and they sit behind
the switches, so they do not fight the next edge. At tt, band 1, code 61 the difference was
6.6 ps (first edge 2026.1 ps from tap 0 to tap 8), against the plan's 2 ps. Larger finishing
devices gained little (5.6 ps at twice the size) and added gate load. At the lock code of that
time the edge train deck gave 6.0 ps at tt (band 1, code 58), 10.0 ps at ss_hot (band 0, code 69)
and 4.1 ps at ff_cold (band 0, code 79), tap 0 to tap 8 (``python3 bench/blocks/edge_train.py
build/models/tt.spice --band 1 --code 58 --stop-ns 15``, the header copied by ``signoff sim
bench/blocks/blocks.toml models --corner tt``). The gate load lowered the span by about 0.07 at
tt (line bench, tt, schematic: 1.632 to 1.687), and band_cover fell from 8 to 6 spare codes at tt
on the unit of that time, which had its base load. The unit without base load takes them (next
note).

Running replica faster than the first edge without the base load
----------------------------------------------------------------

Seen: with the running replica's table in the model bench (bench ``model``, ``signoff sim`` at each
corner, schematic, the unit without base load and without finishing devices), ramp_error was
60.83, 55.97 and 81.61 ps at tt, ss_hot and ff_cold against 25 ps, and the running replica was
24 to 97 ps faster than the main line's first edge at the codes the ramps visit, most at 125 C
(55 to 71 ps at tt). On the edge train deck the first edge less the running rise was 32.2 ps at tt
(band 1, code 59), 78.4 ps at ss_hot (band 0, code 69) and 9.0 ps at ff_cold (band 0, code 79).

Cause: as in the note above, the running outputs have not reached their rails half a period after
each edge, and without the base load the unit is faster and its tails longer against the period.
At 125 C a released divider middle node also starts the first edge where leakage left it, about
1.79 V with the output low at tt, so its next rise forward-biases the matching pfet's drain, while a
running line leaves it near 1.4 V.

Tries, first edge less the running rise on the edge train deck (``bench/blocks/edge_train.py``,
schematic, new devices without junction areas), tt band 1 code 59 or 61, ss_hot band 0 code 69
or 43:

=========================================================================  =========  ===========
try                                                                        tt (ps)    ss_hot (ps)
=========================================================================  =========  ===========
finishing pfet 10 um and nfet 5 um (fix)                                   6.2 (59)   22.4 (69)
the fix with ideal vbn and vbp at their operating point (exploratory)      4.1 (59)   20.4 (69)
finishing pfet 20 um and nfet 10 um                                        6.2 (59)   17.8 (69)
the fix with an ideal 20 Mohm from each divider middle node to its output             19.0 (69)
no finishing devices, the same 20 Mohm                                                74.1 (69)
the fix                                                                    6.6 (61)   8.5 (43)
the fix with switches of 20 and 10 um                                      9.0 (61)   9.4 (43)
the fix with equalisers of 1 um                                            8.1 (61)   8.6 (43)
the fix with equalisers of 2 um                                            10.5 (61)  11.5 (43)
=========================================================================  =========  ===========

The 20 Mohm resistors are exploratory, and no such resistor is drawn. The finishing devices take
most of the difference. Larger finishing devices, wider switches and wider equalisers add load and
gain little or lose. Anchoring the divider middle nodes gains about
3 ps at ss_hot. The bias carries about 2 ps. An idle main line on the same bias as the running
replica (running deck of the model bench, tt, 25 C, band 1 code 60) moved the replica by 0.4 ps.

Fix: the unit carries the finishing devices of 10 and 5 um in each half, with their junction
areas. In the clean-clone CI run of f789b61 the running replica was 9.6 to 13.7 ps faster than the
main line's first edge at the codes the ramps visit, ramp_error was 24.51, 24.86 and 15.86 ps at
tt, ss_hot and ff_cold, and the static error 3.21, 3.21 and 2.13 ps. The span at tt fell to 1.756
to 1.820, band_cover was 9, 10 and 16 codes, and the jitter bench of that run read 4.392 ps at
ss_hot through a double count in its noise deck (jitter failure notes); with the deck mended it
reads 0.703 ps. At the crossing of ff, 1.71 V, 125 C with low passives the narrower span leaves
3 codes of band_cover against four (13 before), which is not mended. The ramp error meets its
limit by 0.49 and 0.14 ps at tt and ss_hot, so the
offset that is left (about 9 ps at the lock codes) is not yet mended.

Bank nodes outside the operating range of the 1.8 V devices
-----------------------------------------------------------

Seen: bench ``bank`` (band 0, schematic, in the clean-clone CI run of 1eba1d8) put 2.521, 2.364 and 2.621 V across the matching pfet of
bit 3 on ``outp`` at tt, ss_hot and ff_cold, against the kit's 1.95 V for V_DS, V_GS and V_BS of
nfet_01v8 and pfet_01v8. The middle node ``middle3_p`` went 0.65 to 0.73 V below ground in the main
line and 0.6 V above vdd in the running line.

Cause: two faults on the ``outp`` dividers. The logic changes codes on the edge that drops
``launch_req``, while the main line holds its first edge with ``outp`` high, so a released middle
node is left at ground under a high output, and the next falling edge pushes it one divider step
below ground. The restore cells that put that charge back sit on ``outn`` only. Apart from that,
a released middle node floats at the leakage balance of its off switch and its matching pfet,
whose source is at vdd. That pfet leaks 200 to 1,500 times more than the nfet at 125 C (1.5 nA
against 4.3 pA for 0.42/0.15 um at tt), so the node rests near vdd at the operating point even
with its output low, and the next rising edge lifts it half a swing above vdd (bit 3). At -40 C
the simulator's junction conductances set the node near vdd/2, and bit 3 still reaches 2.01 V
in the running line at ff_cold.

Attempts (bench ``bank``, ``bench/blocks/edge_train.py`` for the first-edge delay at code 0 and
``signoff sim`` of benches line and loop, all schematic, on a work copy of the unit). Each try
after the second keeps the restore cells on both sides and the matching pfets' sources on the bit,
so that a released node sees no channel to vdd:

======================================================================  ==========================================
try                                                                     result
======================================================================  ==========================================
matching pfets' sources on their output, restore cells on both sides    middle nodes within 0.1 V of the rails;
                                                                        code-0 delay 18 % longer (band 1, tt),
                                                                        span 1.663
restore cells on both sides                                             2.451 V at tt: the nodes still rest near
                                                                        vdd at the operating point
a tie on every divider: pfet 0.42/0.15 from the middle node to its      1.965, 1.94 and 2.04 V, from set plates of
output with its gate at vdd, and nfet 0.42/0.3 to the output with its   bits 4 to 6 (0.17 V below ground through
gate at ground                                                          their switches) and a dip of bit 3 when
                                                                        it is set
the same with every bank switch at 0.84 um                              1.906, 1.848 and 1.972 V; code-0 delay
                                                                        5.5 % longer (band 1, tt)
the same with bit inverters of 1 um (nfet) and 0.3 um (pfet), to delay  ``b3_bar`` 0.16 V below ground at ff_cold
the restore edge
the same with restore cells on ``outp`` only                            ``b3_bar`` 2.03 V at ff_cold, kicked by a
                                                                        middle node that nothing cancels
ties on bits 2 and 3 only (nfet to ground), switches of bits 4 to 6 at  1.915, 1.853 and 1.972 V; code-0 delay
0.84 um and of bit 3 at 1.68 um                                         3.4 % longer (band 0, tt), band_cover 3
                                                                        codes at ss_hot
ties on bits 2 and 3 only (nfet to ground), switches of bits 4 to 6 at  1.942, 1.902 and 2.040 V; band_cover 12
0.5 um                                                                  and 7 codes at tt and ss_hot; static
                                                                        error 2.56, 4.32 and 0.70 ps
======================================================================  ==========================================

The three figures of a try are at tt, ss_hot and ff_cold. In every try the rising edge of unit 1's ``outp`` overshoots vdd by about 60 mV, so any bank device
between that output and a rail carries about 1.95 V at ff_cold (1.89 V supply). This comes from the
inverter, not the bank, and it was the same with the finishing devices removed (1.962 V).

Fix: none. The last try met both rows at tt and ss_hot and cut the ff_cold figure to 2.040 V, but
it moved the static error at ss_hot from 3.21 to 4.32 ps. Its replica still ran 0.25 to 0.5 ps
nearer the main line's first edge than before at every corner (static error minus the first edge's
residue at the lock code: -8.22 against -8.71 ps at ss_hot). The lock code moved from 47 to 44, and
the first edge's residue there fell from 5.5 to 3.9 ps within a step of 4.85 ps. That try is left
out because it worsens the static error by more than a tenth, and the unit is unchanged. Both rows
stay on the pending list.
