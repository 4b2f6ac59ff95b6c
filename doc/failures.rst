Design failures
===============

Each failure met while building the loop, with its cause and the fix. They are grouped by
block. Tool faults that look like design faults are kept here too, because they cost the most time.
The figures come from the schematic, in the blocks' design benches in ``benches/`` or the loop bench,
at tt unless a corner is named.

Tools
-----

Ring dead at a DC point, supply current zero
   ngspice 45 reads a net named like a ``.param`` (here ``vdd``) as that parameter from the 100th
   node of an instance line on, and makes a new floating node of it without a warning. The DCO's
   supply is its 143rd port, so the ring lost its supply in every deck under a header that sets
   ``.param vdd``. Fixed by naming the supply net ``vdda`` in ``dco.sp`` and ``moltick.sp`` and
   ``supply`` in the loop deck. A port named ``vdd`` on a ``.subckt`` line is not affected.

Transistor deck has no operating point
   Gmin and source stepping both failed on the whole deck (the floating plates of the gate
   capacitors and the ring's forced start). Fixed by starting every run of the loop bench with
   ``uic`` from the ring kick alone, and judging only after the current reference and the header
   have settled (2 ns).

d_cosim vectors reversed
   The Verilator shim gives the first node of a d_cosim vector to the most significant bit. The
   first loop deck listed bit 0 first, which put the reference clock on freeze. Fixed by listing
   both vectors from the top bit down.

vlnggen cannot build a 152-bit port
   It writes one entry for the whole port, which the shim cannot compile. ``rtl/cosim.mk`` runs
   Verilator itself and splits wide ports into 32-bit words.

Logic presets not loaded
   The presets load on clk_sd while in reset, and the first deck held the dividers (and so clk_sd)
   in reset for longer than the logic. Fixed by releasing the dividers at 0.3 ns and the logic at
   2.5 ns.

Verilator lost a counter's increments in the logic testbench
   A module variable incremented around a timed task call read back 0 (Verilator 5.046). The
   testbench build uses ``-fno-life`` and checks its own case count.

Icarus reported a concatenation of nets as unknown
   Each output is tested with its own ``$isunknown``.

ngspice tightened every step of the closed loop
   Any XSPICE device makes ngspice cut trtol to 1 for the whole deck, which gave 80,240 time points
   (7,908 rejected) for 80 cycles at a 5 ps step. The closed-loop and pre-run decks now set
   ``.option xtrtol=7``, as the open-loop runs already had: 67,896 points, one rejected, and the loop
   run fell from 1,081 to 827 s of CPU at tt with no lock figure moving by more than 0.5 ps.

ngspice's analysis time is elapsed time
   ``loop_cpu_s`` read 1,306 s while the whole bench used 1,289 s of CPU. CPU figures now come from
   the child processes' CPU time.

``tran`` with a start time shrank the step
   ngspice caps the step at (tstop - tstart)/50 when a start time is given, which gave 20,846 points
   for 5 ns. Every such run now gives its maximum step.

CI over its CPU budget
   With every bench at every corner CI took 128 to 143 core-minutes against 110. Nearly all of it
   is BSIM-CMG evaluation, and 128 of the deck's 506 transistors are the fine bank's switches, of
   which only those next to the code ever switch. The benches now merge the units that share a
   ring node and a drive into one unit of their summed size, and the loop keeps the 17 units round
   its preset single under a guard that fails the run if a merged unit's lines part. The closed
   loop at tt fell from 982 to 683 s of CPU with the same number of Newton iterations
   (``doc/runtime.rst``).

A merged bank failed the ``.noise`` operating point at ss_hot
   The ``.noise`` deck shunts every node by 10 GOhm, so a merged plate of 21 units kept one shunt
   where the units had 21, and the operating point at the tenth bias point failed. The ``.noise``
   deck keeps the whole bank, which costs it about a quarter more.

The step collapsed in pfd_prop at ff_cold with doubled wires
   With the merged bank the run of the N = 16 cycles stopped at 26.7 ns on 'timestep too small',
   after ngspice had warned of a singular matrix at the internal nodes of the prop units' PMOS gate
   capacitors. KLU stopped it earlier and a larger gmin did not help. pfd_prop's decks now shunt
   every node by 1 TOhm (``.option rshunt=1e12``), far below any device's leakage, which ran it
   through and moved the tt figures by less than 0.001 dB and 0.001 ps.

The detector deck had no operating point at ss and -40 °C
   Gmin and source stepping failed on pfd_prop's detector deck at the crossing of slow transistors
   and cold, where the leakage no longer holds the PFD's internal stack nodes. The detector deck now
   shunts every node by 1 TOhm, as the top-level decks do.

A placement point read 0.3% fast after a change of band
   At ff, -40 °C with the banks +15%, the oscillator bench measured band 4 at code 65 faster than
   at code 64 and stopped. The point followed band 11 in one run, and after a change of band that
   turns units off the period settles over several cycles. A longer settle after each change of
   band stopped a sweep run on 'timestep too small' at the same crossing, so each placement point
   now has its own run, whose start seeds the plates for its codes.

``.ic`` cannot restore a saved state
   BSIM-CMG's internal nodes cannot be set, so a run started from another run's final node voltages
   with ``uic`` jumped at t = 0 and restarted the ring. The oscillator bench seeds its runs through the
   operating point instead (no ``uic``, every node held by ``.ic``), which starts within 0.03% of the
   settled frequency.

Noise plots renamed after ``destroy all``
   ngspice names the next noise plots noise1 and noise2 again, so numbered ``setplot`` calls failed.
   The ring noise runs select ``noise1`` after every analysis.

wrdata repeats a time point at source breakpoints
   The divider bench's edge finder refused such a record as time going backwards. Equal times are
   now accepted and only time going back fails.

Loop bench
----------

The PFD saw fb 3.9 ns ahead at the start
   The counter leaves reset before the reference starts, so the PFD latched dn on an early fb edge
   and read the first reference edge as a huge phase error. The PFD is now held off (en low) and the
   accumulator frozen until 1 ns before the first judged reference edge, and that edge is placed
   100 ps ahead of an fb edge found by a pre-run of the same netlist.

The tt loop did not settle in 80 cycles (slope 151 ppm)
   The open-loop runs measured the ring from 2 to 5 ns after the start, while the header bias was
   still moving. The ring then ran 760 ppm slower than it does once settled, so the preset was
   0.45 LSB off. At gear 1/64 the accumulator needs about 30 updates for that, and the phase swung to
   -25 ps and back over the run. The two runs that set the preset now measure from 5 to 10 ns.

The preset fraction was clamped
   When 4.0 GHz lay outside the two codes measured last, the fraction was clamped to the nearer end,
   so the tt preset read 49.999 where 50.43 was needed. The search now moves to the pair of codes
   that holds 4.0 GHz and measures again.

Starting phase error read 90 ps instead of 100 ps
   The reference source's 20 ps edge crosses vdd/2 half-way up. The source now starts 10 ps
   earlier.

The preset depends on the step
   At a 5 ps step the ring runs 0.087% slower than at 2.5 ps (band 4, fine 49 at tt: 4.00634 against
   4.00982 GHz), so the presets are 49.93 and 50.43. The preset is found at the bench's own step.

Coarse runs gave too few edges
   Band 8 runs at 2.79 GHz at tt and 1.79 GHz at ss_hot, which left only 4 edges in the coarse
   window. The band line now comes from bands 0 and 4, and no run is repeated.

Ring
----

Band step of 10.3% with 27 fF units
   Unit raised to 29.5 fF for about 11% at 4 GHz.

Rest load of the proportional bank pulled 4 GHz off its band
   The real bank loads each node with about 78 fF at rest, which moved band 4, fine 64 from 4.00 to
   3.78 GHz and left ss_hot with little room at 5 GHz. The ring's fins went from 130/170 to 140/182.

ff_cold missed 3.0 GHz once the standby device went
   Removing the series standby device made the ring about 5% faster, and ff_cold reached only
   3.03 GHz with all capacitance on (rail margin -11.6%). A smaller header slows ff more than ss (12%
   against 6% from 1,000 to 600 fins), so the header went to 650 fins and the stages to 154/200 fins,
   which centres the range at every corner.

ss_hot's rail margin at 5 GHz fell to 22%
   The larger DN units of the proportional bank add rest load and cost about 6% of fmax at ss_hot.
   The header resize above brings the margins to 29.5% (ss_hot) and 30.7% (ff_cold).

Bias noise set the ring's phase noise
   The ring's white phase noise came to L(1 MHz) = -63.7 dBc/Hz at tt (-71.7 at ss_hot, -61.6 at
   ff_cold), where its three stages alone give -97. The header mirrors the 10 uA reference about
   300:1, so the reference's noise moves all three stages' current together, and the ring moves
   -10.7 GHz/V with the header's gate. The jitter came to 34.8 ps at tt in the model.

   The reference's output diode now drives the header through a filter with its pole near 8 kHz:
   two triode NMOS in series (1 fin, l = 1 um, about 480 kOhm each at tt) and 19.5 pF of gate
   capacitance. A self-timed fast start bypasses the filter with a copy of the output branch at 16
   times its current for 200 to 330 ns after en rises. The ring's transmission gate then carried
   the largest source, since its thermal noise reaches the header's gate unfiltered, and it went
   from 2 to 96 fins a half. Three versions were run at tt: one 480 kOhm device with a 16-fin gate
   gave -86.5 dBc/Hz (the gate's NMOS and the resistor still led), two devices with a 48-fin gate
   -89.8, and two with a 96-fin gate -91.0 (-91.4 at ss_hot, -89.8 at ff_cold), which was kept.
   The largest sources at tt are now the header (-99.0), the gate's NMOS (-99.4) and a stage NMOS
   (-100.0). An earlier filter of 130 kOhm and 30 pF with a timed copy at 24 times reached -82.4 in
   a scratch copy and was not installed, because every bench then started with the filter far
   from its value.

The fast start left the filter 30 to 90 mV off
   The timer's slow edge turned the gate switches and their pulls on together, which pulled node b
   and the diode while the bypass was still partly on. Two inverters switching near vdd/2 now
   sharpen the edge.

Gate leakage offsets the filter
   PMOS plates leak about 7 times more per fin than NMOS plates, and the filter's node has nothing
   but the 1 MOhm path to hold it. With 1,000 PMOS fins it sat +7.4 mV from the diode at ss_hot;
   with 500 it sits -1.3, +4.3 and -0.6 mV from it at tt, ss_hot and ff_cold.

A start from uic kicked the filter by 5 to 10 mV
   A uic start begins every device's internal source and drain at 0 V, and the charge they take
   lands on the filter and stays for its 20 us. pfd_prop's ring ran at 3.92 GHz instead of 4.0.
   Every bench now starts the reference and the filter from an operating point of the reference
   and the bare ring, lowered by the shift that 1 ns of the same pair from uic shows
   (``moltick.spice.bias_seed``). The rest is +0.5 mV at tt.

Wake slows the ring by 1.6% at tt and 3.1% at ss_hot after a long standby (open)
   The model bench's 1.5 ns standby showed 0.07 to 0.09%, from the charge the header's gate takes
   from the filter on wake. The standby bench holds standby until the leakage has settled (20 us at
   tt, 0.6 us at ss_hot, 190 us at ff_cold). In standby the transmission gate sits between the
   header's gate, pulled to vdd, and hdr_bias, and leaks into the filter, which rises 4.5 mV at tt
   and 20 mV at ss_hot, heading for +249 mV there. The ring then settles 1.60%, 3.08% and 0.13%
   slower than its held period, against the project's 0.1%. The leak must stop reaching the filter.
   Two fixes are open: a T-switch whose middle node is held at the reference's own output in
   standby, or the filter's fast-start bypass held on through standby, so that the reference's
   low-impedance output holds hdr_bias at its running level. Either gives iref or the ring a new
   port, so the plan's block table changes and needs its review first. A longer pass gate alone,
   by an estimate from the kit's leakage and not simulated, would cut the leak by about ten times,
   too little for the 249 mV that ss_hot reaches. No fix has been simulated yet, and the model's
   relock leaves the shift out.

The ring crawls with its header off
   The header's off current holds the ring's supply near 90 mV, where the ring still turns, about
   once a microsecond at tt and every 30 ns at ss_hot. It costs little power, but it keeps the
   divider and buffer inputs moving. Pulling the ring's supply or one node low in standby would
   stop it; a shunt device there is not the series switch that R17 removed. Not tried yet.

The dividers float in standby
   The div2 stages keep rst_n at vdda, so with their clock stopped their dynamic nodes leak through
   mid-rail, which draws up to 60 uA around 6 us at tt and happens within 100 ns at 125 °C. The
   standby figure is taken after that has settled. Resetting both stages in standby would avoid it.
   Not tried yet.

Proportional units
------------------

Balanced UP and DN sped the ring up
   A gate capacitor leaves early and returns late on a 15 ps plate edge, so UP pulses stretched
   and DN pulses shrank (2.2 ps a cycle). The first fix was a slow-rise, fast-fall buffer on up and
   the reverse on dn, after the arbiter's tap, which brought tt to 0.35 ps a cycle but overcorrected
   ss_hot (1.25 ps a cycle, 7 ps of net DN) and put the arbiter's zero and the units' zero apart by a
   different amount at each corner.

Equal pulses sped the ring once the skew was removed
   With balanced buffers and equal units, equal UP and DN pulses advanced the ring 1.6 to 1.9 ps a
   cycle at tt and ss_hot. DN's input NAND now takes dn again through two small inverters (2 and 4
   fins), which releases the DN units about two gate delays late and leaves -0.3 to +0.4 ps.

