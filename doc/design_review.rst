Design review
=============

The architecture was reviewed by reading and calculation before any circuit work, and again by a second
reading of the plan. Each finding below gives the failing case, its severity, the fix taken into the design,
and the test or run that covers it. "Not covered yet" means that no committed test or run shows the fix
working; such items are also on the pending list (``signoff/pending``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - One gated input stage fed the whole core, so emptying the main line stopped the logic clock and
       the replica.
     - breaks function
     - ``div8``, the reference paths, the replica and the lanes run from the ungated ``ref_buf``; only the
       main line's ``in_stage`` is gated by ``launch``.
     - COVERAGE_DR1
   * - DR2
     - A first-edge decision lasted half a period; at 1000 MHz, ss_hot, a reset at the reference's fall let a
       late tap read "early", so 915 to 1220 MHz ended in a harmonic lock.
     - breaks harmonic freedom
     - One-shot ``gate`` cells on both detector inputs pass exactly one edge each and hold high, so the
       detector holds its first decision until the logic drops ``launch``.
     - COVERAGE_DR2
   * - DR3
     - Decision flops on the reference edge sampled the detector in reset.
     - breaks function
     - Decision flops sample on the falling edge of the reference while the decision is held.
     - COVERAGE_DR3
   * - DR4
     - A gate and extra load sat on one detector input only (about 100 ps of static error).
     - blocks static_phase_error
     - Identical ``gate`` and ``tap_buf`` on both inputs with equal loads; each detector has its own
       reference path built like the main line's input.
     - COVERAGE_DR4
   * - DR5
     - The out-of-range flags measured the line's reach, not the frequency range.
     - blocks range, harmonic
     - Frequency monitor on ``pclk`` beside the reach test.
     - COVERAGE_DR5
   * - DR6
     - A bank LSB of one MIM cell needed a 1.8 pF node; mixed cell sizes made the code non-monotonic.
     - blocks static_phase_error
     - Every bit from the 2 by 2 um cell; bits 0 to 3 as capacitive dividers.
     - COVERAGE_DR6
   * - DR7
     - A 1.55:1 bank with four bands could not cover the corners.
     - blocks band_cover, band_overlap
     - Span 1.75 to 1.85, band ratio at most 1.14, corner spread at most 1.6:1.
     - COVERAGE_DR7
   * - DR8
     - The temperature ramp pinned the code with the band kept.
     - blocks ramp rows
     - Drift at most 15 %; band chosen by the room it leaves.
     - COVERAGE_DR8
   * - DR9
     - The replica rule traded ramp_error against replica_still.
     - blocks ramp_error or replica_still
     - Replica follows the average of recent locked codes with one code of hysteresis.
     - COVERAGE_DR9
   * - DR10
     - The mismatch budget failed lane_skew on its own numbers.
     - blocks lane_skew
     - Unit sigma at most 2 ps; large starving devices; long switching devices.
     - COVERAGE_DR10
   * - DR11
     - The loop bench would overrun the CI budget.
     - blocks lock rows by time-out
     - Tracking-mode start from preset codes; wall time printed by every loop run.
     - COVERAGE_DR11
   * - DR12
     - Crowbar current left little power margin.
     - costs margin
     - Tap buffer's first stage sized for the slow edge; power measured per block.
     - COVERAGE_DR12

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - COVERAGE_R1_CASE
     - breaks function
     - COVERAGE_R1_FIX
     - COVERAGE_R1
   * - R2
     - COVERAGE_R2_CASE
     - breaks harmonic freedom
     - COVERAGE_R2_FIX
     - COVERAGE_R2
   * - R3
     - COVERAGE_R3_CASE
     - blocks ramp_error
     - COVERAGE_R3_FIX
     - COVERAGE_R3
   * - R4
     - COVERAGE_R4_CASE
     - breaks function
     - COVERAGE_R4_FIX
     - COVERAGE_R4
   * - R5
     - COVERAGE_R5_CASE
     - blocks range
     - COVERAGE_R5_FIX
     - COVERAGE_R5
   * - R6
     - COVERAGE_R6_CASE
     - blocks ramp rows
     - COVERAGE_R6_FIX
     - COVERAGE_R6
