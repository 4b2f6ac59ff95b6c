Phase-domain model
==================

The model is the loop reduced to one number a reference cycle, the time error of the feedback
edge. It lives in ``moltick/model.py`` as plain Python and numpy. Every figure of the
specification that is marked "model" (bandwidth, jitter, relock, cold start and the model's
reference spur) comes from it, and the logic bench closes the real logic around its plant. All
the analog behaviour sits in one ``Parameters`` object, which a bench fills from block runs at
its own corner, so any case can be rerun with other numbers by changing a field.

The loop
--------

We take the reference as ideal, rising at every multiple of ``T`` = 4 ns, and call
``e[k] = t_fb[k] - t_ref[k]`` the phase error of cycle k (positive when the feedback is late). The
next feedback edge comes N ring cycles after this one, so::

    e[k+1] = e[k] + N * Tdco(c[k]) * (1 - y[k] - z[k]) - T - p[k] - kick

    p[k]   = s(x) * x,    x = max(|e[k] + n[k]| - dead_zone, 0)
    s(x)   = up_shift[w] * up_scale(x)   when e[k] + n[k] > 0   (UP, the ring speeds up)
             dn_shift[w] * dn_scale(x)   otherwise              (DN, negative, the ring slows down)

Here ``Tdco(c)`` is the ring period at the mean fine code ``c[k]`` over those N ring cycles, ``y[k]``
is the ring's own fractional frequency noise over the cycle, ``n[k]`` is the timing noise of the
detector and divider, ``w`` is the proportional weight that the PROP table gives the band, and
``x`` is the width of the net pulse. ``z[k]`` is the ring's own settling after a cold start, which
only the comparison with the transistor loop uses (see below), and is zero everywhere else.

The held shifts are measured with UP or DN high for most of a nanosecond, while the loop's pulses
last a few ps in lock and up to about 100 ps after a step. A short pulse does not move the ring by
the held shift times its width. The units switch and their plates follow over tens of ps, and
where the pulse lands on the ring cycle matters too. The scales ``up_scale(x)`` and ``dn_scale(x)``
correct for this. Each is a short table against the width, linear between its entries and held
beyond either end, and without a table the scale is 1. The first entry is the slope of the ring
advance against the separation over the points within 16 ps of the arbiter's zero, which is the
gain the loop sees in lock. Each later entry is the ring advance of one net pulse of about 25, 50
or 100 ps (UP) or 50 ps (DN), the kick taken off, over its width. Every entry is divided by the held
shift at the weight of the run, so the same table serves the other weights and the other N.

At ss_hot with weight 4 the detector run gave an UP scale of 1.13 at 8.9 ps, 0.89 at 32 ps, 0.95 at
56 ps and 0.99 at 105 ps, and a DN scale of 1.40 at 4.5 ps and 1.21 at 42 ps. A 50 ps step then
closes by 0.157 x 0.94 x 50 = 7.4 ps in the next cycle instead of 7.8 ps, and a 2 ps error in lock
by 0.35 ps instead of 0.31 ps.

The transistor loop starts about 8.5 ns after a cold start, and its preset comes from
open-loop runs measured 5 to 8 ns after theirs. At ss_hot the ring is still slowing down then,
by a few hundred ppm over the next tens of ns, which the loop takes up with its integral path and
a model with a fixed tuning does not. The detector run measures this as the ring period at rest
between its reference cycles, against the period just after its settled start (6 ns after a
cold start), and ``z[k]`` follows that table at the time of cycle k, held at its last value
beyond the run. At ss_hot it reached -330 ppm at 43 ns, while at tt it stayed within 15 ppm.

The proportional path applies its gain to the net pulse only. Equal parts of the UP and DN
pulses (the reset pulse) nearly cancel on the ring, and the pfd_prop bench measures what is left
when the pulses balance at the arbiter's zero. The model adds that every cycle as ``kick``
(positive when the ring gains phase). Without that term a model with two gains kicks
the ring by the gain difference times the reset pulse, about three times the transistors' value
at tt, and gets the spur and the static offset wrong. The reset pulse itself only times the
plant's PFD, because its effect on the ring is already in the kick.