Larger DN units made the kick follow the landing phase
   DN units of 1.3, 1.5 and 1.75 times UP gave +1.0, +0.6 and 0 to +0.3 ps a cycle at tt, but at
   ss_hot 1.75 times gave +0.1 ps at fine 80 and -1.1 ps at fine 60.5 (a zero offset of +6.5 ps), and
   the in-lock gain rose to 1.5 times the mean at tt and 3.1 times at ff_cold. Equal units with the
   DN stretch gave 0.30 and 0.32 ps at two fine codes at tt and were kept. A third inverter in the
   stretch moved tt by -0.16 ps but ss_hot by -0.32 ps, so the 2 and 4-fin chain stays.

In-lock gain above the mean (open)
   Near the arbiter's zero the slope of ring advance against net pulse is 1.31 times the sweep mean
   at tt, 1.27 at ss_hot and 1.86 at ff_cold (DN side), against the project's 1.2. The landing-phase
   sweeps alone stay within 0.94 to 1.11. The plates do settle: at ff_cold, with the 26 ps reset
   pulse, they swing rail to rail and hold within 10% of the rail for 13 ps (UP) and 30 ps (DN).
   The cause is a ripple in the advance per ps of pulse, of 20 to 26% either way with a period of
   about 42 ps, one stage delay, because the three ring nodes make six edges a cycle. The sweep
   points lie at 1/3, 1/2, 2/3 and 1 of a ring period, all multiples of 42 ps, so they never see
   it. In lock the edges sit at one phase of the ripple, and with fb first the UP pulse of the
   reset slides along it too, which adds a term that goes as 2 sin(pi t_reset / 42 ps): 1.86 at
   ff_cold, 1.18 at tt and 0.37 at ss_hot. Fine sweeps in 3 ps steps over +-48 ps showed it.

   Three attempts, each run in the pfd_prop bench. DN units 1.75 times UP gave 1.49 to 1.72 at
   tt, 1.51 at ss_hot and 3.1 at ff_cold. Equal units with the DN stretch gave the figures above
   and are kept. Each weight split into three groups that take the same pulse 14 to 23 ps apart
   (a two-inverter delay between groups) gave 1.17 at tt and 1.12 at ff_cold, but 1.30 at ss_hot,
   where the 23 ps spacing does not reach the ripple's second harmonic, with the other rows of the
   bench kept (zero offset -1.5 and -0.5 ps, spur -62.5 and -71.8 dBc at tt and ss_hot). It was
   taken out because at ff_cold the bench's 5 ps step stopped ngspice on "timestep too small"
   within the first pulses (the matrix went singular at internal nodes of the PMOS gate
   capacitors; a 2.5 ps step or gear integration ran through, at 1.5 times the CPU), and the bank
   then had about three times as many devices to simulate. More groups, 7 to 10 ps apart, or a
   bank driven from the ring's own stage delay would be the next design.

The filtered bias moved the zero offset at tt to -3.30 ps
   With the header's gate held steady by the filter, tt went from -2.69 to -3.30 ps while ss_hot
   stayed at +1.83 ps. The gate-delay stretch on DN grows about 1.3 times from tt to ss_hot and
   moves the zero offset by about 0.8 ps per ps of stretch, so resizing it can only centre the two
   corners, not narrow their 5.2 ps spread. The second stretch inverter's NMOS switches only on the
   leading edge and is a load on the first, so it is the trim: 5 fins at 24 nm give -2.63 (tt),
   +2.61 (ss_hot) and +1.08 ps (ff_cold). 7 fins at 20 nm gave -1.89 and +3.63 ps. A stretch that
   grows less than gate delays over the corners would widen the margin.

