moltick datasheet
=================

moltick multiplies a 250 MHz reference to 3.0 to 5.0 GHz (N = 12 to 20 in steps of 2) with a
ring-oscillator DCO that carries its own loop filter. The design point is 4.0 GHz at N = 16. Every
figure names the bench and corner that made it and whether it comes from the schematic (ngspice on
the transistor netlists, with junction areas and estimated wire loads), the model (the phase-domain
model filled from block runs at that corner) or an estimate. Nothing is drawn, so no figure is
extracted. The figures come from the ``signoff run signoff/moltick.toml`` of ``bash .ci/run`` on a
clean clone of this release's code, on 2026-12-20, except where a figure names another run.

Closed loop
-----------

The loop bench finds the codes for 4.0 GHz open-loop at its corner and runs the whole transistor
loop for 80 reference cycles from them, with the reference 100 ps ahead and the integral path at
gear 1/64, at a 5 ps step. The lock transient at tt is in ``lock_transient.png``.

.. list-table::
   :header-rows: 1

   * - Figure (loop bench, schematic)
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - Band and preset code for 4.0 GHz
     - 4, 64.71
     - 1, 78.50
     - 10, 24.09
     -
   * - Locked
     - yes
     - yes
     - yes
     - locked
   * - Static phase error (mean of the last 20 cycles)
     - +0.86 ps
     - +0.44 ps
     - +1.52 ps
     - ±20 ps
   * - Largest phase error of the last 20 cycles
     - 2.15 ps
     - 3.33 ps
     - 3.03 ps
     - 25 ps
   * - Phase slope over the last 40 cycles
     - -4.6 ppm
     - -13.1 ppm
     - +11.4 ppm
     - 100 ppm
   * - Analog power at 4.0 GHz
     - 1.59 mW
     - 1.07 mW
     - 2.48 mW
     - 12 mW with the logic, tt
   * - Model against transistors on the step (model_error_pct)
     - 6.8%
     - 38.5%
     - 11.1%
     - 20%

Model figures
-------------

The model bench measures the blocks at its corner (tuning of all 16 bands, drift over 20 °C, the
detector and proportional path, the ring's noise and impulse sensitivity, the ring's restart), fills
the model and runs it at N = 12 to 20 with the weight the PROP table gives. Cold start and relock
are timed with the real logic on Verilator closed around the model. Each figure is the worst over
the five N settings. The reference's own noise is left out of the jitter.

.. list-table::
   :header-rows: 1

   * - Figure (model bench, model)
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - Loop bandwidth, least to most over N
     - 3.70 to 5.01 MHz
     - 3.15 to 5.40 MHz
     - 5.20 to 6.25 MHz
     - 3 to 10 MHz
   * - Reference spur, every tone
     - -53.1 dBc
     - -58.2 dBc
     - -60.7 dBc
     - -35 dBc
   * - Integrated jitter, 10 kHz to 100 MHz (estimate)
     - 34.8 ps
     - 16.5 ps
     - 36.8 ps
     - 5 ps at tt
   * - Relock after a 20 °C drift
     - 6.4 us
     - 4.1 us
     - 6.2 us
     - 1 us
   * - Cold start with band search
     - 6.7 us
     - 6.6 us
     - 7.2 us
     - 10 us

The bandwidth is that of the proportional path with both gains, acting on the next edge, so it is the
figure the specification's rule of thumb describes. The integral path is a bang-bang path whose
linear gain grows as the error shrinks; at gear 1/64 and an rms error of 1.7 ps it would lift the
closed loop at tt to about 14 MHz with peaking (``doc/model.rst``).

At N = 16 and tt the jitter is 22.9 ps, of which the ring's white noise gives 22.8 ps, its flicker
2.6 ps and the noiseless loop (limit cycle and sigma-delta) 1.6 ps. The ring's white noise is
-63 dBc/Hz at 1 MHz, set by the current reference's noise that the header mirrors into the ring; the
three stages alone would give -97 dBc/Hz. ``phase_noise.png`` shows the phase noise by source. The
jitter and relock rows are not met (``signoff/pending``).

Oscillator
----------

Frequency of the DCO against band and fine code, with the proportional bank at rest and the output
buffer and dividers loading the ring (osc bench, schematic). ``tuning_curves.png`` shows all 16
bands at the three corners.

.. list-table::
   :header-rows: 1

   * - Band
     - tt, fine 0 / 64 / 128 (GHz)
     - ss_hot
     - ff_cold
   * - 0
     - 7.56 / 6.42 / 5.54
     - 5.98 / 4.87 / 4.07
     - 9.35 / 8.29 / 7.43
   * - 4
     - 4.48 / 4.00 / 3.62
     - 3.20 / 2.80 / 2.49
     - 6.25 / 5.73 / 5.29
   * - 8
     - 3.10 / 2.87 / 2.66
     - 2.10 / 1.92 / 1.77
     - 4.63 / 4.33 / 4.07
   * - 12
     - 2.37 / 2.23 / 2.10
     - 1.56 / 1.46 / 1.37
     - 3.66 / 3.47 / 3.30
   * - 15
     - 2.01 / 1.91 / 1.82
     - 1.31 / 1.24 / 1.17
     - 3.17 / 3.02 / 2.89

