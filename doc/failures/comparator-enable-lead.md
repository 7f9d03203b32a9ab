# Comparator bench enabled 4 ns before its first decision

**Symptom.** At ss_cold with mismatch, comparator_tr failed at both seeds: the
forcing decision of a trial came out 0 with its input 0.5 LSB above the
threshold found by the search (-0.26 LSB at seed 1).

**Cause.** The bench raised the comparator's enable 4 ns before the first
clock. The preamp's bias, fed through its 68 kohm resistor, had not settled at
-40 C by then, so the first decision of each run had its own threshold. The
sequencer raises the enable 20 ns before its first decision (the handover
step and one reset).

**Fix.** The bench's enable leads the first clock by 20 ns. Both seeds then
give offsets of -0.016 and 0.065 LSB at ss_cold, and the hysteresis is
unchanged (-0.021 LSB).
