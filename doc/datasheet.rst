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

The loop bench finds the codes for 4.0 GHz open-loop at its corner. At tt it runs the whole
transistor loop for 112 reference cycles from them, with the reference 100 ps ahead, at a 7.5 ps
step. The integral path starts at gear 1/64 and steps down by the relock rule, two decision changes
a gear, to the tracking gear of 1/1024. The lock transient at tt is in ``lock_transient.png``.

At ss_hot and ff_cold the bench takes the specification's two-run form, because CI's CPU budget has
no room for the whole closed loop there (``runtime.rst``). The settling run keeps the transistor PFD
and the logic in d_cosim, and puts a behavioural DCO and dividers in place of the ring, the banks
and the dividers, fitted to the bench's own open-loop and detector runs at the corner. It runs 200
cycles from the reference 100 ps ahead through every gear to 1/1024 and is judged by the same lock
measure. Ten reference cycles on the whole transistor deck then start from the settling run's end
codes and gear with the reference 100 ps ahead. They must count 16 ring edges between fb edges and
move the error at least 25% toward zero, and the model is compared with them. The whole closed loop
at those corners is ``make loop-full`` (results in ``runtime.rst``).

.. list-table::
   :header-rows: 1

   * - Figure (loop bench, schematic)
     - tt, whole loop
     - ss_hot, two-run form
     - ff_cold, two-run form
     - Limit
   * - Band and preset code for 4.0 GHz
     - 4, 62.74
     - 1, 75.34
     - 9, 77.30
     -
   * - Locked
     - yes
     - yes
     - yes
     - locked
   * - Static phase error (mean of the last 20 cycles)
     - +0.49 ps
     - +0.47 ps (settling run)
     - +0.54 ps (settling run)
     - ±20 ps
   * - Largest phase error of the last 20 cycles
     - 2.32 ps
     - 1.24 ps (settling run)
     - 0.95 ps (settling run)
     - 25 ps
   * - Peak-to-peak phase error of the last 40 cycles
     - 5.33 ps
     - 2.01 ps (settling run)
     - 0.82 ps (settling run)
     -
   * - Phase slope over the last 40 cycles
     - -36.0 ppm
     - +2.5 ppm (settling run)
     - +0.03 ppm (settling run)
     - 100 ppm
   * - Cycle from which the error stays within ±25 ps
     - 10
     - 10 (settling run)
     - 11 (settling run)
     -
   * - Cycles at the tracking gear at the end
     - 32 of 112
     - 125 of 200 (settling run)
     - 119 of 200 (settling run)
     -
   * - Ring edges between fb edges, ten transistor cycles
     -
     - 16 to 16
     - 16 to 16
     - 16
   * - Error over the ten transistor cycles
     -
     - 100.7 to 24.8 ps
     - 99.2 to 35.4 ps
     - toward zero
   * - Analog power at 4.0 GHz
     - 1.59 mW
     - 1.07 mW (ten cycles)
     - 2.46 mW (ten cycles)
     - 12 mW with the logic, tt
   * - Model against transistors on the step (model_error_pct)
     - 9.7%
     - 12.0% (ten cycles)
     - 5.3% (ten cycles)
     - 20%

At tt the gear reached 1/1024 at cycle 49, went back to 1/256 after 32 equal decisions at cycle
80 and returned to 1/1024 at cycle 111, so its last 40 cycles ran mostly at 1/256
(``doc/failures.rst``). The model comparison runs the model at its typical integral latency of
1.5 cycles (``signoff/pending``). ``make loop-full`` ran the whole closed loop once at ss_hot
and once at ff_cold on a clean clone of the released code: locked at -0.32 and +0.90 ps, with model
errors of 11.2% and 7.1% (``runtime.rst``). ``make loop-n12`` ran the
transistor loop once at tt with N = 12 and the reference 60 ps behind: locked at +0.34 ps,
model_error_pct 10.8%.

Model figures
-------------

The model bench measures the blocks at its corner (tuning of all 16 bands, drift over 20 °C, the
ring's noise and impulse sensitivity, the fast start, the wake after a long standby, and the
detector and proportional path at N = 12, 16 and 20, interpolated for 14 and 18), fills the model
and runs it at N = 12 to 20 with the weight the PROP table gives. The latency of the integral path
is measured on the logic by the latency probe at each N, and the model's latency is set to it with
one correction by the model's own fit of the same probe, so the model's error in the table is what
that correction leaves. Cold start and relock are timed with the
real logic on Verilator closed around the model, the cold start from the first relock case of each
N up to its standby. Each figure is the worst over the five N
settings. The reference's own noise is left out of the jitter.

