# shimtrim-dac: 8-bit 250 MS/s calibrated current-steering DAC

## 1. Description

shimtrim-dac is an 8-bit, 250 MS/s current-steering DAC hard macro in IHP
SG13G2 for the laser-modulation path of a burst-mode optical transmitter. It
delivers 2.56 mA full scale (10 uA a LSB) differentially into 25 ohm per side
with 1 pF, the loads returning to the 3.3 V cell supply VDDA. The current cells
run from VDDA, and the switch drivers, decoder, comparator and logic from the
1.2 V supply VDD. At start-up the macro trims its 15 unary cells against a
reference cell with an on-chip comparator and a successive-approximation
sequencer, which gives a calibrated INL of at most 0.5 LSB at every corner.
Calibration starts only once the bias generator reports a settled bias, a
host can request it again during operation without a reset, and CAL_OK
reports whether its result can be trusted.

### 1.1 Block diagram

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

### 1.2 Data path

The code is segmented 4+4. The four MSBs select 15 unary cells of 16 LSB
through a row-column thermometer decoder of sg13g2_stdcell gates, and the four
LSBs drive binary cells of 8, 4, 2 and 1 LSB through gates that match the
decoder's delay. A fixed 1 LSB cell BX always steers to OUTN, so the
differential output I(OUTP) - I(OUTN) is (2 x code - 256) LSB and zero at code
128.

A code is registered on the CLK rise, and the decoder resolves during the high
half period. The switch-driver latches are transparent while CLK is low, so the
code is launched into the switches on the CLK fall that follows, half a period
after the registering rise. Every dynamic figure in this datasheet is timed
from that launching fall.

Each cell has a cascoded hv NMOS current source, an lv NMOS switch pair under
hv output cascodes, half-size dummy switches on the opposite phase to cancel
feedthrough, and a keep-alive sink of about 3/10 of the cell current on each
switch drain, which keeps the idle output cascode conducting. The switch driver
is a clocked latch with asymmetric output stages. Its high level is VDD and its
low level is VL, 0.14 to 0.16 V below the conducting cell's common-source node
VCS, and the two gates cross 50 to 80 mV below VDD, so one side of the pair
conducts throughout the transition and VCS moves by at most a few tens of
millivolts (section 7).

### 1.3 Calibration

Each unary cell is 15 unit sources plus trim sources of 1, 1/2, 1/4 and 1/8 LSB
that are steered either into the cell or into a node held at the cell's source
voltage, so a trim source never leaves saturation and a trim bit moves no
charge on VBN. The reference cell REF is 14 unit sources with a 5-bit trim. The
trim ranges are given in the following table.

| Cell | Trim bits | Range around 16 LSB | Step | Reset code |
|---|---|---|---|---|
| unary cell 1 to 15 | 4 | -1 to +7/8 LSB | 1/8 LSB | 8 (nominal) |
| REF | 5 | -2 to +1 7/8 LSB | 1/8 LSB | 16 (nominal) |

A calibration trims REF, which always feeds the calibration bus CALB, against
the binary group plus BX (16 LSB nominal) on CALA. Each unary cell is then
trimmed on CALA against REF. REF settles at the binary group less the
comparator offset, and each unary cell at REF plus the same offset, so the
offset and the sense-resistor mismatch drop out of every unary cell's trim.
One code is added to REF after its search, which centres the unary cells
within +/-1/8 LSB of the binary group. A step takes three CLK periods (8 ns
to settle, 4 ns to decide), and the 82 steps and two settling steps take
1.01 us. CAL_DONE then rises, and the data path leaves reset on the next CLK
fall.

### 1.4 Power-up

The bias generator holds a bias-ready detector. Its timer starts when the
start-up boosters turn off, which needs IREF, and BRDY (level-shifted to VDD)
rises 0.7 to 1.0 us later, 0.3 to 0.7 us after the cell currents have settled
within 1 %. With IREF absent the boosters hold VBN part way up and BRDY stays
low. BRDY does not sense VDDA, VDD or the final value of IREF. While they
are still rising it can be high before the cells settle. The timing above
holds for supplies within range and IREF rising as fast as in the
bias_start benches. The sequencer synchronises BRDY and starts its start-up
wait of 648 ns (54 steps of 12 ns) only while BRDY is high. The wait restarts from zero if
BRDY falls during it. The power-up sequence is:

