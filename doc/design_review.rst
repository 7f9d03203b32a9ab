=====================================
Design review of the calibrated DAC
=====================================

1. Review of the plan
=====================

The plan was reviewed before any circuit was designed, by reviewers who had
only the requirements and the plan. Their findings, and the cases of a second
reading of the plan, are listed below with the fix and the bench, test or run
that covers each. The state is that of the whole DAC at the typical corner;
"stage 2" is the corners, mismatch and drawn array, and "stage 3" is the
model, the logic flow and the datasheet.

The findings of the first review are given in the following table.

.. csv-table::
   :header: "Case", "Failing case", "Severity", "Fix", "Covered by", "State"

   "A1", "Dynamic figures timed from the CLK rise", "major", "t0 is the launching CLK fall; latency printed on its own", "meas tests (half-period shift); step prints latency_ns", "covered"
   "A2", "Comparator offset exhausts the REF range; every cell ends 1/8 LSB low", "major", "5-bit REF trim of +/-2 LSB; offset budget of sigma 0.2 LSB; REF gets one code more after its search", "calibrate prints ref_code and offset_lsb; comparator_tr prints offset_lsb; sequencer bench checks +/-1/8 LSB centring", "covered at tt; model test stage 3"
   "A3", "Low rail VL starves the pull-down", "major", "VL 0.1 to 0.2 V below the replica VCS; pull-down at least as wide as the switch", "driver_tr prints fall_ps at ss_cold", "stage 2"
   "A4", "Data path dead until CAL_DONE", "major", "every data-path bench waits for CAL_DONE", "step, zout and power print cal_done; meas rejects a record whose cal_done is low", "covered"
   "A5", "Model compared against a different die", "major", "per-cell currents from the same dac8 netlist and seed", "calibrate prints the per-cell currents; the agreement row", "stage 3"
   "B1", "Idle output cascodes turn off (slow tail)", "major", "keep-alive sink on every switch drain; VBOC from a replica", "step prints settle_ns and vdrain_idle_max_v at tt", "covered at tt, stage 2"
   "B2", "Comparator offset against the REF range", "major", "as A2; the model draws d at each seed", "as A2; model run with d at +/-4 sigma", "stage 3"
   "B3", "VL cannot sink the switch-gate charge", "major", "NMOS follower with a 300 uA sink and 51 pF (a sinking PMOS follower does not fit)", "step prints vl_bump_mv; core_settle prints the bump", "covered at tt, stage 2"
   "B4", "Truncated or failed run prints a pass", "major", "decks write vectors and meas rejects bad records", "meas tests of truncated, garbled and one-order records", "covered"
   "B5", "Reset released asynchronously", "major", "two-flop reset synchroniser; input register reset released on a CLK fall", "sequencer RTL; reset test at eight offsets", "RTL done, test stage 3"
   "C1", "Settling budget omitted the off-side tail", "major", "as B1", "as B1", "as B1"
   "C2", "Cell stack closes only on paper", "major", "VBOC from a replica that tracks VCS", "stack_op prints VDS - VDsat of each stacked device (rows stack_*_margin, idle_drain)", "tt met; idle_drain open at ff_hot"
   "C3", "Comparator offset against the REF range", "major", "as A2, StrongARM pair of at least 1 um2", "comparator_tr prints offset_lsb at every corner", "covered"
   "C4", "Benches did not fit CI", "major", "seed-dependent work only in the model bench; clock gate on the data path during calibration", "README lists each bench's measured CPU time", "open: measured times in the README"
   "C5", "Measurements loose enough to pass or fail the same record", "major", "definitions of the measurement section", "meas tests: doublet, static offset, shifted and truncated records", "covered"

2. Second reading of the plan
=============================

The cases found on a second reading are given in the following table.

.. csv-table::
   :header: "Case", "Failing case", "Severity", "Fix", "Covered by", "State"

   "R1", "REF trimmed before the bias has settled, and CAL_DONE still rises", "major", "the sequencer waits 54 steps of 12 ns (648 ns) after reset release before the first search; a start-up booster brings the cell currents within 1 % in 535 ns at worst", "bias_start row (supplies and IREF ramped, cell currents against the wait); a whole-DAC run that ramps supplies and IREF with RST_N released early", "wait built; start-up run open"
   "R2", "Settling band with no settled reference lets a slow tail pass", "major", "full-scale codes held 100 ns; band centred on the mean of the last 2 ns; a drifting level is rejected", "meas test of a 2 LSB, 10 ns tail (fails at 14.2 ns); step holds 0, 255, 0 for 100 ns each", "covered"

3. Changes after the review
===========================

The decoder and the switch drivers are clocked through a kit clock gate that
opens when the data path leaves reset. This is a change of the plan's
clocking: the data path no longer toggles during calibration, which saves its
power and most of the simulation time of the calibration. The first data-path
rise after reset is the first one after the gate's latch has seen DRSTN high,
so the input register still leaves reset half a period ahead of its first
clock edge.

The sequencer takes a calibration step every three CLK periods (12 ns), where
the plan had CLK/8. A trim change has 8 ns to settle on the sense resistor
while the comparator resets, and the comparator 4 ns to decide, against a
decision time under 1 ns at every corner (comparator_tr). A step of two
periods was tried first: with only 4 ns of reset the comparator repeated its
previous decision against 2 mV of input, and every unary cell kept its reset
code. The search now takes 1.37 us after the 648 ns wait, against 2.9 us for
the first cut, which saves CPU time in every data-path bench. CAL_DONE rises
480 ns after the last trim, with the comparator off, because the cell currents
settle by up to 1.4 % with a time constant near 95 ns once the searches stop.

VBN is taken from the reference diode directly, without the 10 kohm filter of
the first cut. Charge that the calibration couples into the array gates lifted
the filtered VBN by 3 mV, and the cell currents relaxed by 3 % over 300 ns
after CAL_DONE, which bowed the 250 MS/s ramp. The design failure note on the
slow drift of the cell currents gives the measurements.

Each group of parallel unit sources in the array netlist is one multi-finger
device. The kit draws its mismatch from the total area, so the spread of a
group is that of its units taken one by one, and the array costs 86 devices in
every transient instead of 321. The drawn array keeps one device a unit.
