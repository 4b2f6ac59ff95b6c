Run time
========

CI runs every bench at every corner, so its CPU time is the sum of what the benches and tests take.
A later machine may have only two cores, and CI stops after 120 minutes, so the whole of CI must stay
within 110 core-minutes. The figures here are CPU seconds of one core, measured on the 8-core
development machine while other simulations ran beside them; CPU times on these shared machines
vary by up to 1.5 times from run to run.

The closed loop
---------------

The loop bench runs the whole transistor deck (467 transistors, the integral path through d_cosim)
for 80 reference cycles. At the first loop's 2.5 ps step this took 38 to 42 minutes of one core a
corner. The step is the largest lever, and its frequency bias is common to the code search and the
loop, because both use the same step.

The 5 ps step was checked against 2.5 ps on the closed loop at tt, both runs started together on one
machine, on the netlist of commit e0b93c9 (before the repairs to the proportional units and the ring)
and with the earlier code search:

.. list-table::
   :header-rows: 1

   * - Step
     - Preset code
     - Phase error
     - Slope
     - Worst of the last 20
     - Closed loop
     - Whole bench
   * - 2.5 ps
     - 50.435
     - +1.31 ps
     - -6.9 ppm
     - 3.36 ps
     - 1,933 s elapsed
     - 2,040 s CPU
   * - 5 ps
     - 49.927
     - +1.36 ps
     - -7.6 ppm
     - 3.76 ps
     - 1,306 s elapsed
     - 1,289 s CPU

The two steps agree within 0.05 ps of phase error and 0.7 ppm of slope, so the bench runs at 5 ps.
The 2.5 ps run stays as ``make loop-fine CORNER=tt`` (``MOLTICK_STEP_PS=2.5``). Its run with the new
code search on the same netlist locked at +1.62 ps, -5.1 ppm and 3.48 ps worst, in 1,535 s of CPU for
the whole bench (band 4, preset 50.443).

Two more changes cut the CPU. ngspice cuts trtol to 1 for the whole deck when it holds any XSPICE
device, and ``.option xtrtol=7`` takes the closed loop at tt from 80,240 to 67,896 time points and
from 1,081 to 827 s of CPU, with no lock figure moving by more than 0.5 ps. The code search now makes
five runs (29.5 ns simulated) instead of six to eight (40 to 60 ns).

With both, the whole loop bench took 963 s at tt, 965 s at ss_hot and 1,033 s at ff_cold (16 to 17
minutes), of which the closed-loop run took 827, 867 and 924 s. These were runs of the loop bench
alone, before the model comparison was added to it.

2 ns of the whole deck
----------------------

``make timing CORNER=tt`` runs 2 ns of the whole deck from preset codes (band 8, fine code 64) with
the reference starting at 1.5 ns, for a quick CPU figure. At the first loop's 2.5 ps step it took
13.3 s (tt), 15.9 s (ss_hot) and 18.2 s (ff_cold), with 848, 836 and 889 time points. About 90% of
the time goes into loading the BSIM-CMG devices.

The benches and CI
------------------

``bash .ci/run`` on a clean clone of commit 5fec740, with an empty HOME, took 24.3 minutes of wall
time (1,459 s) on the 8-core machine and 7,675 s of CPU (7,635 s user, 40 s system), that is 128
core-minutes, measured by ``/usr/bin/time -v`` around it. signoff ran the benches side by side, up
to about eight at once. The bench figures below are each bench's own ``bench_cpu_s`` from that
run, in CPU seconds of one core.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
   * - loop (code search, closed loop, detector at weight 4, model)
     - 1,179
     - 1,168
     - 1,266
   * - of which the closed-loop run
     - 913
     - 894
     - 984
   * - model
     - 460
     - 419
     - 413
   * - pfd_prop
     - 418
     - 423
     - 454
   * - pfd_prop with doubled wires (zero, kick and shifts only)
     - 228
     - 216
     - 224
   * - osc
     - 131
     - 148
     - 132
   * - div
     - 65
     - 62
     - 66

The logic bench took about a minute with its Verilator build, and the unit and logic tests 97 s of
wall time.

A second run of ``bash .ci/run`` on a clean clone of commit 1d95247 (the same benches, with the
logic tests' planted bugs moved into patches) took 27.2 minutes of wall time and 8,553 s of CPU
(143 core-minutes). Its loop bench took 1,351, 1,305 and 1,405 s at tt, ss_hot and ff_cold, its
model bench 458, 433 and 513 s and pfd_prop 459, 448 and 458 s (283, 270 and 292 s with doubled
wires), so the same work varies by about 10% in CPU from one run to the next on this machine.

A third run of ``bash .ci/run`` on a clean clone of commit fc4518c (the filtered header bias, whose
current reference now has 36 devices instead of 10, the model's pulse tables and the detector run
at the loop's weight, the model bench reusing its operating point's runs) took 24.7 minutes of wall
time and 7,767 s of CPU (7,731 s user, 37 s system), 129 core-minutes:

.. list-table::
   :header-rows: 1

   * - Bench (run of fc4518c)
     - tt
     - ss_hot
     - ff_cold
   * - loop
     - 1,244
     - 1,218
     - 1,303
   * - of which the closed-loop run
     - 965
     - 921
     - 1,033
   * - model
     - 415
     - 373
     - 437
   * - pfd_prop
     - 425
     - 414
     - 431
   * - pfd_prop with doubled wires
     - 255
     - 265
     - 281
   * - osc
     - 114
     - 127
     - 116
   * - div
     - 55
     - 50
     - 54

The unit and logic tests took 100 s of wall time, and the logic bench, the builds and the
installs the remaining 190 s or so of CPU.

A fourth run, on a clean clone of fed082f (the same circuits and benches, with the bias start lines
simplified), gave the same figures, 24.5 minutes of wall time and 7,700 s of CPU (128 core-minutes).

The 128 to 143 core-minutes of these three runs are over the 110 that this stage of the design may
spend, which would leave a 2-core machine room in CI's 120 minutes for the mismatch, doubled-wire
and flow work still to come. On two cores the present CI needs about 65 minutes. The loop bench is 63
core-minutes of the 129, pfd_prop 35 with its doubled-wire twin, the model bench 20, osc 6 and div 3.
The closed loop itself is under 18 minutes of one core at every corner.

Where the time goes
-------------------

Nearly all of CI's CPU is ngspice evaluating the BSIM-CMG devices. In the closed loop at tt of the
run of 1d95247 the matrix load took 1,014 of the run's 1,092 s, at about 4 ms a Newton iteration for the 500 devices of
the whole deck, and 3.7 iterations a time point. The 5 ps step is the largest that keeps 50 points
a ring cycle at 4 GHz, and the step binds at almost every point, so the CPU of a run follows the
simulated time and the number of devices. Each reference cycle of the whole deck costs about 9 s.

Three levers were tried and not taken:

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
     - looser than the kit's currents of a few uA need
   * - 60 reference cycles in the closed loop instead of 80
     - loop bench at ss_hot on commit 019e59c with the cycle count changed
     - locked, +0.88 ps, -7.6 ppm, 2.93 ps worst of the last 20, closed loop 742 s against 1,022 s
     - the plan holds 80 cycles and a slope over the last 40 (moltick plan: design review, R8),
       and at 60 the model's run of the same case locks fewer than 40 cycles before the end
