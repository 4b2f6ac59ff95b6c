Design review
=============

The plan was reviewed before design work by reading and calculation against the specification,
the first closed loop was reviewed again once it had landed, and the landed corners, model and
logic a third time. Each finding is a failing case worked
through the plan or the built loop, and the plan now carries the fix. The tables keep the findings,
their fixes and what covers them today. "Not built yet" means that the part or bench that covers the
finding is on the pending list (``signoff/pending``), so nothing has checked it yet.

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
     - Built: both capacitor types in ``spice/prop_bank.sp``. The pfd_prop bench sweeps the pulse's
       landing phase over the ring cycle through the real divider path at N = 12, 16 and 20 and
       prints gain_min and gain_max at each corner, held to 0.8 to 1.2 by the project's own rows.
       The model's bandwidth uses the UP and DN shifts measured at the corner.
   * - R2
     - The early/late decision races the clock that captures it. A metastable early into the
       accumulator can jump the code by 16 LSB while locked stays set.
     - High
     - The arbiter is latched until the next PFD reset, early is captured on the falling edge of
       clk_fb and reaches clk_sd through two flops with an update toggle. The accumulator,
       sigma-delta and decoder run on clk_sd.
     - Built: ``rtl/integral.sv`` and ``spice/pfd.sp``. ``tests/test_integral.py`` moves early 0 to
       100 ps around the clk_fb edge and sweeps the fb-to-sd offset over one clk_sd period at
       N = 12 to 20, and requires every update to be exactly one gear step (R20 adds the capture
       case). The pfd_prop bench prints early's settling time (early_settle_ps). lock_detect drops
       lock after 256 cycles without a change of decision in TRACK (R34).
   * - R3
     - A 4-step binary band search never counts its own result, and a fixed fail threshold is wrong
       at both ends.
     - High
     - Count the result and both neighbours and keep the nearest. Fail when the target lies further
       than 0.75 of the measured band step beyond the end bands.
     - Built: ``rtl/band_search.sv``. Logic bench cases ``no_band_slow`` and ``no_band_fast`` (the
       band curve shifted beyond each end, fail rises) and the cold starts at N = 12, 16 and 20.
       Cases ``ss_hot_curve_n16`` and ``ss_hot_curve_n20`` lock with no fail.
   * - R4
     - At ff_cold 3.0 GHz needed every unit, so the loop cycled between search and loss of lock with
       neither locked nor fail raised.
     - High
     - Banks sized so that 3.0 and 5.0 GHz need a fine code at least 25% of its range from either
       rail. A loss of lock at an end band with fine at the outward rail goes to FAIL (see case 3 of
       the second review).
     - Built: the rail_margin row of the osc bench (31.3, 31.1 and 40.7% at tt, ss_hot and ff_cold, at least 25)
       and the FAIL rule in ``rtl/sequencer.sv``. Logic bench cases ``rail_band15_outward`` and
       ``rail_band0_outward`` end in FAIL.
   * - R5
     - A fine range of 1.5 band steps left 0.25 of a step to a rail, which a 2% drift in standby
       used up.
     - High
     - Fine range of 2.25 band steps with 128 units.
     - Built: 128 units in ``spice/fine_bank.sp``. The osc bench measures 2.1 to 2.2 band steps of
       fine range near 4 GHz (2.15 at tt, 2.2 at ss_hot, 2.1 at ff_cold), short of the 2.25 planned. The model bench times relock after a 20 C
       drift at every N and corner from the operating point; a start half a step off mid-code at
       ff_cold and N = 12 is not a separate case yet.
   * - R6
     - Relock did not fit in 1 us, and wake started the integral path before the ring ran.
     - High
     - iref stays on in standby. WAKE holds the counter in reset and freezes the accumulator until
       the ring runs, then enters ACQUIRE at gear 1/4 (see case 2 of the second review for the start
       test).
     - Built: ``rtl/sequencer.sv`` (iref on in standby, WAKE with the counter held and the
       accumulator frozen, ACQUIRE at gear 1/4) and the wake run of the standby bench
       (``standby.model_wake``), whose restart and wake step the model bench adds to relock.
       Relock row in the model bench at three corners and five N; logic bench cases
       ``standby_drift_20c``, ``wake_n12_faster``, ``wake_n12_slower``.
   * - R7
     - The spur budget left out the arbiter's offset and the sigma-delta tone, which add to -32 dBc.
     - High
     - The arbiter compares UP and DN at the drivers, the offset is held to 7 ps at 3 sigma, and the
       sigma-delta has one dither bit.
     - Built: the dither bit in ``rtl/integral.sv``, the spur_dbc of the pfd_prop bench at the
       arbiter's balance point and the model's spur with every tone (model bench). The mismatch
       bench gives the arbiter's offset over 30 seeds, 3 sigma of 1.8 to 3.2 ps at 1x and 1.9 to
       3.7 ps at 2x wire loads, and the worst spur at each seed's balance point, -51.3 dBc.
   * - R8
     - A 60-cycle transistor run cannot settle, its lock test flips, and a longer run exceeds 30
       minutes.
     - High
     - The run starts in tracking at gear 1/64 from codes found open-loop by the same bench at its
       corner, runs 80 cycles and judges frequency by the least-squares phase slope over the last 40.
     - Built: the loop bench and the lock measure with its tests (``tests/test_lock.py``: a 10 ps
       peak-to-peak limit cycle with a 32-cycle period passes, a 150 ppm ramp fails). The loop bench
       runs the model on its own case and prints model_error_pct. CPU per corner is in
       ``doc/runtime.rst``.
   * - R9
     - A fixed proportional weight spans the whole bandwidth window.
     - Medium
     - A 4-entry weight table indexed by band[3:2], reset values from the model.
     - Built: PROP0 to PROP3 in ``rtl/regs.sv``, indexed by band[3:2]. The model bench prints the
       bandwidth at five N with the weight the table gives; logic bench case ``div_write`` checks
       the weight applied after a DIV write.
   * - R10
     - UP pulses drive the DCO above the divider's tested range, and a divider that drops edges can
       lock the loop out.
     - Medium
     - The divider bench runs up to the ring's highest frequency plus the largest proportional shift
       and 5%, and clk_sd is constrained at 0.6 ns.
     - Built: the div bench, from 1/1.05 of the ring's lowest frequency to 1.05 times its highest
       with UP held at weight 7 (up to 15.8 GHz at ff_cold), with no miscount at three corners. The
       flow bench times clk_sd at 0.6 ns at the slow and fast corners with a 5% derate, and the
       setup_slack row holds it; the planted fault ``divcount_feedback_stage`` shows that the div
       bench catches a counter dividing wrongly.
   * - R11
     - The jitter budget took the ring at its theoretical limit and the limit cycle too low.
     - Medium
     - The budget carries 1.2 ps for the ring and 2.5 ps for quantisation and limit cycle.
     - Built: the model's jitter with noise by source (``doc/phase_noise.png``). The ring's noise
       is measured from its .noise and impulse sensitivity at each corner. With the header's bias
       filtered and the loop tracking at gear 1/1024, the ring's white noise alone gives 1.04 ps and
       its flicker alone 0.50 ps at tt and N = 16, against the budget's 1.2 ps, and the noiseless
       loop 0.46 ps; the run with every source gives 1.05 ps (1.47 ps worst over N, model bench at
       tt in the clean-clone run of ``doc/runtime.rst``).

