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
at each corner, two seeds where the row draws mismatch. The figures are from
the runs below, all on the schematic netlists with estimated wire loads; the
drawn array is not built yet. Rows not met stand in signoff/pending.
- run D: the whole `signoff run signoff/dac.toml` that `.ci/run` made on a
  clean clone of commit a88fe03 on 2026-12-23;
- run E: `signoff sim signoff/dac.toml power --corner tt` and
  `zout --corner ss_cold` on commit a88fe03 with the bench clock turning
  square before the searches, as it does now;
- run F: `signoff sim signoff/dac.toml calibrate --corner tt` on commit
  a88fe03 with the 480 ns wait before CAL_DONE that the sequencer now has;
- run G: `signoff sim` of calibrate, step, zout and power at tt on the final
  commit.

The sequencer's wait before CAL_DONE came after run D, so the ss_cold and
ff_hot figures of the calibrate bench were taken with the ramp starting on
settling cell currents; the tt figures of run F show what the wait removed.
Run G, on the final commit, gave at tt a glitch of 3.23 fA*s, a settling time
of 1.75 ns, 104.0 kohm and 12.00 mW, within 4 % of the table, and from the
calibrate bench a function error and INL of 0.21 and 0.12 LSB, a DNL of 0.11
and 0.14 LSB, cal_done 1 and a trim margin of 5 at both seeds.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| inl (LSB) | at most 0.5 | 0.21, 0.19 (F) | 0.43, 0.43 | 0.17, 0.18 | met (run D at tt: 1.22, 0.31, before the wait) |
| dnl (LSB) | at most 0.4 | 0.112, 0.109 (F) | 0.144, 0.153 | 0.098, 0.101 | met |
| inl_stretch (LSB) | at most 0.3 | 0.21, 0.19 (F) | 0.43, 0.43 | 0.17, 0.18 | stretch, not met at ss_cold |
| cal_done | 1 | 1, 1 | 1, 1 | 1, 1 | met |
| trim_margin (codes) | at least 1 | 5, 5 | 5, 5 | 5, 6 | met |
| function_typical (LSB) | at most 1.0 | 0.21, 0.19 (F) | | | met (run D: 1.22, 0.31, before the wait) |
| function (LSB) | at most 1.0 | 0.21, 0.19 (F) | 0.43, 0.43 | 0.17, 0.18 | met |
| glitch (fA*s) | at most 20 | 3.23 | 4.85 | 3.04 | met |
| settle (ns) | at most 3.0 | 1.75 | 1.94 | 2.03 | met |
| zout (kohm) | at least 10 | 100.3 | 100.5 (E) | 92.9 | met |
| power (mW) | at most 20 | 11.99 (run E) | | | met |
| model_agreement (LSB) | at most 0.1 | | | | pending: the model is not built |
| model_cal_done, model_trim_margin | 1, at least 1 | | | | pending: the model is not built |
| sfdr_stretch (dBc) | at least 60 | | | | stretch: the model is not built |
| logic_bench, logic_reset | 0 | | | | pending: not built |
| setup_slack, hold_slack (ns), route_violations | at least 0, 0 | | | | pending: the flow is not run |
| bias_start_settle (ns) | at most 600 | 378 | 511 | 535 | met |
| stack_source_margin (V) | at least 0.05 | 0.114 | 0.148 | 0.077 | met |
| stack_cascode_margin (V) | at least 0.05 | 0.237 | 0.059 | 0.417 | met |
| stack_switch_margin (V) | at least 0.1 | 0.157 | 0.204 | 0.110 | met |
| stack_output_cascode_margin (V) | at least 0.1 | 0.330 | 0.516 | 0.149 | met |
| idle_drain (V) | at most 1.32 | 1.149 | 0.966 | 1.329 | pending at ff_hot |
| driver_fall (ps) | at most 300 | 148 | 135 | 141 | met |
| driver_vcs_bump (mV) | at most 30 | 43.0 | 2.0 | 55.7 | pending at tt and ff_hot |
| comparator_decision (ns) | at most 4 | 0.54 | 0.95 | 0.39 | met |
| comparator_offset (LSB) | -0.6 to 0.6 | 0.056, -0.021 | | | met |