Too much load on the detector outputs
   The NAND inputs put about 10 fF on up and dn. An input inverter and buffer were added.

PFD
---

Reset pulse of 61 ps
   The delay chain came on top of a loop that already includes the 2 fF output buffers. The chain
   was removed, giving 36 ps at tt. The pulse is 49 ps at ss_hot and 27 ps at ff_cold, outside the
   30 to 40 ps budget, because plain gate delays spread 1.8 times over the corners. Still open; a
   delay that tracks the corner (starved from the current reference) would meet it.

Reset always on
   A NAND3 of up, dn and en had the wrong polarity. Replaced by a NAND2 of the outputs and a NAND2
   with en.

Arbiter could not resolve a 0.2 fs separation within the reset pulse
   Both requests dropped together at reset. A hold node now keeps both requests high until ref or
   fb falls, which gives about 2 ns to resolve.

Fixed arbiter offset of 63 fs
   An asymmetric NOR loaded the two arms differently. A split NOR with swapped pins gives 1.7 fs.

Dividers
--------

Counter left reset in a wrong state
   The TSPC stages alternate polarity along the Johnson chain, so a common reset gave 01101. Stages
   1, 2 and 4 now reset with their output low, and stages 0 and 3 with it high.

Counter locked into a wrong cycle after a change of n
   Plain Johnson feedback fell into /8 or /4 cycles at 2 of 6 switch phases when n went from 0 to 4
   while counting. Stage 2 now takes Q1 and (Q0 or Q2), so every wrong state returns to the count
   cycle within 10 clock edges.

Dips of 300 mV on internal TSPC nodes at each clock edge
   A 3-fin stage-2 pull-down and a twice-length output pull-down bring them to about 180 mV. fb
   moves 28 mV at most.

Operating point failed at -40 C
   Many TSPC nodes are held only by leakage. The divider bench ramps its supplies up from 0 over
   20 ps.

Current reference
-----------------

Current moved 25% with a 5% leak
   The triode device in place of the resistor was gated from an internal node and ran in weak
   inversion. It is now gated from en and runs in triode at l = 600 nm.

Start-up pull-up drew over 3 uA
   The LVT devices are strong even at l = 400 nm. Replaced by a diode start-up with a switch on en.

No start without the start-up device
   Holding node b low showed that the core does not start within 100 ns at ss and ff at -40 C
   without it. The start-up device stays.

Timestep too small on en at the end of the fast start
   With en on the top NMOS of the timer's NAND the run stopped at ff_cold. en now drives the
   bottom device. At tt it still stopped with a 0.05 ns largest step, so the cold-start check runs
   at 10 ps. It is numerical: 10 fF on en also lets it pass.

Output buffer
-------------

Bench clock too weak to swing the ring node
   The stand-in driver did not reach the rails at 4 GHz. The bench driver's last stage was enlarged.

Oscillator bench
----------------

Switched-off plates float
   A bank unit whose switch is off leaves its plate floating, and it takes nanoseconds to pump up,
   which left a 0.1 to 1% tail in frequency. The bench seeds each plate from its node and state and
   steps the codes upward within a band.

Too few edges in a window
   A plane fit guessed band 0 at ss_hot about 12% short, so a 2.5-cycle window held only two edges.
   The bench guesses along the bands, measures 3.2 cycles and reruns once with the periods seen.

ss at -40 C stopped on "timestep too small"
   The run of bands 12 and 13 stopped with a 12 ps step. The step is capped at 8 ps.

Divider bench
-------------

Divided periods read 20.38 cycles during the sweep
   The counter's 68 ps delay, times the 5.6 GHz that the chirp moves over one N = 20 period, shifted
   each count. Each divided edge is moved back by the one delay that makes the counts whole, and the
   counts then sit within 0.015 cycle. A miscount moves a count by whole cycles, so the fit cannot
   hide one.

The lowest ring frequency read low
   Band 15 periods were still 876, 586 and 557 ps in the first 2 ns at tt while the header bias
   settled. The band 15 window runs to 3 ns and uses its last period.

Ring noise
----------

Kicks of one sign fit the impulse sensitivity badly
   The ISF's mean cannot be told from a change of period with kicks of one sign (errors of 0.14 in
   the ISF on a synthetic record). The run uses pairs of opposite kicks at the same phase.

No DC operating point with the dividers
   The DCO deck with the TSPC dividers has no DC solution, even with gmin and source stepping. The
   ``.noise`` deck leaves the dividers out, and ``noopiter`` cuts its time by about 40%.

The noise deck lost its operating point at ff_cold and ss_hot
   Once the filter was in, the operating point of the ``.noise`` deck failed at two corners. It now
   starts from the bias seed as a guess and shunts every node of the bench by 10 GOhm (1 TOhm did
   not converge everywhere), which moves the tt figure by 0.01 dB.

Model
-----

Plant and loop model disagreed on the first cycles
   The first plant applied the UP shift during the pulse, so a pulse moved the feedback edge that
   ended it, while the loop model moved only the next edge. In the circuit the 43 to 73 ps divider
   delay is longer than the net pulse in lock. Both now apply the net pulse and the kick when the
   pulses end, and a test holds the plant within 4% of the loop model.

Integrated jitter started at 15 kHz
   The sum began at the first whole Welch bin. The band-edge bins are now weighted by the share of
   them that lies inside 10 kHz to 100 MHz.

Model against the transistors, 38.5% at ss_hot
   The first three cycles of the 100 ps step agreed within 1.5 ps, then the transistors corrected
   11% of a 50 ps error a cycle where the model corrected 15%. Three causes were found. The
   detector run held its pulses at the band's PROP weight (3 at ss_hot) while the loop runs weight
   4; the model applied the held shift to pulses of every width, while the ring's advance per ps
   of pulse changes with the width (at ss_hot, weight 4, UP gives 1.13 times the held shift at
   9 ps and 0.89 times at 32 ps); and the ring at ss_hot slows by about 330 ppm over the first
   40 ns after a start. The detector run now holds the loop's weight, measures the advance at
   zero points and at net pulses of 25 to 100 ps, and gives the model a short table of gain by
   pulse width for each side. The same run measures the ring's period at rest between its cycles,
   and the loop comparison applies that settling from the loop's first reference edge. The tables
   and the weight alone gave 28.1% at ss_hot; with the settling 12.6% (7.1% at tt, 13.9% at
   ff_cold), in loop bench runs before the filtered bias.

Fewer zero points moved the lock gains
   Dropping the 4 and -5 ps zero points from pfd_prop kept the kick within 0.01 ps but placed the
   other points elsewhere, and the in-lock gain moved by 2 to 4%. All eight points stay.

Logic
-----

pfd_en glitched every reference cycle
   The sequencer assigned each control a default and then an override at the same edge, and in
   event-driven simulation pfd_en fell and rose within one time step, which cleared the PFD's pulses.
   Each control is now worked out in full before a single assignment to its flop.

Relock read 1.0 to 1.25 us in the logic bench
   pfd_en rises just after a reference edge, but the harness gave it to the plant for the whole
   period, so the model's PFD paired that edge with the feedback edge a period later. The 4 ns UP
   pulse made the first decisions toggle twice and dropped the gear from 1/4 to 1/16 at once. The
   harness now runs the plant for 1 ps with the PFD off when pfd_en rises.

Detector and proportional bench
-------------------------------

The first pulse read 3 ps that was not there
   The banks' floating plates pump up for about 5 ns after a cold start. Every run starts from a
   settled 6 ns snapshot of the whole top level.

Zero points landed on one side
   An enabled PFD delays fb by about 0.7 ps, and the kick moves later cycles by up to 5 ps. The zero
   points are placed with a kick estimate from the N = 12 anchors, over -9 to +8 ps.

Arbiter runs failed at ss_hot with doubled wires
   The history edge arrived before the PFD had left reset. It moved to 0.6 ns, and the inputs are
   held for 2 ns, as in the loop.

Logic sequences
---------------

Lock lost after a wake with a decaying step
   The logic bench's wake from a long standby at N = 12, with the ring 0.4% fast at wake and the
   step decaying with 9 us, relocks in 0.44 us and loses the lock 1.2 us later with the phase
   error within 5 ps (case ``wake_long_standby``, Verilator around the model at typical). The
   integral path follows the decay with long runs of equal decisions. At the 32nd the gear rises
   from 1/1024 to 1/256, but the lock detector counts the same run on, and its 64-decision loss
   of lock ends TRACK 32 decisions later, before 1/256 has moved the fine code 0.13 LSB. On a copy
   of the logic with that count at 96 or 127 the case keeps its lock, and with 127 the cases
   ``tracking_noise``, ``standby_drift_20c`` and ``wake_n12_faster`` still pass. Healthy tracking
   at the tracking gear also holds one decision for up to 73 cycles (below), so the loss of lock
   now waits 256 cycles without a change of decision, and the case keeps its lock.

