bias_gen
========

``bias_gen`` sets the starving current of every ``delay_unit``. A reference
core on res_high_po makes about 12 uA, four switched legs scale it to the
selected band, and two diode-connected copies of the unit's starving devices
carry the band current divided by ``diode_scale`` (16). Their gates are
``vbn`` and ``vbp``, so each starving device of each unit mirrors the band
current. With ``en`` low the core is held off, ``vbn`` is pulled to 0 and
``vbp`` to ``vdd``, and the cell draws only leakage.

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
     - gate of the starving nfets (16 by 0.7 um) of 48 units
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
   low, so no logic gate is needed. The legs give current steps of 1.14 to
   1.18 between adjacent bands.

Output branches
   The band branch current (one quarter of the diode current) is copied to a
   sink (nfet, 23 by 0.5 um in four fingers) that feeds the pfet diode on
   ``vbp``, and through a pfet diode to a source (pfet, 90 by 0.5 um in four
   fingers) that feeds the nfet diode on ``vbn``. Both are sized for a small
   saturation voltage, since ``vbp`` sits at 0.36 V and ``vbn`` leaves
   0.4 V to ``vdd`` at band 0. The diodes are the starving devices scaled by
   16: the pfet 4.25 by 0.5 um, the nfet 1.12 by 0.7 um, where the factor
   1.12 corrects the narrow-width threshold shift of the small nfet at tt.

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
     - 40 / 2 and fractions
     - 1.1 V source-gate voltage leaves headroom at 1.71 V; 2 um for mirror
       accuracy
   * - sink, source
     - 23 / 0.5, 90 / 0.5
     - saturated at ``vbp`` = 0.36 V and ``vdd - vbn`` = 0.4 V
   * - diodes
     - 1.12 / 0.7, 4.25 / 0.5
     - starving devices scaled by 16

Results
-------

All figures are schematic simulations of ``bench/bias_gen.py``; the run is
named by its test and corner (tt is 1.80 V, ss_hot 1.71 V at 125 C, ff_cold
1.89 V at -40 C). Band currents are the diode currents times
``diode_scale``, the current that a starving device carries with its drain at
its gate voltage.

.. list-table:: Band current per starving device (uA), test ``bands``
   :header-rows: 1

   * - corner
     - band 0
     - band 1
     - band 2
     - band 3
     - power, band 0 / band 3 (uW)
   * - tt
     - 1046
     - 888
     - 780
     - 670
     - 341 / 234
   * - tt, -40 C
     - 1017
     -
     -
     - 644
     - 337 / 230
   * - tt, 125 C
     - 1099
     -
     -
     - 718
     - 354 / 245
   * - ss_hot
     - 1180
     - 1018
     - 896
     - 776
     - 366 / 254
   * - ff_cold
     - 808
     - 676
     - 595
     - 507
     - 281 / 192

The p-side diode current matches the n side within 1 % at every corner. With
``en`` low the cell draws 0.08 nA at tt, with ``vbn`` at 0 and ``vbp`` at
``vdd``. Of the 341 uW at tt and band 0, 107 uW is the core, start-up and band
branches and 234 uW the two diodes.

.. list-table:: Unit delay at code 54 (ps), test ``line``, six units with tap buffers
   :header-rows: 1

   * - run
     - band 0
     - band 1
     - band 2
     - band 3
   * - tt
     - 273.5
     - 284.0
     - 293.7
     - 306.8
   * - tt, -40 C
     - 270.3
     -
     -
     - 307.9
   * - tt, 125 C
     - 290.9
     -
     -
     - 321.4
   * - ss_hot
     - 352.6
     -
     -
     - 382.8
   * - ff_cold
     - 229.3
     -
     -
     - 285.7

.. list-table:: Derived figures
   :header-rows: 1

   * - figure
     - value
     - limit
   * - spread ss_hot / ff_cold, band 0
     - 1.54
     - 1.6
   * - spread ss_hot / ff_cold, band 3
     - 1.34
     - 1.6
   * - drift -40 to 125 C at tt, band 0
     - 7.6 %
     - 15 %
   * - drift -40 to 125 C at tt, band 3
     - 4.4 %
     - 15 %
   * - adjacent band ratio in unit delay at tt
     - 1.034 to 1.045
     - 1.12 to 1.14

The band currents follow the ratio that ``delay_unit`` asked for (1.0 to
0.65 mA), but the unit's delay moves only as about the -0.26th power of its
current at code 54, so the band ratio in delay is a quarter of the target.
That is a property of the unit at this current, and the band legs are to be
resized once the unit's current range is final.

Settling
--------

.. list-table:: Settling to 0.5 % (ns), test ``settle``, 48 units on each line
   :header-rows: 1

   * - event
     - tt, vbn
     - tt, vbp
     - ss_hot, vbn
     - ss_hot, vbp
   * - ``en`` rises, band 3
     - 557
     - 1056
     - 618
     - 1041
   * - band 3 to 2
     - 182
     - 372
     - 222
     - 389
   * - band 2 to 1
     - 150
     - 322
     - 192
     - 343
   * - band 1 to 0
     - 163
     - 328
     - 194
     - 339
   * - band 0 to 3
     - 270
     - 538
     - 328
     - 565
   * - band 3 to 0
     - 212
     - 421
     - 256
     - 442

``BIAS_WAIT`` must cover 565 ns after a band change (390 ns if the band only
ever moves to a neighbour) and the enable figure of the crossings below.

Settling is the time after ``en`` rises, or after a band bit changes, until
the current of a probe starving device (drain at mid-supply) stays within
0.5 % of its final value. The lines carry 48 ``delay_unit`` instances (main,
replica and four lanes) with static inputs, which puts their starving devices
in triode and gives the largest gate load, plus 1 pF of wire estimate on each
line. The logic's ``BIAS_WAIT`` must cover the larger figure at ss_hot.

The time constant is the line capacitance (about 29 pF on ``vbp``) over the
transconductance of the scaled diode, and the enable step is slew limited by
the diode current, so both scale with ``diode_scale``. Halving it halves the
settling times and adds about 120 uW at band 0. Full-size diodes (scale 1)
would settle in about a sixteenth of the time but cost about 3.7 mW.

Start-up was checked once at the crossings (ss at -40 C and 1.71 V, ff at
125 C and 1.71 V) with test ``settle --enable-only``.

.. list-table:: Start-up at the crossings, band 3, test ``settle --enable-only``
   :header-rows: 1

   * - run
     - vbn settled (ns)
     - vbp settled (ns)
     - probe n / p (uA)
     - off (nA)
   * - ss, -40 C, 1.71 V
     - 514
     - 981
     - 772 / 656
     - 0.05
   * - ff, 125 C, 1.71 V
     - 639
     - 1153
     - 550 / 519
     - 7.5

Both crossings leave the zero-current state. The ff crossing settles slowest
after enable, so ``BIAS_WAIT`` after ``en`` should cover 1.16 us; band changes
were not run at the crossings.
