# Design review of the calibrated DAC

## 1. Review of the plan

The plan was reviewed before any circuit was designed, by reviewers who had
only the requirements and the plan. Their findings are listed in the following
table with the fix and the bench, test or run that covers each. Run I is the
`.ci/run` of commit 818a0d6 on a clean clone, which ended SIGNOFF PASS for
the DAC and the drawn array.

| Case | Failing case | Severity | Fix | Covered by | State |
|---|---|---|---|---|---|
| A1 | Dynamic figures timed from the CLK rise | major | t0 is the launching CLK fall; latency printed on its own | meas tests (half-period shift); step prints latency_ns | covered |
| A2 | Comparator offset exhausts the REF range; every cell ends 1/8 LSB low | major | 5-bit REF trim of +/-2 LSB; offset budget of sigma 0.2 LSB; REF gets one code more after its search | calibrate prints ref_code and offset_lsb; comparator_tr prints offset_lsb; the model test (tests/test_model.py) calibrates the model with exact currents and an offset and finds every unary cell within 1/8 LSB of B + 1; the sequencer bench checks the centring at eight seeds | covered (run I) |
| A3 | Low rail VL starves the pull-down | major | VL 0.1 to 0.2 V below the replica VCS; pull-down at least as wide as the switch | driver_tr prints fall_ps at every corner (row driver_fall) | covered |
| A4 | Data path dead until CAL_DONE | major | calibrate waits for CAL_DONE; step, zout and power release the data path's reset themselves on a CLK fall | meas rejects a record whose cal_done or drstn is low at the first applied code, and zout and power records whose outputs do not carry the codes | covered |
| A5 | Model compared against a different die | major | per-cell currents from the same dac8 netlist and seed | calibrate loads the model with the currents of its own run at its own trim codes (row model_agreement, 0.020 to 0.035 LSB); the model bench takes its currents from an operating point of dac8 at the seed, which gave every cell within 0.07 uA of the calibrate run of the same seed | covered for the currents (run I); the offset d comes from a separate comparator deck at the same seed, another die, listed in signoff/pending |
| B1 | Idle output cascodes turn off (slow tail) | major | keep-alive sink on every switch drain; VBOC from a replica | step prints settle_ns and vdrain_idle_max_v at every corner | see D2 for the idle drain |
| B2 | Comparator offset against the REF range | major | as A2; the model draws d at each seed | model bench at 20 seeds and three corners: d from the comparator at that seed, then calibrations with d at +4 and -4 sigma (0.8 LSB) print trim_margin_4sigma_codes (4 to 6), inl_4sigma_lsb (at most 0.33) and dnl_4sigma_lsb (at most 0.23) | covered (run I); the +/-4 sigma figures are printed, not judged by a row |
| B3 | VL cannot sink the switch-gate charge | major | NMOS follower with a 300 uA sink and 51 pF (a sinking PMOS follower does not fit) | step prints vl_bump_mv at every corner | covered |
| B4 | Truncated or failed run prints a pass | major | decks write vectors and meas rejects bad records | meas tests of truncated, garbled, drifting and one-order records | covered |
| B5 | Reset released asynchronously | major | two-flop reset synchroniser; input register reset released on a CLK fall | logic bench: reset test with RST_N released at eight offsets across a CLK period, no unknown output and the same sequence (row logic_reset, 0); the flow times the recovery of RST_N into the synchroniser (slack 3.2 ns) | covered (run I) |
| C1 | Settling budget omitted the off-side tail | major | as B1 | as B1 | as B1 |
| C2 | Cell stack closes only on paper | major | VBOC from a replica that tracks VCS | stack_op prints VDS - VDsat of each stacked device at the supply crossings (rows stack_*_margin) | see D2 |
| C3 | Comparator offset against the REF range | major | as A2, StrongARM pair of at least 1 um2 | comparator_tr prints offset_lsb at two seeds; the model bench prints d at 20 seeds at each corner (-0.29 to +0.18 LSB) | covered (run I) |
| C4 | Benches did not fit CI | major | seed-dependent work only in the model bench; only the calibrate bench calibrates | README section 4 lists each bench's CPU time: the model bench runs an operating point, a comparator deck and a single-cell deck a seed, 0.37 to 0.50 minutes in run J and 0.41 to 0.57 in run K against 0.5 | open: run K took 454.8 CPU-minutes against 200 (run J 387.7), the model bench 22 to 34 s a run (signoff/pending) |
| C5 | Measurements loose enough to pass or fail the same record | major | definitions of the architecture's measurement section | meas tests: doublet, static offset, shifted and truncated records | covered |

## 2. Second reading of the plan

The cases found on a second reading are given in the following table.

