delay_unit
==========

The unit is a pair of current-starved inverters. ``outp`` is the starved inverse of ``inn`` and
``outn`` the starved inverse of ``inp``, so ``outp`` follows ``inp``. Each half has a pfet
starving device at ``vbp``, a pfet and an nfet switch driven by the input, and an nfet starving
device at ``vbn``. The two halves are mirror images, so the differential output has equal rise
and fall delays by construction, and in a line the pull-up and pull-down edges alternate from
unit to unit. The halves are not cross-coupled into a latch, because a latch slowed the unit in
every trial.

The switches are at the kit's minimum length and wide enough that the starving devices, not the
switches, set the output edge. The unit delay then falls nearly in proportion to the starving
current, so the bands of ``bias_gen`` move the line by 8 to 12 % a band.

Each half also has a finishing pfet from ``vdd`` to its upper node and a finishing nfet from its
lower node to ground, both gated by the other output and in parallel with the starving devices.
Once the other output has switched, they bring the output close to its rail within half a period,
so a running line starts each edge near where a still line does. They sit behind the switches, so
the switch that the next edge turns off cuts them from the output and they do not fight that edge.
They couple the halves only through their gates, and each output is still set by its own input,
so they form no latch.

Both outputs carry the same 7-bit bank of 2 by 2 um ``sky130_fd_pr__cap_mim_m3_1`` cells
(about 9.2 fF at tt), switched to ground by nfets. A high bit adds load. The unit carries no base
load of its own, so the bank spans as much of the delay as it can (span below).

Ports
-----

============  =========  ==========================================================
port          direction  function
============  =========  ==========================================================
inp, inn      in         differential input (previous unit or the input stage)
outp, outn    out        differential output, ``outp`` follows ``inp``
b0 .. b6      in         code, full swing, static while an edge is in the unit
vbn, vbp      in         starving bias from ``bias_gen``
vdd, vss      supply
============  =========  ==========================================================

Devices
-------

===============================  ===============  ======================================================
device                           W / L (um)       reason
===============================  ===============  ======================================================
starving nfet, one per half      20 / 0.6         12 um2 for mismatch
starving pfet, one per half      68 / 0.5         34 um2 for mismatch; longer pfets have a 1 V threshold
switch nfet, one per half        7.5 / 0.15       minimum length; narrower switches limit the edge
switch pfet, one per half        15 / 0.15        twice the nfet, so rise and fall match
bank switch, one per cell        0.42 / 0.15      bits 4 to 6 use m = 1, 2, 4, dividers m = n + 1
equaliser pfet, one per cell     0.42 / 0.15      bits 4 to 6, on while the bit is low
matching pfet, per n + 1         0.9 / 0.15       off, on each divider middle node
bit inverter, bits 0 to 3        0.42 and 0.84    static
finishing pfet, one per half     10 / 0.15        from vdd to the upper node, gate at the other output,
                                                  pulls the output to vdd once the other output has
                                                  switched, so a running line starts each edge near
                                                  where a still line does
finishing nfet, one per half     5 / 0.15         from the lower node to ground, gate at the other
                                                  output, sits behind the switch, so it never fights
                                                  the next edge
wire estimate ``cw_outp/outn``   3 fF
===============================  ===============  ======================================================

The switch width was chosen from the unit's delay against current (``bench/blocks/unit_current.py``, an
earlier form of the same deck, tt, schematic, codes 0 and 127, a code-latch input on every
output). With the switch nfet at 2, 4, 6, 7.5 and 8 um (pfet twice as wide) the exponent of the
unit delay against current between about 0.4 and 0.6 mA was 0.37, 0.60, 0.65, 0.72 and 0.76.
Wider switches add gate load to the previous unit and narrow the span. The tries are listed in
the failure notes.

The bank switches are not in the signal path. Their resistance changes a bit's weight by a few
per cent at most, so they stay at minimum size.

Bank
----

Bits 4, 5 and 6 switch one, two and four cells from the output to a plate node that the nfet
grounds. Bits 0 to 3 are dividers: one cell from the output to a middle node that the switch
grounds, and n cells from the middle node to ground, which change the load by C/(n + 1).