1. VDDA and VDD ramp up, in any order, with RST_N held low. RST_N is
   released once both are within their operating range.
2. IREF is applied. BRDY rises once the cell currents have settled.
3. The sequencer waits 648 ns, then calibrates for 1.01 us.
4. CAL_DONE rises with CAL_OK valid, and the data path runs.

With the supplies and IREF ramped together in 100 ns, BRDY rose 0.86 to
1.19 us after the start of the ramp (bias_start in run J), so CAL_DONE rises
about 2.5 to 2.9 us after power-up. The whole DAC ramped from cold with
IREF 1 us late (`make startup`, run S in the README's section 2.1, three
corners, seeds 1 and 2) had BRDY rise 0.78 to 1.11 us after IREF began to
rise and CAL_DONE 1.66 us after BRDY, at 3.45 to 3.77 us, with CAL_OK high
in all six runs. In that bench RST_N rises with VDD, and the sequencer reads
it through a bridge at a fixed threshold of half the final VDD, so it reads
low until VDD is half up: the bench stands for a reset held through the
ramp, not for RST_N released before VDD.

### 1.5 Calibration on request

A rising edge on CAL_REQ starts a calibration without a reset. RST_N remains
the power-on reset. The request is synchronised to CLK by two flip-flops and
is taken only while CAL_DONE is high. A request that arrives while a
calibration runs is ignored, because that calibration already yields the
codes it would ask for. Every trim keeps its code until its own cell's search
begins, so the cells not yet searched stay calibrated. The wait after a
request is one step when BRDY is high, and the full 648 ns once BRDY returns
when it is low.

The host must not rely on the outputs while CAL_DONE is low. The input
register is held at code 0 from half a CLK period before CAL_DONE falls until
the CLK fall after CAL_DONE rises, so OUTP carries no cell current and OUTN
the whole array. Each searched group leaves OUTN for its search, so OUTN
steps down by about 160 uA (6.25 % of full scale) at a time, and OUTP is
unaffected. REF feeds only the calibration bus and never reaches an output.
The sequence at 250 MHz, in ns after the CAL_REQ edge, is given in the
following table. CAL_REQ passes a two-flop synchroniser, so over the phase
of the edge each time spans one CLK period. Each range runs from the
earliest time of the sequencer bench's eight phases of the edge (run J) to
one period later.

| Event | Time after CAL_REQ (ns) |
|---|---|
| input register held at code 0 | 6.0 to 10.0 |
| CAL_DONE falls | 8.0 to 12.0 |
| binary group and BX leave OUTN (REF search) | 20.0 to 24.0 |
| binary group and BX return | 88.0 to 92.0 |
| unary cell k leaves OUTN for 56 ns (k = 1 to 15) | 92.0 to 96.0 plus 60 x (k - 1) |
| last unary cell returns | 988.0 to 992.0 |
| CAL_DONE rises | 1024.0 to 1028.0 |
| data path leaves reset | 1026.0 to 1030.0 |

### 1.6 CAL_OK

CAL_OK is valid while CAL_DONE is high and is cleared by a reset or a
request. It is high when BRDY stayed high from the end of the wait to
CAL_DONE and no trim code ended at either end of its range (a unary code of 0
or 15, a REF code of 1 or 31). A code at a range end means that the range did
not hold the spread, and a BRDY drop means that the cells were searched at a
current that was not their own. Calibration still runs to CAL_DONE in both
cases, so the data path is available, but the trims are not to be trusted.
The host should then check IREF and the supplies and request again.

BRDY falls about 270 ns after IREF begins to fall (268.6 to 269.0 ns in
bias_start_late in run J, at the three corners), once VBN has decayed to the
detector's threshold, and the cells have then dropped to 26 to 39 % of their
current. A loss of IREF while CAL_DONE is high
is not reported. CAL_OK reports the calibration, not the present bias.

## 2. Pins