.. list-table::
   :header-rows: 1

   * - Figure (model bench, model)
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - Loop bandwidth, least to most over N
     - 5.75 to 8.27 MHz
     - 5.30 to 7.97 MHz
     - 6.75 to 8.24 MHz
     - 3 to 10 MHz
   * - Peaking of the closed loop, worst over N
     - 1.97 dB
     - 2.70 dB
     - 1.19 dB
     - 3 dB (own row)
   * - Largest tone of the noiseless loop, and its offset
     - -41.3 dBc, 61 MHz
     - -40.3 dBc, 95 MHz
     - -48.5 dBc, 31 MHz
     -
   * - Reference spur, every tone
     - -56.6 dBc
     - -52.3 dBc
     - -52.5 dBc
     - -35 dBc
   * - Integrated jitter, 10 kHz to 100 MHz (estimate)
     - 1.46 ps
     - 1.69 ps
     - 1.32 ps
     - 5 ps at tt
   * - Relock after a 20 °C drift
     - 0.58 us
     - 0.47 us
     - 0.74 us
     - 1 us
   * - Cold start with band search
     - 7.3 us
     - 7.6 us
     - 6.9 us
     - 10 us
   * - Integral latency of the logic at N = 12 and 20, and the model's error
     - 2.03, 1.41, -0.027 cycles
     - 2.10, 1.45, -0.017 cycles
     - 1.90, 1.33, +0.026 cycles
     - ±0.1 cycles (own row)
   * - Longest run of equal decisions in tracking with noise
     - 59
     - 55
     - 68
     - 256 (lock detector)
   * - Ring white phase noise at 1 MHz (``.noise`` and ISF)
     - -91.2 dBc/Hz
     - -91.4 dBc/Hz
     - -90.1 dBc/Hz
     -
   * - Flicker corner of the ring's phase noise
     - 136 kHz
     - 170 kHz
     - 96 kHz
     -
   * - Ring restart through the wake sequence
     - 7.9 ns
     - 8.1 ns
     - 8.0 ns
     - 0.1 us budget

The bandwidth is the -3 dB point of the closed-loop phase transfer, measured on the model's own
noise run with both paths as the cross-spectrum from the ring's noise to the phase error over its
auto-spectrum, and the peaking is that transfer's largest gain over 1 (``doc/model.rst``). The
tracking gear of 1/1024 keeps the peaking under 3 dB at every corner and N, where gear 1/64 gave
10 to 14 dB. The restart is counted from hdr_off falling, and the wake sequence keeps hdr_hold
high for the first 8 ns of it.

