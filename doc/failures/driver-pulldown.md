# Switch gate too slow to fall at ss_cold

**Symptom.** With the driver's pull-down to VL at L 0.13 um the switch gate took
653 ps to fall at ss_cold, with VL at 0.48 V.

**Cause.** The short-channel threshold plus body effect left almost no gate
drive from VDD - VL. A sweep at 0.6 V of gate drive with the source 0.48 V
above the body gave 1.4 uA/um at L 0.13 um against 8.3 uA/um at L 0.3 um.

**Fix.** The pull-down is 48 um wide at L 0.3 um, wider than the 32 um switch.
The fall is then 135 to 148 ps at the three corners (driver_tr).