The pins of the macro are listed in the following table.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| CLK | input | 1.2 V | sample clock, 250 MHz |
| RST_N | input | 1.2 V | power-on reset, asynchronous, active low, held low until VDDA and VDD are within range. The sequencer has no other clear. |
| CAL_REQ | input | 1.2 V | a rising edge starts a calibration while CAL_DONE is high; synchronised to CLK |
| D[7:0] | input | 1.2 V | straight binary data, registered on the CLK rise |
| CAL_DONE | output | 1.2 V | high once every trim code is loaded and the data path runs |
| CAL_OK | output | 1.2 V | valid with CAL_DONE; high when BRDY held through the calibration and no trim code ended at a range end |
| IREF | input | analog | 20 uA reference current sunk into the macro |
| OUTP, OUTN | output | analog | current outputs, 25 ohm to VDDA and 1 pF each |
| VDDA | supply | 3.3 V | current cells, cascodes, keep-alive sinks and bias |
| VDD | supply | 1.2 V | drivers, decoder, comparator and logic |
| VSS | ground | | common ground |

In simulation the sequencer runs as RTL through d_cosim, so the transistor
netlist of the macro (dac8) brings the sequencer's lines out as ports. They are
listed in the following table and are not pins of the macro.

| dac8 port | Direction at dac8 | Function |
|---|---|---|
| DRSTN | input | input register reset, released on a CLK fall |
| SEL1 to SEL15, SELB | input | unary cell k, or the binary group and BX, to CALA |
| PARK1 to PARK15, PARKB | input | both switch gates of the cell or group held at VL |
| Tk_3 to Tk_0 (k = 1 to 15) | input | trim code of unary cell k |
| TR4 to TR0 | input | trim code of REF |
| CMPEN, CMPCLK | input | comparator enable and clock |
| CMPOUT | output | comparator decision, high when the current into CALA is larger |
| BRDY | output | bias ready, at VDD levels, to the sequencer's bias_ready input |

## 3. Operating conditions

The operating range is given in the following table.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA | 2.97 | 3.3 | 3.63 | V |
| VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| CLK frequency | | 250 | | MHz |
| IREF | | 20 | | uA |
| Load per output | | 25 ohm to VDDA, 1 pF | | |

The figures are held at the three sign-off corners in the following table.

| Corner | Process | VDD (V) | VDDA (V) | Temperature (C) | Resistors, capacitors, HBT |
|---|---|---|---|---|---|
| tt | typical | 1.2 | 3.3 | 27 | typical |
| ss_cold | slow | 1.08 | 2.97 | -40 | wcs |
| ff_hot | fast | 1.32 | 3.63 | 85 | bcs |

## 4. Electrical characteristics

The figures below are from run J, the whole `.ci/run` on a clean clone of
commit 4e8392a on 2026-12-24, which ended SIGNOFF PASS for the DAC and for the
drawn array. Rows with mismatch give the figures of seeds 1 and 2, and the
20-seed rows of the model give the worst and the median seed. Benches that
hold the current-source array simulate the array extracted from its layout
with capacitance, and every other block is simulated from its schematic with
estimated wire loads. The tables were printed by `tools/datasheet_table.py`
from the run's spec/values.csv.

The rows of the specification are given in the following table, with each sample's figure where a row draws mismatch.

