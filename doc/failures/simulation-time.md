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
and the power deck at tt during the searches (the `.ci/run` of commit a88fe03).
A larger xtrtol (20 and 50) did not change the time points of
the running data path, which costs about 1 s a simulated ns at tt (26 time
points a ns, 4 iterations each).

**Second round.** The review of the first cut measured 490 CPU-minutes. The
step, zout and power decks spent 84 to 98 % of their transients on a
calibration whose trim codes do not bear on their figures, so they now hold
the sequencer's ports from bench sources in the state that calibration leaves
and start from the operating point: the step deck simulates 448 ns instead of
3028 ns, power 220 ns, and zout stops the clock after five periods and reads
a static circuit. Only the calibrate bench runs the sequencer. It starts from
the operating point with a start-up wait of four steps compiled for the bench,
the sequencer hands one cell to the next in a single step (82 steps instead
of 113), and the wait before CAL_DONE fell from 40 steps to 2 once the trim
sources were steered. Its clock is a sine through the calibration and a
square wave from 10 ns before CAL_DONE: in the quiet calibration the sine took
26 % less CPU time, while through the running data path it cost 32 % more,
because its slow edges took more Newton iterations. Trapezoidal integration
and a lower pivot threshold took the rest (the notes on the gear stop and on
the slow and cold factorisation). Steps of two periods were not taken: at
4 ns of reset the comparator keeps about 0.18 LSB of its previous decision
(comparator_tr at tt).

**State after the second round.** The `.ci/run` of commit 1793a78 took
470.1 CPU-minutes, little less than the 490 of the review, because the
circuit grew while the decks shrank. The steered trims added 520 devices, the drivers'
second pull-downs 76, and the extracted array has 399 devices against 86 in
the schematic, so the whole DAC holds about 2,500 PSP devices and an
iteration costs about 29 ms at tt instead of 11.5 ms. step, zout and power
now take 54 CPU-minutes in all, against 213 in the review's run, and the slow
and cold runs cost no more than the typical ones. The six calibrate runs take
385 CPU-minutes, 62 to 71 minutes each, of which 80 % is device evaluation.
Half of the time each run simulates is the 256-code ramp through the running
data path.

What remains over its budget is listed in signoff/pending. The cuts not yet
tried are fewer devices in the trim steering (its complement and drivers are
six of its nine devices) and in the drivers, and reading the static transfer
from fewer codes than the whole ramp.
