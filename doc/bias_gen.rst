bias_gen
========

``bias_gen`` sets the starving current of every ``delay_unit``. A reference
core on res_high_po and a triode nfet makes about 7.4 uA, four switched legs
scale it to the selected band, and two diode-connected copies of the unit's starving devices
carry the band current divided by ``diode_scale`` (4.45). The diode voltages
reach ``vbn`` and ``vbp`` through a resistor each into a MIM capacitor, a
low-pass filter for the generator's own noise that also holds the lines
against the charge that every unit's edges couple into them. After ``en``
rises or a band bit changes, eight switched copies of the output pairs join
the diodes and a switch shorts each resistor, so the capacitors charge at
nine times the diodes' speed. With ``en`` low the core is held off,
``vbn`` is pulled to 0 and ``vbp`` to ``vdd``, and the cell draws only leakage.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - function
   * - ``en``
     - in
     - high runs the reference; low stops the units and the reference
   * - ``band0``, ``band1``
     - in
     - band = 2 × ``band1`` + ``band0``; band 0 carries the most current
       (fastest line), band 3 the least
   * - ``vbn``
     - out
     - gate of the starving nfets (20 by 0.6 um) of 48 units
   * - ``vbp``
     - out
     - gate of the starving pfets (68 by 0.5 um) of 48 units
   * - ``vdd``, ``vss``
     - supply
     - own supply in the core netlist

Design
------

Reference core
   A current loop of two nfets and a pfet mirror sets
   ``I (R + Rm) = Vgs(short) - Vgs(long)``. The short device is 20 fingers of
   0.6 by 0.15 um, the long one 320 by 1 um at a quarter of its density, R is
   res_high_po 0.35 by 8 um (about 9.3 kohm) and Rm a 1 by 2 um nfet with its
   gate at ``vdd``, in triode. At tt the loop carries 7.4 uA with 126 mV
   across the two, half of it across the nfet. The line's delay follows the
   bank's MIM capacitance over this current, and the kit's corners take the
   resistor and the capacitor high or low together, so a current of the form
   voltage over resistor alone adds the two spreads. The triode nfet
   dilutes the resistor's share, and its resistance rises at the slow corner
   and when hot, where the threshold difference of the short device rises.
   The density ratio then sets the temperature coefficient: at tt the core
   current falls from 8.1 to 6.8 uA and the band current by 8 % from -40 to
   125 C, which left a line of the unit before the finishing devices 4.6 %
   slower at 125 C (Drift below).

Start-up
   A pfet sensing the core's pfet gate pulls ``kick`` up once the core runs at
   about half its current. Until then a weak nfet stack (two 0.42 by 8 um,
   gate ``en``, about 3 uA) holds ``kick`` low and a 4 by 0.5 um pfet injects
   current into the core's nfet gate. A pfet on ``en`` holds ``kick`` high
   while the cell is off, so the injection cannot run then. The zero-current
   state is therefore left at every corner, and the operating point is the
   only other one.

Bands
   Legs of the core's pfet mirror (2 um long) feed the band branch node. The
   base leg is always on. The leg for band 1 is switched by ``band1`` low,
   two legs for band 0 by both bits low (a ``band0`` pfet each and one
   shared ``band1`` pfet), and the leg for band 2 by ``band0`` low through a
   pfet and ``band1`` high through an nfet, so no logic gate is needed. The legs are 2.571 (base),
   0.770 (band 1), 0.360 and 0.108 (band 0) and 0.277 (band 2) times the
   core pfet. Band 1 carries about 1.29 times the current of
   band 3 and band 0 1.13 to 1.15 times that of band 1, while band 2 carries
   1.11 times that of band 3 rather than about the geometric mean. A band leaves four
   codes at each end of the period only while its D(0) lies in a window
   that narrows with the span. At ff, 1.71 V, 125 C with low passives the
   span is about 1.63 and the window only about 1.05 wide, against 1.08 to
   1.12 between adjacent bands in line delay, so the bands cannot tile it
   there, and band 2 is placed in it.