| Row | Limit | tt | ss_cold | ff_hot | Source | Note |
|---|---|---|---|---|---|---|
| inl | at most 0.5 LSB | 0.177, 0.213 | 0.198, 0.186 | 0.159, 0.161 | extracted layout |  |
| dnl | at most 0.4 LSB | 0.163, 0.134 | 0.182, 0.142 | 0.148, 0.12 | extracted layout |  |
| inl_stretch | at most 0.3 LSB | 0.177, 0.213 | 0.198, 0.186 | 0.159, 0.161 | extracted layout | stretch |
| cal_done | at least 1 | 1, 1 | 1, 1 | 1, 1 | extracted layout |  |
| trim_margin | at least 1 | 5, 5 | 5, 4 | 6, 5 | extracted layout |  |
| function_typical | at most 1 LSB | 0.176, 0.213 |  |  | extracted layout |  |
| function | at most 1 LSB | 0.176, 0.213 | 0.198, 0.183 | 0.159, 0.161 | extracted layout |  |
| glitch | at most 20 fA*s | 3.71 | 5.35 | 3.62 | extracted layout |  |
| settle | at most 3 ns | 2.21 | 2.57 | 1.99 | extracted layout |  |
| zout | at least 10 kohm | 1282 | 1179 | 1263 | extracted layout |  |
| power | at most 20 mW | 15.9 |  |  | extracted layout |  |
| model_agreement | at most 0.1 LSB | 0.0342, 0.0352 | 0.0341, 0.0314 | 0.0202, 0.0227 | model against extracted layout |  |
| model_cal_done | at least 1 | worst 1, median 1 (20 seeds) | worst 1, median 1 (20 seeds) | worst 1, median 1 (20 seeds) | model |  |
| model_trim_margin | at least 1 | worst 4, median 6 (20 seeds) | worst 4, median 5 (20 seeds) | worst 4, median 5.5 (20 seeds) | model |  |
| sfdr_stretch | at least 60 dBc | worst 64.5, median 68.8 (20 seeds) | worst 63.4, median 68.7 (20 seeds) | worst 67.2, median 68.8 (20 seeds) | model | stretch |
| logic_bench | at most 0 | 0 |  |  | RTL in Icarus |  |
| logic_reset | at most 0 | 0 |  |  | RTL in Icarus |  |
| setup_slack | at least 0 ns | 0.455 |  |  | routed sequencer |  |
| hold_slack | at least 0 ns | 0.048 |  |  | routed sequencer |  |
| route_violations | at most 0 | 0 |  |  | routed sequencer |  |

The project's own rows are given in the following table. A row with supply crossings shows the worst crossing at each corner.

| Row | Limit | tt | ss_cold | ff_hot | Source | Note |
|---|---|---|---|---|---|---|
| bias_start_settle | at most 600 ns | 535 | 497 | 555 | extracted layout |  |
| bias_ready_margin | at least 0 ns | 486 | 696 | 309 | extracted layout |  |
| bias_ready_margin_crossing | at least 0 ns |  |  | 299 | extracted layout |  |
| bias_ready_late_margin | at least 0 ns | 479 | 668 | 297 | extracted layout |  |
| bias_ready_absent | at most 0 | 0 | 0 | 0 | extracted layout |  |
| stack_source_margin | at least 0.05 V | 0.103 | 0.114 | 0.0855 | extracted layout |  |
| stack_cascode_margin | at least 0.05 V | 0.135 | 0.089 | 0.186 | extracted layout |  |
| stack_switch_margin | at least 0.1 V | 0.146 | 0.183 | 0.104 | extracted layout |  |
| stack_output_cascode_margin | at least 0.1 V | 0.249 | 0.334 | 0.176 | extracted layout |  |
| idle_drain | at most 1.32 V | 1.13 | 0.939 | 1.3 | extracted layout |  |
| idle_drain_switching | at most 1.32 V | 1.12 | 0.933 | 1.3 | extracted layout |  |
| trim_vbn_step | at most 0.2 mV | 0.0405 | 0.0379 | 0.0564 | extracted layout |  |
| trim_source_saturation | at least 0 V | 0.0639 | 0.0615 | 0.0511 | extracted layout |  |
| driver_fall | at most 300 ps | 265 | 243 | 246 | schematic |  |
| driver_vcs_bump | at most 30 mV | 9.56 | 2.56 | 20.7 | schematic |  |
| driver_vcs_dip | at most 30 mV | 21.2 | 27.1 | 19.3 | schematic |  |
| comparator_decision | at most 4 ns | 0.548 | 0.948 | 0.4 | schematic |  |
| comparator_offset | -0.6 to 0.6 LSB | 0.00219, 0.0191 |  |  | schematic |  |
| comparator_hysteresis | -0.03125 to 0.03125 LSB | -0.00879 | -0.0205 | -0.00293 | schematic |  |
| model_trim_margin_nominal | at least 1 | 6 |  |  | model |  |
| model_nodeset_current | at most 0 | 0 | 0 | 0 | model |  |
| inl_temperature_stretch | at most 0.5 LSB | worst 0.287, median 0.167 (20 seeds) | worst 0.236, median 0.16 (20 seeds) | worst 0.252, median 0.18 (20 seeds) | model | stretch |

In the same run the step bench gave a latency from the registering CLK rise of
2.77, 3.08 and 2.62 ns at tt, ss_cold and ff_hot, a VL bump of 27.8, 30.3 and
25.9 mV and a VCS excursion of 20.0, 26.5 and 21.4 mV. The output impedance
reads in megohms because two cascodes stand over every unit source at DC.
The power row holds the transistors only (section 6).

