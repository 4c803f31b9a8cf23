jitter
======

The random jitter that the replica line adds between tap 0 and tap 8 is an estimate. ngspice has no
periodic noise analysis and its devices are silent in transient, so no simulated waveform carries
random jitter. ``bench/jitter.py`` instead measures how far the last tap's rising edge moves for a
known charge put on a unit output at a known instant of the edge, finds each device's noise current
at the bias points of those instants with ``.noise``, and combines the two. Every figure on this page
is such an estimate, from the schematic.

Line and operating point
------------------------

The bench runs a whole replica line (``netlist/line.spice``: input stage with ``once`` low, eight
units and the dummy unit, a tap buffer on every tap, a tap load on taps 0 and 8) behind the
reference buffer on a 500 MHz clock from a 50 ohm source, biased by ``cells/bias_gen.spice``. The
band and code are the corner's lock point, found by the loop's first-edge rule through
``lock_search.search``. Where no code of the chosen band reaches one period, the rule returns the
code nearest to it, and the bench prints the line's running delay beside the figure.

Row ``jitter`` names ss_hot alone, and ``signoff`` runs the bench only there. The bench is part of
``signoff/rubato.toml``, so CI runs it, and ``make jitter`` runs it alone
(``signoff sim signoff/rubato.toml jitter --corner ss_hot``).

Sensitivity to charge
---------------------

A kick is a triangular current pulse of charge q (1 fC, 20 ps at the base) into one unit output.
Two runs of the same deck carry the same kicks, one with +q and one with -q, so that the
even-order part of the response cancels. The sensitivity of tap k to a kick at instant
:math:`\tau` is

.. math::

   h(\tau) = \frac{t_k(+q) - t_k(-q)}{2q}.

The line is two single-ended chains that cross at every unit (``outp`` follows ``inn`` of the unit
before), and a tap buffer weighs its two inputs unequally. At an even tap each chain drives the
same input as at tap 8, so a shift is read there. Each kicked period carries the same node
(``outp`` or ``outn``) of two units four apart, units 1 and 5 or units 4 and 8, at the same place in
each unit's transition. The first unit's shift is read at tap 4 or 6, which the second unit's kick
does not reach, and the second unit's shift is tap 8 less that.

A kick counts before the node moves, while the device that holds it at its rail removes the
charge, and until the output that the node drives has switched. The kicks therefore span from one
and a half transitions before the node's 10 % point to the 90 % point of the next unit's opposite
output (tap 8 for unit 8), or half a transition past the node's own 90 % point if that is later,
at six instants. 24 kicked periods with 48 kicks give the sensitivity of the eight outputs of
units 1, 4, 5 and 8.

Units 2 to 7 see the same input edge and drive the same load, so the interior units that are not
kicked take the tables of a kicked interior unit of the same parity:

======  ===============
unit    takes unit
======  ===============
2, 6    4
3, 7    5
======  ===============

The parity must match because an odd unit's chain reaches tap 8 through the other input of tap
buffer 8 than an even unit's (failure notes). Unit 1 (driven by the input stage) and unit 8
(driving the dummy unit) are always kicked.

Two final periods kick unit 3's ``outp`` with q and 2q at the instant of its window nearest to its
50 % point. The bench fails when the two shifts differ from a ratio of two by more than 10 %, or when
unit 3's sensitivity there differs by more than 10 % from unit 5's at the same instant of its own
window (``stand_in_ratio``). The bench makes 50 kicks in 26 kicked periods, and the method takes
20 to 50.

Sensitivity to the bias
-----------------------

