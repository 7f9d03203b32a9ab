# Start-up runs stopping after CAL_DONE on a sine clock

**Symptom.** The first run of `make startup` (the whole dac8 from a cold
supply ramp, IREF 1 us late, three corners, seeds 1 and 2) drove CLK from a
250 MHz sine that ramps with VDD, for the whole run. Every run reached
CAL_DONE with CAL_OK high, but four of the six (tt seed 2, ss_cold seeds 1
and 2, ff_hot seed 2) then stopped with "timestep too small", 27 to 650 ns
after CAL_DONE, so their trim codes and per-cell currents were never read.

**Cause.** Not isolated to one device. The stops came only after CAL_DONE,
with the data path running: the clock gate, the decoder's flip-flops and the
switch drivers then switch on the sine's slow edges (about 1.2 ns from 10 to
90 %), and the time-step control failed in that phase. The calibrate bench,
which uses the same sine through the calibration and hands over to a square
clock of 50 ps edges before the data path runs, did not stop there in
run I.

**Fix.** The startup bench hands the clock over the same way: the sine until
the last CLK period that starts before 3000 ns, which is earlier than the
first run's earliest CAL_DONE (3442 ns at ff_hot), then the calibrate bench's
square clock. In run S all six runs completed with CAL_OK high (README,
section 2.1). The square clock about doubled a run's CPU time,
from 1389 and 1497 s to 2497 to 2904 s; `make startup` is outside the
sign-off, so this costs nothing in CI.
