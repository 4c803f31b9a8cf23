delay_unit
==========

The unit is a pair of current-starved inverters. ``outp`` is the starved inverse of ``inn`` and
``outn`` the starved inverse of ``inp``, so ``outp`` follows ``inp``. Each half has a pfet
starving device at ``vbp``, a pfet and an nfet switch driven by the input, and an nfet starving
device at ``vbn``. The two halves are mirror images, so the differential output has equal rise
and fall delays by construction, and in a line the pull-up and pull-down edges alternate from
unit to unit. There is no cross-coupling, because a latch slowed the unit in every trial.

Both outputs carry the same 7-bit bank of 2 by 2 um ``sky130_fd_pr__cap_mim_m3_1`` cells
(about 9.2 fF at tt), switched to ground by nfets. A high bit adds load.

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
starving nfet, one per half      16 / 0.7         11.2 um2 for mismatch, wide enough to starve lightly
starving pfet, one per half      68 / 0.5         34 um2 for mismatch; longer pfets have a 1 V threshold
switch nfet, one per half        4 / 0.3          0.3 um for mismatch
switch pfet, one per half        8 / 0.3          0.3 um for mismatch; wider only adds gate load
bank switch, one per cell        0.42 / 0.15      bits 4 to 6 use m = 1, 2, 4, dividers m = n + 1
equaliser pfet, one per cell     0.42 / 0.15      bits 4 to 6, on while the bit is low
matching pfet, per n + 1         0.9 / 0.15       off, on each divider middle node
bit inverter, bits 0 to 3        0.42 and 0.84    static
wire estimate ``cw_outp/outn``   3 fF
===============================  ===============  ======================================================

The bank switches are not in the signal path. Their resistance changes a bit's weight by a few
per cent at most, so the 0.3 um rule for switching devices is not applied to them.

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
fixed load of the dividers (about 28 fF) is the MIM part of the base load. No further base
cells are used, because the switch gates of the next unit already make the rest of the base
load and the span would fall below 1.75.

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

A band is set by the drain current I of each starving device while its half switches. The
line benches make ``vbn`` and ``vbp`` with a diode-connected copy of each starving device fed
by I. The gate load per unit at tt is 0.18 pF on ``vbn`` and 0.52 pF on ``vbp``.

=====  =========  ==================  =================
band   I          vbn / vbp at tt     line D(0) at tt
=====  =========  ==================  =================
0      1.40 mA    1.354 / 0.269 V     1.558 ns
1      0.80 mA    1.145 / 0.41 V      1.72 ns
2      0.58 mA    1.056 / 0.47 V      1.86 ns
3      0.45 mA    0.997 / 0.52 V      2.03 ns
=====  =========  ==================  =================

The same currents serve every corner. The delay falls slowly with current at the fast end,
because the starving devices are nearly in triode there and the switches share the limit, so
these currents give adjacent bands 1.08 to 1.11 apart in delay at tt and 1.12 to 1.14 at ff_cold.
A band covers 400 to 600 MHz when the line delay at code 0 lies between about 1.40 and 1.63 ns.
Band 0 does so at tt and band 2 at ff_cold. At ss_hot no current reaches it (2 mA gives
1.955 ns). Values at 0.8, 0.58 and 0.45 mA are interpolated between measured currents.

Results
-------

All figures are schematic. The characterisation deck is eight units and a ninth as load,
driven by a bench-side inverter pair from a 50 ohm source, with a pair of minimum inverters
(1/0.5 um) on every output as the tap buffer input and the bias made by the diode fixture
above. D is the line delay (8 units) at the differential crossing, mean of rise and fall.

=======================  ============  ============  ============
figure                   tt, 1.0 mA    ss_hot, 1.4   ff_cold, 0.5
=======================  ============  ============  ============
D(0)                     1.643 ns      2.035 ns      1.578 ns
D(127)                   3.022 ns      3.877 ns      2.821 ns
span D(127)/D(0)         1.838         1.905         1.788
mean step                10.9 ps       14.5 ps       9.8 ps
step 15 to 16            6.8 ps        7.4 ps        4.7 ps
step 31 to 32            7.3 ps        8.7 ps        5.2 ps
step 63 to 64            8.2 ps        10.1 ps       5.7 ps
monotonic (11 codes)     yes           yes           yes
rise minus fall, line    under 4 ps    under 12 ps   under 5 ps
=======================  ============  ============  ============

