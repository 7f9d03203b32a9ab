# Cascode bias followed VDDA

**Symptom.** At ss_cold with VDD at 1.08 V and VDDA at 3.63 V the source
cascode's margin was 0.0456 V against 0.05 V, and at ff_hot with VDD at
1.32 V and VDDA at 2.97 V the switch margin was 0.0999 V against 0.1 V
(stack_op at the supply crossings). VBC moved by 16.8 mV between the two VDDA
limits at ss_cold.

**Cause.** The PMOS mirror that feeds VBC, VBK and VBOC took its current from
two array units whose drain sat about 2 V up, on the PMOS diode, and fed its
outputs from short (L 1 um) hv PMOS. Both saw a VDS that follows VDDA. The
units at L 1.35 um carried most of the error: making them long alone cut the
VBC shift to 5.7 mV, making the PMOS long alone only to 15.3 mV.

**Fix.** The mirror's sink is one device of L 5.4 um and the PMOS run at
L 2 um. VBC then moves 4.3 to 4.5 mV over the VDDA range at every corner.
A VBC cascode on the sink, tried first, moved VBC by only 1.8 mV, but the
mirror then needs a start-up path of its own (a booster on VBC or a small
uncascoded sink). With either, the operating point of the core with 19
drivers failed at ff_hot or hung in a transient operating point at ss_cold.
The long sink converges by gmin stepping at every corner.

The sink no longer copies the units exactly, so its current is 20.1 to
21.8 uA over the corners, and VBC was set again. The first cut's VBC replica
placed the unit drains at I x R, which left them 44 mV lower at ff_hot than
at ss_cold while the units' VDsat goes the other way, so the source margin at
ff_hot and the cascode margin at ss_cold (VDD 1.08 V) could not both exceed
0.065 V. The replica now sits on six array units in triode plus about
5 kohm. Both margins are then near 0.09 V:

| Row | Worst crossing | Before | After |
|---|---|---|---|
| stack_source_margin | ff_hot, VDD 1.08 V, VDDA 2.97 V | 0.063 V | 0.085 V |
| stack_cascode_margin | ss_cold, VDD 1.08 V, VDDA 3.63 V | 0.046 V | 0.089 V |
| stack_switch_margin | ff_hot, VDD 1.32 V, VDDA 2.97 V | 0.100 V | 0.104 V |
| stack_output_cascode_margin | ff_hot, VDD 1.32 V, VDDA 3.63 V | 0.149 V | 0.176 V |

Each of these rows is now judged at the four supply crossings of every
corner.