The net pulse moves the next edge, not the one that ends it. In lock the net pulse is a few ps
wide, while the divider puts 43 to 73 ps between the ring edge and the feedback edge, so a pulse
that starts at the reference edge cannot reach the feedback edge that is already on its way.

The integral path follows ``rtl/integral.sv``, with the delays of its capture, crossing and
registers gathered into one latency. The arbiter's decision (early when the feedback came first)
reaches the code ``latency_cycles`` reference cycles later, counted in ring cycles, at the first
clk_sd edge after that. We place the clk_sd edges so that a decision lands on one, because the
phase between the counter and the div2 stages is set at power-up and the latency measured on the
logic already holds it. The 7.10 accumulator then moves by the gear's step, saturating at its ends.

.. list-table::
   :header-rows: 1

   * - Gear
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
   * - Step, fine units
     - 1
     - 1/4
     - 1/16
     - 1/64
     - 1/256
     - 1/1024

The gear steps down after 8 changes of the decision (2 on a relock, or with ``relock=True``) until
it reaches ``tracking_gear``. There, 32 equal decisions in a row raise it by one, and 8 changes
bring it back, which lets the loop follow a wake step that decays faster than the tracking gear
slews. The model keeps this rule exactly as the logic does, and a test walks both through the same
sequences. At every edge of clk_sd (every 4 ring cycles) the first-order sigma-delta adds the
fraction and one bit of the 15-bit LFSR to its residue, and the carry raises the integer part by
one. The dither bit averages one half, so the code sits half a fraction LSB above the accumulator,
exactly as in the logic. The fine code of each clk_sd period is held for its 4 ring cycles, and
``c[k]`` is the mean over the N ring cycles of the cycle. At N = 14 and 18 a clk_sd period
straddles two reference cycles, and each side gets its share.

``simulate(params, divide, cycles, start_error_s, gear, preset, ...)`` runs this recursion from a
start error and returns, per cycle, the phase error, the accumulator code and its mean over the
cycle, the mean fine code, the decision, the gear and the shift of the feedback edge by the ring's
noise. It starts at the tracking gear unless it is given a gear. Without a band and preset it starts
at the operating point that the tuning table gives for N times the reference, on the band nearest
mid-code. Given ``decisions``, one a cycle, they take the arbiter's place in the integral path, as
the latency probe does to the logic.

The plant of the logic bench
----------------------------

``Plant`` is the same analog side driven by the logic bench, which supplies band, fine, weight,
and the PFD, header and counter enables for each reference interval. With ``stop_at_sd`` the
plant stops at each clk_sd edge, and the harness runs it from there at the thermometer count that
the logic set on that edge, so the fine code reaches the ring when the logic changes it. It follows the event-driven DCO of Wen and Kwasniewski, "Phase
Simulation and Modeling of ADPLL by SystemVerilog" (Section II.C, Listing 3): the ring period is
computed from the controls and the noise at each interval, and edges are placed by counting ring
cycles. The plant returns the edges of clk_fb (rising N ring cycles after the counter leaves
reset, then high for half of each period), the edges of clk_sd, the arbiter's latched decisions
and the phase error of each pair of edges that reset the PFD. While the header is off nothing
toggles, and the ring restarts ``restart_s`` after it is turned on again, at the period it held.
The bias filter's error then rides on the ring's frequency as ``offset exp(-(t - t0) / bias_tau_s)``
(positive when fast), where the first turn-on is the cold start (``start_offset``) and every later
one a wake (``wake_step``), each from the moment the ring runs again. A wake replaces what is left
of the earlier error. With the current logic the start test begins as the ring is turned on. The PFD is a tri-state
PFD, so an edge that arrives while its own output is already high is lost, as in the circuit.
The plant's phase errors follow the recursion above exactly at any fixed fine code, and with a
plain accumulator beside it the plant's step response stays within 2.4% of ``simulate`` (both are
tests).

Note that a PFD enabled on the same reference edge that releases the counter pairs that edge with
the first feedback edge a whole period later, and the 4 ns UP pulse moves the ring by about
540 ps at weight 4. The circuit does the same, so the logic must enable the PFD after the
release.