A charge on ``vbn`` or ``vbp`` decays with the bias node's time constant, which the filter makes far
longer than a period, so one kicked period cannot hold its effect, and the bias sensitivity is
taken static instead. A DC current of 5 uA into ``vbn`` and, in a second run, into ``vbp`` moves it
from the operating point. The change of every unit's delay against the change of the mean ``vbn``
and ``vbp`` over the last period gives, by a 2 by 2 solution, :math:`G_{n,k}` and :math:`G_{p,k}`
(s/V) for unit k. These are secants over steps of a few per cent of the starving devices'
overdrive, so they may differ from the slopes at the operating point by a few per cent. Raising
``vbn`` or lowering ``vbp`` speeds every unit at every instant of its edge, so the response to a
bias voltage at any frequency is at most the static one, which the estimate uses up to 250 MHz.

Sources
-------

Each kicked instant has a bias point, the voltages of the unit's inputs, outputs, ``vbn`` and
``vbp`` at that instant, averaged over the two kicked runs so that the kick cancels. A copy of the
unit is held there, its inputs, bias and other output by DC sources and the kicked output through
an inductor of 1e9 H, which fixes the operating point and is open at every analysed frequency. The
other output is held at AC too, because the finishing devices of the kicked half take it at their
gates, and its own devices' noise is already counted through its own kick table. ``.noise`` from 10 kHz to
250 MHz with an AC current source on the kicked output gives the output noise density of every
device and its flicker part. Divided by the transimpedance (the ratio of ``inoise`` to ``onoise``),
they are the device's noise current into that node, :math:`S_{th}` (all but flicker, which covers
the channel, resistances and gate current) and :math:`S_{fl}`.

The bias generator's noise comes from ``.noise`` of ``vbn`` and ``vbp`` with the whole line
attached at its operating point, as voltage densities :math:`a_{n,d}(f)` and :math:`a_{p,d}(f)`
for each device d of the generator and its filter.

Combination
-----------

Thermal noise is white far beyond 250 MHz, and the edges, one every 2 ns, sample it, so all of it
folds into the band from 0 to 250 MHz. For one device and one node,

.. math::

   \sigma_{th}^2 = \tfrac{1}{2} \int h(\tau)^2\, S_{th}(\tau)\, d\tau ,

with :math:`S_{th}(\tau)` the median of the device's thermal density from 1 to 250 MHz at that
instant. Flicker noise is slow against the edge, and the same traps make it at every instant,
so the instants add coherently:

.. math::

   \sigma_{fl}^2 = \int_{10\,kHz}^{250\,MHz}
   \Bigl| \int h(\tau) \sqrt{S_{fl}(f,\tau)}\, e^{-j 2\pi f \tau}\, d\tau \Bigr|^2 df .

The integrals over :math:`\tau` are trapezoids over the six instants. Those over f take the
spectrum as a power law between grid points, which is exact for white and 1/f noise. A unit's own
variance is the sum over its two outputs and its devices, and a unit that is not kicked has the
variance of the unit that it takes. Units are independent, so

.. math::

   \sigma_{own}^2 = \sum_{k=1}^{8} \sigma_{own,k}^2 .

The bias generator's noise is the same in every unit. For device d, the parts on ``vbn`` and
``vbp`` are taken in phase (an upper bound where one device drives both), and each unit's share is
an amplitude:

.. math::

   \sigma_{common,k}^2 = \sum_d \int_{10\,kHz}^{250\,MHz}
   \bigl( |G_{n,k}|\, a_{n,d}(f) + |G_{p,k}|\, a_{p,d}(f) \bigr)^2 df ,
   \qquad
   \sigma_{common} = \sum_{k=1}^{8} \sigma_{common,k} .

The figure of row ``jitter`` is

.. math::

   \sigma = \sqrt{\sigma_{own}^2 + \sigma_{common}^2} .

The shares below are fractions of :math:`\sigma^2`. The common part is split between thermal and
flicker in the ratio of its two variances.

Solvers and run order
---------------------

Every transient deck of the bench (the bias offsets, their base run and the two kicked runs) runs
with ``.options klu``. The two ``.noise`` decks (the pinned unit, split into its ``outp`` and
``outn`` points, and the bias generator) run on the sparse solver, because KLU gives wrong
``.noise`` results in ngspice 45. The bench reads the solver that each log names and fails when a
deck ran on the other one.