Corner spread
   The band currents are nearly the same at every corner (table below): band
   0 carries 471 uA at ss_hot, 497 uA at tt and 489 uA at ff_cold, and 524
   and 409 uA at the two crossings where the passives sit against the
   transistors. The line still spreads with the capacitor corner and the
   transistors' own speed, from a band 0 D(0) of 1.134 ns at ff_cold to
   1.574 ns at ss_hot (line bench in the clean-clone CI run of this
   revision). The bands and the span of the unit cover that spread at the
   three corners and the four crossings in that run (delay unit page).

Output branches
   The band branch current (one quarter of the diode current) is copied to a
   sink (nfet, 46 by 0.5 um in four fingers) that feeds the pfet diode, and
   through a pfet diode to a source (pfet, 180 by 0.5 um in four fingers) that
   feeds the nfet diode. The diodes are the starving devices scaled by 4.45:
   the pfet 15.3 by 0.5 um, the nfet 4.5 by 0.6 um.

Filter and bypass
   ``vbn`` is fed through 10 kohm and ``vbp`` through 5 kohm of res_high_po,
   into 50 pF on ``vbn`` (to ``vss``) and 100 pF on ``vbp`` (to ``vdd``). With
   the 10 and 25 pF of starving gates of 48 units both corners are near
   300 kHz. The capacitors are about five times the gates, so a running
   replica moved the idle main line by about 7 ps rather than 54 ps on the
   previous reference core and the unit with its base load (Activity below
   and failure notes). They are MIM capacitors, whose value does not follow
   the bias. The resistors are res_high_po because the voltage-dependent
   res_xhigh_po model let the solver find a false operating point with volts
   across them.

Boost
   While ``fast`` is high, eight copies of the source and the nfet diode join
   ``set_n``, eight copies of the sink and the pfet diode join ``set_p``, and
   eight copies of the band_p pair join ``band_p``. Each copy is switched at
   its gate, which carries no current, so the copies keep the mirror ratio
   and the boosted node settles to the same voltage nine times faster. When
   ``fast`` falls the gates go to their rails, and the source copies' gates
   (1440 um of pfet) kick ``vbn`` and ``vbp`` by up to a few per cent.

Bypass and hold
   A transmission gate of 12 um nfet and 12 um pfet across each resistor is
   on while ``hold`` is high. ``hold`` follows ``fast`` and stays high about
   300 ns longer (a pfet charges ``fast_late`` at once and 370 kohm drains it
   into ``fast``), so the diodes take up the release kick before the
   resistors return. ``fast`` is high while ``en`` is low, while an
   rc-delayed copy of ``en`` (370 kohm res_xhigh_po and three 22 by 22 um MIM
   cells) is still low, and while either band bit differs from its own
   rc-delayed copy (one MIM cell). The windows are about 730 ns after ``en``
   and 250 ns after a band change at tt, 1060 and 300 to 350 ns at ss_hot,
   and 520 and 170 to 210 ns at ff_cold. The enable window is the longer
   because the core starts late at ff_cold and ``vbp`` must slew 1.25 V.
   These lengths hold after ``en`` has been low long enough to discharge the
   rc-delayed copy. After a short disable that copy is still partly high when
   ``en`` returns, so the enable window is short or absent and the
   generator settles later than after a long disable.

Sizes
-----