Parameters
----------

``Parameters.typical()`` holds tt values typed in from the first closed loop's runs. Band and fine
are modelled as equal steps of period, anchored at 4.0 GHz on band 4 at fine 50.43 with a band
step of 11% and a fine step of 0.17% of f. Only weight 4 was measured, so the other weights follow
the 1/C law from it. The noise levels, latency and the rest are the defaults below until the
benches fill them.

.. list-table::
   :header-rows: 1

   * - Field
     - Meaning
     - Measured by
     - typical()
   * - ``tuning_codes``, ``tuning_hz``
     - DCO frequency at rest for every band at a few fine codes, 1/f linear between them
     - ``osc.model_tuning``
     - 5 codes, from 8.43 GHz (band 0, fine 0) to 1.71 GHz (band 15, fine 128)
   * - ``drift_per_c``
     - fractional frequency change per °C
     - ``osc.model_drift``
     - 0
   * - ``up_shift``, ``dn_shift``
     - shift while UP or DN alone is high, by weight code
     - ``pfd_prop.model_detector`` at N = 12, 16 and 20
     - +13.6% and -10.5% at weight 4
   * - ``up_widths_s``, ``up_scale``, ``dn_widths_s``, ``dn_scale``
     - gain of a net pulse against the held shift, by width, at the detector run's weight
     - ``pfd_prop.model_detector``
     - none (scale 1)
   * - ``settling_s``, ``settling``
     - fractional frequency change of the ring at rest against the time since its cold start
     - ``pfd_prop.model_detector``, used for the transistor loop only
     - none
   * - ``kick_s``
     - ring advance a cycle from equal pulses at the arbiter's zero
     - ``pfd_prop.model_detector``
     - +0.35 ps
   * - ``reset_pulse_s``, ``dead_zone_s``
     - PFD reset pulse and dead zone
     - ``pfd_prop.model_detector``
     - 36 ps, 0
   * - ``latency_cycles``
     - decision to fine change, reference cycles
     - the latency probe on the logic at each N, in the model bench
     - 1.5
   * - ``tracking_gear``
     - gear where decision changes stop stepping it down
     - the peaking of the closed-loop transfer, below
     - 5 (1/1024)
   * - ``start_offset``, ``wake_step``, ``bias_tau_s``
     - ring frequency error from the bias filter as iref_en rises and right after wake, and its
       time constant
     - ``startup.model_start`` (its error at the end of the fast start, carried back over the
       fast start by the time constant) and ``standby.model_wake``, in the model bench
     - 0, 0, 1 s
   * - ``restart_s``
     - hdr_off falling to the ring's period within 0.1% of the one it settles to, through the
       real wake sequence after a long standby
     - ``standby.model_wake``
     - 0
   * - ``white_dbc_hz``, ``flicker_corner_hz``
     - ring L(1 MHz) of the white part, and the corner of the 1/f\ :sup:`3` part
     - ``ring_noise.model_noise``
     - -95 dBc/Hz, 1 MHz
   * - ``detector_noise_s``
     - rms timing noise of the PFD and the feedback divider a comparison
     - ``detector_noise.model_detector_noise``, at N = 16
     - 0
   * - ``prop_table``
     - proportional weight for band[3:2] = 0 to 3
     - the logic's reset values
     - 3, 4, 5, 6

Noise generators
----------------

Each generator takes a level and a seed, and the same seed gives the same run. They follow
Section III of the same paper: Gaussian white samples from the Mersenne Twister, and 1/f samples
from the stochastic Voss-McCartney algorithm. The ring's phase noise is modelled as its
fractional frequency noise ``y``, sampled once a reference cycle, which the recursion integrates
into phase. That keeps the slopes right at every N and every sample rate.

