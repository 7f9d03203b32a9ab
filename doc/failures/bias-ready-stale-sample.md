# Requested calibration started without a ready bias

**Symptom.** In the sequencer bench, a request taken while bias_ready had
dropped after CAL_DONE started the search at once instead of waiting for the
bias, and CAL_DONE rose with CAL_OK low. The case failed at all eight seeds
(24 failed checks) on the first cut of the request logic.

**Cause.** The bias-ready synchroniser ran on the gated clock, so while
CAL_DONE was high it held the sample taken before the gate shut. After a
request the wait read that stale high. A second slip made it worse: in the
wait state, the clear of the wait count on a missing bias and the step-end
transition could fire on the same edge, and the transition won.

**Fix.** The bias-ready synchroniser runs on the free clock, beside the
request synchroniser, and a step end in the wait with no bias only clears the
count. The bench case "request while the bias is not ready" passes at all
eight seeds. The five flops now on the free clock raised the sequencer's idle
power in the stock flow from 0.124 to 0.194 mW at 250 MHz.
