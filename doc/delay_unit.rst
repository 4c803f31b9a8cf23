delay_unit
==========

The unit is a pair of current-starved inverters. ``outp`` is the starved inverse of ``inn`` and
``outn`` the starved inverse of ``inp``, so ``outp`` follows ``inp``. Each half has a pfet
starving device at ``vbp``, a pfet and an nfet switch driven by the input, and an nfet starving
device at ``vbn``. The two halves are mirror images, so the differential output has equal rise
and fall delays by construction, and in a line the pull-up and pull-down edges alternate from
unit to unit. There is no cross-coupling, because a latch slowed the unit in every trial.

The switches are at the kit's minimum length and wide enough that the starving devices, not the
switches, set the output edge. The unit delay then falls nearly in proportion to the starving
current, so the bands of ``bias_gen`` move the line by 9 to 13 % a band.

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
passives) and narrowest with low capacitors and hot (1.67 at ss, 125 C with low passives).

A cell's weight grows with the load beside it, because its switch hides less of it behind a
slower edge. Codes with several of bits 4 to 6 set are therefore slower than a smooth curve
through the single bits' steps gives, by up to 10.9 ps (band 3, code 112, ss_hot at 125 C, one
first-edge deck of the model bench's form, schematic), so the model measures those levels
outright (model page).

A bit released while its output is high would leave its free plate at ground with the output
at vdd, and the next falling edge would push that plate below ground and make the off switch
conduct. The main line is held with ``outn`` high while codes change, so this would hit the
first edge after every code change. Two measures prevent it:

* bits 4 to 6 have an equaliser pfet from the plate to the output, on while the bit is low,
  so a released cell is shorted and its plate follows the output (it settles in about 5 ns);
* on the ``outn`` side one ground cell of each divider returns to the inverted bit, whose
  rising edge at release puts back the charge that the middle node was missing.

The equalisers load bits 4 to 6 by about 9 % of a cell. An off pfet of 0.9 um per unit of
n + 1 on each divider middle node gives the dividers the same loss, so the carries at codes
16, 32 and 64 stay close to one code.

Bias
----

A band is set by the drain current of each starving device while its half switches.
``bias_gen`` makes ``vbn`` and ``vbp`` with a diode-connected copy of each starving device,
scaled by 4.45, and the currents of its four bands are 1.13 to 1.15 apart. On this revision
``bench/blocks/unit_current.py`` (``--currents 0.35,0.45,0.55 --codes 0,127``, schematic) gave
these exponents of the unit delay against current, which put adjacent bands 1.09 to 1.13 apart
in line delay at code 54 (table below):

==========  ================  ================  ==================
corner      0.35 to 0.45 mA   0.45 to 0.55 mA   span at 0.45 mA
==========  ================  ================  ==================
tt          0.80              0.74 to 0.78      1.876
ss_hot      0.73 to 0.74      0.63 to 0.69      1.901
ff_cold     0.88 to 0.89      0.82 to 0.90      1.810
==========  ================  ================  ==================

The first figure of each pair is at code 0 and the second at code 127. Bands 1 to 3 carry 320
to 434 uA at the three corners (bias generator page), where the delay falls at least as
I^-0.73.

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
schematic), with the half cell of base load as one cell to ground. Against the previous revision
(two cells in series, the bias generator without its boost) no figure that verification reads
moved beyond one spare code (band_cover 8, 9 and 5 against 8, 10 and 5; band_overlap and the lock
codes the same at every corner), and every D(0) moved by 5 ps or less.

