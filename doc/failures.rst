Design failures
===============

Each failure met while building the first loop, with its cause and the fix. They are grouped by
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

Ring
----

Band step of 10.3% with 27 fF units
   Unit raised to 29.5 fF for about 11% at 4 GHz.

Rest load of the proportional bank pulled 4 GHz off its band
   The real bank loads each node with about 78 fF at rest, which moved band 4, fine 64 from 4.00 to
   3.78 GHz and left ss_hot with little room at 5 GHz. The ring's fins went from 130/170 to 140/182.

Proportional units
------------------

Balanced UP and DN sped the ring up
   A gate capacitor leaves early and returns late on a 15 ps plate edge, so UP pulses stretched
   and DN pulses shrank (2.2 ps a cycle). A slow-rise, fast-fall buffer on up and the reverse on dn
   bring tt to 0.35 ps a cycle. This overcorrects at ss_hot (1.25 ps a cycle, 7 ps of net DN), which
   is still open.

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

Output buffer
-------------

Bench clock too weak to swing the ring node
   The stand-in driver did not reach the rails at 4 GHz. The bench driver's last stage was enlarged.
