# shimtrim-dac

shimtrim-dac is an 8-bit, 250 MS/s current-steering DAC hard macro in IHP
SG13G2 for the laser-modulation path of a burst-mode optical transmitter. Its
15 unary cells are trimmed at start-up against a reference cell by an on-chip
comparator and a successive-approximation sequencer, once the bias is ready,
and again whenever the host requests it. Full scale is 2.56 mA
(10 uA a LSB), delivered differentially into 25 ohm per side with 1 pF, the
loads returning to the 3.3 V cell supply VDDA. Drivers, decoder, comparator
and logic run from 1.2 V (VDD).

The datasheet, with pins, operating conditions, every figure and its plots,
is [doc/datasheet.md](doc/datasheet.md).

## 1. Block diagram

```
 D[7:0] --> input register (CLK rise) --> row/column decoder, binary delay match
        --> 19 switch drivers (latch open while CLK is low) --> 15 unary + 4 binary cells --> OUTP / OUTN
 BX (1 LSB) -------------------------------------------------------------------------------> OUTN
 CLK ----> clock gate (opens when the data path leaves reset) --> decoder and drivers
 IREF ---> bias generator --> VBN, VBC, VBOC, VBK, VL --> cells and drivers
            bias generator --> bias-ready detector --> BRDY --> sequencer
 cells --> CALA / CALB --> sense resistors --> preamp --> StrongARM --> sequencer --> trim, sel, park
 RST_N, CAL_REQ --> sequencer --> CAL_DONE, CAL_OK
```

A code is registered on the CLK rise and launched into the switches on the
following CLK fall, half a period later. Every dynamic figure is timed from that
launching fall.

## 2. Results

