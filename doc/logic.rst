Loop logic
==========

The loop logic is synchronous SystemVerilog in ``rtl/``, written for
sky130_fd_sc_hd and clocked by ``clk_logic`` (the ``div8`` output, 50 to 75 MHz
in range). Every measurement it makes is a first-edge decision of the detectors
on taps 5, 6, 7 and 8. From reset it enables the bias, picks a band, picks a
segment of the code range from the coarse-lock taps, runs a binary search over
that segment and then tracks with short searches around the last result. The
replica code follows only results that three consecutive searches agree on,
after the scheme of "A Low-Jitter Harmonic-Free All-Digital Delay-Locked Loop
for Multi-Channel Vernier TDC" (Sensors, 2022), Sections 2.3 to 2.5.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - module
     - function
   * - ``rubato_logic``
     - top level, reset synchroniser, decision request multiplexer
   * - ``sequencer``
     - state, ``bias_en``, ``band``, ``oor``, bias settling and retry timers
   * - ``decision``
     - first-edge decision control (launch, wait, read, retry), ``code_main``
   * - ``band_search``
     - band probe at ``PROBE_CODE`` and the reach check at codes 0 and 127
   * - ``coarse_lock``
     - one decision at code 127 on taps 5 to 7, segment bounds
   * - ``binary_search``
     - locking search over the segment, then tracking rounds
   * - ``lock_detect``
     - three agreeing results, ``lock``
   * - ``replica``
     - ``code_rep``
   * - ``rubato_cosim``
     - d_cosim wrapper with one input and one output vector

Decisions
---------

A decision takes three logic cycles. The code is loaded into ``code_main`` on
the edge that raises ``launch_req``, when ``launch_req`` has already been low
for at least one cycle, so the line is empty whenever the code or band moves.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - edge
     - action
   * - A
     - ``launch_req`` rises, ``code_main`` and the detector mask are loaded
   * - A + 1
     - wait while the decision flops settle
   * - A + 2
     - ``up_n`` and ``dn_n`` are read and ``launch_req`` falls
   * - A + 3
     - earliest next launch

A detector has decided when exactly one of its two outputs is low. Only the
detectors that the requester names are checked (tap 8 for band probes and
searches, taps 5 to 7 for the coarse decision). When any of them has not decided,
the same code is launched again at A + 3 and the saturating ``retries`` counter
counts it. Between ``launch_req`` rising and the read there are 16 reference
cycles, while the detectors decide within about three.

Sequence
--------

The ``state`` output carries the sequencer state.

.. list-table::
   :header-rows: 1
   :widths: 8 14 78

   * - code
     - state
     - action
   * - 0
     - reset
     - one cycle after the reset is released; enables the bias and selects the
       cold or the preset start
   * - 1
     - settle
     - waits ``BIAS_WAIT`` cycles after the bias is enabled and after every band change
   * - 2
     - band
     - band probe and reach check
   * - 3
     - oor wait
     - ``oor`` high, waits ``RETRY_WAIT`` cycles, then starts again at band 3
   * - 4
     - coarse
     - coarse-lock decision
   * - 5
     - locking
     - binary search over the segment
   * - 6
     - tracking
     - tracking rounds, with and without lock

Band search
   Band 3 (slowest) is probed first, with tap 8 at ``PROBE_CODE``. A band that
   reads late is left for the next faster one, after a fresh bias wait. The
   first band that reads early is kept, and band 0 is kept when none does. In
   the kept band code 0 must read early and code 127 late. If either fails,
   ``oor`` is raised and the search starts again at band 3 after ``RETRY_WAIT``
   cycles. A passing check clears ``oor``.

Coarse lock
   One decision at code 127 reads taps 5, 6 and 7. The number of early taps
   (0 to 3) selects the segment. A count is used rather than the pattern, so a
   bubble cannot leave the segment undefined.

Locking search
   The binary search over the segment keeps the invariant that the upper
   bound reads late. Each decision tests the middle code, and the result is the
   smallest code that reads late. A segment of up to 64 codes takes six
   decisions.

Tracking
   After every result the next round starts on the same edge, searching the 16
   codes from result - ``WINDOW_BELOW`` to result + ``WINDOW_ABOVE``. Near the
   ends the window is shifted to stay inside 0 to 127 instead of being cut, so a
   round is always four decisions and twelve logic cycles, and its first
   decision is at the last result. A result can therefore move by at most 8
   codes up or 7 down in one round.

Lock and replica
   ``lock`` rises when three consecutive results (the locking result counts)
   are equal, and on that edge ``code_rep`` takes the agreed code. After lock,
   ``code_rep`` moves only on a later agreement of three consecutive results.
   Before the first lock of a cold start ``code_rep`` holds 0.

Preset start
   When ``preset_en`` is high on the first edge after the reset is released,
   the bias is enabled, ``band`` takes ``preset_band``, ``code_rep`` takes
   ``preset_code`` and tracking starts at once with its window around
   ``preset_code``. There is no bias wait, because the preset bench starts from
   preset bias voltages. ``lock`` and ``oor`` stay low until three rounds agree.
   The preset inputs must hold their value for the first three edges after the
   reset is released.

