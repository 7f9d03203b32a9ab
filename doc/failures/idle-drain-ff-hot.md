# Idle switch drain above the lv rating at ff_hot

**Symptom.** With the first steering-cell sizes (2 um output-cascode fingers,
keep-alive sink near 1/14 of the cell current) the idle switch drain of a
16-LSB cell reached 1.37 V at ff_hot in the stack operating point.

**Cause.** The output cascode ran in strong inversion at 85 C on top of a VCS
near 0.91 V, so the idle drain rose well above the conducting one.

**Fix.** The output cascode was widened to 6 um a finger, the keep-alive sink
set to about 1/10 of the cell current and the switch narrowed to 2 um, with the
VBOC shift set for a switch margin of 0.10 V at ff_hot. The drain then read
1.319 V. Correcting the mirror ratio of the reference diode later raised every
cell current by about 5 %, and the drain to 1.329 V (stack_op at ff_hot). The
row idle_drain keeps this open.
