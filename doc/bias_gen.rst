bias_gen
========

``bias_gen`` sets the starving current of every ``delay_unit``. A reference
core on res_high_po makes about 11 uA, four switched legs scale it to the
selected band, and two diode-connected copies of the unit's starving devices
carry the band current divided by ``diode_scale`` (4.45). The diode voltages
reach ``vbn`` and ``vbp`` through a resistor each into a MIM capacitor, a
low-pass filter for the generator's own noise that also holds the lines
against the charge that every unit's edges couple into them. A switch
shorts each resistor for about 300 ns after ``en`` rises or a band bit changes,
so the lines settle at the diodes' speed. With ``en`` low the core is held off,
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
   ``I R = Vgs(short) - Vgs(long)``. The short device is 40 fingers of 0.6 by
   0.15 um, the long one 160 by 2 um at half its density, and R is
   res_high_po 0.35 by 5.8 um (about 6 kohm). The difference of the two
   thresholds is about 75 mV at tt. Its gate-length corner makes it about
   1.6 times larger at ss_hot than at ff_cold, so the core current rises at
   the slow corner although the resistor is 1.36 times higher there. A plain
   V/R reference spreads the other way (see the failure notes). The density
   ratio of the two devices sets the temperature coefficient, chosen so that
   the current rises about 8 % from -40 to 125 C.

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
   base leg is always on; the leg for band 2 is switched by ``band0`` low, the
   leg for band 1 by ``band1`` low, and a small extra leg for band 0 by both
   low, so no logic gate is needed. The legs (1.98, 0.317, 0.685 and 0.109
   times the core pfet) give a current ratio of about 1.16 between adjacent
   bands. That ratio was chosen from the unit's delay against current: the
   delay falls as about I^-0.75 at tt, I^-0.9 at ff_cold and I^-0.5 at ss_hot
   in the bands' range, so 1.16 gives adjacent bands 1.09 to 1.13 apart in line
   delay.

Corner spread
   The core current is about 1.16 times its tt value at ss_hot and 0.76 times
   at ff_cold. A unit at fixed current is about 1.5 times slower at ss_hot than
   at ff_cold, so the two nearly cancel, and one band's D(0) is within a few
   per cent between the three corners (table below). The band currents were
   placed so that band 0 at ss_hot is early at code 54 at 500 MHz, and the band
   search then picks band 0 or band 1 at every corner.

Output branches
   The band branch current (one quarter of the diode current) is copied to a
   sink (nfet, 46 by 0.5 um in four fingers) that feeds the pfet diode, and
   through a pfet diode to a source (pfet, 180 by 0.5 um in four fingers) that
   feeds the nfet diode. The diodes are the starving devices scaled by 4.45:
   the pfet 15.3 by 0.5 um, the nfet 4.5 by 0.6 um.

Filter and bypass
   ``vbn`` is fed through 10 kohm and ``vbp`` through 5 kohm of
   res_xhigh_po, into 50 pF on ``vbn`` (to ``vss``) and 100 pF on ``vbp`` (to
   ``vdd``). With the 10 and 25 pF of starving gates of 48 units both corners
   are near 300 kHz. The capacitors are about five times the gates, so a
   running replica moves the idle main line by about 9 ps rather than 54 ps
   (failure notes). They are MIM capacitors, whose value does not follow the
   bias. The bypass is a transmission gate across each resistor
   (nfet 4 um, pfet 8 um), on while ``fast`` is high. ``fast`` is high while
   ``en`` is low, while an rc-delayed copy of ``en`` (370 kohm res_xhigh_po and
   a 22 by 22 um MIM cell) is still low, and while either band bit differs
   from its own rc-delayed copy (an exclusive or of the bit and the delayed
   copy). The window is about 300 ns at tt. A longer window only delays the
   filter, and a shorter one only slows the last part of the settling.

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
     - 0.6 / 0.15, 40 fingers
     - threshold follows the gate-length corner; narrow fingers widen the
       difference to about 75 mV; 3.6 um² in total for mismatch
   * - core long nfet
     - 160 / 2
     - low threshold; half the short device's density sets the temperature
       coefficient
   * - core resistor
     - 0.35 / 5.8
     - narrowest width, whose bias at ss lowers the resistance
   * - core pfets and legs
     - 40 / 2 and multiples
     - 1.1 V source-gate voltage leaves headroom at 1.71 V; 2 um for mirror
       accuracy
   * - sink, source
     - 46 / 0.5, 180 / 0.5
     - saturated at the band 0 voltages of ``vbp`` and ``vbn``
   * - diodes
     - 4.5 / 0.6, 15.3 / 0.5
     - starving devices scaled by 4.45, which sets the unit current
   * - filter resistors
     - 0.35 / 1.4, 0.35 / 0.7, res_xhigh_po
     - about 10 and 5 kohm
   * - filter capacitors
     - 25 / 25 MIM, 40 and 80 cells
     - about 50 and 100 pF, five times the lines' gates
   * - bypass gates
     - 4 and 8 / 0.15
     - small, so that the charge released when they open moves the lines
       by well under 0.5 %
   * - window delays
     - 0.35 / 50 res_xhigh_po, 22 / 22 MIM
     - about 370 kohm and 1 pF, three of them