At most two ngspice processes run at a time. After the lock search, the base and ``vbn`` offset
runs go first, because the kick windows come from the base run. The two kicked runs follow side by
side, and the ``vbp`` offset run, the bias generator's noise and the two pinned-unit decks take the
slots as they free up. Every limit of the bench is a count (periods, instants, kicks).

Left out
--------

* The input stage and the tap buffers. Tap buffer 8 adds its own noise to the last phase, which
  stands in the pending list.
* The supply and the reference clock, which are not device noise of the line.
* Noise on the internal nodes of a unit (between a switch and its starving device) enters only as
  the current that it drives into the output, which is what the pinned ``.noise`` gives.
* The bias generator's noise above 250 MHz, which the bias nodes' capacitance filters.

Measurement functions
---------------------

The arithmetic is in ``bench/measure.py``, with tests in ``tests/test_jitter.py``. Times are in
seconds, charges in coulombs, densities one-sided.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - function
     - result
   * - ``kick_sensitivity(plus, minus, charge)``
     - edge shift per unit charge, half the difference of the +q and -q edges over q
   * - ``instant_weights(instants)``
     - trapezoid weights of samples at increasing instants
   * - ``white_variance(instants, sensitivity, density)``
     - :math:`\sigma_{th}^2` above, for a density in A\ :sup:`2`/Hz at each instant
   * - ``coloured_variance(frequency, instants, sensitivity, density, low, high)``
     - :math:`\sigma_{fl}^2` above, for one spectrum a instant on the frequency grid
   * - ``band_integral(frequency, spectrum, low, high)``
     - integral of a spectrum over a band that the grid must cover, a power law between points
   * - ``combine_jitter(own, common)``
     - ``(total, own, common)`` from per-unit rms values, own in power and common linearly
   * - ``read_ascii_raw(path)``
     - the vectors of the first plot of an ngspice ASCII raw file

Each refuses a missing, empty, non-finite or negative input, and a grid that misses the band. The
tests also cover the bench's own reading: ``sensitivities`` on tap times with known shifts for every
kicked unit, ``represented`` (every unit kicked or taken once), and ``solver`` on two ngspice logs in
``tests/cases/``.

Results
-------

The figures below come from bench ``jitter`` in the clean-clone CI run of this revision (ss_hot at
1.71 V and 125 C, schematic), which made 50 kicks in 26 kicked periods in 372 s of wall time beside
other bench runs. They are an estimate from simulated sensitivities and device noise
from 10 kHz to 250 MHz. The loop's rule chose band 0 and code 47, and the line ran 1995.3 ps from
tap 0 to tap 8 on the running clock.

==============================================  ===========  ====================================
figure                                          ss_hot       budget of the plan
==============================================  ===========  ====================================
``last_tap_rms_ps``, the row's figure           0.703 ps     3 ps, the specification's limit
``own_rms_ps``, eight units in power            0.409 ps     0.9 ps a unit, 2.5 ps a line
``common_rms_ps``, bias generator, linear       0.572 ps     0.15 ps a unit, 1.2 ps a line
own, largest unit (unit 5)                      0.151 ps
common, largest unit                            0.093 ps
line delay against ``vbn``                      -2.08 ps/mV
line delay against ``vbp``                      +4.07 ps/mV
largest sensitivity to charge                   1.30 ps/fC
==============================================  ===========  ====================================

Share of each source class in the total variance (same run):

==================  =========  =========
source              thermal    flicker
==================  =========  =========
starving nfets      9.7 %      0.6 %
starving pfets      13.9 %     0.0 %
switches            3.6 %      0.8 %
finishing devices   4.4 %      0.8 %
bank                0.0 %      0.0 %
bias generator      8.3 %      57.9 %
==================  =========  =========

