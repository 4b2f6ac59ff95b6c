In-lock proportional gain, attempt 2: equal units with a stretch on DN
======================================================================

Equal UP and DN units, with DN's input NAND taking dn through two small inverters (2 and 4 fins),
so that the DN units release about two gate delays late. This is the design kept. In the
clean-clone CI run of aa97854 the in-lock gain read 1.39 times the sweep mean at tt, 1.24 at
ss_hot and 2.04 at ff_cold against the project's 1.2 (pfd_prop bench, schematic). The cause is a
ripple of 20 to 26% in the ring's advance per ps of pulse with the ring's 42 ps stage delay, which
the landing-phase sweeps cannot see (doc/failures.rst, "In-lock gain above the mean").