| Case | Failing case | Severity | Fix | Covered by | State |
|---|---|---|---|---|---|
| R1 | REF trimmed before the bias has settled, and CAL_DONE still rises | major | the sequencer waits 54 steps of 12 ns (648 ns) after reset release; a start-up booster brings the cell currents within 1 % in time | bias_start row (supplies and IREF ramped, cell currents against the wait); the sequencer bench checks the wait | wait built and checked; a power-up with RST_N released before VDDA and VDD are within range fails, and the datasheet requires RST_N held low until then |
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
| D5 | The sign-off does not fit CI (490 CPU-minutes) | major | step, zout and power start from the operating point in the state that calibration leaves; calibrate starts from the operating point with a bench-only start-up wait; one-step handover (82 steps instead of 113); pivot threshold 1e-22 | README section 4, from run I | 412.0 CPU-minutes, still over 200, and every calibrate run over 30 minutes (41 to 50): listed in signoff/pending |
| D6 | The power row leaves out the sequencer | minor | the flow reports the sequencer's power at 250 MHz with calibration idle, and the datasheet adds it as an estimate; a kit clock-gating cell stops 127 of its registers after CAL_DONE, which took the estimate from 2.965 to 0.124 mW | flow bench prints power_mw (0.124 mW); datasheet section 6 (15.9 + 0.124 mW) | covered (run I) |

## 4. Review of the built specification

The design with the whole specification built (commit ba3f600) was reviewed
with its `.ci/run`. Run J is the `.ci/run` on a clean clone of commit
4e8392a, which closes these findings: SIGNOFF PASS for dac and csarray,
387.7 CPU-minutes and 49.9 minutes on eight cores. Run K is the final
`.ci/run`, on a clean clone of commit 6db194d (comments, a sequencer bench
task, documents and the pending list since run J): SIGNOFF PASS for dac and
csarray with the same figures, 454.8 CPU-minutes and 58.9 minutes. Run S is
`make startup`
at the three corners (README, section 2.1). The findings are given in the
following table.

| Case | Failing case | Severity | Fix | Covered by | State |
|---|---|---|---|---|---|
| E1 | A calibration needs RST_N, which drops every trim to its middle code, and the outputs move while it runs | major | CAL_REQ starts a calibration without a reset; each trim keeps its code until its own search; a request during a calibration is ignored; the datasheet gives the outputs during a calibration | sequencer bench (request gives the power-on codes, unsearched trims unchanged, RST_N during a requested calibration, request during a calibration, timing of each step) and reset test with CAL_REQ, run J; flow on the changed sequencer, run J | covered (run J) |
| E2 | Calibration starts on a timer, so a late IREF is calibrated at 35 % of its current and CAL_DONE still rises | major | bias-ready detector in the bias generator (BRDY, level-shifted to VDD); the wait starts only on BRDY; CAL_OK low on a BRDY drop or a range-end code | bias_start, bias_start_late and bias_start_absent (rows bias_ready_margin, bias_ready_margin_crossing, bias_ready_late_margin, bias_ready_absent) at every corner, run J; sequencer bench for CAL_OK; `make startup` at three corners, run S (README) | covered (run J, run S) |
| E3 | The model's glitch is linear in the code change, so its SFDR says nothing of the transistors' dynamics | major | a delay for each segment and an activity-dependent delay in the model, and a transistor spectrum beside the model's | the issue of the drawn switching core | open |
| E4 | INL before calibration used the mean unit for some cells' 1 LSB trim | minor | every cell's own trim sources, whichever way they are steered; the figure is named inl_uncalibrated_cells_lsb, from the per-cell currents | calibrate, run J | covered (run J) |
| E5 | comparator_offset is a separate draw, not the comparator that calibrates | minor | calibrate prints offset_in_dac8_lsb (from REF's code) beside offset_deck_lsb (the model's comparator deck at the same seed); the datasheet says which is which | calibrate, run J | covered (run J) |
| E6 | The calibrated INL floor is the untrimmed B3 and REF's step, not the comparator's residue | none (documents) | calibrate prints binary_carry_error_lsb, cells_common_offset_lsb and cells_own_offset_lsb; README and datasheet give the floor | calibrate, run J | covered (run J); a trimmed B3 and a finer REF step are left to a later precision stage |
| E7 | Budgets: keep-alive power, settling margin on estimated loads, sign-off CPU time | major | the planted comparator fault reruns one nominal model run instead of 60; the model's far-end temperatures come from DC temperature sweeps of the same die; the model bench's three decks start from committed nodesets of the nominal die (`make nodesets`), its dac8 operating point solved with KLU, which removed about 800 iterations of gmin stepping | README section 4 from run K, the final `.ci/run`: 454.8 CPU-minutes (387.7 in run J on the same decks, 412.0 in run I), the model bench 24.6 to 34.2 s a run (22 to 30 s in run J, 44 to 68 s in run I), the fault run 0.52 CPU-minutes (47.5 in run I) | model bench cost met in run J, 17 of 63 runs over 30 s in run K, when the same work ran slower on this machine; the sign-off still about twice 200 CPU-minutes with every calibrate run over 30 minutes (signoff/pending: cpu_budget); settling on the drawn core belongs to the issue of the drawn switching core; a keep-alive scheme with less current is open |