Second review
-------------

Four further cases came from reading the plan. Each was worked through once with the shortest
calculation that shows it. All four hold, and the rule below went into the part that each touches.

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
     - Built: loss of lock on 64 equal decisions in ``rtl/lock_detect.sv``, raised to 256 cycles
       without a change of decision at the tracking gear 1/1024 (R34). Logic bench case
       ``tracking_noise``: 100 us of tracking with the model's noise at a 9% shift, no loss of
       lock.
   * - S2
     - Wake waits for ever after a drift of over about 3%. The count of clk_sd over 8 reference
       cycles is 32 at 4 GHz, one count is 3.1%, so a ring 6% off (30 or 34) never passes the 3%
       test while the accumulator is frozen. Edge alignment alone can move the count by one.
     - High
     - Take the ring as started when two successive counts differ by at most one, then enter ACQUIRE,
       or SEARCH when the frequency error is beyond the fine range left.
     - Built: the start test in ``rtl/sequencer.sv``. Logic bench case ``wake_large_drift`` (-10%):
       wake searches again and relocks.
   * - S3
     - An end band with fine at the inward rail goes to FAIL although the next band would lock (band
       15 with fine at its least capacitance, or band 0 with fine at its most).
     - High
     - FAIL only when fine is at the outward rail (most capacitance on band 15, least on band 0),
       otherwise search again, and allow a new search after every lock.
     - Built: the FAIL rule in ``rtl/sequencer.sv``. Logic bench cases ``rail_band15_outward``,
       ``rail_band15_inward``, ``rail_band0_outward`` and ``rail_band0_inward``: FAIL only at the
       outward rails.
   * - S4
     - The model agreement figure passes with a 60% bandwidth error. Errors decaying as 0.90^k and
       0.94^k differ by at most 19.3% of the starting error (cycle 12), under the 20% limit, while
       the bandwidths are 4.0 and 2.4 MHz.
     - High
     - model_error_pct is the larger of the present figure and the relative difference of the fitted
       initial decay rates, against the same 20% limit.
     - Built: ``model_error_pct`` in ``moltick/model.py`` with the decay-rate term
       (``tests/test_model.py``: 0.90^k against 0.94^k gives 70% and fails), printed by the loop
       bench.

