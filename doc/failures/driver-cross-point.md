# Switch gates crossing at VDD at tt and ff_hot

**Symptom.** The common-source node VCS of a 16-LSB cell rose 43.1 mV at tt
and 55.7 mV at ff_hot while its switch pair turned over, and fell 28.4 mV at
ss_cold (driver_tr on the bias generator's VL). The gates crossed at 1.180,
0.992 and 1.317 V.

**Cause.** VCS keeps its level when the gates cross at VDD less the difference
between the switch VGS at the whole and at half the cell current. With both
gates swept together on a steering cell and the bias generator, that level is
1.155, 1.041 and 1.268 V at tt, ss_cold and ff_hot, about 40 to 50 mV below
VDD at each corner. The crossing was set by when each output stage starts to
conduct. The pull-up starts once its predriver has fallen |Vtp| below VDD. The
pull-down to VL starts only once its gate passes VL plus a threshold raised by
body effect, 74 % of VDD at ss_cold and 83 % at ff_hot, so at ff_hot the
falling gate left VDD only after the rising one had arrived. Resizing the
predrivers, the output stages and the neutralising capacitors moved all three
corners together. The best of about 30 sizings still left 37 mV (VCS rising at
ff_hot and falling at ss_cold).

**Fix.** Each gate has a second pull-down to VSS: an NMOS driven by the
predriver, in series with a PMOS whose gate is on VL, which stops conducting
near VL + |Vtp|. It starts at an ordinary threshold, as the pull-up does, so
the cross-point keeps its distance from VDD at every corner, and the pull-down
to VL still sets the low level. The predrivers, pull-up, pull-down and
neutralising capacitors were then resized for the new timing. The results
from driver_tr are given below.

| Corner | Cross-point | VCS rise | VCS fall | Gate fall | Highest switch drain |
|---|---|---|---|---|---|
| tt | 1.140 V | 12.2 mV | 21.2 mV | 263 ps | 1.211 V |
| ss_cold | 1.004 V | 2.6 mV | 26.6 mV | 241 ps | 1.028 V |
| ff_hot | 1.272 V | 22.7 mV | 19.5 mV | 244 ps | 1.388 V |
| ff_hot, VDD 1.08 V | 1.029 V | 16.5 mV | 13.5 mV | 253 ps | 1.164 V |
| ss_cold, VDD 1.32 V | 1.247 V | 5.2 mV | 29.0 mV | 248 ps | 1.253 V |

Before the change the same rows read 50.3 mV of rise at ff_hot with VDD
1.08 V and 32.0 mV at ss_cold with VDD 1.32 V. The gate fall is slower than the
148 ps of the first cut because the falling gate now leaves VDD gently across
the crossing. The upper part of the gate charge now goes to VSS instead of VL.
