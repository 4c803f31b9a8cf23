bias_gen failures
=================

A resistor reference spread the wrong way
-----------------------------------------

Seen
   A plain V/R current on res_high_po came out about 1.36 times lower at
   ss_hot than at ff_cold. A delay_unit stand-in at constant current already
   ran 1.66 times slower at ss_hot, so the product was near 2.2:1.

Cause
   The slow corner takes the high resistor and the high capacitor together,
   and the resistor's temperature coefficient is positive, so every reference
   of the form voltage over resistor adds the resistor's spread to the
   capacitor's. Threshold voltages of long devices move only about 16 mV
   between ss and ff at one temperature, so a Vgs/R or ΔVgs/R reference cannot
   undo it.

Fix
   The core divides the threshold difference of a 0.15 um and a 2 um nfet by
   the resistor. The short device's threshold follows the gate-length corner
   (about 1.6 times larger at ss_hot than at ff_cold), which outweighs the
   resistor. The resistor is drawn 0.35 um wide, where the width bias of the
   slow corner lowers it and takes its spread from 1.44 to 1.36.

A shunt resistor gave the core two operating points
---------------------------------------------------

Seen
   A beta multiplier with a resistor across its diode (to mix a falling
   Vgs/R current into the rising one) settled at 0.6 uA instead of 10 uA at
   tt, and at other points at other corners.

Cause
   The shunt takes the diode's current, and the loop equation then has a
   second solution where the resistor carries almost all of it.

Fix
   The shunt was dropped. The threshold-difference core needs no second term
   because its temperature coefficient is set by the density ratio of its two
   devices.

A Vgs/R core had no headroom at 1.71 V
--------------------------------------

Seen
   The threshold-referenced core (follower over the resistor, pfet mirror on
   top) left its follower in triode at tt and -40 C, with its pfet diode at
   1.14 V source-gate voltage.

Cause
   pfet_01v8 needs about 1 V at these densities. With the sense nfet's Vgs and
   the follower's drain voltage the stack needs about 1.7 V.

Fix
   The core was abandoned in favour of the threshold-difference core, whose
   stack is one pfet and one nfet.

Start-up took 190 ns before the lines moved
-------------------------------------------

Seen
   After ``en`` rose, nothing moved on ``vbn`` or ``vbp`` for 190 ns.

Cause
   The long core device was 800 um² of gate, charged by an 8 uA core, and the
   band branch node carried a 256 um² sink charged by 12 uA.

Fix
   The long device went to 160 by 2 um at half the short device's density,
   the core current rose to about 12 uA, the start-up injection device to
   4 by 0.5 um, and the band branches to one eighth, then one quarter, of the
   output diode current.

The settling bench rang after every band step
---------------------------------------------

Seen
   After a band step the probe current alternated by 0.45 % between adjacent
   time points for the rest of the run, and the settle check refused the
   segment.

Cause
   Trapezoidal integration rings without damping after the step at a PWL
   breakpoint, and the bias node capacitance is large.

Fix
   The benches set ``xmu=0.45`` with ``method=trap``, which damps the ringing
   without leaving the trapezoidal method.

The scaled nfet diode set too much current
------------------------------------------

Seen
   With the diodes scaled by 16 (16 um wide starving nfet, 1 um wide diode),
   a full-size nfet held at the diode's gate voltage drew 12.7 % more than
   16 times the diode current (16 % at ss_hot, 9 % at ff_cold).

Cause
   The narrow-width effect raises the threshold of the 1 um device. The 4.25 um
   pfet diode is 4.7 % low for the same reason in the other direction.

Fix
   The nfet diode is drawn 1.12 times wider than a pure scale, which matches
   the two sides at tt to 0.8 %. The corner dependence (about ±3 %) remains
   and slightly favours ss_hot.

A multiplier on a delay_unit instance loaded nothing
----------------------------------------------------

Seen
   A load of one test subcircuit instance with ``m=48`` drew the current of
   one device.

