Wire loads
==========

Nothing analog is drawn on ASAP7, so we take the layout's effect on the detector and proportional
path by doubling every wire load: each local net carries 0.30 fF instead of 0.15 fF
(``wire_scale = 2``). CI runs the pfd_prop and mismatch benches at both loads at every corner. Each
cell gives the figure at 1x and then at 2x wire loads, from the schematic, in the clean-clone CI run
of commit 748761c. With doubled wires pfd_prop measures the spur, kick, zero offset, reset pulse and
dead zone from six zero points at N = 16, and the mismatch bench measures the offsets but not the
spur, whose doubled-wire row is pfd_prop's. The gain over the ring cycle, the held shifts and
early's settling are measured at 1x only; their 2x cells come from the clean-clone run of commit
631f4e1, which still measured them, and are marked so.

.. list-table::
   :header-rows: 1

   * - Margin (bench)
     - tt, 1x / 2x
     - ss_hot, 1x / 2x
     - ff_cold, 1x / 2x
     - Limit
   * - Reference spur at the arbiter's balance point (pfd_prop)
     - -60.5 / -59.0 dBc
     - -57.9 / -53.9 dBc
     - -65.3 / -51.9 dBc
     - -35 dBc
   * - 3 sigma of the balance point over 30 seeds (mismatch)
     - 2.22 / 2.49 ps
     - 3.15 / 3.70 ps
     - 1.86 / 1.88 ps
     - 20 ps
   * - Arbiter's zero in the loop, the static offset (pfd_prop)
     - +0.34 / +0.21 ps
     - +0.54 / -0.68 ps
     - +2.61 / +1.55 ps
     -
   * - Zero of the proportional path from the arbiter's (pfd_prop)
     - -1.63 / +1.95 ps
     - +2.46 / +4.40 ps
     - -0.31 / +2.97 ps
     - ±3 ps (own row, 1x)
   * - Kick at the arbiter's zero (pfd_prop)
     - +0.24 / -0.28 ps
     - -0.32 / -0.50 ps
     - +0.14 / -0.64 ps
     -
   * - Dead zone (pfd_prop)
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 2 ps (own row)
   * - Reset pulse (pfd_prop)
     - 33.0 / 37.4 ps
     - 44.1 / 50.6 ps
     - 26.0 / 29.2 ps
     -
   * - Gain over the ring cycle, least and most against the mean (pfd_prop; 2x from 631f4e1)
     - 0.97, 1.39 / 0.92, 1.39
     - 0.96, 1.24 / 0.98, 1.30
     - 0.90, 2.04 / 0.92, 1.64
     - 0.8 to 1.2 (own rows)
   * - UP and DN shift while held, weight 4 (pfd_prop; 2x from 631f4e1)
     - +13.3%, -10.4% / +13.3%, -10.3%
     - +15.8%, -11.7% / +15.7%, -11.6%
     - +12.2%, -9.7% / +12.2%, -9.7%
     -
   * - early settled after a 0.2 fs separation (pfd_prop; 2x from 631f4e1)
     - 106 / 129 ps
     - 152 / 184 ps
     - 77 / 92 ps
     -

Doubling the wires slows every edge of the detector by a few ps. The reset pulse grows by 3 to
7 ps (12 to 15%) and, in the run of 631f4e1, early settled 15 to 32 ps (about 20%) later. The held
shifts did not move in that run, because they come from the units' gate capacitance, which the
wires do not touch. The dead zone stays at zero.

The zero of the proportional path moves by +3.6 ps at tt, +1.9 ps at ss_hot and +3.3 ps at
ff_cold. The DN stretch that balances the units is two small inverters, whose own wire loads
double too, which would release DN later; no run has separated that from the other nets. At
ss_hot the zero then sits 4.4 ps from the arbiter's, outside the project's own ±3 ps, which no row
judges at doubled wires. The trim would be set again on the extracted layout. The kick at the zero
follows the shift, so the spur rises by 1.5 dB at tt, 4.0 dB at ss_hot and 13.4 dB at ff_cold, to
-51.9 dBc at worst, still 17 dB inside the specification's -35 dBc.

In the run of 631f4e1 the largest gain over the ring cycle rose at ss_hot from 1.20 to 1.30 and
fell at ff_cold from 2.04 to 1.64. Both ss_hot figures of that run were read with the held weight
switched inside the last cycle's fit; set after the fit, the gain at 1x reads 1.24 in the run of
748761c, and a bench run at ss_hot with doubled wires and the sweep kept read 1.42. The row misses
the project's 1.2 at every corner already at 1x. The zero at ss_hot, broken by the doubled loads,
and the gain are listed in ``signoff/pending``; no row of the specification is broken.

Mismatch spreads the balance point by 3 sigma of 1.9 to 3.2 ps at 1x and 1.9 to 3.7 ps at 2x,
about a sixth of the 20 ps limit. With the loop's own static phase error the total comes to
3.62 ps at worst, against the specification's 20 ps.