Each row of the specification is listed below with its limit and its figure
at each corner, two seeds where the row draws mismatch and the worst of 20
seeds for the model. Every figure is from run J, the whole `.ci/run` on a
clean clone of commit 4e8392a on 2026-12-24 (eight cores), which ended SIGNOFF
PASS for dac and for csarray. Run K, the final `.ci/run` (commit 6db194d, which
adds only comments, a task of the sequencer bench, the documents, the plots
drawn from run J's records and the pending list), printed the same figures. Every
bench that holds unit sources (calibrate, step, zout, power, bias_start,
bias_start_late, bias_start_absent, stack_op, cell_switch and trim_step)
simulates the array extracted from build/gds/csarray.gds with its
capacitance; every other block is simulated from its schematic with
estimated wire loads. driver_tr and comparator_tr hold no part of the array.
The model rows come from the real-number model with parameters from the same
corner. What is not met or not run stands in signoff/pending. The datasheet
gives the same figures with the source of each.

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
| power (mW) | at most 20 | 15.91 | | | met (transistors; with the sequencer's 0.194 mW from the flow, about 16.1) |
| model_agreement (LSB) | at most 0.1 | 0.034, 0.035 | 0.034, 0.031 | 0.020, 0.023 | met |
| model_cal_done | 1 | 1 (20 seeds) | 1 (20 seeds) | 1 (20 seeds) | met |
| model_trim_margin (codes) | at least 1 | 4 (worst of 20) | 4 (worst of 20) | 4 (worst of 20) | met |
| sfdr_stretch (dBc) | at least 60 | 64.5 (worst of 20) | 63.4 (worst of 20) | 67.2 (worst of 20) | stretch, met |
| logic_bench, logic_reset | 0 | 0, 0 | | | met |
| setup_slack, hold_slack (ns) | at least 0 | 0.455, 0.048 | | | met |
| route_violations | 0 | 0 | | | met |

The project's own rows, from the design reviews, are given in the following
table. stack_op is run at the four crossings of VDD (1.08 and 1.32 V) and
VDDA (2.97 and 3.63 V) at each corner, and the worst crossing is listed;
bias_ready_margin_crossing is bias_start at ff_hot with VDDA at 2.97 V.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| bias_start_settle (ns) | at most 600 | 535 | 497 | 555 | met |
| bias_ready_margin (ns), cells settled to BRDY | at least 0 | 486 | 696 | 309 | met |
| bias_ready_margin_crossing (ns) | at least 0 | | | 299 | met |
| bias_ready_late_margin (ns), IREF 1 us late | at least 0 | 479 | 668 | 297 | met |
| bias_ready_absent (BRDY rises), IREF absent | 0 | 0 | 0 | 0 | met |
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
| model_trim_margin_nominal (codes), nominal die | at least 1 | 6 | | | met |
| model_nodeset_current (missing nodes) | 0 | 0 | 0 | 0 | met |
| inl_temperature_stretch (LSB), far end of -40 to 85 C | at most 0.5 | 0.287 (worst of 20) | 0.236 (worst of 20) | 0.252 (worst of 20) | stretch, met |

The drawn array's own row, csarray_unit_match in signoff/csarray.toml, holds
every group's current to its count of units at tt on the extracted array
without mismatch; it reads 1.2e-13 % in run J. The array passes DRC with no error and
LVS with a match, and measures 15,821 um2. Its picture is doc/csarray.png.

The calibrate bench also prints, for information, the INL before calibration
from the per-cell currents, each unary cell at its reset code 8 with its own
1 LSB trim source, and the parts of the calibrated INL's floor. They are
given in the following table for seeds 1 and 2 (LSB); the datasheet's
section 5 names each printed figure.

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| INL before calibration, per-cell currents | 0.140, 0.305 | 0.157, 0.337 | 0.126, 0.267 |
| INL after calibration, worse of ramp and per-cell currents | 0.177, 0.213 | 0.198, 0.186 | 0.159, 0.161 |
| B3 less B2 + B1 + B0 + 1 LSB (untrimmed carry) | -0.153, 0.122 | -0.169, 0.135 | -0.139, 0.110 |
| offset from B + 1 shared by the unary cells | 0.041, -0.039 | 0.034, 0.070 | 0.044, -0.014 |
| largest own residue of a unary cell | 0.054, 0.051 | 0.079, 0.057 | 0.054, 0.080 |

The floor of the calibrated INL is not the comparator. A calibration leaves
each unary cell within its 1/8 LSB step of the binary group plus BX, but the
8 LSB binary cell B3 is not trimmed, so its carry error (0.11 to 0.17 LSB in
size here) repeats in all 16 segments; REF's own 1/8 LSB step and the
comparator's residue add an offset shared by every unary cell (up to
0.07 LSB), and each cell its own residue (0.05 to 0.08 LSB). Seed 1 draws an
array that is already within 0.16 LSB, and there the calibrated INL ends
slightly higher than before. The comparator offset inside dac8, read from
REF's code, was -0.094 and 0.104 LSB at tt, -0.068 and -0.004 LSB at ss_cold
and -0.113 and 0.099 LSB at ff_hot; the comparator_offset row is
comparator_tr's separate draw. The step bench also prints the latency from
the registering CLK rise (2.77, 3.08 and 2.62 ns at tt, ss_cold and ff_hot),
the VL bump (27.8, 30.3 and 25.9 mV) and the VCS excursion (20.0, 26.5 and
21.4 mV). zout reads megohms because two cascodes stand over every unit
source at DC.

The model bench also reads the INL of each die at the far end of -40 to
85 C with the trim codes found at the corner's own temperature: at most
0.287 LSB over the 60 dies, at most 0.09 LSB above the same die's INL at its
own temperature, so temperature alone does not call for a re-calibration
(datasheet, section 8.1).

### 2.1 Power-up of the whole DAC

`make startup` ramps both supplies from zero in 100 ns with RST_N rising
with VDD, which the sequencer reads low until VDD is half up, so that it
stands for a reset held through the ramp (datasheet, section 1.4), and IREF
arriving 1 us later. It runs the whole
dac8 with the product's sequencer (its own 648 ns wait after BRDY) until
after CAL_DONE, at the three corners and seeds 1 and 2, with the array from
its schematic. It was run on 2026-12-24 on commit 4032554, whose startup
bench, netlists and sequencer are unchanged, apart from comments, up to the
commit of run K (run S,
six runs sharing eight cores, 265 CPU-minutes and 48 minutes of wall time). Every run
reached CAL_DONE with CAL_OK high, and BRDY rose once, never before IREF. The
results are given in the following table, with times from the start of the
ramp and the INL and DNL from the per-cell currents at the end of the run.

| Corner, seed | BRDY (ns) | CAL_DONE (ns) | CAL_OK | REF code | Unary codes 1 to 15 | Margin (codes) | INL (LSB) | DNL (LSB) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1 | 1947.5 | 3610.1 | 1 | 18 | 9 9 10 10 10 9 9 11 10 11 10 9 10 10 9 | 4 | 0.138 | 0.097 | 2599 |
| tt, 2 | 1925.4 | 3586.1 | 1 | 18 | 9 9 9 10 8 9 9 9 8 9 9 8 8 10 10 | 5 | 0.194 | 0.109 | 2661 |
| ss_cold, 1 | 2108.6 | 3770.1 | 1 | 18 | 9 9 10 10 10 9 9 11 10 11 10 9 11 11 9 | 4 | 0.245 | 0.101 | 2544 |
| ss_cold, 2 | 2082.0 | 3742.1 | 1 | 18 | 9 9 9 10 8 9 9 10 8 9 9 9 8 10 11 | 4 | 0.146 | 0.126 | 2497 |
| ff_hot, 1 | 1802.2 | 3466.1 | 1 | 18 | 9 9 10 10 9 9 9 10 10 11 10 9 10 10 9 | 4 | 0.127 | 0.095 | 2699 |
| ff_hot, 2 | 1782.3 | 3446.1 | 1 | 18 | 8 8 8 9 8 8 8 9 8 9 8 8 8 9 9 | 6 | 0.140 | 0.079 | 2904 |

BRDY rose 782 to 1109 ns after IREF began its 100 ns ramp, and CAL_DONE 1.66 us after
BRDY at every corner (the 648 ns wait and the 1.01 us calibration). The
array from its schematic is another die than the extracted array of the
calibrate bench at the same seed, so the codes and INL differ from those of
section 2 and are within the same limits.

The first run of this bench, with a sine clock through the whole run, did
not complete at four of six runs: tt seed 1 and ff_hot seed 1 finished
(CAL_DONE at 3610.2 and 3466.2 ns, CAL_OK high), and tt seed 2, ss_cold
seeds 1 and 2 and ff_hot seed 2 reached CAL_DONE with CAL_OK high (3586,
3770, 3742 and 3442 ns) and then stopped with a time step too small 27 to
650 ns later, with the data path running on the sine clock. The bench now
hands the clock over to the calibrate bench's square clock before the
earliest CAL_DONE (the failure note on start-up runs stopping on a sine
clock), which about doubled
a run's CPU time (1389 and 1497 s in the first run's two complete runs).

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
python3 -m pip install numpy pytest gdstk matplotlib
make tt
```

`make tt` first builds the sequencer and draws the current-source array into
build/gds/csarray.gds (`make layout`, which prints each group's centroid
offset). The tests (measurement tests, sequencer
bench, then `signoff run` on each configuration in signoff/):

```
make check
```

CI runs `.ci/run`, which installs the Python packages, checks that ngspice,
Icarus, OpenROAD, Yosys and the stock flow with its ihp-sg13g2 platform are on
the machine, builds the RTL, the generated netlists and the layout from
source, runs `make check` and prints signoff/pending.

`make plots PLOT_RUN=DIR` draws the datasheet's plots into doc/ from the
records of a sign-off run in DIR (default build/signoff/dac), and
`make driver-compare` runs the driver comparison at the three corners and
draws its plot. `make flow` runs the sequencer through the stock OpenROAD
flow on its own. `make startup` runs the startup bench at the three corners
with seeds 1 and 2 (section 2.1), in build/startup/ with a log for each
corner; a run took 42 to 48 CPU-minutes in run S. It simulates the array from its schematic, which halves the cost
(`make startup STARTUP_NETLIST=` takes the extracted array), and no row of the
sign-off judges it. `make nodesets` writes the model bench's nodesets in
benches/nodeset/ again (about 4 CPU-minutes for the three corners), which a
change to a netlist that its decks hold calls for; the row
model_nodeset_current shows a stale one.

## 4. Bench CPU time

The CPU time of each run in run K, the final `.ci/run` (on a clean clone of
commit 6db194d with an empty HOME on 2026-12-24, eight cores, SIGNOFF PASS
for dac and for csarray), is given in the following table, in minutes. Run K
differs from run J only in comments, the sequencer bench's tasks, the
documents and the pending list, and it printed the same figures as run J in
every row of spec/values.csv and in every figure of the calibrate, step,
bias_start and flow benches cited in this README. For the step, zout and
power decks the time is the analysis time that ngspice's `rusage` prints, for
the command benches (calibrate, model, logic and flow) the CPU time that
each prints of itself and its children, and for the short decks, which print
no usage, the time from deck to log (the runs shared eight cores, so this is
close to their CPU time).

| Bench | tt | ss_cold | ff_hot | Runs | Sum |
|---|---|---|---|---|---|
| calibrate | 55.6, 53.2 | 55.6, 57.1 | 51.4, 52.1 | 6 | 325.0 |
| model | 0.47 to 0.57 (21 runs) | 0.43 to 0.56 (21 runs) | 0.41 to 0.55 (21 runs) | 63 | 30.0 |
| step | 11.0 | 11.7 | 11.2 | 3 | 33.9 |
| zout | 1.9 | 1.7 | 1.7 | 3 | 5.2 |
| power | 8.4 | | | 1 | 8.4 |
| bias_start | 2.6 | 2.7 | 2.8, and 2.8 with VDDA at 2.97 V | 4 | 10.9 |
| bias_start_late | 4.7 | 4.9 | 5.0 | 3 | 14.6 |
| bias_start_absent | 3.1 | 3.0 | 2.8 | 3 | 8.9 |
| comparator_tr | 0.9 to 1.0 (3 runs) | 1.0 | 1.0 | 5 | 5.0 |
| stack_op | 0.08 to 0.10 (4 runs) | 0.09 to 0.7 (4 runs) | 0.08 to 0.12 (4 runs) | 12 | 1.7 |
| cell_switch | 0.4 | 0.5 | 0.4 | 3 | 1.2 |
| trim_step | 0.4 | 0.4 | 0.4 | 3 | 1.1 |
| driver_tr | 0.1 | 0.1 | 0.1 | 3 | 0.4 |
| flow | 3.9 (no corners) | | | 1 | 3.9 |
| logic | 0.20 (no corners) | | | 1 | 0.20 |
| comparator_sense_mismatch fault (model, nominal die) | 0.52 | | | 1 | 0.52 |
| trim_dump_to_vss fault (trim_step) | 0.3 | 0.3 | 0.3 | 3 | 1.0 |
| calseq_park_with_select fault (logic) | 0.17 | | | 1 | 0.17 |
| csarray (csarray_match and its fault) | 0.02 | | | 2 | 0.04 |

The whole `.ci/run` took 454.8 CPU-minutes (27,217 s of user and 69 s of
system time) and 58.9 minutes of wall time on eight cores. Run J, on the
same decks, circuits and sequencer two hours earlier, took 387.7
CPU-minutes and 49.9 minutes: most benches took 15 to 45 % longer in run K
(step 33.9 against 28.8 minutes, calibrate 325.0 against 275.6), and the
nominal tt model run took 29.2 s alone on the idle machine after run K,
against 24.7 to 27.4 s a run with eight in parallel in the morning. This
machine is a virtual machine whose speed varies with its host, so a run's
CPU time varies by a fifth or more between runs of the same work. Both runs are over the budget of
200 CPU-minutes and every calibrate run exceeds 30 minutes; run K is also
over run I's 412.0 CPU-minutes, which run J was under. These misses are
listed in signoff/pending. On a machine of two cores the sign-off would take
at least 3.2 hours, over CI's 120 minutes.

The model bench took 22 to 30 s a run in run J and 24.6 to 34.2 s in run K
(17 of 63 runs over 30 s), against 44 to 68 s in run I: its three decks
start from the committed nodesets of the nominal die, the dac8 operating
point is solved with KLU, and tt's own temperature is an operating point of
its own beside one sweep between the ends of the range. The planted
comparator fault reruns one nominal model run (0.52 CPU-minutes in run K)
instead of sixty (47.5 in run I).

Calibrate dominates. One run simulates about 2.1 us (the bench's start-up
wait, 82 calibration steps of 12 ns, two steps before CAL_DONE, then a
256-code ramp at 250 MS/s and a hold). The circuit holds about 2,500 PSP
devices: 722 in the 19 switch drivers, 585 in the steered trims, 399 in the
extracted array, about 490 in the decoder's standard cells at transistor
level and 210 in the steering cells, and the evaluation of these devices
takes 80 % of the run. The steps taken so far are in the note on simulation
time.

## 5. Layout of the repository

The repository is organized as given in the following table.

| Folder | Content |
|---|---|
| cells/ | one SPICE subcircuit a block; dac8.sp and csarray.sp are generated by tools/ |
| rtl/ | calibration sequencer, its d_cosim wrapper and the real-number model of the DAC |
| benches/ | ngspice decks, the calibrate, model and logic command benches, the model's Icarus testbench, the bench harness, the calibrated state and the model bench's nodesets (generated by tools/gen_model_nodeset.py) |
| flow/ | the sequencer's run of the stock OpenROAD flow, its configuration and SDC |
| meas/ | measurement code for every figure, run on the vectors the decks write |
| tools/ | gm/ID and delay table builders, netlist generators, the array's layout script, the datasheet's plot and table scripts |
| tables/ | gm/ID and delay tables, generated by `make tables` |
| tests/ | measurement tests, sequencer bench, test inputs and planted faults |
| signoff/ | sign-off configurations, locked limits and the pending list |
| doc/ | datasheet, design review table, plots and notes on design failures |
