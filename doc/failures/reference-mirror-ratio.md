# Full scale 5.5 % low from the reference mirror

**Symptom.** Every unit source gave 9.45 uA instead of 10 uA at tt, so the full
scale was about 5.5 % low (stack_op at tt, first bias).

**Cause.** The diode-connected reference units sat at a VDS of 0.81 V against
0.30 V for the array units under their source cascodes. The channel-length
modulation of the 1.35 um devices turned that difference into a ratio error.

**Fix.** A 2-finger source cascode on VBC was put over the reference units, so
their drains sit at the array's 0.3 V. The cell current rose from 166.9 uA to
176.4 uA including the keep-alive current (stack_op at tt).
