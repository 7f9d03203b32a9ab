# Slow drift of every cell current after calibration

**Symptom.** In the calibrate bench the sum of the two output currents, which
holds every cell and keep-alive current, fell from 3208 uA to 3165 uA over the
1 us ramp that follows CAL_DONE (calibrate, tt seed 2). The drift bowed the
sampled ramp against its end-point line: the ramp read an INL of 0.77 and
1.07 LSB at tt and 0.82 and 1.54 LSB at ff_hot (run A), while the static
transfer summed from the per-cell currents of the same runs read 0.10 to
0.22 LSB.

**Cause.** VBN was taken from the reference diode through a 10 kohm rppd
filter. During calibration VBN sat 2 to 3.4 mV above its operating point and
2.3 mV above the diode node, so about 0.23 uA flowed on average from the array
gates back through the filter; VBC followed through the PMOS mirror, 8 to
10 mV high. The cell currents were 2 to 3 % high while every cell was trimmed,
which does not matter to the search because it compares cells at the same
moment, and relaxed with a time constant near 300 ns once the calibration
stopped (probe run of calibrate at tt seed 2 on the first cut, with VBN, VBC,
VL and the source-cascode currents saved). The same data path started from
its operating point with the control ports held by sources showed no drift,
so the lift comes from the calibration, not from the switching data path.

**Fix.** VBN is the diode node itself, behind a 65 ohm rppd. The same average
current then lifts VBN by about 1.4 mV (the diode's 6 kohm), and VBN recovers
in about 70 ns (the diode on 12 pF). The filter capacitor went with the
filter.

**Second fix.** The first whole run after that fix (the `.ci/run` of commit a88fe03) met the rows at
ff_hot (0.17 and 0.18 LSB) and at ss_cold (0.43 and 0.43 LSB), but tt seed 1
read 1.22 LSB against 0.21 LSB from its per-cell currents. There the sum of
the output currents fell from 3207 to 3161 uA with a time constant of about
95 ns after CAL_DONE; at seed 2 it rose by 8 uA. Near code 0 the differential
output is minus the whole sum, so a settling sum of 46 uA (2.3 LSB of the
differential output) bows the ramp although the cells are matched, and the
ramp started 42 ns after CAL_DONE. The sequencer now waits 40 steps (480 ns)
after the last trim, with the comparator off, before it raises CAL_DONE. The
calibrate bench at tt then read 0.21 and 0.19 LSB, equal to its per-cell
figures (run F). The cause of the lift during calibration was not found then.

**Cause of the lift.** The lift came from the trim switches: a trim source
switched off at its drain left saturation, and its gate charge moved VBN
(the note on trim switching). With the trims steered, toggling all four bits
of one cell moves VBN by at most 0.064 mV, another cell settles within
0.01 LSB 1.06 ns after the toggle and the toggled cell within 0.01 LSB of its
new value after 2.33 ns, at the worst of tt, ss_cold and ff_hot (trim_step).
The 480 ns wait before CAL_DONE is no longer needed for this lift.