## 5. INL before calibration and the calibrated floor

The calibrate bench also gives, for information only, the INL before
calibration and the parts that set the floor of the calibrated INL. The INL
before calibration is computed from the per-cell currents of the same run,
each unary cell taken at its reset code 8 (its units and its own 1 LSB trim
source, whichever way the search left that source steered). The INL after
calibration is the worse of the 250 MS/s ramp and the per-cell currents. The
figures of run J, seeds 1 and 2, are given in the following table in LSB.

| Figure (printed name) | tt | ss_cold | ff_hot |
|---|---|---|---|
| INL before calibration, per-cell currents at code 8 (inl_uncalibrated_cells_lsb) | 0.140, 0.305 | 0.157, 0.337 | 0.126, 0.267 |
| INL after calibration, worse of ramp and per-cell currents (inl_lsb) | 0.177, 0.213 | 0.198, 0.186 | 0.159, 0.161 |
| B3 less B2 + B1 + B0 + 1 LSB, the 7 to 8 carry (binary_carry_error_lsb) | -0.153, 0.122 | -0.169, 0.135 | -0.139, 0.110 |
| offset from B + 1 shared by the unary cells (cells_common_offset_lsb) | 0.041, -0.039 | 0.034, 0.070 | 0.044, -0.014 |
| largest own residue of a unary cell (cells_own_offset_lsb) | 0.054, 0.051 | 0.079, 0.057 | 0.054, 0.080 |
| comparator offset inside dac8, from REF's code (offset_in_dac8_lsb) | -0.094, 0.104 | -0.068, -0.004 | -0.113, 0.099 |
| comparator deck's offset at the same seed (offset_deck_lsb) | 0.026, 0.003 | -0.036, 0.068 | 0.087, -0.124 |

A calibration leaves each unary cell within one step (1/8 LSB) of the
binary group plus BX, so its floor is set by what the trims do not reach.
The 8 LSB binary cell B3 is not trimmed, so its error against the lower
binary cells (the 7 to 8 carry) repeats in all 16 segments and makes the
sawtooth of the INL plot. REF's own 1/8 LSB step and the comparator's
residue give every unary cell the same offset from B + 1, which tilts the
segment ends. Each unary cell then adds its own residue within its step.
In run J the carry error was 0.11 to 0.17 LSB in size, the shared offset up
to 0.07 LSB and the largest own residue 0.05 to 0.08 LSB, against a
calibrated INL of 0.16 to 0.21 LSB: the untrimmed B3 is the largest term of
the floor, and the comparator's residue is not. A die that starts near the
floor can end slightly above its uncalibrated INL (seed 1 at every corner).
A trimmed B3 would remove the largest term; that is left to a later
precision stage.

Two readings of the comparator offset are printed. offset_in_dac8_lsb is the
offset of the comparator inside dac8 that calibrates, read from REF's final
code to within 1/16 LSB. offset_deck_lsb is the offset of the model bench's
comparator deck at the same seed, and the comparator_offset row holds
comparator_tr's. Those two decks draw other mismatch values than dac8, so
they are samples of the same distribution, not this die's comparator.

## 6. Power