``nstarve_w``, ``nstarve_l``, ``pstarve_w`` and ``pstarve_l`` at the top of the
cell must follow ``delay_unit``. ``diode_scale`` trades power against
settling. ``sink_ratio`` is the ratio of output branch to band branch.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - device
     - W / L (um)
     - reason
   * - core short nfet
     - 0.6 / 0.15, 20 fingers
     - threshold follows the gate-length corner; narrow fingers widen the
       difference; 1.8 um² in total, whose mismatch moves every line alike
   * - core long nfet
     - 320 / 1
     - low threshold; a quarter of the short device's density sets the
       temperature coefficient
   * - core resistor
     - 0.35 / 8
     - narrowest width, whose bias at ss lowers the resistance
   * - core triode nfet
     - 1 / 2, gate at ``vdd``
     - half the core's resistance at tt; follows the transistor corner and
       temperature instead of the resistor corner
   * - core pfets and legs
     - 40 / 2 and multiples
     - 1.1 V source-gate voltage leaves headroom at 1.71 V; 2 um for mirror
       accuracy
   * - band switches
     - 4 / 0.15 pfets, 1 / 0.15 nfet
     - a few mV of drop, and the nfet passes band 2's leg (about 2 uA)
       while ``band1`` is high
   * - sink, source
     - 46 / 0.5, 180 / 0.5
     - saturated at the band 0 voltages of ``vbp`` and ``vbn``
   * - diodes
     - 4.5 / 0.6, 15.3 / 0.5
     - starving devices scaled by 4.45, which sets the unit current
   * - filter resistors
     - 0.35 / 9.7, 0.35 / 4.8, res_high_po
     - about 10 and 5 kohm, a linear model
   * - filter capacitors
     - 25 / 25 MIM, 40 and 80 cells
     - about 50 and 100 pF, five times the lines' gates
   * - boost copies
     - eight of each output device and of the band_p pair
     - nine times the diodes' transconductance while the window is open
   * - boost gate switches
     - 1 and 2 / 0.15, pull-offs 1 / 0.15
     - no dc current, so no drop; small, for little charge on release
   * - bypass gates
     - 12 and 12 / 0.15
     - carry the boosted current; at 24 um the operating point solved
       wrongly
   * - window delays
     - 0.35 / 50 res_xhigh_po, 22 / 22 MIM
     - about 370 kohm, with 3 pF for ``en``, 1 pF for each band bit and 1 pF
       for the hold

Results
-------

All figures are schematic. The band currents come from ``bench/blocks/bias_gen.py``
(test ``bands``) on the corner's header, written by ``make block`` for the three
corners and by bench ``crossings`` for the crossings. They are the diode currents times ``diode_scale``, the current that a
starving device carries with its drain at its gate voltage. The boost copies are
off at the operating point.

.. list-table:: Band current per starving nfet (uA), supply power and off current, test ``bands``, this revision
   :header-rows: 1

   * - corner
     - band 0
     - band 1
     - band 2
     - band 3
     - power, band 0 / band 3 (uW)
     - off (nA)
   * - tt
     - 497.0
     - 433.6
     - 373.1
     - 336.3
     - 534 / 370
     - 1.5
   * - ss_hot
     - 470.5
     - 412.1
     - 354.7
     - 320.4
     - 475 / 331
     - 56.0
   * - ff_cold
     - 489.2
     - 425.2
     - 366.0
     - 329.2
     - 558 / 387
     - 0.8
   * - ss, 1.71 V, -40 C, high passives
     - 526.7
     - 458.4
     - 393.8
     - 354.4
     - 547 / 379
     - 0.4
   * - ff, 1.71 V, 125 C, low passives
     - 429.4
     - 378.9
     - 327.2
     - 296.0
     - 434 / 306
     - 485.0
   * - ss, 1.71 V, 125 C, low passives
     - 523.9
     - 459.0
     - 395.1
     - 357.0
     - 530 / 369
     - 56.0
   * - ff, 1.89 V, -40 C, high passives
     - 409.1
     - 355.3
     - 305.8
     - 275.0
     - 467 / 324
     - 0.8

Band 0 carries 409 to 527 uA over the three corners and the crossings, and the
bias draws 0.31 to 0.56 mW. The line delays that these currents give, and the
band cover at each corner and crossing, are on the delay unit page.

Settling
--------