Start-up and standby
--------------------

The fast start leaves the filter at the diode, not at its running value
   The bypass ties hdr_bias to the diode, but running, the filter sits off the diode by the gate
   leakage that reaches it through the filter's resistance. The startup bench finds the filter
   +1.29 mV from its running value when the second phase ends at tt, -4.23 mV at ss_hot, +0.59 mV at
   ff_cold and -1.39 mV with ss at -40 C, which moves the ring by -0.33%, +0.43%, -0.25% and +0.56%
   until it decays with the filter's time constant of 7 to 9 us. Over the mismatch bench's 30 seeds
   the same offset spreads to 25.0 mV (3 sigma) at tt with a worst seed at +29.7 mV, and to
   26.1 mV at ss_hot, because the reference's own mismatch moves the diode from 171 to 433 mV at
   tt and the leakage of the NMOS plates grows steeply above about 350 mV. At 0.25%/mV that is
   about 2% of frequency at 1 sigma. The copies' mismatch, which the second phase removes, is no
   longer the largest term. Not fixed. Two variants were tried on the mismatch bench's function at
   tt and not kept: the filter's resistors at half their length gave 15.9 mV (3 sigma), and 8,000
   NMOS with 2,000 PMOS plate fins gave 17.5 mV with the mean moved from +4.2 to -8.8 mV. Drawn
   on the core alone (Npa, Npb, Nn1, Nn2, Nres, Nst, Nsten) the spread is 25.0 mV with the diode at
   188 to 429 mV, on Nno and Npo alone 5.7 mV, and on the filter's devices alone 0.3 mV, so the
   core's matching sets it. A core at four times the fins, with Nno at 40 fins to keep the diode at
   tt, gave 10.5 mV, but it moved the diode from 308 to 264 mV at ss_hot and from 353 to 372 mV at
   ff_cold, which would move the ring's range at both corners, so it was not installed. A second phase through the filter's own resistors would land on the
   running value but take five of its 8 us time constants, and plates that leak less at the upper
   end of the diode's spread would shrink the spread.