Cause
   ngspice applies an ``m`` on an instance of a project subcircuit to plain
   elements inside it but not to the kit's device subcircuits nested in it.

Fix
   The settling bench places 48 separate ``delay_unit`` instances.

A settling boost gained only 1.5 times
--------------------------------------

Seen
   Boost copies of both output pairs (the rest of the full starving size)
   joined the lines for a window of about 150 ns after ``en`` rose or a band
   bit changed. Band steps settled in 370 ns instead of 540 ns, and enable in
   500 ns instead of 1060 ns.

Cause
   When the window closed, the drains of the boost copies swung by 0.7 V and
   their gate-drain capacitance kicked the band branch nodes by up to 56 mV,
   which moved the lines by 2 to 6 % and left them to recover with the slow
   time constant of the scaled diodes. The enable window also closed before
   the core had started at tt.

Fix
   The boost was removed from the cell, which keeps scaled diodes alone. A
   boost needs its copies held at the line voltage after the window (or
   cascoded) so that closing it disturbs nothing. The trade of diode scale
   against settling time is given in the cell's page.

The filtered bias drifts for a filter time constant after the line starts
--------------------------------------------------------------------------

Seen
   With the output filters in place, the line bench at 500 MHz gave code
   differences that disagree with the band tables: at ff_cold, band 0, 15 to
   16 gave 10.1 ps, 64 to 80 a mean of 3.6 ps a code and 80 to 82 a mean of
   18.1 ps a code, against a mean slope of 7.5 ps a code from code 0 to 127
   (``signoff sim signoff/rubato.toml line --corner ff_cold``, schematic). At
   ss_hot the carries of the same run were 1.1 to 4.1 ps and the step at the
   lock code 11.2 ps. Two edges of one code in the 250 MHz sweeps differed by
   up to 0.4 %.

Cause
   Each starving device couples its drain swing into ``vbn`` or ``vbp``
   through its gate-drain capacitance. When the clock starts, or the code and
   with it the drain waveform changes, the lines move by a few mV and return
   with the filter's time constant (about 160 ns with one line's gates in the
   bench, about 1 us with all 48 units), not with the diodes' few ns. The
   bench times 10 ns slots, so the recovery adds a drift to every code
   difference. In the product the same shift follows every change of the
   running replica's code.

Fix
   The filter now has capacitors of its own, described in the next note.

The lines' speed came from their own kicks on a bare gate line
--------------------------------------------------------------

Seen
   In the loop bench's transistor run at tt the idle main line's first edge
   at band 1, code 63 came 1973.5 ps after tap 0, against 2027.5 ps in the
   lone search deck, so the run read one decision wrong and lock_typical was
   missed (CI run of the previous revision, schematic). A deck of the main
   line and the bias generator at tt, with and without a replica line running
   on the same ``vbn`` and ``vbp``, gave 1972.7 and 2027.4 ps: the replica's
   first edges lifted ``vbn`` by 12 mV and lowered ``vbp`` by 12 mV within two
   periods, and the shift then decayed with the filter's 1 us. These decks
   have the form of block bench ``bias_activity`` and were run on the
   schematic at tt while the filter was chosen.

Cause
   With 100 and 50 kohm filters, ``vbn`` and ``vbp`` were held only by the
   lines' own gates (3 and 9 pF in the core without lanes). The charge that the
   starving devices' gate-drain capacitance couples in at every edge moved
   them by several mV, so a line's delay depended on which other lines were
   running and on how many lines shared the bias. The same coupling sped each
   line up along its own edges: with the bias held stiff the lone main line
   takes 2198.4 ps at the same code, 8 % slower.

