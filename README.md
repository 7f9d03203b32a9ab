# shimtrim-dac

shimtrim-dac is an 8-bit, 250 MS/s current-steering DAC hard macro in IHP
SG13G2 for the laser-modulation path of a burst-mode optical transmitter. Its
15 unary cells are trimmed at start-up against a reference cell by an on-chip
comparator and a successive-approximation sequencer. Full scale is 2.56 mA
(10 uA a LSB), delivered differentially into 25 ohm per side with 1 pF, the
loads returning to the 3.3 V cell supply VDDA. Drivers, decoder, comparator
and logic run from 1.2 V (VDD).

## 1. Block diagram

```
 D[7:0] --> input register (CLK rise) --> row/column decoder, binary delay match
        --> 19 switch drivers (latch open while CLK is low) --> 15 unary + 4 binary cells --> OUTP / OUTN
 BX (1 LSB) -------------------------------------------------------------------------------> OUTN
 CLK ----> clock gate (opens when the data path leaves reset) --> decoder and drivers
 IREF ---> bias generator --> VBN, VBC, VBOC, VBK, VL --> cells and drivers
 cells --> CALA / CALB --> sense resistors --> preamp --> StrongARM --> sequencer --> trim, sel, park
```

A code is registered on the CLK rise and launched into the switches on the
following CLK fall, half a period later. Every dynamic figure is timed from that
launching fall.

## 2. Results

Each row of the specification is listed below with its limit and its figure
at each corner, two seeds where the row draws mismatch. Every figure is from
run H, the whole `.ci/run` on a clean clone of commit b4c3f1b on 2026-12-23
(eight cores), which ended SIGNOFF OPEN for dac and SIGNOFF PASS for csarray.
The `.ci/run` of commit 1793a78, which has the same circuits and benches, gave
the same figure in every row. The commit that follows run H changes only the
README and the text of the pending list. Every bench that holds unit sources
(calibrate, step, zout, power, bias_start, stack_op, cell_switch and
trim_step) simulates the array extracted from build/gds/csarray.gds with its
capacitance; every other block is simulated from its schematic with estimated
wire loads. driver_tr and comparator_tr hold no part of the array. Rows not
met, and parts not yet built, stand in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| inl (LSB) | at most 0.5 | 0.177, 0.213 | 0.198, 0.186 | 0.159, 0.161 | met |
| dnl (LSB) | at most 0.4 | 0.163, 0.134 | 0.182, 0.142 | 0.148, 0.120 | met |
| inl_stretch (LSB) | at most 0.3 | 0.177, 0.213 | 0.198, 0.186 | 0.159, 0.161 | stretch, met |
| cal_done | 1 | 1, 1 | 1, 1 | 1, 1 | met |
| trim_margin (codes) | at least 1 | 5, 5 | 5, 4 | 6, 5 | met |
| function_typical (LSB) | at most 1.0 | 0.176, 0.213 | | | met |
| function (LSB) | at most 1.0 | 0.176, 0.213 | 0.198, 0.183 | 0.159, 0.161 | met |
| glitch (fA*s) | at most 20 | 3.71 | 5.35 | 3.62 | met |
| settle (ns) | at most 3.0 | 2.21 | 2.57 | 1.99 | met |
| zout (kohm) | at least 10 | 1282 | 1179 | 1263 | met |
| power (mW) | at most 20 | 15.91 | | | met |
| model_agreement (LSB) | at most 0.1 | | | | pending: the model is not built |
| model_cal_done, model_trim_margin | 1, at least 1 | | | | pending: the model is not built |
| sfdr_stretch (dBc) | at least 60 | | | | stretch: the model is not built |
| logic_bench, logic_reset | 0 | | | | pending: not built |
| setup_slack, hold_slack (ns), route_violations | at least 0, 0 | | | | pending: the flow is not run |