The rows from bias_start_settle down are the project's own, from the design
review. Run D stopped the power deck at tt and the zout deck at ss_cold with a
time step too small, while the bench clock was still a sine during the
searches. The clock now turns square before the searches begin, and run E
(`signoff sim` of those two decks on the final benches) gave their figures.

The calibrate bench also prints, for information, the INL before calibration
(0.44 and 0.20 LSB at tt, 0.39 and 0.18 LSB at ff_hot, from the per-cell
currents with every trim at its reset code), the comparator offset referred to
the cell current (-0.016 and -0.013 LSB at tt, -0.147 and -0.008 LSB at
ff_hot), every trim code and every cell current. The reference cell took
codes 17 and 16 at tt and 18 and 16 at ff_hot. The step bench also prints the
latency from the registering CLK rise (2.70, 2.98 and 2.57 ns at tt, ss_cold
and ff_hot), the VL bump (30.0, 30.3 and 29.2 mV), the highest idle switch
drain during the record (1.24, 1.04 and 1.42 V) and the VCS excursion (40.6,
27.4 and 55.5 mV).

## 3. Set-up and commands

The project needs the machine's ngspice 45 (with d_cosim and Icarus Verilog
13), the IHP SG13G2 PDK under `PDK_ROOT`, Python 3 with numpy and pytest, and
the sign-off command `signoff`. `signoff` is the project's sign-off tool: it
runs every bench at the typical, slow-cold and fast-hot corners with fixed
mismatch seeds and holds each figure to the specification. Only a run whose
last line is SIGNOFF PASS is signed off.

Set-up on a fresh machine, then the main job (the whole DAC calibrating and
converting at the typical corner, printing its figures):

```
python3 -m pip install numpy pytest && make rtl
make tt
```

The tests (measurement tests, sequencer bench, then `signoff run` on each
configuration in signoff/):

```
make check
```

CI runs `.ci/run`, which builds everything from source, runs `make check` and
prints signoff/pending.

## 4. Bench CPU time

The single-thread CPU time of one run of each bench in run D is given in the
following table. The runs shared the eight cores of the machine, eight at a
time, so each is somewhat longer than on an idle core.

| Bench | tt | ss_cold | ff_hot | Runs |
|---|---|---|---|---|
| calibrate | 33, 32 min | 66, 74 min | 32, 32 min | 6 |
| step | 16 min | 56 min | 18 min | 3 |
| zout | 18 min | 57 min (run E) | 19 min | 3 |
| power | 21 min (run E) | | | 1 |
| bias_start | 1.3 min | 2.5 min | 1.4 min | 3 |
| stack_op, driver_tr, comparator_tr | under 1 min each | | | 3, 3, 5 |

The whole sign-off took 418 CPU-minutes in run D, with the power and zout
decks that stopped early, more than twice its budget of 200, and 77 minutes
on eight cores. The wait before CAL_DONE and the whole power and zout runs add
about 60 CPU-minutes. It fits CI's 120 minutes on eight cores but not on two;
the miss is listed in signoff/pending. Every
calibrating run now simulates 2.5 us of wait, searches and settling before
its own stimulus, and every PSP device (1,592 after the array's units were grouped)
is evaluated at every time point, 10 to 13 ms an iteration. The slow and cold
corner costs three times the typical one.

## 5. Layout of the repository

The repository is organized as given in the following table.

| Folder | Content |
|---|---|
| cells/ | one SPICE subcircuit a block; dac8.sp and csarray.sp are generated by tools/ |
| rtl/ | calibration sequencer and its d_cosim wrapper |
| benches/ | ngspice decks, the calibrate command bench and the bench harness |
| meas/ | measurement code for every figure, run on the vectors the decks write |
| tools/ | gm/ID and delay table builders, netlist generators |
| tables/ | gm/ID and delay tables, generated by `make tables` |
| tests/ | measurement tests, sequencer bench, test inputs |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review table and notes on design failures |