The fast start's length follows the reference's current
   Both timers are discharged by copies of the core's current, so the second phase tracks the
   running branch's time constant, but the whole start moves with the current too. Over the
   corners the two phases take 917 to 1547 ns, against the 0.3 us that the cold-start budget
   carries. With the mismatch seeds whose diode sits at 415 and 433 mV at tt the first phase alone
   took 1446 and 925 ns, and the second phase had not ended 2.5 us after en (scratch runs of the
   startup deck with those seeds' draws on the reference). In the second of them the running
   branch settled the filter with a time constant of 0.33 us once the copies were off, so the
   second phase, four times the first, is long enough there too. Open: the cold start's budget.

A 1 ns step stopped at the end of the fast start
   The startup deck runs the reference and the ring's header for 2.7 us. With a largest step of
   1 ns or 0.1 ns, trapezoidal or Gear, ngspice stopped on 'timestep too small' where the first phase
   ends, first at iref_en, then at hdr_off once en came from a source without a resistor, then at a
   core node once hdr_off was tied down. 50 ps ran through at every corner, at about 30 s of CPU.

The wake step came from the filter's leak balance, not from the header's gate charge
   With the T-switch, the gate-side NMOS alone (so that its gate sits 0.34 V below its source in
   standby), the ring's supply shunted in standby and both div2 stages reset, the standby bench ran
   each standby until the filter projected less than 20 uV of movement left (40 us at tt and
   ff_cold, 120 us at ss_hot). Three attempts, each run in the standby bench:

   1. T-switch alone: the filter moved -0.74 mV (tt), -7.71 mV (ss_hot) and -0.38 mV (ff_cold) in
      standby, and the ring came back -0.22%, -0.84% and -0.18% against its held period. The wake
      itself moved the filter by less than 0.03 mV, so the header's gate charge landed on the diode
      as planned. Running, the off current of Npull (the pull-up of the header's gate) flows through
      the T-switch into hdr_bias, and in standby it does not: an operating point without Npull moved
      the running filter by 6.4 mV at ss_hot.
   2. A replica of the header's gate (650 fins, source and drain at vdd) and a 1-fin pull-up off in
      standby, both switched onto hdr_bias by hdr_hold: -4.08 mV and -0.45% at ss_hot.
   3. A 2-fin replica of Npull alone, off in standby and switched onto hdr_bias by an NMOS, kept.
      Operating points of the reference and the ring, running and in standby, gave a filter
      movement of -0.14, -0.35 and -0.05 mV at tt, ss_hot and ff_cold for this one and +0.03, +0.07
      and 0.00 mV with the header's gate replica of attempt 2 added. Both are small against the
      0.1%, so the 650-fin gate replica was left out. In the
      standby bench the filter moves -0.14 mV (tt), -0.35 mV (ss_hot), -0.05 mV (ff_cold) and
      -0.09 mV (ss at -40 C), and the ring comes back -0.066%, -0.020%, -0.039% and -0.077% against
      its held period, within the project's 0.1%.

   Attempts 1 and 2 were read against a held period whose filter sat 0.5 mV (tt), 0.9 mV (ss_hot)
   and 0.3 mV (ff_cold) above its operating point, because a start from uic lands more charge on
   the filter in the whole deck than the bias seed's correction takes off, so their figures lean
   by about that much. The bench now repeats the hold, started lower by what is left, until the
   held filter is within 50 uV of its operating point (two runs at tt and ff_cold, three at
   ss_hot and with ss at -40 C).

The ring crawled with its header off (fixed)
   A 32-fin NMOS from the ring's supply to vss, on while hdr_off is high, holds the supply at
   0.02 mV in standby at tt, where the ring crawled at about 90 mV before. It is a shunt and carries
   no ring current while running. With the div2 stages held in reset as well, the standby power of
   the analog blocks fell from 15.5 to 9.2 uW at tt and from 14.8 to 14.5 uW at ss_hot.

The stopped ring node drifted through mid-rail with ss at -40 C
   With the supply shunted, the ring's nodes are left where the stop finds them and discharge only
   by leakage. With ss at -40 C the node that drives the output buffer sat near 0.33 V for
   microseconds, the buffer's stages crept through their thresholds, and the standby bench's decay
   stopped on 'timestep too small' 6.6 ns into its run with any largest step from 2 to 20 ns. A
   4-fin NMOS now takes that node to vss while hdr_off is high. The standby bench then gives
   -0.065% (tt), -0.019% (ss_hot), -0.042% (ff_cold) and -0.082% (ss at -40 C) after wake, with
   the ring's edges counted from hdr_off falling, and 9.2, 14.5, 12.8 and 5.8 uW in standby.

The T-switch raised the ring's noise
   Two halves in series put twice the resistance of the old 96-fin pass gate between the filter and
   the header's gate, and the gate-side NMOS became the largest source at tt (-99.0 dBc/Hz), which
   took the ring's white phase noise from -91.0 to -90.4 dBc/Hz at 1 MHz (ring noise runs of the
   model bench's script at tt, outside the sign-off). A 384-fin gate-side NMOS and a 192-fin
   filter-side pair brought it to -91.1 dBc/Hz, and moved the standby bench's figures by less than
   0.005%. With ss at -40 C the same run gives -85.4 dBc/Hz
   (-84.8 with the smaller switch), led by the filter's two triode resistors at -93.0 dBc/Hz each,
   because the plate gives only 10 pF there. No model run was made at that crossing, so its effect
   on jitter is not known.

Loop dynamics
-------------

The logic testbench waited for gear 1/64 that it never saw
   With two changes a gear after wake, the integral path passes through 1/64 to the tracking gear
   between two reference edges, and the settle check polled for exactly 1/64. It now waits for
   1/64 or any finer gear.

The latency probe read up to 2.8 cycles at the tracking gear
   Started 1 µs after lock, the probe ran partly at gear 1/256, and at gear 1/1024 a decision moves
   the fine code by 1/1024 of a unit, far below the sigma-delta's noise on it. The fit gave 1.97
   to 2.80 cycles on the typical parameters where the logic's pipeline gives 1.4 to 2.0. The probe
   now starts 4 µs after lock, leaves its first 100 cycles out and fits the accumulator's mean over
   each cycle, adding the two clk_sd edges from the accumulator to the fine code.

The model's latency came in steps of a third of a cycle at N = 12
   Decisions reached the code at clk_sd edges on a grid fixed to the feedback edge, so at N = 12,
   16 and 20 the model's latency moved in steps of 4 ring cycles and missed the logic's by up to
   0.2 cycles. The clk_sd edges now fall where a decision lands, to the ring cycle, and the model
   follows the logic within 0.03 cycles at every corner.

Healthy tracking held one decision for 73 cycles
   At the tracking gear the ring's noise wanders faster than 1/1024 of a unit a cycle follows, and
   the raise to 1/256 after 32 equal decisions caps the runs only loosely. The model bench's noise
   run gave a longest run of 73 cycles at tt and N = 12 (57 at ss_hot, 55 at ff_cold, 100,000
   cycles at each N), over the lock detector's 64. Four runs of 500,000 cycles of the typical model
   with the ring noise of tt at N = 12 held 3 runs of 64 or more, none of 80, and the count fell
   about a hundredfold for every 16 cycles beyond 48. The lock detector now waits 256 cycles.

The closed loop's bandwidth passed 10 MHz at ff_cold
   Measured on the closed-loop transfer instead of the proportional path alone, the bandwidth
   at ff_cold came to 10.45 MHz at N = 14 (band 12, weight 6) and 10.15 MHz at N = 16 (band 9,
   weight 5), where the proportional path alone had given 7.8 to 9.3 MHz. Dropping the reset
   weights of bands 8 to 15 by one, to 4 and 5, gave 6.8 to 8.4 MHz at ff_cold in the model bench,
   +1.20 dB of peaking and a relock of 784 ns, with tt and ss_hot unchanged because they use bands
   0 to 7. At weight 4 on band 9, though, the detector bench's run with doubled wires at ff_cold
   aborted (time step too small at 26.7 ns, on hdr_off), where weight 5 runs through, and its
   prop_gain_max read 2.05 against 1.97 at weight 5 (both over the 1.2 row). The weights went back
   to 3, 4, 5 and 6 at first. Once the detector bench's runs started from its own operating point
   and the ring had its T-switch, the same run at weight 4 ran through (``signoff sim`` of pfd_prop
   at ff_cold with doubled wires: spur -51.8 dBc, zero offset +2.71 ps, gain 0.92 to 1.64), so the
   reset weights are now 3, 4, 4 and 5. The model bench at ff_cold then gives 7.09 to 8.49 MHz with
   at most +1.16 dB of peaking, a relock of 656 ns and a cold start of 6.86 us.

Bench run time
--------------

A coarser step in the gain sweeps moved the gains
   Running the landing-phase sweeps at N = 12 and 20 at 7.5 ps instead of 5 ps (pfd_prop at tt,
   both wire scales, against the unchanged bench) moved single sweep gains by up to 0.03, and
   through the N = 12 kick estimate, which places the N = 16 zero points, the in-lock gain with
   doubled wires by 0.03 and the spur by 0.55 dB. Those are the rows' own resolutions, so every
   DCO run stays at 5 ps.

The balance point follows the detector's starting operating point
   Starting the mismatch bench's bisection runs from .nodeset lines cut the operating point of each
   run from about 270 Newton iterations to a handful, but moved the balance point of 9 of the 30
   seeds at tt by 0.09 to 0.14 ps, and of 10 seeds with doubled wires by 0.28 to 0.33 ps, even with
   each seed's own operating point as the nodeset. The detector's latches settle to slightly
   different states within ngspice's tolerances, and at a 5 ps step the arbiter's decision moves
   with them. The 3 sigma offset moved by +0.003 and +0.10 ps, and with the nominal operating point
   as every seed's nodeset the worst spur moved by 0.65 dB. The mismatch runs keep the cold
   operating point. In pfd_prop, at a 2 ps step, the same nodeset moved the arbiter's zero and
   memory by 0.05 and 0.1 fs, so its detector runs take it.

Loop bench with the gear schedule
---------------------------------

The loop took 85 cycles to reach the tracking gear
   Started at gear 1/64 with the reference 100 ps ahead, the accumulator climbs by a quarter of an
   LSB while the proportional path pulls the phase in, so the first decision change comes after
   about 16 cycles and the second only after the 1/64 limit cycle's half period, near cycle 50. At
   1/256 the next two changes take another 35 cycles. The tt run stepped to 1/256 at cycle 50 and
   to 1/1024 at cycle 85, and the model's run of the same case at 48 and 86. With 80 cycles the
   model at its typical parameters missed the 100 ppm slope for presets 0.3 and 0.5 LSB low (127
   and 203 ppm), and ended at the tracking gear for one preset of seven. The run now lasts 112
   cycles, at which every preset within 0.7 LSB of the target locks in that model, with 41 ppm or
   less. With the doubled T-switch halves, tt reached 1/1024 at cycle 49, went back to 1/256 at
   cycle 80 after 32 equal decisions and returned to 1/1024 at cycle 111 (the model: 47, 49, 80
   and 101), so its last 40 cycles ran mostly at 1/256. It still locked, at +0.49 ps and -36 ppm.

The ff_cold loop stopped at a 7.5 ps step
   At a 7.5 ps step the closed loop at ff_cold aborted ("timestep too small") 4.1 ns after the
   reference started, with singular-matrix warnings on the internal drain nodes of the prop units'
   gate capacitors. With the 1 TOhm shunt on every node that the other benches carry, it aborted
   at the first PFD reset instead, 0.15 ns after the first reference edge, with no warning. The
   loop deck keeps the shunt, and the bench runs ff_cold at a 5 ps step, which ran through.

Standby and startup run time
----------------------------

The start run stops at the phases' ends with any step we would like
   The startup deck stopped on 'timestep too small' at iref_en, at the end of the first phase or of
   the second, with largest steps of 0.1, 0.2 and 0.09 ns at tt, trapezoidal or Gear, and with 20 or
   40 fF on en instead of 10. The time step falls to about 1e-22 s there, so the Newton iteration
   fails at any step and not the truncation error. Whether a step runs through changes from corner
   to corner and with where the steps fall: the whole run passed at 75 ps at every corner, but a
   piece started from an operating point 46 ns before the first phase's end stopped at 75 and 50 ps
   at tt and at 75 ps at ff_cold, and ran at 25 ps. A run continued at tt from 0.52 us passed the
   second end at 0.5 ns steps, while 0.2 ns stopped there. The bench now runs the start in
   pieces, coarse while only the timers move and fine through each end, retries a fine piece at
   25 ps, and runs the start whole at 75 ps where a piece still fails. The pieces move the second
   phase's end by +0.10 to +0.14 ns and the filter after it by under 1 uV against one run at 50 ps.

A stop condition cannot end a piece
   ngspice's 'stop when' halts a transient where a node crosses a level, but it reports
   'doAnalyses: pause requested', which the run helper reads as a failed run, and a condition that
   holds at t = 0 halts there. The pieces therefore end at a time extrapolated from the timer's
   slope over the last 50 ns of the record.

The held filter was left up to 99 uV off its running value
   The hold run started the filter lower by the offset that the run before it left, but the filter
   lands only about 0.9 of a change in its start (0.92 at tt, 0.89 at ss_hot, 0.93 at ff_cold), so
   the second run stayed 41.5 uV high at tt and 99 uV at ss_hot, where a third run was needed.
   At -0.25%/mV the 41.5 uV made the held period 0.010% long, and the wake shift read -0.065%
   where it is -0.053%. Two short probes now give the slope, and the one hold run lands within
   2 uV at every corner.

A 7.5 ps step stopped the standby bench at ff_cold
   At ff_cold the first probe stopped on 'timestep too small' at hdr_hold, 1.7 ns into the run,
   with a 7.5 ps step. A 6 ps step ran through the probes, the hold and the wake, and moved the
   wake shift by 0.0006% against 5 ps, so ff_cold runs at 6 ps and tt and ss_hot at 7.5 ps.

Loop bench in the two-run form
------------------------------

The transistor PFD stalled the settling run at large time steps
   With the behavioural DCO and dividers nothing in the settling run moves between the reference's
   edges but the PFD's idle nodes, so it was first run with a 100 ps largest step. ngspice stopped
   with "timestep too small" at the PFD's first edges. The PFD alone between ideal clocks stopped
   the same way, naming its enable or reference input ("trouble with node"), at 20 ps and above
   at ss_hot and at 10 ps at ff_cold. Neither the gear method, xmu, itl4, gmin nor a tighter trtol
   helped. A ripple on a bench capacitor that held the step near 10 ps around every edge of the
   reference let a 200-cycle run at ss_hot through at 30 ps (35 s against 53 s at 10 ps), but the
   same deck with the dividers' measured delay stopped at its first PFD edge again. At ff_cold the
   settling run stopped at 10 ps on the enable's 15 ps edge, at an fb edge that the behavioural
   divider put at time zero, and, with both mended (a 200 ps enable ramp and a divider phase clear
   of every edge at the start), after 56 ns. At 7.5 ps it stopped after 32 ns. The settling run
   therefore takes 10 ps at ss_hot and 5 ps at ff_cold, the step at which the closed loop on
   transistors runs there too.

A function argument named like a node read garbage
   The DCO stand-in calls the bench's pulse response functions with the age of the net pulse,
   and with the functions' argument called age, as the subcircuit's node is, the run stopped on
   its first time step. ngspice renames a subcircuit's node names inside the functions it calls,
   so the argument is now named elapsed, which no node of the stand-in uses.

The behavioural fb moved within the cycle of its own pulse
   With fb taken straight from the stand-in's phase, an UP pulse advanced the fb edge of the same
   cycle at once, and the settling run started from a 90 ps error instead of the 100 ps of the
   transistor loop. On transistors the fb edge follows the ring edge that makes it by 57 to 93 ps
   (ff_cold and ss_hot, the precise open-loop runs), so the stand-in's fb now follows the phase
   through a lag of that delay, and the settling run starts from 95 ps at both corners.

The model read 55% off on a 30 ps step
   The ten transistor cycles first started with the reference 30 ps ahead. At ss_hot the error
   went from 30.7 to 6.6 ps and the model's run from the same start to 3.7 ps, and the
   comparison read 55% against the row's 20%, nearly all of it in the decay rate. The fine code's
   dither moves fb by up to 1.6 ps a cycle there, a twentieth of that step, in a pattern that the
   model's sigma-delta does not share. With the transistor loop's own 100 ps step the same
   comparison read 13.2% at ss_hot and 7.4% at ff_cold, so the ten cycles start from 100 ps.

Detector bench run time
-----------------------

Zero points placed from the settled state landed elsewhere
   To drop the run at rest before each run of reference cycles, the settling run recorded its
   last reference period, and the first fb edge after the restart was predicted from its last fb
   edge and its ring period. At tt with doubled wires the N = 16 zero points then landed up to
   2.5 ps from where the run at rest puts them, because the ring's period at the end of the
   settling run is about 50 ppm off the one in the cycles. The spur moved from -59.3 to -61.9 dBc,
   the zero offset from +1.98 to +1.50 ps and the gain from 0.92 and 1.39 to 0.87 and 1.45. In the
   model's run at ss_hot and N = 12 the period was about 300 ppm off, the zero points drifted by
   1.2 ps a cycle, all landed on one side of the arbiter's zero and gave no kick. Taking the
   period from N = 12's run at rest instead, pfd_prop at ss_hot read a zero offset of +3.29 ps
   against +2.46 ps and the project's ±3 ps. Every run of cycles keeps its own run at rest.

The UP hold started while the last reference was still high
   The first layout of the holds put the UP hold's reference edge about 1.5 ns after the last
   cycle, while that cycle's reference stays high for 2 ns, so the source's points went back in
   time and UP was not held alone. The UP hold now starts after the last reference has fallen.

A 0.5 ns hold window held one ring edge
   DN at weight 4 slows the 4 GHz ring to 0.28 ns a period, so a 0.5 ns window could hold a single
   rising edge and gave no frequency. Each window now lasts three ring periods at rest.

A 7.5 ps step moved the model's detector figures
   The model's detector run at tt and N = 16 at a 7.5 ps step, beside the same run at 5 ps, took
   0.81 of its CPU but moved the kick from 0.210 to 0.304 ps, the reset pulse from 33.0 to
   34.6 ps and the DN scale of the smallest pulses from 1.37 to 1.58. The runs stay at 5 ps.

Model bench run time
--------------------

The logic harness on Icarus failed at its first read
   To drop the Verilator build (about 10 CPU-s of the model bench at each corner), the harness's
   probe, cold start and relock jobs were run on Icarus 13 through the same cocotb driver. Every
   job stopped at the first read of integral.acc, which Icarus holds at X before the reset while
   Verilator starts it at 0, and Icarus warned that band_search's constant selects in an
   always_comb are not fully supported. The harness stays on Verilator, built once a run for all
   its jobs. A build with -O0 cost 2.6 CPU-s less and its run 2 CPU-s more, so the build keeps
   Verilator's own flags.

The ring's noise operating points do not converge directly
   Each bias point's operating point in the ring's .noise run goes through dynamic gmin stepping,
   some through source stepping, about 880 iterations a point and 12 s for 16 points at tt.
   Without noopiter the direct iteration failed at every point and the run took 12,920 iterations
   against 14,074; with itl1=2000 as well it took 45,220. The deck keeps noopiter, and the run
   takes 12 bias points, which moved L(1 MHz) by at most 0.05 dB and the 1/f³ corner by at most
   1.5% against 16 over the three corners.

Block benches' run time
-----------------------

The oscillator's runs stopped at an 8 ps step at ff_cold
   The settling run of the operating point (a cold start at band 8 and code 64 for 5 ns) stopped
   on "timestep too small" at 4.02 ns at ff_cold with an 8 ps step, on the node iref_en. At 6 ps
   it ran through at every corner, but the band runs of the operating point, which started at
   8 ps from that settled state, then stopped the same way at 1.46 ns at ff_cold, again on
   iref_en. The settling run now takes 5 ps, which moved the precise code by at most 0.004
   against 4 ps, and the band runs take their own step, a fiftieth of the shortest period.

A shorter settling run moved the operating point
   Settling for 4 ns instead of 5 before the seeded runs moved the precise code by -0.035 at tt
   and +0.022 at ss_hot, because the header bias still moves the ring by a few 1e-4 between 4
   and 5 ns. The settling run keeps its 5 ns.

The detector's balance point follows the time grid
   Moving the detector's enable from 0.2 to 0.01 ns, with the test edge kept 0.15 ns after it,
   would have cut the bisection runs by a third. It moved 30 of 31 seeds by about 0.19 ps at tt
   with doubled wires (the 3 sigma offset from 2.474 to 2.487 ps), and at ss_hot with doubled
   wires the 3 sigma offset from 3.70 to 3.35 ps and the nominal seed from +0.52 to -0.05 ps.
   With the enable at 0.1 ns the 3 sigma offset there was 3.57 ps, and at 0.15 ns 3.72 ps. A test
   edge 0.1 ns after the enable instead of 0.15 ns moved 27 of 31 seeds by up to 0.61 ps, because
   the detector has not settled from its enable, and 0.05 ns after it put the balance point
   beyond the 6 ps bracket. The detector runs keep their timing, and the bisection ends in cells
   of 0.09 ps instead of 0.05 ps, still below that spread.

A shorter judgement of early read slow decisions as low
   Judging early 0.15 ns after the test edges, and again at 0.3 ns only where it lay between 10%
   and 90% of vdd, gave the same seeds at tt but moved the 3 sigma offset at ss_hot with doubled
   wires from 3.710 to 3.717 ps. An arbiter still resolving has not yet left its starting rail, so
   it reads as decided. Early is judged at 0.3 ns only.

The ring's kick follows the time step
   Running the mismatch bench's kick runs at 7.5 ps instead of 5 ps moved the nominal kick at tt
   from 0.32 to 0.53 ps and the worst spur of the seeds from -53.6 to -51.4 dBc. They stay at 5 ps.

The kick at ff_cold follows the bisection's cell
   With the bisection's cell at 0.09 ps instead of 0.05 ps, every seed's balance point moved by
   about 0.023 ps, the centre of its new cell. At tt and ss_hot the kicks there moved by a few
   hundredths of a ps, but at ff_cold single seeds' kicks moved by up to 0.15 ps either way
   (seed 15 from -0.29 to -0.15 ps), so the worst spur of the seeds moved from -54.4 to
   -53.3 dBc and the worst kick from -0.48 to -0.54 ps. The kick at ff_cold is resolved to about
   0.1 ps, against the 4.4 ps at which the spur would reach its limit of -35 dBc.

Detector bench with doubled wires
---------------------------------

Zero points without the innermost pair widened the arbiter's bracket
   With doubled wires the bench runs six zero points at N = 16, placed with a fixed kick of
   -0.45 ps instead of one from an N = 12 run. Leaving out the pair at 0.5 and -1 ps instead of
   the pair at 8 and -9 ps put no point within 2 ps of the arbiter's zero at ss_hot, so the
   bracket widened from 0.65 to 4.1 ps, the zero moved by 0.9 ps and the kick from -0.50 to
   -0.35 ps (spur -54.0 against -57.2 dBc). Without the outer pair the kick moved by at most
   0.011 ps at tt, ss_hot and ff_cold against the run with eight points and the N = 12 anchors.

The weight change before the holds moved the last cycle's advance
   The holds set the held weight 0.3 ns after the last cycle's fb edge, inside that cycle's fit.
   At ss_hot, where the cycles run at weight 3 and the held weight is 4, the switch moved the
   ring by about 1.9 ps, so the 250 ps DN pulse read -24.1 ps of advance instead of -22.2 ps
   with doubled wires, and the mean DN gain over the ring cycle that divides the in-lock gain
   read 9% high. At tt and ff_cold the weights are equal and nothing switches. Setting the weight
   50 ps before the first hold, after the fit and the rest window, moved the ss_hot figures at
   1x from 1.199 to 1.236 (gain_lock_dn, which sets gain_max) and the sweep's least gain from
   0.943 to 0.959, with the spur, kick and zero offset unchanged. The model bench at ss_hot gave
   the same pulse tables and figures before and after the change.

Model bench run time, second round
----------------------------------

Several bands in one tuning deck would save no run time
   A band's tuning deck at ff_cold took 1.00 s of CPU for 0.997 s of transient analysis, and its
   log shows no operating point, because the run starts from its seeded .ic lines. A deck costs its
   simulated time alone, so two bands in one deck would save only the half cycle by which a first
   code settles longer than a rising one, while the second band's first code would follow units
   switched off, whose plates read it up to 0.1% fast until they have pumped up for nanoseconds.
   The sweep keeps one band a deck, both codes rising within it.

A latency probe in the relock cases moved the latency or the relock
   To drop the five probe cases' own cold starts (about 7 us each of the harness's 132 us at
   ff_cold), the probe was run inside the first relock case of each N. Run first, 4 us after the
   cold lock with the standby 2 us after its end, it gave the same latencies and cold starts at
   ff_cold and ss_hot, but the later standby moved the relocks, at ss_hot N = 12 from 468 to 596 ns.
   Run after the relock instead, it kept every relock and cold start to the cycle but moved the
   latencies by up to 0.27 cycles (ss_hot N = 12, 2.10 to 1.83), which the model's latency follows.
   The harness run fell from 9.9 to 8.4 CPU-s at ff_cold and from 9.5 to 6.3 at ss_hot, too little
   for either move, so the probes keep their own cases. Building Verilator's runtime at -O0 alone
   (OPT_GLOBAL) cost 1.2 CPU-s more in the run and saved nothing measurable in the build.

The peaking at ss_hot follows the noise run's draw
   Eight seeds of the 100,000-cycle noise run at ss_hot, with the parameters of one model bench
   run, gave a worst peaking over the five N of 2.70 to 2.88 dB (mean 2.80, standard deviation
   0.06), and at N = 12 alone 2.35 to 2.79 dB. Moving the ring's white level by -0.03 and
   +0.03 dB moved seed 1 at N = 12 from 2.35 to 2.44 and 2.53 dB, while the mean of the eight seeds
   read 2.52, 2.55 and 2.51 dB. The 0.3 dB that the figure moves with a 0.03 dB change of the white
   level is therefore the estimator's own scatter: any change of the level redraws the bang-bang
   decisions and with them the loop's other noise in the cross-spectrum. One run of 48 (N = 20,
   seed 2, white level +0.03 dB) read 3.35 dB, from a bin at 102.5 MHz, where the loop has no gain
   and a tone of its limit cycle swamps the cross-spectrum; its largest bin in the loop's band read
   2.80 dB. Steadier estimates lowered the figure more than they steadied it: over the same eight
   seeds, Welch segments of 512 cycles gave 2.72 ± 0.05 dB and three-bin smoothing of both spectra
   2.74 ± 0.05 dB, against 2.80 ± 0.06 dB, and segments of 256 (2.39 ± 0.03 dB) flatten the peak
   itself while 2048 (4.17 ± 0.80 dB) only adds scatter. The estimator keeps its 1024-cycle
   segments.

