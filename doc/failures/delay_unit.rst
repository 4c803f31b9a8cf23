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
