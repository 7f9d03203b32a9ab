# stack_op stops on the extracted array

**Symptom.** With the drawn array extracted in place of its schematic,
stack_op at tt stopped with "no such vector as src" and printed no margin.

**Cause.** The source margin reads [vdss] from the schematic device
xarray.xu1s. The extraction holds 399 single-finger devices numbered in
Magic's order, so that device name no longer exists.

**Fix.** VDsat is read from a probe unit in the bench, one finger of the
unit's size whose gate and drain copy VBN and the array unit's drain through
followers, so no extraction renames it. trim_step reads its four trim source
margins the same way, with a probe of each trim source's length.

**Probe on VBN.** The first probes had their gates on VBN itself. In
trim_step their gate area and their drain overlap, which followed the trim
drains, disturbed the node the bench measures: the VBN step read 0.067 mV at
tt with the probes on VBN and 0.041 mV with their gates on a copy of VBN
(`signoff sim` of trim_step at tt on the schematic array). The probes now
load neither VBN nor the drains. The margins did not change (0.064 V for the
trim sources, and the four stack_op margins at every supply crossing at tt).
