# Whole-DAC transient far over its CPU budget

**Symptom.** The first step bench had used 16 CPU-minutes without finishing.
A 200 ns slice of the same deck took 256 s. After the first fixes below, the
first whole sign-off (run A) still took 489 CPU-minutes, stopped its ss_cold
calibrate, step and zout runs at their time limits, and did not finish inside
CI's 120 minutes.

**Cause.** ngspice lowers the truncation-error tolerance trtol from 7 to 1
whenever an XSPICE device (here the sequencer's bridges) is present, and a tight
reltol of 1e-4 doubled the Newton iterations. Each of the 1,824 PSP devices is
evaluated at every time point, about 11.5 ms an iteration at tt, so the cost is
set by the number of time points. A pulse clock with 50 ps edges places four
breakpoints a period, and after each one ngspice restarts at a step of a tenth
of the last, so even a quiet calibration costs about 37 time points a period
(0.54 s a simulated ns in a 200 ns slice at tt). Every calibrating deck pays
for the whole calibration before its own stimulus.

**Fix.** `set xtrtol=7` restores the normal tolerance, reltol stays at its
default, and the maximum step is 500 ps. The decoder and the drivers get their
clock through a kit clock gate that opens when the data path leaves reset. The
sequencer now takes a step every three CLK periods instead of four, which
shortens the search from 1.83 us to 1.37 us, and the bias start-up booster
lets the wait shrink from 1.02 us to 648 ns. Each group of parallel
unit sources is one multi-finger device, which takes the array from 321 to 86
devices with the same mismatch spread. The bench clock is a sine from the
generator through the sequencer's wait and a square wave afterwards: a 100 ns
slice of the quiet wait took 2,407 Newton iterations with the sine against
4,256 with the square.

Three other changes were tried and dropped. KLU instead of Sparse 1.3 saved
about 15 % but failed the operating point at ss_cold (singular matrix at the PSP
noise nodes). A sine clock throughout stopped with a time step too small once
the data path ran, and a sine up to CAL_DONE stopped the zout deck at ss_cold
and the power deck at tt during the searches (run D). A larger xtrtol (20 and 50) did not change the time points of
the running data path, which costs about 1 s a simulated ns at tt (26 time
points a ns, 4 iterations each).

The sign-off is still over its CPU budget; the measured times are in the README
and the miss is listed in signoff/pending.
