# Low rail VL: a sinking PMOS follower does not fit

**Symptom.** VL must sit near 0.37 V at ss_cold, 0.14 to 0.16 V below the
conducting VCS. A PMOS source follower that sinks the pull-down charge would
need its gate below VSS, because the lv PMOS needs over 0.5 V of VSG there.

**Cause.** The low rail is too close to VSS for a PMOS follower at the slow,
cold corner.

**Fix.** VL comes from an NMOS switch-replica follower with a 300 uA sink and
51 pF of MIM capacitance. A first sink of 100 uA was below the 140 uA that 19
pull-downs dump on average when the code toggles every period, so VL could
climb; it was raised to 300 uA. The bump on a full-scale step is 12.8 mV, but
VL recovers with a time constant of 12 to 18 ns, not within one period
(core_settle at all three corners).