The bias generator makes 66 % of the variance, almost all of it flicker below 1 MHz, which the
filter (corner near 300 kHz) does not reach. Its part is within the plan's budget. The boost
copies are off at the operating point, so they add no noise here. The 5 uA offsets moved ``vbn`` and
``vbp`` by 72.3 and 42.2 mV.

Checks of the same run: twice the kick charge gave 1.92 % less than twice the shift, tap 8 moved
1.017 times as far as tap 6 for the kick on unit 3, unit 3 was 1.008 times as sensitive as unit 5
at the same instant, the last unkicked edge of the two kicked runs differed by 0.28 fs, and the
sensitivity at either end of a window was at most 0.042 of the node's largest.

Kick count
----------

To check the stand-ins, the bench was run on an earlier revision (commit a775859, before the
reference core and the delay unit's base load changed) once as ``make jitter`` with 50 kicks and
once with all four pairs of units kicked (units 1 and 5, 2 and 6, 3 and 7, 4 and 8), which is 98
kicks in 50 kicked periods, from a copy of ``signoff/rubato.toml`` whose command sets ``GROUPS`` to
the four pairs and ``STAND_IN`` to none (ss_hot, schematic, same lock point, band 0 and code 69).
The earlier form of the bench, with the same 98 kicks on the sparse solver, gave 0.548 ps (own
0.308, common 0.453) on the same cells. The comparison has not been repeated on this revision.

==============================  ===========  ===========
figure                          50 kicks     98 kicks
==============================  ===========  ===========
``last_tap_rms_ps``             0.551        0.549
``own_rms_ps``                  0.312        0.310
``common_rms_ps``               0.454        0.454
own, unit 1                     0.096        0.096
own, unit 2                     (0.109)      0.110
own, unit 3                     (0.118)      0.108
own, unit 4                     0.109        0.109
own, unit 5                     0.118        0.118
own, unit 6                     (0.109)      0.121
own, unit 7                     (0.118)      0.108
own, unit 8                     0.103        0.103
==============================  ===========  ===========

Figures in parentheses are taken from the stand-in. A stand-in is within about 10 % of the unit
that it replaces, and the errors partly cancel, so the own part and the figure each move by
0.002 ps.

The sensitivity of a node is concentrated in two or three of its six instants, because in those
runs at ss_hot a window spans about 1.3 to 1.4 ns while the node's own transition takes a few
hundred picoseconds. The trapezoids over six instants are therefore coarse, with 50 kicks as with 98.

Time
----

The two runs of revision a775859 above were made on the shared machine with other benches
running (load 8 to 11 on eight cores). Processor time is that of the ``signoff sim`` command and
every process under it. The earlier run's figures come from the earlier form of this page.

=====================================  ==============  ==============  ====================
figure                                 50 kicks        98 kicks        earlier, 98 kicks
=====================================  ==============  ==============  ====================
solver of the transient decks          KLU             KLU             sparse
ngspice processes at a time            2               2               3
wall time, ``signoff sim``             437 s           621 s           50.9 min
wall time in the bench                 435 s           619 s           3046 s
lock search, wall                      174 s           164 s           422 s
processor time                         678 s           970 s           not recorded
=====================================  ==============  ==============  ====================

The two kicked runs took 222 s side by side in the 50-kick run. The lock search (one deck that
bisects in ngspice) is the next largest part, and the ``.noise`` decks take seconds.

.. figure:: figures/phase_noise_ss_hot.png

   Phase noise at the last tap by source, from the jitter bench of the clean-clone CI run of this
   revision (``jitter_density.csv`` of its run folder, drawn by ``doc/figures/jitter_plot.py``; an
   estimate from simulated sensitivities and device noise, schematic). Thermal noise is drawn at its folded, flat level. The bias
   generator's lines sum each device over the units before squaring, and a unit that is not kicked
   counts with the unit that it takes.