The rows of the design review are given in the following table. stack_op is
run at the four crossings of VDD (1.08 and 1.32 V) and VDDA (2.97 and 3.63 V)
at each corner, and the worst crossing is listed.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| bias_start_settle (ns) | at most 600 | 537 | 498 | 558 | met |
| stack_source_margin (V) | at least 0.05 | 0.103 | 0.114 | 0.085 | met |
| stack_cascode_margin (V) | at least 0.05 | 0.135 | 0.089 | 0.186 | met |
| stack_switch_margin (V) | at least 0.1 | 0.146 | 0.183 | 0.104 | met |
| stack_output_cascode_margin (V) | at least 0.1 | 0.249 | 0.334 | 0.176 | met |
| idle_drain (V), step transient | at most 1.32 | 1.125 | 0.939 | 1.301 | met |
| idle_drain_switching (V), one cell | at most 1.32 | 1.119 | 0.933 | 1.295 | met |
| trim_vbn_step (mV) | at most 0.2 | 0.041 | 0.038 | 0.056 | met |
| trim_source_saturation (V) | above 0 | 0.064 | 0.061 | 0.051 | met |
| driver_fall (ps) | at most 300 | 265 | 243 | 246 | met |
| driver_vcs_bump (mV) | at most 30 | 9.6 | 2.6 | 20.7 | met |
| driver_vcs_dip (mV) | at most 30 | 21.2 | 27.1 | 19.3 | met |
| comparator_decision (ns) | at most 4 | 0.55 | 0.95 | 0.40 | met |
| comparator_offset (LSB) | -0.6 to 0.6 | 0.002, 0.019 | | | met |
| comparator_hysteresis (LSB) | -1/32 to 1/32 | -0.009 | -0.021 | -0.003 | met |

The drawn array's own row, csarray_unit_match in signoff/csarray.toml, holds
every group's current to its count of units at tt on the extracted array
without mismatch; it reads 1.2e-13 % in run H. The array passes DRC with no
error and LVS with a match, and measures 15,821 um2. Its picture is
doc/csarray.png.

The calibrate bench also prints, for information, the INL before calibration
from the per-cell currents with every trim at its reset code. It is given in
the following table beside the calibrated INL, for seeds 1 and 2 (LSB).

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| INL before calibration | 0.140, 0.299 | 0.157, 0.337 | 0.126, 0.259 |
| INL after calibration | 0.177, 0.213 | 0.198, 0.186 | 0.159, 0.161 |

Seed 1 draws an array that is already within 0.16 LSB, and there the trim
steps of 1/8 LSB and the comparator's residue leave the INL slightly higher.
The comparator offset referred to the cell current was -0.094 and 0.104 LSB
at tt, -0.068 and -0.004 LSB at ss_cold and -0.113 and 0.099 LSB at ff_hot.
The step bench also prints the latency from the registering CLK rise (2.77,
3.08 and 2.62 ns at tt, ss_cold and ff_hot), the VL bump (27.8, 30.3 and
25.9 mV) and the VCS excursion (20.0, 26.5 and 21.4 mV). zout reads megohms
because two cascodes stand over every unit source at DC.

## 3. Set-up and commands

The project needs the machine's ngspice 45 (with d_cosim and Icarus Verilog
13), the IHP SG13G2 PDK under `PDK_ROOT`, Python 3 with numpy, pytest and
gdstk, a Python with the klayout module named by `PYTHON_EXE` (for the kit's
PCells that draw the unit sources), and the sign-off command `signoff`.
`signoff` is the project's sign-off tool: it runs every bench at the typical,
slow-cold and fast-hot corners with fixed mismatch seeds, checks the drawn
array's DRC, LVS and extraction, and holds each figure to the specification.
Only a run whose last line is SIGNOFF PASS is signed off.

Set-up on a fresh machine, then the main job (the whole DAC calibrating and
converting at the typical corner, printing its figures, in about 70 minutes):

```
python3 -m pip install numpy pytest gdstk
make rtl layout
make tt
```

