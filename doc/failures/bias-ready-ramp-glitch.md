# Bias-ready high while the supplies ramp

**Symptom.** In the first cut of the bias-ready detector, bias_start (IREF
absent and normal, tt) showed BRDY following the 100 ns VDD ramp up to
0.36 V, about 0.7 of VDD while VDD was near 0.5 V. A sequencer that leaves
reset early in the ramp could take that as a ready bias.

**Cause.** The level-shift node X had only weak, long lv PMOS loads to VDD,
and they lagged the ramp, so the output inverter saw a low input and drove
BRDY up with VDD. The hysteresis load, a PMOS gated by BRDY, coupled BRDY
back towards VDD as well. With a capacitor alone on X, BRDY still reached
0.42 to 0.48 of VDD.

**Fix.** A 54 fF MIM from X to VDD holds the inverter input at VDD through
the ramp, and the hysteresis moved to an NMOS leg (an hv NMOS gated by the
timer in series with an lv NMOS gated by BRDY). The highest BRDY during the
ramp then read 0.044 to 0.098 V at the three corners and at ff_hot with VDDA
2.97 V, and the trip points barely moved.
