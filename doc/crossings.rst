Crossings
=========

The three corners pair slow transistors with heat and fast ones with cold. FinFETs at 0.7 V can be
slower cold than hot, and the banks' capacitance spread does not follow the transistors, so we also
ran the shortest bench of each block once at the four crossings below. Every case was run once
outside CI, from the schematic, on commit da4a341, with ``signoff sim`` at one bench and one
crossing a run, and the two cases that stopped there again after their repair (below). The header of every run was checked for its
temperature, supply and cap_scale.

The crossings are:

1. ss at -40 °C and 0.665 V, banks +15% (cap_scale 1.15).
2. ff at 125 °C and 0.665 V, banks -15% (cap_scale 0.85).
3. ss at 125 °C and 0.665 V, banks -15%.
4. ff at -40 °C and 0.735 V, banks +15%.

Every command below was given as ``signoff sim signoff/moltick.toml`` followed by the text in the
last column and ``-j 1 --out build/crossings/BENCH_caseN``.

.. list-table::
   :header-rows: 1

   * - Block (bench)
     - Crossing
     - Figures
     - Verdict
     - Command
   * - Ring, banks, buffer and div2 load (osc)
     - 1
     - 1.23 to 6.67 GHz, overlap 46.1%, rail margin 33.9%
     - met
     - ``osc --corner ss_hot --at temp=-40``
   * - Ring, banks, buffer and div2 load (osc)
     - 2
     - 2.31 to 7.48 GHz, overlap 47.9%, rail margin 28.2%
     - met
     - ``osc --corner ff_cold --at temp=125 --at vdd=0.665``
   * - Ring, banks, buffer and div2 load (osc)
     - 3
     - 1.49 to 5.97 GHz, overlap 46.8%, rail margin 41.5%
     - met
     - ``osc --corner ss_hot --at cap_scale=0.85``
   * - Ring, banks, buffer and div2 load (osc)
     - 4
     - 2.29 to 9.30 GHz, overlap 48.4%, rail margin 42.2%
     - met once the placement points had runs of their own (stopped before, see below)
     - ``osc --corner ff_cold --at cap_scale=1.15``
   * - Buffer, div2 stages and counter (div)
     - 1
     - 0 miscounts over 1.17 to 10.1 GHz, 2 clk_sd periods while held
     - met
     - ``div --corner ss_hot --at temp=-40``
   * - Buffer, div2 stages and counter (div)
     - 2
     - 0 miscounts over 2.20 to 13.3 GHz, 4 clk_sd periods while held
     - met
     - ``div --corner ff_cold --at temp=125 --at vdd=0.665``
   * - Buffer, div2 stages and counter (div)
     - 3
     - 0 miscounts over 1.42 to 9.30 GHz, 2 clk_sd periods while held
     - met
     - ``div --corner ss_hot --at cap_scale=0.85``
   * - Buffer, div2 stages and counter (div)
     - 4
     - 0 miscounts over 2.18 to 16.9 GHz, 5 clk_sd periods while held
     - met
     - ``div --corner ff_cold --at cap_scale=1.15``
   * - Detector and proportional path (pfd_prop)
     - 1
     - spur -58.2 dBc, dead zone 0 ps, zero -3.40 ps, gain 0.83 to 1.08
     - zero misses the project's ±3 ps by 0.40 ps (listed in ``signoff/pending``); ran once the
       detector deck had its shunts (stopped before, see below)
     - ``pfd_prop --corner ss_hot --at temp=-40``
   * - Detector and proportional path (pfd_prop)
     - 2
     - spur -64.3 dBc, dead zone 0 ps, zero +0.93 ps, gain 0.97 to 1.34
     - gain_max misses 1.2 by 0.14, within the open item (1.39 at tt, 1.97 at ff_cold)
     - ``pfd_prop --corner ff_cold --at temp=125 --at vdd=0.665``
   * - Detector and proportional path (pfd_prop)
     - 3
     - spur -57.8 dBc, dead zone 0 ps, zero +2.61 ps, gain 0.94 to 1.24
     - gain_max misses 1.2 by 0.04, within the open item, although ss_hot itself meets it (1.20)
     - ``pfd_prop --corner ss_hot --at cap_scale=0.85``
   * - Detector and proportional path (pfd_prop)
     - 4
     - spur -62.0 dBc, dead zone 0 ps, zero +1.10 ps, gain 0.90 to 2.01
     - gain_max misses 1.2 by 0.81, beyond the open item's 1.97 at ff_cold
     - ``pfd_prop --corner ff_cold --at cap_scale=1.15``