Review of the first closed loop
-------------------------------

The first closed loop was read as netlists, decks and records, and single blocks were rerun at one
corner each. These faults were found in it. R21 to R23 came from a second reading of the changed
plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The counter and clk_sd shared one reset, so wake could not count the ring while the counter
       was held.
     - High
     - The counter has its own reset (cnt_rst_n), and both div2 stages run whenever the ring runs.
     - The div bench on the top level's own wiring prints sd_while_held (2 to 5 clk_sd periods with
       the counter held, at least 1 by the project's row) and fails if fb rises while held. Logic
       bench wake cases count clk_sd with the counter held.
   * - R13
     - The arbiter's zero and the proportional units' zero sat apart, by a different amount at each
       corner (up to 6.5 ps at ss_hot), because skewed buffers after the arbiter's tap balanced the
       units.
     - High
     - The skewed buffers are gone. UP and DN units are equal, and DN's input NAND takes dn again
       through two small inverters, which releases the DN units about two gate delays late (a
       trailing-edge stretch). DN units of 1.3 to 1.75 times UP were tried first and made the kick
       follow the landing phase. Once the header's bias was filtered, the stretch was trimmed by the
       load on its first inverter to centre tt and ss_hot.
     - The pfd_prop bench sweeps the zero through the real PFD at each corner's own operating point
       and prints zero_offset_ps, -2.6 ps (tt), +2.6 ps (ss_hot) and +1.1 ps (ff_cold), held to ±3 ps
       by the project's row, and the kick at the arbiter's zero (+0.37, -0.34, -0.24 ps). The
       mismatch bench finds each seed's balance point and the kick there (worst 0.64 ps).
       ``doc/wire_loads.rst``: with doubled wires the zero moves to +1.9, +4.5 and +1.8 ps, so ss_hot
       leaves the ±3 ps there (listed in ``signoff/pending``).
   * - R14
     - The PFD reset pulse left its 30 to 40 ps budget at ss_hot (49 ps) and ff_cold (27 ps).
     - Medium
     - The PFD is unchanged. The pulse is 26 ps at ff_cold, 33 ps at tt and 44 ps at ss_hot, with no
       dead zone at any corner, and the model takes each corner's pulse. The plates do settle within
       the 26 ps at ff_cold (rail to rail, held 13 ps). The in-lock gain at ff_cold (about 1.9 times
       the sweep mean) comes from a ripple of the advance with the ring's stage delay, which the
       reset's UP pulse slides along when fb comes first (``doc/failures.rst``).
     - The pfd_prop bench prints reset_pulse_ps and dead_zone_ps (at most 2 ps by the project's
       row) at each corner, and the model takes each corner's pulse. With doubled wires the pulse
       grows to 37, 50 and 29 ps and the dead zone stays at 0 (``doc/wire_loads.rst``).
   * - R15
     - The datasheet's corner figures traced to no run of the built netlist, and the design decks
       named a kit path.
     - Medium
     - Every block figure comes from a command bench that signoff runs at its corner and at that
       corner's operating point, found by the bench itself.
     - The osc, div, pfd_prop, model and loop benches in ``signoff/moltick.toml``. The old design
       decks that named a kit path were removed, and ``benches/iref_outbuf.sp`` takes the corner
       from the header. The div bench uses no ``.meas`` and deletes its records before each run.
   * - R16
     - The closed loop took 38 to 42 minutes a corner, and CI 52 minutes.
     - Medium
     - A 5 ps step (checked against 2.5 ps at tt), ``xtrtol=7``, a cheaper code search, and the fine
       units that hold their drive through a run merged into one unit a ring node, the loop's 17
       units round its preset kept single under a guard.
     - ``doc/runtime.rst``: the step and merge comparisons on the closed loop at tt, the CPU of
       each bench and corner and of the whole of CI; ``make loop-fine`` keeps the 2.5 ps run;
       ``tests/test_netlist.py`` and the guard's tests in ``tests/test_loop.py``.
   * - R17
     - Standby cut the ring through a second series switch, not the header.
     - Medium
     - The header's gate leaves hdr_bias through a transmission gate and is pulled to vdd in
       standby, and the series device is gone. Since the header's bias was filtered, the gate has
       96 fins a half, because its thermal noise reaches the header unfiltered.
     - The standby bench: 9.2 uW at tt with the header off, and after a long standby a wake
       through the real sequence that brings the ring within 0.07% of its held period at every
       corner, met by the project's 0.1% row. The transmission gate became a T-switch (R29). The
       model bench takes the restart and the wake step from the same wake run.
   * - R18
     - The loop bench reported a truncated run as locked.
     - Medium
     - Every record must reach its stop time, and the loop record must hold exactly 80 judged
       cycles.
     - ``tests/test_loop.py`` and ``tests/test_spice.py``: a record cut after 45 cycles, a missing
       first cycle and a missing fb edge fail; a canned aborted log that exited 0 raises; garbled,
       short and cut wrdata files raise; the code search's fraction at 0.02 and 0.98 and beyond the
       bank. The loop tests' clock fixture now interpolates its edges.
   * - R19
     - The proportional gain differs by sign (UP 1.2 to 1.4 times DN), and one gain misreads
       bandwidth and agreement.
     - Medium
     - The model carries the UP and DN shifts by weight, measured at the corner, and for each side a
       short table of gain against net pulse width from the same detector run, which holds the
       loop's weight.
     - ``pfd_prop.model_detector`` in the model and loop benches; ``tests/test_model.py`` and
       ``tests/test_pfd_prop.py`` check the tables with known answers.
   * - R20
     - The integral test did not cover the crossing as the table said.
     - Low
     - A case changes early between its capture on the falling clk_fb edge and the clk_sd update.
     - ``tests/logic/integral_tb.sv``: early_sd may move only on the clk_sd edge that moves the
       update toggle. A copy without the toggle's enable fails it.
   * - R21
     - Relock missed 1 us at ff_cold and N = 12 on the gear schedule (1.22 us).
     - High
     - On a relock the gears step after 2 early toggles.
     - The relock input of ``rtl/integral.sv``; the model bench's relock, worst over N at every
       corner with the real logic.
   * - R22
     - The wake count sent an ordinary drift to SEARCH (one count was 4.2% at N = 12).
     - High
     - Wake sums two windows and goes to SEARCH only when the error exceeds the fine range left by
       more than one count, converted with the band step counted at the last search.
     - Logic bench cases ``wake_n12_faster`` and ``wake_n12_slower`` (2% drift each way, relock in
       0.71 and 0.68 us without a search).
   * - R23
     - A model with two gains and no balance point was wrong at zero error.
     - Medium
     - The kick at the arbiter's zero, measured by pfd_prop at each corner, is a model parameter,
       and the two gains apply to the net pulse only.
     - The model (``simulate`` and ``Plant``) and the model and loop benches, which fill the kick
       from ``pfd_prop.model_detector``.

