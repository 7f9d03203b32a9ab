# Comparator memory with a 4 ns reset

**Symptom.** With a calibration step of two CLK periods, every unary cell
ended at its reset code 8 (calibrate, tt, both seeds), and the per-cell
currents kept their untrimmed spread of 0.36 LSB. A probe run of the first
searches showed cell 3 starting 4 mV (0.26 LSB) below REF: the comparator
answered the first trial correctly, then, after one decision of 1, answered 1
again with +0.16 mV and +2.03 mV at its input.

**Cause.** The comparator clock was low for only 4 ns between decisions. The
comparator bench had run with 16 ns of reset, and the first cut's sequencer
gave it 8 ns. A shorter reset leaves part of the previous decision in the
comparator, which acts as about 2 mV of hysteresis.

**Fix.** A step of three CLK periods: the comparator clock is low for 8 ns
while the trim change settles and high for 4 ns. The search takes 1.37 us
instead of 0.91 us.