The node capacitance at tt, from the charge a 0 to vdd ramp on ``outp`` draws with the next unit
and a tap buffer input attached and the bias off (ramp deck, schematic), is 78 fF at code 0 and
148 fF at code 127, 113 fF on average.

The steps at the carries are taken from falling edges. Span against current (codes 0 and 127,
same deck, falling edges):

========  =======================================================================
corner    current: D(0), span
========  =======================================================================
tt        0.4 mA: 2.117 ns, 1.886; 0.55: 1.885, 1.862; 0.7: 1.767, 1.849;
          1.0: 1.643, 1.838; 1.4: 1.558, 1.830; 2.0: 1.490, 1.824
ss_hot    0.7 mA: 2.267 ns, 1.917; 1.0: 2.132, 1.907; 1.4: 2.035, 1.905; 2.0: 1.955, 1.894
ff_cold   0.3 mA: 2.122 ns, 1.841; 0.4: 1.773, 1.808; 0.5: 1.578, 1.788; 0.7: 1.378, 1.764;
          1.0: 1.254, 1.748
========  =======================================================================

The rising edge in these decks is the first after the operating point, where a released
divider middle node starts at ground. That accounts for the remaining rise and fall difference,
which is absent from the second edge of every run.

Line bench
----------

``bench/line.py`` runs the whole line (``netlist/line.spice``: input stage, eight units, tap
buffers, each tap loaded by a gate and a lane input stage) from the reference buffer, biased by
``cells/bias_gen.spice``. Bands are swept at codes 0, 64 and 127 on a 250 MHz clock, and the
best band's carries and the duty cycle are taken on a continuous 500 MHz clock. Schematic,
``bench/line.py`` at each corner (8.4, 8.6 and 9.0 minutes):

==================  ========  ========  ========
figure              tt        ss_hot    ff_cold
==================  ========  ========  ========
best band           0         0         2
D(0), best band     1.698 ns  2.159 ns  1.544 ns
spare_codes         -3        -33       13
band_overlap_codes  116       120       105
duty_error_pct      1.93      0.90      1.72
span                1.834     1.894     1.773
step_ps             11.24     15.37     9.43
monotonic           1         1         1
==================  ========  ========  ========

The bias generator used here gives about 1.05 mA in band 0 at tt (1.4 mA asked for) and bands
only 1.02 to 1.08 apart in delay. The carries of the best band are 7.6 to 7.8 ps at tt, 6.6 to
11.7 ps at ss_hot and 7.8 to 9.4 ps at ff_cold. The step figure is the mean step over the upper
half of the code range, which exceeds every carry.

The same band and code run 40 ps faster on the continuous 500 MHz clock than on the 250 MHz
sweep (code 64: 2.367 against 2.407 ns). The average of vbn and vbp moves with the switching
activity, which is the likely cause. The main line, which carries one edge per decision, and
the running replica therefore differ at one code.

Not met
-------

* Band coverage at ss_hot. With 0.3 um switching devices the unit saturates near 245 ps at
  2 mA, so the line stays near 1.96 ns at code 0 against 1.63 ns needed. A four-unit chain
  with 0.15 um switches ran at 153 ps at 0.7 mA with room for more base load, so the length
  rule and this row cannot both be met with this bank.
* Band coverage at tt with the present bias generator, which gives about 1.05 mA in band 0
  (1.4 mA asked for) and bands only 1.03 apart.
* Span at ss_hot (1.89 to 1.92 against 1.85 at most). The switch gates and junctions do not
  follow the capacitor corner, which moves the span by about 6 % between ss_hot and ff_cold,
  more than the 1.75 to 1.85 window allows.
* Step. It is the span minus one times D(0) over 127, so it exceeds 10 ps whenever D(0) is
  above about 1.52 ns (11.2 ps on the line bench at tt, 14.5 ps at ss_hot in the
  characterisation deck).
* Carries at ff_cold are about half a code, because the dividers gain on bits 4 to 6 at the
  low capacitor corner. The code stays monotonic.
* The slowest settings do not pass a continuous 500 MHz clock at ss_hot (band 0, code 127),
  where pulses shrink to nothing along the line. In an earlier run (10 um pull-up) a tap buffer
  fed by unit 7 also stuck high at band 3, code 127 at tt. The line bench therefore sweeps at 250 MHz and follows each edge
  through the unit outputs.