`make layout` draws the current-source array into build/gds/csarray.gds and
prints each group's centroid offset. The tests (measurement tests, sequencer
bench, then `signoff run` on each configuration in signoff/):

```
make check
```

CI runs `.ci/run`, which installs the Python packages, builds the RTL, the
generated netlists and the layout from source, runs `make check` and prints
signoff/pending.

## 4. Bench CPU time

The CPU time of each run in run H is given in the following table, in
minutes. For the step, zout and power decks it is the analysis time that
ngspice's `rusage` prints, for calibrate the CPU time of its ngspice child,
and for the short benches, which print no usage, the time from deck to log
(eight runs shared eight cores, so this is close to their CPU time).

| Bench | tt | ss_cold | ff_hot | Runs | Sum |
|---|---|---|---|---|---|
| calibrate | 67.5, 68.0 | 68.2, 76.4 | 66.7, 67.0 | 6 | 413.7 |
| step | 14.8 | 14.4 | 14.0 | 3 | 43.3 |
| zout | 2.0 | 2.1 | 2.0 | 3 | 6.1 |
| power | 10.9 | | | 1 | 10.9 |
| bias_start | 3.7 | 3.6 | 3.8 | 3 | 11.0 |
| comparator_tr | 5.5 (3 runs) | 1.9 | 1.8 | 5 | 9.1 |
| stack_op | 0.6 (4 runs) | 1.9 (4 runs) | 0.5 (4 runs) | 12 | 3.0 |
| cell_switch | 0.7 | 0.7 | 0.6 | 3 | 2.0 |
| trim_step | 0.6 | 0.7 | 0.6 | 3 | 1.9 |
| driver_tr | 0.3 | 0.3 | 0.2 | 3 | 0.8 |
| trim_dump_to_vss fault (trim_step) | 0.5 | 0.5 | 0.5 | 3 | 1.4 |

The whole `.ci/run` took 506.0 CPU-minutes (30,306 s of user and 57 s of
system time) and 77.7 minutes of wall time on eight cores. The same commands
on commit 1793a78 took 470.1 CPU-minutes and 72.6 minutes, so the times of
one run vary by about 8 % between runs on this machine. That is 2.5 times
the budget of 200 CPU-minutes, and every calibrate run exceeds 30 minutes;
both misses are listed in signoff/pending. On a machine of two cores the
sign-off would take about four hours.

Calibrate dominates. One run simulates about 2.1 us (the bench's start-up
wait, 82 calibration steps of 12 ns, two steps before CAL_DONE, then a
256-code ramp at 250 MS/s and a hold), in 26,279 accepted time points and
130,350 Newton iterations at tt, about 31 ms an iteration. The circuit holds
about 2,500 PSP devices: 722 in the 19 switch drivers, 585 in the steered
trims, 399 in the extracted array (each finger is a device of its own after
extraction, against 86 grouped devices in the schematic), about 490 in the
decoder's standard cells at transistor level and 210 in the steering cells.
Matrix load, that is the evaluation of these devices, takes 80 % of the run.
The slow and cold corner no longer costs more than the typical one (the note
on the slow and cold factorisation). The steps taken so far are in the note
on simulation time.
## 5. Layout of the repository

The repository is organized as given in the following table.

| Folder | Content |
|---|---|
| cells/ | one SPICE subcircuit a block; dac8.sp and csarray.sp are generated by tools/ |
| rtl/ | calibration sequencer and its d_cosim wrapper |
| benches/ | ngspice decks, the calibrate command bench, the bench harness and the calibrated state |
| meas/ | measurement code for every figure, run on the vectors the decks write |
| tools/ | gm/ID and delay table builders, netlist generators, the array's layout script |
| tables/ | gm/ID and delay tables, generated by `make tables` |
| tests/ | measurement tests, sequencer bench, test inputs and planted faults |
| signoff/ | sign-off configurations, locked limits and the pending list |
| doc/ | design review table, layout picture and notes on design failures |