.. list-table::
   :header-rows: 1

   * - Source
     - Generator
     - Level
   * - Ring, white part (-20 dB/decade)
     - ``WhiteNoise``
     - ``y`` white with a one-sided PSD ``h0 = 2 L(1 MHz) (1 MHz)² / f0²``, so each reference
       cycle adds a time error of rms ``T sqrt(h0 / 2T)``. The paper calls this red phase noise
       (wander), and its equation (3) gives the same level summed over the N ring periods of a
       cycle.
   * - Ring, flicker part (-30 dB/decade)
     - ``PinkNoise``
     - ``y`` with a one-sided PSD ``h0 fc / f``, so the phase noise of this part equals the white
       part's at the corner ``fc``. Each of the 20 rows has a variance of ``h0 fc ln 2``. This is
       the paper's infrared phase noise, made as there by integrating pink noise.
   * - Detector and divider
     - ``WhiteNoise``
     - rms ``detector_noise_s`` on the error the arbiter and the PFD see, each cycle
   * - Sigma-delta quantisation
     - ``SigmaDelta``
     - the modulator of the logic, with its LFSR seed. For a busy fraction the time error it
       leaves is uniform over one fine unit of one clk_sd period, rms ``lsb T_sd / sqrt(12)``
       (0.49 ps before the loop at tt), with its frequency error rising at 20 dB/decade.

A row of the Voss-McCartney generator holds a value and redraws it with probability 2\ :sup:`-j`
at each sample, so its spectrum is a Lorentzian with its corner an octave below the row before.
The sum of the rows is 1/f with a one-sided PSD of ``var / (f ln 2)``, which sets the level
without any fitting. At 250 MHz it holds to within 1 dB from 10 kHz to about 8 MHz and is
1.3 dB low at 20 MHz, where the flicker part is already 13 dB under the white part for a 1 MHz
corner.

The tests check every generator against its level within 1 dB and its slope within 1 dB/decade:
the ring's white part at L(1 MHz) and -20 dB/decade, the flicker part at three decades and
-30 dB/decade, the detector noise as a flat floor of ``2 σ² / f_ref``, and the sigma-delta's rms
and its first-order shaped spectrum. The plant draws one sample a call, and a separate test checks
that the flicker level survives being drawn that way.

Detector and divider noise
--------------------------

Each comparison carries the timing noise of every edge between the ring and the arbiter and prop
units. On the feedback side these are the buffer's first stage and tap, the first div2 (its
output stage ``o`` and ``q``), the counter's stage 0 (``q0b``) and its fb inverter, the PFD's
``dn_b`` and ``dn``, and the prop units' input inverter and buffer. On the reference side they are
``up_b``, ``up`` and the same two prop stages. The reference enters the PFD with no buffer of its
own. Each of these nets switches once a reference cycle on the edge that reaches fb, so each
counts once. The second div2 and the counter's other stages do not set the time of that edge, so
they only load it. ngspice's devices are silent in transient, so the figure is an estimate from
device noise, made by ``detector_noise.model_detector_noise`` in the model bench at each corner.

We run one transient of the real chain at 4.0 GHz and N = 16: a 4 GHz sine on r1 through
200 Ω, the buffer with its 20 fF, both div2 stages, the counter, the PFD with the detector bench's
prop-unit load, and ref through 200 Ω with 20 ps edges, placed on fb's first rise. The cells are
copied with their internal nets as ports, so that every net can be read and held. For each edge
the transient gives the slope ``s`` at its vdd/2 crossing and its window ``t_w``, the time from
leaving its start rail by 10% of vdd to the crossing. A .noise run then holds every net that
drives a gate at its value at that crossing, output included, and reads the noise current into
the output, and an AC run of the held output gives its capacitance ``C``. Stack nodes stay free,
so the lower device of a stack still reaches the output. The white current integrates on ``C``
over the window, so the edge's timing variance is ::

    σ² = S_i t_w / (2 C² s²)

The edges add in variance, and the sum of both paths is ``detector_noise_s``, the rms time error
that the model adds to each comparison. For an RC the window from 10% to 50% is RC ln 1.8, so this
reads 2 ln 1.8 = 1.18 times ``kT/C / s²``, and a test checks an RC in ngspice against both. The
window is a choice: for a stage that switches from its rail at a steady current, the whole
ramp to vdd/2 would give 1.25 times the variance.

