# Slow drift of every cell current after calibration

**Symptom.** In the calibrate bench the sum of the two output currents, which
holds every cell and keep-alive current, fell from 3208 uA to 3165 uA over the
1 us ramp that follows CAL_DONE, and was still falling at its end (calibrate,
tt seed 2). The drift bows the sampled ramp against its end-point line: the
ramp reads an INL of 0.77 and 1.07 LSB at tt and 0.82 and 1.54 LSB at ff_hot,
while the static transfer summed from the per-cell currents of the same runs
reads 0.10 to 0.22 LSB. The rows function_typical, function and inl stay open
on it.

**Cause.** Not yet isolated. The drift starts when the data path leaves reset
and decays over several hundred nanoseconds, which matches the time constant
of VBN (about 16 kohm of filter and diode resistance on 12 pF of array gates
and MIM). Every path into VBN is capacitive: the gate-drain capacitance of the
VL sink (180 um on VBN, with VL moved by the driver pull-downs) and of the
unit sources under the switching cells.

**Fix.** Open. The next step is to probe VBN, VBC and VL through the ramp, then
to bias the VL sink from its own diode rather than from VBN and to raise the
VBN decoupling if the coupling is confirmed.
