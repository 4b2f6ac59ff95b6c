Design review
=============

The plan was reviewed before design work by reading and calculation against the specification. Each
finding is a failing case worked through the plan, and the plan now carries the fix. The table keeps
the findings, their fixes and what covers them today. "Not built yet" means that the part or bench that
covers the finding is on the pending list (``signoff/pending``), so nothing has checked it yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The proportional gain depends on where the pulse lands in the ring cycle. An NMOS-only gate
       capacitor acts only above its threshold, so the in-lock gain swings from 0.05 to 0.28 over
       corners while a model fed the averaged step reports 5.5 MHz.
     - High
     - Each proportional unit is an NMOS and a PMOS gate capacitor. The model uses the gain at the
       in-lock landing phase.
     - Built: both capacitor types in ``spice/prop_bank.sp``. Not built yet: the pfd_prop bench
       (gain_min, gain_max over the ring cycle) and the loop_bandwidth row from the in-lock gain.
   * - R2
     - The early/late decision races the clock that captures it. A metastable early into the
       accumulator can jump the code by 16 LSB while locked stays set.
     - High
     - The arbiter is latched until the next PFD reset, early is captured on the falling edge of
       clk_fb and reaches clk_sd through two flops with an update toggle. The accumulator,
       sigma-delta and decoder run on clk_sd.
     - Built: ``rtl/integral.sv`` and ``spice/pfd.sp``. The logic test ``tests/test_integral.py``
       moves early 0 to 100 ps around the clk_fb edge and sweeps the fb-to-sd offset over one clk_sd
       period at N = 14, 16 and 18, and requires every update to be exactly one gear step. Not built
       yet: the PFD bench figure for early's settling time down to 0.2 fs, and the loss of lock on
       equal decisions (lock_detect).
   * - R3
     - A 4-step binary band search never counts its own result, and a fixed fail threshold is wrong
       at both ends.
     - High
     - Count the result and both neighbours and keep the nearest. Fail when the target lies further
       than 0.75 of the measured band step beyond the end bands.
     - Not built yet: band_search and its logic cases.
   * - R4
     - At ff_cold 3.0 GHz needed every unit, so the loop cycled between search and loss of lock with
       neither locked nor fail raised.
     - High
     - Banks sized so that 3.0 and 5.0 GHz need a fine code at least 25% of its range from either
       rail. A loss of lock at an end band with fine at the outward rail goes to FAIL (see case 3 of
       the second review).
     - Not built yet: the rail_margin row (osc bench) and the logic case beyond band 15.
   * - R5
     - A fine range of 1.5 band steps left 0.25 of a step to a rail, which a 2% drift in standby
       used up.
     - High
     - Fine range of 2.25 band steps with 128 units.
     - Built: 128 units in ``spice/fine_bank.sp``. Not built yet: the model relock from a code half a
       step off mid-code at ff_cold and N = 12.
   * - R6
     - Relock did not fit in 1 us, and wake started the integral path before the ring ran.
     - High
     - iref stays on in standby. WAKE holds the counter in reset and freezes the accumulator until
       the ring runs, then enters ACQUIRE at gear 1/4 (see case 2 of the second review for the start
       test).
     - Built: the freeze input of ``rtl/integral.sv``. Not built yet: sequencer, relock row and the
       ring restart run.
   * - R7
     - The spur budget left out the arbiter's offset and the sigma-delta tone, which add to -32 dBc.
     - High
     - The arbiter compares UP and DN at the drivers, the offset is held to 7 ps at 3 sigma, and the
       sigma-delta has one dither bit.
     - Built: the dither bit in ``rtl/integral.sv``. Not built yet: the pfd_prop, mismatch and model
       spur rows.
   * - R8
     - A 60-cycle transistor run cannot settle, its lock test flips, and a longer run exceeds 30
       minutes.
     - High
     - The run starts in tracking at gear 1/64 from codes found open-loop by the same bench at its
       corner, runs 80 cycles and judges frequency by the least-squares phase slope over the last 40.
     - Built: the loop bench (``moltick/loop.py``) and the lock measure with its tests
       (``tests/test_lock.py``: a 10 ps peak-to-peak limit cycle with a 32-cycle period passes, a
       150 ppm ramp fails). The 2 ns timing per corner is in ``doc/runtime.rst``. Not built yet: the
       model run of the loop bench's own case.
   * - R9
     - A fixed proportional weight spans the whole bandwidth window.
     - Medium
     - A 4-entry weight table indexed by band[3:2], reset values from the model.
     - Not built yet: regs, the model bandwidth at 3 corners and 5 N settings, and the logic case
       that writes DIV.
   * - R10
     - UP pulses drive the DCO above the divider's tested range, and a divider that drops edges can
       lock the loop out.
     - Medium
     - The divider bench runs up to the ring's highest frequency plus the largest proportional shift
       and 5%, and clk_sd is constrained at 0.6 ns.
     - Not built yet: the div bench (divider_range row) and the flow.
   * - R11
     - The jitter budget took the ring at its theoretical limit and the limit cycle too low.
     - Medium
     - The budget carries 1.2 ps for the ring and 2.5 ps for quantisation and limit cycle.
     - Not built yet: the jitter row with noise by source in the model.

Second review
-------------

Four further cases came from reading the plan. Each was worked through once with the shortest
calculation that shows it. All four hold, and each touches a part that is not built yet, so the rule
below goes into that part and the case stands on the pending list until its test exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Loss of lock after 16 equal early decisions trips in normal tracking. Stepping the loop at
       gear 1/64 with a two-cycle latency (``doc/review/tracking_runs.py``, 25,000 reference cycles,
       seed 1) gives runs of 12 equal decisions at a 14% proportional shift and 16 at 9% with no
       noise. With 1.2 ps rms of phase noise, runs of 18 (14%) and 21 (9%) occur within 100 us.
     - High
     - Loss of lock on 64 equal decisions in TRACK.
     - Not built yet (lock_detect): a logic case that tracks for 100 us with the model's noise at
       the lowest proportional shift and requires no loss of lock.
   * - S2
     - Wake waits for ever after a drift of over about 3%. The count of clk_sd over 8 reference
       cycles is 32 at 4 GHz, one count is 3.1%, so a ring 6% off (30 or 34) never passes the 3%
       test while the accumulator is frozen. Edge alignment alone can move the count by one.
     - High
     - Take the ring as started when two successive counts differ by at most one, then enter ACQUIRE,
       or SEARCH when the frequency error is beyond the fine range left.
     - Not built yet (sequencer): a logic case with a large drift in standby.
   * - S3
     - An end band with fine at the inward rail goes to FAIL although the next band would lock (band
       15 with fine at its least capacitance, or band 0 with fine at its most).
     - High
     - FAIL only when fine is at the outward rail (most capacitance on band 15, least on band 0),
       otherwise search again, and allow a new search after every lock.
     - Not built yet (sequencer): logic cases at both rails of both end bands.
   * - S4
     - The model agreement figure passes with a 60% bandwidth error. Errors decaying as 0.90^k and
       0.94^k differ by at most 19.3% of the starting error (cycle 12), under the 20% limit, while
       the bandwidths are 4.0 and 2.4 MHz.
     - High
     - model_error_pct is the larger of the present figure and the relative difference of the fitted
       initial decay rates, against the same 20% limit.
     - Not built yet (the model and the model_agreement figure of the loop bench).