Review of the corners, the model and the logic
----------------------------------------------

The landed design was run through CI on a clean clone of a second machine and read as netlists,
decks, records and logic. Single benches were rerun at one corner, the model was run on its own
typical parameters, and the logic was run around the model on new cases. R33 to R37 came from a
second reading of the plan as changed for R24 to R32.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - CI failed on a slower machine of the same kind: every bench ran 1.3 to 2.6 times slower, the
       loop bench at ff_cold passed its 30-minute time-out, and on 2 cores CI would need about 110
       minutes before the flow.
     - High
     - Every bench's time-out is at least twice its wall time in a clean-clone run, and CI's CPU is
       cut to 0.65 of the run of 034bace, measured side by side on one machine.
     - Not met after three recorded attempts. Every bench's time-out is at least twice its wall
       time in the clean-clone run recorded in ``doc/runtime.rst``. Side by side with 034bace on
       one machine, CI took 0.82 of its CPU (1.27 at the first attempt), against the 0.65 asked:
       the whole loop at tt, the model bench's detector at three N and the 30 mismatch seeds are
       simulated time that the rows need. On two cores of a 2.6 times slower machine CI would need
       about 65 minutes before the flow. The attempts and their figures are in
       ``doc/runtime.rst``, and the item stands in ``signoff/pending``.
   * - R25
     - With bands 8 to 15 two band steps slow, 4.0 GHz falls in a 3.6% gap, and the sequencer cycled
       between SEARCH and ACQUIRE for ever with neither locked nor fail raised. BAND = 0 with
       band_ovr at N = 12 cycled the same way.
     - High
     - A rail or a loss of lock before the first lock after a search goes to FAIL, and so does a
       rail with band_ovr set.
     - Logic bench cases ``band_gap_n16`` (bands 8 to 15 slow, a 3.6% gap at 4.0 GHz) and
       ``band_override_rail_n12`` (BAND = 0 with band_ovr), both ending in FAIL; the Icarus
       ``fail`` case of ``tests/logic/moltick_logic_tb.sv``. The planted fault
       ``sequencer_no_fail_after_search`` leaves the rule out, and the band-gap case catches it.
   * - R26
     - The bandwidth row was the proportional path alone. The model's own noise run at typical
       peaked by 10.5 to 14.2 dB at 7 to 9 MHz, because at gear 1/64 the bang-bang integral path
       is as fast as the proportional path.
     - High
     - Gears 1/256 and 1/1024, tracking at the gear where the closed loop peaks by at most 3 dB.
       Bandwidth and peaking are measured on the closed-loop transfer of the model's own noise run.
     - ``rtl/integral.sv`` and the model have gears down to 1/1024, which is the tracking gear.
       The model bench measures bandwidth_mhz and peaking_db on the cross-spectrum from the ring's
       noise to the phase error at every N, held by loop_bandwidth and the project's loop_peaking
       row (at most 3 dB). ``tests/test_model.py`` checks the measure on a second-order loop with a
       known -3 dB point and peaking, and fails a factor of 2 and a swapped sign. The PROP reset
       weights of bands 8 to 15 dropped by one, because at ff_cold the closed loop reached
       10.45 MHz (``doc/failures.rst``).
   * - R27
     - The integral path's latency in the model (1.5 cycles) was not the logic's (1.71), and the
       harness fed the plant the last period's mean code, which added about a cycle.
     - Medium
     - The model takes the latency measured on the real logic, and the harness steps the plant at
       each clk_sd edge.
     - The harness runs the plant to each clk_sd edge at the fine code the logic set there. The
       model bench runs the latency probe on the logic at every N and corner, fills the model with
       it and prints latency_error_cycles, the model against the logic by the same fit, held to
       ±0.1 cycles by the project's latency_error row.
   * - R28
     - A reachable target was failed when the end band's step was compressed to 70%.
     - Low
     - The band search compares the target with the fine range left in counts.
     - Logic bench cases ``end_band0_compressed_n20`` and ``end_band15_compressed_n12`` lock; the
       old search fails both on a copy (run once while building).
   * - R29
     - After a long standby at ss_hot the transmission gate's leak drove hdr_bias 248 mV high and
       the ring did not restart.
     - High
     - A T-switch whose middle node is held on the reference's diode (hdr_ref) in standby, and a
       wake sequence that closes the gate-side half first.
     - The standby bench holds standby by transient until the filter moves by under 20 uV, wakes
       through the real sequence (hdr_hold falls 8 ns after hdr_off), counts the ring's edges and
       fails when there are none. It prints wake_shift_pct, held to ±0.1% by the project's
       standby_wake_shift row, and restart_ns. The model's relock carries the wake step measured
       by the same runs at its corner (``standby.model_wake``). The Icarus ``wake`` case checks the
       order and the hold time.
   * - R30
     - Nothing drove iref_en, so the fast start never ran at power-up and the ring ran fast through
       the band search.
     - High
     - The logic drives iref_en, and a start-up bench measures the fast start at every corner.
     - The logic drives iref_en (Icarus reset test and ``fail`` and ``standby_start`` cases). The
       startup bench ramps the supply and raises iref_en with 10 fF on en at every corner, and
       prints fast_start_ns, the filter's error from its running value when the second phase ends,
       its time constant and the ring's frequency error. The model's cold start starts from that
       error (``startup.model_start``).
   * - R31
     - The header gate's charge on wake alone stepped the ring by 0.14 to 0.19%.
     - Medium
     - The wake sequence lands that charge on the diode through the T-switch's middle node.
     - The standby bench's wake through the T-switch sequence: the filter moves by under 0.03 mV
       on wake.
   * - R32
     - The bias filter's plate sat at 0.30 to 0.35 V, not where the comments put it, and gave
       10 to 25.5 pF over the corners instead of 19.5 pF.
     - Medium
     - The iref comments give the figures per corner. The filter settles with 8.9 us at tt,
       8.4 us at ss_hot, 8.0 us at ff_cold and 7.1 us with ss at -40 C (startup bench).
     - The startup bench's bias_tau_us at every corner. The ring's noise from the bias with ss at
       -40 C, run once outside CI with ``moltick/ring_noise.py``: -85.4 dBc/Hz at 1 MHz, led by the
       filter's two resistors, against -91.1 dBc/Hz at tt. No model run was made at that crossing,
       so its jitter is not known.
   * - R33
     - The fast start left the copies' mismatch on the filter, about 15 mV at one sigma, a 2 to 5%
       step.
     - High
     - A second phase of the fast start keeps the bypass on the running branch alone for five of
       its time constants.
     - The second phase is built. The mismatch bench prints the filter's offset from its running
       value after the start over its 30 seeds: 25 mV at 3 sigma at tt and 26 mV at ss_hot, which
       now comes from the reference core's matching and the plates' leakage, not the copies. That
       spread is a finding of its own and stands in ``signoff/pending``.
   * - R34
     - The tracking gear could not follow a wake step that decays faster than it slews, so every
       decision was equal for about 4 us.
     - High
     - At the tracking gear 32 equal decisions step the gear back up to 1/256.
     - ``tests/logic/integral_tb.sv`` checks the step-up at the 32nd equal decision. The model's
       noise runs hold one decision for up to 73 cycles at the tracking gear (55 to 73 over the
       corners), so the lock detector waits 256 cycles without a change instead of 64. Logic bench
       case ``wake_long_standby`` (a 0.4% wake step decaying with 9 us) relocks and keeps its lock
       for three time constants.
   * - R35
     - At the tracking gear the loop run would measure the preset's error (15 to 18 ps at ss_hot),
       not the loop's.
     - Medium
     - The loop run starts at gear 1/64 and steps down by the relock rule to the tracking gear.
     - The loop bench starts at gear 1/64 with the relock rule (``relock_rule`` of
       ``rtl/integral.sv``, wired in ``rtl/moltick_cosim.sv``). At tt it runs 112 cycles of the
       whole loop and reaches the tracking gear at cycle 49; at ss_hot and ff_cold the settling run
       of the two-run form goes through every gear in 200 cycles. It records the gear of every
       cycle and locks at every corner.
   * - R36
     - The CPU cuts named for R24 did not add up to the 80 to 90 core-minutes needed.
     - Medium
     - The closed-loop run under 12 CPU-minutes a corner, the rest cut bench by bench, and the
       two-run form where the closed loop can't get there.
     - Partly. The closed-loop run takes 6.5 CPU-minutes at tt. At ss_hot and ff_cold the loop
       bench takes the two-run form, at 0.36 and 0.38 of the whole loop's CPU there, and
       ``make loop-full`` keeps the whole loop, whose runs are recorded in ``doc/runtime.rst``.
       Every other bench was cut, each side by side with the bench before it (``doc/runtime.rst``).
       The total is still over the budget (R24).
   * - R37
     - A cold start written in standby got no fast start, because iref_en had no rising edge.
     - Medium
     - Every entry to START drops iref_en for at least 30 ns first.
     - Logic bench case ``start_in_standby`` (iref_en drops for at least 30 ns and rises) and the
       Icarus ``standby_start`` case.
   * - R38
     - The model's figures at N = 12 to 20 came from the detector measured at N = 16, which missed a
       transistor step at N = 12 by 28.7%.
     - High
     - The model bench measures the detector at N = 12, 16 and 20 and interpolates between them.
     - The model bench measures the detector at N = 12, 16 and 20, each at its own operating
       point and weight, and interpolates N = 14 and 18. ``make loop-n12`` runs the transistor
       loop at N = 12 with the reference 60 ps behind and prints the model's agreement: locked at
       +0.34 ps, model_error_pct 10.8% (run once at tt while building, not part of CI).
   * - R39
     - No figure carried the integral path's limit-cycle tones (about -29 dBc at 8 to 12 MHz in the
       transistor loop).
     - Medium
     - The model bench prints the largest tone of its noiseless run, and the loop bench the
       peak-to-peak error of its last 40 cycles.
     - The model bench prints tone_dbc and its offset, worst over N, at every corner. The loop
       bench prints error_pp40_ps, the peak-to-peak error of its last 40 cycles, beside the mean
       of the last 20.
   * - R40
     - A DIV write of 5 to 7 was kept, so the counter divided by 10 while the sequencer aimed at
       N = 22 to 26.
     - Medium
     - A DIV write outside 0 to 4, or a write to an unmapped or read-only address, answers PSLVERR
       and changes nothing.
     - Logic bench case ``refused_writes`` (DIV 5 and 7 and a write to STATUS answer PSLVERR and
       change nothing), the ``registers`` case and the Icarus reset test, which covers pslverr.

Review of the damped loop, the start and wake, the flow and the faults
----------------------------------------------------------------------

A fourth review read the landed design at e065425 and then the plan as changed for what it found,
which gave R41 to R64. R42 has its row below. The others are not built yet and are listed in
``signoff/pending`` (``review_findings``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R42
     - A cold start with the 3-sigma start offset loses its first lock and misses 10 us.
     - High
     - A smaller offset, or a warm-up that follows the settling bias.
     - Not built yet (``start_offset_mismatch``).
