# Slow and cold corner three times as costly as typical

**Symptom.** The first 120 ns of the step deck took 497 s at ss_cold against
186 s at tt, with the same 1,837 time points and 8,542 Newton iterations.
Whole runs at ss_cold had cost two to three times the typical ones in every
calibrating deck.

**Cause.** ngspice's `rusage all` put 273 s of the ss_cold run into matrix
factorisation, against 19 s at tt, with the device load only 25 % dearer.
Sparse 1.3 treats a pivot below its absolute threshold (pivtol, 1e-13 by
default) as unusable and orders the matrix again from that row during the
factorisation. At -40 C several diagonal entries of the PSP devices fall below
1e-13, so nearly every factorisation reordered part of the matrix. Flushing
denormal numbers to zero changed nothing, which ruled out slow floating point.

**Fix.** The sign-off options set pivtol=1e-22. The same 120 ns at ss_cold then
took 180 s, with factorisation at 16 s, the same time points and iterations,
and a record equal to the first one in every printed digit.

KLU factored the same ss_cold run in a third of Sparse's time. With mismatch
at ss_cold it printed singular-matrix warnings at the internal source node of
a PSP device in comparator_tr, in a run that failed for another reason (the
bench's enable timing). The sign-off keeps Sparse rather than rely on results
reached through such warnings.
