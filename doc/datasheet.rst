moltick datasheet
=================

moltick multiplies a 250 MHz reference to 3.0 to 5.0 GHz (N = 12 to 20 in steps of 2) with a
ring-oscillator DCO that carries its own loop filter. The design point is 4.0 GHz at N = 16. Every
figure names the bench and corner that made it and whether it comes from the schematic (ngspice on
the transistor netlists, with junction areas and estimated wire loads), the model (the phase-domain
model filled from block runs at that corner) or an estimate. Nothing is drawn, so no figure is
extracted. The figures come from the ``signoff run signoff/moltick.toml`` of ``bash .ci/run`` on a
clean clone of this release's code, on 2026-12-21, except where a figure names another run.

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
     - 4, 63.71
     - 1, 76.02
     - 9, 77.45
     -
   * - Locked
     - yes
     - yes
     - yes
     - locked
   * - Static phase error (mean of the last 20 cycles)
     - -0.28 ps
     - +0.14 ps
     - +1.40 ps
     - ±20 ps
   * - Largest phase error of the last 20 cycles
     - 2.55 ps
     - 2.88 ps
     - 2.01 ps
     - 25 ps
   * - Phase slope over the last 40 cycles
     - -7.4 ppm
     - -13.2 ppm
     - +18.1 ppm
     - 100 ppm
   * - Analog power at 4.0 GHz
     - 1.59 mW
     - 1.06 mW
     - 2.46 mW
     - 12 mW with the logic, tt
   * - Model against transistors on the step (model_error_pct)
     - 6.4%
     - 19.7%
     - 10.1%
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
     - 3.99 to 5.42 MHz
     - 3.64 to 6.27 MHz
     - 7.80 to 9.28 MHz
     - 3 to 10 MHz
   * - Reference spur, every tone
     - -50.1 dBc
     - -55.0 dBc
     - -63.5 dBc
     - -35 dBc
   * - Integrated jitter, 10 kHz to 100 MHz (estimate)
     - 2.26 ps
     - 3.18 ps
     - 1.45 ps
     - 5 ps at tt
   * - Relock after a 20 °C drift
     - 0.58 us
     - 0.69 us
     - 0.64 us
     - 1 us
   * - Cold start with band search
     - 5.6 us
     - 6.3 us
     - 4.9 us
     - 10 us
   * - Ring white phase noise at 1 MHz (``.noise`` and ISF)
     - -91.0 dBc/Hz
     - -91.3 dBc/Hz
     - -89.8 dBc/Hz
     -
   * - Flicker corner of the ring's phase noise
     - 130 kHz
     - 167 kHz
     - 91 kHz
     -
   * - Ring restart from standby, to 0.1% of the held period
     - 0.71 ns
     - 0.67 ns
     - 0.69 ns
     - 0.1 us budget

The bandwidth is that of the proportional path with both gains, acting on the next edge, so it is the
figure the specification's rule of thumb describes. The integral path is a bang-bang path whose
linear gain grows as the error shrinks; at gear 1/64 and an rms error of 1.7 ps it would lift the
closed loop at tt to about 14 MHz with peaking (``doc/model.rst``).

At N = 16 and tt the jitter is 1.76 ps, of which the ring's white noise gives 1.75 ps, its flicker
1.30 ps and the noiseless loop (limit cycle and sigma-delta) 0.93 ps. The detector and divider add
no noise of their own in the model yet, because their noise has not been measured. The ring's white
noise is -91 dBc/Hz at 1 MHz: the current reference reaches the header through a filter with its
pole near 8 kHz. The largest sources left at tt are the header (-99.0 dBc/Hz), the transmission
gate's NMOS (-99.4) and a stage NMOS (-100.0), from one run of ``python3 -m moltick.ring_noise`` at
tt outside CI. ``phase_noise.png`` shows the phase noise by source.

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
     - 7.57 / 6.42 / 5.54
     - 5.95 / 4.85 / 4.05
     - 9.32 / 8.27 / 7.41
   * - 4
     - 4.48 / 4.00 / 3.62
     - 3.18 / 2.79 / 2.48
     - 6.23 / 5.70 / 5.26
   * - 8
     - 3.10 / 2.87 / 2.66
     - 2.09 / 1.91 / 1.76
     - 4.60 / 4.31 / 4.05
   * - 12
     - 2.37 / 2.22 / 2.10
     - 1.55 / 1.45 / 1.36
     - 3.64 / 3.45 / 3.28
   * - 15
     - 2.01 / 1.91 / 1.81
     - 1.30 / 1.23 / 1.16
     - 3.15 / 3.00 / 2.87

.. list-table::
   :header-rows: 1

   * - Figure (osc bench, schematic)
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - Lowest and highest frequency
     - 1.81, 7.57 GHz
     - 1.16, 5.95 GHz
     - 2.87, 9.32 GHz
     - 3.0, 5.0 GHz
   * - Overlap of adjacent bands, worst
     - 47.5%
     - 47.4%
     - 47.8%
     - 10%
   * - Rail margin at 3.0 and 5.0 GHz, worst
     - 32.1%
     - 33.5%
     - 38.0%
     - 25%
   * - Band step and fine LSB near 4 GHz
     - 9.76%, 0.164%
     - 15.3%, 0.264%
     - 5.76%, 0.094%
     -
   * - Band and fine code for 4.0 GHz
     - 4, 64.69
     - 1, 76.69
     - 9, 79.21
     -

