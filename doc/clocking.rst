Clocking cells
==============

Four leaf cells carry the reference clock into the core and out of the delay
lines. ``ref_buf`` drives the ungated clock ``ck`` to every clock input of the
core. ``in_stage`` turns ``ck`` (or a tap) into the complementary pair at the
input of a line, gated by ``launch`` on the main line. ``tap_buf`` turns the slow
differential edge of a tap into a full-swing phase. ``div8`` divides ``ck`` by 8
for the logic clock.

Every figure below comes from the schematic (no extracted layout), simulated
with the testbenches in ``bench/`` at the corner named in the column heading.

Ports
-----

.. list-table::
   :header-rows: 1

   * - cell
     - ports
     - load it is sized for
   * - ``ref_buf``
     - ``in out vdd vss``
     - about 80 fF (ten clock inputs and the clock wire)
   * - ``in_stage``
     - ``in launch outp outn vdd vss``
     - one ``delay_unit`` input and one ``tap_buf`` on each output
   * - ``tap_buf``
     - ``inp inn out vdd vss``
     - one ``gate`` input and one lane ``in_stage`` input
   * - ``div8``
     - ``clk rst_n out vdd vss``
     - the logic clock input (10 fF) and its wire

ref_buf
-------

Two inverters. The first is small, so the 50 ohm source sees under 10 fF. The
second has a fan-out of about three into the 80 fF clock net. The cell has no
wire capacitor because the core places its own estimate on ``ck``.

div8
----

Three true single-phase toggle stages ripple from ``ck``, each clocking the next from its output,
and an inverter pair drives ``clk_logic``. ``rst_n`` low holds every stage's output low, and the
first stage toggles on the first rising ``ck`` after release. Two inverters sit between ``ck``
and the first stage. The clock devices of a toggle stage load their input with a capacitance that
depends on the stage's state, and the first stage changes state on every cycle, so on ``ck``
itself it made every reference period alternate (see the failure notes). ``ck`` now sees one small
inverter, the same on every edge.

in_stage
--------

A latch samples ``launch`` while ``in`` is low and holds it while ``in`` is high.
Its output, buffered as ``en``, enables a gate ``g = not(en and (in or fired))``.
``g`` splits into two paths of equal delay: an always-on pass gate and an
inverter to ``outp``, and two inverters to ``outn``. A weak cross-coupled pair
on the outputs pulls their crossings together.

The port ``once`` chooses what passes while the latched ``launch`` is high. With
``once`` low, ``fired`` stays low and ``in`` passes: this is how the replica, the
reference paths and the lanes run, with ``launch`` tied high. With ``once`` high,
as at the main line's input, a static latch sets ``fired`` once the first rising
edge has passed, and ``g`` then stays low until the latched ``launch`` falls. The
main line so carries one rising edge a decision, held, and never a pulse that
could shrink and die on its way (see the failure notes of the loop and of the
delay unit). ``fired`` is off the timed edge: ``in`` still rises through the same
series pair, and in both modes the cell is the same, so the main line's first
edge and the reference paths' edges see the same delay.

.. list-table::
   :header-rows: 1

   * - ``launch``
     - ``in``
     - ``outp``, ``once`` low
     - ``outp``, ``once`` high
   * - low while ``in`` is low
     - any
     - 0
     - 0
   * - high while ``in`` is low
     - any
     - ``in``
     - ``in`` until it first rises, then 1
   * - changes while ``in`` is high
     - high
     - unchanged
     - unchanged

``outn`` is the inverse of ``outp``. A ``launch`` that rises while ``in`` is high
therefore waits for ``in`` to fall, and the first edge passed is always a whole
rising edge. A ``launch`` that falls while ``in`` is high lets the current pulse
(or the held edge) end with ``in``.

.. list-table::
   :header-rows: 1

   * - testbench
     - drive
     - load
   * - ``bench/blocks/in_stage.py``
     - 50 ohm source with 50 ps edges at 500 MHz into ``ref_buf``; ``launch`` from
       a flop-sized inverter pair
     - ``ck`` carries the stage twice (``once`` low and high), eight more
       ``in_stage`` inputs, ``div8`` and 20 fF; each output drives a unit-input stand-in (4 um by 0.5 um nfet and pfet) and a
       ``tap_buf``
   * - ``bench/blocks/tap_buf.py``
     - each input from a 0.3 um inverter into 100 fF, scaled for 150 to 300 ps
       edges; equal drive, and each side 1.44 times stronger than the other
     - one ``gate`` and one lane ``in_stage`` with ``launch`` low
   * - ``bench/blocks/div8.py``
     - 50 ohm source into ``ref_buf`` at 300, 400, 500, 600, 1000 and 1250 MHz;
       ``rst_n`` released in a low phase of the clock
     - ``ck`` carries 80 fF more; ``out`` carries 20 fF
   * - ``bench/blocks/div8_count.py``
     - the ``div8.py`` deck at 500 MHz only, with a 40 ps step (50 steps a
       reference cycle)
     - as for ``div8.py``