At N = 16 and tt the jitter is 1.02 ps, of which the ring's white noise alone gives 1.02 ps, its
flicker alone 0.44 ps and the noiseless loop (limit cycle and sigma-delta) 0.49 ps. The detector and
divider add no noise of their own in the model yet, because their noise has not been measured. The
ring's white noise is -91 dBc/Hz at 1 MHz, because the current reference reaches the header through
a filter with a time constant of 8.9 us at tt. ``phase_noise.png`` shows the phase noise by source
from the same run.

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
     - 9.32 / 8.26 / 7.40
   * - 4
     - 4.47 / 4.00 / 3.62
     - 3.18 / 2.78 / 2.48
     - 6.22 / 5.70 / 5.26
   * - 8
     - 3.10 / 2.86 / 2.66
     - 2.09 / 1.91 / 1.76
     - 4.60 / 4.31 / 4.05
   * - 12
     - 2.37 / 2.22 / 2.10
     - 1.55 / 1.45 / 1.36
     - 3.64 / 3.45 / 3.28
   * - 15
     - 2.01 / 1.91 / 1.81
     - 1.30 / 1.23 / 1.16
     - 3.14 / 3.00 / 2.87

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
     - 47.8%
     - 47.8%
     - 47.9%
     - 10%
   * - Rail margin at 3.0 and 5.0 GHz, worst
     - 32.1%
     - 33.6%
     - 37.9%
     - 25%
   * - Band step and fine LSB near 4 GHz
     - 9.79%, 0.164%
     - 15.3%, 0.263%
     - 5.75%, 0.094%
     -
   * - Band and fine code for 4.0 GHz
     - 4, 64.60
     - 1, 76.54
     - 9, 78.97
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
     - -60.5 dBc
     - -57.9 dBc
     - -65.3 dBc
     - -35 dBc
   * - The same with every wire load doubled
     - -59.0 dBc
     - -53.9 dBc
     - -51.9 dBc
     - -35 dBc
   * - Kick at the arbiter's zero (ring advance a cycle)
     - +0.24 ps
     - -0.32 ps
     - +0.14 ps
     -
   * - Zero of the proportional path from the arbiter's zero
     - -1.63 ps
     - +2.46 ps
     - -0.31 ps
     - ±3 ps (own row)
   * - Dead zone
     - 0
     - 0
     - 0
     - 2 ps (own row)
   * - Reset pulse
     - 33.0 ps
     - 44.1 ps
     - 26.0 ps
     -
   * - Gain over the ring cycle, least and most against the mean
     - 0.97, 1.39
     - 0.96, 1.24
     - 0.90, 2.04
     - 0.8 to 1.2 (own rows)
   * - Band, and the weight that the PROP table gives it
     - 4, 4
     - 1, 3
     - 9, 4
     -
   * - Shift while UP or DN is held, weight 4
     - +13.3%, -10.4%
     - +15.8%, -11.7%
     - +12.2%, -9.7%
     -
   * - early settled after a 0.2 fs separation
     - 106 ps
     - 152 ps
     - 77 ps
     -

The gain's largest value is the slope in lock, near the arbiter's zero; the landing-phase sweeps
alone stay within 0.90 to 1.12. It misses the project's own 1.2 row at every corner, because the
ring's advance per ps of pulse ripples with its stage delay (``doc/failures.rst``). At ss_hot it read
1.20 in earlier runs, because the bench switched to the held weight inside the last cycle's fit,
where the cycles run at weight 3 and the holds at 4; the runs of this release set the weight after
the fit.

Mismatch
--------

The mismatch bench gives every transistor of the PFD with its arbiter and of the proportional
path's drivers and units a threshold shift drawn from a normal distribution of 20 mV/sqrt(nfin),
over 30 fixed seeds (1 to 30, each rerun alone by ``python3 -m moltick.mismatch --seed N``). For
each seed it finds the arbiter's balance point by bisection on the detector with the prop units'
input stage as its load, and then the ring's kick at that point on the DCO at the corner's
operating point. There ref and fb come from equal 200 Ohm sources, fb placed at the ring phase
that the real divider gives, and the counter is left out. The reference, with the same draws on its
own devices, is run from a start with iref_en rising and from its operating point, and the
difference of the bias filter between the two is its offset after the fast start.

.. list-table::
   :header-rows: 1

   * - Figure (mismatch bench, schematic)
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - 3 sigma of the balance point about its mean
     - 2.22 ps
     - 3.15 ps
     - 1.86 ps
     - 20 ps
   * - The same with every wire load doubled
     - 2.49 ps
     - 3.70 ps
     - 1.88 ps
     - 20 ps
   * - Reference spur at the balance point, worst seed
     - -53.6 dBc
     - -51.3 dBc
     - -53.3 dBc
     - -35 dBc
   * - Kick of the worst seed, and with no mismatch
     - +0.52, +0.33 ps
     - -0.68, -0.37 ps
     - -0.54, -0.07 ps
     -
   * - Bias filter against its running value after the fast start, 3 sigma and worst seed
     - 25.0, 29.7 mV
     - 26.1, 27.6 mV
     - 17.3, 19.7 mV
     -

The static phase error with mismatch, the loop's own error plus 3 sigma, is 3.62 ps at worst
against 20 ps. ``wire_loads.rst`` gives every margin of the detector and proportional path at 1x
and 2x wire loads. The filter's offset after the fast start comes from the reference core's
matching and the plates' leakage, and its 3 sigma moves the ring by about 6% (``signoff/pending``).

Start-up
--------

The startup bench ramps the supply with iref_en low, raises iref_en through 10 fF and follows the
reference's fast start: a 16x copy of the output branch slews the bias filter, then the bypass
holds the filter on the running branch alone for five of its time constants. It then compares the
filter with its running value and turns the difference into the ring's frequency error with the
ring's sensitivity to the bias, measured at the corner's 4.0 GHz codes (band 4 and fine 65, band 1
and fine 77, band 9 and fine 80).