.. list-table::
   :header-rows: 1

   * - Figure (osc bench, schematic)
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - Lowest and highest frequency
     - 1.82, 7.56 GHz
     - 1.17, 5.98 GHz
     - 2.89, 9.35 GHz
     - 3.0, 5.0 GHz
   * - Overlap of adjacent bands, worst
     - 47.5%
     - 47.5%
     - 47.8%
     - 10%
   * - Rail margin at 3.0 and 5.0 GHz, worst
     - 31.3%
     - 31.1%
     - 40.7%
     - 25%
   * - Band step and fine LSB near 4 GHz
     - 9.75%, 0.164%
     - 15.2%, 0.263%
     - 5.72%, 0.093%
     -
   * - Band and fine code for 4.0 GHz
     - 4, 64.71
     - 1, 78.76
     - 9, 85.61
     -

The fine range is 2.1 to 2.2 band steps, a little short of the 2.25 planned. Two crossings were run
once outside CI with the same bench: ss at -40 °C and 0.665 V with the banks +15% (1.24 to 6.30 GHz,
rail margin 39.0%) and ff at 125 °C and 0.665 V with the banks -15% (2.29 to 7.11 GHz, 32.3%), on
the ring before the last change of the proportional units.

Detector and proportional path
------------------------------

.. list-table::
   :header-rows: 1

   * - Figure (pfd_prop bench, schematic)
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - Reference spur at the arbiter's balance point
     - -56.6 dBc
     - -59.8 dBc
     - -67.9 dBc
     - -35 dBc
   * - The same with every wire load doubled
     - -66.4 dBc
     - -55.8 dBc
     - -54.1 dBc
     - -35 dBc
   * - Kick at the arbiter's zero (ring advance a cycle)
     - +0.37 ps
     - -0.26 ps
     - -0.10 ps
     -
   * - Zero of the proportional path from the arbiter's zero
     - -2.69 ps
     - +1.98 ps
     - +0.37 ps
     - ±3 ps (own row)
   * - Dead zone
     - 0
     - 0
     - 0
     - 2 ps (own row)
   * - Reset pulse
     - 33.0 ps
     - 44.0 ps
     - 26.0 ps
     -
   * - Gain over the ring cycle, least and most against the mean
     - 0.93, 1.31
     - 0.95, 1.27
     - 0.94, 1.86
     - 0.8 to 1.2 (own rows)
   * - Shift while UP or DN is held, weight 4
     - +13.3%, -10.3%
     - +15.7%, -11.6%
     - +12.1%, -9.6%
     -
   * - early settled after a 0.2 fs separation
     - 106 ps
     - 152 ps
     - 77 ps
     -

The gain's largest value is the slope in lock, near the arbiter's zero; the landing-phase sweeps
alone stay within 0.94 to 1.11. It misses the project's own 1.2 row at every corner.

Dividers, reference and buffer
------------------------------

The div bench drives the top level's own buffer, div2 stages and counter through 200 Ohm with a
chirp from 1/1.05 of the ring's lowest frequency to 1.05 times its highest with UP held at weight 7
(1.72 to 12.5 GHz at tt, 1.11 to 9.3 GHz at ss_hot, 2.75 to 17.0 GHz at ff_cold). It counted no
wrong divided period at N = 12 or 20 at any corner, and clk_sd ran while the counter was held in
reset (2 to 5 periods seen, with fb low).

The current reference gives 10.0, 9.5 and 13.5 uA and the output buffer 34, 47 to 50 and 24 ps into
20 fF at tt, ss_hot and ff_cold (``benches/iref_outbuf.sp``, run once by hand with each corner's
header, schematic).

Logic
-----

The logic bench closes ``moltick_logic`` on Verilator around the model with typical parameters, one
case a file in ``tests/cases/logic/``. All 17 cases pass: cold starts at N = 12, 16 and 20 (5.3 to
5.6 us), standby and wake after a 20 °C drift (0.61 us), wakes after a 2% drift at N = 12 (0.68 and
0.71 us), a wake after a 10% drift that searches again, both no-band cases (fail rises), the four
rail cases (FAIL only at the outward rails), 100 us of tracking with noise at a 9% shift, a DIV write
while locked, register readback and the latency probe (1.71 reference cycles from an early change
to the fine code, against 1.5 in the model). The Icarus reset test finds no unknown output. Yosys
maps the logic to 3,724 generic cells with 498 flops. The ORFS flow is not run yet.

Area
----

Area is not reported yet.