The power bench plays a coherent 23 MHz sine of codes at 250 MS/s with
calibration idle and averages both supplies over whole periods. It gave
15.9 mW at tt in run J, on transistors with the extracted array. The
sequencer runs as RTL in that bench, so the figure holds no power of its
registers. Its share is an estimate from the stock OpenROAD flow at 250 MHz
with calibration idle (the flow bench's power_mw, typical Liberty): after
CAL_DONE a kit clock-gating cell stops the clock of the search registers, and
only the reset synchroniser, the CAL_REQ and BRDY synchronisers, the data
path reset and the clock tree ahead of the gate still toggle. The flow bench
read 0.194 mW in run J (0.124 mW in run I, before the CAL_REQ and BRDY
synchronisers and the CAL_OK logic were added), so the macro draws about
16.1 mW in all at tt, against 20 mW. The power figures are given in the
following table.

| Consumer at tt, 250 MS/s, calibration idle | Power (mW) | Source |
|---|---|---|
| cells, bias, drivers, decoder and comparator, both supplies | 15.9 | power bench, transistors with the extracted array |
| sequencer with its clock gated | 0.194 | flow bench, estimate from the routed design |
| total | 16.1 | |

## 7. Switch driver against a plain inverter driver

The driver_compare bench drives the same 16 LSB steering cell, on its own bias
generator and into 25 ohm and 1 pF per side, once from the product's switch
driver and once from a plain full-swing CMOS inverter driver. The inverter
driver is a clocked latch with inverter output stages from VDD to VSS, sized
so that the switch gate falls in about the same time at tt, and it is part of
the bench only. Both see the same clock and data edges through 100 ohm. The
figures of `make driver-compare` (one `signoff sim` run at each corner, on
benches/driver_compare.sp as committed in 43b71ab) are given in the following
table, over one launch of each direction.

| Corner | Driver | Gate crossing (V) | Gate fall (ps) | VCS rise (mV) | VCS fall (mV) |
|---|---|---|---|---|---|
| tt | product | 1.137 | 263 | 9.2 | 21.2 |
| tt | inverter | 0.671 | 264 | 17.0 | 258.0 |
| ss_cold | product | 1.000 | 241 | 2.6 | 27.1 |
| ss_cold | inverter | 0.606 | 399 | 16.3 | 239.8 |
| ff_hot | product | 1.271 | 244 | 20.4 | 19.2 |
| ff_hot | inverter | 0.789 | 216 | 20.8 | 209.0 |

With the inverter driver both switches are nearly off where the gates cross,
so the source cascode discharges VCS by 0.2 to 0.26 V at each transition, about
ten times the dip under the product driver. This bench has no park pulse, and
its VCS figures for the product driver are within 0.4 mV of those of
driver_tr in run J. The sign-off does not run this bench, because no row
judges it.

![VCS and switch gates under both drivers](driver_compare.png)

The figure shows the change of VCS under both drivers at each corner, for the
launch in which GP rises and for the one in which it falls.

## 8. Behavioural model

A real-number SystemVerilog model (rtl/dac8_model.sv) stands for the
transistors where a record is too long for a transistor run: the 20-seed
calibration and the coherent record for SFDR. Each unary cell is its unit
current plus its four trim currents, and the binary cells, BX and REF likewise.
The comparator compares the CALA and CALB currents with an offset d and a
seeded Gaussian input noise. Each output adds its keep-alive sinks, which draw
about 2 uA more when its cells are idle, the excess of its conducting output
cascodes (100 to 450 ppm of the cell current across the corners), the output
conductance of each conducting cell against the drop across its load, and a
first-order step with the glitch charge of a switching cell. The real
sequencer (rtl/calseq.sv) calibrates it in Icarus.

The model bench takes the parameters of one die at each corner and seed.

| Parameter | Source |
|---|---|
| unit, trim, REF, binary and BX currents, keep-alive currents, output excess | operating point of the whole dac8 netlist at the seed, the same die as the transistor benches |
| comparator offset d | a small comparator deck at the same seed, which draws other mismatch values than the comparator inside dac8 |
| comparator noise | an estimate from .noise of the preamp and its sense resistors, because ngspice devices are silent in transient |
| step delay and time constant, glitch charge, output resistance, keep-alive shift | one 16 LSB cell on its driver and the bias, into its load |

The model's static transfer is compared with the transistors' in the
calibrate bench, at the same die and trim codes (row model_agreement): 0.020
to 0.035 LSB over the six runs of run J. Over 20 seeds at each corner the
offset d read -0.29 to +0.18 LSB, the noise 0.011 to 0.019 LSB, the model's
calibrated INL 0.09 to 0.28 LSB and DNL 0.07 to 0.19 LSB. With d forced to
+4 and -4 times the offset budget's sigma of 0.2 LSB, every trim code stayed
at least 4 codes from an end of its range, and the INL and DNL read at most
0.33 and 0.23 LSB (run J). The SFDR record holds 379 cycles in 4096 samples
(23.13 MHz), each sample the model's differential output averaged over its
clock period.

### 8.1 Temperature after calibration and when to re-calibrate

The model bench also solves the same die at the far ends of the temperature
range, -40 and 85 C (both ends at tt, 85 C at ss_cold and -40 C at ff_hot),
takes the model's parameters from each of those operating points, and reads
the INL with the trim codes that the calibration found at the corner's own
temperature. Over 20 seeds at each corner (run J) the figures are given in
the following table, the far-end figure being the worse end of each die.

| Corner (own temperature) | Calibrated INL at its own temperature (LSB) | INL at the far end, same trim codes (LSB) | Largest change of one die (LSB) |
|---|---|---|---|
| tt (27 C) | 0.106 to 0.276 | 0.120 to 0.287 | +0.042 |
| ss_cold (-40 C) | 0.113 to 0.284 | 0.106 to 0.236 | +0.069 |
| ff_hot (85 C) | 0.093 to 0.236 | 0.106 to 0.252 | +0.089 |

The unary cells, their trim sources and REF are unit sources of one array on
one VBN, so they follow temperature together, and a calibration at any
temperature in -40 to 85 C kept the INL of these 60 dies within 0.29 LSB
over the whole range, under the 0.5 LSB limit. Temperature alone therefore
does not call for a re-calibration. Request one (CAL_REQ, in a gap of the
burst) when:

- CAL_OK is low after CAL_DONE;
- IREF was lost while CAL_DONE was high: CAL_OK reports the calibration
  and not the present bias (section 1.6);
- the best INL is wanted: a calibration near the operating temperature
  removes the change in the last column, up to 0.09 LSB.

After a loss of VDDA or VDD, the host holds RST_N low until both supplies
are back within range, because BRDY does not report the supplies and a
request waits only one step.

The row inl_temperature_stretch (at most 0.5 LSB, the worse end of 20 seeds
at each corner) is printed and judges nothing.

## 9. Plots

`make plots` draws the plots of this section from a sign-off run
(build/signoff/dac by default) with tools/plots.py, which fails on a missing
or garbled record and on a missing corner. The INL and DNL, glitch, step and
spectrum plots below were drawn from the records of run J.

![INL and DNL before and after calibration](inl_dnl.png)

INL and DNL against code at each corner and seed: before calibration from the
per-cell currents with every trim at its reset code, and after calibration
from the 250 MS/s ramp and from the per-cell currents.

![Midscale glitch](glitch.png)

The differential current around the midscale step, 127 to 128 and back, at
each corner, from the launching CLK fall.

![Full-scale step](step.png)

The full-scale step both ways and its error from the final level against the
0.5 LSB band.

![Model spectrum](spectrum.png)

The spectrum of the model's coherent record at each corner, seed 1.

![Current-source array](csarray.png)

The array holds the unit sources of all 17 groups in a common-centroid grid
with one orientation, the trim sources beside their groups and a ring of
dummies. It measures 15,821 um2 and passes DRC with no error and LVS with a
match in run J.

## 10. Open items

The following are not met or not run, as the pending list of the sign-off
states them.

| Item | State |
|---|---|
| corner crossings | run outside CI at the four supply crossings of ss_cold and ff_hot. At ff_hot with VDDA at 2.97 V the cells settle within 1 % in 618 and 624 ns against the project's own 600 ns, but the start-up wait begins only on BRDY, which rises about 300 ns later (row bias_ready_margin_crossing, in CI). Passives at the corner opposite to the transistors were not run |
| settled staircase | INL and DNL come from the ramp and the per-cell currents. A staircase settled to 0.01 LSB is not run, for its CPU time |
| CPU time | run K, the final `.ci/run`, took 454.8 CPU-minutes against a budget of 200 (run J 387.7 on the same decks; the machine's speed varies), and each calibrate run 51 to 57 minutes against 30; the model bench took 22 to 30 s a run in run J and 25 to 34 s in run K against 30 |
| same-die offset | the model's comparator offset comes from a separate comparator deck at the same seed, not from the comparator inside dac8 (section 5 gives the offset of the comparator inside dac8 from REF's code) |

One limit of the bias-ready detector is not a row of the specification and
is not on the pending list: BRDY falls about 270 ns after IREF begins to
fall (bias_start_late in run J), once the cells have dropped to 26 to 39 %
of their current (section 1.6). A faster fall needs a change to the bias
generator's start-up devices, which would move every bias row, and is not
made.