Test ``settle`` enables the cell in band 3 and then steps the band through 2,
1, 0, 3 and 0, with 48 ``delay_unit`` instances on ``vbn`` and ``vbp`` and
1 pF of wire on each. It reports the time after each event at which the
current of a starving-size probe on ``vbn`` and on ``vbp`` last leaves its
tolerance of the segment's final value (0.5 % after ``en``, 2 % and 0.5 %
after a band change), and refuses a segment still moving at its end. The
enable segment is 4 us and each band segment 1.5 us.

The same steps were run on a reduced deck, in which the 48 units' starving
devices are one nfet and one pfet of 96 fingers with their drains at the
rails as in a held unit, and the segments are 6 and 3 us. It runs in about a
minute, against tens of minutes for the block bench, and was used to choose
the boost and the windows.

.. list-table:: Settling (ns), reduced deck, schematic
   :header-rows: 1

   * - corner
     - ``en`` to 0.5 %
     - band change to 2 %
     - band change to 0.5 %
   * - tt
     - 1092
     - 256 to 269
     - 261 to 395
   * - ss_hot
     - 2347
     - 311 to 370
     - 320 to 470
   * - ff_cold
     - 919
     - 188 to 252
     - 315 to 392
   * - target
     - 300
     - 150
     -

The table above and the block bench run below were made with the previous
reference core, a threshold difference over res_high_po alone. With this
revision's core the enable step alone (band 3, 6 us) on a reduced deck of the
same form gave 1173, 2207 and 678 ns to 0.5 % at tt, ss_hot and ff_cold,
against 1143, 2380 and 716 ns for the previous core in the same deck
(schematic). The band steps were not run again.

Block bench ``bias_gen`` test ``settle`` with the 48 delay units ran at
ss_hot on the previous core and the unit with its base load
(``python3 bench/blocks/bias_gen.py build/models/ss_hot.spice FOLDER bands settle``,
schematic): 2198 ns to 0.5 % after ``en``, 294 to
368 ns to 2 % and 297 to 412 ns to 0.5 % after a band change, and 49.5 nA
with ``en`` low. It took 73.5 minutes of wall time on a shared core (38.7
minutes of processor time). tt and ff_cold were not run on the block bench.

The settling after a band change ends about 10 to 20 ns after the boost
window closes: the release kick takes the ``vbn`` probe current up to a few
per cent off, and the diodes bring it back within the hold. After ``en`` the
kick is larger, and the error left when the hold ends decays with the
filter's time constant. The figures follow the window lengths, and so
the rc corner, more than the diodes.

Activity
--------

Block bench ``bias_activity`` (``make block BLOCK=bias_activity CORNER=tt``,
schematic, on the previous reference core and the unit with its base load, with
KLU and with the sparse solver alike) gave 2024.0 ps
for the idle main line's first edge alone and 2016.7 ps with the replica running on
the same bias, 7.3 ps apart, as before the boost. An earlier run gave 2022.9 and
2015.6 ps, the same difference. ss_hot and ff_cold were not run.

Drift
-----

Test ``line`` with ``--temp`` (six units on the cell, band 0, code 54, tt
models, schematic, on this reference core and the unit before the finishing
devices) gave 203.6 ps a unit at -40 C, 208.1 ps at 25 C and 213.0 ps at
125 C, so the line was 4.6 % slower at 125 C than at -40 C, against the design
target of at most 15 %. Bands 1 to 3, the other corners and the unit with the
finishing devices were not run on this test. The model bench's tables give the
drift of band 1 code 64 at every corner (model page).

Not run on this revision
------------------------

The start-up was run in transient only at tt, ss_hot and ff_cold (the reduced
enable deck above). At the four crossings only an operating point of the cell
shows it released (``kick`` high). The line test was not run with the
finishing devices, nor at ss_hot and ff_cold. The bias's noise share is in the
jitter page. The filter still makes the lines drift after a change of activity
(failure notes), which the line bench sees as a drift of a few ps between its
10 ns slots.