========================================  ==========  ==========  ==========
figure                                    tt          ss_hot      ff_cold
========================================  ==========  ==========  ==========
best band, spare codes (band_cover)       1, 8        1, 9        1, 5
least band overlap, codes (band_overlap)  93          97          86
worst duty error, % (duty)                1.67        0.53        1.58
duty error at 500 MHz, %                  1.25        0.46        0.97
duty error at 400 MHz, %                  0.91        0.35        0.70
duty error at 600 MHz, %                  1.67        0.53        1.58
D(0), band 0, ns                          1.334       1.456       1.413
D(0), band 1, ns                          1.492       1.582       1.620
D(0), band 2, ns                          1.660       1.726       1.831
D(0), band 3, ns                          1.866       1.905       2.098
span D(127)/D(0), band 0                  1.712       1.712       1.674
span D(127)/D(0), band 1                  1.725       1.728       1.679
span D(127)/D(0), band 2                  1.735       1.744       1.682
span D(127)/D(0), band 3                  1.743       1.759       1.684
band 1 over band 0 at code 54             1.124       1.094       1.149
band 2 over band 1 at code 54             1.117       1.097       1.132
band 3 over band 2 at code 54             1.128       1.111       1.147
band 0 early at code 54, 500 MHz          1           1           1
band searched at 500 MHz, lock code       1, 61       0, 69       0, 79
codes for 400 and 600 MHz (best band)     118, 21     102, 10     102, 5
step at the lock code, ps                 7.92        7.61        5.11
monotonic (sweeps and carries)            1           0           1
========================================  ==========  ==========  ==========

One band's D(0) differs by 11 % or less between ss_hot and ff_cold (band 0: 1.456 against
1.413 ns, band 3: 1.905 against 2.098 ns), so the corner spread is far inside 1.5:1. The step at
the lock code is within the 10 ps budget at every corner. With the bias held by its own
capacitors the slots no longer drift, and the carries show the bank itself:

Carries of the searched band at 500 MHz (ps, same runs):

=========  ===========  ===========  ===========
corner     15 to 16     31 to 32     63 to 64
=========  ===========  ===========  ===========
tt         2.6          3.0          3.3
ss_hot     -0.9         -0.1         1.1
ff_cold    3.1          3.1          3.4
=========  ===========  ===========  ===========

Against mean steps of 7 to 8 ps, each major carry is short by about 5 ps at tt and ff_cold and
by about 8 ps at ss_hot, where the line is not monotonic at 15 to 16. Bits 0 to 3 together weigh
about a step more than bit 4 relative to bits 4 to 6, whose released cells keep the junction load
of their switch and equaliser. The bank is not mended on this revision (pending list).

The runs were made one corner at a time and three corners side by side on a machine loaded to 8
to 16, so their wall times (over 30 minutes at each corner in the side by side run) say little.
The tt run with the one-cell half base took 1692 s, its three ngspice processes held to two cores
on a machine with every other core busy.
The first side by side run of all three corners ran past the bench's 30 minutes, which are now 45.

Every deck of the bench runs with KLU. ``signoff sim`` of the bench at tt on this revision, from a
copy of ``signoff/rubato.toml`` that sets ``WORKERS`` to 2, gave the tt figures of the table
(band_cover 8, band_overlap 93, duty 1.67 %, band 1 with lock code 61, step 7.92 ps at the lock
code) in 626 s of wall time and 1098 s of processor time, with two ngspice processes at a time and a
machine load of 8 to 10. The bench without KLU (its previous revision, run later the same way) wrote
the same tables in 648 s of wall time and 1241 s of processor time at a load of 4 to 6, so KLU saves
about a tenth of the processor time on these decks. The processor time of the earlier runs was not
recorded.

Not met
-------

* Span. It is 1.71 to 1.76 at ss_hot and 1.67 to 1.68 at ff_cold against 1.75 to 1.78, and
  1.71 to 1.74 at tt. The part of the delay that does not scale with the node (the turn-on of
  the next unit's switches) differs between corners, and the switch gates do not follow the
  capacitor corner.
* Carries. The major carries are 5 to 8 ps short of a step, and at ss_hot the line is not
  monotonic at 15 to 16 (table above).
* Exponent in bands 1 to 3. The unit delay falls as about I^-0.5 at ss_hot in the band range,
  against at least I^-0.7.
* Band ratio. Adjacent bands are 1.09 to 1.11 apart at ss_hot and up to 1.15 at ff_cold,
  against 1.11 to 1.12, because one current ratio meets three different exponents.
* Range margin for the code latches. The best band leaves 5 and 10 codes at ff_cold and ss_hot
  (8 at tt) without the latches; their clock input (about 2 fF a node, 2 % of the node) moves each band
  by about three codes.
* Saturation of the starving devices while an edge passes (their operating region at the
  output's mid-swing) has not been checked on this revision.
