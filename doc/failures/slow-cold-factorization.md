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

KLU, which had failed the operating point at ss_cold in the first cut, now
passes it in the step deck with trapezoidal integration, and factors in a
third of Sparse's time. The sign-off uses KLU with the lower pivtol kept for
Sparse. The first 120 ns of the step deck then took 103 s at tt and 111 s at
ss_cold, against 119 s with Sparse at tt, with records equal within 0.1 nA.
