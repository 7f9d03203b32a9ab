# Comparator memory with a 4 ns reset

**Symptom.** With a calibration step of two CLK periods, every unary cell
ended at its reset code 8 (calibrate, tt, both seeds), and the per-cell
currents kept their untrimmed spread of 0.36 LSB. A probe run of the first
searches showed cell 3 starting 4 mV (0.26 LSB) below REF: the comparator
answered the first trial correctly, then, after one decision of 1, answered 1
again with +0.16 mV and +2.03 mV at its input.

**Cause.** The first comparator bench ran with 16 ns of reset, 150 fF on each
input and ideal cell currents, so it could not show this. comparator_tr now
runs at the sequencer's timing on the calibration bus as dac8 loads it, with
steering cells on unit sources and the bias generator, and forces the opposite
decision with a trial 1 LSB away before each trial. The hysteresis it prints is
given in the following table, in LSB.

| Reset | tt | ss_cold | ff_hot |
|---|---|---|---|
| 8 ns | -0.009 | -0.021 | -0.003 |
| 4 ns | -0.185 | -0.261 | -0.123 |
| 4 ns, forced decision held 8 ns, trial current stepped 0.6 ns after it | -0.003 | -0.003 | 0.000 |

The last row (tforce 8 ns and tlead 7.4 ns in the deck) gives the previous
trial 7.4 ns to settle while the comparator still resets for only 4 ns, and
leaves at most one search step (0.003 LSB). The StrongARM therefore keeps
nothing. The memory is the previous trial still settling through two poles in
series: the sense node CALA, about 0.9 ns at tt (the sense resistor on the
calibration switches, the wire and the preamp input), and the first preamp
stage, about 1.4 ns (its 24.5 kohm loads on the second stage's input). At the
clock rise 4 ns after a 1 LSB (15 mV) step at tt, CALA is 0.17 mV from its
final value and the first-stage output 6 mV from its own, 1.4 mV referred to
the input, where one trim step is 1.9 mV.

**Fix.** The step stays at three CLK periods, 8 ns of reset and 4 ns to
decide. The row comparator_hysteresis holds this timing within 1/32 LSB at
every corner. Three changes of the comparator were tried for a 4 ns reset and
none was kept. Their hysteresis and the comparator's own supply current at tt
(comparator_tr with treset 4 ns) are given in the following table.

| Change | tt (LSB) | ss_cold (LSB) | Supply at tt |
|---|---|---|---|
| none | -0.185 | -0.261 | 55.3 uA |
| 1. PMOS switches across both preamp outputs, closed from the decision (SET or RST high) to the next reset | -0.097 | not run | 56.9 uA |
| 2. as 1, with CALA and CALB shorted in the same way | -0.050 | -0.073 | 57.3 uA |
| 3. as 2, with the first stage on half the load resistance and twice the tail current | -0.023 | -0.038 | 75.8 uA |

The third change still misses 1/32 LSB at ss_cold and draws a third more
current. A step of two periods needs a sense node that settles faster (less
capacitance on CALA, which is mostly the calibration switches of the steering
cells, or a lower sense resistance at the cost of offset) as well as a faster
first preamp stage.
