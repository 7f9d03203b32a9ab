# Time step too small at a comparator decision

**Symptom.** The calibrate bench at tt, seed 1, stopped at 154.4 ns with
"Timestep too small, cause unrecorded", 0.35 ns into the first decision on
unary cell 1, after the five decisions on the reference had passed. The stop
was repeatable, with and without pivtol=1e-22. Gear integration with reltol
1e-4 ran through it at twice the CPU time.

**Cause.** Not found. The stop falls while the StrongARM regenerates and the
sequencer's bridges see no edge, so no element is recorded as the cause.

**Fix.** The sign-off options use trapezoidal integration (method=trap). The
same run passed 200 ns, and the step deck at tt took 17 % fewer time points
than with gear; its held levels agree with the gear run within 5 nA and its
waveforms within 9 uA on the fastest edges.
