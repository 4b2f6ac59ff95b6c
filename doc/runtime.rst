Run time of the whole deck
==========================

Before the loop bench was built on the whole transistor deck, 2 ns of that deck were timed at each
corner. The deck is the one the loop bench runs: every analog block as transistors, the integral path
through d_cosim, the fine and band lines through 15 ps bridges and 1 kOhm, from preset codes (band 8,
fine code 64) with the reference starting at 0.5 ns. The transient uses trap integration with a
2.5 ps maximum step (100 points a cycle at 4 GHz) from a start with ``uic``.

The figures come from::

    make timing CORNER=tt        # likewise ss_hot and ff_cold

which runs ``MOLTICK_TIMING_NS=2 signoff sim signoff/moltick.toml loop --corner CORNER``. They were
taken on the 8-core development machine while other simulations were running, one ngspice thread
each.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Time points in 2 ns
     - Newton iterations
     - CPU seconds for 2 ns
     - Estimate for 80 reference cycles (325 ns)
   * - tt
     - 467
     - 848
     - 2,736
     - 13.3
     - 36 min
   * - ss_hot
     - 467
     - 836
     - 2,601
     - 15.9
     - 43 min
   * - ff_cold
     - 467
     - 889
     - 2,976
     - 18.2
     - 49 min

The estimate scales the 2 ns figure by 162. The step is set by the 2.5 ps limit rather than by the
truncation error, so the count of time points grows in proportion to the simulated time. About 90%
of the CPU time goes into loading the BSIM-CMG devices (about 5 ms for one Newton iteration over
467 transistors).

Every corner needs more than 30 minutes for 80 reference cycles. The bench still runs the whole
transistor loop at each corner, and its time limit (``minutes`` in ``signoff/moltick.toml``) is set
to fit. The corners run side by side under ``signoff run``, so the bench adds about 50 minutes to CI
on a machine with at least three free cores.

Measured whole runs
-------------------

The loop bench's own runs under ``bash .ci/run`` on a clean clone (the three corners side by side on
the 8-core machine) took the following CPU time. The closed-loop run is the ngspice run of 80
reference cycles, and the bench adds the open-loop code search and the pre-run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Closed-loop run, CPU seconds
     - Whole bench, CPU seconds
   * - tt
     - 2,462
     - 2,930
   * - ss_hot
     - 2,278
     - 2,736
   * - ff_cold
     - 2,537
     - 2,898

The whole of ``bash .ci/run`` took 52 minutes of wall time (145 minutes of user CPU), of which the
unit and logic tests take about 2 minutes and the loop bench the rest. So 80 reference cycles take
38 to 42 minutes of one core at each corner, over the 30 minutes that the plan allowed. On a
2-core machine the three corners would share two cores and take about 1.5 times as long.

Step size
---------

The 2.5 ps step was chosen from open-loop runs of the whole deck at band 8, fine code 64, tt. Against
a 1 ps step, the ring frequency moved by 7 ppm at 2 ps, 18 ppm at 3 ps and 54 ppm at 5 ps, and the
CPU time fell by 1.8, 2.5 and 3.4 times. The open-loop code search and the closed loop use the same
step, so a frequency bias of the step is common to both.