Reset
   ``rst_n`` resets every flop asynchronously and is released through a
   two-flop synchroniser. The asynchronous assertion is needed because ``div8``
   stops ``clk_logic`` while ``rst_n`` is low. Every reset value is 0, so a
   Verilator model whose state starts at zero is already in reset.

Timing
------

Lock times are counted in logic cycles from the release of ``rst_n``, in the
RTL bench ``tests/rtl/logic_tb.sv`` with its behavioural line (Icarus and
Verilator give the same figures).

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - sequence
     - logic cycles
   * - first launch after the bias is enabled, and after a band change
     - ``BIAS_WAIT`` + 1
   * - each band probed and left
     - ``BIAS_WAIT`` + 4 (28)
   * - tracking round
     - 12
   * - cold start to lock, band 3 kept, six-decision segment, no jitter
     - 84
   * - cold start to lock, band b kept
     - 84 + 28 (3 - b)
   * - preset start to lock, preset three codes above the lock point
     - 40

A lock point within about the detector jitter of a code boundary makes the
results dither by one code, and three equal results can then take several more
rounds. With 2 ps rms of decision jitter the cold starts of the bench took up
to 204 cycles.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - parameter
     - default
     - meaning
   * - ``BIAS_WAIT``
     - 24
     - logic cycles the bias settles after enable and after a band change, until
       the bias generator's measured settling replaces it
   * - ``RETRY_WAIT``
     - 1024
     - logic cycles from a failed reach check to the next band search
   * - ``PROBE_CODE``
     - 54
     - code of the band probe
   * - ``SEGMENT0_LOW``, ``SEGMENT0_HIGH``
     - 0, 30
     - segment for no early tap
   * - ``SEGMENT1_LOW``, ``SEGMENT1_HIGH``
     - 12, 68
     - segment for one early tap (tap 5)
   * - ``SEGMENT2_LOW``, ``SEGMENT2_HIGH``
     - 44, 104
     - segment for two early taps
   * - ``SEGMENT3_LOW``, ``SEGMENT3_HIGH``
     - 80, 127
     - segment for three early taps
   * - ``WINDOW_BELOW``, ``WINDOW_ABOVE``
     - 7, 8
     - tracking window around the last result; a 16-code window gives four
       decisions a round

Every segment needs its low bound below its high bound.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 60

   * - port
     - dir
     - bits
     - function
   * - ``clk``
     - in
     - 1
     - ``clk_logic``
   * - ``rst_n``
     - in
     - 1
     - reset, active low, asynchronous assertion
   * - ``up_n``
     - in
     - 4
     - decision flops, "early", index 0 to 3 for taps 5 to 8
   * - ``dn_n``
     - in
     - 4
     - decision flops, "late", same order
   * - ``preset_en``
     - in
     - 1
     - preset start, sampled after the reset is released
   * - ``preset_band``
     - in
     - 2
     - band of the preset start
   * - ``preset_code``
     - in
     - 7
     - code of the preset start
   * - ``bias_en``
     - out
     - 1
     - bias generator enable
   * - ``band``
     - out
     - 2
     - band of every line
   * - ``code_main``
     - out
     - 7
     - code of the main line
   * - ``code_rep``
     - out
     - 7
     - code of the replica and lane lines
   * - ``launch_req``
     - out
     - 1
     - to the launch flop
   * - ``lock``
     - out
     - 1
     - three consecutive results agreed
   * - ``oor``
     - out
     - 1
     - the kept band cannot reach the reference
   * - ``state``
     - out
     - 4
     - sequencer state
   * - ``retries``
     - out
     - 8
     - decisions repeated since reset, saturating at 255

Co-simulation
-------------

``rubato_cosim`` packs the ports into ``in_vec[19:0]`` and ``out_vec[23:0]``,
because vlnggen reorders the ports of a module. ``retries`` is not brought out.

.. list-table::
   :header-rows: 1
   :widths: 15 35 15 35

   * - in_vec
     - signal
     - out_vec
     - signal
   * - 0
     - ``clk``
     - 0
     - ``bias_en``
   * - 1
     - ``rst_n``
     - 2:1
     - ``band``
   * - 5:2
     - ``up_n[3:0]``
     - 9:3
     - ``code_main``
   * - 9:6
     - ``dn_n[3:0]``
     - 16:10
     - ``code_rep``
   * - 10
     - ``preset_en``
     - 17
     - ``launch_req``
   * - 12:11
     - ``preset_band``
     - 18
     - ``lock``
   * - 19:13
     - ``preset_code``
     - 19
     - ``oor``
   * -
     -
     - 23:20
     - ``state``