Classic gmin stepping lost the ring's noise operating points at ss_hot
   The ring's .noise run spends nearly all of its 6 to 11 CPU-s on the twelve operating points,
   through dynamic gmin stepping (4,664 to 8,645 iterations). Classic stepping (gminsteps=10), or
   no stepping and the direct iteration (gminsteps=0 without noopiter), took 2.7 to 2.9 CPU-s at tt
   and 1.6 to 2.9 CPU-s at ff_cold, and the noise of every source moved by at most 2.6e-4 of the
   total. At ss_hot both failed at the first point ("NOISE operating point failed", which the runs'
   log check does not catch) and were still running when stopped, after two minutes, and after one
   with srcsteps=0 as well. A fast first try with a fallback would need a stop by iteration count
   on that failure, so the run keeps dynamic stepping.

Loop bench, run time of the two-run form
----------------------------------------

The ten cycles' start moved when they placed their own reference
   To drop the separate run up to the first fb edge, the ten transistor cycles were run with a
   pause at fb's first rising edge after 1 ns (ngspice's ``stop when``), which started the
   reference one reference period later less its 100 ps lead and went on. The ring runs about
   0.09% fast between 4 and 8 ns at ss_hot, so the step there came out 97.0 ps instead of
   100.7 ps, and the model error of the ten cycles moved from 12.0% to 15.7% (loop bench at ss_hot,
   old and new side by side). Placing the reference from the fb period measured between the first
   two edges after 1 ns put the step at 102.9 ps (14.0%), because the ring's period still moves
   from one fb period to the next, and it cost 4 ns more of the whole deck. At ff_cold the step
   came out 98.7 ps against 99.2 ps and the model error 6.4% against 5.3%. The full closed loop at
   tt placed the same way started from 98.1 ps against 100.2 ps and stayed locked (+0.71 ps
   against +0.49 ps, -35 ppm against -36 ppm), but its model error moved from 9.7% to 14.2% for
   29 CPU-s of its 488. The saving at ss_hot and ff_cold was about 5 and 12 CPU-s of ngspice
   analysis, too little for the moved step, so every corner keeps the separate run up to the
   first fb edge.