Flicker is slow against an edge, so its charge grows with the window itself rather than its root.
An edge moves by ``i t_w / (C s)``, and the flicker part of the comparison's time error meets the
white floor ``2 σ² / f_ref`` at the device's corner times ``t_w f_ref``, about 400 times lower.
The bench prints that corner as ``detector_flicker_corner_khz``. At tt it is 11 kHz, at the lower
edge of the jitter band, so the model takes the white part only.

The model bench runs of commit e078e12 (``signoff sim``, one corner each) gave these edges at tt:

.. list-table::
   :header-rows: 1

   * - Edge
     - rms, fs
     - C, fF
     - Slope, mV/ps
     - Window, ps
   * - buffer first stage (``s1`` falls)
     - 134
     - 1.58
     - 29.6
     - 12.3
   * - buffer tap
     - 62
     - 0.66
     - 72.9
     - 4.4
   * - div2 ``o`` falls
     - 100
     - 0.66
     - 34.1
     - 7.0
   * - div2 ``q`` (half)
     - 65
     - 2.25
     - 30.5
     - 8.4
   * - counter ``q0b`` falls
     - 152
     - 0.70
     - 23.0
     - 11.6
   * - fb
     - 79
     - 1.76
     - 32.6
     - 9.4
   * - PFD ``dn_b``, ``dn``
     - 66, 36
     - 0.99, 1.55
     - 51.8, 74.4
     - 6.0, 3.8
   * - prop input inverter and buffer, DN
     - 33, 17
     - 3.46, 10.6
     - 57.8, 56.3
     - 4.9, 5.0
   * - PFD ``up_b``, ``up``
     - 57, 35
     - 1.01, 1.54
     - 57.5, 77.0
     - 5.4, 3.6
   * - prop input inverter and buffer, UP
     - 33, 17
     - 3.46, 10.6
     - 58.4, 56.5
     - 4.8, 5.0

The sum is 280 fs a comparison at tt, 464 fs at ss_hot and 186 fs at ff_cold, against the 0.5 ps
that the plan's jitter budget carried. The flicker corner is 11, 8.9 and 12 kHz. The divider's two
dynamic stages (``o`` and ``q0b``), each discharged through two 1-fin devices in series, and the
buffer's first stage on the ring's slow edge give about two thirds of the variance at tt. A 2 ps
time step reads the sum 1.6% above a 0.5 ps step. The stages of the prop units after their input
buffer (the select NANDs and plate drivers) are not included; they are fanout-4 stages with edges
like the buffer's.

At tt the model bench ran side by side with and without the detector's noise. The worst jitter
over N went from 1.464 to 1.456 ps, and the run with the detector's noise alone, less the
noiseless run in power, gives 0.10 ps at N = 16, about 1% of the power of the total
(``detector_share_pct``). The noise at the arbiter lowers the integral path's gain, which falls
as 1/σ, so the least bandwidth over N fell from 5.75 to 5.50 MHz. At ss_hot and ff_cold the
jitter is 1.68 and 1.32 ps and the greatest peaking 2.58 and 1.18 dB, against 1.69 and 1.32 ps
and 2.70 and 1.19 dB in the last clean-clone CI run without it. The transient and the 14 .noise
points take about 8 CPU seconds a corner, and the model bench at tt took 271 s against 265 s.

Figures
-------

Bandwidth and peaking
   The model bench measures both on the closed-loop phase transfer of the model's own noise run,
   with both paths acting, at each N. The ring's noise moves feedback edge k+1 by ``r[k]``, and
   with the loop open the error would step by exactly that. The cross-spectrum from ``r`` to the
   error's steps over the auto-spectrum of ``r`` is therefore the error transfer ``1 - H``
   (``closed_loop_transfer``, Welch with 1,024-cycle Hann segments, 244 kHz bins). The loop's
   other noise and its limit cycle do not correlate with ``r`` and drop out. The bandwidth is the
   first frequency where ``|H|`` falls below 1/√2, interpolated between bins, and the peaking is
   the largest ``|H|`` in dB (``loop_response``). The tests run a linear second-order loop with a
   proportional and an integral gain through the same measure and find its -3 dB point within 5%
   and its peaking within 0.3 dB of ``H(z) = G / (z - 1 + G)``, ``G = p + i / (z - 1)``. Three
   settled seeds of the same model case agree within 0.2 MHz and 0.1 dB.

   ``bandwidth_mhz(params, divide)`` is the proportional path alone, linearised per reference
   cycle with ``g`` the mean of the UP and DN gains of small pulses, which gives
   ``H(z) = g / (z - 1 + g)`` and a -3 dB point where
   ``cos(2π f T) = (1 + (1 - g)² - 2 g²) / (2 (1 - g))``, 5.83 MHz for g = 0.136 (a test works
   this by hand). It is no bandwidth figure of the loop, because the bang-bang integral path
   adds its own gain, ``sqrt(2/π) / σ`` times the gear step, the fine step and T for an error of
   rms σ, delayed by the latency.

