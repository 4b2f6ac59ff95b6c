Run time
========

CI runs every bench at every corner, so its CPU time is the sum of what the benches and tests take.
A later machine may have only two cores, and CI stops after 120 minutes. The same clean-clone CI of
034bace took 107 core-minutes on one machine and 216 on a second of the same kind, where every bench
ran 1.3 to 2.6 times slower. So every bench's time-out is at least twice its wall time in a
clean-clone run, and CI's CPU is held against that of 034bace measured side by side on one machine:
at most 0.7 of it with the flow. The figures here are CPU seconds of one core.
CPU times on these shared machines vary by up to 1.5 times from run to run and with the number of
runs beside them, so two settings are only compared in runs made side by side.

CI against 034bace
------------------

The clean clone of e846f86, the first with the flow bench and the planted faults, and one of
034bace ran ``bash .ci/run`` side by side, at the same time, each with an empty HOME and held to four
cores of the 8-core machine (``taskset``), so that signoff ran four benches at once in each. Both
passed with ``SIGNOFF OPEN`` and exit 0. The new run took 3,288 s of CPU (3,253 s user, 35 s system)
in 16.9 minutes, and 034bace 3,033 s in 13.4 minutes, a ratio of 1.08 against the 0.7 asked with
the flow in. Without the flow bench, the two faults that CI runs and the area bench, the new run
comes to about 2,600 s, 0.86 of 034bace, where the pair of 748761c and 034bace gave 0.82 (2,929 s
against 3,575 s, another day's load). The budget is not met after three recorded attempts, below,
and stays in ``signoff/pending``. The table gives each bench's ``bench_cpu_s`` summed over its
corners, from the same pair of runs.

.. list-table::
   :header-rows: 1

   * - Bench
     - 034bace
     - e846f86
     - Ratio
   * - loop
     - 1,202
     - 769
     - 0.64
   * - model
     - 362
     - 660
     - 1.82
   * - flow
     -
     - 609
     -
   * - pfd_prop
     - 426
     - 303
     - 0.71
   * - pfd_prop with doubled wires
     - 272
     - 123
     - 0.45
   * - mismatch
     - 309
     - 282
     - 0.91
   * - mismatch with doubled wires
     - 141
     - 75
     - 0.53
   * - osc
     - 100
     - 73
     - 0.73
   * - standby
     - 85
     - 72
     - 0.85
   * - div
     - 59
     - 41
     - 0.69
   * - startup
     -
     - 39
     -
   * - area
     -
     - 0.1
     -
   * - benches
     - 2,955
     - 3,046
     - 1.03
   * - planted faults that CI runs (div at three corners, the logic bench once)
     -
     - about 80
     -
   * - tests, logic bench, builds and installs
     - 78
     - about 160
     -

The loop bench took 426, 140 and 203 s at tt, ss_hot and ff_cold, the whole closed loop at tt and
the two-run form elsewhere. The model bench took 223, 206 and 232 s: its detector at N = 12, 16 and
20 with their settled states, the start and wake runs and the latency probe are new since 034bace,
and the detector's and divider's own noise adds about 8 s a corner (271 s against 265 s at tt, side
by side with the code before it). The flow bench took 609 s on two threads and 395 s of wall time,
about three quarters of it in the detailed router.

The flow
--------

The flow bench runs the stock ORFS flow once, with two threads (``NUM_CORES``). In runs made while
it was built it took 693 to 1,045 CPU-s depending on the machine's load, and 609 s in the CI run
above. The detailed router takes the pin access points that the global route step stored
(``-no_pin_access``): in a pair started together it took 693 CPU-s against 747 without, with the
same routes and every row the same. A router limited to M5 (one more router pass, 1,000 against
894 CPU-s) and a denser core (utilisation 50, density 0.6: 935 against 865 CPU-s) cost more and
were not kept. The router stops after six iterations, where the logic routes clean in four.

Two of the four planted faults run with ``--release`` only, because of their cost.
``prop_weight_swap`` reruns the model bench at three corners, 283, 278 and 332 CPU-s (318, 302 and
310 s inside signoff's fault run), and ``sparse_floorplan`` the flow on a core twelve times too
large, 1,466 to 1,620 CPU-s, 14 to 15.5 minutes and 9.5 GB. CI runs the other two:
``divcount_feedback_stage`` reruns the div bench at three corners (39 CPU-s in the run above) and
``sequencer_no_fail_after_search`` the logic bench once (about 40 CPU-s). The release run of
044b942 (``signoff run -j 6 signoff/moltick.toml --release`` on a clean clone, the whole machine)
took 23.5 minutes and 5,460 s of CPU with all four faults, and that of 9b25031 (four cores,
``-j 4``, beside the last CI run) 24.1 minutes and 4,736 s.

Attempts
--------

The first attempt, 57957a6 side by side with 034bace in the same way, took 4,788 s against
3,784 s, a ratio of 1.27. It had narrower bisections first in pfd_prop and mismatch, one operating
point for the detector runs, and the loop at a 7.5 ps step (5 ps at ff_cold), but also the model
bench's detector at three N, its start and wake runs and its latency probe, and a loop of 112
cycles instead of 80.

The second attempt made every bench cheaper, each change side by side with the bench before it:

- the loop bench takes the two-run form at ss_hot and ff_cold, 0.36 and 0.38 of the whole loop's
  CPU there;
- the operating point measures two bands at mid-code and two codes 8 apart around a predicted code
  (0.46 to 0.71 of its CPU), the oscillator's runs leave out the second div2 stage, the osc bench
  runs one band a deck (0.63 to 0.66), the div bench's chirp takes 16 points a cycle (0.65 to 0.68)
  and the model's tuning and drift 0.64;
- mismatch ends its bisections in 0.09 ps cells and its kick records 3.2 periods after the event
  (0.85 to 0.89, with doubled wires 0.82 to 0.91);
- the standby bench finds the filter's landing with two short probes before one hold run, at 7.5 ps
  (6 ps at ff_cold), with a coarser decay grid and a shorter wake record (0.63 to 0.72), and the
  startup bench runs the fast start in pieces, coarse between the phases' ends (0.50 to 0.53);
- pfd_prop drops its N = 20 sweep, which landed where N = 16's does, and with doubled wires its
  arbiter runs, and holds its pulses right after the last cycle (0.76 to 0.82, with doubled wires
  0.84 to 0.86); the model's detector run drops its 50 ps pulse (0.89 to 0.93 a call);
- the model bench builds the harness's Verilator model once for its latency probes, cold starts and
  relocks, runs its loop on plain floats, and runs the ring's kicks at 5 ps and ``.noise`` at 12 bias
  points (its own part 0.63 to 0.69).

The third attempt, on the largest items left, made pfd_prop with doubled wires place six zero
points at N = 16 from a fixed kick estimate, with no sweep and no holds (0.58 at ss_hot), and the
model's loop run its sigma-delta inline (about 1 s a corner). Five further levers were tried and not
kept (``doc/failures.rst``): the ten transistor cycles placing their own reference at a pause of their
run (5 to 12 s a corner, but the step and the model error moved), the settling run at larger steps
(the transistor PFD stops it), several bands in one tuning deck (a deck costs its simulated time
alone), the latency probe inside the relock cases (the relock or the latency moved) and classic gmin
stepping for the ring's noise operating points (lost at ss_hot). The three operating points of the
model's detector in one deck were not built, because the merged fine bank cannot change its code
within a run.

What is left is simulated time that the rows need. The whole deck costs about 1 CPU-s a simulated ns
at the 5 ps step that the ps-level figures need, nearly all of it in the BSIM-CMG evaluations, so
solver options change little (``reltol`` of 2e-3 or 3e-3 and ``trtol=14`` saved under 10% on a
detector run). The whole loop at tt (467 s), the detector at three N in the model bench (about
420 s), 30 mismatch seeds at both wire loads (414 s) and the rows at doubled wires are fixed by the
specification, the plan and the review, and reaching 0.65 (2,324 s) would need 600 s more from them.

Time-outs and two cores
-----------------------

Each bench's time-out is at least twice its longest wall time in the run of e846f86, where four
benches ran at once on four cores. The wall times are from each bench's run folder.

.. list-table::
   :header-rows: 1

   * - Bench
     - Longest wall time
     - Corner
     - Time-out
   * - loop
     - 427 s
     - tt
     - 40 min
   * - flow
     - 395 s
     - (none)
     - 31 min
   * - model
     - 253 s
     - ff_cold
     - 20 min
   * - pfd_prop
     - 103 s
     - ff_cold
     - 20 min
   * - mismatch
     - 104 s
     - ff_cold
     - 15 min
   * - standby
     - 42 s
     - ff_cold
     - 10 min
   * - logic
     - 34 s
     - (none)
     - 10 min
   * - osc
     - 27 s
     - ss_hot
     - 10 min
   * - startup
     - 21 s
     - tt
     - 4 min
   * - div
     - 14 s
     - tt
     - 10 min
   * - area
     - 1 s
     - (none)
     - 1 min

The flow's time-out of 31 minutes is twice the 15.4 minutes that the planted fault
``sparse_floorplan`` took on its large core with other flows beside it, and the flow bench's own
limit on ORFS is 30 minutes, so that the fault is caught and not timed out.

The last clean-clone run, of 9b25031 (the accumulator's prefix rebuilt for setup margin, the same
function), ran ``bash .ci/run`` held to four cores while the release run took the other four. Its
746 tests passed, it ended ``SIGNOFF OPEN`` with exit 0 after 15.8 minutes and 3,074 s of CPU, and
every row's figure but the flow's matched the run of e846f86. The flow took 555 CPU-s and 378 s of wall
time, and the longest wall time was 389 s (loop, tt), each under half its time-out.

A last run, of 8ea0504 (the flow's timing script takes the derate from the SDC alone), used the
whole machine as CI does: 746 tests passed, ``SIGNOFF OPEN`` with exit 0 after 11.1 minutes and
2,966 s of CPU, with every row's figure as in the run of 9b25031 and the longest wall time 382 s
(loop, tt).

The clean-clone run of f434d1f (documents changed since 8ea0504, no code) used the whole of a second
8-core machine with an empty HOME. Its 746 tests passed and it ended ``SIGNOFF OPEN`` with exit 0
after 23.5 minutes and 6,340 s of CPU, 2.1 times the run of 8ea0504. The benches ran slower there:
the loop at tt took 818 CPU-s, the model at tt 447 and the flow 1,069, against 426, 223 and 609 in
the run of e846f86. ``make tables`` on its figures wrote the committed tables unchanged, so every
row's figure was as in the run of 8ea0504. The longest wall times were 821 s (loop, tt, against 40
minutes) and 642 s (flow, against 31 minutes), each under half its time-out.

On two cores CI needs about 28 minutes of wall time on the machine of 8ea0504 and about 55 on that
of f434d1f, and on a machine 2.6 times slower than the first about 71 minutes, against CI's 120.
There the loop bench at tt would take about 19 minutes, inside its 40-minute time-out, and the flow
about 17.

The two-run form
----------------

The loop bench takes the specification's two-run form at ss_hot and ff_cold, because CI's budget
has no room for the whole closed loop there, although it takes under 12 CPU-minutes a corner.
``make loop-full CORNER=ss_hot`` (``MOLTICK_LOOP_FORM=full``) runs the whole loop at either corner.
Both ran once on a clean clone of 748761c, side by side, after its CI run:

.. list-table::
   :header-rows: 1

   * - make loop-full
     - ss_hot
     - ff_cold
   * - Locked
     - yes
     - yes
   * - Static phase error, peak-to-peak of the last 40 cycles
     - -0.32 ps, 3.45 ps
     - +0.90 ps, 1.27 ps
   * - Phase slope over the last 40 cycles
     - -6.3 ppm
     - -4.2 ppm
   * - Cycles at the tracking gear at the end
     - 37 of 112
     - 47 of 112
   * - Model against transistors (model_error_pct)
     - 11.2%
     - 7.1%
   * - Closed loop, and the whole bench
     - 337 s, 415 s CPU
     - 529 s, 618 s CPU

In the two-run form the same corners took 157 and 226 s in CI: locked, +0.47 and +0.54 ps from the
settling run, and 12.0% and 5.3% model error on the ten transistor cycles. The settling run keeps the
transistor PFD, which stops the run at steps above 10 ps at ss_hot and 5 ps at ff_cold, so it is
45 and 72 s of that (``doc/failures.rst``). The ten cycles take the whole deck for 40 ns after a
placing run of about 10 ns.

The whole deck
--------------

The design holds 506 transistors, 128 of them the fine bank's switches. In a run only the units next
to the code ever switch, so every bench with the fine bank in it merges the units that sit on one
ring node and carry one drive through the whole run into one unit of their summed size
(``moltick/netlist.py``): the capacitor, the plate's wire load, the switch's fins and its junction
areas and perimeters are all multiplied by the number of units. Parallel units with equal drive and
equal starting voltages carry equal currents, so the merged unit is the same circuit. A test of one
BSIM-CMG switch of 20 fins against ten of 2 fins, each pair behind its capacitors and driven by the
same 4 GHz swing, gave plate voltages within 3e-6 and currents within 3e-6 of the peak. The merge
refuses a bank whose units differ from unit 0 in anything but their index and ring node.

A bench with held codes then has six fine units instead of 128. The loop keeps the 17 units within
8 codes of its preset single and merges the rest, 401 transistors in all. Its code moves by less than
one unit in 80 cycles at every corner, and the deck carries a guard, a source that sums how far each
merged unit's lines stand from the unit's first line, which fails the run if it ever reaches half
of vdd.

The merge was compared with the full bank on the closed loop at tt, all runs made side by side on
one machine from commit 6dc9e3c's benches (the merged ones with the merge added). The phase errors
are the mean over the last 20 cycles, and the differences are the rms difference of each run's
per-cycle phase error from that of the full bank at 5 ps.

.. list-table::
   :header-rows: 1

   * - Run at tt
     - Preset code
     - Phase error
     - Slope
     - Worst of the last 20
     - Difference, cycles 0 to 39 and 40 to 79
     - Closed loop
   * - full bank, 2.5 ps
     - 64.22
     - +0.97 ps
     - +0.2 ppm
     - 3.39 ps
     - 1.23 and 0.97 ps
     - 1,537 s elapsed
   * - full bank, 5 ps
     - 63.70
     - +0.93 ps
     - +10.7 ppm
     - 3.22 ps
     - (reference)
     - 982 s CPU
   * - full bank, 7.5 ps
     - 62.84
     - +0.48 ps
     - +9.6 ppm
     - 3.35 ps
     - 1.10 and 0.74 ps
     - 797 s CPU
   * - merged bank, 5 ps
     - 63.71
     - -0.28 ps
     - -7.4 ppm
     - 2.55 ps
     - 0.32 and 1.15 ps
     - 683 s CPU
   * - merged bank, 7.5 ps
     - 62.85
     - -0.14 ps
     - +1.6 ppm
     - 2.79 ps
     - 1.08 and 0.97 ps
     - 544 s CPU

Every run locked. The merged run at 5 ps follows the full one within 0.32 ps rms over the first 40
cycles, closer than a change of step does. Over the last 40 cycles every run, the 2.5 ps one too,
differs from the others by about 1 ps rms, because the integral path's limit cycle (about 6 ps peak
to peak and 30 cycles long) lands differently in each, and the mean over 20 cycles moves with it by
up to 1.2 ps. That is the resolution of the static phase error, against its limit of 20 ps. The
merged run took 255,849 Newton iterations against 254,471 for the full bank, and 2.7 ms an iteration
against 3.9 ms.

The 2.5 ps run's bench was stopped by its 30-minute time-out during its model comparison, after the
closed loop had finished, so its figures above come from its record, read with the bench's own
measure. ``make loop-fine CORNER=tt`` (``MOLTICK_STEP_PS=2.5``) keeps that run, now with the merged
bank.

The block benches gave the same figures with the merged bank. pfd_prop at tt read a zero offset of
-2.625 ps, a spur of -56.68 dBc, a kick of 0.366 ps and gains of 0.978 to 1.391 (-2.63 ps,
-56.7 dBc, 0.37 ps, 0.98 to 1.39 in CI with the full bank), the oscillator bench 1.813 to 7.572 GHz
with 47.52% overlap and 31.62% rail margin (1.81 to 7.57 GHz, 47.5% and 31.6%), and the divider
bench's ring extremes 1.8118 and 7.6094 GHz (1.8118 and 7.6074). The model bench's block figures
(the operating point, the pulse tables and the ring's noise) agreed to their last printed digit,
but its spur moved from -54.1 to -50.1 dBc, because the limit-cycle tones of the model's long run
move with the preset's last bits (fine 65.0669 against 65.0706).

The step
--------

The first loop ran at a 2.5 ps step and took 38 to 42 minutes of one core a corner. The step is the
largest lever, and its frequency bias is common to the code search and the loop, because both use
the same step. On the netlist of commit e0b93c9, before the repairs to the proportional units and
the ring, 5 ps against 2.5 ps at tt moved the phase error from +1.31 to +1.36 ps and the slope from
-6.9 to -7.6 ppm, so the benches run at 5 ps. The comparison above, on the present netlist, gives
+0.93 against +0.97 ps. A 7.5 ps step would save another 20% of the loop, but it moves the ring's
simulated frequency by 0.14% (0.86 of a fine code), against 0.09% from 2.5 to 5 ps, and with the
merged bank CI fits in its budget without it.

Two more changes cut the loop's CPU. ngspice cuts trtol to 1 for the whole deck when it holds any
XSPICE device, and ``.option xtrtol=7`` took the closed loop at tt from 80,240 to 67,896 time points
and from 1,081 to 827 s of CPU, with no lock figure moving by more than 0.5 ps. The code search
makes five runs (29.5 ns simulated) instead of six to eight (40 to 60 ns).

``make timing CORNER=tt`` runs 2 ns of the loop's deck from preset codes (band 8, fine code 64) with
the reference starting at 1.5 ns, for a quick CPU figure, and prints the transistors of the design
and of the merged deck.

The benches and CI
------------------

``bash .ci/run`` on a clean clone of commit 08932ef, with an empty HOME, took 23.6 minutes of wall
time on the 8-core machine and 7,810 s of CPU (7,763 s user, 47 s system), that is 130
core-minutes, measured by ``/usr/bin/time -v`` around it. It ran every bench of the specification
built so far, the mismatch and standby benches included, with signoff running at most six benches
at once. The bench figures are each bench's own ``bench_cpu_s`` from that run.

.. list-table::
   :header-rows: 1

   * - Bench (run of 08932ef)
     - tt
     - ss_hot
     - ff_cold
   * - loop
     - 1,075
     - 1,059
     - 1,166
   * - of which the closed-loop run
     - 851
     - 828
     - 931
   * - model
     - 320
     - 300
     - 331
   * - pfd_prop
     - 337
     - 334
     - 338
   * - pfd_prop with doubled wires (zero, kick, shifts, gain at N = 16)
     - 202
     - 193
     - 200
   * - mismatch (30 seeds: balance point and kick)
     - 277
     - 274
     - 321
   * - mismatch with doubled wires (30 seeds: balance point)
     - 97
     - 98
     - 105
   * - standby
     - 82
     - 60
     - 62
   * - osc
     - 79
     - 98
     - 76
   * - div
     - 40
     - 41
     - 47

A last clean-clone run, of commit ebbffe4 (the same decks, with shared helpers in the scripts), gave
every figure to the last digit again and took 19.8 minutes of wall time and 6,432 s of CPU (107
core-minutes), with nothing else running on the machine: loop 2,666 s over its three corners,
pfd_prop 1,335 with its twin, mismatch 944, model 829, osc 183, standby 159 and div 107.

The loop bench is 55 core-minutes of the 130, pfd_prop 27 with its doubled-wire twin, the
mismatch bench 20, the model bench 16, standby 3.4, osc 4.2 and div 2.1. The unit and logic tests,
the logic bench, the builds and the installs take the rest, about 6 core-minutes. On two cores
the whole of CI needs about 65 minutes.

The CPU of a bench depends on how many run beside it. The clean-clone run of commit 22fd497, the
same benches with up to eight at once (signoff's default), took 23.8 minutes and 8,489 s of CPU
(141 core-minutes), and its loop bench took 1,136, 1,102 and 1,209 s against 1,075, 1,059 and
1,166 s above, its pfd_prop 379, 362 and 408 s. The run of adeb77d, without the mismatch and
standby benches and so with fewer at once, took 923, 907 and 1,000 s for the same loop bench. The
per-bench figures agree to the last digit between those runs, so the work is the same and only
the CPU time per unit of work moved. ``.ci/run`` therefore lets signoff run at most six benches at
once (``signoff run -j``, fewer on a machine with fewer cores).

That run of adeb77d, with every bench of the model, the logic and the corners but not yet the
mismatch and standby benches, took 19.5 minutes of wall time and 5,813 s of CPU (97 core-minutes),
beside 129 core-minutes for the clean-clone run of fc4518c before the fine bank was merged:

.. list-table::
   :header-rows: 1

   * - Bench
     - adeb77d, tt / ss_hot / ff_cold
     - fc4518c, tt / ss_hot / ff_cold
   * - loop
     - 923 / 907 / 1,000
     - 1,244 / 1,218 / 1,303
   * - of which the closed-loop run
     - 746 / 710 / 799
     - 965 / 921 / 1,033
   * - model
     - 307 / 272 / 292
     - 415 / 373 / 437
   * - pfd_prop
     - 311 / 342 / 321
     - 425 / 414 / 431
   * - pfd_prop with doubled wires (zero, kick and shifts only)
     - 180 / 177 / 186
     - 255 / 265 / 281
   * - osc
     - 88 / 96 / 83
     - 114 / 127 / 116
   * - div
     - 49 / 49 / 47
     - 55 / 50 / 54

Runs of 5fec740, 1d95247 and fed082f with the full bank took 128, 143 and 128 core-minutes, and two
clean-clone runs with the merged bank, of ac6d8c5 and 32c2040, took 91 core-minutes (with the
model bench stopped at ss_hot on its ``.noise`` operating point) and 94 core-minutes (with pfd_prop
stopped at ff_cold with doubled wires), both mended since (``doc/failures.rst``).

The mismatch bench spends about 50 s on the operating point, the divider's delay and the kick
part's settling, then about 6 s a seed at 1x (2 s for the balance point's eight detector runs,
3 s for the kick on 264 transistors) and about 2.5 s a seed at 2x. The standby bench spends 26 to
35 s on the operating point, the rest on the held run, the leakage decay and the wake.

Levers tried and not taken
--------------------------

.. list-table::
   :header-rows: 1

   * - Lever
     - Run
     - Result
     - Why not taken
   * - ``reltol=2e-3``
     - the loop's 12 ns pre-run at tt from the run of 1d95247, side by side with the default
     - 3% fewer iterations, 2% less CPU
     - too little for a looser tolerance
   * - ``abstol=1e-10 vntol=1e-5``
     - the same pre-run
     - 6% fewer iterations, 12% less CPU
     - looser than the filter's leakage balance of a few pA needs
   * - 60 reference cycles in the closed loop instead of 80
     - loop bench at ss_hot on commit 019e59c with the cycle count changed
     - locked, +0.88 ps, -7.6 ppm, 2.93 ps worst of the last 20, closed loop 742 s against 1,022 s
     - the plan holds 80 cycles and a slope over the last 40 (moltick plan: design review, R8),
       and at 60 the model's run of the same case locks fewer than 40 cycles before the end
   * - a 7.5 ps step in the loop
     - the loop at tt above
     - 19% less CPU for the closed loop, the ring 0.14% slow
     - taken since at tt and ss_hot; at ff_cold the closed loop stopped on "timestep too small",
       with and without the 1 TOhm shunts, so that corner stays at 5 ps
   * - a 7.5 ps step for pfd_prop's sweeps at N = 12 and 20
     - pfd_prop at tt, side by side
     - single gains moved by up to 0.03, the in-lock gain with doubled wires by 0.03 and the spur by
       0.55 dB
     - moves rows by their own resolution
   * - ``.nodeset`` starts for the mismatch bench's balance runs
     - mismatch at tt, side by side
     - 9 of 30 seeds moved by 0.09 to 0.14 ps (10 seeds by 0.28 to 0.33 ps with doubled wires), and
       with the nominal operating point as every seed's nodeset the worst spur by 0.65 dB
     - moves rows; pfd_prop's detector runs take the nodeset, where it moved the arbiter's zero by
       0.05 fs
