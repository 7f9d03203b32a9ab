# Design review of the calibrated DAC

## 1. Review of the plan

The plan was reviewed before any circuit was designed, by reviewers who had
only the requirements and the plan. Their findings are listed in the following
table with the fix and the bench, test or run that covers each. "Model stage"
marks what the real-number model, the logic flow and the datasheet must still
show.

| Case | Failing case | Severity | Fix | Covered by | State |
|---|---|---|---|---|---|
| A1 | Dynamic figures timed from the CLK rise | major | t0 is the launching CLK fall; latency printed on its own | meas tests (half-period shift); step prints latency_ns | covered |
| A2 | Comparator offset exhausts the REF range; every cell ends 1/8 LSB low | major | 5-bit REF trim of +/-2 LSB; offset budget of sigma 0.2 LSB; REF gets one code more after its search | calibrate prints ref_code and offset_lsb; comparator_tr prints offset_lsb; sequencer bench checks the +/-1/8 LSB centring | covered; model test at the model stage |
| A3 | Low rail VL starves the pull-down | major | VL 0.1 to 0.2 V below the replica VCS; pull-down at least as wide as the switch | driver_tr prints fall_ps at every corner (row driver_fall) | covered |
| A4 | Data path dead until CAL_DONE | major | calibrate waits for CAL_DONE; step, zout and power release the data path's reset themselves on a CLK fall | meas rejects a record whose cal_done or drstn is low at the first applied code, and zout and power records whose outputs do not carry the codes | covered |
| A5 | Model compared against a different die | major | per-cell currents from the same dac8 netlist and seed | calibrate prints the per-cell currents; the agreement row | model stage |
| B1 | Idle output cascodes turn off (slow tail) | major | keep-alive sink on every switch drain; VBOC from a replica | step prints settle_ns and vdrain_idle_max_v at every corner | see D2 for the idle drain |
| B2 | Comparator offset against the REF range | major | as A2; the model draws d at each seed | as A2; model run with d at +/-4 sigma | model stage |
| B3 | VL cannot sink the switch-gate charge | major | NMOS follower with a 300 uA sink and 51 pF (a sinking PMOS follower does not fit) | step prints vl_bump_mv at every corner | covered |
| B4 | Truncated or failed run prints a pass | major | decks write vectors and meas rejects bad records | meas tests of truncated, garbled, drifting and one-order records | covered |
| B5 | Reset released asynchronously | major | two-flop reset synchroniser; input register reset released on a CLK fall | sequencer RTL; reset test at eight offsets | RTL done; reset test at the model stage |
| C1 | Settling budget omitted the off-side tail | major | as B1 | as B1 | as B1 |
| C2 | Cell stack closes only on paper | major | VBOC from a replica that tracks VCS | stack_op prints VDS - VDsat of each stacked device at the supply crossings (rows stack_*_margin) | see D2 |
| C3 | Comparator offset against the REF range | major | as A2, StrongARM pair of at least 1 um2 | comparator_tr prints offset_lsb at every corner and two seeds | covered |
| C4 | Benches did not fit CI | major | seed-dependent work only in the model bench; only the calibrate bench calibrates | README lists each bench's measured CPU time | see D5 |
| C5 | Measurements loose enough to pass or fail the same record | major | definitions of the architecture's measurement section | meas tests: doublet, static offset, shifted and truncated records | covered |

## 2. Second reading of the plan

The cases found on a second reading are given in the following table.

| Case | Failing case | Severity | Fix | Covered by | State |
|---|---|---|---|---|---|
| R1 | REF trimmed before the bias has settled, and CAL_DONE still rises | major | the sequencer waits 54 steps of 12 ns (648 ns) after reset release; a start-up booster brings the cell currents within 1 % in time | bias_start row (supplies and IREF ramped, cell currents against the wait); the sequencer bench checks the wait | wait built and checked; a whole-DAC run that ramps the supplies with RST_N released early is open |
| R2 | Settling band with no settled reference lets a slow tail pass | major | full-scale codes held 104 ns; band centred on the mean of the last 2 ns; a drifting level is rejected | meas test of a 2 LSB, 10 ns tail; step holds 0, 255, 0 for 104 ns each | covered |

## 3. Review of the first cut

The whole DAC as first built was reviewed with its runs. The findings are
given in the following table.

| Case | Failing case | Severity | Fix | Covered by | State |
|---|---|---|---|---|---|
| D1 | A trim source switched at its drain leaves saturation, and its gate charge lifts VBN by 2.5 mV and every cell by 2.2 % | major | the trim current is steered between the cell's source node and a dump node on a VBC cascode a few mV above it; the wait before CAL_DONE fell from 40 steps to 2 | trim_step prints the VBN step, the other cell's change and the trim source margin at every corner (rows trim_vbn_step and trim_source_saturation); the planted fault trim_dump_to_vss; calibrate at every corner | covered (`.ci/run` of commit 1793a78) |
| D2 | Cascode bias follows VDDA (source-cascode margin 0.046 V at ss_cold, VDDA 3.63 V); idle drain judged where it is not worst | major | long sink (L 5.4 um) and L 2 um PMOS in the VBC, VBK and VBOC mirror; VBC replica on six array units; output cascode 18 um a finger, keep-alive sink 3/10 and 75 fF on each switch drain | stack_op at the four supply crossings of every corner (rows stack_*_margin); idle_drain judged on the step bench's transient maximum; cell_switch (row idle_drain_switching) | covered (`.ci/run` of commit 1793a78) |
| D3 | The comparator bench does not run at the sequencer's timing or load | major | comparator_tr runs with 8 ns of reset and 4 ns to decide, on CALA and CALB loaded by steering cells as in dac8, and forces the opposite decision before each trial; the step stays at three periods | comparator_tr prints the hysteresis at every corner (row comparator_hysteresis, at most 1/32 LSB) | covered (`.ci/run` of commit 1793a78); a step of two periods is not reached (note on the comparator reset time) |
| D4 | INL and DNL from a sampled ramp and a sum of source-cascode currents | none (checked) | both readings kept and printed | calibrate prints inl_ramp_lsb and inl_cells_lsb | covered |
| D5 | The sign-off does not fit CI (490 CPU-minutes) | major | step, zout and power start from the operating point in the state that calibration leaves; calibrate starts from the operating point with a bench-only start-up wait; one-step handover (82 steps instead of 113); pivot threshold 1e-22 | README section 4, from the `.ci/run` of commit b4c3f1b | 506.0 CPU-minutes, still over 200, and every calibrate run over 30 minutes: listed in signoff/pending |
| D6 | The power row leaves out the sequencer | minor | the flow reports the sequencer's power, and the datasheet adds it as an estimate | flow bench | model stage |
