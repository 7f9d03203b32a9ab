# stack_op stops on the extracted array

**Symptom.** With the drawn array extracted in place of its schematic,
stack_op at tt stopped with "no such vector as src" and printed no margin.

**Cause.** The source margin reads [vdss] from the schematic device
xarray.xu1s. The extraction holds 399 single-finger devices numbered in
Magic's order, so that device name no longer exists.

**Fix.** VDsat can be read from a probe unit in the bench, with its gate on
VBN and its drain on the 0.3 V spare node, which no extraction renames. A
copy of stack_op with that probe gave the same five margins at tt on the
schematic and on the extraction (source 0.114 V, cascode 0.237 V, switch
0.157 V, output cascode 0.330 V, idle drain 1.149 V). benches/stack_op.sp
itself still reads the schematic device.