The ``in_stage`` testbench runs the stage twice on the same ``launch``, with
``once`` low and with ``once`` high. It holds ``launch`` low for one rising edge,
raises it in a low phase, drops it in a low phase, raises it in a high phase and
drops it in a high phase. It also counts the rising edges of one load stage whose ``launch``
is tied high and ``once`` low from the start, as in the replica, the reference paths and the
lanes; it must pass every clock edge. Delays are taken at half supply from ``ck``. The input capacitance
is the charge drawn by ``in`` over a 60 ps ramp divided by the supply. The
``tap_buf`` delay is taken from the crossing of ``inp`` and ``inn`` to ``out`` at
half supply.

The ``div8`` count bench counts the rising edges of ``ck`` between consecutive
rising edges of ``out`` after ``rst_n`` is released. It fails with "does not
divide by 8" unless it sees at least five output periods and every one of them
holds exactly eight clock edges. It runs in seconds, so it is the command of
the fault ``divider_reads_stage_two`` in ``signoff/rubato.toml``. The
six-frequency ``div8.py`` bench is kept for characterisation.

.. code-block:: sh

   make block BLOCK=div8_count CORNER=tt
   make block BLOCK=div8 CORNER=tt

Results
-------

Runs: ``bench/blocks/in_stage.py``, ``bench/blocks/tap_buf.py`` and ``bench/blocks/div8.py`` with the
tt, ss_hot and ff_cold headers, schematic. The ``in_stage`` and ``ref_buf`` tables come from the
cell with the ``once`` port; the ``tap_buf`` table and the crossings below were run with the
earlier ``in_stage`` (no ``once``, 9.0 fF input against 10.1 fF now), and were not run again.
The ``div8`` table comes from the divider with its clock input inverters, and the crossings'
``div8`` figures from the divider without them.

.. list-table:: in_stage (bench/blocks/in_stage.py, the cell with ``once``)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - delay, ``in`` rising to ``outp`` (ps)
     - 185.8
     - 247.8
     - 140.9
   * - delay, ``in`` falling to ``outp`` (ps)
     - 185.8
     - 238.1
     - 142.6
   * - first edge after ``launch`` rises (ps)
     - 186.1
     - 248.4
     - 141.0
   * - first edge with ``once`` high minus with ``once`` low (ps)
     - 0.03
     - 0.02
     - 0.04
   * - ``launch`` falling to the held ``outp`` falling, ``once`` high (ps)
     - 347
     - 474
     - 263
   * - largest ``outp`` to ``outn`` skew at half supply (ps)
     - 2.7
     - 3.2
     - 5.3
   * - ``outp`` rise and fall, 20 to 80 % (ps)
     - 76, 60
     - 93, 82
     - 63, 47
   * - largest ``outp`` while held empty or after a late ``launch``, both modes (mV)
     - 4
     - 5
     - 4
   * - power at 500 MHz with its loads, ``once`` low (uW)
     - 219
     - 203
     - 240
   * - input capacitance of ``in`` (fF)
     - 10.1
     - 10.2
     - 10.2

With ``once`` high the output held above 99 % of the supply from the first edge until the
release in every run, with ``outn`` below 5 mV.

.. list-table:: ref_buf (bench/blocks/in_stage.py)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - delay, rising and falling (ps)
     - 126, 126
     - 154, 154
     - 104, 100
   * - ``ck`` rise and fall, 20 to 80 % (ps)
     - 95, 68
     - 109, 88
     - 82, 53
   * - power at 500 MHz with its load (uW)
     - 270
     - 247
     - 297

.. list-table:: tap_buf (bench/blocks/tap_buf.py)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - input edges, ``inp`` rising and ``inn`` falling, 10 to 90 % (ps)
     - 282, 259
     - 317, 375
     - 238, 192
   * - delay, rising and falling, equal drive (ps)
     - 193, 197
     - 250, 260
     - 155, 153
   * - change of the rising delay over the three drive cases (ps)
     - 4.5
     - 12.0
     - 12.1
   * - change of the falling delay over the three drive cases (ps)
     - 6.8
     - 8.0
     - 14.4
   * - ``out`` rise and fall, 20 to 80 % (ps)
     - 62, 57
     - 74, 83
     - 57, 42
   * - power at 500 MHz with its load (uW)
     - 87
     - 81
     - 98
   * - input capacitance of each input (fF)
     - 5.0
     - 5.1
     - 5.1