Fix
   A 50 pF MIM capacitor on ``vbn`` and a 100 pF one from ``vbp`` to ``vdd``,
   about five times the gates of six lines, with the resistors cut to 10 and
   5 kohm so that the filter corner stays near 300 kHz. With the 100 kohm
   resistor kept and 50 pF added (MOS or MIM), ``vbn`` came up 36 to 52 mV
   below the generator's output, because ngspice reaches these decks'
   operating point by its transient operating point, which does not settle a
   time constant of several microseconds. The lost speed is returned by a
   mirror ratio (``diode_scale``) of 4.45 instead of 4: the same deck gave
   2040.6 ps at 4.4 and 1940.1 ps at 4.7. With 4.45 and the dummy unit after
   unit 8, block bench ``bias_activity`` gives 2022.9 ps alone and 2015.6 ps
   with the replica running, 7.3 ps apart (``make block BLOCK=bias_activity
   CORNER=tt``, schematic), against 54.7 ps before.

The filter capacitors took microseconds to charge
-------------------------------------------------

Seen
   On the revision with 50 and 100 pF on the lines, block bench ``bias_gen``
   (test ``settle``, ``make block BLOCK=bias_gen CORNER=tt``, schematic) was
   stopped after 7 minutes, because a reduced deck had shown that its 2 us
   enable segment could not settle: the unit currents were still 5 % (n) and
   19 % (p) short of their final value at its end. The reduced deck is the
   cell with the 48 units' starving devices as one nfet and one pfet of 96
   fingers each, drains at their rails as in a held unit, and the settle
   test's steps with segments of 8 and 3 us. At tt it settled to 0.5 % in
   6.4 us after ``en`` and to 2 % in 0.74 to 1.82 us after a band change,
   against 300 and 150 ns.

Cause
   The bypass still closed after about 250 ns, so most of the charge reached
   the capacitors through 10 and 5 kohm. Even with the bypass on, the diodes
   carry about 100 uA, which slews 125 pF on ``vbp`` by 1.25 V in about 1.5 us,
   and their transconductance gives time constants of 120 ns (``vbn``) and about
   300 ns (``vbp``) on the capacitors.

Fix
   Four tries, each run on the reduced deck at tt (schematic).

   1. Windows three and eight times longer (band and enable): 0.41 to 0.89 us
      after a band change and 5.2 us after ``en``. The diodes alone are too
      slow.
   2. Eight copies of each output pair switched in while ``fast`` is high, at
      their gates, so that the mirror ratio holds: ``vbp`` settled in 35 to
      210 ns after a band change, but ``vbn`` took 1.2 to 2.0 us. The source
      copies' gates came up from ``vdd`` onto ``band_p`` and turned the main
      source off until the band_p diode recovered them.
   3. The band_p pair boosted with them and the bypass switches widened from
      4 and 8 um to 24 um: 110 to 180 ns after most band changes, but 0.53 and
      0.78 us after band 0 to 3, and 0.9 to 1.7 us after ``en``. Releasing the
      copies kicks ``vbn`` and ``vbp`` by 1.5 to 7 % (the gates of the 1440 um
      source copies swing by 0.7 V), and the bypass opened at the same
      instant, so the kick decayed with the filter's time constant.
   4. ``hold`` keeps the bypass on about 300 ns after the boost, so the
      diodes take up the kick at their own speed. The enable window is made
      three times longer, since at ff_cold the core starts late and the short
      window closed while ``vbp`` was still slewing (3.1 us there). Reduced
      deck on the final cell: 1.09 us after ``en`` and 256 to 269 ns after a
      band change at tt, 2.35 us and 311 to 370 ns at ss_hot, 0.92 us and 188
      to 252 ns at ff_cold. Ramping the copies off slowly (pull-offs of 1 and 4 um length)
      or delaying the pull-offs behind the gate switches made every figure
      worse (0.75 to 1.5 us after a band change at tt), because the source
      and diode copies then leave at different rates.

   The fourth try is the cell. The settling stays longer than the targets:
   the kick on release lasts into the hold, and the window lengths follow the
   rc corner. The block bench figures are on the cell's page.

The wider bypass let the operating point solve with volts across the filter
--------------------------------------------------------------------------