.. list-table::
   :header-rows: 1

   * - Figure (startup bench, schematic)
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - Fast start, both phases, from iref_en rising
     - 1,325 ns
     - 917 ns
     - 1,547 ns
     - 2,000 ns (own row)
   * - Bias filter against its running value when it ends
     - +1.31 mV
     - -4.20 mV
     - +0.60 mV
     -
   * - Ring frequency error that follows
     - -0.33%
     - +0.45%
     - -0.25%
     -
   * - Time constant of the bias filter
     - 8.94 us
     - 8.36 us
     - 8.02 us
     -

The logic's start test counts the ring 2 us after iref_en rises, so the fast start ends before it
at every corner. The model's cold start begins from this error, which decays with the filter's
time constant. Run once outside CI with ss at -40 °C, on the startup bench as it is now, the fast
start took 1,423 ns and left the ring 0.60% fast.

Standby
-------

The standby bench holds the codes for 4.0 GHz, enters standby as the logic does (hdr_hold and
hdr_off high, the PFD off, the counter and both div2 stages in reset, the current reference on) with
the 250 MHz reference still running into the PFD, and runs the standby by transient until the bias
filter moves by less than 20 uV. It then wakes through the real sequence, hdr_off falling 8 ns
before hdr_hold, and counts the ring's edges.

.. list-table::
   :header-rows: 1

   * - Figure (standby bench, schematic)
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - Standby power of the analog blocks
     - 9.2 uW
     - 14.5 uW
     - 12.8 uW
     - 50 uW at tt (stretch)
   * - Bias filter after the long standby, against its running value
     - -0.14 mV
     - -0.34 mV
     - -0.07 mV
     -
   * - Settled period after wake against the held one
     - -0.053%
     - -0.019%
     - -0.030%
     - 0.1% (own row)
   * - Restart from hdr_off falling to within 0.1% of the settled period
     - 7.9 ns
     - 8.1 ns
     - 8.0 ns
     -

In standby the header's gate sits at vdd and leaves the filter through a T-switch whose middle
node is held on the reference's diode (hdr_ref), so the switch's leak lands on the diode's low
impedance. A replica of the gate pull-up's off current feeds the filter in standby, as the pull-up
does while running. A shunt holds the ring's supply near 0 V, so the stages stop instead of
crawling. The model's relock carries the wake step measured by the same runs. Run once with ss at
-40 °C, on the standby bench as it is now, the wake came back within 0.068% and the standby power
was 5.8 uW.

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
an operating point of the reference alone with the filter, run once outside CI before the fast
start's second phase was added. Its filter plate sits at 0.30 to 0.35 V, far from strong inversion
at the slow corners, and gives 17.1 pF at tt, 12.0 pF at ss_hot, 25.5 pF at ff_cold and 10.0 pF
with ss at -40 °C (AC run of the plate).

Logic
-----

The logic bench closes ``moltick_logic`` on Verilator around the model with typical parameters, one
case a file in ``tests/cases/logic/``. All 26 cases pass:

- cold starts at N = 12, 16 and 20 (7.0 to 7.2 us, of which 2 us is the wait for the fast start);
- standby and wake after a 20 °C drift (0.57 us), wakes after a 2% drift at N = 12 (0.66 and
  0.67 us), a wake after a 10% drift that searches again, and a wake from a long standby with a
  0.4% step decaying over 9 us, which relocks in 0.44 us and keeps its lock for 27 us;
- both no-band cases, a 3.6% gap between bands 7 and 8 at N = 16 and a rail under band_ovr at
  N = 12, each ending in FAIL, and compressed end bands at N = 12 and 20 and the ss_hot band curve
  at N = 16 and 20, each locking;
- the four rail cases (FAIL only at the outward rails), 100 us of tracking with noise at a 9%
  shift, a DIV write while locked, a start written in standby (iref_en drops and rises), refused
  writes answered by PSLVERR, register readback and the latency probe (1.73 reference cycles at
  N = 16 from an early change to the fine code).

The Icarus reset test finds no unknown output. The ORFS flow is not run yet.

Area
----

Area is not reported yet.
