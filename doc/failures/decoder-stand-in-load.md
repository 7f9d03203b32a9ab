# Driver sized on a stand-in load twenty times too small

**Symptom.** The first driver met its edge rates into the stand-in switch
(4 um, L 0.13 um) but the real 16-LSB switch pair has about twenty times that
gate area (a 32 um switch and a 16 um dummy at L 0.3 um on each output).

**Cause.** The stand-in was chosen before the steering cell existed.

**Fix.** The driver was resized and every driver figure is now taken into the
real steering cell on the real bias generator (driver_tr).
