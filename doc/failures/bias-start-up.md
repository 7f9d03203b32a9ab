# Bias slower than the sequencer's wait

**Symptom.** The bias_start bench ramps both supplies and IREF from zero in
100 ns with the control ports at their reset levels. On the first cut the REF
and unary cell currents came within 1 % of their final values only 1.06 us
after the ramp started, at tt, while the sequencer begins its REF search
1.02 us after reset release. A reset released with the supplies would have
trimmed REF on currents still a few per cent low.

**Cause.** IREF alone charges the 12 pF of array gates on VBN, which takes
about 0.5 us. The source cascodes cannot conduct before VBC is up, and VBC was
charged by a single 10 uA mirror finger into the cascode gates of all 21 cells.

**Fix.** A start-up booster on VBN (an hv NMOS from VDDA, turned on by a weak
pull-up until a detector unit sees VBN above about 0.6 V) and a VBC branch of
four fingers at 40 uA with the replica scaled to match. The cell currents now
settle in 378, 511 and 535 ns at tt, ss_cold and ff_hot (run C), and the wait
was shortened to 80 steps of 8 ns (640 ns). The bias_start row holds the
settling time under 600 ns.
