# Layout build failed when two ran at once

**Symptom.** In the fault check of signoff/csarray.toml, one of the two
`make layout` builds stopped in the kit's PCell library with "No such file or
directory: '/tmp/via_stack_code_pre.py'".

**Cause.** On loading, the kit's PCell library writes each preprocessed module
to a fixed name in the temporary folder and deletes it after import. The two
fault entries build their copies at the same time, and one build deleted a
file that the other was still reading.

**Fix.** tools/draw_csarray.py runs the PCell step with TMPDIR set to a
temporary folder of its own. Two builds started together then both finish.
