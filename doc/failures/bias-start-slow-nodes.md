# Bias start-up slowed by the wider cells

**Symptom.** After the trim steering, the long bias mirror and the wider
output cascodes and keep-alive sinks went in, the cell currents came within
1 % of their final values 553 ns after the supply ramp at tt and 633 ns at
ss_cold, against 378 and 511 ns before (bias_start, limit 600 ns).

**Cause.** Three nodes came up late. VBK and VBOC were charged by 10 uA
branches into three times the gate area of the first cut: at ss_cold VBK was
at 0.30 V of its 0.82 V and VBOC at 0.98 V of its 1.76 V 400 ns after the
ramp started. VBC came up after VBN had passed its final level, so until the
reference cascode conducted, IREF kept charging the array gates, and VBN
overshot by 22 mV at tt and relaxed through the reference diode with a time
constant near 80 ns.

**Fix.** The VBK and VBOC branches carry 40 uA, with the VBK diode and the
whole VBOC replica scaled by four. A second booster charges VBC from the same
start-up signal as VBN, so the reference diode conducts early and VBN
approaches its final level from below. The detector was lengthened from
L 1.35 um to L 2.2 um, so it lets the boosters go nearer the final VBN and
the diode-limited tail is shorter. The bench then gives 516, 473 and 536 ns
at tt, ss_cold and ff_hot.