Results
-------

All figures are schematic. The band currents come from ``bench/bias_gen.py``
(test ``bands`` on the corner's header from ``make block``) at each corner; they are the
diode currents times ``diode_scale``, the current that a starving device
carries with its drain at its gate voltage. The line delays come from the line
bench (``signoff sim signoff/rubato.toml line --corner X``), one line of eight
units on the generator.

The tables below were made before this revision's filter capacitors and mirror
ratio of 4.45 (they used 100 and 50 kohm on the lines' gates and a ratio of 4).
On this revision only test ``bands`` was run, at tt: 581.7, 498.8, 433.8 and
374.1 uA per starving nfet in bands 0 to 3, ``vbn`` 0.992 to 0.911 V and
``vbp`` 0.478 to 0.550 V. Test ``settle`` was started and stopped before it
finished, so the settling with the 150 pF added is not measured (pending list).

.. list-table:: Band current per starving device (uA) and supply power (uW), test ``bands``
   :header-rows: 1

   * - corner
     - band 0
     - band 1
     - band 2
     - band 3
     - power, band 0 / band 3
     - off (nA)
   * - tt
     - 524
     - 449
     - 391
     - 337
     - 633 / 421
     - 1.1
   * - ss_hot
     - 609
     - 525
     - 457
     - 395
     - 695 / 464
     - 30.6
   * - ff_cold
     - 397
     - 338
     - 294
     - 253
     - 509 / 338
     - 0.3

The core current is 1.16 times its tt value at ss_hot and 0.76 times at ff_cold, and the
bias draws 0.34 to 0.69 mW.

.. list-table:: Line D(0) in each band (ns), line bench
   :header-rows: 1

   * - corner
     - band 0
     - band 1
     - band 2
     - band 3
   * - tt
     - 1.326
     - 1.481
     - 1.645
     - 1.842
   * - ss_hot
     - 1.449
     - 1.576
     - 1.718
     - 1.890
   * - ff_cold
     - 1.385
     - 1.584
     - 1.785
     - 2.024

.. list-table:: Derived figures, line bench
   :header-rows: 1

   * - figure
     - value
     - target
   * - one band's D(0), ss_hot over ff_cold
     - 0.93 to 1.05 (bands 3 and 0)
     - at most 1.5
   * - adjacent band ratio at code 54, tt
     - 1.107 to 1.120
     - 1.11 to 1.12
   * - adjacent band ratio at code 54, ss_hot
     - 1.091 to 1.101
     - 1.11 to 1.12
   * - adjacent band ratio at code 54, ff_cold
     - 1.116 to 1.139
     - 1.11 to 1.12
   * - band 0 early at code 54 at 500 MHz, ss_hot
     - yes (1.887 ns)
     - yes

Not run on this revision
------------------------

The test ``settle`` (enable and band changes with 48 units on the lines), the
drift from -40 to 125 C at fixed code and band (test ``line`` with
``--temp``), the start-up at the crossings and the noise of the filtered
outputs were not run on this revision, so the settling targets (0.5 % within
300 ns of ``en``, 2 % within 150 ns of a band change), the drift target
(15 %) and the bias's share of the jitter budget have no figure yet. The
filter also makes the lines drift after a change of activity (failure notes),
which the line bench sees as a drift of a few ps between its 10 ns slots.
