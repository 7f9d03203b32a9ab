* ==============================================================================
* biasgen.sp  cascode, keep-alive and low-rail bias from IREF
* ==============================================================================
* Every branch is a mirror of IREF or a replica fed by one. Two boosters
* charge VBN and VBC at start-up. Operating points are at tt (op, stack_op).
* The kit's MOS subcircuits compute as, ad, ps and pd from w and ng when left at 0.

* SU (start-up detector) and PB (PMOS mirror gate) are brought out for the
* bias-ready detector, which only loads them with gates.

.subckt biasgen IREF VBN VBC VBOC VBK VL SU PB VDDA VDD VSS

* reference diode
* Two array units, gm/ID 8.2 at L 1.35u, 1.67 uA/um (sweep hv_nmos tt).
* A 2-finger source cascode on VBC holds their drains at the array's 0.3 V,
* so the mirror ratio carries no channel-length error (5.5 % without it).
XR1   YR   IREF VSS  VSS  sg13_hv_nmos w=6u l=1.35u
XR2   YR   IREF VSS  VSS  sg13_hv_nmos w=6u l=1.35u
XRCC  IREF VBC  YR   VSS  sg13_hv_nmos w=12u l=0.5u ng=2

* VBN tap
* VBN is the diode node itself, behind one short rppd. A 10 kohm filter here
* let the charge that calibration couples into the array gates lift VBN by
* 3 mV, which relaxed over 300 ns after CAL_DONE and bowed the ramp.
XRN   IREF VBN  VSS       rppd w=2u l=0.5u
* Start-up
* IREF alone takes 0.5 us to charge the 12 pF of array gates. While VBN is
* below the detector's threshold, the weak pull-up holds SU high and the
* boosters charge VBN and VBC from VDDA. VBC comes up with VBN, so the
* reference diode conducts before VBN passes its final level.
* pull-up of 2.1 to 4.3 uA at full VSG (op, every corner and VDDA)
XUP   SU   VSS  VDDA VDDA sg13_hv_pmos w=0.3u l=10u
* L 2.2u gives about 7 uA at the final VBN, so SU falls closer to it than with
* a unit and the slow diode-limited tail is shorter. The pull-up stays below
* 0.65 of it at every corner and VDDA, so the boosters always turn off.
XUD   SU   VBN  VSS  VSS  sg13_hv_nmos w=6u  l=2.2u
* long L keeps their currents near 0.1 mA (hand estimate; VBN gains 0.46 V in
* the first 100 ns in bias_start), so SU turns them off before VBN overshoots
XUB   VDDA SU   VBN  VSS  sg13_hv_nmos w=1u  l=2u
XUC   VDDA SU   VBC  VSS  sg13_hv_nmos w=1u  l=2u

* PMOS mirror
* Its currents must not follow VDDA. The sink is one long device, since a VBC
* cascode on it would need a start-up path of its own, and the PMOS run at
* L 2u; VBC then moves 4 mV over the VDDA range, 17 mV with the first cut's
* short mirror (stack_op, ss_cold).
* L 5.4u cuts the output conductance (gds/ID 0.017 at L 4u against 0.088 at
* L 1u, gmid hv_nmos tt); 20.1 to 21.8 uA over the corners.
XM    PB   VBN  VSS  VSS  sg13_hv_nmos w=40u l=5.4u ng=4
* gm/ID 4.5 at L 2u, 1.3 uA/um, gds/ID 0.006 (gmid hv_pmos tt)
XP0   PB   PB   VDDA VDDA sg13_hv_pmos w=16u l=2u ng=2
XP1   VBC  PB   VDDA VDDA sg13_hv_pmos w=32u l=2u ng=4
XP2   VBK  PB   VDDA VDDA sg13_hv_pmos w=32u l=2u ng=4
XP3   VBOC PB   VDDA VDDA sg13_hv_pmos w=32u l=2u ng=4

* VBC
* Four source-cascode fingers at the cell's density and body bias, so the unit
* drains sit at the level of YC. YC is six array units in triode, 0.45 of
* their VDsat at 70 % of their saturated current, plus about 5 kohm: the
* source node follows the units' VDsat across corners, where a resistor alone
* left it 44 mV lower at ff_hot than at ss_cold. The 40 uA branch charges the
* cascode gates of the 21 cells at start-up.
XBC   VBC  VBC  YC   VSS  sg13_hv_nmos w=24u l=0.5u ng=4
XRC   YC   YT   VSS       rppd w=2u l=42u
XRT   YT   VBN  VSS  VSS  sg13_hv_nmos w=36u l=1.35u ng=6
XCC   VBC  VSS            cap_cmim w=20u l=20u

* VBK
* gm/ID 10.2 at L 2u, 0.68 uA/um (op hv_nmos tt). The cell sinks use 4.5u
* fingers on the same density, so each draws 3/10 of the cell current. The
* 40 uA branch charges their 42 gates at start-up; 10 uA took 1.3 us.
XBK   VBK  VBK  VSS  VSS  sg13_hv_nmos w=64u l=2u ng=64
XCK   VBK  VSS            cap_cmim w=20u l=20u

* VBOC replica stack
* Twelve units through a 12-finger source cascode set the replica VCS with an
* 8-finger switch (gate and drain at VDD) at 10 uA a finger. Four output
* cascode fingers, as wide as the cell's, are fed 40 uA from above and return
* it to VCSR through about 7 kohm, which sets the on-switch VDS at VDsat +
* 0.10 V at ff_hot (stack_op, VDD 1.32 V, VDDA 2.97 V). The 40 uA charges the
* output cascode gates of 21 cells at start-up.
XO    YS   VBN  VSS  VSS  sg13_hv_nmos w=72u l=1.35u ng=12
XOC   VCSR VBC  YS   VSS  sg13_hv_nmos w=72u l=0.5u ng=12
XOS   VDD  VDD  VCSR VSS  sg13_lv_nmos w=16u l=0.3u ng=8
XOO   VBOC VBOC DPR  VSS  sg13_hv_nmos w=72u l=0.5u ng=4
XRS   DPR  VCSR VSS       rppd w=2u l=55u
XCO   VBOC VSS            cap_cmim w=20u l=20u

* VL follower
* The follower is a switch replica at 10 uA a finger with its gate an rppd drop
* below VDD, so VL sits 0.14 to 0.16 V below the conducting VCS at every corner.
* A PMOS follower that sinks would need its gate below VSS at ss_cold, where VL
* is 0.37 V and the lv PMOS needs over 0.5 V of VSG. This NMOS follower only
* sources, so the 300 uA sink must exceed the 140 uA that 19 pull-downs dump
* (0.56 pC a step, core_settle tt) when the code toggles every period.
XRL   VDD  GL   VSS       rppd w=0.5u l=35u
XL1   GL   VBN  VSS  VSS  sg13_hv_nmos w=6u l=1.35u
XLF   VDD  GL   VL   VSS  sg13_lv_nmos w=60u l=0.3u ng=30
XLS   VL   VBN  VSS  VSS  sg13_hv_nmos w=180u l=1.35u ng=30

* VL reservoir
XCL1  VL   VSS            cap_cmim w=70u l=70u
XCL2  VL   VSS            cap_cmim w=70u l=70u
XCL3  VL   VSS            cap_cmim w=70u l=70u
XCL4  VL   VSS            cap_cmim w=70u l=70u
XCL5  VL   VSS            cap_cmim w=70u l=70u
XCL6  VL   VSS            cap_cmim w=70u l=70u
XCL7  VL   VSS            cap_cmim w=70u l=70u

.ends biasgen
