# Trim bits moved VBN and every cell current

**Symptom.** Toggling the four trim bits of one cell lifted VBN by 2.76 mV at
tt (2.59 mV at ss_cold, 2.96 mV at ff_hot) and moved the current of a
neighbouring cell by 2.70 % (0.48 LSB), which relaxed over 336 ns to within
0.01 LSB (307 and 370 ns at ss_cold and ff_hot). These are the first cut's
trim switches run through trim_step with its holds stretched to 1 us, since
the 200 ns holds of the bench end before the current settles. The calibrate
bench saw the same lift as a drift of every cell after the searches, and the
sequencer waited 480 ns before CAL_DONE to let it pass.

**Cause.** Each trim source reached the cell's source node through one lv
NMOS switch. With the switch open, the trim source's drain fell to VSS, so the
device left saturation (VDS - VDsat down to -0.23 V) and its gate charge
changed. The fractional trims are long devices (up to L 13.6 um), so the trim
gate area of a unary cell exceeds that of its 15 units, and the charge moved
VBN by millivolts that only the reference diode's 6 kohm on 12 pF could
restore.

**Fix.** The trim current is steered by an lv NMOS pair, either into the
cell's source node or into the source of a small hv NMOS cascode on VBC that
drains to VDDA. That dump node sits 4 to 35 mV above the cell's source node,
so the trim source stays saturated in both states. A local inverter makes the
complement, and two skewed drivers (weak pull-up, long pull-down) give the
pair gate edges of 0.2 ns rising and 0.5 ns falling that cross high. A single
inverter driving one switch directly, tried first, left a gap in which the
trim drain fell to 0.14 V and lifted VBN by 0.20 mV at tt. Fast edges on
4 um switches injected enough charge into the source node to lift VBN by
0.16 mV through the unit drains.

With the steered trim, trim_step gives:

| Corner | VBN step | Neighbour change | Neighbour settled to 0.01 LSB | Toggled cell settled to 0.01 LSB | Lowest trim source margin |
|---|---|---|---|---|---|
| tt | 0.044 mV | 0.052 LSB | 0.99 ns | 2.18 ns | 0.063 V |
| ss_cold | 0.046 mV | 0.057 LSB | 1.04 ns | 2.33 ns | 0.020 V |
| ff_hot | 0.064 mV | 0.074 LSB | 1.06 ns | 2.30 ns | 0.050 V |

The row trim_vbn_step holds the VBN step at 0.2 mV and the row
trim_source_saturation the trim source margin above zero. The steering costs
eight devices a trim more than the first cut, 520 in the whole DAC: the
bias_start bench took 184 s of CPU time at tt against 137 s.