===  ================  ==============  ================
bit  cells             weight          switch
===  ================  ==============  ================
0    1 + 16 (divider)  C/17, 0.54 fF   m = 17
1    1 + 7 (divider)   C/8, 1.15 fF    m = 8
2    1 + 3 (divider)   C/4, 2.3 fF     m = 4
3    1 + 1 (divider)   C/2, 4.6 fF     m = 2
4    1                 C               m = 1
5    2                 2C              m = 2
6    4                 4C              m = 4
===  ================  ==============  ================

Every bank device is a multiple of one switch, so each bit loses the same fraction of its
cells to switch resistance and junctions, and the code stays binary at every corner. The
fixed load of the dividers (about 28 fF) is the MIM part of the node at code 0. The rest is
the next unit's switch gates, the junctions and the tap load, which do not follow the capacitor
corner, so the span is widest with high capacitors and cold (2.05 at ff, -40 C with high
passives) and narrowest with low capacitors and hot (1.56 at ss, 125 C with low passives).

A cell's weight grows with the load beside it, because its switch hides less of it behind a
slower edge. Codes with several of bits 4 to 6 set are therefore slower than a smooth curve
through the single bits' steps gives, by up to 10.9 ps (band 3, code 112, ss_hot at 125 C, one
first-edge deck of the model bench's form, schematic, on the unit before the finishing devices),
so the model measures those levels outright (model page).

A bit released while its output is high would leave its free plate at ground with the output
at vdd, and the next falling edge would push that plate below ground and make the off switch
conduct. Bits 4 to 6 have an equaliser pfet from the plate to the output, on while the bit is
low, so a released cell is shorted and its plate follows the output (it settles in about 5 ns).
On the ``outn`` side one ground cell of each divider returns to the inverted bit, whose rising
edge at release puts back the charge that the middle node lacks.

The logic changes codes while the main line holds its first edge, with ``outp`` high, and the
``outp`` dividers have no such cells. A released middle node also rests near vdd at the
operating point, at the leakage balance of its off switch and its matching pfet, and follows the
output's swing from there. The bank's nodes therefore leave the rails (Bank voltages below).

The equalisers load bits 4 to 6 by about 9 % of a cell. An off pfet of 0.9 um per unit of
n + 1 on each divider middle node gives the dividers the same loss, so the carries at codes
16, 32 and 64 stay close to one code.

Bias
----

A band is set by the drain current of each starving device while its half switches.
``bias_gen`` makes ``vbn`` and ``vbp`` with a diode-connected copy of each starving device,
scaled by 4.45. Band 1 carries about 1.29 times the current of band 3 and band 0 about 1.14 times
that of band 1, and band 2 is placed 1.11 above band 3 for the crossings (Crossings below). On the unit before the
finishing devices ``bench/blocks/unit_current.py`` (``--currents 0.35,0.45,0.55 --codes 0,127``,
schematic) gave these exponents of the unit delay against current:

==========  ================  ================  ==================
corner      0.35 to 0.45 mA   0.45 to 0.55 mA   span at 0.45 mA
==========  ================  ================  ==================
tt          0.80              0.74 to 0.78      1.876
ss_hot      0.73 to 0.74      0.63 to 0.69      1.901
ff_cold     0.88 to 0.89      0.82 to 0.90      1.810
==========  ================  ================  ==================

The first figure of each pair is at code 0 and the second at code 127. Bands 1 to 3 carry 320
to 434 uA at the three corners (bias generator page), where the delay of that unit fell at least
as I^-0.73. With the finishing devices the line bench puts adjacent bands 1.08 to 1.13 apart in
line delay at code 54 (Results).

Results
-------

All figures are schematic, from ``bench/line.py`` (``signoff sim signoff/rubato.toml line
--corner X``) on this revision's cells with the real ``bias_gen`` (its filter with MIM capacitors
of its own, mirror ratio 4.45) and the dummy unit after unit 8. The bench runs the whole line
(``netlist/line.spice``: input stage, eight units and the dummy, tap buffers, each tap loaded by a
gate and a lane input stage) from the reference buffer. Bands are swept at codes 0, 54 and 127 on
a 250 MHz clock. The carries and the step at the lock code are taken on a continuous 500 MHz clock
in the band that the band search picks (the slowest band early at code 54), and the duty cycle at
every tap at 400, 500 and 600 MHz, each at the code where the best band gives one period. The
code latches are not yet in the line, so these figures do not include their clock input.

