# Comparator preamp gain collapsed at ff_hot

**Symptom.** A single resistive-load preamp stage gave a gain of only 3 to 4.3
at ff_hot, and 1.6 with a larger load.

**Cause.** The tail current is set by (VDD - VGS) / R and rises about 20 % at
ff_hot. The input pair's gate sits only about 0.22 V below VDD, so the larger
load drop pushed the pair out of saturation.

**Fix.** Two stages, each with a drop of about 0.23 V. The total gain is 16.4
at tt, 20.8 at ss_cold and 13.5 at ff_hot.
