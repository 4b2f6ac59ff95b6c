Run time
========

CI runs every bench at every corner, so its CPU time is the sum of what the benches and tests take.
A later machine may have only two cores, and CI stops after 120 minutes. The same clean-clone CI of
034bace took 107 core-minutes on one machine and 216 on a second of the same kind, where every bench
ran 1.3 to 2.6 times slower. So every bench's time-out is at least twice its wall time in a
clean-clone run, and CI's CPU is held against that of 034bace measured side by side on one machine:
at most 0.65 of it, so that the flow still fits in 0.7. The figures here are CPU seconds of one core.
CPU times on these shared machines vary by up to 1.5 times from run to run and with the number of
runs beside them, so two settings are only compared in runs made side by side.

CI against 034bace
------------------

The clean clone of 57957a6 and one of 034bace ran ``bash .ci/run`` side by side, at the same time,
each with an empty HOME and held to four cores of the 8-core machine (``taskset``), so that signoff
ran four benches at once in each. The new run took 4,788 s of CPU (4,770 s user, 18 s system) in
21.4 minutes, and 034bace 3,784 s in 17.0 minutes, a ratio of 1.27 against the 0.65 asked. The
budget is not met (``signoff/pending``). The table gives each bench's ``bench_cpu_s`` summed over
its corners and wire scales.

.. list-table::
   :header-rows: 1

   * - Bench
     - 034bace
     - now
     - Ratio
     - Why
   * - loop
     - 1,449
     - 1,721
     - 1.19
     - 112 cycles instead of 80 to reach the tracking gear, at 7.5 ps (5 ps at ff_cold)
   * - model
     - 467
     - 1,168
     - 2.50
     - the detector at N = 12, 16 and 20, the fast start, the wake after a long standby, and the
       latency probe at five N
   * - pfd_prop, both wire scales
     - 871
     - 874
     - 1.00
     - narrower bisections first and one operating point for the detector runs, against weight 4
       on band 9 at ff_cold
   * - mismatch, both wire scales
     - 565
     - 507
     - 0.90
     - narrower bisections first, no ring operating point with doubled wires, and the bias
       filter's offset after the start over the 30 seeds
   * - standby
     - 111
     - 161
     - 1.45
     - the standby held until the filter settles, then the wake through the real sequence
   * - osc
     - 137
     - 141
     - 1.03
     -
   * - div
     - 77
     - 77
     - 1.00
     -
   * - startup
     -
     - (126)
     -
     - new; it had no row in this run, so it ran only in the next, whose figure this is
   * - tests, logic bench, builds and installs
     - about 110
     - about 140
     -
     - 531 tests against 399, 26 logic cases against 17

The loop bench's closed-loop run took 426, 386 and 607 s at tt, ss_hot and ff_cold, under the
12 CPU-minutes a corner asked, so the two-run form was not taken and no full-loop make target is
needed. Its code search and model comparison take the rest. Cutting the record at 80 cycles still
judged every corner locked in a run made while building, at about 0.75 of the closed-loop CPU, but
the last 40 cycles then run mostly above the tracking gear.

A second clean-clone run, of ffa5609 (the same code with the startup bench's row added), used the
whole machine as CI does, with signoff running six benches at once. It took 4,989 s of CPU and
14.9 minutes, and every figure but the startup bench's new ones matched the first run to its last
digit. Each bench's time-out is at least twice its longest wall time there:

.. list-table::
   :header-rows: 1

   * - Bench
     - Longest wall time
     - Corner
     - Time-out
   * - loop
     - 736 s
     - ff_cold
     - 40 min
   * - model
     - 390 s
     - ff_cold
     - 20 min
   * - pfd_prop
     - 186 s
     - ff_cold
     - 20 min
   * - mismatch
     - 158 s
     - ff_cold
     - 15 min
   * - standby
     - 65 s
     - ss_hot
     - 10 min
   * - osc
     - 45 s
     - ss_hot
     - 10 min
   * - startup
     - 44 s
     - ff_cold
     - 4 min
   * - logic
     - 41 s
     - tt
     - 10 min
   * - div
     - 23 s
     - ss_hot
     - 10 min

A third clean-clone run, of 4221678 (after the jitter breakdown left out the detector's zero-level
entry), took 4,524 s of CPU and 13.7 minutes with six benches at once, every row's figure the same
as in the second run and the longest wall time 656 s (loop, ff_cold). A fourth, of 631f4e1 (the
code of this release, whose startup bench measures the ring's bias sensitivity at the corner's
4.0 GHz codes instead of at a guessed band), took 5,038 s and 14.9 minutes, with the longest wall
time 724 s (loop, ff_cold). Of the rows only the model's at ss_hot and ff_cold moved, because their
start error did.

On a machine 2.6 times slower the loop bench at ff_cold would take about 32 minutes and the model
bench about 17, still inside their time-outs.

The loop bench was also run against 034bace's one corner at a time, the two side by side while
building: 498 s against 463 s at tt (closed loop 411 s against 364 s) and 716 s against 531 s at
ff_cold (594 s against 412 s). On 034bace's 80-cycle setup at tt, a 7.5 ps step took the closed
loop from 454 s to 358 s and the bench from 573 s to 460 s, with the phase error at -0.14 ps against
-0.28 ps and the preset code 62.85 against 63.71 (the ring 0.14% slow at the larger step, which the
code search takes up because it runs at the same step).

pfd_prop's arbiter bisections try ±25 fs before ±100 fs, and mismatch's try ±1.5 ps before ±6 ps,
each on the whole span's grid, so they end in the same cell. Early is judged 0.5 ns after the test
edge, the detector runs start from one operating point, the benches that use only the whole fine
code skip the precise search, and mismatch with doubled wires runs no ring operating point. Side by
side with 034bace's benches, three pairs at tt and two at ss_hot, pfd_prop took 0.90 to 0.99 and
mismatch 0.56 to 0.93 of their CPU, with every row's figure the same to its last printed digit.

On two cores the new CI needs about 40 minutes of wall time on this machine, and on a machine 2.6
times slower about 105 minutes before the flow is added, against CI's 120.

Nearly all of it is ngspice evaluating the BSIM-CMG devices. In the closed loop the matrix load
takes over 90% of a run, the 5 ps step binds at almost every time point, and a time point takes
3.7 Newton iterations, so the CPU of a run follows its simulated time and the number of devices.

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
