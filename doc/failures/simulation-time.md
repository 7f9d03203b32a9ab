# Whole-DAC transient far over its CPU budget

**Symptom.** The first step bench had used 16 CPU-minutes without finishing.
A 200 ns slice of the same deck took 256 s.

**Cause.** Three effects added up. ngspice lowers the truncation-error
tolerance trtol from 7 to 1 whenever an XSPICE device (here the sequencer's
bridges) is present. The tight reltol of 1e-4 doubled the Newton iterations.
And every 250 MHz clock edge cost about 86 iterations of the whole netlist,
because the 19 drivers and 8 flip-flops toggle even while the data path is held
in reset during calibration.

**Fix.** `set xtrtol=7` restores the normal tolerance, reltol stays at the
default, and the maximum step is 500 ps between events. The decoder and the
drivers now get their clock through a kit clock gate that opens when the data
path leaves reset, which also saves their power during calibration. An 80 ns
slice then took 32 s without the clock gate and 12 s with the clock stopped.

The slow and cold corner stays the costliest. Run A stopped its ss_cold step,
zout and calibrate benches at their 60 and 90 minute limits, and a separate
step run at ss_cold had used 72 CPU-minutes for 3.4 us of simulated time
without finishing (run B). The limits are now 240 minutes; the whole sign-off
is still far over its CPU budget, which stays open in signoff/pending.
