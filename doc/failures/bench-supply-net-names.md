# Macro unpowered in the first whole-DAC run

**Symptom.** The first step bench at tt ran to its end with both output
currents and VL at zero. The measurement rejected the record because the 0 to
255 step was missing.

**Cause.** The bench's supply nets were named VDD and VDDA, as the parameters
that carry the corner's supply voltages. On the long dac8 instance line ngspice
replaced both nets by the parameter text, so the macro's supply ports were tied
to two floating nets named {vdd} and {vdda}. Shorter instance lines with the
same net names were not affected.

**Fix.** The benches name their supply nets DVDD and AVDD. The measurement's
rejection of a record without the applied step is what caught it.