The table comes from the line bench of the clean-clone CI run of this revision (``.ci/run``,
schematic). The bench took 435, 417 and 454 s of wall time at tt, ss_hot and ff_cold, beside
other bench runs.

========================================  ==========  ==========  ==========
figure                                    tt          ss_hot      ff_cold
========================================  ==========  ==========  ==========
best band, spare codes (band_cover)       1, 9        0, 10       3, 16
least band overlap, codes (band_overlap)  95          97          93
worst duty error, % (duty)                1.24        0.52        0.90
duty error at 500 MHz, %                  1.00        0.43        0.75
duty error at 400 MHz, %                  0.80        0.35        0.60
duty error at 600 MHz, %                  1.24        0.52        0.90
D(0), band 0, ns                          1.329       1.574       1.134
D(0), band 1, ns                          1.456       1.707       1.254
D(0), band 2, ns                          1.616       1.880       1.399
D(0), band 3, ns                          1.740       2.013       1.515
span D(127)/D(0), band 0                  1.756       1.773       1.717
span D(127)/D(0), band 1                  1.778       1.799       1.738
span D(127)/D(0), band 2                  1.803       1.828       1.762
span D(127)/D(0), band 3                  1.820       1.848       1.778
band 1 over band 0 at code 54             1.104       1.094       1.114
band 2 over band 1 at code 54             1.119       1.113       1.125
band 3 over band 2 at code 54             1.083       1.078       1.089
band 0 early at code 54, 500 MHz          1           0           1
band searched at 500 MHz, lock code       1, 62       0, 47       2, 73
codes for 400 and 600 MHz (best band)     117, 24     98, 10      106, 17
step at the lock code, ps                 8.89        4.85        8.52
largest step, ps                          9.06        9.91        8.52
monotonic (sweeps and carries)            1           0           1
========================================  ==========  ==========  ==========

Band 0's D(0) runs from 1.134 ns at ff_cold to 1.574 ns at ss_hot, a spread of 1.39:1, and the
bands and the span cover it with 9 codes or more to spare. At ss_hot no band is early at code
54, so the band search keeps band 0 by its default and locks below code 54. The step at the lock
code and the largest step of the searched band's table are within the 10 ps budget at every
corner. The step at the lock code is the mean of the steps on either side of it, and at ss_hot
it is only 4.85 ps because the lock code (47) sits below the carry to code 48, which adds 0.9 ps.

Carries of the searched band at 500 MHz (ps, same runs):

=========  ===========  ===========  ===========
corner     15 to 16     31 to 32     63 to 64
=========  ===========  ===========  ===========
tt         3.7          4.3          4.7
ss_hot     -0.9         0.2          1.5
ff_cold    5.2          5.4          5.7
=========  ===========  ===========  ===========

Against mean steps of 8 to 10 ps, each major carry is short by about 3 ps at ff_cold, 4 to 5 ps
at tt and 8 to 10 ps at ss_hot, where the line is not monotonic at 15 to 16. Against bits 4 to 6,
whose released cells keep the junction load of their switch and equaliser, bits 0 to 3 together
weigh about a third of a step too much at ff_cold, about half a step at tt and about a whole step
at ss_hot. The bank is not mended on this revision (pending list).

Bank voltages
-------------

Bench ``bank`` (``bench/bank.py``) runs the core's main line from the operating point with codes
applied as the logic applies them, on the logic edge that drops ``launch_req`` one logic cycle
after raising it, with ``launch`` a reference period later. The codes go 0, 127, 0, 63, 64 and 63.
It also runs the line on a continuous 500 MHz clock at codes 0 and 96, from the operating point.
Both are in band 0 with the real ``bias_gen`` and the taps loaded as in the core. The bench takes
every device of ``delay_unit`` with a terminal on a middle node, a plate or a code bit, and prints
the largest voltage across two terminals of any of them in the nine units. Row
bank_device_voltage holds that figure to the kit's 1.95 V for the 1.8 V devices. Row
bank_node_excursion holds the furthest any of their nodes goes past a rail to 0.3 V. Both are missed
at every corner. The table comes from the clean-clone CI run of this revision (schematic):

==========================================  ==========  ==========  ==========
figure                                      tt          ss_hot      ff_cold
==========================================  ==========  ==========  ==========
largest voltage across a bank device, V     2.521       2.364       2.621
furthest past a rail, V                     0.721       0.654       0.731
the same two in the running line, V         2.451,      2.308,      2.043,
                                            0.651       0.598       0.153