The settling run still stalls at steps above 10 ps
   At 20 ps at ss_hot the settling run stopped 0.17 ns into the run, where the PFD's decision latch
   leaves the operating point that ngspice finds for it, balanced with early at 0.11 V. A
   ``.nodeset`` on early_b and late_b removed that stop, but the run then stopped on 'timestep too
   small' with no trouble node at the PFD's reset after the fifth reference edge (27.8 ns). Neither
   ``minbreak=1e-13`` (same place), Gear (15.7 ns), bridge and d_cosim delays of 13 and 17 ps
   (160 ns) or of 30 ps each (172 ns), nor a copy of fb with a 60 ps edge on a bench capacitor, to
   shorten the steps ahead of every fb edge (92 ns), ran the 808 ns through. With the nodeset, 15 ps
   stopped at 252 ns at ss_hot and 7.5 ps at 11.8 ns at ff_cold (scratch runs of the bench's own
   settling deck). The settling run keeps 10 ps at ss_hot and 5 ps at ff_cold, and no nodeset,
   because it saves nothing at those steps.

Area bench
----------

The area bench did not run without a row
   As a command bench that no row reads, the area bench was left out of ``signoff run`` with the
   note "not run, as no row uses them: area" (a scratch configuration with one row of another
   bench and the area bench, run once). A row needs a bound or ``stretch = true``, so the analog
   area has a stretch row with no bound, ``area_analog``, which gates nothing and makes the run
   keep the bench's figures.

Detector and divider noise
--------------------------

Flicker read as white over an edge's window
   The first version of the detector's noise converted the flicker density at 1 MHz the same way
   as the white density, as a current that adds in power over the edge's window. It printed a
   flicker corner of 5.1 MHz at tt, inside the loop's bandwidth. Flicker is slow against an edge
   of 4 to 12 ps, so its charge grows with the window itself, and the corner of the comparison's
   time error is the device's corner times the window and the reference rate, 11 kHz at tt. The
   bench now converts it so, and a test checks the corner on a stage of known levels.

The reference placed by the counter's rule missed fb by a ring cycle
   The first transient placed ref one counted clock after the release plus N ring cycles, which
   landed 170 ps from fb at tt, and the run was repeated with ref on fb. The release now sits
   half-way between two tap edges and ref on the ring edge that the counter turns into fb's first
   rise, 17 edges from the start, which put ref within 26 ps of fb at tt, ss_hot and ff_cold in
   one run.