Seen
   With 24 um bypass switches, the operating point of test ``bands`` at tt,
   band 1, gave ``vbn`` 5.32 V, ``set_n`` -1.18 V and -55 mA of supply current
   without any convergence message, and the reduced deck at ff_cold started
   with ``vbn`` at -3.1 V and stayed there for 20 us. With 16 um the same
   happened at tt, band 2, and with the hold resistor returned to ``vss`` at
   ff_cold, band 3. The cell before the boost solved every band at every
   corner.

Cause
   res_xhigh_po is modelled by a resistor whose value is an expression of its
   own voltage. Such a resistor gives the solver a false solution with volts
   across the short 10 kohm filter resistor, and the larger switches around
   it made the solver land on it.

Fix
   The filter resistors are res_high_po, a linear model, at the same values
   (0.35 by 9.7 and 0.35 by 4.8 um), and the bypass switches are 12 um. The
   operating point then solved correctly at every band of every corner, and
   the reduced deck's figures were unchanged (tt, schematic). The window
   resistors stay res_xhigh_po: they are driven by logic levels and never
   carry more than the supply.

The hold resistor drew current while disabled
---------------------------------------------

Seen
   Test ``bands`` at tt gave 4.8 uA with ``en`` low, against 1.1 nA before.

Cause
   ``fast`` is high while ``en`` is low, so the pfet that charges ``fast_late``
   fed the hold resistor to ``vss`` continuously.

Fix
   The hold resistor returns to ``fast``, which is high whenever the pfet
   conducts. With ``en`` low the cell drew 1.5 nA at tt.

The line missed its range where the passives sit against the transistors
------------------------------------------------------------------------

Seen
   The line bench's band sweeps at the crossings of the supply, temperature
   and passive ranges (``make crossings``, schematic) gave band_cover -70
   codes at ss, 1.71 V, 125 C with low resistors and capacitors, and -36
   codes at ff, 1.89 V, -40 C with high ones. Slow and cold gave 9 codes and
   fast and hot at 1.71 V gave 6. At the first crossing the slowest band
   reached only 2.080 ns at code 127, and at the second the fastest band
   started at 2.196 ns at code 0. The band 0 current was 881 and 335 uA
   there, against 440 to 675 uA at the three corners.

Cause
   The core's current was a threshold difference over res_high_po, and the
   line's delay follows the bank's MIM capacitance over that current. The
   kit's corners move the resistor and the capacitor together, so every
   reference of the form voltage over resistor adds the two spreads. The
   short device's gate-length corner had been sized to cancel both at ss_hot
   and ff_cold, and where the passives move against the transistors the two
   corners added instead of cancelling. No current that falls with the
   resistor can follow the capacitor, so the bank and the bands also had to
   cover more than the 1.5:1 spread that they were sized for.

Fix
   Three tries, each on the band sweeps of the line bench's decks at the
   three corners, the four crossings and tt at -40 and 125 C (schematic).

   1. The base load taken out of the unit, with the old reference: the span
      rose to about 1.86 at tt, but ss with low passives still missed by 100
      codes, because its band 0 current stayed far above its need.
   2. Bits 0 to 3 built from 1.37 by 1.37 um cells with no base load, and a
      triode nfet in series with the core resistor: every case covered by 18
      codes or more, but the span of 2.1 at tt gave an 11 ps step, the
      model's fit of the bank missed by 7.7 ps with cells of two sizes, and
      band 3 at code 127 reached 3.39 ns at tt, beyond the 3.33 ns of
      300 MHz, where the harmonic bench relies on the line falling short of
      the period.
   3. All cells 2 by 2 um and no base load (span about 1.86 at tt), the
      triode core at its first sizes: every case covered, but the triode's
      mobility made the current fall with temperature, band 0 at code 0 grew
      32 % slower from -40 to 125 C in the model bench's table at ff_cold, and
      the model's ramp lost lock there (ramp_error 948.97 ps).

   The cell is the third try with the density ratio of the core set for the
   temperature (the band current falls about 8 % from -40 to 125 C at tt) and
   bands 1.14 apart in current, so that the window at the smallest span still
   tiles. ``make crossings`` then gives band_cover 19, 13, 11 and 13 codes at
   slow and cold, fast and hot, and the two passive crossings (SIGNOFF PASS),
   and band 0 carries 409 to 527 uA over the three corners and the crossings.
   In the clean-clone CI run of this revision the running replica's static
   error against the reference grew to -27.34, -41.74 and -31.82 ps at tt,
   ss_hot and ff_cold, from -20.36, -27.55 and -22.45 ps on the previous
   unit and bias (loop bench, schematic). Why the running line's lead grew is
   not run down, and the row stays on the pending list.

