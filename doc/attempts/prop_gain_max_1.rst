In-lock proportional gain, attempt 1: DN units larger than UP
=============================================================

The DN units were made 1.3, 1.5 and 1.75 times the UP units, so that the net kick of equal pulses
would vanish without a stretch on DN (pfd_prop bench, schematic). At 1.75 times the in-lock gain
read 1.49 to 1.72 times the sweep mean at tt, 1.51 at ss_hot and 3.1 at ff_cold, against the
project's 1.2, and at ss_hot the kick followed the landing phase (+0.1 ps a cycle at fine 80,
-1.1 ps at fine 60.5, a zero offset of +6.5 ps). Not kept. The analysis is in doc/failures.rst,
under "Larger DN units made the kick follow the landing phase" and "In-lock gain above the mean".
