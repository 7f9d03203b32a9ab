# Switch gate overshoot carried to VCS

**Symptom.** The outgoing switch gate rose 145 mV above VDD before falling, and
the common-source node VCS rose 130 mV at tt.

**Cause.** The rising predriver kicks the gate through the output stage's
gate-drain overlap while the PMOS turns off and the pull-down is not yet on.
The conducting switch then acts as a source follower and carries the kick to
VCS.

**Fix.** A 46 fF MIM capacitor from the opposite predriver, which falls at the
same time, cancels the kick. VCS then moves +43 / -15 mV at tt and +56 / -14 mV
at ff_hot (driver_tr), still above the 30 mV of the glitch budget; the row
driver_vcs_bump keeps it open.