Tracking gear
   At gear 1/64 that integral gain is 0.03 to 0.05 a cycle against 0.12 for the proportional path,
   and with 1.4 to 2.0 cycles of latency the loop peaks by 10 to 18 dB near 8 to 10 MHz. At 1/1024
   it is 16 times smaller. On ``Parameters.typical()`` with the shifts of 4.0 GHz at every N,
   gear 1/64 gave +10.4 dB (N = 12), +12.3 dB (16) and +17.9 dB (20), gear 1/256 gave +4.2, +6.1
   and +9.6 dB, and gear 1/1024 gave +1.5, +2.0 and +3.8 dB, so the loop tracks at gear 5. With the detector
   measured at each N, the model bench's runs of commit cd6c77a peaked by at most +2.04 dB at tt
   (N = 18), +2.57 dB at ss_hot (N = 20) and +1.20 dB at ff_cold (N = 20).

   The closed-loop bandwidth lies 0.5 to 1.5 MHz above the proportional path's alone. At ff_cold,
   where the ring is fast and the loop runs on bands 6 to 15, the reset weights 5 and 6 of bands 8
   to 15 put it at 10.45 MHz (N = 14) and 10.15 MHz (N = 16), above the specification's 10 MHz.
   Weights 4 and 5 there gave 6.8 to 8.4 MHz in a trial run of the model bench.

Latency
   The model bench drives the logic's early input with runs of 3 to 12 equal decisions for 1,100
   cycles at each N, 4 µs after lock, and fits the delay from a decision to the accumulator's
   mean over each cycle (``harness.latency_of``). At the tracking gear a decision moves the
   accumulator by 1/1024 of a unit, far below the sigma-delta's noise on the fine code, so the
   fit is made on the accumulator, the first 100 cycles are left out while a raised gear steps
   back, and the two clk_sd edges from the accumulator to the fine code are added. The model
   takes that latency at each N, corrected once by the same fit on a model run with the same
   decisions, and ``latency_error_cycles`` is what is left, worst over N. On the typical
   parameters the logic gave 2.01, 1.78, 1.51, 1.51 and 1.40 cycles at N = 12 to 20, and the
   model followed within 0.015 cycles.

Largest tone
   ``largest_tone(errors, T, f0)`` takes the phase error of the noiseless run after 2,000 cycles,
   removes its mean and slope, and finds the largest line of a flat-top spectrum at any offset up
   to half the reference. A tone of ``A`` seconds peak is a phase modulation of ``2π f0 A``, with
   sidebands at ``20 log10(π f0 A)`` dBc, -38.1 dBc for 1 ps at 4 GHz. The lowest 8 bins are left
   out, because they hold the window's spread of the slope's remainder.

Runs of equal decisions
   The lock detector calls a loss of lock after 64 reference cycles without a change of decision.
   ``longest_equal_run`` gives the longest run in the settled noise run at each N, and the model
   bench prints the worst as ``equal_run_max``, together with the share of cycles spent above the
   tracking gear after a raise. In the runs of commit cd6c77a the longest runs were 73 cycles at tt,
   57 at ss_hot and 55 at ff_cold, all at N = 12, where the loop spent 16%, 7% and 5% of its cycles
   at gear 1/256. The lock detector therefore waits 256 cycles, not 64.

