jitter
======

The bench runs outside CI from ``bench/long.toml`` (``make jitter``), because on this machine it takes longer than its time budget beside the other benches.

The random jitter that the replica line adds between tap 0 and tap 8 is an estimate. ngspice has no
periodic noise analysis and its devices are silent in transient, so no simulated waveform carries
random jitter. The bench instead measures how far the last tap's rising edge moves for a known
charge put on each node at each instant of the edge, measures each device's noise current at the
bias points of those instants with ``.noise``, and combines the two. Every figure on this page is
such an estimate, from the schematic.

Line and operating point
------------------------

``bench/jitter.py`` runs a whole replica line (``netlist/line.spice``: input stage with ``once``
low, eight units, a tap buffer on every tap, a tap load on taps 0 and 8) behind the reference
buffer on a 500 MHz clock from a 50 ohm source, biased by ``cells/bias_gen.spice``. The band and
code are the corner's lock point, found by the loop's first-edge rule (``lock_point`` of the loop
bench). Where no code of the chosen band reaches one period, that rule returns the code nearest to
it, and the bench prints the line's running delay beside the figure.

Row ``jitter`` names ss_hot alone, and ``signoff`` runs the bench only there: ``signoff sim`` of
the bench without a corner makes one run, at ss_hot. Given ``--corner tt``, ``signoff sim`` runs
the bench at tt as well and prints the row as met or not there.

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
(``outp`` or ``outn``) of two units four apart (1 and 5, 2 and 6, 3 and 7, or 4 and 8), at the
same place in each unit's transition. The first unit's shift is read at the first even tap at
least two units later (tap 4 or 6), which the second unit's kick does not reach, and the second
unit's shift is tap 8 less that. A shift once made travels along its chain unchanged, which a
check kick on unit 3 shows (tap 8 against tap 6).

A kick counts before the node moves, while the device that holds it at its rail removes the
charge, and until the output that the node drives has switched. The kicks therefore span from one
and a half transitions before the node's 10 % point to the 90 % point of the next unit's opposite
output (tap 8 for unit 8), or half a transition past the node's own 90 % point if that is later,
at six instants. 48 kicked periods give the sensitivity of all sixteen outputs. A final pair of
periods kicks unit 3's ``outp`` at its 50 % point with q and 2q, and the bench fails when the two
shifts differ from a ratio of two by more than 10 %.

Sensitivity to the bias
-----------------------

A charge on ``vbn`` or ``vbp`` decays with the bias node's time constant, which a filtered bias
makes far longer than a period, so one kicked period cannot hold its effect, and the bias
sensitivity is taken static instead. A DC current of 5 uA into ``vbn`` and, in a second run,
into ``vbp`` moves it from the operating point on (at ss_hot by 31 mV and 20 mV). The change of
every unit's delay against the change of the mean ``vbn`` and ``vbp`` over the last period gives,
by a 2 by 2 solution, :math:`G_{n,k}` and :math:`G_{p,k}` (s/V) for unit k. These are secants over
steps of a few per cent of the starving devices' overdrive, so they may differ from the slopes
at the operating point by a few per cent. Raising ``vbn`` or lowering ``vbp`` speeds every unit at
every instant of its edge, so the response to a bias voltage at any frequency is at most the
static one, which the estimate uses up to 250 MHz.

Sources
-------

Each kicked instant has a bias point: the voltages of the unit's inputs, outputs, ``vbn`` and
``vbp`` at that instant, averaged over the two kicked runs so that the kick cancels. A copy of the
unit is held there, its inputs and bias by DC sources and its outputs through inductors of 1e9 H, which
fix the operating point and are open at every analysed frequency. ``.noise`` from 10 kHz to
250 MHz with an AC current source on the kicked output gives, for every device, its output noise
density and its flicker part. Divided by the transimpedance (the ratio of ``inoise`` to
``onoise``), they are the device's noise current into that node, :math:`S_{th}` (all but
flicker: channel, resistances and gate current) and :math:`S_{fl}`.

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
variance is the sum over its two outputs and its devices. Units are independent, so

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

Left out
--------

* The input stage and the tap buffers. The plan's budget splits the figure over the eight units
  and the bias generator, but tap buffer 8 adds its own noise to the last phase, which stands
  in the pending list.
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

Each refuses a missing, empty, non-finite or negative input, and a grid that misses the band.

Results
-------

Schematic, ``make jitter`` (``signoff sim bench/long.toml jitter --corner ss_hot``, ss_hot,
1.71 V, 125 C), on this revision's cells with the filtered and boosted bias generator: an estimate
from simulated sensitivities and device noise, 10 kHz to 250 MHz. The loop's rule chose band 0 and
code 69, and the line ran 1965.6 ps from tap 0 to tap 8 on the running clock.

==============================================  ===========  ====================================
figure                                          ss_hot       budget of the plan
==============================================  ===========  ====================================
``last_tap_rms_ps``, the row's figure           0.548 ps     3 ps, the specification's limit
``own_rms_ps``, eight units in power            0.308 ps     0.9 ps a unit, 2.5 ps a line
``common_rms_ps``, bias generator, linear       0.453 ps     0.15 ps a unit, 1.2 ps a line
own, largest unit                               0.119 ps
common, largest unit                            0.080 ps
line delay against ``vbn``                      -1.51 ps/mV
line delay against ``vbp``                      +2.60 ps/mV
largest sensitivity to charge                   0.97 ps/fC
==============================================  ===========  ====================================

Share of each source class in the total variance:

==================  =========  =========
source              thermal    flicker
==================  =========  =========
starving nfets      13.0 %     0.7 %
starving pfets      11.3 %     0.0 %
switches            4.9 %      1.7 %
bank                0.0 %      0.0 %
bias generator      7.0 %      61.4 %
==================  =========  =========

The bias generator makes 68 % of the variance, almost all of it flicker below 1 MHz, which the
filter (corner near 300 kHz) does not reach. Its part is within the plan's budget (0.080 ps for
the largest unit against 0.15 ps, 0.453 ps for the line against 1.2 ps). The boost copies are off at the operating point, so
they add no noise here. The line is five to seven times more sensitive to ``vbn`` and ``vbp`` than on
the previous delay unit, and the 5 uA offsets moved them by 70.9 and 40.6 mV.

Checks of the same run: twice the kick charge gave 4.16 % more than twice the shift, tap 8 moved
1.002 times as far as tap 6 for a kick on unit 3, the last unkicked edge of the two kicked runs
differed by 0.6 fs, and the sensitivity at either end of a window was at most 0.121 of the node's
largest. The bench made 98 kicks in 50 kicked periods and took 50.9 minutes of wall time on one
core of the shared machine (3046 s in the bench, 422 s of them in the lock point's first-edge
runs).

The figures of the previous delay unit and bias generator (0.3 um switches, no filter capacitors)
were 0.517 ps at ss_hot (own 0.315 ps, common 0.410 ps) and 0.646 ps at tt.

The row is judged at ss_hot alone. The tt run was not repeated on this revision.

.. figure:: figures/phase_noise_ss_hot.png

   Phase noise at the last tap by source, from the run above (``jitter_density.csv`` of its run
   folder, drawn by ``doc/figures/jitter_plot.py``). Thermal noise is drawn at its folded, flat level.
   The bias generator's lines sum each device over the units before squaring.