Three codes to spare at ff, 1.71 V, 125 C with low passives
------------------------------------------------------------

Seen
   Bench ``crossings`` (``signoff sim signoff/rubato.toml crossings --corner
   tt``, schematic, on a84b68d) left 3 codes of band_cover
   at ff, 1.71 V, 125 C with low passives, against the specification's four,
   and 7, 4 and 14 codes at the other three crossings. Band 2 ran from
   1555.3 ps at code 0 to 2527.5 ps at code 127, so it reached 2.5 ns only
   three codes from its end, and band 3 started at 1703.7 ps, beyond
   1.667 ns. The unit before the finishing devices left 13 codes there.

Cause
   The finishing devices' gate load narrowed band 2's span there from 1.723
   to 1.625. A band leaves four codes at each end only while its D(0) lies in
   a window, which at that span is about 1557 to 1635 ps, 1.05 wide. Bands
   1.14 apart in current were 1.09 to 1.10 apart in line delay there, so
   they could not tile the window, and band 2 lay just below it.

Fix
   Band 2 has a leg of its own, 0.277 times the core pfet, switched on by
   ``band0`` low through a pfet and ``band1`` high through an nfet. The leg
   that band 2 shared with band 0 (0.360) now passes its ``band0`` pfet into
   the ``band1`` pfet of band 0's extra leg, so band 2 carries 1.11 times band
   3's current instead of 1.14, and its D(0) at that crossing is 1584.1 ps,
   near the middle of the window. Bands 1 and 3 keep their legs, band 0's
   extra leg grows from 0.1078 to 0.1083 for the drop of that shared pfet,
   and test ``bands`` gives the currents of bands 0, 1 and 3 within
   0.003 %, 0.013 % and 0.06 % of the previous cell at the three corners
   at -40, 25 and 125 C and at the crossings. Band 3 moves most at ff and
   125 C, where about 10 nA more leaks into the band branch, most of it
   through the off ``band1`` pfet that both band 0 legs now share (an
   operating point at ff, 1.71 V, 125 C with low passives). Bench ``crossings`` then gave 7, 9, 4 and 14 codes in the
   clean-clone CI run of this revision. In that run the misses on the
   pending list kept their figures or improved: tap_spacing 31.12 to 47.33
   ps against 33.94 to 48.97 ps (new mismatch draws, since ngspice draws in
   deck order and the cell has three more devices), and bank_device_voltage
   and bank_node_excursion as before. At ff_cold, where band 2 is the band
   searched at 500 MHz, the lock code moved from 78 to 72, the static error
   from 2.13 to 5.38 ps against 15 ps and the ramp error from 15.86 to
   16.63 ps against 25 ps.

   A first try cut the shared leg to 0.277 and grew band 0's extra leg from
   0.108 to 0.201 to make up band 0's current. The kit's pfet carries a
   different current per micron at those widths, so band 0 still moved by
   -0.09 to +0.06 % over the corners and crossings, by about -0.05 % at
   -40 C and +0.05 % at 125 C. In the clean-clone CI run of that revision
   (e9831c5) ramp_error at ss_hot, which runs in band 0, rose from 24.86 to
   25.01 ps against 25, and that try is not kept.

   The window is still narrower than the step between adjacent bands
   wherever the span is that small, so a crossing whose window falls
   between two bands can still miss. At ss, 1.71 V, 125 C with low passives
   band 3 leaves exactly four codes.
