Edge measurements
=================

The sign-off benches measure every timing figure from waveforms that ngspice
writes with ``wrdata``. The functions are in ``bench/measure.py``. Times may
be in any unit as long as every argument uses the same one (the benches pass
seconds). Edges are arrays of increasing crossing times.

Functions
---------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - function
     - result
   * - ``read_wrdata(path, names)``
     - ``{name: (t, v)}`` for the named vectors, in the order in which they were
       written
   * - ``crossings(t, v, level, edge="rise")``
     - crossing times of ``level``, interpolated linearly between samples;
       ``edge`` is ``"rise"``, ``"fall"`` or ``"both"``
   * - ``tap_phase(ref_edges, tap_edges, period)``
     - delay of each tap edge after the latest reference edge at or before it
   * - ``static_error(tap0_edges, tap8_edges, period, start)``
     - ``(mean, errors)``: tap 8 minus tap 0 minus one period, one value for
       every tap-8 edge at or after ``start``
   * - ``duty_cycle(t, v, level, start)``
     - ``(duties, worst)``: the duty of every whole cycle in percent and the
       largest ``|duty - 50|`` in percent
   * - ``tap_spacing_error(tap_edges_list, period, start)``
     - largest ``|spacing - period/8|`` over every adjacent pair of taps and every
       cycle
   * - ``skew(last_tap_edges_by_lane, start)``
     - largest spread (latest minus earliest) of one edge across the lanes

Definitions
-----------

``read_wrdata`` accepts the default layout, with a time column before every
vector, and the ``set wr_singlescale`` layout, with one time column for all
vectors. A header line written by ``set wr_vecnames`` must name the vectors in
the order given. In the default layout every time column must be equal.

``crossings`` counts a sample exactly on the level as above it, so rising and
falling crossings always alternate. A waveform that never crosses the level
gives an empty array, which every function below rejects.

``tap_phase`` uses only the tap edges between the first and last reference
edge, so every delay has a reference edge on both sides. For a steady clock
the delay lies in [0, period) and the phase in degrees is
360 × delay / period. A tap that runs close to one period behind the
reference therefore reads either just under one period or just over zero.

``static_error`` matches each tap-8 edge to the tap-0 edge nearest to one
period before it, never by position in the arrays, because the line delay is
about one period and the line may start empty. The result lies within half a
period, so it is the phase error modulo one period. The figure of row
``static_phase_error`` is the mean, converted to picoseconds.

``duty_cycle`` measures each cycle from one rising crossing to the next,
starting at the first rising crossing at or after ``start``.

``tap_spacing_error`` takes every last-tap edge at or after ``start`` and walks
back along the line, taking at each tap the edge nearest to ``period/8``
before the edge of the next tap. Walking back keeps every cycle whole at the
end of the record.

``skew`` takes the cycles from lane 0 and matches the nearest edge of every
other lane. The period is the median spacing of lane 0. Lane-0 edges later
than half a period before the end of the shortest record are left out, so a
lane that ends one edge early is not read as a missing edge.

Errors
------

Every function raises ``ValueError`` instead of returning zero or NaN when its
input is missing, empty, garbled or too short. This includes a missing file, an
empty file, a row of the wrong width, a non-numeric or non-finite value, a
time that goes backwards, a header that names other vectors, edge times out
of order, fewer than two rising edges for a duty, and no edge after
``start``. A missing or extra edge is found from the spacing of the edges
used, which must lie between 0.5 and 1.5 periods, and from the matching,
which must find an edge within half a period of the expected time.

Tests
-----

``tests/test_measure.py`` checks every function on synthetic edges and
trapezoid clocks with known answers. The answers are exact to a femtosecond
or to 0.001 % of duty, so a factor of two, a swapped edge or a wrong sign
fails. Each worst-case figure is tested with unequal values in both orders
and with both signs, and each function is tested with missing, empty,
garbled and too-short input.
