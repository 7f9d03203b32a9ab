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

Each row of the specification is listed below with its limit and its figure.
Figures are from the runs named in the table. Rows not yet met stand in
signoff/pending. Rows met at tt and ff_hot whose ss_cold runs have not yet
finished are not listed there, because the next whole run measures them. All figures are from
schematic netlists with estimated wire loads; the drawn array is not built
yet.

The runs named in the table are:
- run A: `signoff run signoff/dac.toml` at commit 92287b9, 2026-12-22, on the schematic netlists;
- run B: `signoff sim signoff/dac.toml step --corner ss_cold` and `calibrate --corner ss_cold`, started after run A stopped those benches at its 60 and 90 minute limits (the limits are now 240 minutes); neither had finished when this table was written (step at 72 CPU-minutes, calibrate at 53), so no ss_cold figure of the calibrate, step or zout benches is known yet;
- run A', the ff_hot seed 2 record of run A measured again after the measurement learnt to drop a time point that ngspice writes twice.

Each row is given in the following table, with its figure at each corner (two seeds where the row draws mismatch).

| Row | Limit | tt | ss_cold | ff_hot | Run | State |
|---|---|---|---|---|---|---|
| inl (LSB) | at most 0.5 | 0.77, 1.07 | not measured | 0.82, 1.54 | A, A', B | pending: slow bias drift bows the ramp; 0.10 to 0.22 from the per-cell currents |
| dnl (LSB) | at most 0.4 | 0.078, 0.087 | not measured | 0.071, 0.070 | A, A', B | met at tt and ff_hot |
| inl_stretch (LSB) | at most 0.3 | 0.77, 1.07 | not measured | 0.82, 1.54 | A, A', B | stretch, not met |
| cal_done | 1 | 1, 1 | not measured | 1, 1 | A, A', B | met at tt and ff_hot |
| trim_margin (codes) | at least 1 | 6, 6 | not measured | 6, 7 | A, A', B | met at tt and ff_hot |
| function_typical (LSB) | at most 1.0 | 0.77, 1.07 | | | A | pending: same drift as inl |
| function (LSB) | at most 1.0 | 0.77, 1.07 | not measured | 0.82, 1.54 | A, A', B | pending: same drift as inl |
| glitch (fA*s) | at most 20 | 3.23 | not measured | 3.01 | A, B | met at tt and ff_hot |
| settle (ns) | at most 3.0 | 1.77 | not measured | 2.03 | A, B | met at tt and ff_hot |
| zout (kohm) | at least 10 | 49.7 | not measured | 45.1 | A | met at tt and ff_hot |
| power (mW) | at most 20 | 11.87 | | | A | met |
| model_agreement (LSB) | at most 0.1 | | | | | pending: the model is not built |
| model_cal_done, model_trim_margin | 1, at least 1 | | | | | pending: the model is not built |
| sfdr_stretch (dBc) | at least 60 | | | | | stretch: the model is not built |
| logic_bench, logic_reset | 0 | | | | | pending: not built |
| setup_slack, hold_slack (ns), route_violations | at least 0, 0 | | | | | pending: the flow is not run |
| stack_source_margin (V) | at least 0.05 | 0.109 | 0.143 | 0.073 | A | met |
| stack_cascode_margin (V) | at least 0.05 | 0.242 | 0.064 | 0.421 | A | met |
| stack_switch_margin (V) | at least 0.1 | 0.157 | 0.205 | 0.111 | A | met |
| stack_output_cascode_margin (V) | at least 0.1 | 0.329 | 0.515 | 0.148 | A | met |
| idle_drain (V) | at most 1.32 | 1.150 | 0.967 | 1.329 | A | pending at ff_hot |
| driver_fall (ps) | at most 300 | 148 | 135 | 141 | A | met |
| driver_vcs_bump (mV) | at most 30 | 43.0 | 2.0 | 55.6 | A | pending at tt and ff_hot |
| comparator_decision (ns) | at most 4 | 0.54 | 0.95 | 0.39 | A | met |
| comparator_offset (LSB) | -0.6 to 0.6 | 0.056, -0.021 | | | A | met |

The calibrate bench also prints, for information, the INL before calibration
(0.38 and 0.15 LSB at tt, 0.34 and 0.13 LSB at ff_hot, from the per-cell currents with every
trim at its reset code), the comparator offset referred to the cell current
(-0.037 and 0.082 LSB at tt), every trim code and every cell current. The
reference cell took codes 16 and 15 at tt. The step bench also prints the
latency from the registering CLK rise (2.70 ns at tt, 2.56 ns at ff_hot), the
VL bump (30.0 and 29.2 mV), the highest idle switch drain during the record
(1.24 and 1.42 V) and the VCS excursion (40.3 and 55.2 mV).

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

The single-thread CPU time of one run of each bench is given in the following
table. The whole sign-off must stay under 200 CPU-minutes.

| Bench | CPU time of one run | Runs in the sign-off |
|---|---|---|
| calibrate | 51 to 57 min at tt and ff_hot, over 84 min at ss_cold (run A) | 6 |
| step | 38 min at tt (run A), over 72 min at ss_cold (run B) | 3 |
| zout | about 25 to 30 min at tt and ff_hot; ss_cold stopped by its 60 minute limit (run A) | 3 |
| power | 36 min at tt (run A) | 1 |
| stack_op, driver_tr, comparator_tr | under 1 min each (run A) | 3, 3, 5 |

These times were measured with eight runs sharing the eight cores of the
machine, so each is longer than on an idle core. The whole sign-off takes
489 CPU-minutes in run A, more than twice its budget of 200, and took
116 minutes on eight cores, close to CI's limit of 120 minutes. Every run simulates the 2.9 us of calibration before its
own stimulus, and every PSP device (about 1,800) is evaluated at every time
point, at about 13 ms an iteration. The miss is listed in signoff/pending.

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