Planted faults
--------------

A larger weight-1 unit stopped the detector run instead of moving the bandwidth
   The first slip planned for a model row sized the weight-1 proportional units' gate capacitors
   as the weight-4 units' (160 fins), so that weight 3 would act as weight 6 and the bandwidth at
   N = 18 and 20 would rise past 10 MHz. The model bench at tt stopped in the detector run at
   N = 20 with fewer than two points on the ref-first side of the arbiter's zero, so it gave no
   figure, and a bench that stops is no catch. The weight-1 plate drivers kept their sizes, so the
   kick grew and the plate edges slowed together, and which of them moved the points was not
   looked into.

A quarter of the gain at weight 4 left a cold start unsettled
   With the weight-4 units' capacitors copied from the weight-1 units (40 fins), the model bench
   at tt gave a bandwidth of 3.54 MHz at N = 12, still inside the 3 MHz limit, and peaking of 7.4
   to 8.7 dB at N = 12 to 18. The cold start at N = 12 never settled, so the bench printed no cold
   start and exited non-zero, which is no catch either.

Half the gain at weight 4 by capacitor size stopped the ring's noise run at ss_hot
   With the weight-4 units' capacitors copied from the weight-2 units (80 fins), the model bench
   at tt missed the peaking row (5.11 dB at N = 12 against 3 dB) and the relock row (1,044 ns).
   At ss_hot the ring's .noise run lost its operating point ("Transient op failed, timestep too
   small" at iref_en). The UP units sit on the ring at rest, so their size moves the ring's
   operating point as well, which we take to be the cause (not run further). The slip that was
   kept swaps the w1 and w2 ports at the DCO's instance of prop_bank. It leaves the ring at rest
   as it is and changes only which units a pulse switches.

Logic flow, the integral path at the slow corner
------------------------------------------------

The sigma-delta's sum and the accumulator's step missed clk_sd
   In the first flow run the integral path missed clk_sd's 0.6 ns at the slow corner (SS Liberty,
   0.63 V, 100 C, 5% derate) by 0.44 ns after repair. Synthesis had made the sigma-delta's
   three-input sum a ripple chain of full adders with the code's increment after it, and acc + step
   a ripple carry with its saturation after it, about 0.9 ns of logic each. Without the full-adder
   extraction the sum became a ripple of majority gates instead, most likely because ABC maps the
   whole flat logic against its slowest path, a clk_ref one, and gives up depth for area on every
   shorter path (the stock script passes no delay target, so ABC's period setting changed nothing,
   and without Yosys' own generic ABC pass it came out 20 ps worse). We wrote both as log-depth
   prefixes whose levels are kept through synthesis: Kogge-Stone carries for the sum, with the
   dither bit as its carry in, and for the accumulator a prefix AND of the bits that pass the
   step's carry or borrow. The code's increment is chosen by the sum's carry, and the bits from the
   step up are loaded with the gear. Yosys' equivalence check proved the combinational change
   against the old module, and a random co-simulation of 0.8 million clk_sd cycles against it,
   rails included, showed no difference with the loaded span. The repair after the tree then ended
   at +13 ps and the synthesis at 4,650 cells against 4,531, with the stock adder mapping kept.

A core sized for 80% utilisation was not caught
   As the layout fault we planted a floorplan of 80% core utilisation with a placement density of
   0.85 against the flow's 35% and 0.5, expecting the router to be left with violations. The flow
   bench on a patched copy closed every row: 88% utilisation after repair, 1,116 violations after
   the router's first iteration and none after its sixth (the last that the flow allows; the clean
   floorplan needs four), setup +17.6 ps, hold +19.8 ps, 624 um2 of cells in a 719 um2 core. A
   tighter router budget would have left one violation, but that layout is legal, so the slip was
   dropped rather than the budget cut, and the layout fault is still to be found.

Logic standby power
   In standby the logic takes 107 uW at the typical corner (flow bench, routed netlist with the
   activity of its own standby simulation), against the 5 uW that the architecture budgets and the
   50 uW stretch row. Leakage is 0.76 uW of it. The clock gate stops only the band search and lock
   detector (123 registers), while the register block, the sequencer and the synchronisers (143
   registers) and their part of the tree keep running on clk_ref: 58 uW in the tree and 46 uW in
   the registers' clock pins. The register block is now clocked only in reset and through APB
   accesses, and the sequencer and the clk_ref side of the synchronisers stop once standby has
   settled (16 reference cycles after it is entered), each through a clock gate of its own. The
   flow bench on the gated logic then gave 16.0 uW in standby, 0.79 uW of it leakage, and
   0.83 mW in tracking (one run of the code of 3ce654c, outside CI), with setup slack down from
   +18 to +4.7 ps on the same clk_sd path into the accumulator.

Logic clock gating
------------------

The gated register block never took its reset values in the logic bench
   With the registers clocked only through APB accesses, the band-gap case searched from band 8
   up to band 12 and never failed, and div_n and the weight read 0. Verilator starts every signal
   at 0, so the synchronised reset of the clk_ref side never falls and its asynchronous branch
   never runs, and with no clock edge during reset the registers kept 0. In silicon the reset
   needs no clock, but a register block that resets only on a falling edge is fragile at power-up
   too. The register gate now also opens while the clk_ref side is in reset, and every case of the
   logic bench passes again.

   the registers' clock pins. Not mended yet.

Layout fault of the logic's flow
--------------------------------

Floorplans and pin placements that closed
   We planted slips in patched copies of the flow and ran the flow bench on each. A core ten
   times as tall as it is wide closed every row (setup +31.4 ps at the slow corner, hold +18.9 ps
   at the fast one, no routing violation). So did a core sized for 3.5% utilisation with the
   placement density left at 0.5 (setup +19.8 ps, hold +17.8 ps), because the placer kept the
   cells together in a 16,552 um2 core. Lowering the density to 0.05 as well spread them over the
   core. The repair after global routing then ended at -79 ps, but the routed netlist with its
   extracted parasitics met setup by +2.2 ps, and the bench took 1,578 CPU-s and 7.7 GB in the
   detailed router. The slip kept as the layout fault spreads them further, at 3% and 0.035
   (setup -24.3 ps at the slow corner, 1,620 CPU-s). Pins on M2 and M3 in place of M4 and M5
   closed with setup +24.1 ps. Two hand-placed clock pins drawn 96 nm wide and 48 nm apart on M4
   overlapped, and the flow still closed with no violation (setup +16.3 ps), because the detailed
   router does not report a conflict between two fixed shapes.

Pin slips that stopped the flow
   A core ten times as wide as it is tall left 139 pin slots on its 14.9 um right edge for the
   analog side's 148 pins, and the pin placer stopped the flow (PPL-0111). Two pins placed by
   hand at one position stopped the global router (GRT-0080). Neither is a catch. Pin thickness
   set by ``set_pin_thick_multiplier`` in the pin constraints had no effect, because the stock
   flow places the pins in a later OpenROAD run, which does not keep that setting.

The setup margin of the flow's repair does not reach the routed slack
   The routed logic meets clk_sd's 0.6 ns at the slow corner by only 3.8 to 4.9 ps, on the path
   from early_sd into the accumulator, and the figure moved by about a picosecond between runs of
   the same code (3.8 ps in the release run of 044b942, 4.7 ps in the CI run of e846f86). The
   repair after the tree works to SETUP_SLACK_MARGIN, and raising it from 10 to 40 ps left the
   routed slack at +4.9 ps (one flow bench run of 32859cb's code with the change, outside CI),
   because the routed wires take back what the repair gains before routing. The margin stays at
   10 ps.

The accumulator's direction came first in its prefix
   The routed logic met clk_sd at the slow corner by 3.8 to 4.9 ps in three runs and missed it by
   0.7 ps in a fourth, the release run of 32859cb. The flow is not repeatable from one folder to
   another: the RTL's paths reach the synthesised netlist as attributes, and one run's netlist had
   six more output buffers, from which every later step differed. The worst path ran from early_sd,
   which chose between carry and borrow in the first gate of the accumulator's prefix, through the
   prefix and the flips into acc. Both prefixes are now built, and early_sd only picks the added or
   the subtracted value at the end. Yosys proved the module equivalent to the one before (equiv_make
   and equiv_induct over the flattened module, 388 of 388 cells proven), and the flow bench gave
   +25.3 ps of setup slack at the slow corner, now on a path from acc into acc, with 5,338 cells
   (one run outside CI, on a copy of 32859cb with the change).