==========================================  ==========  ==========  ==========

In the main line the worst node is ``middle3_p``, pushed below ground on the first falling edge
after 127 to 0. In the running line at tt and ss_hot it is the same node, lifted above vdd on the
first rising edge. At ff_cold, where the node rests nearer mid-supply, the worst is ``b3_bar``, kicked
above vdd through the restore cell. The tries to mend it are in the failure notes.

Crossings
---------

The specification's ranges of supply, temperature and passives allow four crossings beyond the
three corners: slow and cold (ss, 1.71 V, -40 C, high passives), fast and hot at low supply (ff,
1.71 V, 125 C, low passives), and the passives against the transistors (ss, 1.71 V, 125 C, low
passives, and ff, 1.89 V, -40 C, high passives). Bench ``crossings`` (``bench/crossings.py``,
in ``signoff/rubato.toml``, so CI runs it) writes each crossing's model header from the typical
corner's, runs the line bench's band sweeps there (``bench/line.py --sweep``) one crossing at a
time, and prints the least spare codes and overlap, which rows crossing_band_cover and
crossing_band_overlap judge against the specification's four codes. ``make crossings`` runs it
alone. The table comes from bench ``crossings`` in the clean-clone CI run of this revision
(schematic):

========================================  ==========  ==========  ==========  ==========
figure                                    ss, -40 C   ff, 125 C   ss, 125 C   ff, -40 C
                                          high        low         low         high
========================================  ==========  ==========  ==========  ==========
best band, spare codes (band_cover)       0, 7        2, 9        3, 4        0, 14
least band overlap, codes (band_overlap)  97          92          94          96
D(0), band 0, ns                          1.586       1.313       1.305       1.498
D(0), band 2, ns                          1.937       1.584       1.535       1.877
D(0), band 3, ns                          2.091       1.703       1.635       2.045
span D(127)/D(0), best band               1.838       1.628       1.614       1.987
adjacent bands at code 54                 1.085 to    1.079 to    1.071 to    1.096 to
                                          1.121       1.115       1.102       1.135
========================================  ==========  ==========  ==========  ==========

The smallest spans come with low capacitors and heat, 1.557 to 1.614 at ss, 125 C and 1.599 to
1.638 at ff, 125 C. There a band leaves four codes at each end only while its D(0) lies in a
window about 1.05 wide, narrower than the step between adjacent bands, so the bands cannot tile
it. Band 2 is placed in that window at ff, 125 C, where it leaves 9 codes, and band 3 leaves
exactly four at ss, 125 C. The bands overlap by 92 codes or more at every crossing.

Every deck of the bench runs with KLU.

Not met
-------

* Span. It is 1.756 to 1.820 at tt, 1.773 to 1.848 at ss_hot and 1.717 to 1.778 at ff_cold,
  against the plan's 1.75 to 1.78. Bands 2 and 3 at tt and bands 1 to 3 at ss_hot are above the
  plan's range, and bands 0 and 1 at ff_cold are below it. The best band is within it at every
  corner (1.778, 1.773 and 1.778). The unit carries no base load so that a band covers the period
  at the crossings. The step at the lock code stays within 10 ps.
* Carries. The major carries are about 3 to 10 ps short of the mean step, and at ss_hot the line
  is not monotonic at 15 to 16 (table above).
* Band ratio. Adjacent bands are 1.083 to 1.119 apart at tt, 1.078 to 1.113 at ss_hot and 1.089
  to 1.125 at ff_cold, against the plan's 1.11 to 1.12. Band 2 lies nearer band 3 than band 1,
  because it is placed for the crossings (bias generator page).
* Range margin for the code latches. The best band leaves 9, 10 and 16 codes at tt, ss_hot and
  ff_cold, and 4 at the tightest crossing (ss, 125 C with low passives), without the latches.
  Their clock input (about 2 fF a node) moves each band by about three codes.
* Bank voltages. The bank's nodes leave the rails by up to 0.73 V, and a bank device carries up
  to 2.62 V against the kit's 1.95 V (Bank voltages).
* Saturation of the starving devices while an edge passes (their operating region at the
  output's mid-swing) has not been checked on this revision.