Jitter
   ``jitter_ps(run)`` integrates the spectrum of the phase error of a noisy run from 10 kHz to
   100 MHz (Welch, Hann window, half overlap). The reference is ideal in the model, so its noise
   is not in this figure. A run without noise is refused, because what it shows is the limit
   cycle and not random jitter. ``jitter_breakdown`` reruns the case with every source on, with
   each alone and without noise, and keeps each spectrum for a plot. The model bench hands it its
   own noise run at N = 16 in place of the first. The limit cycle is in every one of these runs,
   so the parts do not add up in power.

Reference spur
   The model samples the phase once a reference cycle, so the tone at the reference itself is
   built from what happens inside each cycle. The kick and the net pulse both move the ring near
   the reference edge, and the sigma-delta's code pattern moves it at clk_sd edges. For each we
   take the Fourier coefficient at the reference of the fractional frequency within the cycle,
   average it over the settled cycles, and the spur is ``20 log10(N |C|)``. The kick alone gives
   ``20 log10(f0 kick)``, -57.1 dBc for 0.35 ps at 4 GHz. A code pattern of one unit in four clk_sd
   periods at N = 16 with a 0.41% fine step gives -36.6 dBc, and the tests check both.

Agreement with the transistors
   ``model_error_pct(model, transistor, start_error)`` is the larger of two shares: the largest
   difference of the two phase errors over the 40 cycles after the start, as a share of the start
   error, and the relative difference of the two decay rates, each fitted as ``-ln`` of the ratio
   per cycle over the first 10 cycles that stay above 5% of the start. The second term is there
   because a gain error hides in the first. 0.90\ :sup:`k` against 0.94\ :sup:`k` differ by at most
   19% of the start but decay 70% faster, so they fail a 20% limit.

   At ss_hot the held shifts alone gave 38.5%. Running the detector's cycles at the loop's weight 4
   (the PROP table gives band 1 weight 3) and the pulse tables brought it to 28.1%, and the ring's
   settling to 12.6%. At tt the figure was 7.1%. At ff_cold it was 13.9%, against 11.1% with the
   held shifts, because the settling measured there (+16 to +96 ppm) scatters with the pulses before
   each gap and the loop's ring does not follow it. Those runs came before the header's bias was
   filtered. With the filter and the trimmed DN stretch a CI run gave 7.8% (tt), 19.6% (ss_hot)
   and 10.7% (ff_cold), and with the merged fine bank the CI run gives 6.4%, 19.7% and 10.1%. The
   ring's settling in the loop bench is about -325 ppm at 43 ns at ss_hot and stays within 22 ppm
   at tt.

Run time
--------

100,000 reference cycles (400 µs of loop time) with every noise source on took 0.92 CPU seconds
on one core of the development machine, measured once with ``time.process_time()`` around::

    simulate(Parameters.typical(), 16, 100_000, start_error_s=0.0, noise=True, seed=1)

while the machine's other cores were busy. The whole test file runs in about 5 seconds.

An example at typical
---------------------

These come from ``Parameters.typical()`` at N = 16, tracking at gear 1/1024, and show what the
model does. The noise levels are the defaults and not the ring's, so the jitter below is not a
figure of the design.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Step of +100 ps, error after 1, 2 and 3 cycles
     - 86.5, 73.2, 63.4 ps
   * - Limit cycle without noise, settled
     - 1.8 ps peak to peak, fine code swinging 0.25 unit
   * - Largest tone without noise
     - -42.8 dBc at 19.6 MHz
   * - Bandwidth, proportional path alone
     - 5.1 MHz
   * - Closed-loop bandwidth and peaking of the noise run
     - 7.0 MHz, +2.0 dB at 2.7 MHz (12.8 MHz and +12.3 dB at 9.5 MHz when tracking at 1/64)
   * - Reference spur (kick, net pulses, sigma-delta)
     - -57.2 dBc (-57.1, -90.3, -95.5 dBc)
   * - Phase error from 10 kHz to 100 MHz with every source on, with the white part alone, and
       without noise (the limit cycle, deterministic)
     - 0.86, 0.80, 0.50 ps rms (1.68 ps with every source on when tracking at 1/64)