The fine range is 2.1 to 2.2 band steps, a little short of the 2.25 planned. The oscillator,
divider and detector benches were also run once outside CI at the crossings of the ranges (ss at
-40 °C, ff at 125 °C and 0.665 V, and the banks' spread against the transistors); the closest osc
margin there is a rail margin of 28.2% with ff at 125 °C (``crossings.rst``).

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
     - -56.7 dBc
     - -57.4 dBc
     - -60.2 dBc
     - -35 dBc
   * - The same with every wire load doubled
     - -59.2 dBc
     - -53.8 dBc
     - -52.2 dBc
     - -35 dBc
   * - Kick at the arbiter's zero (ring advance a cycle)
     - +0.37 ps
     - -0.34 ps
     - -0.24 ps
     -
   * - Zero of the proportional path from the arbiter's zero
     - -2.63 ps
     - +2.61 ps
     - +1.08 ps
     - ±3 ps (own row)
   * - Dead zone
     - 0
     - 0
     - 0.34 ps
     - 2 ps (own row)
   * - Reset pulse
     - 33.0 ps
     - 44.1 ps
     - 26.0 ps
     -
   * - Gain over the ring cycle, least and most against the mean
     - 0.98, 1.39
     - 0.94, 1.20
     - 0.93, 1.97
     - 0.8 to 1.2 (own rows)
   * - Shift while UP or DN is held, weight 4
     - +13.3%, -10.3%
     - +15.8%, -11.6%
     - +12.2%, -9.7%
     -
   * - early settled after a 0.2 fs separation
     - 106 ps
     - 152 ps
     - 77 ps
     -

The gain's largest value is the slope in lock, near the arbiter's zero; the landing-phase sweeps
alone stay within 0.93 to 1.10. It misses the project's own 1.2 row at tt and ff_cold, because the
ring's advance per ps of pulse ripples with its stage delay (``doc/failures.rst``).

Mismatch
--------

The mismatch bench gives every transistor of the PFD with its arbiter and of the proportional
path's drivers and units a threshold shift drawn from a normal distribution of 20 mV/sqrt(nfin),
over 30 fixed seeds (1 to 30, each rerun alone by ``python3 -m moltick.mismatch --seed N``). For
each seed it finds the arbiter's balance point by bisection on the detector with the prop units'
input stage as its load, and then the ring's kick at that point on the DCO at the corner's
operating point. There ref and fb come from equal 200 Ohm sources, fb placed at the ring phase
that the real divider gives, and the counter is left out.

.. list-table::
   :header-rows: 1

   * - Figure (mismatch bench, schematic)
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - 3 sigma of the balance point about its mean
     - 2.22 ps
     - 3.16 ps
     - 1.83 ps
     - 20 ps
   * - The same with every wire load doubled
     - 2.47 ps
     - 3.71 ps
     - 1.92 ps
     - 20 ps
   * - Reference spur at the balance point, worst seed
     - -52.9 dBc
     - -51.8 dBc
     - -52.9 dBc
     - -35 dBc
   * - Kick of the worst seed, and with no mismatch
     - +0.57, +0.34 ps
     - -0.64, -0.32 ps
     - -0.57, -0.11 ps
     -

The static phase error with mismatch, the loop's own error plus 3 sigma, is 4.56 ps at worst
against 20 ps. ``wire_loads.rst`` gives every margin of the detector and proportional path at 1x
and 2x wire loads.

Standby
-------

The standby bench holds the codes for 4.0 GHz, turns the header off, resets the PFD, holds the
counter in reset and leaves the current reference on, with the 250 MHz reference still running
into the PFD. It runs until the supply power has settled, then wakes the ring.

.. list-table::
   :header-rows: 1

   * - Figure (standby bench, schematic)
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - Standby power of the analog blocks
     - 15.5 uW
     - 14.8 uW
     - 13.5 uW
     - 50 uW at tt (stretch)
   * - Time in standby before the figure settled
     - 20 us
     - 0.6 us
     - 190 us
     -
   * - Restart to within 0.1% of the ring's own settled period
     - 0.46 ns
     - 0.55 ns
     - 0.33 ns
     -
   * - Settled period after wake against the held one
     - +1.60%
     - +3.08%
     - +0.13%
     - 0.1% (own row, missed)

After a long standby the ring comes back slower than it was, because the transmission gate to the
header's gate leaks into the bias filter while the gate is pulled to vdd (``failures.rst``). The
model's restart and relock leave that step out. At ff_cold the power was still rising slowly after
190 us, so 13.5 uW is the figure at that time.

Dividers, reference and buffer
------------------------------

The div bench drives the top level's own buffer, div2 stages and counter through 200 Ohm with a
chirp from 1/1.05 of the ring's lowest frequency to 1.05 times its highest with UP held at weight 7
(1.72 to 12.5 GHz at tt, 1.11 to 9.3 GHz at ss_hot, 2.75 to 17.0 GHz at ff_cold). It counted no
wrong divided period at N = 12 or 20 at any corner, and clk_sd ran while the counter was held in
reset (2 to 5 periods seen, with fb low).

The current reference gives 10.0, 9.5 and 13.5 uA and the output buffer 34, 47 to 50 and 24 ps into
20 fF at tt, ss_hot and ff_cold (``benches/iref_outbuf.sp``, run once by hand with each corner's
header, schematic, before the reference's output filter was added; the filter carries no DC
current). The reference draws 12.8, 12.3 and 17.3 uA from the supply in all (8.97 uW at tt), from
an operating point of the reference alone with the filter, run once outside CI. Its filter holds
19.5 pF of gate capacitance, 12,500 fin-um at 1.56 fF per fin-um at tt, which is about 340 um² of
gate at 58 fF/um² on the 27 nm fin pitch (an estimate from the device sizes).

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
