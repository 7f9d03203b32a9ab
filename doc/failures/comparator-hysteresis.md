# Comparator repeated its previous decision

**Symptom.** At zero input the comparator returned 1 after a cycle forced high
and 0 after one forced low.

**Cause.** The NAND gates of the SR latch sat directly on the StrongARM
outputs, so the load on those outputs depended on the state the latch held.

**Fix.** An inverter on each StrongARM output in front of the latch. No trial
of the offset search has disagreed since (comparator_tr at all three corners).