vlnggen names the library after its first argument that ends in ``.v``, so the
wrapper is linked under that name in the build folder and the other sources
follow. The build takes about 14 s and leaves ``rubato_cosim.so`` and
``rubato_cosim_obj_dir`` in the current folder, which must be a run folder
outside the repository::

   ln -s RTL/rubato_cosim.sv rubato_cosim.v
   TMPDIR=/tmp ngspice vlnggen rubato_cosim.v RTL/band_search.sv RTL/binary_search.sv \
       RTL/coarse_lock.sv RTL/decision.sv RTL/lock_detect.sv RTL/replica.sv \
       RTL/rubato_logic.sv RTL/sequencer.sv

In a d_cosim port list the first node of each vector is its most significant
bit. The instance therefore lists the inputs from ``preset_code[6]`` down to
``clk`` and the outputs from ``state[3]`` down to ``bias_en``. The model's own
output delay defaults to 1 ns and is set to 10 ps, like the bridges::

   acore [pc6 pc5 pc4 pc3 pc2 pc1 pc0 pb1 pb0 pen dn3 dn2 dn1 dn0 up3 up2 up1 up0 rstn clk]
   + [st3 st2 st1 st0 oor lock launch rep6 rep5 rep4 rep3 rep2 rep1 rep0
   +  main6 main5 main4 main3 main2 main1 main0 band1 band0 bias] rubato
   .model rubato d_cosim simulation="./rubato_cosim.so" delay=10p
   .model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)

The shim keeps its output history in static storage, so one deck can hold only
one instance of a given library.

Verification
------------

``tests/test_rtl.py`` builds every bench in a temporary folder and fails when
Icarus, Verilator or Yosys is missing. The benches use fixed seeds.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - test
     - what it runs
     - result
   * - ``reset_tb`` (Icarus)
     - 4000 cycles over a cold and a preset start, with random detector
       answers that read unknown until the first launch; every output bit
       checked on every cycle
     - ``unknown_outputs = 0``
   * - ``logic_tb`` (Icarus, Verilator)
     - 22 cases against a behavioural line, listed below
     - ``failures = 0``
   * - synthesis (Yosys)
     - ``read_slang``, ``synth -top rubato_logic``, ``check -assert``, no latch
     - 591 generic cells, 99 flops

The behavioural line in ``logic_tb`` gives tap k a delay of k/8 of the line
delay D = D0 x 1.13^band x (1 + 0.8 code / 127), with D0 = 1.24 ns (typical)
or that value multiplied or divided by 1.26 (slow and fast lines). Each launch
is answered through modelled launch, arm, detector and decision flops on the
reference clock, with 2 ps rms of seeded jitter in most cases. The bench
checks lock, ``code_rep`` against the ideal code (exact without jitter, within
one code with it), band and ``oor``. Without jitter the lock time must equal the
figure in the timing table or be shorter. With jitter a case waits up to 1500
logic cycles for lock. On every cycle the bench also checks that the
band and code move only with the line empty, ``launch_req`` stays high for two
cycles, every bias change is followed by ``BIAS_WAIT`` cycles before a launch,
tracking decisions follow back to back in rounds of four that open at the last
result, ``code_rep`` moves only on three agreeing results, and ``lock`` never
stands with ``oor``.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - cases
     - outcome
   * - cold start at 400, 450, 500, 550 and 600 MHz, typical line
     - lock in bands 3, 2, 1, 0, 0
   * - cold start at 500 MHz, slow and fast lines; 400 MHz slow; 600 MHz fast
     - lock
   * - cold start at 500 MHz with 10 % of detector reads invalid
     - lock, 5 retries
   * - cold start at 350 and 700 MHz, typical line
     - lock in bands 3 and 0 (the line reaches both)
   * - cold start at 350 MHz fast line, 700 MHz slow line, 1000 MHz typical
     - ``oor``, no lock, search retried
   * - 700 MHz slow line, reference then moved to 500 MHz
     - ``oor`` cleared at the retry, lock
   * - preset start at 500 MHz, three codes above the lock point
     - lock in 40 cycles
   * - preset start at code 127 (500 MHz) and at code 0 (700 MHz)
     - lock after the window walks to the lock point
   * - lock at 500 MHz, then the line 2 % slower, then the reference 2 % faster
     - ``code_rep`` follows

Two d_cosim decks were run once with the library above, outside the project.
With ``preset_en`` high and every detector reading early, ``bias_en`` rose on
the third logic edge after the reset was released and tracking walked the code
up from 66 to 127 and locked there. With ``preset_en`` low, the first launch
came 25 logic cycles after ``bias_en``, band 3 was kept and ``oor`` rose after
the three decisions of the band check.

Limits
------

Outside 400 to 600 MHz the reach check alone raises ``oor`` only where the kept
band cannot reach the reference. The bands together span about 2.6 to 1, so at
the typical corner the loop locks at 350 and 700 MHz. The frequency monitor
is needed to flag those references (design review finding DR5).

Not yet built
-------------

The register block, the frequency monitor, loss of lock and the replica's
averaging rule are not built. The frequency monitor's flags will join ``oor``
in ``sequencer``, loss of lock will clear the history in ``lock_detect`` and
restart the sequence at the band search, and the averaging rule will replace
the agreement update in ``replica``. The register block will read ``state``,
``band``, both codes, ``lock``, ``oor`` and ``retries``.