.. list-table:: div8 (bench/blocks/div8.py, the divider with its clock input inverters)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - divides by 8 at 300, 400, 500, 600, 1000 and 1250 MHz
     - yes
     - yes
     - yes
   * - duty at 300 and 1250 MHz (%)
     - 49.7, 48.7
     - 49.6, 48.2
     - 49.8, 49.0
   * - first output edge after the first clock edge out of reset, 500 MHz (ps)
     - 593
     - 804
     - 451
   * - largest error of an output period (ps)
     - 7.8
     - 13.0
     - 3.8
   * - alternation of the ``ck`` period at 500 MHz (ps)
     - under 0.001
     - under 0.001
     - under 0.001
   * - power at 500 MHz (uW)
     - 55.5
     - 52.0
     - 59.5

The clock input inverters add about 90 ps to the first output edge and about 23 uW at 500 MHz.
The divider without them, run the same way at tt and 500 MHz, gave a first edge of 504 ps, 32.9 uW
and 0.47 ps of alternation on ``ck``.

The largest period error is the first period after release. The divider without
the clock input inverters also divided at 1600 and 2000 MHz at ss_hot (``bench/blocks/div8.py``
at those two frequencies, schematic); that was not run again.

The ``div8`` decks use KLU. With it, a run at tt on an earlier revision (commit
a775859, before the reference core and the delay unit's base load changed), with
``python3 bench/blocks/div8.py`` on the tt header of ``make block`` (schematic),
gave the tt column above to the digits shown, in 248 s of wall time (247 s of
processor time). The ``div8`` bench was not run on this revision.

The count bench was run at tt on an earlier revision (commit a775859), with
``make block BLOCK=div8_count CORNER=tt`` (schematic), on the project and on a
copy with ``tests/faults/divider_reads_stage_two.patch`` applied. The wall time includes
the model export of ``make block``. In the clean-clone CI run of this revision the
fault check of ``divider_reads_stage_two`` ran the same command on the clean project
and on a copy with that patch applied (schematic). The bench gave the output periods,
clock edges and results of both rows below, so the fault was caught. The wall and
processor times in the table come from the run on revision a775859, because the
output of the CI run holds none.

.. list-table:: div8 count bench (bench/blocks/div8_count.py, tt, 500 MHz)
   :header-rows: 1

   * - divider
     - output periods
     - clock edges in each period
     - result
     - wall time (s)
     - processor time (s)
   * - unpatched
     - 6
     - 8
     - passed
     - 6.8
     - 6.8
   * - with the fault patch
     - 12
     - 4
     - failed, "does not divide by 8"
     - 6.6
     - 6.9

Crossings
---------

The three testbenches were also run once outside the sign-off corners, with the
ss models at -40 C and 1.71 V (slow and cold) and the ff models at 125 C and
1.71 V (fast and hot at low supply), schematic. Every cell works at both, and
``div8`` divides at every frequency, including the slowest stage holding its
dynamic output for 6.7 ns at 300 MHz when the leakage is highest.

.. list-table::
   :header-rows: 1

   * - figure
     - slow, cold
     - fast, hot, low supply
   * - ``in_stage`` delay, rising and falling (ps)
     - 217, 223
     - 178, 176
   * - ``in_stage`` largest ``outp`` to ``outn`` skew (ps)
     - 8.1
     - 2.5
   * - ``tap_buf`` delay, rising and falling, equal drive (ps)
     - 261, 260
     - 188, 195
   * - ``tap_buf`` change of the rising and falling delay over the drive cases (ps)
     - 28.5, 30.4
     - 2.0, 3.6
   * - ``div8`` duty at 1250 MHz (%)
     - 48.0
     - 48.9

At slow and cold the testbench drivers give 205 to 437 ps edges, partly outside
the 150 to 300 ps of a unit, and the larger change of the ``tap_buf`` delay
follows from that.

Limits
------

The ``tap_buf`` power (87 uW at tt) is mostly the charge of its output load. The
22 tap buffers of the core without lanes take about 1.9 mW at that figure, above
the 1.2 mW that the three tap buffer supplies draw in the transistor run of bench
``loop`` at tt (clean-clone CI run of this revision, schematic). The ``in_stage``
figures use a stand-in for the ``delay_unit`` input with 4 um2 of gate on each
input, against 3.6 um2 (8 by 0.3 um pfet and 4 by 0.3 um nfet) in the current
unit, so its delay and power will change slightly with the real unit. Mismatch
has not been simulated for these cells.