The ring did not come out slower cold here. On ss at -40 °C its range is 1.23 to 6.67 GHz, against
1.16 to 5.95 GHz at ss_hot in the datasheet. The tightest osc margin is the rail margin of crossing
2 (28.2% at 3.0 GHz against 25%).

At a corner the pfd_prop bench also runs with every wire load doubled. The spur then stays within
the specification's -35 dBc at crossings 2, 3 and 4 (-57.2, -53.4 and -52.5 dBc). The zero of the
proportional path moves to +2.41, +4.79 and +2.34 ps, so crossing 3 lies outside ±3 ps with doubled
wires, although no row judges the zero there. At crossing 1 the spur is -51.9 dBc and the zero
+5.17 ps with doubled wires.

The largest gain is the slope in lock on DN at crossings 2, 3 and 4 (1.34, 1.24 and 2.01), while
the landing-phase sweeps stay within 0.90 to 1.12. This is the same ripple of the ring's advance per ps
of pulse that keeps the gain_max row open at tt and ff_cold.

Start-up and standby
--------------------

The startup and standby benches, added after the runs above, were run once outside CI at crossing 1
only, on the netlists with the T-switch and the two-phase fast start, with the commands ``startup
--corner ss_hot --at temp=-40`` and ``standby --corner ss_hot --at temp=-40``. The fast start took
1,423 ns, inside the logic's 2 us wait, and left the filter -1.39 mV from its running value, which
moves the ring +0.56%, with a filter time constant of 7.09 us. The standby power was 5.8 uW, and the
ring came back within -0.082% of its held period, inside the project's 0.1% row, with a restart of
8.1 ns. Run again there on the cheaper startup and standby benches of commit 4d6cfaa, the fast start
took 1,423 ns and left the filter -1.39 mV off, moving the ring +0.60% (its sensitivity now measured
on shorter runs), and the wake came back within -0.068% (the hold now lands within 2 uV of the
running value), with 5.8 uW and a restart of 8.07 ns. The ring's white phase noise there is -85.4 dBc/Hz at 1 MHz (``moltick/ring_noise.py`` run
outside signoff), 6 dB above tt, because the filter plate gives only 10 pF; no model run was made at
this crossing, so its jitter is not known.

Stopped cases
-------------

Both cases below were mended and run again once, with the benches of commit 22fd497 and the
same commands. pfd_prop's detector decks now shunt every node by 1 TOhm,
and the oscillator bench measures each placement point in a run of its own, whose start seeds the
bank plates for its codes. A longer settle after each change of band was tried first and stopped a
sweep run of crossing 4 on 'timestep too small'. Neither case is a row of CI, because the two
benches at these crossings would add about 8 core-minutes to every run; they stand in
``signoff/pending``.

pfd_prop, crossing 1
   The detector deck (``ladder.sp``, the PFD alone with its load) failed its operating point.
   Gmin and source stepping both failed, and ngspice gave "doAnalyses: TRAN: Timestep too small;
   initial timepoint: trouble with node "en"" with every node at nan. The bench's decks of the top
   level carry a 1 TOhm shunt on every node, but its detector decks do not. Most likely the leakage
   at ss and -40 °C is too small to hold the PFD's internal stack nodes. A copy of the same deck
   with ``.option rshunt=1e12`` found its operating point and ran through, which points at the
   missing shunt.

osc, crossing 4
   The placement run for 5.0 GHz measured band 4 at code 65 as 5.018 GHz, above the 5.010 GHz
   that the sweep measured at code 64, so the period did not rise with the code and the bench
   stopped. In the placement run band 4 follows band 11, and that switch turns band units off.
   The ring's period was still rising through the measured cycles (198.8, 199.4 and 199.7 ps),
   while one fine unit is worth about 0.3 ps there. The tuning record up to the stop spans 2.29 to
   9.30 GHz, and the div bench found 2.29 to 9.33 GHz at the same crossing.
