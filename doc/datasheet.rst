moltick datasheet
=================

moltick multiplies a 250 MHz reference to 3.0 to 5.0 GHz (N = 12 to 20 in steps of 2) with a
ring-oscillator DCO that carries its own loop filter. This first datasheet covers the first closed
loop at the design point, 4.0 GHz at N = 16. Every figure says which run made it and whether it
comes from the schematic (ngspice on the transistor netlists, with junction areas and estimated
wire loads), the model or an estimate. Nothing is drawn yet, so no figure is extracted, and the
phase-domain model is not built, so no figure comes from it.

Closed loop
-----------

The loop bench (``python3 -m moltick.loop``, run by ``signoff run signoff/moltick.toml``) finds the
codes for 4.0 GHz open-loop at its corner and then runs the whole transistor loop for 80 reference
cycles from those codes, with the reference 100 ps ahead and the integral path at gear 1/64. The
figures below are from its runs under ``bash .ci/run`` on a clean clone. The lock transient at tt is
in ``lock_transient.png``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
     - Source
   * - Band and fine code for 4.0 GHz
     - 4, 50.43
     - 1, 57.06
     - 9, 86.36
     -
     - schematic, loop bench
   * - Locked
     - yes
     - yes
     - yes
     - locked
     - schematic, loop bench
   * - Static phase error (mean of the last 20 cycles)
     - +1.0 ps
     - +0.05 ps
     - +2.0 ps
     - ±20 ps
     - schematic, loop bench
   * - Phase slope over the last 40 cycles
     - -8.6 ppm
     - -8.9 ppm
     - +10.9 ppm
     - 100 ppm
     - schematic, loop bench
   * - Analog power at 4.0 GHz
     - 1.57 mW
     - 1.01 mW
     - 2.54 mW
     - 12 mW with the logic, tt
     - schematic, loop bench

The logic's power, the bandwidth, jitter, spur, relock and cold start are not available yet (see
``signoff/pending``).

Oscillator
----------

Frequency of the DCO at tt against band and fine code, with the proportional bank at rest and weight
4. These come from sweeps of the osc design bench (``benches/osc.sp``) and are schematic figures.

.. list-table::
   :header-rows: 1

   * - Band
     - Fine 0 (GHz)
     - Fine 64 (GHz)
     - Fine 128 (GHz)
   * - 0
     - 7.69
     - 6.48
     - 5.56
   * - 2
     - 5.72
     - 4.96
     - 4.38
   * - 4
     - 4.46
     - 3.98
     - 3.58
   * - 6
     - 3.64
     - 3.30
     - 3.03
   * - 8
     - 3.06
     - 2.82
     - 2.62
   * - 12
     - 2.32
     - 2.18
     - 2.06
   * - 15
     - 1.96
     - 1.86
     - 1.77

Near 4 GHz at tt the band step is 9.2 to 11.2% and the fine LSB is 0.17%. Adjacent bands overlap
by at least 111% of a step at tt. At ss_hot, band 0 with fine 0 runs at 5.90 GHz, and at ff_cold,
band 15 with fine 128 runs at 2.79 GHz. The full tables at ss_hot and ff_cold, the crossings and the
overlap and rail-margin figures at every corner are not run yet.

Blocks
------

Figures from the blocks' design benches in ``benches/``, on the schematic.

.. list-table::
   :header-rows: 1

   * - Block, bench
     - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Proportional units, ``prop.sp``
     - Shift while up is held, weight 4
     - +13.6%
     - +17.9% (38-fin units)
     - +13.1%
   * - Proportional units, ``prop.sp``
     - Shift while dn is held, weight 4
     - -10.5%
     - -12.8% (38-fin units)
     - -10.5%
   * - Proportional units, ``prop.sp``
     - Gain over the ring cycle, least and most against the mean
     - 0.91, 1.06
     - 0.91, 1.09
     - 0.95, 1.05
   * - PFD, ``pfd.sp``
     - Reset pulse (both up and dn high)
     - 36 ps
     - 49 ps
     - 27 ps
   * - PFD, ``pfd.sp``
     - early settled, worst over the skew sweep
     - 85 ps
     - 120 ps
     - 62 ps
   * - Dividers, ``div.sp``
     - fout to fb at N = 16
     - 55 ps
     - 73 ps
     - 43 ps
   * - Dividers, ``div.sp``
     - Power of both div2 and the counter at 4 GHz
     - 10.6 uW
     - 9.6 uW
     - 12.5 uW
   * - Current reference, ``iref_outbuf.sp``
     - Reference current
     - 10.0 uA
     - 9.5 uA
     - 13.5 uA
   * - Output buffer, ``iref_outbuf.sp``
     - Delay into 20 fF, rising and falling
     - 34 ps
     - 47 to 51 ps
     - 24 ps

The PFD's reset pulse misses the 30 to 40 ps budget at ss_hot and ff_cold, and the proportional
path's zero sits 7 ps of net DN off at ss_hot. Both are open, see ``doc/failures.rst``.

Area
----

Area is not reported yet. It needs the layout of the analog blocks and the flow of the logic, neither
of which is built.
