In-lock proportional gain, attempt 3: each weight in three staggered groups
===========================================================================

Each weight of the proportional bank was split into three groups that take the same pulse 14 to
23 ps apart, a two-inverter delay between groups, to average the ripple of the advance per ps of
pulse over one stage delay. The in-lock gain read 1.17 times the sweep mean at tt and 1.12 at
ff_cold, but 1.30 at ss_hot, where the 23 ps spacing does not reach the ripple's second harmonic
(pfd_prop bench, schematic). At ff_cold the bench's 5 ps step stopped ngspice on "timestep too
small" within the first pulses, and the bank had about three times as many devices to simulate,
so it was taken out (doc/failures.rst, "In-lock gain above the mean"). More groups, 7 to 10 ps
apart, or a bank driven from the ring's own stage delay would be the next design.
